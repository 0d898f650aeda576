library (tuned_tally_ff_1p32V_m40C) {
  comment : "tuned_tally MCML cells, corner ff";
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
  lu_table_template (tt_delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.015, 0.04, 0.12");
    index_2 ("0.001, 0.004, 0.016");
  }
  cell (mcml_maj3_x4) {
    area : 471.744;
    dont_use : true;
    cell_leakage_power : 436982;
    leakage_power () {
      value : 436982;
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
      capacitance : 0.0456758;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (AN) {
      direction : input;
      capacitance : 0.0456758;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (B) {
      direction : input;
      capacitance : 0.0362771;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (BN) {
      direction : input;
      capacitance : 0.0362771;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (C) {
      direction : input;
      capacitance : 0.0176842;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (CN) {
      direction : input;
      capacitance : 0.0176842;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    /* RFN: analog bias input (tail current bias), a static DC level: not a logic signal. */
    pin (RFN) {
      direction : input;
      capacitance : 0.100168;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    /* RFP: analog bias input (load bias from the replica), a static DC level: not a logic signal. */
    pin (RFP) {
      direction : input;
      capacitance : 0.100168;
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
          values ("0.296803, 0.302459, 0.323956", \
          "0.292914, 0.298427, 0.320103", \
          "0.287753, 0.293872, 0.315327");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.299832, 0.305007, 0.322838", \
          "0.294477, 0.299169, 0.31735", \
          "0.286269, 0.291338, 0.309432");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.254125, 0.26062, 0.287665", \
          "0.254756, 0.260615, 0.287963", \
          "0.254986, 0.261482, 0.180324");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.264999, 0.272326, 0.302421", \
          "0.264699, 0.271976, 0.302707", \
          "0.264973, 0.272378, 0.236663");
        }
      }
      timing () {
        related_pin : "AN";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.296803, 0.302459, 0.323956", \
          "0.292914, 0.298427, 0.320103", \
          "0.287753, 0.293872, 0.315327");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.299832, 0.305007, 0.322838", \
          "0.294477, 0.299169, 0.31735", \
          "0.286269, 0.291338, 0.309432");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.254125, 0.26062, 0.287665", \
          "0.254756, 0.260615, 0.287963", \
          "0.254986, 0.261482, 0.180324");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.264999, 0.272326, 0.302421", \
          "0.264699, 0.271976, 0.302707", \
          "0.264973, 0.272378, 0.236663");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.223613, 0.22824, 0.245112", \
          "0.211938, 0.216448, 0.232854", \
          "0.2016, 0.205744, 0.222004");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.227977, 0.23262, 0.249141", \
          "0.216117, 0.220417, 0.237385", \
          "0.204393, 0.208373, 0.224865");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.264511, 0.273035, 0.309553", \
          "0.252394, 0.26144, 0.298169", \
          "0.234667, 0.243416, 0.282301");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.247988, 0.255456, 0.286758", \
          "0.239684, 0.247482, 0.278609", \
          "0.217875, 0.225122, 0.258667");
        }
      }
      timing () {
        related_pin : "BN";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.223613, 0.22824, 0.245112", \
          "0.211938, 0.216448, 0.232854", \
          "0.2016, 0.205744, 0.222004");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.227977, 0.23262, 0.249141", \
          "0.216117, 0.220417, 0.237385", \
          "0.204393, 0.208373, 0.224865");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.264511, 0.273035, 0.309553", \
          "0.252394, 0.26144, 0.298169", \
          "0.234667, 0.243416, 0.282301");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.247988, 0.255456, 0.286758", \
          "0.239684, 0.247482, 0.278609", \
          "0.217875, 0.225122, 0.258667");
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0634617, 0.0671722, 0.0814075", \
          "0.0571217, 0.0603862, 0.0721744", \
          "0.0598665, 0.0630849, 0.0746628");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0686745, 0.0723859, 0.0868266", \
          "0.0606187, 0.0637851, 0.0764542", \
          "0.0629204, 0.065951, 0.0768998");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.112012, 0.123415, 0.16361", \
          "0.0949211, 0.106047, 0.146499", \
          "0.120909, 0.125359, 0.149693");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.140941, 0.15077, 0.188886", \
          "0.115365, 0.126645, 0.167997", \
          "0.135453, 0.14175, 0.17838");
        }
      }
      timing () {
        related_pin : "CN";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0634617, 0.0671722, 0.0814075", \
          "0.0571217, 0.0603862, 0.0721744", \
          "0.0598665, 0.0630849, 0.0746628");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0686745, 0.0723859, 0.0868266", \
          "0.0606187, 0.0637851, 0.0764542", \
          "0.0629204, 0.065951, 0.0768998");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.112012, 0.123415, 0.16361", \
          "0.0949211, 0.106047, 0.146499", \
          "0.120909, 0.125359, 0.149693");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.140941, 0.15077, 0.188886", \
          "0.115365, 0.126645, 0.167997", \
          "0.135453, 0.14175, 0.17838");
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
          values ("0.299832, 0.305007, 0.322838", \
          "0.294477, 0.299169, 0.31735", \
          "0.286269, 0.291338, 0.309432");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.296803, 0.302459, 0.323956", \
          "0.292914, 0.298427, 0.320103", \
          "0.287753, 0.293872, 0.315327");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.264999, 0.272326, 0.302421", \
          "0.264699, 0.271976, 0.302707", \
          "0.264973, 0.272378, 0.236663");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.254125, 0.26062, 0.287665", \
          "0.254756, 0.260615, 0.287963", \
          "0.254986, 0.261482, 0.180324");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.299832, 0.305007, 0.322838", \
          "0.294477, 0.299169, 0.31735", \
          "0.286269, 0.291338, 0.309432");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.296803, 0.302459, 0.323956", \
          "0.292914, 0.298427, 0.320103", \
          "0.287753, 0.293872, 0.315327");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.264999, 0.272326, 0.302421", \
          "0.264699, 0.271976, 0.302707", \
          "0.264973, 0.272378, 0.236663");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.254125, 0.26062, 0.287665", \
          "0.254756, 0.260615, 0.287963", \
          "0.254986, 0.261482, 0.180324");
        }
      }
      timing () {
        related_pin : "BN";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.227977, 0.23262, 0.249141", \
          "0.216117, 0.220417, 0.237385", \
          "0.204393, 0.208373, 0.224865");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.223613, 0.22824, 0.245112", \
          "0.211938, 0.216448, 0.232854", \
          "0.2016, 0.205744, 0.222004");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.247988, 0.255456, 0.286758", \
          "0.239684, 0.247482, 0.278609", \
          "0.217875, 0.225122, 0.258667");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.264511, 0.273035, 0.309553", \
          "0.252394, 0.26144, 0.298169", \
          "0.234667, 0.243416, 0.282301");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.227977, 0.23262, 0.249141", \
          "0.216117, 0.220417, 0.237385", \
          "0.204393, 0.208373, 0.224865");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.223613, 0.22824, 0.245112", \
          "0.211938, 0.216448, 0.232854", \
          "0.2016, 0.205744, 0.222004");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.247988, 0.255456, 0.286758", \
          "0.239684, 0.247482, 0.278609", \
          "0.217875, 0.225122, 0.258667");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.264511, 0.273035, 0.309553", \
          "0.252394, 0.26144, 0.298169", \
          "0.234667, 0.243416, 0.282301");
        }
      }
      timing () {
        related_pin : "CN";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0686745, 0.0723859, 0.0868266", \
          "0.0606187, 0.0637851, 0.0764542", \
          "0.0629204, 0.065951, 0.0768998");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0634617, 0.0671722, 0.0814075", \
          "0.0571217, 0.0603862, 0.0721744", \
          "0.0598665, 0.0630849, 0.0746628");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.140941, 0.15077, 0.188886", \
          "0.115365, 0.126645, 0.167997", \
          "0.135453, 0.14175, 0.17838");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.112012, 0.123415, 0.16361", \
          "0.0949211, 0.106047, 0.146499", \
          "0.120909, 0.125359, 0.149693");
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0686745, 0.0723859, 0.0868266", \
          "0.0606187, 0.0637851, 0.0764542", \
          "0.0629204, 0.065951, 0.0768998");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0634617, 0.0671722, 0.0814075", \
          "0.0571217, 0.0603862, 0.0721744", \
          "0.0598665, 0.0630849, 0.0746628");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.140941, 0.15077, 0.188886", \
          "0.115365, 0.126645, 0.167997", \
          "0.135453, 0.14175, 0.17838");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.112012, 0.123415, 0.16361", \
          "0.0949211, 0.106047, 0.146499", \
          "0.120909, 0.125359, 0.149693");
        }
      }
    }
  }
}
