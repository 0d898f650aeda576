library (tuned_tally_ss_1p08V_125C) {
  comment : "tuned_tally MCML cells, corner ss";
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
  nom_voltage : 1.08;
  nom_temperature : 125;
  operating_conditions (tuned_tally_ss_1p08V_125C) {
    process : 1;
    voltage : 1.08;
    temperature : 125;
  }
  default_operating_conditions : tuned_tally_ss_1p08V_125C;
  voltage_map (VDD, 1.08);
  voltage_map (VSS, 0);
  lu_table_template (tt_delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.015, 0.04, 0.12");
    index_2 ("0.001, 0.004, 0.016");
  }
  cell (mcml_dlat_x1) {
    area : 79.8336;
    dont_use : true;
    cell_leakage_power : 40084.3;
    leakage_power () {
      value : 40084.3;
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
      capacitance : 0.0051939;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      timing () {
        related_pin : "CK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.0739571");
        }
        fall_constraint (scalar) {
          values ("0.0739571");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_falling;
        rise_constraint (scalar) {
          values ("-0.0680405");
        }
        fall_constraint (scalar) {
          values ("-0.0680405");
        }
      }
      timing () {
        related_pin : "CKN";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.0739571");
        }
        fall_constraint (scalar) {
          values ("0.0739571");
        }
      }
      timing () {
        related_pin : "CKN";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("-0.0680405");
        }
        fall_constraint (scalar) {
          values ("-0.0680405");
        }
      }
    }
    pin (DN) {
      direction : input;
      capacitance : 0.0051939;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      timing () {
        related_pin : "CK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.0739571");
        }
        fall_constraint (scalar) {
          values ("0.0739571");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_falling;
        rise_constraint (scalar) {
          values ("-0.0680405");
        }
        fall_constraint (scalar) {
          values ("-0.0680405");
        }
      }
      timing () {
        related_pin : "CKN";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.0739571");
        }
        fall_constraint (scalar) {
          values ("0.0739571");
        }
      }
      timing () {
        related_pin : "CKN";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("-0.0680405");
        }
        fall_constraint (scalar) {
          values ("-0.0680405");
        }
      }
    }
    pin (CK) {
      direction : input;
      capacitance : 0.0055785;
      clock : true;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (CKN) {
      direction : input;
      capacitance : 0.0055785;
      clock : true;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    /* RFN: analog bias input (tail current bias), a static DC level: not a logic signal. */
    pin (RFN) {
      direction : input;
      capacitance : 0.0125758;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    /* RFP: analog bias input (load bias from the replica), a static DC level: not a logic signal. */
    pin (RFP) {
      direction : input;
      capacitance : 0.0125758;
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
          values ("0.14819, 0.166544, 0.241384", \
          "0.136694, 0.155337, 0.230405", \
          "0.122666, 0.138232, 0.209969");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.14306, 0.158941, 0.213835", \
          "0.132103, 0.147454, 0.203191", \
          "0.119431, 0.132841, 0.184987");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.299751, 0.338779, 0.494323", \
          "0.290013, 0.330309, 0.489184", \
          "0.26399, 0.306029, 0.4691");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.300034, 0.339023, 0.494462", \
          "0.289597, 0.329479, 0.487115", \
          "0.264249, 0.306252, 0.468387");
        }
      }
      timing () {
        related_pin : "DN";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.14819, 0.166544, 0.241384", \
          "0.136694, 0.155337, 0.230405", \
          "0.122666, 0.138232, 0.209969");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.14306, 0.158941, 0.213835", \
          "0.132103, 0.147454, 0.203191", \
          "0.119431, 0.132841, 0.184987");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.299751, 0.338779, 0.494323", \
          "0.290013, 0.330309, 0.489184", \
          "0.26399, 0.306029, 0.4691");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.300034, 0.339023, 0.494462", \
          "0.289597, 0.329479, 0.487115", \
          "0.264249, 0.306252, 0.468387");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : rising_edge;
        cell_rise (tt_delay_3x3) {
          values ("0.21264, 0.23257, 0.306209", \
          "0.207375, 0.227191, 0.300995", \
          "0.198955, 0.218668, 0.292517");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.213863, 0.233724, 0.307069", \
          "0.208661, 0.228282, 0.301811", \
          "0.20019, 0.219836, 0.293333");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.302787, 0.33984, 0.490396", \
          "0.301708, 0.338864, 0.489882", \
          "0.297103, 0.334753, 0.487571");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.30358, 0.340639, 0.49102", \
          "0.302559, 0.339665, 0.490527", \
          "0.297727, 0.335421, 0.488117");
        }
      }
      timing () {
        related_pin : "CKN";
        timing_type : falling_edge;
        cell_rise (tt_delay_3x3) {
          values ("0.21264, 0.23257, 0.306209", \
          "0.207375, 0.227191, 0.300995", \
          "0.198955, 0.218668, 0.292517");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.213863, 0.233724, 0.307069", \
          "0.208661, 0.228282, 0.301811", \
          "0.20019, 0.219836, 0.293333");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.302787, 0.33984, 0.490396", \
          "0.301708, 0.338864, 0.489882", \
          "0.297103, 0.334753, 0.487571");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.30358, 0.340639, 0.49102", \
          "0.302559, 0.339665, 0.490527", \
          "0.297727, 0.335421, 0.488117");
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
          values ("0.14306, 0.158941, 0.213835", \
          "0.132103, 0.147454, 0.203191", \
          "0.119431, 0.132841, 0.184987");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.14819, 0.166544, 0.241384", \
          "0.136694, 0.155337, 0.230405", \
          "0.122666, 0.138232, 0.209969");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.300034, 0.339023, 0.494462", \
          "0.289597, 0.329479, 0.487115", \
          "0.264249, 0.306252, 0.468387");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.299751, 0.338779, 0.494323", \
          "0.290013, 0.330309, 0.489184", \
          "0.26399, 0.306029, 0.4691");
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.14306, 0.158941, 0.213835", \
          "0.132103, 0.147454, 0.203191", \
          "0.119431, 0.132841, 0.184987");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.14819, 0.166544, 0.241384", \
          "0.136694, 0.155337, 0.230405", \
          "0.122666, 0.138232, 0.209969");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.300034, 0.339023, 0.494462", \
          "0.289597, 0.329479, 0.487115", \
          "0.264249, 0.306252, 0.468387");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.299751, 0.338779, 0.494323", \
          "0.290013, 0.330309, 0.489184", \
          "0.26399, 0.306029, 0.4691");
        }
      }
      timing () {
        related_pin : "CKN";
        timing_type : falling_edge;
        cell_rise (tt_delay_3x3) {
          values ("0.213863, 0.233724, 0.307069", \
          "0.208661, 0.228282, 0.301811", \
          "0.20019, 0.219836, 0.293333");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.21264, 0.23257, 0.306209", \
          "0.207375, 0.227191, 0.300995", \
          "0.198955, 0.218668, 0.292517");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.30358, 0.340639, 0.49102", \
          "0.302559, 0.339665, 0.490527", \
          "0.297727, 0.335421, 0.488117");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.302787, 0.33984, 0.490396", \
          "0.301708, 0.338864, 0.489882", \
          "0.297103, 0.334753, 0.487571");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : rising_edge;
        cell_rise (tt_delay_3x3) {
          values ("0.213863, 0.233724, 0.307069", \
          "0.208661, 0.228282, 0.301811", \
          "0.20019, 0.219836, 0.293333");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.21264, 0.23257, 0.306209", \
          "0.207375, 0.227191, 0.300995", \
          "0.198955, 0.218668, 0.292517");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.30358, 0.340639, 0.49102", \
          "0.302559, 0.339665, 0.490527", \
          "0.297727, 0.335421, 0.488117");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.302787, 0.33984, 0.490396", \
          "0.301708, 0.338864, 0.489882", \
          "0.297103, 0.334753, 0.487571");
        }
      }
    }
  }
}
