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
  cell (mcml_dff_x4) {
    area : 471.744;
    dont_use : true;
    cell_leakage_power : 375966;
    leakage_power () {
      value : 375966;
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
    ff (IQ, IQN) {
      clocked_on : "CK & !CKN";
      next_state : "D & !DN";
    }
    pin (D) {
      direction : input;
      capacitance : 0.018538;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.133149");
        }
        fall_constraint (scalar) {
          values ("0.133149");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("-0.0386563");
        }
        fall_constraint (scalar) {
          values ("-0.0386563");
        }
      }
      timing () {
        related_pin : "CKN";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.133149");
        }
        fall_constraint (scalar) {
          values ("0.133149");
        }
      }
      timing () {
        related_pin : "CKN";
        timing_type : hold_falling;
        rise_constraint (scalar) {
          values ("-0.0386563");
        }
        fall_constraint (scalar) {
          values ("-0.0386563");
        }
      }
    }
    pin (DN) {
      direction : input;
      capacitance : 0.018538;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.133149");
        }
        fall_constraint (scalar) {
          values ("0.133149");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("-0.0386563");
        }
        fall_constraint (scalar) {
          values ("-0.0386563");
        }
      }
      timing () {
        related_pin : "CKN";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.133149");
        }
        fall_constraint (scalar) {
          values ("0.133149");
        }
      }
      timing () {
        related_pin : "CKN";
        timing_type : hold_falling;
        rise_constraint (scalar) {
          values ("-0.0386563");
        }
        fall_constraint (scalar) {
          values ("-0.0386563");
        }
      }
    }
    pin (CK) {
      direction : input;
      capacitance : 0.0436522;
      clock : true;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (CKN) {
      direction : input;
      capacitance : 0.0436522;
      clock : true;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    /* RFN: analog bias input (tail current bias), a static DC level: not a logic signal. */
    pin (RFN) {
      direction : input;
      capacitance : 0.0978623;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    /* RFP: analog bias input (load bias from the replica), a static DC level: not a logic signal. */
    pin (RFP) {
      direction : input;
      capacitance : 0.0978623;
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
        related_pin : "CK";
        timing_type : rising_edge;
        cell_rise (tt_delay_3x3) {
          values ("0.174761, 0.178779, 0.193634", \
          "0.169889, 0.173897, 0.189187", \
          "0.163593, 0.167809, 0.182834");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.178515, 0.182681, 0.198731", \
          "0.17309, 0.177395, 0.193735", \
          "0.165458, 0.169645, 0.185126");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.26638, 0.27572, 0.312427", \
          "0.265106, 0.274103, 0.311278", \
          "0.2622, 0.271492, 0.308022");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.272301, 0.282284, 0.32341", \
          "0.271668, 0.281803, 0.323428", \
          "0.273913, 0.283917, 0.323275");
        }
      }
      timing () {
        related_pin : "CKN";
        timing_type : falling_edge;
        cell_rise (tt_delay_3x3) {
          values ("0.174761, 0.178779, 0.193634", \
          "0.169889, 0.173897, 0.189187", \
          "0.163593, 0.167809, 0.182834");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.178515, 0.182681, 0.198731", \
          "0.17309, 0.177395, 0.193735", \
          "0.165458, 0.169645, 0.185126");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.26638, 0.27572, 0.312427", \
          "0.265106, 0.274103, 0.311278", \
          "0.2622, 0.271492, 0.308022");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.272301, 0.282284, 0.32341", \
          "0.271668, 0.281803, 0.323428", \
          "0.273913, 0.283917, 0.323275");
        }
      }
    }
    pin (QN) {
      direction : output;
      function : "IQN";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_capacitance : 0.016;
      timing () {
        related_pin : "CKN";
        timing_type : falling_edge;
        cell_rise (tt_delay_3x3) {
          values ("0.178515, 0.182681, 0.198731", \
          "0.17309, 0.177395, 0.193735", \
          "0.165458, 0.169645, 0.185126");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.174761, 0.178779, 0.193634", \
          "0.169889, 0.173897, 0.189187", \
          "0.163593, 0.167809, 0.182834");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.272301, 0.282284, 0.32341", \
          "0.271668, 0.281803, 0.323428", \
          "0.273913, 0.283917, 0.323275");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.26638, 0.27572, 0.312427", \
          "0.265106, 0.274103, 0.311278", \
          "0.2622, 0.271492, 0.308022");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : rising_edge;
        cell_rise (tt_delay_3x3) {
          values ("0.178515, 0.182681, 0.198731", \
          "0.17309, 0.177395, 0.193735", \
          "0.165458, 0.169645, 0.185126");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.174761, 0.178779, 0.193634", \
          "0.169889, 0.173897, 0.189187", \
          "0.163593, 0.167809, 0.182834");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.272301, 0.282284, 0.32341", \
          "0.271668, 0.281803, 0.323428", \
          "0.273913, 0.283917, 0.323275");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.26638, 0.27572, 0.312427", \
          "0.265106, 0.274103, 0.311278", \
          "0.2622, 0.271492, 0.308022");
        }
      }
    }
  }
}
