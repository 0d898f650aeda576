library (tuned_tally_tt_1p20V_27C) {
  comment : "tuned_tally MCML replica bias, corner tt: pins only";
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1,pf);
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
  cell (mcml_replica) {
    area : 397.3536;
    dont_use : true;
    dont_touch : true;
    cell_leakage_power : 156111;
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
      capacitance : 0.0446477;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (RFP) {
      direction : output;
      capacitance : 0.690846;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
  }
}
