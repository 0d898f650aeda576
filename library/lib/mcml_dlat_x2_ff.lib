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
  cell (mcml_dlat_x2) {
    area : 132.451;
    dont_use : true;
    cell_leakage_power : 109478;
    leakage_power () {
      value : 109478;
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
      capacitance : 0.0104284;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      timing () {
        related_pin : "CK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.0575216");
        }
        fall_constraint (scalar) {
          values ("0.0575216");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_falling;
        rise_constraint (scalar) {
          values ("-0.0479347");
        }
        fall_constraint (scalar) {
          values ("-0.0479347");
        }
      }
      timing () {
        related_pin : "CKN";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.0575216");
        }
        fall_constraint (scalar) {
          values ("0.0575216");
        }
      }
      timing () {
        related_pin : "CKN";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("-0.0479347");
        }
        fall_constraint (scalar) {
          values ("-0.0479347");
        }
      }
    }
    pin (DN) {
      direction : input;
      capacitance : 0.0104284;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      timing () {
        related_pin : "CK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.0575216");
        }
        fall_constraint (scalar) {
          values ("0.0575216");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_falling;
        rise_constraint (scalar) {
          values ("-0.0479347");
        }
        fall_constraint (scalar) {
          values ("-0.0479347");
        }
      }
      timing () {
        related_pin : "CKN";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.0575216");
        }
        fall_constraint (scalar) {
          values ("0.0575216");
        }
      }
      timing () {
        related_pin : "CKN";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("-0.0479347");
        }
        fall_constraint (scalar) {
          values ("-0.0479347");
        }
      }
    }
    pin (CK) {
      direction : input;
      capacitance : 0.0116572;
      clock : true;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (CKN) {
      direction : input;
      capacitance : 0.0116572;
      clock : true;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    /* RFN: analog bias input (tail current bias), a static DC level: not a logic signal. */
    pin (RFN) {
      direction : input;
      capacitance : 0.0251989;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    /* RFP: analog bias input (load bias from the replica), a static DC level: not a logic signal. */
    pin (RFP) {
      direction : input;
      capacitance : 0.0251989;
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
          values ("0.123676, 0.132284, 0.165999", \
          "0.110209, 0.118448, 0.153249", \
          "0.0988934, 0.104991, 0.133057");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.110609, 0.115707, 0.136297", \
          "0.0975598, 0.10353, 0.124011", \
          "0.091827, 0.0962355, 0.111972");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.270284, 0.289595, 0.365735", \
          "0.257016, 0.277347, 0.356482", \
          "0.221458, 0.244172, 0.331754");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.268696, 0.287468, 0.363202", \
          "0.252259, 0.271662, 0.349044", \
          "0.22058, 0.24294, 0.330425");
        }
      }
      timing () {
        related_pin : "DN";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.123676, 0.132284, 0.165999", \
          "0.110209, 0.118448, 0.153249", \
          "0.0988934, 0.104991, 0.133057");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.110609, 0.115707, 0.136297", \
          "0.0975598, 0.10353, 0.124011", \
          "0.091827, 0.0962355, 0.111972");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.270284, 0.289595, 0.365735", \
          "0.257016, 0.277347, 0.356482", \
          "0.221458, 0.244172, 0.331754");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.268696, 0.287468, 0.363202", \
          "0.252259, 0.271662, 0.349044", \
          "0.22058, 0.24294, 0.330425");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : rising_edge;
        cell_rise (tt_delay_3x3) {
          values ("0.177883, 0.186174, 0.217568", \
          "0.172002, 0.180658, 0.212208", \
          "0.162718, 0.171784, 0.203176");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.179013, 0.187417, 0.219924", \
          "0.173128, 0.181945, 0.214596", \
          "0.16377, 0.172915, 0.205189");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.268038, 0.286603, 0.360857", \
          "0.266649, 0.285207, 0.359936", \
          "0.259861, 0.278702, 0.354483");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.268288, 0.286728, 0.360368", \
          "0.266866, 0.285229, 0.359474", \
          "0.259835, 0.278565, 0.353829");
        }
      }
      timing () {
        related_pin : "CKN";
        timing_type : falling_edge;
        cell_rise (tt_delay_3x3) {
          values ("0.177883, 0.186174, 0.217568", \
          "0.172002, 0.180658, 0.212208", \
          "0.162718, 0.171784, 0.203176");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.179013, 0.187417, 0.219924", \
          "0.173128, 0.181945, 0.214596", \
          "0.16377, 0.172915, 0.205189");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.268038, 0.286603, 0.360857", \
          "0.266649, 0.285207, 0.359936", \
          "0.259861, 0.278702, 0.354483");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.268288, 0.286728, 0.360368", \
          "0.266866, 0.285229, 0.359474", \
          "0.259835, 0.278565, 0.353829");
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
          values ("0.110609, 0.115707, 0.136297", \
          "0.0975598, 0.10353, 0.124011", \
          "0.091827, 0.0962355, 0.111972");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.123676, 0.132284, 0.165999", \
          "0.110209, 0.118448, 0.153249", \
          "0.0988934, 0.104991, 0.133057");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.268696, 0.287468, 0.363202", \
          "0.252259, 0.271662, 0.349044", \
          "0.22058, 0.24294, 0.330425");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.270284, 0.289595, 0.365735", \
          "0.257016, 0.277347, 0.356482", \
          "0.221458, 0.244172, 0.331754");
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.110609, 0.115707, 0.136297", \
          "0.0975598, 0.10353, 0.124011", \
          "0.091827, 0.0962355, 0.111972");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.123676, 0.132284, 0.165999", \
          "0.110209, 0.118448, 0.153249", \
          "0.0988934, 0.104991, 0.133057");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.268696, 0.287468, 0.363202", \
          "0.252259, 0.271662, 0.349044", \
          "0.22058, 0.24294, 0.330425");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.270284, 0.289595, 0.365735", \
          "0.257016, 0.277347, 0.356482", \
          "0.221458, 0.244172, 0.331754");
        }
      }
      timing () {
        related_pin : "CKN";
        timing_type : falling_edge;
        cell_rise (tt_delay_3x3) {
          values ("0.179013, 0.187417, 0.219924", \
          "0.173128, 0.181945, 0.214596", \
          "0.16377, 0.172915, 0.205189");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.177883, 0.186174, 0.217568", \
          "0.172002, 0.180658, 0.212208", \
          "0.162718, 0.171784, 0.203176");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.268288, 0.286728, 0.360368", \
          "0.266866, 0.285229, 0.359474", \
          "0.259835, 0.278565, 0.353829");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.268038, 0.286603, 0.360857", \
          "0.266649, 0.285207, 0.359936", \
          "0.259861, 0.278702, 0.354483");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : rising_edge;
        cell_rise (tt_delay_3x3) {
          values ("0.179013, 0.187417, 0.219924", \
          "0.173128, 0.181945, 0.214596", \
          "0.16377, 0.172915, 0.205189");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.177883, 0.186174, 0.217568", \
          "0.172002, 0.180658, 0.212208", \
          "0.162718, 0.171784, 0.203176");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.268288, 0.286728, 0.360368", \
          "0.266866, 0.285229, 0.359474", \
          "0.259835, 0.278565, 0.353829");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.268038, 0.286603, 0.360857", \
          "0.266649, 0.285207, 0.359936", \
          "0.259861, 0.278702, 0.354483");
        }
      }
    }
  }
}
