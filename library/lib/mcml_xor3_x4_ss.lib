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
  cell (mcml_xor3_x4) {
    area : 469.93;
    dont_use : true;
    cell_leakage_power : 319969;
    leakage_power () {
      value : 319969;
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
      capacitance : 0.0192256;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (AN) {
      direction : input;
      capacitance : 0.0192256;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (B) {
      direction : input;
      capacitance : 0.034492;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (BN) {
      direction : input;
      capacitance : 0.034492;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (C) {
      direction : input;
      capacitance : 0.0350624;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (CN) {
      direction : input;
      capacitance : 0.0350624;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    /* RFN: analog bias input (tail current bias), a static DC level: not a logic signal. */
    pin (RFN) {
      direction : input;
      capacitance : 0.0943856;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    /* RFP: analog bias input (load bias from the replica), a static DC level: not a logic signal. */
    pin (RFP) {
      direction : input;
      capacitance : 0.0943856;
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
          values ("0.350317, 0.356098, 0.377604", \
          "0.346103, 0.351407, 0.373172", \
          "0.339701, 0.345404, 0.366874");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.341457, 0.346586, 0.367028", \
          "0.336796, 0.342157, 0.362458", \
          "0.329963, 0.335113, 0.355736");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.309489, 0.31805, 0.354053", \
          "0.309909, 0.318415, 0.35477", \
          "0.308111, 0.316204, nan");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.312979, 0.321373, 0.357658", \
          "0.31321, 0.321929, 0.35824", \
          "nan, nan, nan");
        }
      }
      timing () {
        related_pin : "AN";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.350317, 0.356098, 0.377604", \
          "0.346103, 0.351407, 0.373172", \
          "0.339701, 0.345404, 0.366874");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.341457, 0.346586, 0.367028", \
          "0.336796, 0.342157, 0.362458", \
          "0.329963, 0.335113, 0.355736");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.309489, 0.31805, 0.354053", \
          "0.309909, 0.318415, 0.35477", \
          "0.308111, 0.316204, nan");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.312979, 0.321373, 0.357658", \
          "0.31321, 0.321929, 0.35824", \
          "nan, nan, nan");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.243903, 0.248779, 0.268458", \
          "0.233874, 0.239131, 0.258301", \
          "0.223888, 0.228792, 0.247682");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.244855, 0.249727, 0.269531", \
          "0.234948, 0.240199, 0.259518", \
          "0.225202, 0.230105, 0.249202");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.282319, 0.291364, 0.330309", \
          "0.273581, 0.283137, 0.32199", \
          "0.26074, 0.270449, 0.311309");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.286084, 0.295306, 0.33461", \
          "0.277164, 0.28659, 0.325917", \
          "0.264908, 0.274687, 0.316411");
        }
      }
      timing () {
        related_pin : "BN";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.243903, 0.248779, 0.268458", \
          "0.233874, 0.239131, 0.258301", \
          "0.223888, 0.228792, 0.247682");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.244855, 0.249727, 0.269531", \
          "0.234948, 0.240199, 0.259518", \
          "0.225202, 0.230105, 0.249202");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.282319, 0.291364, 0.330309", \
          "0.273581, 0.283137, 0.32199", \
          "0.26074, 0.270449, 0.311309");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.286084, 0.295306, 0.33461", \
          "0.277164, 0.28659, 0.325917", \
          "0.264908, 0.274687, 0.316411");
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0485142, 0.0521494, 0.0668216", \
          "0.0446801, 0.04768, 0.0606569", \
          "0.0511897, 0.0545197, 0.0664929");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0479011, 0.051559, 0.0661801", \
          "0.044195, 0.0472262, 0.0601681", \
          "0.0503785, 0.0537196, 0.0658147");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.135208, 0.14739, 0.195186", \
          "0.126205, 0.139599, 0.165145", \
          "0.135793, 0.141999, 0.176941");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.125965, 0.1367, 0.180148", \
          "0.111889, 0.122622, 0.167183", \
          "0.137729, 0.143706, 0.178998");
        }
      }
      timing () {
        related_pin : "CN";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0485142, 0.0521494, 0.0668216", \
          "0.0446801, 0.04768, 0.0606569", \
          "0.0511897, 0.0545197, 0.0664929");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0479011, 0.051559, 0.0661801", \
          "0.044195, 0.0472262, 0.0601681", \
          "0.0503785, 0.0537196, 0.0658147");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.135208, 0.14739, 0.195186", \
          "0.126205, 0.139599, 0.165145", \
          "0.135793, 0.141999, 0.176941");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.125965, 0.1367, 0.180148", \
          "0.111889, 0.122622, 0.167183", \
          "0.137729, 0.143706, 0.178998");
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
          values ("0.341457, 0.346586, 0.367028", \
          "0.336796, 0.342157, 0.362458", \
          "0.329963, 0.335113, 0.355736");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.350317, 0.356098, 0.377604", \
          "0.346103, 0.351407, 0.373172", \
          "0.339701, 0.345404, 0.366874");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.312979, 0.321373, 0.357658", \
          "0.31321, 0.321929, 0.35824", \
          "nan, nan, nan");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.309489, 0.31805, 0.354053", \
          "0.309909, 0.318415, 0.35477", \
          "0.308111, 0.316204, nan");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.341457, 0.346586, 0.367028", \
          "0.336796, 0.342157, 0.362458", \
          "0.329963, 0.335113, 0.355736");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.350317, 0.356098, 0.377604", \
          "0.346103, 0.351407, 0.373172", \
          "0.339701, 0.345404, 0.366874");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.312979, 0.321373, 0.357658", \
          "0.31321, 0.321929, 0.35824", \
          "nan, nan, nan");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.309489, 0.31805, 0.354053", \
          "0.309909, 0.318415, 0.35477", \
          "0.308111, 0.316204, nan");
        }
      }
      timing () {
        related_pin : "BN";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.244855, 0.249727, 0.269531", \
          "0.234948, 0.240199, 0.259518", \
          "0.225202, 0.230105, 0.249202");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.243903, 0.248779, 0.268458", \
          "0.233874, 0.239131, 0.258301", \
          "0.223888, 0.228792, 0.247682");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.286084, 0.295306, 0.33461", \
          "0.277164, 0.28659, 0.325917", \
          "0.264908, 0.274687, 0.316411");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.282319, 0.291364, 0.330309", \
          "0.273581, 0.283137, 0.32199", \
          "0.26074, 0.270449, 0.311309");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.244855, 0.249727, 0.269531", \
          "0.234948, 0.240199, 0.259518", \
          "0.225202, 0.230105, 0.249202");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.243903, 0.248779, 0.268458", \
          "0.233874, 0.239131, 0.258301", \
          "0.223888, 0.228792, 0.247682");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.286084, 0.295306, 0.33461", \
          "0.277164, 0.28659, 0.325917", \
          "0.264908, 0.274687, 0.316411");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.282319, 0.291364, 0.330309", \
          "0.273581, 0.283137, 0.32199", \
          "0.26074, 0.270449, 0.311309");
        }
      }
      timing () {
        related_pin : "CN";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0479011, 0.051559, 0.0661801", \
          "0.044195, 0.0472262, 0.0601681", \
          "0.0503785, 0.0537196, 0.0658147");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0485142, 0.0521494, 0.0668216", \
          "0.0446801, 0.04768, 0.0606569", \
          "0.0511897, 0.0545197, 0.0664929");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.125965, 0.1367, 0.180148", \
          "0.111889, 0.122622, 0.167183", \
          "0.137729, 0.143706, 0.178998");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.135208, 0.14739, 0.195186", \
          "0.126205, 0.139599, 0.165145", \
          "0.135793, 0.141999, 0.176941");
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0479011, 0.051559, 0.0661801", \
          "0.044195, 0.0472262, 0.0601681", \
          "0.0503785, 0.0537196, 0.0658147");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0485142, 0.0521494, 0.0668216", \
          "0.0446801, 0.04768, 0.0606569", \
          "0.0511897, 0.0545197, 0.0664929");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.125965, 0.1367, 0.180148", \
          "0.111889, 0.122622, 0.167183", \
          "0.137729, 0.143706, 0.178998");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.135208, 0.14739, 0.195186", \
          "0.126205, 0.139599, 0.165145", \
          "0.135793, 0.141999, 0.176941");
        }
      }
    }
  }
}
