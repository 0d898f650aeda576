library (tuned_tally_tt_1p20V_27C) {
  comment : "tuned_tally converter mcml_m2c, corner tt; scalar arcs from the chain bench (500 MHz)";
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
  cell (mcml_m2c) {
    area : 50.8032;
    dont_use : true;
    cell_leakage_power : 100302;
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
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (AN) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    /* RFN: analog bias, a static DC level */
    pin (RFN) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    /* RFP: analog bias, a static DC level */
    pin (RFP) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (Z) {
      direction : output;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (scalar) { values ("0.329"); }
        cell_fall (scalar) { values ("0.31698"); }
        rise_transition (scalar) { values ("0.051277"); }
        fall_transition (scalar) { values ("0.046173"); }
      }
      timing () {
        related_pin : "AN";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (scalar) { values ("0.329"); }
        cell_fall (scalar) { values ("0.31698"); }
        rise_transition (scalar) { values ("0.051277"); }
        fall_transition (scalar) { values ("0.046173"); }
      }
    }
  }
}
