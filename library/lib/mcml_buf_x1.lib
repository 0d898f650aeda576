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
  cell (mcml_buf_x1) {
    area : 25.4016;
    dont_use : true;
    cell_leakage_power : 47055.1;
    leakage_power () {
      value : 47055.1;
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
      capacitance : 0.00291694;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (AN) {
      direction : input;
      capacitance : 0.00291694;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    /* RFN: analog bias input (tail current bias), a static DC level: not a logic signal. */
    pin (RFN) {
      direction : input;
      capacitance : 0.0106609;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    /* RFP: analog bias input (load bias from the replica), a static DC level: not a logic signal. */
    pin (RFP) {
      direction : input;
      capacitance : 0.0106609;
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
          values ("0.0335289, 0.0520135, 0.127478", \
          "0.0336161, 0.0484034, 0.122949", \
          "0.0359206, 0.0542629, 0.120389");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0338132, 0.0523048, 0.127365", \
          "0.0336593, 0.0485072, 0.122606", \
          "0.0357523, 0.0540742, 0.120113");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.0578781, 0.101873, 0.267912", \
          "0.0550286, 0.0971497, 0.26575", \
          "0.100358, 0.117284, 0.266373");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.0588031, 0.102349, 0.267566", \
          "0.0562127, 0.0979681, 0.265487", \
          "0.101983, 0.118912, 0.266784");
        }
      }
      timing () {
        related_pin : "AN";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0335289, 0.0520135, 0.127478", \
          "0.0336161, 0.0484034, 0.122949", \
          "0.0359206, 0.0542629, 0.120389");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0338132, 0.0523048, 0.127365", \
          "0.0336593, 0.0485072, 0.122606", \
          "0.0357523, 0.0540742, 0.120113");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.0578781, 0.101873, 0.267912", \
          "0.0550286, 0.0971497, 0.26575", \
          "0.100358, 0.117284, 0.266373");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.0588031, 0.102349, 0.267566", \
          "0.0562127, 0.0979681, 0.265487", \
          "0.101983, 0.118912, 0.266784");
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
          values ("0.0338132, 0.0523048, 0.127365", \
          "0.0336593, 0.0485072, 0.122606", \
          "0.0357523, 0.0540742, 0.120113");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0335289, 0.0520135, 0.127478", \
          "0.0336161, 0.0484034, 0.122949", \
          "0.0359206, 0.0542629, 0.120389");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.0588031, 0.102349, 0.267566", \
          "0.0562127, 0.0979681, 0.265487", \
          "0.101983, 0.118912, 0.266784");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.0578781, 0.101873, 0.267912", \
          "0.0550286, 0.0971497, 0.26575", \
          "0.100358, 0.117284, 0.266373");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0338132, 0.0523048, 0.127365", \
          "0.0336593, 0.0485072, 0.122606", \
          "0.0357523, 0.0540742, 0.120113");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0335289, 0.0520135, 0.127478", \
          "0.0336161, 0.0484034, 0.122949", \
          "0.0359206, 0.0542629, 0.120389");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.0588031, 0.102349, 0.267566", \
          "0.0562127, 0.0979681, 0.265487", \
          "0.101983, 0.118912, 0.266784");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.0578781, 0.101873, 0.267912", \
          "0.0550286, 0.0971497, 0.26575", \
          "0.100358, 0.117284, 0.266373");
        }
      }
    }
  }
}
