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
  cell (mcml_dff_x4) {
    area : 471.744;
    dont_use : true;
    cell_leakage_power : 436536;
    leakage_power () {
      value : 436536;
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
    ff (IQ, IQN) {
      clocked_on : "CK & !CKN";
      next_state : "D & !DN";
    }
    pin (D) {
      direction : input;
      capacitance : 0.0190637;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.126907");
        }
        fall_constraint (scalar) {
          values ("0.126907");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("-0.0385254");
        }
        fall_constraint (scalar) {
          values ("-0.0385254");
        }
      }
      timing () {
        related_pin : "CKN";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.126907");
        }
        fall_constraint (scalar) {
          values ("0.126907");
        }
      }
      timing () {
        related_pin : "CKN";
        timing_type : hold_falling;
        rise_constraint (scalar) {
          values ("-0.0385254");
        }
        fall_constraint (scalar) {
          values ("-0.0385254");
        }
      }
    }
    pin (DN) {
      direction : input;
      capacitance : 0.0190637;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.126907");
        }
        fall_constraint (scalar) {
          values ("0.126907");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("-0.0385254");
        }
        fall_constraint (scalar) {
          values ("-0.0385254");
        }
      }
      timing () {
        related_pin : "CKN";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.126907");
        }
        fall_constraint (scalar) {
          values ("0.126907");
        }
      }
      timing () {
        related_pin : "CKN";
        timing_type : hold_falling;
        rise_constraint (scalar) {
          values ("-0.0385254");
        }
        fall_constraint (scalar) {
          values ("-0.0385254");
        }
      }
    }
    pin (CK) {
      direction : input;
      capacitance : 0.0458676;
      clock : true;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (CKN) {
      direction : input;
      capacitance : 0.0458676;
      clock : true;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    /* RFN: analog bias input (tail current bias), a static DC level: not a logic signal. */
    pin (RFN) {
      direction : input;
      capacitance : 0.101917;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    /* RFP: analog bias input (load bias from the replica), a static DC level: not a logic signal. */
    pin (RFP) {
      direction : input;
      capacitance : 0.101917;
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
        timing_type : rising_edge;
        cell_rise (tt_delay_3x3) {
          values ("0.166207, 0.170142, 0.184309", \
          "0.161892, 0.165476, 0.179659", \
          "0.155789, 0.159377, 0.173763");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.169575, 0.173707, 0.188489", \
          "0.164441, 0.168285, 0.18335", \
          "0.156674, 0.160674, 0.175513");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.256584, 0.265161, 0.301823", \
          "0.254743, 0.263857, 0.300098", \
          "0.251557, 0.260363, 0.296739");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.264118, 0.27393, 0.315122", \
          "0.262664, 0.273181, 0.314654", \
          "0.265041, 0.275177, 0.314615");
        }
      }
      timing () {
        related_pin : "CKN";
        timing_type : falling_edge;
        cell_rise (tt_delay_3x3) {
          values ("0.166207, 0.170142, 0.184309", \
          "0.161892, 0.165476, 0.179659", \
          "0.155789, 0.159377, 0.173763");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.169575, 0.173707, 0.188489", \
          "0.164441, 0.168285, 0.18335", \
          "0.156674, 0.160674, 0.175513");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.256584, 0.265161, 0.301823", \
          "0.254743, 0.263857, 0.300098", \
          "0.251557, 0.260363, 0.296739");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.264118, 0.27393, 0.315122", \
          "0.262664, 0.273181, 0.314654", \
          "0.265041, 0.275177, 0.314615");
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
        timing_type : falling_edge;
        cell_rise (tt_delay_3x3) {
          values ("0.169575, 0.173707, 0.188489", \
          "0.164441, 0.168285, 0.18335", \
          "0.156674, 0.160674, 0.175513");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.166207, 0.170142, 0.184309", \
          "0.161892, 0.165476, 0.179659", \
          "0.155789, 0.159377, 0.173763");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.264118, 0.27393, 0.315122", \
          "0.262664, 0.273181, 0.314654", \
          "0.265041, 0.275177, 0.314615");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.256584, 0.265161, 0.301823", \
          "0.254743, 0.263857, 0.300098", \
          "0.251557, 0.260363, 0.296739");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : rising_edge;
        cell_rise (tt_delay_3x3) {
          values ("0.169575, 0.173707, 0.188489", \
          "0.164441, 0.168285, 0.18335", \
          "0.156674, 0.160674, 0.175513");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.166207, 0.170142, 0.184309", \
          "0.161892, 0.165476, 0.179659", \
          "0.155789, 0.159377, 0.173763");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.264118, 0.27393, 0.315122", \
          "0.262664, 0.273181, 0.314654", \
          "0.265041, 0.275177, 0.314615");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.256584, 0.265161, 0.301823", \
          "0.254743, 0.263857, 0.300098", \
          "0.251557, 0.260363, 0.296739");
        }
      }
    }
  }
}
