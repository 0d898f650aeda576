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
  cell (mcml_buf_x1) {
    area : 25.4016;
    dont_use : true;
    cell_leakage_power : 40051.2;
    leakage_power () {
      value : 40051.2;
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
      capacitance : 0.00293931;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (AN) {
      direction : input;
      capacitance : 0.00293931;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    /* RFN: analog bias input (tail current bias), a static DC level: not a logic signal. */
    pin (RFN) {
      direction : input;
      capacitance : 0.0104368;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    /* RFP: analog bias input (load bias from the replica), a static DC level: not a logic signal. */
    pin (RFP) {
      direction : input;
      capacitance : 0.0104368;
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
          values ("0.0358197, 0.0552032, 0.134196", \
          "0.0359002, 0.0521728, 0.129755", \
          "0.0390726, 0.0583417, 0.127384");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0361329, 0.0555884, 0.134251", \
          "0.0359835, 0.0523311, 0.129575", \
          "0.0389325, 0.0581977, 0.127208");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.0604781, 0.105189, 0.275551", \
          "0.0586755, 0.101206, 0.273495", \
          "0.105375, 0.123331, 0.27499");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.061379, 0.105756, 0.275381", \
          "0.059984, 0.102072, 0.273405", \
          "0.106985, 0.124967, 0.275503");
        }
      }
      timing () {
        related_pin : "AN";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0358197, 0.0552032, 0.134196", \
          "0.0359002, 0.0521728, 0.129755", \
          "0.0390726, 0.0583417, 0.127384");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0361329, 0.0555884, 0.134251", \
          "0.0359835, 0.0523311, 0.129575", \
          "0.0389325, 0.0581977, 0.127208");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.0604781, 0.105189, 0.275551", \
          "0.0586755, 0.101206, 0.273495", \
          "0.105375, 0.123331, 0.27499");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.061379, 0.105756, 0.275381", \
          "0.059984, 0.102072, 0.273405", \
          "0.106985, 0.124967, 0.275503");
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
          values ("0.0361329, 0.0555884, 0.134251", \
          "0.0359835, 0.0523311, 0.129575", \
          "0.0389325, 0.0581977, 0.127208");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0358197, 0.0552032, 0.134196", \
          "0.0359002, 0.0521728, 0.129755", \
          "0.0390726, 0.0583417, 0.127384");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.061379, 0.105756, 0.275381", \
          "0.059984, 0.102072, 0.273405", \
          "0.106985, 0.124967, 0.275503");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.0604781, 0.105189, 0.275551", \
          "0.0586755, 0.101206, 0.273495", \
          "0.105375, 0.123331, 0.27499");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0361329, 0.0555884, 0.134251", \
          "0.0359835, 0.0523311, 0.129575", \
          "0.0389325, 0.0581977, 0.127208");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0358197, 0.0552032, 0.134196", \
          "0.0359002, 0.0521728, 0.129755", \
          "0.0390726, 0.0583417, 0.127384");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.061379, 0.105756, 0.275381", \
          "0.059984, 0.102072, 0.273405", \
          "0.106985, 0.124967, 0.275503");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.0604781, 0.105189, 0.275551", \
          "0.0586755, 0.101206, 0.273495", \
          "0.105375, 0.123331, 0.27499");
        }
      }
    }
  }
}
