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
  cell (mcml_maj3_x4) {
    area : 471.744;
    dont_use : true;
    cell_leakage_power : 375991;
    leakage_power () {
      value : 375991;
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
      capacitance : 0.0442094;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (AN) {
      direction : input;
      capacitance : 0.0442094;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (B) {
      direction : input;
      capacitance : 0.0353431;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (BN) {
      direction : input;
      capacitance : 0.0353431;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (C) {
      direction : input;
      capacitance : 0.0173865;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (CN) {
      direction : input;
      capacitance : 0.0173865;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    /* RFN: analog bias input (tail current bias), a static DC level: not a logic signal. */
    pin (RFN) {
      direction : input;
      capacitance : 0.0963903;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    /* RFP: analog bias input (load bias from the replica), a static DC level: not a logic signal. */
    pin (RFP) {
      direction : input;
      capacitance : 0.0963903;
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
          values ("0.31223, 0.318061, 0.340753", \
          "0.307557, 0.313739, 0.336325", \
          "0.30257, 0.308316, 0.331128");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.315237, 0.32022, 0.339529", \
          "0.309131, 0.314425, 0.333471", \
          "0.30111, 0.306172, 0.325574");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.266656, 0.27314, 0.301352", \
          "0.267085, 0.273189, 0.301705", \
          "0.267369, 0.273981, 0.184388");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.278211, 0.28594, 0.317408", \
          "0.278732, 0.285858, 0.317449", \
          "0.279197, 0.173077, nan");
        }
      }
      timing () {
        related_pin : "AN";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.31223, 0.318061, 0.340753", \
          "0.307557, 0.313739, 0.336325", \
          "0.30257, 0.308316, 0.331128");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.315237, 0.32022, 0.339529", \
          "0.309131, 0.314425, 0.333471", \
          "0.30111, 0.306172, 0.325574");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.266656, 0.27314, 0.301352", \
          "0.267085, 0.273189, 0.301705", \
          "0.267369, 0.273981, 0.184388");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.278211, 0.28594, 0.317408", \
          "0.278732, 0.285858, 0.317449", \
          "0.279197, 0.173077, nan");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.235501, 0.240196, 0.257982", \
          "0.2239, 0.22834, 0.246462", \
          "0.212907, 0.217837, 0.234965");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.240085, 0.244622, 0.262643", \
          "0.228159, 0.233022, 0.250951", \
          "0.216657, 0.221348, 0.238208");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.277861, 0.286754, 0.32569", \
          "0.266999, 0.275823, 0.3153", \
          "0.249949, 0.259615, 0.300704");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.258708, 0.266123, 0.298465", \
          "0.250626, 0.258362, 0.291823", \
          "0.230774, 0.239003, 0.273456");
        }
      }
      timing () {
        related_pin : "BN";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.235501, 0.240196, 0.257982", \
          "0.2239, 0.22834, 0.246462", \
          "0.212907, 0.217837, 0.234965");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.240085, 0.244622, 0.262643", \
          "0.228159, 0.233022, 0.250951", \
          "0.216657, 0.221348, 0.238208");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.277861, 0.286754, 0.32569", \
          "0.266999, 0.275823, 0.3153", \
          "0.249949, 0.259615, 0.300704");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.258708, 0.266123, 0.298465", \
          "0.250626, 0.258362, 0.291823", \
          "0.230774, 0.239003, 0.273456");
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0670567, 0.0708238, 0.0860476", \
          "0.060853, 0.0641661, 0.077742", \
          "0.0640717, 0.06742, 0.0796611");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0723437, 0.0767535, 0.0914874", \
          "0.0643574, 0.0675863, 0.0820973", \
          "0.0671673, 0.0703558, 0.0821408");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.119242, 0.129475, 0.171422", \
          "0.103476, 0.113019, 0.156183", \
          "0.126015, 0.131236, 0.159375");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.146592, 0.156155, 0.196472", \
          "0.123718, 0.134111, 0.177941", \
          "0.144628, 0.15258, 0.155077");
        }
      }
      timing () {
        related_pin : "CN";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0670567, 0.0708238, 0.0860476", \
          "0.060853, 0.0641661, 0.077742", \
          "0.0640717, 0.06742, 0.0796611");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0723437, 0.0767535, 0.0914874", \
          "0.0643574, 0.0675863, 0.0820973", \
          "0.0671673, 0.0703558, 0.0821408");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.119242, 0.129475, 0.171422", \
          "0.103476, 0.113019, 0.156183", \
          "0.126015, 0.131236, 0.159375");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.146592, 0.156155, 0.196472", \
          "0.123718, 0.134111, 0.177941", \
          "0.144628, 0.15258, 0.155077");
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
          values ("0.315237, 0.32022, 0.339529", \
          "0.309131, 0.314425, 0.333471", \
          "0.30111, 0.306172, 0.325574");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.31223, 0.318061, 0.340753", \
          "0.307557, 0.313739, 0.336325", \
          "0.30257, 0.308316, 0.331128");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.278211, 0.28594, 0.317408", \
          "0.278732, 0.285858, 0.317449", \
          "0.279197, 0.173077, nan");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.266656, 0.27314, 0.301352", \
          "0.267085, 0.273189, 0.301705", \
          "0.267369, 0.273981, 0.184388");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.315237, 0.32022, 0.339529", \
          "0.309131, 0.314425, 0.333471", \
          "0.30111, 0.306172, 0.325574");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.31223, 0.318061, 0.340753", \
          "0.307557, 0.313739, 0.336325", \
          "0.30257, 0.308316, 0.331128");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.278211, 0.28594, 0.317408", \
          "0.278732, 0.285858, 0.317449", \
          "0.279197, 0.173077, nan");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.266656, 0.27314, 0.301352", \
          "0.267085, 0.273189, 0.301705", \
          "0.267369, 0.273981, 0.184388");
        }
      }
      timing () {
        related_pin : "BN";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.240085, 0.244622, 0.262643", \
          "0.228159, 0.233022, 0.250951", \
          "0.216657, 0.221348, 0.238208");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.235501, 0.240196, 0.257982", \
          "0.2239, 0.22834, 0.246462", \
          "0.212907, 0.217837, 0.234965");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.258708, 0.266123, 0.298465", \
          "0.250626, 0.258362, 0.291823", \
          "0.230774, 0.239003, 0.273456");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.277861, 0.286754, 0.32569", \
          "0.266999, 0.275823, 0.3153", \
          "0.249949, 0.259615, 0.300704");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.240085, 0.244622, 0.262643", \
          "0.228159, 0.233022, 0.250951", \
          "0.216657, 0.221348, 0.238208");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.235501, 0.240196, 0.257982", \
          "0.2239, 0.22834, 0.246462", \
          "0.212907, 0.217837, 0.234965");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.258708, 0.266123, 0.298465", \
          "0.250626, 0.258362, 0.291823", \
          "0.230774, 0.239003, 0.273456");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.277861, 0.286754, 0.32569", \
          "0.266999, 0.275823, 0.3153", \
          "0.249949, 0.259615, 0.300704");
        }
      }
      timing () {
        related_pin : "CN";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0723437, 0.0767535, 0.0914874", \
          "0.0643574, 0.0675863, 0.0820973", \
          "0.0671673, 0.0703558, 0.0821408");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0670567, 0.0708238, 0.0860476", \
          "0.060853, 0.0641661, 0.077742", \
          "0.0640717, 0.06742, 0.0796611");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.146592, 0.156155, 0.196472", \
          "0.123718, 0.134111, 0.177941", \
          "0.144628, 0.15258, 0.155077");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.119242, 0.129475, 0.171422", \
          "0.103476, 0.113019, 0.156183", \
          "0.126015, 0.131236, 0.159375");
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0723437, 0.0767535, 0.0914874", \
          "0.0643574, 0.0675863, 0.0820973", \
          "0.0671673, 0.0703558, 0.0821408");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0670567, 0.0708238, 0.0860476", \
          "0.060853, 0.0641661, 0.077742", \
          "0.0640717, 0.06742, 0.0796611");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.146592, 0.156155, 0.196472", \
          "0.123718, 0.134111, 0.177941", \
          "0.144628, 0.15258, 0.155077");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.119242, 0.129475, 0.171422", \
          "0.103476, 0.113019, 0.156183", \
          "0.126015, 0.131236, 0.159375");
        }
      }
    }
  }
}
