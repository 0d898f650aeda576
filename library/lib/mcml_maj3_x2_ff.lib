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
  cell (mcml_maj3_x2) {
    area : 259.459;
    dont_use : true;
    cell_leakage_power : 218492;
    leakage_power () {
      value : 218492;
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
      capacitance : 0.023778;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (AN) {
      direction : input;
      capacitance : 0.023778;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (B) {
      direction : input;
      capacitance : 0.0184851;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (BN) {
      direction : input;
      capacitance : 0.0184851;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (C) {
      direction : input;
      capacitance : 0.00912635;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (CN) {
      direction : input;
      capacitance : 0.00912635;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    /* RFN: analog bias input (tail current bias), a static DC level: not a logic signal. */
    pin (RFN) {
      direction : input;
      capacitance : 0.0511331;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    /* RFP: analog bias input (load bias from the replica), a static DC level: not a logic signal. */
    pin (RFP) {
      direction : input;
      capacitance : 0.0511331;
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
          values ("0.317092, 0.328151, 0.369996", \
          "0.312727, 0.323854, 0.365731", \
          "0.307182, 0.318472, 0.360083");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.325305, 0.33585, 0.371513", \
          "0.320123, 0.329821, 0.366154", \
          "0.3124, 0.323013, 0.358956");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.268716, 0.281127, 0.338375", \
          "0.268693, 0.281623, 0.33871", \
          "0.269685, 0.282055, 0.339642");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.276281, 0.290314, 0.352233", \
          "0.275674, 0.289718, 0.351425", \
          "0.275516, 0.289495, 0.35126");
        }
      }
      timing () {
        related_pin : "AN";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.317092, 0.328151, 0.369996", \
          "0.312727, 0.323854, 0.365731", \
          "0.307182, 0.318472, 0.360083");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.325305, 0.33585, 0.371513", \
          "0.320123, 0.329821, 0.366154", \
          "0.3124, 0.323013, 0.358956");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.268716, 0.281127, 0.338375", \
          "0.268693, 0.281623, 0.33871", \
          "0.269685, 0.282055, 0.339642");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.276281, 0.290314, 0.352233", \
          "0.275674, 0.289718, 0.351425", \
          "0.275516, 0.289495, 0.35126");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.238527, 0.247358, 0.281034", \
          "0.225763, 0.235051, 0.268445", \
          "0.213111, 0.222464, 0.254742");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.243309, 0.252138, 0.289696", \
          "0.230417, 0.23986, 0.276775", \
          "0.217453, 0.226313, 0.261873");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.271235, 0.286535, 0.353785", \
          "0.261357, 0.277004, 0.346149", \
          "0.237375, 0.254263, 0.325802");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.261959, 0.276351, 0.339971", \
          "0.254283, 0.269576, 0.333531", \
          "0.233484, 0.249265, 0.315659");
        }
      }
      timing () {
        related_pin : "BN";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.238527, 0.247358, 0.281034", \
          "0.225763, 0.235051, 0.268445", \
          "0.213111, 0.222464, 0.254742");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.243309, 0.252138, 0.289696", \
          "0.230417, 0.23986, 0.276775", \
          "0.217453, 0.226313, 0.261873");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.271235, 0.286535, 0.353785", \
          "0.261357, 0.277004, 0.346149", \
          "0.237375, 0.254263, 0.325802");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.261959, 0.276351, 0.339971", \
          "0.254283, 0.269576, 0.333531", \
          "0.233484, 0.249265, 0.315659");
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0680359, 0.0759155, 0.104631", \
          "0.0608402, 0.0672209, 0.0938018", \
          "0.0625034, 0.0689065, 0.0917674");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0742708, 0.0825297, 0.111396", \
          "0.0648828, 0.0712631, 0.0993648", \
          "0.0663882, 0.0725243, 0.0944924");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.12236, 0.142169, 0.222937", \
          "0.104848, 0.124464, 0.208248", \
          "0.116118, 0.126253, 0.190259");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.151641, 0.17084, 0.247165", \
          "0.127308, 0.148147, 0.230571", \
          "0.121064, 0.132984, 0.201519");
        }
      }
      timing () {
        related_pin : "CN";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0680359, 0.0759155, 0.104631", \
          "0.0608402, 0.0672209, 0.0938018", \
          "0.0625034, 0.0689065, 0.0917674");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0742708, 0.0825297, 0.111396", \
          "0.0648828, 0.0712631, 0.0993648", \
          "0.0663882, 0.0725243, 0.0944924");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.12236, 0.142169, 0.222937", \
          "0.104848, 0.124464, 0.208248", \
          "0.116118, 0.126253, 0.190259");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.151641, 0.17084, 0.247165", \
          "0.127308, 0.148147, 0.230571", \
          "0.121064, 0.132984, 0.201519");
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
          values ("0.325305, 0.33585, 0.371513", \
          "0.320123, 0.329821, 0.366154", \
          "0.3124, 0.323013, 0.358956");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.317092, 0.328151, 0.369996", \
          "0.312727, 0.323854, 0.365731", \
          "0.307182, 0.318472, 0.360083");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.276281, 0.290314, 0.352233", \
          "0.275674, 0.289718, 0.351425", \
          "0.275516, 0.289495, 0.35126");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.268716, 0.281127, 0.338375", \
          "0.268693, 0.281623, 0.33871", \
          "0.269685, 0.282055, 0.339642");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.325305, 0.33585, 0.371513", \
          "0.320123, 0.329821, 0.366154", \
          "0.3124, 0.323013, 0.358956");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.317092, 0.328151, 0.369996", \
          "0.312727, 0.323854, 0.365731", \
          "0.307182, 0.318472, 0.360083");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.276281, 0.290314, 0.352233", \
          "0.275674, 0.289718, 0.351425", \
          "0.275516, 0.289495, 0.35126");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.268716, 0.281127, 0.338375", \
          "0.268693, 0.281623, 0.33871", \
          "0.269685, 0.282055, 0.339642");
        }
      }
      timing () {
        related_pin : "BN";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.243309, 0.252138, 0.289696", \
          "0.230417, 0.23986, 0.276775", \
          "0.217453, 0.226313, 0.261873");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.238527, 0.247358, 0.281034", \
          "0.225763, 0.235051, 0.268445", \
          "0.213111, 0.222464, 0.254742");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.261959, 0.276351, 0.339971", \
          "0.254283, 0.269576, 0.333531", \
          "0.233484, 0.249265, 0.315659");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.271235, 0.286535, 0.353785", \
          "0.261357, 0.277004, 0.346149", \
          "0.237375, 0.254263, 0.325802");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.243309, 0.252138, 0.289696", \
          "0.230417, 0.23986, 0.276775", \
          "0.217453, 0.226313, 0.261873");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.238527, 0.247358, 0.281034", \
          "0.225763, 0.235051, 0.268445", \
          "0.213111, 0.222464, 0.254742");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.261959, 0.276351, 0.339971", \
          "0.254283, 0.269576, 0.333531", \
          "0.233484, 0.249265, 0.315659");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.271235, 0.286535, 0.353785", \
          "0.261357, 0.277004, 0.346149", \
          "0.237375, 0.254263, 0.325802");
        }
      }
      timing () {
        related_pin : "CN";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0742708, 0.0825297, 0.111396", \
          "0.0648828, 0.0712631, 0.0993648", \
          "0.0663882, 0.0725243, 0.0944924");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0680359, 0.0759155, 0.104631", \
          "0.0608402, 0.0672209, 0.0938018", \
          "0.0625034, 0.0689065, 0.0917674");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.151641, 0.17084, 0.247165", \
          "0.127308, 0.148147, 0.230571", \
          "0.121064, 0.132984, 0.201519");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.12236, 0.142169, 0.222937", \
          "0.104848, 0.124464, 0.208248", \
          "0.116118, 0.126253, 0.190259");
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0742708, 0.0825297, 0.111396", \
          "0.0648828, 0.0712631, 0.0993648", \
          "0.0663882, 0.0725243, 0.0944924");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0680359, 0.0759155, 0.104631", \
          "0.0608402, 0.0672209, 0.0938018", \
          "0.0625034, 0.0689065, 0.0917674");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.151641, 0.17084, 0.247165", \
          "0.127308, 0.148147, 0.230571", \
          "0.121064, 0.132984, 0.201519");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.12236, 0.142169, 0.222937", \
          "0.104848, 0.124464, 0.208248", \
          "0.116118, 0.126253, 0.190259");
        }
      }
    }
  }
}
