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
  cell (mcml_and2_x2) {
    area : 94.3488;
    dont_use : true;
    cell_leakage_power : 110109;
    leakage_power () {
      value : 110109;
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
      capacitance : 0.0105143;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (AN) {
      direction : input;
      capacitance : 0.0105143;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (B) {
      direction : input;
      capacitance : 0.0107387;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (BN) {
      direction : input;
      capacitance : 0.0107387;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    /* RFN: analog bias input (tail current bias), a static DC level: not a logic signal. */
    pin (RFN) {
      direction : input;
      capacitance : 0.0234963;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    /* RFP: analog bias input (load bias from the replica), a static DC level: not a logic signal. */
    pin (RFP) {
      direction : input;
      capacitance : 0.0234963;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (Z) {
      direction : output;
      function : "A & B";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_capacitance : 0.016;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0942144, 0.104315, 0.140947", \
          "0.0884018, 0.0972123, 0.134813", \
          "0.0925904, 0.100752, 0.13356");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0661039, 0.0755989, 0.107962", \
          "0.0594427, 0.0681142, 0.101044", \
          "0.0556246, 0.0646351, 0.093527");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.133901, 0.147869, 0.211157", \
          "0.129855, 0.145162, 0.209111", \
          "0.133447, 0.146098, 0.207126");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.117448, 0.137619, 0.218261", \
          "0.108908, 0.129978, 0.21314", \
          "0.112391, 0.129714, 0.20799");
        }
      }
      timing () {
        related_pin : "AN";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0942144, 0.104315, 0.140947", \
          "0.0884018, 0.0972123, 0.134813", \
          "0.0925904, 0.100752, 0.13356");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0661039, 0.0755989, 0.107962", \
          "0.0594427, 0.0681142, 0.101044", \
          "0.0556246, 0.0646351, 0.093527");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.133901, 0.147869, 0.211157", \
          "0.129855, 0.145162, 0.209111", \
          "0.133447, 0.146098, 0.207126");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.117448, 0.137619, 0.218261", \
          "0.108908, 0.129978, 0.21314", \
          "0.112391, 0.129714, 0.20799");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0488528, 0.0567063, 0.0856695", \
          "0.0439776, 0.0496873, 0.0746236", \
          "0.0478151, 0.0544126, 0.0763326");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0453735, 0.0528793, 0.08145", \
          "0.0413828, 0.0474853, 0.0713375", \
          "0.0404766, 0.047299, 0.0711807");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.085167, 0.105452, 0.183875", \
          "0.0632814, 0.0815616, 0.164436", \
          "0.0947355, 0.101179, 0.149303");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.104492, 0.127443, 0.217477", \
          "0.081224, 0.101841, 0.19824", \
          "0.119231, 0.122369, 0.178382");
        }
      }
      timing () {
        related_pin : "BN";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0488528, 0.0567063, 0.0856695", \
          "0.0439776, 0.0496873, 0.0746236", \
          "0.0478151, 0.0544126, 0.0763326");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0453735, 0.0528793, 0.08145", \
          "0.0413828, 0.0474853, 0.0713375", \
          "0.0404766, 0.047299, 0.0711807");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.085167, 0.105452, 0.183875", \
          "0.0632814, 0.0815616, 0.164436", \
          "0.0947355, 0.101179, 0.149303");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.104492, 0.127443, 0.217477", \
          "0.081224, 0.101841, 0.19824", \
          "0.119231, 0.122369, 0.178382");
        }
      }
    }
    pin (ZN) {
      direction : output;
      function : "!(A & B)";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_capacitance : 0.016;
      timing () {
        related_pin : "AN";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0661039, 0.0755989, 0.107962", \
          "0.0594427, 0.0681142, 0.101044", \
          "0.0556246, 0.0646351, 0.093527");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0942144, 0.104315, 0.140947", \
          "0.0884018, 0.0972123, 0.134813", \
          "0.0925904, 0.100752, 0.13356");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.117448, 0.137619, 0.218261", \
          "0.108908, 0.129978, 0.21314", \
          "0.112391, 0.129714, 0.20799");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.133901, 0.147869, 0.211157", \
          "0.129855, 0.145162, 0.209111", \
          "0.133447, 0.146098, 0.207126");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0661039, 0.0755989, 0.107962", \
          "0.0594427, 0.0681142, 0.101044", \
          "0.0556246, 0.0646351, 0.093527");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0942144, 0.104315, 0.140947", \
          "0.0884018, 0.0972123, 0.134813", \
          "0.0925904, 0.100752, 0.13356");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.117448, 0.137619, 0.218261", \
          "0.108908, 0.129978, 0.21314", \
          "0.112391, 0.129714, 0.20799");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.133901, 0.147869, 0.211157", \
          "0.129855, 0.145162, 0.209111", \
          "0.133447, 0.146098, 0.207126");
        }
      }
      timing () {
        related_pin : "BN";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0453735, 0.0528793, 0.08145", \
          "0.0413828, 0.0474853, 0.0713375", \
          "0.0404766, 0.047299, 0.0711807");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0488528, 0.0567063, 0.0856695", \
          "0.0439776, 0.0496873, 0.0746236", \
          "0.0478151, 0.0544126, 0.0763326");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.104492, 0.127443, 0.217477", \
          "0.081224, 0.101841, 0.19824", \
          "0.119231, 0.122369, 0.178382");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.085167, 0.105452, 0.183875", \
          "0.0632814, 0.0815616, 0.164436", \
          "0.0947355, 0.101179, 0.149303");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0453735, 0.0528793, 0.08145", \
          "0.0413828, 0.0474853, 0.0713375", \
          "0.0404766, 0.047299, 0.0711807");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0488528, 0.0567063, 0.0856695", \
          "0.0439776, 0.0496873, 0.0746236", \
          "0.0478151, 0.0544126, 0.0763326");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.104492, 0.127443, 0.217477", \
          "0.081224, 0.101841, 0.19824", \
          "0.119231, 0.122369, 0.178382");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.085167, 0.105452, 0.183875", \
          "0.0632814, 0.0815616, 0.164436", \
          "0.0947355, 0.101179, 0.149303");
        }
      }
    }
  }
}
