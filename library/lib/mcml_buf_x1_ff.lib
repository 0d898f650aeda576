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
  cell (mcml_buf_x1) {
    area : 25.4016;
    dont_use : true;
    cell_leakage_power : 54674.1;
    leakage_power () {
      value : 54674.1;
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
      capacitance : 0.00296099;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (AN) {
      direction : input;
      capacitance : 0.00296099;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    /* RFN: analog bias input (tail current bias), a static DC level: not a logic signal. */
    pin (RFN) {
      direction : input;
      capacitance : 0.0111875;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    /* RFP: analog bias input (load bias from the replica), a static DC level: not a logic signal. */
    pin (RFP) {
      direction : input;
      capacitance : 0.0111875;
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
          values ("0.0316924, 0.0492817, 0.121255", \
          "0.031787, 0.0459646, 0.11671", \
          "0.0335842, 0.0512218, 0.114365");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0319367, 0.0495153, 0.121005", \
          "0.0317859, 0.0460006, 0.116262", \
          "0.0333978, 0.0510111, 0.11403");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.0550817, 0.098402, 0.260524", \
          "0.052376, 0.0935812, 0.258168", \
          "0.0982729, 0.113238, 0.258627");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.0561522, 0.0989051, 0.260017", \
          "0.0537229, 0.0944841, 0.257741", \
          "0.0999408, 0.115029, 0.258938");
        }
      }
      timing () {
        related_pin : "AN";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0316924, 0.0492817, 0.121255", \
          "0.031787, 0.0459646, 0.11671", \
          "0.0335842, 0.0512218, 0.114365");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0319367, 0.0495153, 0.121005", \
          "0.0317859, 0.0460006, 0.116262", \
          "0.0333978, 0.0510111, 0.11403");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.0550817, 0.098402, 0.260524", \
          "0.052376, 0.0935812, 0.258168", \
          "0.0982729, 0.113238, 0.258627");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.0561522, 0.0989051, 0.260017", \
          "0.0537229, 0.0944841, 0.257741", \
          "0.0999408, 0.115029, 0.258938");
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
          values ("0.0319367, 0.0495153, 0.121005", \
          "0.0317859, 0.0460006, 0.116262", \
          "0.0333978, 0.0510111, 0.11403");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0316924, 0.0492817, 0.121255", \
          "0.031787, 0.0459646, 0.11671", \
          "0.0335842, 0.0512218, 0.114365");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.0561522, 0.0989051, 0.260017", \
          "0.0537229, 0.0944841, 0.257741", \
          "0.0999408, 0.115029, 0.258938");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.0550817, 0.098402, 0.260524", \
          "0.052376, 0.0935812, 0.258168", \
          "0.0982729, 0.113238, 0.258627");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0319367, 0.0495153, 0.121005", \
          "0.0317859, 0.0460006, 0.116262", \
          "0.0333978, 0.0510111, 0.11403");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0316924, 0.0492817, 0.121255", \
          "0.031787, 0.0459646, 0.11671", \
          "0.0335842, 0.0512218, 0.114365");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.0561522, 0.0989051, 0.260017", \
          "0.0537229, 0.0944841, 0.257741", \
          "0.0999408, 0.115029, 0.258938");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.0550817, 0.098402, 0.260524", \
          "0.052376, 0.0935812, 0.258168", \
          "0.0982729, 0.113238, 0.258627");
        }
      }
    }
  }
}
