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
  cell (mcml_buf_x2) {
    area : 39.9168;
    dont_use : true;
    cell_leakage_power : 94110;
    leakage_power () {
      value : 94110;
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
      capacitance : 0.00510159;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (AN) {
      direction : input;
      capacitance : 0.00510159;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    /* RFN: analog bias input (tail current bias), a static DC level: not a logic signal. */
    pin (RFN) {
      direction : input;
      capacitance : 0.020858;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    /* RFP: analog bias input (load bias from the replica), a static DC level: not a logic signal. */
    pin (RFP) {
      direction : input;
      capacitance : 0.020858;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (Z) {
      direction : output;
      function : "A";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_capacitance : 0.016;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0264409, 0.0354989, 0.0732796", \
          "0.0274755, 0.035025, 0.0687301", \
          "0.0285605, 0.0383471, 0.0731191");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0267568, 0.0358718, 0.0736077", \
          "0.0276969, 0.0352063, 0.0689285", \
          "0.0287963, 0.0385562, 0.0732298");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.042615, 0.0660294, 0.15214", \
          "0.044545, 0.0631503, 0.147559", \
          "0.0979933, 0.103406, 0.158003");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.0429161, 0.0661027, 0.151642", \
          "0.0446478, 0.063247, 0.147158", \
          "0.0975877, 0.103247, 0.15784");
        }
      }
      timing () {
        related_pin : "AN";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0264409, 0.0354989, 0.0732796", \
          "0.0274755, 0.035025, 0.0687301", \
          "0.0285605, 0.0383471, 0.0731191");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0267568, 0.0358718, 0.0736077", \
          "0.0276969, 0.0352063, 0.0689285", \
          "0.0287963, 0.0385562, 0.0732298");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.042615, 0.0660294, 0.15214", \
          "0.044545, 0.0631503, 0.147559", \
          "0.0979933, 0.103406, 0.158003");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.0429161, 0.0661027, 0.151642", \
          "0.0446478, 0.063247, 0.147158", \
          "0.0975877, 0.103247, 0.15784");
        }
      }
    }
    pin (ZN) {
      direction : output;
      function : "!(A)";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_capacitance : 0.016;
      timing () {
        related_pin : "AN";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0267568, 0.0358718, 0.0736077", \
          "0.0276969, 0.0352063, 0.0689285", \
          "0.0287963, 0.0385562, 0.0732298");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0264409, 0.0354989, 0.0732796", \
          "0.0274755, 0.035025, 0.0687301", \
          "0.0285605, 0.0383471, 0.0731191");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.0429161, 0.0661027, 0.151642", \
          "0.0446478, 0.063247, 0.147158", \
          "0.0975877, 0.103247, 0.15784");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.042615, 0.0660294, 0.15214", \
          "0.044545, 0.0631503, 0.147559", \
          "0.0979933, 0.103406, 0.158003");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0267568, 0.0358718, 0.0736077", \
          "0.0276969, 0.0352063, 0.0689285", \
          "0.0287963, 0.0385562, 0.0732298");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0264409, 0.0354989, 0.0732796", \
          "0.0274755, 0.035025, 0.0687301", \
          "0.0285605, 0.0383471, 0.0731191");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.0429161, 0.0661027, 0.151642", \
          "0.0446478, 0.063247, 0.147158", \
          "0.0975877, 0.103247, 0.15784");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.042615, 0.0660294, 0.15214", \
          "0.044545, 0.0631503, 0.147559", \
          "0.0979933, 0.103406, 0.158003");
        }
      }
    }
  }
}
