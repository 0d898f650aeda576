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
  cell (mcml_buf_x4) {
    area : 68.9472;
    dont_use : true;
    cell_leakage_power : 160204;
    leakage_power () {
      value : 160204;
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
      capacitance : 0.00976454;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (AN) {
      direction : input;
      capacitance : 0.00976454;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    /* RFN: analog bias input (tail current bias), a static DC level: not a logic signal. */
    pin (RFN) {
      direction : input;
      capacitance : 0.0403669;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    /* RFP: analog bias input (load bias from the replica), a static DC level: not a logic signal. */
    pin (RFP) {
      direction : input;
      capacitance : 0.0403669;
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
          values ("0.0254056, 0.0299788, 0.04908", \
          "0.0268267, 0.0311629, 0.0466629", \
          "0.0274759, 0.0327771, 0.0526035");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.025526, 0.0301377, 0.0492302", \
          "0.0269327, 0.0312508, 0.0467197", \
          "0.0276214, 0.032919, 0.0526844");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.0375379, 0.04952, 0.0949839", \
          "0.042156, 0.0502265, 0.0915969", \
          "0.101513, 0.103583, 0.118066");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.0377162, 0.0496674, 0.0949459", \
          "0.0421642, 0.0502884, 0.0915737", \
          "0.101181, 0.103363, 0.118089");
        }
      }
      timing () {
        related_pin : "AN";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0254056, 0.0299788, 0.04908", \
          "0.0268267, 0.0311629, 0.0466629", \
          "0.0274759, 0.0327771, 0.0526035");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.025526, 0.0301377, 0.0492302", \
          "0.0269327, 0.0312508, 0.0467197", \
          "0.0276214, 0.032919, 0.0526844");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.0375379, 0.04952, 0.0949839", \
          "0.042156, 0.0502265, 0.0915969", \
          "0.101513, 0.103583, 0.118066");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.0377162, 0.0496674, 0.0949459", \
          "0.0421642, 0.0502884, 0.0915737", \
          "0.101181, 0.103363, 0.118089");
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
          values ("0.025526, 0.0301377, 0.0492302", \
          "0.0269327, 0.0312508, 0.0467197", \
          "0.0276214, 0.032919, 0.0526844");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0254056, 0.0299788, 0.04908", \
          "0.0268267, 0.0311629, 0.0466629", \
          "0.0274759, 0.0327771, 0.0526035");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.0377162, 0.0496674, 0.0949459", \
          "0.0421642, 0.0502884, 0.0915737", \
          "0.101181, 0.103363, 0.118089");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.0375379, 0.04952, 0.0949839", \
          "0.042156, 0.0502265, 0.0915969", \
          "0.101513, 0.103583, 0.118066");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.025526, 0.0301377, 0.0492302", \
          "0.0269327, 0.0312508, 0.0467197", \
          "0.0276214, 0.032919, 0.0526844");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0254056, 0.0299788, 0.04908", \
          "0.0268267, 0.0311629, 0.0466629", \
          "0.0274759, 0.0327771, 0.0526035");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.0377162, 0.0496674, 0.0949459", \
          "0.0421642, 0.0502884, 0.0915737", \
          "0.101181, 0.103363, 0.118089");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.0375379, 0.04952, 0.0949839", \
          "0.042156, 0.0502265, 0.0915969", \
          "0.101513, 0.103583, 0.118066");
        }
      }
    }
  }
}
