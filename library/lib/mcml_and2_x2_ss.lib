library (tuned_tally_ss_1p08V_125C) {
  comment : "tuned_tally MCML cells, corner ss";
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
  nom_voltage : 1.08;
  nom_temperature : 125;
  operating_conditions (tuned_tally_ss_1p08V_125C) {
    process : 1;
    voltage : 1.08;
    temperature : 125;
  }
  default_operating_conditions : tuned_tally_ss_1p08V_125C;
  voltage_map (VDD, 1.08);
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
    cell_leakage_power : 80958.9;
    leakage_power () {
      value : 80958.9;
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
      capacitance : 0.00984793;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (AN) {
      direction : input;
      capacitance : 0.00984793;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (B) {
      direction : input;
      capacitance : 0.0100567;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (BN) {
      direction : input;
      capacitance : 0.0100567;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    /* RFN: analog bias input (tail current bias), a static DC level: not a logic signal. */
    pin (RFN) {
      direction : input;
      capacitance : 0.0221167;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    /* RFP: analog bias input (load bias from the replica), a static DC level: not a logic signal. */
    pin (RFP) {
      direction : input;
      capacitance : 0.0221167;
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
          values ("0.10765, 0.117849, 0.159804", \
          "0.101888, 0.112462, 0.153576", \
          "0.106482, 0.115201, 0.152777");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0710177, 0.0815812, 0.116975", \
          "0.0647242, 0.0743448, 0.110615", \
          "0.0613898, 0.0704564, 0.101502");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.140895, 0.155967, 0.21944", \
          "0.138502, 0.153418, 0.218196", \
          "0.144526, 0.15723, 0.216448");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.129753, 0.151439, 0.237161", \
          "0.122651, 0.145223, 0.233268", \
          "0.128038, 0.147297, 0.230552");
        }
      }
      timing () {
        related_pin : "AN";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.10765, 0.117849, 0.159804", \
          "0.101888, 0.112462, 0.153576", \
          "0.106482, 0.115201, 0.152777");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0710177, 0.0815812, 0.116975", \
          "0.0647242, 0.0743448, 0.110615", \
          "0.0613898, 0.0704564, 0.101502");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.140895, 0.155967, 0.21944", \
          "0.138502, 0.153418, 0.218196", \
          "0.144526, 0.15723, 0.216448");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.129753, 0.151439, 0.237161", \
          "0.122651, 0.145223, 0.233268", \
          "0.128038, 0.147297, 0.230552");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0546714, 0.064019, 0.0967707", \
          "0.0499686, 0.0581713, 0.0876272", \
          "0.0567018, 0.0640544, 0.089381");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.050405, 0.0586612, 0.0899142", \
          "0.0469856, 0.0541066, 0.0822854", \
          "0.0474676, 0.0551595, 0.0816959");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.0913702, 0.112391, 0.191525", \
          "0.0722644, 0.0931906, 0.176288", \
          "0.101883, 0.108764, 0.169752");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.111128, 0.134216, 0.229029", \
          "0.0940567, 0.11633, 0.213876", \
          "0.123714, 0.131707, 0.202901");
        }
      }
      timing () {
        related_pin : "BN";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0546714, 0.064019, 0.0967707", \
          "0.0499686, 0.0581713, 0.0876272", \
          "0.0567018, 0.0640544, 0.089381");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.050405, 0.0586612, 0.0899142", \
          "0.0469856, 0.0541066, 0.0822854", \
          "0.0474676, 0.0551595, 0.0816959");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.0913702, 0.112391, 0.191525", \
          "0.0722644, 0.0931906, 0.176288", \
          "0.101883, 0.108764, 0.169752");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.111128, 0.134216, 0.229029", \
          "0.0940567, 0.11633, 0.213876", \
          "0.123714, 0.131707, 0.202901");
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
          values ("0.0710177, 0.0815812, 0.116975", \
          "0.0647242, 0.0743448, 0.110615", \
          "0.0613898, 0.0704564, 0.101502");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.10765, 0.117849, 0.159804", \
          "0.101888, 0.112462, 0.153576", \
          "0.106482, 0.115201, 0.152777");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.129753, 0.151439, 0.237161", \
          "0.122651, 0.145223, 0.233268", \
          "0.128038, 0.147297, 0.230552");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.140895, 0.155967, 0.21944", \
          "0.138502, 0.153418, 0.218196", \
          "0.144526, 0.15723, 0.216448");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0710177, 0.0815812, 0.116975", \
          "0.0647242, 0.0743448, 0.110615", \
          "0.0613898, 0.0704564, 0.101502");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.10765, 0.117849, 0.159804", \
          "0.101888, 0.112462, 0.153576", \
          "0.106482, 0.115201, 0.152777");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.129753, 0.151439, 0.237161", \
          "0.122651, 0.145223, 0.233268", \
          "0.128038, 0.147297, 0.230552");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.140895, 0.155967, 0.21944", \
          "0.138502, 0.153418, 0.218196", \
          "0.144526, 0.15723, 0.216448");
        }
      }
      timing () {
        related_pin : "BN";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.050405, 0.0586612, 0.0899142", \
          "0.0469856, 0.0541066, 0.0822854", \
          "0.0474676, 0.0551595, 0.0816959");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0546714, 0.064019, 0.0967707", \
          "0.0499686, 0.0581713, 0.0876272", \
          "0.0567018, 0.0640544, 0.089381");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.111128, 0.134216, 0.229029", \
          "0.0940567, 0.11633, 0.213876", \
          "0.123714, 0.131707, 0.202901");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.0913702, 0.112391, 0.191525", \
          "0.0722644, 0.0931906, 0.176288", \
          "0.101883, 0.108764, 0.169752");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.050405, 0.0586612, 0.0899142", \
          "0.0469856, 0.0541066, 0.0822854", \
          "0.0474676, 0.0551595, 0.0816959");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0546714, 0.064019, 0.0967707", \
          "0.0499686, 0.0581713, 0.0876272", \
          "0.0567018, 0.0640544, 0.089381");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.111128, 0.134216, 0.229029", \
          "0.0940567, 0.11633, 0.213876", \
          "0.123714, 0.131707, 0.202901");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.0913702, 0.112391, 0.191525", \
          "0.0722644, 0.0931906, 0.176288", \
          "0.101883, 0.108764, 0.169752");
        }
      }
    }
  }
}
