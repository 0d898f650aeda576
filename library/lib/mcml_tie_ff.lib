library (tuned_tally_ff_1p32V_m40C) {
  comment : "tuned_tally MCML support cell, corner ff";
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
  cell (mcml_tie) {
    area : 25.4016;
    dont_use : true;
    cell_leakage_power : 54675.6;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (Z) {
      direction : output;
      function : "1";
    }
    pin (ZN) {
      direction : output;
      function : "0";
    }
    pin (RFN) {
      direction : input;
      capacitance : 0;
    }
    pin (RFP) {
      direction : input;
      capacitance : 0;
    }
  }
}
