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
  cell (mcml_dlat_x2) {
    area : 132.451;
    dont_use : true;
    cell_leakage_power : 94213.5;
    leakage_power () {
      value : 94213.5;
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
    /* Q = IQ, QN = IQB: the same latch seen from each data pin. */
    latch (IQ, IQN) {
      enable : "CK & !CKN";
      data_in : "D & !DN";
    }
    latch (IQB, IQBN) {
      enable : "CK & !CKN";
      data_in : "DN & !D";
    }
    pin (D) {
      direction : input;
      capacitance : 0.010123;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      timing () {
        related_pin : "CK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.0582445");
        }
        fall_constraint (scalar) {
          values ("0.0582445");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_falling;
        rise_constraint (scalar) {
          values ("-0.050964");
        }
        fall_constraint (scalar) {
          values ("-0.050964");
        }
      }
      timing () {
        related_pin : "CKN";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.0582445");
        }
        fall_constraint (scalar) {
          values ("0.0582445");
        }
      }
      timing () {
        related_pin : "CKN";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("-0.050964");
        }
        fall_constraint (scalar) {
          values ("-0.050964");
        }
      }
    }
    pin (DN) {
      direction : input;
      capacitance : 0.010123;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      timing () {
        related_pin : "CK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.0582445");
        }
        fall_constraint (scalar) {
          values ("0.0582445");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_falling;
        rise_constraint (scalar) {
          values ("-0.050964");
        }
        fall_constraint (scalar) {
          values ("-0.050964");
        }
      }
      timing () {
        related_pin : "CKN";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.0582445");
        }
        fall_constraint (scalar) {
          values ("0.0582445");
        }
      }
      timing () {
        related_pin : "CKN";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("-0.050964");
        }
        fall_constraint (scalar) {
          values ("-0.050964");
        }
      }
    }
    pin (CK) {
      direction : input;
      capacitance : 0.0110963;
      clock : true;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (CKN) {
      direction : input;
      capacitance : 0.0110963;
      clock : true;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    /* RFN: analog bias input (tail current bias), a static DC level: not a logic signal. */
    pin (RFN) {
      direction : input;
      capacitance : 0.0243116;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    /* RFP: analog bias input (load bias from the replica), a static DC level: not a logic signal. */
    pin (RFP) {
      direction : input;
      capacitance : 0.0243116;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_capacitance : 0.016;
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.128826, 0.13756, 0.173448", \
          "0.115802, 0.124751, 0.161102", \
          "0.104246, 0.110911, 0.141351");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.11552, 0.121759, 0.143331", \
          "0.103974, 0.110105, 0.132143", \
          "0.0975188, 0.102065, 0.119308");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.271776, 0.291532, 0.368935", \
          "0.259412, 0.28015, 0.360785", \
          "0.2293, 0.251785, 0.338711");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.270645, 0.289838, 0.367001", \
          "0.25567, 0.275526, 0.354167", \
          "0.229167, 0.251088, 0.338");
        }
      }
      timing () {
        related_pin : "DN";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.128826, 0.13756, 0.173448", \
          "0.115802, 0.124751, 0.161102", \
          "0.104246, 0.110911, 0.141351");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.11552, 0.121759, 0.143331", \
          "0.103974, 0.110105, 0.132143", \
          "0.0975188, 0.102065, 0.119308");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.271776, 0.291532, 0.368935", \
          "0.259412, 0.28015, 0.360785", \
          "0.2293, 0.251785, 0.338711");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.270645, 0.289838, 0.367001", \
          "0.25567, 0.275526, 0.354167", \
          "0.229167, 0.251088, 0.338");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : rising_edge;
        cell_rise (tt_delay_3x3) {
          values ("0.185697, 0.194649, 0.227838", \
          "0.180044, 0.189235, 0.222395", \
          "0.170948, 0.179921, 0.212724");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.186872, 0.196116, 0.230605", \
          "0.181274, 0.190702, 0.224931", \
          "0.172083, 0.181151, 0.21521");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.271394, 0.290282, 0.365536", \
          "0.270489, 0.289238, 0.36483", \
          "0.264452, 0.283539, 0.35971");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.271745, 0.290533, 0.36543", \
          "0.270839, 0.289486, 0.364549", \
          "0.264593, 0.283579, 0.359285");
        }
      }
      timing () {
        related_pin : "CKN";
        timing_type : falling_edge;
        cell_rise (tt_delay_3x3) {
          values ("0.185697, 0.194649, 0.227838", \
          "0.180044, 0.189235, 0.222395", \
          "0.170948, 0.179921, 0.212724");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.186872, 0.196116, 0.230605", \
          "0.181274, 0.190702, 0.224931", \
          "0.172083, 0.181151, 0.21521");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.271394, 0.290282, 0.365536", \
          "0.270489, 0.289238, 0.36483", \
          "0.264452, 0.283539, 0.35971");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.271745, 0.290533, 0.36543", \
          "0.270839, 0.289486, 0.364549", \
          "0.264593, 0.283579, 0.359285");
        }
      }
    }
    pin (QN) {
      direction : output;
      function : "IQB";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_capacitance : 0.016;
      timing () {
        related_pin : "DN";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.11552, 0.121759, 0.143331", \
          "0.103974, 0.110105, 0.132143", \
          "0.0975188, 0.102065, 0.119308");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.128826, 0.13756, 0.173448", \
          "0.115802, 0.124751, 0.161102", \
          "0.104246, 0.110911, 0.141351");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.270645, 0.289838, 0.367001", \
          "0.25567, 0.275526, 0.354167", \
          "0.229167, 0.251088, 0.338");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.271776, 0.291532, 0.368935", \
          "0.259412, 0.28015, 0.360785", \
          "0.2293, 0.251785, 0.338711");
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.11552, 0.121759, 0.143331", \
          "0.103974, 0.110105, 0.132143", \
          "0.0975188, 0.102065, 0.119308");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.128826, 0.13756, 0.173448", \
          "0.115802, 0.124751, 0.161102", \
          "0.104246, 0.110911, 0.141351");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.270645, 0.289838, 0.367001", \
          "0.25567, 0.275526, 0.354167", \
          "0.229167, 0.251088, 0.338");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.271776, 0.291532, 0.368935", \
          "0.259412, 0.28015, 0.360785", \
          "0.2293, 0.251785, 0.338711");
        }
      }
      timing () {
        related_pin : "CKN";
        timing_type : falling_edge;
        cell_rise (tt_delay_3x3) {
          values ("0.186872, 0.196116, 0.230605", \
          "0.181274, 0.190702, 0.224931", \
          "0.172083, 0.181151, 0.21521");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.185697, 0.194649, 0.227838", \
          "0.180044, 0.189235, 0.222395", \
          "0.170948, 0.179921, 0.212724");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.271745, 0.290533, 0.36543", \
          "0.270839, 0.289486, 0.364549", \
          "0.264593, 0.283579, 0.359285");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.271394, 0.290282, 0.365536", \
          "0.270489, 0.289238, 0.36483", \
          "0.264452, 0.283539, 0.35971");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : rising_edge;
        cell_rise (tt_delay_3x3) {
          values ("0.186872, 0.196116, 0.230605", \
          "0.181274, 0.190702, 0.224931", \
          "0.172083, 0.181151, 0.21521");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.185697, 0.194649, 0.227838", \
          "0.180044, 0.189235, 0.222395", \
          "0.170948, 0.179921, 0.212724");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.271745, 0.290533, 0.36543", \
          "0.270839, 0.289486, 0.364549", \
          "0.264593, 0.283579, 0.359285");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.271394, 0.290282, 0.365536", \
          "0.270489, 0.289238, 0.36483", \
          "0.264452, 0.283539, 0.35971");
        }
      }
    }
  }
}
