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
  cell (mcml_dlat_x4) {
    area : 237.686;
    dont_use : true;
    cell_leakage_power : 218918;
    leakage_power () {
      value : 218918;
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
      capacitance : 0.0202331;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      timing () {
        related_pin : "CK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.0477712");
        }
        fall_constraint (scalar) {
          values ("0.0477712");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_falling;
        rise_constraint (scalar) {
          values ("-0.0432216");
        }
        fall_constraint (scalar) {
          values ("-0.0432216");
        }
      }
      timing () {
        related_pin : "CKN";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.0477712");
        }
        fall_constraint (scalar) {
          values ("0.0477712");
        }
      }
      timing () {
        related_pin : "CKN";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("-0.0432216");
        }
        fall_constraint (scalar) {
          values ("-0.0432216");
        }
      }
    }
    pin (DN) {
      direction : input;
      capacitance : 0.0202331;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      timing () {
        related_pin : "CK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.0477712");
        }
        fall_constraint (scalar) {
          values ("0.0477712");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_falling;
        rise_constraint (scalar) {
          values ("-0.0432216");
        }
        fall_constraint (scalar) {
          values ("-0.0432216");
        }
      }
      timing () {
        related_pin : "CKN";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.0477712");
        }
        fall_constraint (scalar) {
          values ("0.0477712");
        }
      }
      timing () {
        related_pin : "CKN";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("-0.0432216");
        }
        fall_constraint (scalar) {
          values ("-0.0432216");
        }
      }
    }
    pin (CK) {
      direction : input;
      capacitance : 0.0227535;
      clock : true;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (CKN) {
      direction : input;
      capacitance : 0.0227535;
      clock : true;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    /* RFN: analog bias input (tail current bias), a static DC level: not a logic signal. */
    pin (RFN) {
      direction : input;
      capacitance : 0.0492071;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    /* RFP: analog bias input (load bias from the replica), a static DC level: not a logic signal. */
    pin (RFP) {
      direction : input;
      capacitance : 0.0492071;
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
          values ("0.116764, 0.121412, 0.138432", \
          "0.103794, 0.108191, 0.125191", \
          "0.0943481, 0.0975702, 0.110079");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0990602, 0.10154, 0.110484", \
          "0.0874077, 0.0897061, 0.0985846", \
          "0.0845939, 0.0866789, 0.0942959");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.255329, 0.265075, 0.303193", \
          "0.241199, 0.251709, 0.291805", \
          "0.208184, 0.219777, 0.266028");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.252617, 0.262042, 0.299569", \
          "0.235391, 0.245085, 0.28398", \
          "0.206199, 0.218002, 0.263956");
        }
      }
      timing () {
        related_pin : "DN";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.116764, 0.121412, 0.138432", \
          "0.103794, 0.108191, 0.125191", \
          "0.0943481, 0.0975702, 0.110079");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0990602, 0.10154, 0.110484", \
          "0.0874077, 0.0897061, 0.0985846", \
          "0.0845939, 0.0866789, 0.0942959");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.255329, 0.265075, 0.303193", \
          "0.241199, 0.251709, 0.291805", \
          "0.208184, 0.219777, 0.266028");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.252617, 0.262042, 0.299569", \
          "0.235391, 0.245085, 0.28398", \
          "0.206199, 0.218002, 0.263956");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : rising_edge;
        cell_rise (tt_delay_3x3) {
          values ("0.168661, 0.172801, 0.187324", \
          "0.163062, 0.166802, 0.181724", \
          "0.153327, 0.157089, 0.171956");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.170314, 0.174581, 0.189872", \
          "0.164512, 0.168519, 0.184141", \
          "0.154468, 0.158335, 0.173983");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.253606, 0.262824, 0.300001", \
          "0.25227, 0.261564, 0.298968", \
          "0.245544, 0.254802, 0.292675");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.253523, 0.262719, 0.299311", \
          "0.252135, 0.26125, 0.2983", \
          "0.244894, 0.253987, 0.291727");
        }
      }
      timing () {
        related_pin : "CKN";
        timing_type : falling_edge;
        cell_rise (tt_delay_3x3) {
          values ("0.168661, 0.172801, 0.187324", \
          "0.163062, 0.166802, 0.181724", \
          "0.153327, 0.157089, 0.171956");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.170314, 0.174581, 0.189872", \
          "0.164512, 0.168519, 0.184141", \
          "0.154468, 0.158335, 0.173983");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.253606, 0.262824, 0.300001", \
          "0.25227, 0.261564, 0.298968", \
          "0.245544, 0.254802, 0.292675");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.253523, 0.262719, 0.299311", \
          "0.252135, 0.26125, 0.2983", \
          "0.244894, 0.253987, 0.291727");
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
          values ("0.0990602, 0.10154, 0.110484", \
          "0.0874077, 0.0897061, 0.0985846", \
          "0.0845939, 0.0866789, 0.0942959");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.116764, 0.121412, 0.138432", \
          "0.103794, 0.108191, 0.125191", \
          "0.0943481, 0.0975702, 0.110079");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.252617, 0.262042, 0.299569", \
          "0.235391, 0.245085, 0.28398", \
          "0.206199, 0.218002, 0.263956");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.255329, 0.265075, 0.303193", \
          "0.241199, 0.251709, 0.291805", \
          "0.208184, 0.219777, 0.266028");
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0990602, 0.10154, 0.110484", \
          "0.0874077, 0.0897061, 0.0985846", \
          "0.0845939, 0.0866789, 0.0942959");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.116764, 0.121412, 0.138432", \
          "0.103794, 0.108191, 0.125191", \
          "0.0943481, 0.0975702, 0.110079");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.252617, 0.262042, 0.299569", \
          "0.235391, 0.245085, 0.28398", \
          "0.206199, 0.218002, 0.263956");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.255329, 0.265075, 0.303193", \
          "0.241199, 0.251709, 0.291805", \
          "0.208184, 0.219777, 0.266028");
        }
      }
      timing () {
        related_pin : "CKN";
        timing_type : falling_edge;
        cell_rise (tt_delay_3x3) {
          values ("0.170314, 0.174581, 0.189872", \
          "0.164512, 0.168519, 0.184141", \
          "0.154468, 0.158335, 0.173983");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.168661, 0.172801, 0.187324", \
          "0.163062, 0.166802, 0.181724", \
          "0.153327, 0.157089, 0.171956");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.253523, 0.262719, 0.299311", \
          "0.252135, 0.26125, 0.2983", \
          "0.244894, 0.253987, 0.291727");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.253606, 0.262824, 0.300001", \
          "0.25227, 0.261564, 0.298968", \
          "0.245544, 0.254802, 0.292675");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : rising_edge;
        cell_rise (tt_delay_3x3) {
          values ("0.170314, 0.174581, 0.189872", \
          "0.164512, 0.168519, 0.184141", \
          "0.154468, 0.158335, 0.173983");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.168661, 0.172801, 0.187324", \
          "0.163062, 0.166802, 0.181724", \
          "0.153327, 0.157089, 0.171956");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.253523, 0.262719, 0.299311", \
          "0.252135, 0.26125, 0.2983", \
          "0.244894, 0.253987, 0.291727");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.253606, 0.262824, 0.300001", \
          "0.25227, 0.261564, 0.298968", \
          "0.245544, 0.254802, 0.292675");
        }
      }
    }
  }
}
