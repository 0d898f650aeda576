library (tuned_tally_ff_1p32V_m40C) {
  comment : "tuned_tally converter mcml_c2m, corner ff; scalar arcs from the chain bench (500 MHz)";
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
  cell (mcml_c2m) {
    area : 41.7312;
    dont_use : true;
    cell_leakage_power : 71546.8;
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
      capacitance : 0.0053479;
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
        cell_rise (scalar) { values ("0.092656"); }
        cell_fall (scalar) { values ("0.10519"); }
        rise_transition (scalar) { values ("0.053273"); }
        fall_transition (scalar) { values ("0.19863"); }
      }
    }
    pin (ZN) {
      direction : output;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (scalar) { values ("0.10519"); }
        cell_fall (scalar) { values ("0.092656"); }
        rise_transition (scalar) { values ("0.19863"); }
        fall_transition (scalar) { values ("0.053273"); }
      }
    }
  }
}
