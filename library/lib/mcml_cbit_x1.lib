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
  cell (mcml_cbit_x1) {
    area : 315.706;
    dont_use : true;
    cell_leakage_power : 187308;
    leakage_power () {
      value : 187308;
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
      capacitance : 0.00506667;
      clock : true;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (CKN) {
      direction : input;
      capacitance : 0.00506667;
      clock : true;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (SCK) {
      direction : input;
      capacitance : 0.00505176;
      clock : true;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (SCKN) {
      direction : input;
      capacitance : 0.00505176;
      clock : true;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (S) {
      direction : input;
      capacitance : 0.0187271;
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
          values ("0.361246");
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
          values ("0.361246");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0");
        }
        fall_constraint (scalar) {
          values ("0.111313");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.439572");
        }
      }
      timing () {
        related_pin : "CKN";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0");
        }
        fall_constraint (scalar) {
          values ("0.111313");
        }
      }
      timing () {
        related_pin : "CKN";
        timing_type : hold_falling;
        rise_constraint (scalar) {
          values ("0.439572");
        }
      }
    }
    pin (SN) {
      direction : input;
      capacitance : 0.0187271;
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
          values ("0.361246");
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
          values ("0.361246");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.111313");
        }
        fall_constraint (scalar) {
          values ("0");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_rising;
        fall_constraint (scalar) {
          values ("0.439572");
        }
      }
      timing () {
        related_pin : "CKN";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.111313");
        }
        fall_constraint (scalar) {
          values ("0");
        }
      }
      timing () {
        related_pin : "CKN";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("0.439572");
        }
      }
    }
    pin (SI) {
      direction : input;
      capacitance : 0.0051424;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      timing () {
        related_pin : "SCK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-0.0107514");
        }
        fall_constraint (scalar) {
          values ("0.00537568");
        }
      }
      timing () {
        related_pin : "SCK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.0440806");
        }
        fall_constraint (scalar) {
          values ("0.0290287");
        }
      }
      timing () {
        related_pin : "SCKN";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("-0.0107514");
        }
        fall_constraint (scalar) {
          values ("0.00537568");
        }
      }
      timing () {
        related_pin : "SCKN";
        timing_type : hold_falling;
        rise_constraint (scalar) {
          values ("0.0440806");
        }
        fall_constraint (scalar) {
          values ("0.0290287");
        }
      }
    }
    pin (SIN) {
      direction : input;
      capacitance : 0.0051424;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      timing () {
        related_pin : "SCK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.00537568");
        }
        fall_constraint (scalar) {
          values ("-0.0107514");
        }
      }
      timing () {
        related_pin : "SCK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.0290287");
        }
        fall_constraint (scalar) {
          values ("0.0440806");
        }
      }
      timing () {
        related_pin : "SCKN";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.00537568");
        }
        fall_constraint (scalar) {
          values ("-0.0107514");
        }
      }
      timing () {
        related_pin : "SCKN";
        timing_type : hold_falling;
        rise_constraint (scalar) {
          values ("0.0290287");
        }
        fall_constraint (scalar) {
          values ("0.0440806");
        }
      }
    }
    /* RFN: analog bias input (tail current bias), a static DC level: not a logic signal. */
    pin (RFN) {
      direction : input;
      capacitance : 0.0539639;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    /* RFP: analog bias input (load bias from the replica), a static DC level: not a logic signal. */
    pin (RFP) {
      direction : input;
      capacitance : 0.0539639;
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
          values ("0.45256, 0.470835, 0.538434", \
          "0.441725, 0.459894, 0.527316", \
          "0.423908, 0.44195, 0.50919");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.46945, 0.486957, 0.551177", \
          "0.458425, 0.475845, 0.540236", \
          "0.440255, 0.457645, 0.521784");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.485157, 0.521169, 0.665793", \
          "0.484278, 0.520266, 0.665192", \
          "0.480678, 0.51679, 0.662327");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.483974, 0.519214, 0.66063", \
          "0.482938, 0.518301, 0.659812", \
          "0.478815, 0.514301, 0.656184");
        }
      }
      timing () {
        related_pin : "CKN";
        when : "!S & SN";
        timing_type : falling_edge;
        cell_rise (tt_delay_3x3) {
          values ("0.45256, 0.470835, 0.538434", \
          "0.441725, 0.459894, 0.527316", \
          "0.423908, 0.44195, 0.50919");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.46945, 0.486957, 0.551177", \
          "0.458425, 0.475845, 0.540236", \
          "0.440255, 0.457645, 0.521784");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.485157, 0.521169, 0.665793", \
          "0.484278, 0.520266, 0.665192", \
          "0.480678, 0.51679, 0.662327");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.483974, 0.519214, 0.66063", \
          "0.482938, 0.518301, 0.659812", \
          "0.478815, 0.514301, 0.656184");
        }
      }
      timing () {
        related_pin : "SCK";
        when : "S & !SN";
        timing_type : rising_edge;
        cell_rise (tt_delay_3x3) {
          values ("0.443976, 0.462172, 0.529259", \
          "0.432965, 0.451081, 0.518269", \
          "0.414869, 0.432929, 0.499846");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.45992, 0.477892, 0.547936", \
          "0.448834, 0.466922, 0.536897", \
          "0.430468, 0.448421, 0.518079");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.423856, 0.458203, 0.598881", \
          "0.423473, 0.457144, 0.598241", \
          "0.419984, 0.453752, 0.595488");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.46032, 0.507659, 0.657614", \
          "0.464081, 0.508571, 0.657084", \
          "0.470808, 0.508838, 0.653707");
        }
      }
      timing () {
        related_pin : "SCKN";
        when : "S & !SN";
        timing_type : falling_edge;
        cell_rise (tt_delay_3x3) {
          values ("0.443976, 0.462172, 0.529259", \
          "0.432965, 0.451081, 0.518269", \
          "0.414869, 0.432929, 0.499846");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.45992, 0.477892, 0.547936", \
          "0.448834, 0.466922, 0.536897", \
          "0.430468, 0.448421, 0.518079");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.423856, 0.458203, 0.598881", \
          "0.423473, 0.457144, 0.598241", \
          "0.419984, 0.453752, 0.595488");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.46032, 0.507659, 0.657614", \
          "0.464081, 0.508571, 0.657084", \
          "0.470808, 0.508838, 0.653707");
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
          values ("0.46945, 0.486957, 0.551177", \
          "0.458425, 0.475845, 0.540236", \
          "0.440255, 0.457645, 0.521784");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.45256, 0.470835, 0.538434", \
          "0.441725, 0.459894, 0.527316", \
          "0.423908, 0.44195, 0.50919");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.483974, 0.519214, 0.66063", \
          "0.482938, 0.518301, 0.659812", \
          "0.478815, 0.514301, 0.656184");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.485157, 0.521169, 0.665793", \
          "0.484278, 0.520266, 0.665192", \
          "0.480678, 0.51679, 0.662327");
        }
      }
      timing () {
        related_pin : "CK";
        when : "!S & SN";
        timing_type : rising_edge;
        cell_rise (tt_delay_3x3) {
          values ("0.46945, 0.486957, 0.551177", \
          "0.458425, 0.475845, 0.540236", \
          "0.440255, 0.457645, 0.521784");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.45256, 0.470835, 0.538434", \
          "0.441725, 0.459894, 0.527316", \
          "0.423908, 0.44195, 0.50919");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.483974, 0.519214, 0.66063", \
          "0.482938, 0.518301, 0.659812", \
          "0.478815, 0.514301, 0.656184");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.485157, 0.521169, 0.665793", \
          "0.484278, 0.520266, 0.665192", \
          "0.480678, 0.51679, 0.662327");
        }
      }
      timing () {
        related_pin : "SCKN";
        when : "S & !SN";
        timing_type : falling_edge;
        cell_rise (tt_delay_3x3) {
          values ("0.45992, 0.477892, 0.547936", \
          "0.448834, 0.466922, 0.536897", \
          "0.430468, 0.448421, 0.518079");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.443976, 0.462172, 0.529259", \
          "0.432965, 0.451081, 0.518269", \
          "0.414869, 0.432929, 0.499846");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.46032, 0.507659, 0.657614", \
          "0.464081, 0.508571, 0.657084", \
          "0.470808, 0.508838, 0.653707");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.423856, 0.458203, 0.598881", \
          "0.423473, 0.457144, 0.598241", \
          "0.419984, 0.453752, 0.595488");
        }
      }
      timing () {
        related_pin : "SCK";
        when : "S & !SN";
        timing_type : rising_edge;
        cell_rise (tt_delay_3x3) {
          values ("0.45992, 0.477892, 0.547936", \
          "0.448834, 0.466922, 0.536897", \
          "0.430468, 0.448421, 0.518079");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.443976, 0.462172, 0.529259", \
          "0.432965, 0.451081, 0.518269", \
          "0.414869, 0.432929, 0.499846");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.46032, 0.507659, 0.657614", \
          "0.464081, 0.508571, 0.657084", \
          "0.470808, 0.508838, 0.653707");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.423856, 0.458203, 0.598881", \
          "0.423473, 0.457144, 0.598241", \
          "0.419984, 0.453752, 0.595488");
        }
      }
    }
  }
}
