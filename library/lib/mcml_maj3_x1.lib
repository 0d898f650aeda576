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
  cell (mcml_maj3_x1) {
    area : 156.038;
    dont_use : true;
    cell_leakage_power : 93998.1;
    leakage_power () {
      value : 93998.1;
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
      capacitance : 0.0123726;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (AN) {
      direction : input;
      capacitance : 0.0123726;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (B) {
      direction : input;
      capacitance : 0.0093159;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (BN) {
      direction : input;
      capacitance : 0.0093159;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (C) {
      direction : input;
      capacitance : 0.00474608;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (CN) {
      direction : input;
      capacitance : 0.00474608;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    /* RFN: analog bias input (tail current bias), a static DC level: not a logic signal. */
    pin (RFN) {
      direction : input;
      capacitance : 0.0257714;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    /* RFP: analog bias input (load bias from the replica), a static DC level: not a logic signal. */
    pin (RFP) {
      direction : input;
      capacitance : 0.0257714;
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
          values ("0.370157, 0.393233, 0.477331", \
          "0.365709, 0.388667, 0.472797", \
          "0.358988, 0.382022, 0.466147");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.385885, 0.407485, 0.482875", \
          "0.379729, 0.40155, 0.477065", \
          "0.372435, 0.394084, 0.469818");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.3121, 0.339068, 0.466164", \
          "0.31207, 0.339433, 0.466469", \
          "0.312793, 0.339977, 0.467054");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.317796, 0.347207, 0.479666", \
          "0.31779, 0.347127, 0.479583", \
          "0.31749, 0.347006, 0.479162");
        }
      }
      timing () {
        related_pin : "AN";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.370157, 0.393233, 0.477331", \
          "0.365709, 0.388667, 0.472797", \
          "0.358988, 0.382022, 0.466147");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.385885, 0.407485, 0.482875", \
          "0.379729, 0.40155, 0.477065", \
          "0.372435, 0.394084, 0.469818");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.3121, 0.339068, 0.466164", \
          "0.31207, 0.339433, 0.466469", \
          "0.312793, 0.339977, 0.467054");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.317796, 0.347207, 0.479666", \
          "0.31779, 0.347127, 0.479583", \
          "0.31749, 0.347006, 0.479162");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.276926, 0.296795, 0.367692", \
          "0.265133, 0.284709, 0.355084", \
          "0.250143, 0.269217, 0.338343");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.28529, 0.304774, 0.381974", \
          "0.272951, 0.292591, 0.369591", \
          "0.257168, 0.276297, 0.352199");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.308721, 0.339608, 0.478463", \
          "0.302208, 0.33283, 0.473867", \
          "0.280073, 0.312595, 0.457526");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.301982, 0.332601, 0.469157", \
          "0.296462, 0.327809, 0.465263", \
          "0.278058, 0.310477, 0.451876");
        }
      }
      timing () {
        related_pin : "BN";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.276926, 0.296795, 0.367692", \
          "0.265133, 0.284709, 0.355084", \
          "0.250143, 0.269217, 0.338343");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.28529, 0.304774, 0.381974", \
          "0.272951, 0.292591, 0.369591", \
          "0.257168, 0.276297, 0.352199");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.308721, 0.339608, 0.478463", \
          "0.302208, 0.33283, 0.473867", \
          "0.280073, 0.312595, 0.457526");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.301982, 0.332601, 0.469157", \
          "0.296462, 0.327809, 0.465263", \
          "0.278058, 0.310477, 0.451876");
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0817349, 0.0986946, 0.161016", \
          "0.0725057, 0.0888213, 0.150065", \
          "0.0738269, 0.0873793, 0.136193");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0889267, 0.106979, 0.169983", \
          "0.0786999, 0.0947687, 0.158359", \
          "0.0782769, 0.0915255, 0.14068");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.14801, 0.18967, 0.350578", \
          "0.131441, 0.175425, 0.34233", \
          "0.130556, 0.161252, 0.324152");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.180281, 0.220318, 0.374922", \
          "0.1599, 0.203422, 0.365498", \
          "0.136133, 0.173101, 0.340374");
        }
      }
      timing () {
        related_pin : "CN";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0817349, 0.0986946, 0.161016", \
          "0.0725057, 0.0888213, 0.150065", \
          "0.0738269, 0.0873793, 0.136193");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0889267, 0.106979, 0.169983", \
          "0.0786999, 0.0947687, 0.158359", \
          "0.0782769, 0.0915255, 0.14068");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.14801, 0.18967, 0.350578", \
          "0.131441, 0.175425, 0.34233", \
          "0.130556, 0.161252, 0.324152");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.180281, 0.220318, 0.374922", \
          "0.1599, 0.203422, 0.365498", \
          "0.136133, 0.173101, 0.340374");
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
          values ("0.385885, 0.407485, 0.482875", \
          "0.379729, 0.40155, 0.477065", \
          "0.372435, 0.394084, 0.469818");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.370157, 0.393233, 0.477331", \
          "0.365709, 0.388667, 0.472797", \
          "0.358988, 0.382022, 0.466147");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.317796, 0.347207, 0.479666", \
          "0.31779, 0.347127, 0.479583", \
          "0.31749, 0.347006, 0.479162");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.3121, 0.339068, 0.466164", \
          "0.31207, 0.339433, 0.466469", \
          "0.312793, 0.339977, 0.467054");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.385885, 0.407485, 0.482875", \
          "0.379729, 0.40155, 0.477065", \
          "0.372435, 0.394084, 0.469818");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.370157, 0.393233, 0.477331", \
          "0.365709, 0.388667, 0.472797", \
          "0.358988, 0.382022, 0.466147");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.317796, 0.347207, 0.479666", \
          "0.31779, 0.347127, 0.479583", \
          "0.31749, 0.347006, 0.479162");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.3121, 0.339068, 0.466164", \
          "0.31207, 0.339433, 0.466469", \
          "0.312793, 0.339977, 0.467054");
        }
      }
      timing () {
        related_pin : "BN";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.28529, 0.304774, 0.381974", \
          "0.272951, 0.292591, 0.369591", \
          "0.257168, 0.276297, 0.352199");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.276926, 0.296795, 0.367692", \
          "0.265133, 0.284709, 0.355084", \
          "0.250143, 0.269217, 0.338343");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.301982, 0.332601, 0.469157", \
          "0.296462, 0.327809, 0.465263", \
          "0.278058, 0.310477, 0.451876");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.308721, 0.339608, 0.478463", \
          "0.302208, 0.33283, 0.473867", \
          "0.280073, 0.312595, 0.457526");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.28529, 0.304774, 0.381974", \
          "0.272951, 0.292591, 0.369591", \
          "0.257168, 0.276297, 0.352199");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.276926, 0.296795, 0.367692", \
          "0.265133, 0.284709, 0.355084", \
          "0.250143, 0.269217, 0.338343");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.301982, 0.332601, 0.469157", \
          "0.296462, 0.327809, 0.465263", \
          "0.278058, 0.310477, 0.451876");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.308721, 0.339608, 0.478463", \
          "0.302208, 0.33283, 0.473867", \
          "0.280073, 0.312595, 0.457526");
        }
      }
      timing () {
        related_pin : "CN";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0889267, 0.106979, 0.169983", \
          "0.0786999, 0.0947687, 0.158359", \
          "0.0782769, 0.0915255, 0.14068");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0817349, 0.0986946, 0.161016", \
          "0.0725057, 0.0888213, 0.150065", \
          "0.0738269, 0.0873793, 0.136193");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.180281, 0.220318, 0.374922", \
          "0.1599, 0.203422, 0.365498", \
          "0.136133, 0.173101, 0.340374");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.14801, 0.18967, 0.350578", \
          "0.131441, 0.175425, 0.34233", \
          "0.130556, 0.161252, 0.324152");
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0889267, 0.106979, 0.169983", \
          "0.0786999, 0.0947687, 0.158359", \
          "0.0782769, 0.0915255, 0.14068");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0817349, 0.0986946, 0.161016", \
          "0.0725057, 0.0888213, 0.150065", \
          "0.0738269, 0.0873793, 0.136193");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.180281, 0.220318, 0.374922", \
          "0.1599, 0.203422, 0.365498", \
          "0.136133, 0.173101, 0.340374");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.14801, 0.18967, 0.350578", \
          "0.131441, 0.175425, 0.34233", \
          "0.130556, 0.161252, 0.324152");
        }
      }
    }
  }
}
