library (tuned_tally_ff_1p32V_m40C) {
  comment : "tuned_tally MCML cells, corner ff";
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1,pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_voltage : 1.32;
  nom_temperature : -40;
  operating_conditions (tuned_tally_ff_1p32V_m40C) {
    process : 1;
    voltage : 1.32;
    temperature : -40;
  }
  default_operating_conditions : tuned_tally_ff_1p32V_m40C;
  voltage_map (VDD, 1.32);
  voltage_map (VSS, 0);
  lu_table_template (tt_delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.015, 0.04, 0.12");
    index_2 ("0.001, 0.004, 0.016");
  }
  cell (mcml_xor3_x2) {
    area : 257.645;
    dont_use : true;
    cell_leakage_power : 218494;
    leakage_power () {
      value : 218494;
      related_pg_pin : "VDD";
    }
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (A) {
      direction : input;
      capacitance : 0.010606;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (AN) {
      direction : input;
      capacitance : 0.010606;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (B) {
      direction : input;
      capacitance : 0.0184417;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (BN) {
      direction : input;
      capacitance : 0.0184417;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (C) {
      direction : input;
      capacitance : 0.0187921;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (CN) {
      direction : input;
      capacitance : 0.0187921;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    /* RFN: analog bias input (tail current bias), a static DC level: not a logic signal. */
    pin (RFN) {
      direction : input;
      capacitance : 0.0507128;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    /* RFP: analog bias input (load bias from the replica), a static DC level: not a logic signal. */
    pin (RFP) {
      direction : input;
      capacitance : 0.0507128;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (Z) {
      direction : output;
      function : "A ^ B ^ C";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_capacitance : 0.016;
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.331669, 0.341474, 0.379513", \
          "0.326802, 0.336833, 0.37485", \
          "0.320912, 0.330584, 0.368633");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.320999, 0.330599, 0.365726", \
          "0.31654, 0.325787, 0.361096", \
          "0.309714, 0.319537, 0.354906");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.278367, 0.293049, 0.358053", \
          "0.277817, 0.292781, 0.358452", \
          "0.278365, 0.29312, 0.358105");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.282708, 0.297333, 0.362022", \
          "0.282462, 0.296803, 0.362215", \
          "0.282989, 0.297702, 0.362365");
        }
      }
      timing () {
        related_pin : "AN";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.331669, 0.341474, 0.379513", \
          "0.326802, 0.336833, 0.37485", \
          "0.320912, 0.330584, 0.368633");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.320999, 0.330599, 0.365726", \
          "0.31654, 0.325787, 0.361096", \
          "0.309714, 0.319537, 0.354906");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.278367, 0.293049, 0.358053", \
          "0.277817, 0.292781, 0.358452", \
          "0.278365, 0.29312, 0.358105");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.282708, 0.297333, 0.362022", \
          "0.282462, 0.296803, 0.362215", \
          "0.282989, 0.297702, 0.362365");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.231602, 0.240841, 0.274035", \
          "0.219578, 0.22825, 0.261971", \
          "0.208181, 0.217052, 0.249743");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.231917, 0.241198, 0.274632", \
          "0.219977, 0.228685, 0.262769", \
          "0.208813, 0.217868, 0.250862");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.256926, 0.272293, 0.339316", \
          "0.247276, 0.263486, 0.332489", \
          "0.22756, 0.244047, 0.314935");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.261675, 0.276967, 0.343823", \
          "0.252102, 0.268256, 0.336989", \
          "0.233232, 0.249688, 0.320267");
        }
      }
      timing () {
        related_pin : "BN";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.231602, 0.240841, 0.274035", \
          "0.219578, 0.22825, 0.261971", \
          "0.208181, 0.217052, 0.249743");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.231917, 0.241198, 0.274632", \
          "0.219977, 0.228685, 0.262769", \
          "0.208813, 0.217868, 0.250862");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.256926, 0.272293, 0.339316", \
          "0.247276, 0.263486, 0.332489", \
          "0.22756, 0.244047, 0.314935");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.261675, 0.276967, 0.343823", \
          "0.252102, 0.268256, 0.336989", \
          "0.233232, 0.249688, 0.320267");
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0482051, 0.0551765, 0.0831121", \
          "0.0427331, 0.0483979, 0.0723036", \
          "0.0479678, 0.0540172, 0.0747945");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0475737, 0.0545357, 0.0825934", \
          "0.0422765, 0.0480315, 0.0719669", \
          "0.0472389, 0.053347, 0.0744403");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.123144, 0.14434, 0.226941", \
          "0.101827, 0.122633, 0.209385", \
          "0.121898, 0.130564, 0.197167");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.12234, 0.143684, 0.226813", \
          "0.100994, 0.121473, 0.207493", \
          "0.117911, 0.125797, 0.188272");
        }
      }
      timing () {
        related_pin : "CN";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0482051, 0.0551765, 0.0831121", \
          "0.0427331, 0.0483979, 0.0723036", \
          "0.0479678, 0.0540172, 0.0747945");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0475737, 0.0545357, 0.0825934", \
          "0.0422765, 0.0480315, 0.0719669", \
          "0.0472389, 0.053347, 0.0744403");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.123144, 0.14434, 0.226941", \
          "0.101827, 0.122633, 0.209385", \
          "0.121898, 0.130564, 0.197167");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.12234, 0.143684, 0.226813", \
          "0.100994, 0.121473, 0.207493", \
          "0.117911, 0.125797, 0.188272");
        }
      }
    }
    pin (ZN) {
      direction : output;
      function : "!(A ^ B ^ C)";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_capacitance : 0.016;
      timing () {
        related_pin : "AN";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.320999, 0.330599, 0.365726", \
          "0.31654, 0.325787, 0.361096", \
          "0.309714, 0.319537, 0.354906");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.331669, 0.341474, 0.379513", \
          "0.326802, 0.336833, 0.37485", \
          "0.320912, 0.330584, 0.368633");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.282708, 0.297333, 0.362022", \
          "0.282462, 0.296803, 0.362215", \
          "0.282989, 0.297702, 0.362365");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.278367, 0.293049, 0.358053", \
          "0.277817, 0.292781, 0.358452", \
          "0.278365, 0.29312, 0.358105");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.320999, 0.330599, 0.365726", \
          "0.31654, 0.325787, 0.361096", \
          "0.309714, 0.319537, 0.354906");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.331669, 0.341474, 0.379513", \
          "0.326802, 0.336833, 0.37485", \
          "0.320912, 0.330584, 0.368633");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.282708, 0.297333, 0.362022", \
          "0.282462, 0.296803, 0.362215", \
          "0.282989, 0.297702, 0.362365");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.278367, 0.293049, 0.358053", \
          "0.277817, 0.292781, 0.358452", \
          "0.278365, 0.29312, 0.358105");
        }
      }
      timing () {
        related_pin : "BN";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.231917, 0.241198, 0.274632", \
          "0.219977, 0.228685, 0.262769", \
          "0.208813, 0.217868, 0.250862");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.231602, 0.240841, 0.274035", \
          "0.219578, 0.22825, 0.261971", \
          "0.208181, 0.217052, 0.249743");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.261675, 0.276967, 0.343823", \
          "0.252102, 0.268256, 0.336989", \
          "0.233232, 0.249688, 0.320267");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.256926, 0.272293, 0.339316", \
          "0.247276, 0.263486, 0.332489", \
          "0.22756, 0.244047, 0.314935");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.231917, 0.241198, 0.274632", \
          "0.219977, 0.228685, 0.262769", \
          "0.208813, 0.217868, 0.250862");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.231602, 0.240841, 0.274035", \
          "0.219578, 0.22825, 0.261971", \
          "0.208181, 0.217052, 0.249743");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.261675, 0.276967, 0.343823", \
          "0.252102, 0.268256, 0.336989", \
          "0.233232, 0.249688, 0.320267");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.256926, 0.272293, 0.339316", \
          "0.247276, 0.263486, 0.332489", \
          "0.22756, 0.244047, 0.314935");
        }
      }
      timing () {
        related_pin : "CN";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0475737, 0.0545357, 0.0825934", \
          "0.0422765, 0.0480315, 0.0719669", \
          "0.0472389, 0.053347, 0.0744403");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0482051, 0.0551765, 0.0831121", \
          "0.0427331, 0.0483979, 0.0723036", \
          "0.0479678, 0.0540172, 0.0747945");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.12234, 0.143684, 0.226813", \
          "0.100994, 0.121473, 0.207493", \
          "0.117911, 0.125797, 0.188272");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.123144, 0.14434, 0.226941", \
          "0.101827, 0.122633, 0.209385", \
          "0.121898, 0.130564, 0.197167");
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0475737, 0.0545357, 0.0825934", \
          "0.0422765, 0.0480315, 0.0719669", \
          "0.0472389, 0.053347, 0.0744403");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0482051, 0.0551765, 0.0831121", \
          "0.0427331, 0.0483979, 0.0723036", \
          "0.0479678, 0.0540172, 0.0747945");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.12234, 0.143684, 0.226813", \
          "0.100994, 0.121473, 0.207493", \
          "0.117911, 0.125797, 0.188272");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.123144, 0.14434, 0.226941", \
          "0.101827, 0.122633, 0.209385", \
          "0.121898, 0.130564, 0.197167");
        }
      }
    }
  }
}
