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
  cell (mcml_buf_x2) {
    area : 39.9168;
    dont_use : true;
    cell_leakage_power : 80102.2;
    leakage_power () {
      value : 80102.2;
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
      capacitance : 0.00513316;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (AN) {
      direction : input;
      capacitance : 0.00513316;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    /* RFN: analog bias input (tail current bias), a static DC level: not a logic signal. */
    pin (RFN) {
      direction : input;
      capacitance : 0.0204231;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    /* RFP: analog bias input (load bias from the replica), a static DC level: not a logic signal. */
    pin (RFP) {
      direction : input;
      capacitance : 0.0204231;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (Z) {
      direction : output;
      function : "A";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_capacitance : 0.016;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0283405, 0.03764, 0.0772137", \
          "0.0298677, 0.0373468, 0.0730894", \
          "0.0310999, 0.0413899, 0.0779194");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0287897, 0.0381352, 0.0775843", \
          "0.0300985, 0.0375607, 0.0733286", \
          "0.0313304, 0.0416006, 0.078055");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.0450782, 0.0684329, 0.156117", \
          "0.0471935, 0.0660778, 0.151886", \
          "0.102687, 0.108186, 0.164524");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.0454328, 0.0686095, 0.155852", \
          "0.0472944, 0.06627, 0.151688", \
          "0.102339, 0.108107, 0.164498");
        }
      }
      timing () {
        related_pin : "AN";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0283405, 0.03764, 0.0772137", \
          "0.0298677, 0.0373468, 0.0730894", \
          "0.0310999, 0.0413899, 0.0779194");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0287897, 0.0381352, 0.0775843", \
          "0.0300985, 0.0375607, 0.0733286", \
          "0.0313304, 0.0416006, 0.078055");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.0450782, 0.0684329, 0.156117", \
          "0.0471935, 0.0660778, 0.151886", \
          "0.102687, 0.108186, 0.164524");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.0454328, 0.0686095, 0.155852", \
          "0.0472944, 0.06627, 0.151688", \
          "0.102339, 0.108107, 0.164498");
        }
      }
    }
    pin (ZN) {
      direction : output;
      function : "!(A)";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_capacitance : 0.016;
      timing () {
        related_pin : "AN";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0287897, 0.0381352, 0.0775843", \
          "0.0300985, 0.0375607, 0.0733286", \
          "0.0313304, 0.0416006, 0.078055");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0283405, 0.03764, 0.0772137", \
          "0.0298677, 0.0373468, 0.0730894", \
          "0.0310999, 0.0413899, 0.0779194");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.0454328, 0.0686095, 0.155852", \
          "0.0472944, 0.06627, 0.151688", \
          "0.102339, 0.108107, 0.164498");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.0450782, 0.0684329, 0.156117", \
          "0.0471935, 0.0660778, 0.151886", \
          "0.102687, 0.108186, 0.164524");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0287897, 0.0381352, 0.0775843", \
          "0.0300985, 0.0375607, 0.0733286", \
          "0.0313304, 0.0416006, 0.078055");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0283405, 0.03764, 0.0772137", \
          "0.0298677, 0.0373468, 0.0730894", \
          "0.0310999, 0.0413899, 0.0779194");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.0454328, 0.0686095, 0.155852", \
          "0.0472944, 0.06627, 0.151688", \
          "0.102339, 0.108107, 0.164498");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.0450782, 0.0684329, 0.156117", \
          "0.0471935, 0.0660778, 0.151886", \
          "0.102687, 0.108186, 0.164524");
        }
      }
    }
  }
}
