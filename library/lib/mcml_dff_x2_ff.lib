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
  cell (mcml_dff_x2) {
    area : 259.459;
    dont_use : true;
    cell_leakage_power : 218334;
    leakage_power () {
      value : 218334;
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
      capacitance : 0.00982436;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.134074");
        }
        fall_constraint (scalar) {
          values ("0.134074");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("-0.0383068");
        }
        fall_constraint (scalar) {
          values ("-0.0383068");
        }
      }
      timing () {
        related_pin : "CKN";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.134074");
        }
        fall_constraint (scalar) {
          values ("0.134074");
        }
      }
      timing () {
        related_pin : "CKN";
        timing_type : hold_falling;
        rise_constraint (scalar) {
          values ("-0.0383068");
        }
        fall_constraint (scalar) {
          values ("-0.0383068");
        }
      }
    }
    pin (DN) {
      direction : input;
      capacitance : 0.00982436;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.134074");
        }
        fall_constraint (scalar) {
          values ("0.134074");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("-0.0383068");
        }
        fall_constraint (scalar) {
          values ("-0.0383068");
        }
      }
      timing () {
        related_pin : "CKN";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.134074");
        }
        fall_constraint (scalar) {
          values ("0.134074");
        }
      }
      timing () {
        related_pin : "CKN";
        timing_type : hold_falling;
        rise_constraint (scalar) {
          values ("-0.0383068");
        }
        fall_constraint (scalar) {
          values ("-0.0383068");
        }
      }
    }
    pin (CK) {
      direction : input;
      capacitance : 0.0232378;
      clock : true;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (CKN) {
      direction : input;
      capacitance : 0.0232378;
      clock : true;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    /* RFN: analog bias input (tail current bias), a static DC level: not a logic signal. */
    pin (RFN) {
      direction : input;
      capacitance : 0.0521185;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    /* RFP: analog bias input (load bias from the replica), a static DC level: not a logic signal. */
    pin (RFP) {
      direction : input;
      capacitance : 0.0521185;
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
          values ("0.176064, 0.184028, 0.213836", \
          "0.170909, 0.179091, 0.208959", \
          "0.164201, 0.172648, 0.202353");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.179355, 0.187726, 0.22168", \
          "0.173852, 0.182579, 0.216625", \
          "0.16612, 0.174961, 0.208162");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.26484, 0.282746, 0.356825", \
          "0.263258, 0.281521, 0.355134", \
          "0.258518, 0.276886, 0.351409");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.283948, 0.298641, 0.370444", \
          "0.279507, 0.293732, 0.37029", \
          "0.266084, 0.286072, 0.369536");
        }
      }
      timing () {
        related_pin : "CKN";
        timing_type : falling_edge;
        cell_rise (tt_delay_3x3) {
          values ("0.176064, 0.184028, 0.213836", \
          "0.170909, 0.179091, 0.208959", \
          "0.164201, 0.172648, 0.202353");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.179355, 0.187726, 0.22168", \
          "0.173852, 0.182579, 0.216625", \
          "0.16612, 0.174961, 0.208162");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.26484, 0.282746, 0.356825", \
          "0.263258, 0.281521, 0.355134", \
          "0.258518, 0.276886, 0.351409");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.283948, 0.298641, 0.370444", \
          "0.279507, 0.293732, 0.37029", \
          "0.266084, 0.286072, 0.369536");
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
          values ("0.179355, 0.187726, 0.22168", \
          "0.173852, 0.182579, 0.216625", \
          "0.16612, 0.174961, 0.208162");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.176064, 0.184028, 0.213836", \
          "0.170909, 0.179091, 0.208959", \
          "0.164201, 0.172648, 0.202353");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.283948, 0.298641, 0.370444", \
          "0.279507, 0.293732, 0.37029", \
          "0.266084, 0.286072, 0.369536");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.26484, 0.282746, 0.356825", \
          "0.263258, 0.281521, 0.355134", \
          "0.258518, 0.276886, 0.351409");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : rising_edge;
        cell_rise (tt_delay_3x3) {
          values ("0.179355, 0.187726, 0.22168", \
          "0.173852, 0.182579, 0.216625", \
          "0.16612, 0.174961, 0.208162");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.176064, 0.184028, 0.213836", \
          "0.170909, 0.179091, 0.208959", \
          "0.164201, 0.172648, 0.202353");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.283948, 0.298641, 0.370444", \
          "0.279507, 0.293732, 0.37029", \
          "0.266084, 0.286072, 0.369536");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.26484, 0.282746, 0.356825", \
          "0.263258, 0.281521, 0.355134", \
          "0.258518, 0.276886, 0.351409");
        }
      }
    }
  }
}
