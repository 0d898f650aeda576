library (tuned_tally_tt_1p20V_27C) {
  comment : "tuned_tally MCML cells, corner tt";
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
  nom_voltage : 1.2;
  nom_temperature : 27;
  operating_conditions (tuned_tally_tt_1p20V_27C) {
    process : 1;
    voltage : 1.2;
    temperature : 27;
  }
  default_operating_conditions : tuned_tally_tt_1p20V_27C;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  lu_table_template (tt_delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.015, 0.04, 0.12");
    index_2 ("0.001, 0.004, 0.016");
  }
  cell (mcml_dlat_x1) {
    area : 79.8336;
    dont_use : true;
    cell_leakage_power : 47118;
    leakage_power () {
      value : 47118;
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
    /* Q = IQ, QN = IQB: the same latch seen from each data pin. */
    latch (IQ, IQN) {
      enable : "CK & !CKN";
      data_in : "D & !DN";
    }
    latch (IQB, IQBN) {
      enable : "CK & !CKN";
      data_in : "DN & !D";
    }
    pin (D) {
      direction : input;
      capacitance : 0.00531785;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      timing () {
        related_pin : "CK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.0763995");
        }
        fall_constraint (scalar) {
          values ("0.0763995");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_falling;
        rise_constraint (scalar) {
          values ("-0.0707402");
        }
        fall_constraint (scalar) {
          values ("-0.0707402");
        }
      }
      timing () {
        related_pin : "CKN";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.0763995");
        }
        fall_constraint (scalar) {
          values ("0.0763995");
        }
      }
      timing () {
        related_pin : "CKN";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("-0.0707402");
        }
        fall_constraint (scalar) {
          values ("-0.0707402");
        }
      }
    }
    pin (DN) {
      direction : input;
      capacitance : 0.00531785;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      timing () {
        related_pin : "CK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.0763995");
        }
        fall_constraint (scalar) {
          values ("0.0763995");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_falling;
        rise_constraint (scalar) {
          values ("-0.0707402");
        }
        fall_constraint (scalar) {
          values ("-0.0707402");
        }
      }
      timing () {
        related_pin : "CKN";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.0763995");
        }
        fall_constraint (scalar) {
          values ("0.0763995");
        }
      }
      timing () {
        related_pin : "CKN";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("-0.0707402");
        }
        fall_constraint (scalar) {
          values ("-0.0707402");
        }
      }
    }
    pin (CK) {
      direction : input;
      capacitance : 0.00577435;
      clock : true;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (CKN) {
      direction : input;
      capacitance : 0.00577435;
      clock : true;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    /* RFN: analog bias input (tail current bias), a static DC level: not a logic signal. */
    pin (RFN) {
      direction : input;
      capacitance : 0.0127507;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    /* RFP: analog bias input (load bias from the replica), a static DC level: not a logic signal. */
    pin (RFP) {
      direction : input;
      capacitance : 0.0127507;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_capacitance : 0.016;
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.1423, 0.160543, 0.232044", \
          "0.129739, 0.147557, 0.220281", \
          "0.114172, 0.129285, 0.197699");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.136966, 0.151674, 0.202699", \
          "0.124134, 0.139136, 0.19127", \
          "0.110844, 0.122977, 0.171139");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.30252, 0.341477, 0.496502", \
          "0.291715, 0.332155, 0.490574", \
          "0.259734, 0.302991, 0.467496");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.302749, 0.341891, 0.497001", \
          "0.290959, 0.330906, 0.488817", \
          "0.260195, 0.303323, 0.467803");
        }
      }
      timing () {
        related_pin : "DN";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.1423, 0.160543, 0.232044", \
          "0.129739, 0.147557, 0.220281", \
          "0.114172, 0.129285, 0.197699");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.136966, 0.151674, 0.202699", \
          "0.124134, 0.139136, 0.19127", \
          "0.110844, 0.122977, 0.171139");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.30252, 0.341477, 0.496502", \
          "0.291715, 0.332155, 0.490574", \
          "0.259734, 0.302991, 0.467496");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.302749, 0.341891, 0.497001", \
          "0.290959, 0.330906, 0.488817", \
          "0.260195, 0.303323, 0.467803");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : rising_edge;
        cell_rise (tt_delay_3x3) {
          values ("0.202358, 0.221618, 0.292167", \
          "0.197031, 0.216368, 0.286768", \
          "0.187839, 0.207346, 0.278345");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.203576, 0.223032, 0.297869", \
          "0.198257, 0.217833, 0.292617", \
          "0.189143, 0.208705, 0.283847");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.301142, 0.338482, 0.489299", \
          "0.299989, 0.337809, 0.48891", \
          "0.294276, 0.332323, 0.485483");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.301738, 0.338964, 0.489009", \
          "0.300411, 0.338138, 0.488395", \
          "0.294665, 0.332494, 0.485404");
        }
      }
      timing () {
        related_pin : "CKN";
        timing_type : falling_edge;
        cell_rise (tt_delay_3x3) {
          values ("0.202358, 0.221618, 0.292167", \
          "0.197031, 0.216368, 0.286768", \
          "0.187839, 0.207346, 0.278345");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.203576, 0.223032, 0.297869", \
          "0.198257, 0.217833, 0.292617", \
          "0.189143, 0.208705, 0.283847");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.301142, 0.338482, 0.489299", \
          "0.299989, 0.337809, 0.48891", \
          "0.294276, 0.332323, 0.485483");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.301738, 0.338964, 0.489009", \
          "0.300411, 0.338138, 0.488395", \
          "0.294665, 0.332494, 0.485404");
        }
      }
    }
    pin (QN) {
      direction : output;
      function : "IQB";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_capacitance : 0.016;
      timing () {
        related_pin : "DN";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.136966, 0.151674, 0.202699", \
          "0.124134, 0.139136, 0.19127", \
          "0.110844, 0.122977, 0.171139");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.1423, 0.160543, 0.232044", \
          "0.129739, 0.147557, 0.220281", \
          "0.114172, 0.129285, 0.197699");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.302749, 0.341891, 0.497001", \
          "0.290959, 0.330906, 0.488817", \
          "0.260195, 0.303323, 0.467803");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.30252, 0.341477, 0.496502", \
          "0.291715, 0.332155, 0.490574", \
          "0.259734, 0.302991, 0.467496");
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.136966, 0.151674, 0.202699", \
          "0.124134, 0.139136, 0.19127", \
          "0.110844, 0.122977, 0.171139");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.1423, 0.160543, 0.232044", \
          "0.129739, 0.147557, 0.220281", \
          "0.114172, 0.129285, 0.197699");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.302749, 0.341891, 0.497001", \
          "0.290959, 0.330906, 0.488817", \
          "0.260195, 0.303323, 0.467803");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.30252, 0.341477, 0.496502", \
          "0.291715, 0.332155, 0.490574", \
          "0.259734, 0.302991, 0.467496");
        }
      }
      timing () {
        related_pin : "CKN";
        timing_type : falling_edge;
        cell_rise (tt_delay_3x3) {
          values ("0.203576, 0.223032, 0.297869", \
          "0.198257, 0.217833, 0.292617", \
          "0.189143, 0.208705, 0.283847");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.202358, 0.221618, 0.292167", \
          "0.197031, 0.216368, 0.286768", \
          "0.187839, 0.207346, 0.278345");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.301738, 0.338964, 0.489009", \
          "0.300411, 0.338138, 0.488395", \
          "0.294665, 0.332494, 0.485404");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.301142, 0.338482, 0.489299", \
          "0.299989, 0.337809, 0.48891", \
          "0.294276, 0.332323, 0.485483");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : rising_edge;
        cell_rise (tt_delay_3x3) {
          values ("0.203576, 0.223032, 0.297869", \
          "0.198257, 0.217833, 0.292617", \
          "0.189143, 0.208705, 0.283847");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.202358, 0.221618, 0.292167", \
          "0.197031, 0.216368, 0.286768", \
          "0.187839, 0.207346, 0.278345");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.301738, 0.338964, 0.489009", \
          "0.300411, 0.338138, 0.488395", \
          "0.294665, 0.332494, 0.485404");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.301142, 0.338482, 0.489299", \
          "0.299989, 0.337809, 0.48891", \
          "0.294276, 0.332323, 0.485483");
        }
      }
    }
  }
}
