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
  cell (mcml_xor3_x1) {
    area : 152.41;
    dont_use : true;
    cell_leakage_power : 79992.5;
    leakage_power () {
      value : 79992.5;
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
      capacitance : 0.00518258;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (AN) {
      direction : input;
      capacitance : 0.00518258;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (B) {
      direction : input;
      capacitance : 0.0090958;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (BN) {
      direction : input;
      capacitance : 0.0090958;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (C) {
      direction : input;
      capacitance : 0.0092417;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (CN) {
      direction : input;
      capacitance : 0.0092417;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    /* RFN: analog bias input (tail current bias), a static DC level: not a logic signal. */
    pin (RFN) {
      direction : input;
      capacitance : 0.0251079;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    /* RFP: analog bias input (load bias from the replica), a static DC level: not a logic signal. */
    pin (RFP) {
      direction : input;
      capacitance : 0.0251079;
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
          values ("0.397346, 0.419172, 0.501689", \
          "0.392908, 0.414595, 0.497129", \
          "0.386031, 0.407838, 0.490303");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.393656, 0.415225, 0.493426", \
          "0.38881, 0.410244, 0.488612", \
          "0.38156, 0.40315, 0.481499");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.335183, 0.364542, 0.499533", \
          "0.335369, 0.364902, 0.499986", \
          "0.335698, 0.365152, 0.50027");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.341394, 0.369596, 0.503371", \
          "0.341206, 0.370184, 0.503554", \
          "0.34202, 0.370277, 0.504212");
        }
      }
      timing () {
        related_pin : "AN";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.397346, 0.419172, 0.501689", \
          "0.392908, 0.414595, 0.497129", \
          "0.386031, 0.407838, 0.490303");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.393656, 0.415225, 0.493426", \
          "0.38881, 0.410244, 0.488612", \
          "0.38156, 0.40315, 0.481499");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.335183, 0.364542, 0.499533", \
          "0.335369, 0.364902, 0.499986", \
          "0.335698, 0.365152, 0.50027");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.341394, 0.369596, 0.503371", \
          "0.341206, 0.370184, 0.503554", \
          "0.34202, 0.370277, 0.504212");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.28791, 0.308816, 0.384375", \
          "0.276946, 0.297983, 0.373327", \
          "0.263792, 0.284263, 0.358474");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.285313, 0.306341, 0.382733", \
          "0.274672, 0.29584, 0.371962", \
          "0.26176, 0.282556, 0.357574");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.308009, 0.339144, 0.478994", \
          "0.301587, 0.333389, 0.474635", \
          "0.284697, 0.317617, 0.461319");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.313175, 0.343396, 0.482371", \
          "0.30689, 0.337908, 0.478037", \
          "0.290748, 0.32257, 0.465401");
        }
      }
      timing () {
        related_pin : "BN";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.28791, 0.308816, 0.384375", \
          "0.276946, 0.297983, 0.373327", \
          "0.263792, 0.284263, 0.358474");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.285313, 0.306341, 0.382733", \
          "0.274672, 0.29584, 0.371962", \
          "0.26176, 0.282556, 0.357574");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.308009, 0.339144, 0.478994", \
          "0.301587, 0.333389, 0.474635", \
          "0.284697, 0.317617, 0.461319");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.313175, 0.343396, 0.482371", \
          "0.30689, 0.337908, 0.478037", \
          "0.290748, 0.32257, 0.465401");
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0630609, 0.0804293, 0.144813", \
          "0.0569813, 0.0713461, 0.1343", \
          "0.0624016, 0.0751645, 0.12232");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0619642, 0.0793228, 0.143789", \
          "0.056192, 0.0705439, 0.133513", \
          "0.0614735, 0.0744144, 0.122013");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.149156, 0.191532, 0.353824", \
          "0.130675, 0.173547, 0.341042", \
          "0.131492, 0.1604, 0.327818");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.147227, 0.189452, 0.352294", \
          "0.129303, 0.171814, 0.339752", \
          "0.132068, 0.159322, 0.3237");
        }
      }
      timing () {
        related_pin : "CN";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0630609, 0.0804293, 0.144813", \
          "0.0569813, 0.0713461, 0.1343", \
          "0.0624016, 0.0751645, 0.12232");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0619642, 0.0793228, 0.143789", \
          "0.056192, 0.0705439, 0.133513", \
          "0.0614735, 0.0744144, 0.122013");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.149156, 0.191532, 0.353824", \
          "0.130675, 0.173547, 0.341042", \
          "0.131492, 0.1604, 0.327818");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.147227, 0.189452, 0.352294", \
          "0.129303, 0.171814, 0.339752", \
          "0.132068, 0.159322, 0.3237");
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
          values ("0.393656, 0.415225, 0.493426", \
          "0.38881, 0.410244, 0.488612", \
          "0.38156, 0.40315, 0.481499");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.397346, 0.419172, 0.501689", \
          "0.392908, 0.414595, 0.497129", \
          "0.386031, 0.407838, 0.490303");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.341394, 0.369596, 0.503371", \
          "0.341206, 0.370184, 0.503554", \
          "0.34202, 0.370277, 0.504212");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.335183, 0.364542, 0.499533", \
          "0.335369, 0.364902, 0.499986", \
          "0.335698, 0.365152, 0.50027");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.393656, 0.415225, 0.493426", \
          "0.38881, 0.410244, 0.488612", \
          "0.38156, 0.40315, 0.481499");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.397346, 0.419172, 0.501689", \
          "0.392908, 0.414595, 0.497129", \
          "0.386031, 0.407838, 0.490303");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.341394, 0.369596, 0.503371", \
          "0.341206, 0.370184, 0.503554", \
          "0.34202, 0.370277, 0.504212");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.335183, 0.364542, 0.499533", \
          "0.335369, 0.364902, 0.499986", \
          "0.335698, 0.365152, 0.50027");
        }
      }
      timing () {
        related_pin : "BN";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.285313, 0.306341, 0.382733", \
          "0.274672, 0.29584, 0.371962", \
          "0.26176, 0.282556, 0.357574");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.28791, 0.308816, 0.384375", \
          "0.276946, 0.297983, 0.373327", \
          "0.263792, 0.284263, 0.358474");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.313175, 0.343396, 0.482371", \
          "0.30689, 0.337908, 0.478037", \
          "0.290748, 0.32257, 0.465401");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.308009, 0.339144, 0.478994", \
          "0.301587, 0.333389, 0.474635", \
          "0.284697, 0.317617, 0.461319");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.285313, 0.306341, 0.382733", \
          "0.274672, 0.29584, 0.371962", \
          "0.26176, 0.282556, 0.357574");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.28791, 0.308816, 0.384375", \
          "0.276946, 0.297983, 0.373327", \
          "0.263792, 0.284263, 0.358474");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.313175, 0.343396, 0.482371", \
          "0.30689, 0.337908, 0.478037", \
          "0.290748, 0.32257, 0.465401");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.308009, 0.339144, 0.478994", \
          "0.301587, 0.333389, 0.474635", \
          "0.284697, 0.317617, 0.461319");
        }
      }
      timing () {
        related_pin : "CN";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0619642, 0.0793228, 0.143789", \
          "0.056192, 0.0705439, 0.133513", \
          "0.0614735, 0.0744144, 0.122013");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0630609, 0.0804293, 0.144813", \
          "0.0569813, 0.0713461, 0.1343", \
          "0.0624016, 0.0751645, 0.12232");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.147227, 0.189452, 0.352294", \
          "0.129303, 0.171814, 0.339752", \
          "0.132068, 0.159322, 0.3237");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.149156, 0.191532, 0.353824", \
          "0.130675, 0.173547, 0.341042", \
          "0.131492, 0.1604, 0.327818");
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0619642, 0.0793228, 0.143789", \
          "0.056192, 0.0705439, 0.133513", \
          "0.0614735, 0.0744144, 0.122013");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0630609, 0.0804293, 0.144813", \
          "0.0569813, 0.0713461, 0.1343", \
          "0.0624016, 0.0751645, 0.12232");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.147227, 0.189452, 0.352294", \
          "0.129303, 0.171814, 0.339752", \
          "0.132068, 0.159322, 0.3237");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.149156, 0.191532, 0.353824", \
          "0.130675, 0.173547, 0.341042", \
          "0.131492, 0.1604, 0.327818");
        }
      }
    }
  }
}
