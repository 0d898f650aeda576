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
  cell (mcml_buf_x4) {
    area : 67.1328;
    dont_use : true;
    cell_leakage_power : 188219;
    leakage_power () {
      value : 188219;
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
      capacitance : 0.0097158;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (AN) {
      direction : input;
      capacitance : 0.0097158;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    /* RFN: analog bias input (tail current bias), a static DC level: not a logic signal. */
    pin (RFN) {
      direction : input;
      capacitance : 0.0411296;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    /* RFP: analog bias input (load bias from the replica), a static DC level: not a logic signal. */
    pin (RFP) {
      direction : input;
      capacitance : 0.0411296;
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
          values ("0.0240749, 0.0280866, 0.046659", \
          "0.0249395, 0.0290793, 0.0440694", \
          "0.0254613, 0.0304705, 0.0493225");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0241609, 0.0282014, 0.046728", \
          "0.0250228, 0.0291471, 0.0440858", \
          "0.0256226, 0.0306217, 0.0493979");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.0360015, 0.0479524, 0.0932203", \
          "0.0405156, 0.0480834, 0.0892012", \
          "0.0973128, 0.0991765, 0.113177");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.0360421, 0.0479317, 0.0930044", \
          "0.0404237, 0.0480292, 0.0890263", \
          "0.0968068, 0.0987815, 0.113066");
        }
      }
      timing () {
        related_pin : "AN";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0240749, 0.0280866, 0.046659", \
          "0.0249395, 0.0290793, 0.0440694", \
          "0.0254613, 0.0304705, 0.0493225");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0241609, 0.0282014, 0.046728", \
          "0.0250228, 0.0291471, 0.0440858", \
          "0.0256226, 0.0306217, 0.0493979");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.0360015, 0.0479524, 0.0932203", \
          "0.0405156, 0.0480834, 0.0892012", \
          "0.0973128, 0.0991765, 0.113177");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.0360421, 0.0479317, 0.0930044", \
          "0.0404237, 0.0480292, 0.0890263", \
          "0.0968068, 0.0987815, 0.113066");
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
          values ("0.0240749, 0.0280866, 0.046659", \
          "0.0249395, 0.0290793, 0.0440694", \
          "0.0254613, 0.0304705, 0.0493225");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0241609, 0.0282014, 0.046728", \
          "0.0250228, 0.0291471, 0.0440858", \
          "0.0256226, 0.0306217, 0.0493979");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.0360015, 0.0479524, 0.0932203", \
          "0.0405156, 0.0480834, 0.0892012", \
          "0.0973128, 0.0991765, 0.113177");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.0360421, 0.0479317, 0.0930044", \
          "0.0404237, 0.0480292, 0.0890263", \
          "0.0968068, 0.0987815, 0.113066");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0240749, 0.0280866, 0.046659", \
          "0.0249395, 0.0290793, 0.0440694", \
          "0.0254613, 0.0304705, 0.0493225");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0241609, 0.0282014, 0.046728", \
          "0.0250228, 0.0291471, 0.0440858", \
          "0.0256226, 0.0306217, 0.0493979");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.0360015, 0.0479524, 0.0932203", \
          "0.0405156, 0.0480834, 0.0892012", \
          "0.0973128, 0.0991765, 0.113177");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.0360421, 0.0479317, 0.0930044", \
          "0.0404237, 0.0480292, 0.0890263", \
          "0.0968068, 0.0987815, 0.113066");
        }
      }
    }
  }
}
