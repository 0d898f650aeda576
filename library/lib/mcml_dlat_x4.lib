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
  cell (mcml_dlat_x4) {
    area : 237.686;
    dont_use : true;
    cell_leakage_power : 188397;
    leakage_power () {
      value : 188397;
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
      capacitance : 0.0196194;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      timing () {
        related_pin : "CK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.0503246");
        }
        fall_constraint (scalar) {
          values ("0.0503246");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_falling;
        rise_constraint (scalar) {
          values ("-0.0434621");
        }
        fall_constraint (scalar) {
          values ("-0.0434621");
        }
      }
      timing () {
        related_pin : "CKN";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.0503246");
        }
        fall_constraint (scalar) {
          values ("0.0503246");
        }
      }
      timing () {
        related_pin : "CKN";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("-0.0434621");
        }
        fall_constraint (scalar) {
          values ("-0.0434621");
        }
      }
    }
    pin (DN) {
      direction : input;
      capacitance : 0.0196194;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      timing () {
        related_pin : "CK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.0503246");
        }
        fall_constraint (scalar) {
          values ("0.0503246");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_falling;
        rise_constraint (scalar) {
          values ("-0.0434621");
        }
        fall_constraint (scalar) {
          values ("-0.0434621");
        }
      }
      timing () {
        related_pin : "CKN";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.0503246");
        }
        fall_constraint (scalar) {
          values ("0.0503246");
        }
      }
      timing () {
        related_pin : "CKN";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("-0.0434621");
        }
        fall_constraint (scalar) {
          values ("-0.0434621");
        }
      }
    }
    pin (CK) {
      direction : input;
      capacitance : 0.0216292;
      clock : true;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (CKN) {
      direction : input;
      capacitance : 0.0216292;
      clock : true;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    /* RFN: analog bias input (tail current bias), a static DC level: not a logic signal. */
    pin (RFN) {
      direction : input;
      capacitance : 0.0474387;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    /* RFP: analog bias input (load bias from the replica), a static DC level: not a logic signal. */
    pin (RFP) {
      direction : input;
      capacitance : 0.0474387;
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
          values ("0.121761, 0.126427, 0.144076", \
          "0.109263, 0.113656, 0.131807", \
          "0.0996655, 0.102804, 0.116253");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.104154, 0.106697, 0.115925", \
          "0.0926794, 0.0950213, 0.105375", \
          "0.0901582, 0.0923162, 0.1002");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.256562, 0.266546, 0.305526", \
          "0.24381, 0.254129, 0.295148", \
          "0.21602, 0.227509, 0.272739");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.253611, 0.263109, 0.301684", \
          "0.23745, 0.247107, 0.287208", \
          "0.215792, 0.226739, 0.272642");
        }
      }
      timing () {
        related_pin : "DN";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.121761, 0.126427, 0.144076", \
          "0.109263, 0.113656, 0.131807", \
          "0.0996655, 0.102804, 0.116253");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.104154, 0.106697, 0.115925", \
          "0.0926794, 0.0950213, 0.105375", \
          "0.0901582, 0.0923162, 0.1002");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.256562, 0.266546, 0.305526", \
          "0.24381, 0.254129, 0.295148", \
          "0.21602, 0.227509, 0.272739");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.253611, 0.263109, 0.301684", \
          "0.23745, 0.247107, 0.287208", \
          "0.215792, 0.226739, 0.272642");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : rising_edge;
        cell_rise (tt_delay_3x3) {
          values ("0.176671, 0.180793, 0.19618", \
          "0.170556, 0.174735, 0.190596", \
          "0.160349, 0.164439, 0.180208");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.17939, 0.184001, 0.202527", \
          "0.173249, 0.178061, 0.19684", \
          "0.162532, 0.167493, 0.185591");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.255772, 0.265573, 0.302934", \
          "0.254975, 0.26398, 0.302097", \
          "0.248755, 0.258008, 0.296613");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.255941, 0.265432, 0.302431", \
          "0.254872, 0.263996, 0.301125", \
          "0.248326, 0.257671, 0.295361");
        }
      }
      timing () {
        related_pin : "CKN";
        timing_type : falling_edge;
        cell_rise (tt_delay_3x3) {
          values ("0.176671, 0.180793, 0.19618", \
          "0.170556, 0.174735, 0.190596", \
          "0.160349, 0.164439, 0.180208");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.17939, 0.184001, 0.202527", \
          "0.173249, 0.178061, 0.19684", \
          "0.162532, 0.167493, 0.185591");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.255772, 0.265573, 0.302934", \
          "0.254975, 0.26398, 0.302097", \
          "0.248755, 0.258008, 0.296613");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.255941, 0.265432, 0.302431", \
          "0.254872, 0.263996, 0.301125", \
          "0.248326, 0.257671, 0.295361");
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
          values ("0.104154, 0.106697, 0.115925", \
          "0.0926794, 0.0950213, 0.105375", \
          "0.0901582, 0.0923162, 0.1002");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.121761, 0.126427, 0.144076", \
          "0.109263, 0.113656, 0.131807", \
          "0.0996655, 0.102804, 0.116253");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.253611, 0.263109, 0.301684", \
          "0.23745, 0.247107, 0.287208", \
          "0.215792, 0.226739, 0.272642");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.256562, 0.266546, 0.305526", \
          "0.24381, 0.254129, 0.295148", \
          "0.21602, 0.227509, 0.272739");
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.104154, 0.106697, 0.115925", \
          "0.0926794, 0.0950213, 0.105375", \
          "0.0901582, 0.0923162, 0.1002");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.121761, 0.126427, 0.144076", \
          "0.109263, 0.113656, 0.131807", \
          "0.0996655, 0.102804, 0.116253");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.253611, 0.263109, 0.301684", \
          "0.23745, 0.247107, 0.287208", \
          "0.215792, 0.226739, 0.272642");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.256562, 0.266546, 0.305526", \
          "0.24381, 0.254129, 0.295148", \
          "0.21602, 0.227509, 0.272739");
        }
      }
      timing () {
        related_pin : "CKN";
        timing_type : falling_edge;
        cell_rise (tt_delay_3x3) {
          values ("0.17939, 0.184001, 0.202527", \
          "0.173249, 0.178061, 0.19684", \
          "0.162532, 0.167493, 0.185591");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.176671, 0.180793, 0.19618", \
          "0.170556, 0.174735, 0.190596", \
          "0.160349, 0.164439, 0.180208");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.255941, 0.265432, 0.302431", \
          "0.254872, 0.263996, 0.301125", \
          "0.248326, 0.257671, 0.295361");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.255772, 0.265573, 0.302934", \
          "0.254975, 0.26398, 0.302097", \
          "0.248755, 0.258008, 0.296613");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : rising_edge;
        cell_rise (tt_delay_3x3) {
          values ("0.17939, 0.184001, 0.202527", \
          "0.173249, 0.178061, 0.19684", \
          "0.162532, 0.167493, 0.185591");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.176671, 0.180793, 0.19618", \
          "0.170556, 0.174735, 0.190596", \
          "0.160349, 0.164439, 0.180208");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.255941, 0.265432, 0.302431", \
          "0.254872, 0.263996, 0.301125", \
          "0.248326, 0.257671, 0.295361");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.255772, 0.265573, 0.302934", \
          "0.254975, 0.26398, 0.302097", \
          "0.248755, 0.258008, 0.296613");
        }
      }
    }
  }
}
