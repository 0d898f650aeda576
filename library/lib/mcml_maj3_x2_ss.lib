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
  cell (mcml_maj3_x2) {
    area : 259.459;
    dont_use : true;
    cell_leakage_power : 159974;
    leakage_power () {
      value : 159974;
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
      capacitance : 0.0224734;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (AN) {
      direction : input;
      capacitance : 0.0224734;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (B) {
      direction : input;
      capacitance : 0.0176271;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (BN) {
      direction : input;
      capacitance : 0.0176271;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (C) {
      direction : input;
      capacitance : 0.00888561;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (CN) {
      direction : input;
      capacitance : 0.00888561;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    /* RFN: analog bias input (tail current bias), a static DC level: not a logic signal. */
    pin (RFN) {
      direction : input;
      capacitance : 0.0484551;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    /* RFP: analog bias input (load bias from the replica), a static DC level: not a logic signal. */
    pin (RFP) {
      direction : input;
      capacitance : 0.0484551;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (Z) {
      direction : output;
      function : "(A & B) | (A & C) | (B & C)";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_capacitance : 0.016;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.355233, 0.367746, 0.414579", \
          "0.35071, 0.36335, 0.410066", \
          "0.344535, 0.356914, 0.403777");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.365088, 0.376274, 0.418112", \
          "0.359405, 0.370962, 0.412653", \
          "0.351539, 0.362706, 0.404823");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.312559, 0.325778, 0.385321", \
          "0.312933, 0.325799, 0.385771", \
          "0.314196, 0.327487, 0.386824");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.321283, 0.335699, 0.400688", \
          "0.321307, 0.336083, 0.40037", \
          "0.323048, 0.337379, 0.401787");
        }
      }
      timing () {
        related_pin : "AN";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.355233, 0.367746, 0.414579", \
          "0.35071, 0.36335, 0.410066", \
          "0.344535, 0.356914, 0.403777");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.365088, 0.376274, 0.418112", \
          "0.359405, 0.370962, 0.412653", \
          "0.351539, 0.362706, 0.404823");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.312559, 0.325778, 0.385321", \
          "0.312933, 0.325799, 0.385771", \
          "0.314196, 0.327487, 0.386824");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.321283, 0.335699, 0.400688", \
          "0.321307, 0.336083, 0.40037", \
          "0.323048, 0.337379, 0.401787");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.265109, 0.275098, 0.31382", \
          "0.254242, 0.265012, 0.302938", \
          "0.242553, 0.252755, 0.28993");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.270989, 0.281422, 0.322", \
          "0.26055, 0.270876, 0.311497", \
          "0.248051, 0.25785, 0.297586");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.312557, 0.329311, 0.403853", \
          "0.304852, 0.321853, 0.396802", \
          "0.285213, 0.303242, 0.379653");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.297341, 0.313161, 0.380527", \
          "0.29074, 0.30668, 0.375581", \
          "0.273642, 0.289875, 0.360552");
        }
      }
      timing () {
        related_pin : "BN";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.265109, 0.275098, 0.31382", \
          "0.254242, 0.265012, 0.302938", \
          "0.242553, 0.252755, 0.28993");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.270989, 0.281422, 0.322", \
          "0.26055, 0.270876, 0.311497", \
          "0.248051, 0.25785, 0.297586");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.312557, 0.329311, 0.403853", \
          "0.304852, 0.321853, 0.396802", \
          "0.285213, 0.303242, 0.379653");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.297341, 0.313161, 0.380527", \
          "0.29074, 0.30668, 0.375581", \
          "0.273642, 0.289875, 0.360552");
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0766266, 0.0852641, 0.117269", \
          "0.0694167, 0.0778932, 0.10888", \
          "0.0733827, 0.0805074, 0.10569");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.082974, 0.0914098, 0.125106", \
          "0.0742039, 0.0830926, 0.114853", \
          "0.0771224, 0.0841937, 0.108351");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.135092, 0.156262, 0.241269", \
          "0.120967, 0.142641, 0.230555", \
          "0.130336, 0.142155, 0.219358");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.162374, 0.183346, 0.264354", \
          "0.143342, 0.16591, 0.251918", \
          "0.137492, 0.152422, 0.230127");
        }
      }
      timing () {
        related_pin : "CN";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0766266, 0.0852641, 0.117269", \
          "0.0694167, 0.0778932, 0.10888", \
          "0.0733827, 0.0805074, 0.10569");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.082974, 0.0914098, 0.125106", \
          "0.0742039, 0.0830926, 0.114853", \
          "0.0771224, 0.0841937, 0.108351");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.135092, 0.156262, 0.241269", \
          "0.120967, 0.142641, 0.230555", \
          "0.130336, 0.142155, 0.219358");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.162374, 0.183346, 0.264354", \
          "0.143342, 0.16591, 0.251918", \
          "0.137492, 0.152422, 0.230127");
        }
      }
    }
    pin (ZN) {
      direction : output;
      function : "!((A & B) | (A & C) | (B & C))";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_capacitance : 0.016;
      timing () {
        related_pin : "AN";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.365088, 0.376274, 0.418112", \
          "0.359405, 0.370962, 0.412653", \
          "0.351539, 0.362706, 0.404823");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.355233, 0.367746, 0.414579", \
          "0.35071, 0.36335, 0.410066", \
          "0.344535, 0.356914, 0.403777");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.321283, 0.335699, 0.400688", \
          "0.321307, 0.336083, 0.40037", \
          "0.323048, 0.337379, 0.401787");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.312559, 0.325778, 0.385321", \
          "0.312933, 0.325799, 0.385771", \
          "0.314196, 0.327487, 0.386824");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.365088, 0.376274, 0.418112", \
          "0.359405, 0.370962, 0.412653", \
          "0.351539, 0.362706, 0.404823");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.355233, 0.367746, 0.414579", \
          "0.35071, 0.36335, 0.410066", \
          "0.344535, 0.356914, 0.403777");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.321283, 0.335699, 0.400688", \
          "0.321307, 0.336083, 0.40037", \
          "0.323048, 0.337379, 0.401787");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.312559, 0.325778, 0.385321", \
          "0.312933, 0.325799, 0.385771", \
          "0.314196, 0.327487, 0.386824");
        }
      }
      timing () {
        related_pin : "BN";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.270989, 0.281422, 0.322", \
          "0.26055, 0.270876, 0.311497", \
          "0.248051, 0.25785, 0.297586");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.265109, 0.275098, 0.31382", \
          "0.254242, 0.265012, 0.302938", \
          "0.242553, 0.252755, 0.28993");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.297341, 0.313161, 0.380527", \
          "0.29074, 0.30668, 0.375581", \
          "0.273642, 0.289875, 0.360552");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.312557, 0.329311, 0.403853", \
          "0.304852, 0.321853, 0.396802", \
          "0.285213, 0.303242, 0.379653");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.270989, 0.281422, 0.322", \
          "0.26055, 0.270876, 0.311497", \
          "0.248051, 0.25785, 0.297586");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.265109, 0.275098, 0.31382", \
          "0.254242, 0.265012, 0.302938", \
          "0.242553, 0.252755, 0.28993");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.297341, 0.313161, 0.380527", \
          "0.29074, 0.30668, 0.375581", \
          "0.273642, 0.289875, 0.360552");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.312557, 0.329311, 0.403853", \
          "0.304852, 0.321853, 0.396802", \
          "0.285213, 0.303242, 0.379653");
        }
      }
      timing () {
        related_pin : "CN";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.082974, 0.0914098, 0.125106", \
          "0.0742039, 0.0830926, 0.114853", \
          "0.0771224, 0.0841937, 0.108351");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0766266, 0.0852641, 0.117269", \
          "0.0694167, 0.0778932, 0.10888", \
          "0.0733827, 0.0805074, 0.10569");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.162374, 0.183346, 0.264354", \
          "0.143342, 0.16591, 0.251918", \
          "0.137492, 0.152422, 0.230127");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.135092, 0.156262, 0.241269", \
          "0.120967, 0.142641, 0.230555", \
          "0.130336, 0.142155, 0.219358");
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.082974, 0.0914098, 0.125106", \
          "0.0742039, 0.0830926, 0.114853", \
          "0.0771224, 0.0841937, 0.108351");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0766266, 0.0852641, 0.117269", \
          "0.0694167, 0.0778932, 0.10888", \
          "0.0733827, 0.0805074, 0.10569");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.162374, 0.183346, 0.264354", \
          "0.143342, 0.16591, 0.251918", \
          "0.137492, 0.152422, 0.230127");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.135092, 0.156262, 0.241269", \
          "0.120967, 0.142641, 0.230555", \
          "0.130336, 0.142155, 0.219358");
        }
      }
    }
  }
}
