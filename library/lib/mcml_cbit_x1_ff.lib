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
  cell (mcml_cbit_x1) {
    area : 315.706;
    dont_use : true;
    cell_leakage_power : 217570;
    leakage_power () {
      value : 217570;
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
      capacitance : 0.00519004;
      clock : true;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (CKN) {
      direction : input;
      capacitance : 0.00519004;
      clock : true;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (SCK) {
      direction : input;
      capacitance : 0.00517495;
      clock : true;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (SCKN) {
      direction : input;
      capacitance : 0.00517495;
      clock : true;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (S) {
      direction : input;
      capacitance : 0.0191133;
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
          values ("0.372235");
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
          values ("0.372235");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0");
        }
        fall_constraint (scalar) {
          values ("0.134835");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.414407");
        }
      }
      timing () {
        related_pin : "CKN";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0");
        }
        fall_constraint (scalar) {
          values ("0.134835");
        }
      }
      timing () {
        related_pin : "CKN";
        timing_type : hold_falling;
        rise_constraint (scalar) {
          values ("0.414407");
        }
      }
    }
    pin (SN) {
      direction : input;
      capacitance : 0.0191133;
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
          values ("0.372235");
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
          values ("0.372235");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.134835");
        }
        fall_constraint (scalar) {
          values ("0");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_rising;
        fall_constraint (scalar) {
          values ("0.414407");
        }
      }
      timing () {
        related_pin : "CKN";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.134835");
        }
        fall_constraint (scalar) {
          values ("0");
        }
      }
      timing () {
        related_pin : "CKN";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("0.414407");
        }
      }
    }
    pin (SI) {
      direction : input;
      capacitance : 0.005271;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      timing () {
        related_pin : "SCK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-0.00586197");
        }
        fall_constraint (scalar) {
          values ("0.00976995");
        }
      }
      timing () {
        related_pin : "SCK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.0371258");
        }
        fall_constraint (scalar) {
          values ("0.0224709");
        }
      }
      timing () {
        related_pin : "SCKN";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("-0.00586197");
        }
        fall_constraint (scalar) {
          values ("0.00976995");
        }
      }
      timing () {
        related_pin : "SCKN";
        timing_type : hold_falling;
        rise_constraint (scalar) {
          values ("0.0371258");
        }
        fall_constraint (scalar) {
          values ("0.0224709");
        }
      }
    }
    pin (SIN) {
      direction : input;
      capacitance : 0.005271;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      timing () {
        related_pin : "SCK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.00976995");
        }
        fall_constraint (scalar) {
          values ("-0.00586197");
        }
      }
      timing () {
        related_pin : "SCK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.0224709");
        }
        fall_constraint (scalar) {
          values ("0.0371258");
        }
      }
      timing () {
        related_pin : "SCKN";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.00976995");
        }
        fall_constraint (scalar) {
          values ("-0.00586197");
        }
      }
      timing () {
        related_pin : "SCKN";
        timing_type : hold_falling;
        rise_constraint (scalar) {
          values ("0.0224709");
        }
        fall_constraint (scalar) {
          values ("0.0371258");
        }
      }
    }
    /* RFN: analog bias input (tail current bias), a static DC level: not a logic signal. */
    pin (RFN) {
      direction : input;
      capacitance : 0.0560764;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    /* RFP: analog bias input (load bias from the replica), a static DC level: not a logic signal. */
    pin (RFP) {
      direction : input;
      capacitance : 0.0560764;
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
          values ("0.435143, 0.452499, 0.517076", \
          "0.423523, 0.441038, 0.505322", \
          "0.404839, 0.422189, 0.486184");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.450875, 0.467645, 0.528809", \
          "0.439421, 0.455905, 0.517199", \
          "0.420362, 0.436719, 0.497761");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.477973, 0.513041, 0.654243", \
          "0.477092, 0.512218, 0.653782", \
          "0.473383, 0.508808, 0.651002");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.472509, 0.506987, 0.643804", \
          "0.471722, 0.505646, 0.643005", \
          "0.467314, 0.501446, 0.639157");
        }
      }
      timing () {
        related_pin : "CKN";
        when : "!S & SN";
        timing_type : falling_edge;
        cell_rise (tt_delay_3x3) {
          values ("0.435143, 0.452499, 0.517076", \
          "0.423523, 0.441038, 0.505322", \
          "0.404839, 0.422189, 0.486184");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.450875, 0.467645, 0.528809", \
          "0.439421, 0.455905, 0.517199", \
          "0.420362, 0.436719, 0.497761");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.477973, 0.513041, 0.654243", \
          "0.477092, 0.512218, 0.653782", \
          "0.473383, 0.508808, 0.651002");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.472509, 0.506987, 0.643804", \
          "0.471722, 0.505646, 0.643005", \
          "0.467314, 0.501446, 0.639157");
        }
      }
      timing () {
        related_pin : "SCK";
        when : "S & !SN";
        timing_type : rising_edge;
        cell_rise (tt_delay_3x3) {
          values ("0.426203, 0.443674, 0.507755", \
          "0.414739, 0.431988, 0.496067", \
          "0.395746, 0.412798, 0.476643");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.441191, 0.458396, 0.524868", \
          "0.429385, 0.446705, 0.513254", \
          "0.410124, 0.427289, 0.493432");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.411723, 0.444765, 0.583166", \
          "0.410866, 0.444218, 0.582659", \
          "0.407374, 0.440853, 0.580009");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.422007, 0.491034, 0.642028", \
          "0.435486, 0.492549, 0.641252", \
          "0.456525, 0.495527, 0.637256");
        }
      }
      timing () {
        related_pin : "SCKN";
        when : "S & !SN";
        timing_type : falling_edge;
        cell_rise (tt_delay_3x3) {
          values ("0.426203, 0.443674, 0.507755", \
          "0.414739, 0.431988, 0.496067", \
          "0.395746, 0.412798, 0.476643");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.441191, 0.458396, 0.524868", \
          "0.429385, 0.446705, 0.513254", \
          "0.410124, 0.427289, 0.493432");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.411723, 0.444765, 0.583166", \
          "0.410866, 0.444218, 0.582659", \
          "0.407374, 0.440853, 0.580009");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.422007, 0.491034, 0.642028", \
          "0.435486, 0.492549, 0.641252", \
          "0.456525, 0.495527, 0.637256");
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
          values ("0.450875, 0.467645, 0.528809", \
          "0.439421, 0.455905, 0.517199", \
          "0.420362, 0.436719, 0.497761");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.435143, 0.452499, 0.517076", \
          "0.423523, 0.441038, 0.505322", \
          "0.404839, 0.422189, 0.486184");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.472509, 0.506987, 0.643804", \
          "0.471722, 0.505646, 0.643005", \
          "0.467314, 0.501446, 0.639157");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.477973, 0.513041, 0.654243", \
          "0.477092, 0.512218, 0.653782", \
          "0.473383, 0.508808, 0.651002");
        }
      }
      timing () {
        related_pin : "CK";
        when : "!S & SN";
        timing_type : rising_edge;
        cell_rise (tt_delay_3x3) {
          values ("0.450875, 0.467645, 0.528809", \
          "0.439421, 0.455905, 0.517199", \
          "0.420362, 0.436719, 0.497761");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.435143, 0.452499, 0.517076", \
          "0.423523, 0.441038, 0.505322", \
          "0.404839, 0.422189, 0.486184");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.472509, 0.506987, 0.643804", \
          "0.471722, 0.505646, 0.643005", \
          "0.467314, 0.501446, 0.639157");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.477973, 0.513041, 0.654243", \
          "0.477092, 0.512218, 0.653782", \
          "0.473383, 0.508808, 0.651002");
        }
      }
      timing () {
        related_pin : "SCKN";
        when : "S & !SN";
        timing_type : falling_edge;
        cell_rise (tt_delay_3x3) {
          values ("0.441191, 0.458396, 0.524868", \
          "0.429385, 0.446705, 0.513254", \
          "0.410124, 0.427289, 0.493432");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.426203, 0.443674, 0.507755", \
          "0.414739, 0.431988, 0.496067", \
          "0.395746, 0.412798, 0.476643");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.422007, 0.491034, 0.642028", \
          "0.435486, 0.492549, 0.641252", \
          "0.456525, 0.495527, 0.637256");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.411723, 0.444765, 0.583166", \
          "0.410866, 0.444218, 0.582659", \
          "0.407374, 0.440853, 0.580009");
        }
      }
      timing () {
        related_pin : "SCK";
        when : "S & !SN";
        timing_type : rising_edge;
        cell_rise (tt_delay_3x3) {
          values ("0.441191, 0.458396, 0.524868", \
          "0.429385, 0.446705, 0.513254", \
          "0.410124, 0.427289, 0.493432");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.426203, 0.443674, 0.507755", \
          "0.414739, 0.431988, 0.496067", \
          "0.395746, 0.412798, 0.476643");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.422007, 0.491034, 0.642028", \
          "0.435486, 0.492549, 0.641252", \
          "0.456525, 0.495527, 0.637256");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.411723, 0.444765, 0.583166", \
          "0.410866, 0.444218, 0.582659", \
          "0.407374, 0.440853, 0.580009");
        }
      }
    }
  }
}
