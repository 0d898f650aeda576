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
  cell (mcml_dlat_x1) {
    area : 79.8336;
    dont_use : true;
    cell_leakage_power : 54751.6;
    leakage_power () {
      value : 54751.6;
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
      capacitance : 0.0054697;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      timing () {
        related_pin : "CK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.0756718");
        }
        fall_constraint (scalar) {
          values ("0.0756718");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_falling;
        rise_constraint (scalar) {
          values ("-0.0626249");
        }
        fall_constraint (scalar) {
          values ("-0.0626249");
        }
      }
      timing () {
        related_pin : "CKN";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.0756718");
        }
        fall_constraint (scalar) {
          values ("0.0756718");
        }
      }
      timing () {
        related_pin : "CKN";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("-0.0626249");
        }
        fall_constraint (scalar) {
          values ("-0.0626249");
        }
      }
    }
    pin (DN) {
      direction : input;
      capacitance : 0.0054697;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      timing () {
        related_pin : "CK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.0756718");
        }
        fall_constraint (scalar) {
          values ("0.0756718");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_falling;
        rise_constraint (scalar) {
          values ("-0.0626249");
        }
        fall_constraint (scalar) {
          values ("-0.0626249");
        }
      }
      timing () {
        related_pin : "CKN";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.0756718");
        }
        fall_constraint (scalar) {
          values ("0.0756718");
        }
      }
      timing () {
        related_pin : "CKN";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("-0.0626249");
        }
        fall_constraint (scalar) {
          values ("-0.0626249");
        }
      }
    }
    pin (CK) {
      direction : input;
      capacitance : 0.00605447;
      clock : true;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (CKN) {
      direction : input;
      capacitance : 0.00605447;
      clock : true;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    /* RFN: analog bias input (tail current bias), a static DC level: not a logic signal. */
    pin (RFN) {
      direction : input;
      capacitance : 0.0131978;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    /* RFP: analog bias input (load bias from the replica), a static DC level: not a logic signal. */
    pin (RFP) {
      direction : input;
      capacitance : 0.0131978;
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
          values ("0.136633, 0.153839, 0.221531", \
          "0.122706, 0.140281, 0.209278", \
          "0.10767, 0.121459, 0.185652");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.130912, 0.144185, 0.191697", \
          "0.117193, 0.131299, 0.179584", \
          "0.10442, 0.115, 0.158824");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.3006, 0.339272, 0.49176", \
          "0.288045, 0.328122, 0.483469", \
          "0.251763, 0.295534, 0.459359");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.29997, 0.338486, 0.490838", \
          "0.286754, 0.326552, 0.48124", \
          "0.251429, 0.295087, 0.458951");
        }
      }
      timing () {
        related_pin : "DN";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.136633, 0.153839, 0.221531", \
          "0.122706, 0.140281, 0.209278", \
          "0.10767, 0.121459, 0.185652");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.130912, 0.144185, 0.191697", \
          "0.117193, 0.131299, 0.179584", \
          "0.10442, 0.115, 0.158824");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.3006, 0.339272, 0.49176", \
          "0.288045, 0.328122, 0.483469", \
          "0.251763, 0.295534, 0.459359");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.29997, 0.338486, 0.490838", \
          "0.286754, 0.326552, 0.48124", \
          "0.251429, 0.295087, 0.458951");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : rising_edge;
        cell_rise (tt_delay_3x3) {
          values ("0.192641, 0.211145, 0.277704", \
          "0.187346, 0.205595, 0.272543", \
          "0.178888, 0.197266, 0.264306");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.193651, 0.21219, 0.279616", \
          "0.188404, 0.206678, 0.274313", \
          "0.179816, 0.198215, 0.266027");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.296348, 0.333755, 0.482149", \
          "0.295635, 0.332842, 0.481502", \
          "0.289345, 0.327045, 0.477759");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.296815, 0.334106, 0.481995", \
          "0.296081, 0.33318, 0.481361", \
          "0.289605, 0.327155, 0.47757");
        }
      }
      timing () {
        related_pin : "CKN";
        timing_type : falling_edge;
        cell_rise (tt_delay_3x3) {
          values ("0.192641, 0.211145, 0.277704", \
          "0.187346, 0.205595, 0.272543", \
          "0.178888, 0.197266, 0.264306");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.193651, 0.21219, 0.279616", \
          "0.188404, 0.206678, 0.274313", \
          "0.179816, 0.198215, 0.266027");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.296348, 0.333755, 0.482149", \
          "0.295635, 0.332842, 0.481502", \
          "0.289345, 0.327045, 0.477759");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.296815, 0.334106, 0.481995", \
          "0.296081, 0.33318, 0.481361", \
          "0.289605, 0.327155, 0.47757");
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
          values ("0.130912, 0.144185, 0.191697", \
          "0.117193, 0.131299, 0.179584", \
          "0.10442, 0.115, 0.158824");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.136633, 0.153839, 0.221531", \
          "0.122706, 0.140281, 0.209278", \
          "0.10767, 0.121459, 0.185652");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.29997, 0.338486, 0.490838", \
          "0.286754, 0.326552, 0.48124", \
          "0.251429, 0.295087, 0.458951");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.3006, 0.339272, 0.49176", \
          "0.288045, 0.328122, 0.483469", \
          "0.251763, 0.295534, 0.459359");
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.130912, 0.144185, 0.191697", \
          "0.117193, 0.131299, 0.179584", \
          "0.10442, 0.115, 0.158824");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.136633, 0.153839, 0.221531", \
          "0.122706, 0.140281, 0.209278", \
          "0.10767, 0.121459, 0.185652");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.29997, 0.338486, 0.490838", \
          "0.286754, 0.326552, 0.48124", \
          "0.251429, 0.295087, 0.458951");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.3006, 0.339272, 0.49176", \
          "0.288045, 0.328122, 0.483469", \
          "0.251763, 0.295534, 0.459359");
        }
      }
      timing () {
        related_pin : "CKN";
        timing_type : falling_edge;
        cell_rise (tt_delay_3x3) {
          values ("0.193651, 0.21219, 0.279616", \
          "0.188404, 0.206678, 0.274313", \
          "0.179816, 0.198215, 0.266027");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.192641, 0.211145, 0.277704", \
          "0.187346, 0.205595, 0.272543", \
          "0.178888, 0.197266, 0.264306");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.296815, 0.334106, 0.481995", \
          "0.296081, 0.33318, 0.481361", \
          "0.289605, 0.327155, 0.47757");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.296348, 0.333755, 0.482149", \
          "0.295635, 0.332842, 0.481502", \
          "0.289345, 0.327045, 0.477759");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : rising_edge;
        cell_rise (tt_delay_3x3) {
          values ("0.193651, 0.21219, 0.279616", \
          "0.188404, 0.206678, 0.274313", \
          "0.179816, 0.198215, 0.266027");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.192641, 0.211145, 0.277704", \
          "0.187346, 0.205595, 0.272543", \
          "0.178888, 0.197266, 0.264306");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.296815, 0.334106, 0.481995", \
          "0.296081, 0.33318, 0.481361", \
          "0.289605, 0.327155, 0.47757");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.296348, 0.333755, 0.482149", \
          "0.295635, 0.332842, 0.481502", \
          "0.289345, 0.327045, 0.477759");
        }
      }
    }
  }
}
