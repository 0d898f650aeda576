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
  cell (mcml_cbit_x1) {
    area : 315.706;
    dont_use : true;
    cell_leakage_power : 159403;
    leakage_power () {
      value : 159403;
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
    /* K = S ? SCK : CK clocks the flip-flop; S = 0 counts (Q toggles), S = 1 shifts
       (Q takes SI).  Protocol: S changes only while CK = SCK = 0. */
    ff (IQ, IQN) {
      clocked_on : "(S & !SN & SCK & !SCKN) | (!S & SN & CK & !CKN)";
      next_state : "(S & !SN & SI & !SIN) | (!S & SN & IQN)";
    }
    pin (CK) {
      direction : input;
      capacitance : 0.00494718;
      clock : true;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (CKN) {
      direction : input;
      capacitance : 0.00494718;
      clock : true;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (SCK) {
      direction : input;
      capacitance : 0.00493256;
      clock : true;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (SCKN) {
      direction : input;
      capacitance : 0.00493256;
      clock : true;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (S) {
      direction : input;
      capacitance : 0.0184478;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      timing () {
        related_pin : "SCK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0");
        }
        fall_constraint (scalar) {
          values ("0");
        }
      }
      timing () {
        related_pin : "SCK";
        timing_type : hold_rising;
        fall_constraint (scalar) {
          values ("0.37333");
        }
      }
      timing () {
        related_pin : "SCKN";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0");
        }
        fall_constraint (scalar) {
          values ("0");
        }
      }
      timing () {
        related_pin : "SCKN";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("0.37333");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0");
        }
        fall_constraint (scalar) {
          values ("0.13008");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.462377");
        }
      }
      timing () {
        related_pin : "CKN";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0");
        }
        fall_constraint (scalar) {
          values ("0.13008");
        }
      }
      timing () {
        related_pin : "CKN";
        timing_type : hold_falling;
        rise_constraint (scalar) {
          values ("0.462377");
        }
      }
    }
    pin (SN) {
      direction : input;
      capacitance : 0.0184478;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      timing () {
        related_pin : "SCK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0");
        }
        fall_constraint (scalar) {
          values ("0");
        }
      }
      timing () {
        related_pin : "SCK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.37333");
        }
      }
      timing () {
        related_pin : "SCKN";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0");
        }
        fall_constraint (scalar) {
          values ("0");
        }
      }
      timing () {
        related_pin : "SCKN";
        timing_type : hold_falling;
        rise_constraint (scalar) {
          values ("0.37333");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.13008");
        }
        fall_constraint (scalar) {
          values ("0");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_rising;
        fall_constraint (scalar) {
          values ("0.462377");
        }
      }
      timing () {
        related_pin : "CKN";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.13008");
        }
        fall_constraint (scalar) {
          values ("0");
        }
      }
      timing () {
        related_pin : "CKN";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("0.462377");
        }
      }
    }
    pin (SI) {
      direction : input;
      capacitance : 0.00502279;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      timing () {
        related_pin : "SCK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-0.0335326");
        }
        fall_constraint (scalar) {
          values ("-0.0167663");
        }
      }
      timing () {
        related_pin : "SCK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.0748895");
        }
        fall_constraint (scalar) {
          values ("0.0581232");
        }
      }
      timing () {
        related_pin : "SCKN";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("-0.0335326");
        }
        fall_constraint (scalar) {
          values ("-0.0167663");
        }
      }
      timing () {
        related_pin : "SCKN";
        timing_type : hold_falling;
        rise_constraint (scalar) {
          values ("0.0748895");
        }
        fall_constraint (scalar) {
          values ("0.0581232");
        }
      }
    }
    pin (SIN) {
      direction : input;
      capacitance : 0.00502279;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      timing () {
        related_pin : "SCK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-0.0167663");
        }
        fall_constraint (scalar) {
          values ("-0.0335326");
        }
      }
      timing () {
        related_pin : "SCK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.0581232");
        }
        fall_constraint (scalar) {
          values ("0.0748895");
        }
      }
      timing () {
        related_pin : "SCKN";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("-0.0167663");
        }
        fall_constraint (scalar) {
          values ("-0.0335326");
        }
      }
      timing () {
        related_pin : "SCKN";
        timing_type : hold_falling;
        rise_constraint (scalar) {
          values ("0.0581232");
        }
        fall_constraint (scalar) {
          values ("0.0748895");
        }
      }
    }
    /* RFN: analog bias input (tail current bias), a static DC level: not a logic signal. */
    pin (RFN) {
      direction : input;
      capacitance : 0.0528821;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    /* RFP: analog bias input (load bias from the replica), a static DC level: not a logic signal. */
    pin (RFP) {
      direction : input;
      capacitance : 0.0528821;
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
        related_pin : "CK";
        when : "!S & SN";
        timing_type : rising_edge;
        cell_rise (tt_delay_3x3) {
          values ("0.466971, 0.485731, 0.555252", \
          "0.457175, 0.475906, 0.545504", \
          "0.441355, 0.459976, 0.529409");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.485511, 0.503521, 0.570152", \
          "0.475642, 0.493778, 0.560337", \
          "0.459501, 0.477575, 0.543981");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.491101, 0.526949, 0.670522", \
          "0.490137, 0.525619, 0.669677", \
          "0.486378, 0.521899, 0.666385");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.493424, 0.528427, 0.670753", \
          "0.492296, 0.527814, 0.669636", \
          "0.488376, 0.523836, 0.665939");
        }
      }
      timing () {
        related_pin : "CKN";
        when : "!S & SN";
        timing_type : falling_edge;
        cell_rise (tt_delay_3x3) {
          values ("0.466971, 0.485731, 0.555252", \
          "0.457175, 0.475906, 0.545504", \
          "0.441355, 0.459976, 0.529409");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.485511, 0.503521, 0.570152", \
          "0.475642, 0.493778, 0.560337", \
          "0.459501, 0.477575, 0.543981");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.491101, 0.526949, 0.670522", \
          "0.490137, 0.525619, 0.669677", \
          "0.486378, 0.521899, 0.666385");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.493424, 0.528427, 0.670753", \
          "0.492296, 0.527814, 0.669636", \
          "0.488376, 0.523836, 0.665939");
        }
      }
      timing () {
        related_pin : "SCK";
        when : "S & !SN";
        timing_type : rising_edge;
        cell_rise (tt_delay_3x3) {
          values ("0.458033, 0.476664, 0.546021", \
          "0.448263, 0.46699, 0.536251", \
          "0.432224, 0.450865, 0.519921");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.476189, 0.495094, 0.568539", \
          "0.466468, 0.485267, 0.558613", \
          "0.450096, 0.468791, 0.541839");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.436488, 0.470055, 0.608456", \
          "0.435465, 0.469069, 0.607376", \
          "0.431875, 0.465486, 0.604261");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.474626, 0.517213, 0.664361", \
          "0.477109, 0.517563, 0.663821", \
          "0.480697, 0.517273, 0.662059");
        }
      }
      timing () {
        related_pin : "SCKN";
        when : "S & !SN";
        timing_type : falling_edge;
        cell_rise (tt_delay_3x3) {
          values ("0.458033, 0.476664, 0.546021", \
          "0.448263, 0.46699, 0.536251", \
          "0.432224, 0.450865, 0.519921");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.476189, 0.495094, 0.568539", \
          "0.466468, 0.485267, 0.558613", \
          "0.450096, 0.468791, 0.541839");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.436488, 0.470055, 0.608456", \
          "0.435465, 0.469069, 0.607376", \
          "0.431875, 0.465486, 0.604261");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.474626, 0.517213, 0.664361", \
          "0.477109, 0.517563, 0.663821", \
          "0.480697, 0.517273, 0.662059");
        }
      }
    }
    pin (QN) {
      direction : output;
      function : "IQN";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_capacitance : 0.016;
      timing () {
        related_pin : "CKN";
        when : "!S & SN";
        timing_type : falling_edge;
        cell_rise (tt_delay_3x3) {
          values ("0.485511, 0.503521, 0.570152", \
          "0.475642, 0.493778, 0.560337", \
          "0.459501, 0.477575, 0.543981");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.466971, 0.485731, 0.555252", \
          "0.457175, 0.475906, 0.545504", \
          "0.441355, 0.459976, 0.529409");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.493424, 0.528427, 0.670753", \
          "0.492296, 0.527814, 0.669636", \
          "0.488376, 0.523836, 0.665939");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.491101, 0.526949, 0.670522", \
          "0.490137, 0.525619, 0.669677", \
          "0.486378, 0.521899, 0.666385");
        }
      }
      timing () {
        related_pin : "CK";
        when : "!S & SN";
        timing_type : rising_edge;
        cell_rise (tt_delay_3x3) {
          values ("0.485511, 0.503521, 0.570152", \
          "0.475642, 0.493778, 0.560337", \
          "0.459501, 0.477575, 0.543981");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.466971, 0.485731, 0.555252", \
          "0.457175, 0.475906, 0.545504", \
          "0.441355, 0.459976, 0.529409");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.493424, 0.528427, 0.670753", \
          "0.492296, 0.527814, 0.669636", \
          "0.488376, 0.523836, 0.665939");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.491101, 0.526949, 0.670522", \
          "0.490137, 0.525619, 0.669677", \
          "0.486378, 0.521899, 0.666385");
        }
      }
      timing () {
        related_pin : "SCKN";
        when : "S & !SN";
        timing_type : falling_edge;
        cell_rise (tt_delay_3x3) {
          values ("0.476189, 0.495094, 0.568539", \
          "0.466468, 0.485267, 0.558613", \
          "0.450096, 0.468791, 0.541839");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.458033, 0.476664, 0.546021", \
          "0.448263, 0.46699, 0.536251", \
          "0.432224, 0.450865, 0.519921");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.474626, 0.517213, 0.664361", \
          "0.477109, 0.517563, 0.663821", \
          "0.480697, 0.517273, 0.662059");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.436488, 0.470055, 0.608456", \
          "0.435465, 0.469069, 0.607376", \
          "0.431875, 0.465486, 0.604261");
        }
      }
      timing () {
        related_pin : "SCK";
        when : "S & !SN";
        timing_type : rising_edge;
        cell_rise (tt_delay_3x3) {
          values ("0.476189, 0.495094, 0.568539", \
          "0.466468, 0.485267, 0.558613", \
          "0.450096, 0.468791, 0.541839");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.458033, 0.476664, 0.546021", \
          "0.448263, 0.46699, 0.536251", \
          "0.432224, 0.450865, 0.519921");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.474626, 0.517213, 0.664361", \
          "0.477109, 0.517563, 0.663821", \
          "0.480697, 0.517273, 0.662059");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.436488, 0.470055, 0.608456", \
          "0.435465, 0.469069, 0.607376", \
          "0.431875, 0.465486, 0.604261");
        }
      }
    }
  }
}
