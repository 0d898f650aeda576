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
  cell (mcml_maj3_x2) {
    area : 259.459;
    dont_use : true;
    cell_leakage_power : 187996;
    leakage_power () {
      value : 187996;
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
      capacitance : 0.0230475;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (AN) {
      direction : input;
      capacitance : 0.0230475;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (B) {
      direction : input;
      capacitance : 0.0180185;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (BN) {
      direction : input;
      capacitance : 0.0180185;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (C) {
      direction : input;
      capacitance : 0.00897545;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (CN) {
      direction : input;
      capacitance : 0.00897545;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    /* RFN: analog bias input (tail current bias), a static DC level: not a logic signal. */
    pin (RFN) {
      direction : input;
      capacitance : 0.0492464;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    /* RFP: analog bias input (load bias from the replica), a static DC level: not a logic signal. */
    pin (RFP) {
      direction : input;
      capacitance : 0.0492464;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (Z) {
      direction : output;
      function : "(A & B) | (A & C) | (B & C)";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_capacitance : 0.016;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.333885, 0.345506, 0.389587", \
          "0.328894, 0.34113, 0.38494", \
          "0.323416, 0.334892, 0.379064");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.34286, 0.35338, 0.391838", \
          "0.337112, 0.347736, 0.386128", \
          "0.329397, 0.339904, 0.378681");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.281192, 0.29427, 0.353873", \
          "0.281717, 0.294868, 0.354269", \
          "0.282145, 0.295129, 0.355023");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.289845, 0.304504, 0.368788", \
          "0.289789, 0.304188, 0.368478", \
          "0.289923, 0.304342, 0.368449");
        }
      }
      timing () {
        related_pin : "AN";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.333885, 0.345506, 0.389587", \
          "0.328894, 0.34113, 0.38494", \
          "0.323416, 0.334892, 0.379064");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.34286, 0.35338, 0.391838", \
          "0.337112, 0.347736, 0.386128", \
          "0.329397, 0.339904, 0.378681");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.281192, 0.29427, 0.353873", \
          "0.281717, 0.294868, 0.354269", \
          "0.282145, 0.295129, 0.355023");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.289845, 0.304504, 0.368788", \
          "0.289789, 0.304188, 0.368478", \
          "0.289923, 0.304342, 0.368449");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.250367, 0.2605, 0.295893", \
          "0.239067, 0.248571, 0.283987", \
          "0.226585, 0.235574, 0.270482");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.256203, 0.2659, 0.304561", \
          "0.244455, 0.253598, 0.292783", \
          "0.231142, 0.240205, 0.278161");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.283621, 0.299622, 0.370815", \
          "0.274646, 0.29155, 0.363426", \
          "0.253166, 0.270463, 0.344608");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.272457, 0.287879, 0.353893", \
          "0.26621, 0.281698, 0.34842", \
          "0.247113, 0.263107, 0.332178");
        }
      }
      timing () {
        related_pin : "BN";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.250367, 0.2605, 0.295893", \
          "0.239067, 0.248571, 0.283987", \
          "0.226585, 0.235574, 0.270482");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.256203, 0.2659, 0.304561", \
          "0.244455, 0.253598, 0.292783", \
          "0.231142, 0.240205, 0.278161");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.283621, 0.299622, 0.370815", \
          "0.274646, 0.29155, 0.363426", \
          "0.253166, 0.270463, 0.344608");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.272457, 0.287879, 0.353893", \
          "0.26621, 0.281698, 0.34842", \
          "0.247113, 0.263107, 0.332178");
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0716432, 0.0803231, 0.110622", \
          "0.0646259, 0.0712504, 0.100523", \
          "0.0669343, 0.073614, 0.0978025");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0785051, 0.086857, 0.117605", \
          "0.0686463, 0.0767713, 0.106711", \
          "0.0708241, 0.07728, 0.10052");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.128278, 0.148813, 0.231573", \
          "0.111692, 0.132253, 0.218864", \
          "0.121983, 0.132083, 0.20379");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.157149, 0.177736, 0.256047", \
          "0.134727, 0.157623, 0.24138", \
          "0.128016, 0.140632, 0.214947");
        }
      }
      timing () {
        related_pin : "CN";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0716432, 0.0803231, 0.110622", \
          "0.0646259, 0.0712504, 0.100523", \
          "0.0669343, 0.073614, 0.0978025");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0785051, 0.086857, 0.117605", \
          "0.0686463, 0.0767713, 0.106711", \
          "0.0708241, 0.07728, 0.10052");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.128278, 0.148813, 0.231573", \
          "0.111692, 0.132253, 0.218864", \
          "0.121983, 0.132083, 0.20379");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.157149, 0.177736, 0.256047", \
          "0.134727, 0.157623, 0.24138", \
          "0.128016, 0.140632, 0.214947");
        }
      }
    }
    pin (ZN) {
      direction : output;
      function : "!((A & B) | (A & C) | (B & C))";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_capacitance : 0.016;
      timing () {
        related_pin : "AN";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.34286, 0.35338, 0.391838", \
          "0.337112, 0.347736, 0.386128", \
          "0.329397, 0.339904, 0.378681");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.333885, 0.345506, 0.389587", \
          "0.328894, 0.34113, 0.38494", \
          "0.323416, 0.334892, 0.379064");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.289845, 0.304504, 0.368788", \
          "0.289789, 0.304188, 0.368478", \
          "0.289923, 0.304342, 0.368449");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.281192, 0.29427, 0.353873", \
          "0.281717, 0.294868, 0.354269", \
          "0.282145, 0.295129, 0.355023");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.34286, 0.35338, 0.391838", \
          "0.337112, 0.347736, 0.386128", \
          "0.329397, 0.339904, 0.378681");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.333885, 0.345506, 0.389587", \
          "0.328894, 0.34113, 0.38494", \
          "0.323416, 0.334892, 0.379064");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.289845, 0.304504, 0.368788", \
          "0.289789, 0.304188, 0.368478", \
          "0.289923, 0.304342, 0.368449");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.281192, 0.29427, 0.353873", \
          "0.281717, 0.294868, 0.354269", \
          "0.282145, 0.295129, 0.355023");
        }
      }
      timing () {
        related_pin : "BN";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.256203, 0.2659, 0.304561", \
          "0.244455, 0.253598, 0.292783", \
          "0.231142, 0.240205, 0.278161");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.250367, 0.2605, 0.295893", \
          "0.239067, 0.248571, 0.283987", \
          "0.226585, 0.235574, 0.270482");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.272457, 0.287879, 0.353893", \
          "0.26621, 0.281698, 0.34842", \
          "0.247113, 0.263107, 0.332178");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.283621, 0.299622, 0.370815", \
          "0.274646, 0.29155, 0.363426", \
          "0.253166, 0.270463, 0.344608");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.256203, 0.2659, 0.304561", \
          "0.244455, 0.253598, 0.292783", \
          "0.231142, 0.240205, 0.278161");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.250367, 0.2605, 0.295893", \
          "0.239067, 0.248571, 0.283987", \
          "0.226585, 0.235574, 0.270482");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.272457, 0.287879, 0.353893", \
          "0.26621, 0.281698, 0.34842", \
          "0.247113, 0.263107, 0.332178");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.283621, 0.299622, 0.370815", \
          "0.274646, 0.29155, 0.363426", \
          "0.253166, 0.270463, 0.344608");
        }
      }
      timing () {
        related_pin : "CN";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0785051, 0.086857, 0.117605", \
          "0.0686463, 0.0767713, 0.106711", \
          "0.0708241, 0.07728, 0.10052");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0716432, 0.0803231, 0.110622", \
          "0.0646259, 0.0712504, 0.100523", \
          "0.0669343, 0.073614, 0.0978025");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.157149, 0.177736, 0.256047", \
          "0.134727, 0.157623, 0.24138", \
          "0.128016, 0.140632, 0.214947");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.128278, 0.148813, 0.231573", \
          "0.111692, 0.132253, 0.218864", \
          "0.121983, 0.132083, 0.20379");
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0785051, 0.086857, 0.117605", \
          "0.0686463, 0.0767713, 0.106711", \
          "0.0708241, 0.07728, 0.10052");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0716432, 0.0803231, 0.110622", \
          "0.0646259, 0.0712504, 0.100523", \
          "0.0669343, 0.073614, 0.0978025");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.157149, 0.177736, 0.256047", \
          "0.134727, 0.157623, 0.24138", \
          "0.128016, 0.140632, 0.214947");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.128278, 0.148813, 0.231573", \
          "0.111692, 0.132253, 0.218864", \
          "0.121983, 0.132083, 0.20379");
        }
      }
    }
  }
}
