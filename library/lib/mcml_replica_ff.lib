library (tuned_tally_ff_1p32V_m40C) {
  comment : "tuned_tally MCML replica bias, corner ff: pins only";
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1,pf);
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
  cell (mcml_replica) {
    area : 397.3536;
    dont_use : true;
    dont_touch : true;
    cell_leakage_power : 180294;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (RFN) {
      direction : input;
      capacitance : 0.0466338;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (RFP) {
      direction : output;
      capacitance : 0.719961;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
  }
}
