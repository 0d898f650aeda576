library (tuned_tally_tt_1p20V_27C) {
  comment : "tuned_tally converter mcml_c2m, corner tt; scalar arcs from the chain bench (500 MHz)";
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
  cell (mcml_c2m) {
    area : 41.7312;
    dont_use : true;
    cell_leakage_power : 60782.3;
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
      capacitance : 0.0051394;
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
        cell_rise (scalar) { values ("0.10875"); }
        cell_fall (scalar) { values ("0.1256"); }
        rise_transition (scalar) { values ("0.056135"); }
        fall_transition (scalar) { values ("0.16255"); }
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
        cell_rise (scalar) { values ("0.1256"); }
        cell_fall (scalar) { values ("0.10875"); }
        rise_transition (scalar) { values ("0.16255"); }
        fall_transition (scalar) { values ("0.056135"); }
      }
    }
  }
}
