library (tuned_tally_ss_1p08V_125C) {
  comment : "tuned_tally converter mcml_m2c, corner ss; scalar arcs from the chain bench (500 MHz)";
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
  cell (mcml_m2c) {
    area : 50.8032;
    dont_use : true;
    cell_leakage_power : 82964.4;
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
        cell_rise (scalar) { values ("0.42053"); }
        cell_fall (scalar) { values ("0.41984"); }
        rise_transition (scalar) { values ("0.075906"); }
        fall_transition (scalar) { values ("0.072055"); }
      }
      timing () {
        related_pin : "AN";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (scalar) { values ("0.42053"); }
        cell_fall (scalar) { values ("0.41984"); }
        rise_transition (scalar) { values ("0.075906"); }
        fall_transition (scalar) { values ("0.072055"); }
      }
    }
  }
}
