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
    area : 38.1024;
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
      capacitance : 0.00519536;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (AN) {
      direction : input;
      capacitance : 0.00519536;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    /* RFN: analog bias input (tail current bias), a static DC level: not a logic signal. */
    pin (RFN) {
      direction : input;
      capacitance : 0.0203433;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    /* RFP: analog bias input (load bias from the replica), a static DC level: not a logic signal. */
    pin (RFP) {
      direction : input;
      capacitance : 0.0203433;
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
          values ("0.0290687, 0.0384097, 0.0779133", \
          "0.0304379, 0.0378671, 0.0737999", \
          "0.0316879, 0.0419762, 0.0785019");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0293079, 0.0386768, 0.078086", \
          "0.0305601, 0.0379742, 0.0738833", \
          "0.0318352, 0.0420991, 0.0785445");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.0461526, 0.0693537, 0.156902", \
          "0.0477256, 0.0670967, 0.152728", \
          "0.102821, 0.108396, 0.165363");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.0464413, 0.0694591, 0.156683", \
          "0.047835, 0.0672422, 0.152558", \
          "0.102663, 0.108429, 0.165367");
        }
      }
      timing () {
        related_pin : "AN";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0290687, 0.0384097, 0.0779133", \
          "0.0304379, 0.0378671, 0.0737999", \
          "0.0316879, 0.0419762, 0.0785019");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0293079, 0.0386768, 0.078086", \
          "0.0305601, 0.0379742, 0.0738833", \
          "0.0318352, 0.0420991, 0.0785445");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.0461526, 0.0693537, 0.156902", \
          "0.0477256, 0.0670967, 0.152728", \
          "0.102821, 0.108396, 0.165363");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.0464413, 0.0694591, 0.156683", \
          "0.047835, 0.0672422, 0.152558", \
          "0.102663, 0.108429, 0.165367");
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
          values ("0.0290687, 0.0384097, 0.0779133", \
          "0.0304379, 0.0378671, 0.0737999", \
          "0.0316879, 0.0419762, 0.0785019");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0293079, 0.0386768, 0.078086", \
          "0.0305601, 0.0379742, 0.0738833", \
          "0.0318352, 0.0420991, 0.0785445");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.0461526, 0.0693537, 0.156902", \
          "0.0477256, 0.0670967, 0.152728", \
          "0.102821, 0.108396, 0.165363");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.0464413, 0.0694591, 0.156683", \
          "0.047835, 0.0672422, 0.152558", \
          "0.102663, 0.108429, 0.165367");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0290687, 0.0384097, 0.0779133", \
          "0.0304379, 0.0378671, 0.0737999", \
          "0.0316879, 0.0419762, 0.0785019");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0293079, 0.0386768, 0.078086", \
          "0.0305601, 0.0379742, 0.0738833", \
          "0.0318352, 0.0420991, 0.0785445");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.0461526, 0.0693537, 0.156902", \
          "0.0477256, 0.0670967, 0.152728", \
          "0.102821, 0.108396, 0.165363");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.0464413, 0.0694591, 0.156683", \
          "0.047835, 0.0672422, 0.152558", \
          "0.102663, 0.108429, 0.165367");
        }
      }
    }
  }
}
