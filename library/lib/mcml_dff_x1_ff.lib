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
  cell (mcml_dff_x1) {
    area : 157.853;
    dont_use : true;
    cell_leakage_power : 109157;
    leakage_power () {
      value : 109157;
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
      capacitance : 0.00515028;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.156563");
        }
        fall_constraint (scalar) {
          values ("0.156563");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("-0.0391408");
        }
        fall_constraint (scalar) {
          values ("-0.0391408");
        }
      }
      timing () {
        related_pin : "CKN";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.156563");
        }
        fall_constraint (scalar) {
          values ("0.156563");
        }
      }
      timing () {
        related_pin : "CKN";
        timing_type : hold_falling;
        rise_constraint (scalar) {
          values ("-0.0391408");
        }
        fall_constraint (scalar) {
          values ("-0.0391408");
        }
      }
    }
    pin (DN) {
      direction : input;
      capacitance : 0.00515028;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.156563");
        }
        fall_constraint (scalar) {
          values ("0.156563");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("-0.0391408");
        }
        fall_constraint (scalar) {
          values ("-0.0391408");
        }
      }
      timing () {
        related_pin : "CKN";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.156563");
        }
        fall_constraint (scalar) {
          values ("0.156563");
        }
      }
      timing () {
        related_pin : "CKN";
        timing_type : hold_falling;
        rise_constraint (scalar) {
          values ("-0.0391408");
        }
        fall_constraint (scalar) {
          values ("-0.0391408");
        }
      }
    }
    pin (CK) {
      direction : input;
      capacitance : 0.0121656;
      clock : true;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (CKN) {
      direction : input;
      capacitance : 0.0121656;
      clock : true;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    /* RFN: analog bias input (tail current bias), a static DC level: not a logic signal. */
    pin (RFN) {
      direction : input;
      capacitance : 0.0273776;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    /* RFP: analog bias input (load bias from the replica), a static DC level: not a logic signal. */
    pin (RFP) {
      direction : input;
      capacitance : 0.0273776;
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
          values ("0.191173, 0.208725, 0.272665", \
          "0.186067, 0.203401, 0.267667", \
          "0.178951, 0.196334, 0.26021");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.194832, 0.212624, 0.280466", \
          "0.189685, 0.207148, 0.274999", \
          "0.181599, 0.199185, 0.266726");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.290582, 0.327503, 0.478361", \
          "0.289014, 0.325923, 0.477429", \
          "0.284557, 0.321459, 0.473929");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.316842, 0.354312, 0.500321", \
          "0.314902, 0.352265, 0.496011", \
          "0.307805, 0.345286, 0.487768");
        }
      }
      timing () {
        related_pin : "CKN";
        timing_type : falling_edge;
        cell_rise (tt_delay_3x3) {
          values ("0.191173, 0.208725, 0.272665", \
          "0.186067, 0.203401, 0.267667", \
          "0.178951, 0.196334, 0.26021");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.194832, 0.212624, 0.280466", \
          "0.189685, 0.207148, 0.274999", \
          "0.181599, 0.199185, 0.266726");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.290582, 0.327503, 0.478361", \
          "0.289014, 0.325923, 0.477429", \
          "0.284557, 0.321459, 0.473929");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.316842, 0.354312, 0.500321", \
          "0.314902, 0.352265, 0.496011", \
          "0.307805, 0.345286, 0.487768");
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
          values ("0.194832, 0.212624, 0.280466", \
          "0.189685, 0.207148, 0.274999", \
          "0.181599, 0.199185, 0.266726");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.191173, 0.208725, 0.272665", \
          "0.186067, 0.203401, 0.267667", \
          "0.178951, 0.196334, 0.26021");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.316842, 0.354312, 0.500321", \
          "0.314902, 0.352265, 0.496011", \
          "0.307805, 0.345286, 0.487768");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.290582, 0.327503, 0.478361", \
          "0.289014, 0.325923, 0.477429", \
          "0.284557, 0.321459, 0.473929");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : rising_edge;
        cell_rise (tt_delay_3x3) {
          values ("0.194832, 0.212624, 0.280466", \
          "0.189685, 0.207148, 0.274999", \
          "0.181599, 0.199185, 0.266726");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.191173, 0.208725, 0.272665", \
          "0.186067, 0.203401, 0.267667", \
          "0.178951, 0.196334, 0.26021");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.316842, 0.354312, 0.500321", \
          "0.314902, 0.352265, 0.496011", \
          "0.307805, 0.345286, 0.487768");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.290582, 0.327503, 0.478361", \
          "0.289014, 0.325923, 0.477429", \
          "0.284557, 0.321459, 0.473929");
        }
      }
    }
  }
}
