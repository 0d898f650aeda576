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
  cell (mcml_buf_x4) {
    area : 68.9472;
    dont_use : true;
    cell_leakage_power : 218695;
    leakage_power () {
      value : 218695;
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
      capacitance : 0.00988762;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (AN) {
      direction : input;
      capacitance : 0.00988762;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    /* RFN: analog bias input (tail current bias), a static DC level: not a logic signal. */
    pin (RFN) {
      direction : input;
      capacitance : 0.0432984;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    /* RFP: analog bias input (load bias from the replica), a static DC level: not a logic signal. */
    pin (RFP) {
      direction : input;
      capacitance : 0.0432984;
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
          values ("0.0226933, 0.0265128, 0.0442583", \
          "0.0233766, 0.0272792, 0.0415848", \
          "0.0235091, 0.0283497, 0.0464959");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.022799, 0.0266086, 0.0443344", \
          "0.023458, 0.0273497, 0.0415965", \
          "0.0236767, 0.0285003, 0.0465603");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.0335518, 0.0452641, 0.0900803", \
          "0.0390992, 0.0458592, 0.0859471", \
          "0.0958148, 0.0972692, 0.110004");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.0336245, 0.0452848, 0.0898371", \
          "0.0390685, 0.0458589, 0.0857507", \
          "0.0953346, 0.0969424, 0.109921");
        }
      }
      timing () {
        related_pin : "AN";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0226933, 0.0265128, 0.0442583", \
          "0.0233766, 0.0272792, 0.0415848", \
          "0.0235091, 0.0283497, 0.0464959");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.022799, 0.0266086, 0.0443344", \
          "0.023458, 0.0273497, 0.0415965", \
          "0.0236767, 0.0285003, 0.0465603");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.0335518, 0.0452641, 0.0900803", \
          "0.0390992, 0.0458592, 0.0859471", \
          "0.0958148, 0.0972692, 0.110004");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.0336245, 0.0452848, 0.0898371", \
          "0.0390685, 0.0458589, 0.0857507", \
          "0.0953346, 0.0969424, 0.109921");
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
          values ("0.022799, 0.0266086, 0.0443344", \
          "0.023458, 0.0273497, 0.0415965", \
          "0.0236767, 0.0285003, 0.0465603");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0226933, 0.0265128, 0.0442583", \
          "0.0233766, 0.0272792, 0.0415848", \
          "0.0235091, 0.0283497, 0.0464959");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.0336245, 0.0452848, 0.0898371", \
          "0.0390685, 0.0458589, 0.0857507", \
          "0.0953346, 0.0969424, 0.109921");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.0335518, 0.0452641, 0.0900803", \
          "0.0390992, 0.0458592, 0.0859471", \
          "0.0958148, 0.0972692, 0.110004");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.022799, 0.0266086, 0.0443344", \
          "0.023458, 0.0273497, 0.0415965", \
          "0.0236767, 0.0285003, 0.0465603");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0226933, 0.0265128, 0.0442583", \
          "0.0233766, 0.0272792, 0.0415848", \
          "0.0235091, 0.0283497, 0.0464959");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.0336245, 0.0452848, 0.0898371", \
          "0.0390685, 0.0458589, 0.0857507", \
          "0.0953346, 0.0969424, 0.109921");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.0335518, 0.0452641, 0.0900803", \
          "0.0390992, 0.0458592, 0.0859471", \
          "0.0958148, 0.0972692, 0.110004");
        }
      }
    }
  }
}
