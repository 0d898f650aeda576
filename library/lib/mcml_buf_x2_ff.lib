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
  cell (mcml_buf_x2) {
    area : 39.9168;
    dont_use : true;
    cell_leakage_power : 109348;
    leakage_power () {
      value : 109348;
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
      capacitance : 0.00519585;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (AN) {
      direction : input;
      capacitance : 0.00519585;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    /* RFN: analog bias input (tail current bias), a static DC level: not a logic signal. */
    pin (RFN) {
      direction : input;
      capacitance : 0.0219053;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    /* RFP: analog bias input (load bias from the replica), a static DC level: not a logic signal. */
    pin (RFP) {
      direction : input;
      capacitance : 0.0219053;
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
          values ("0.025216, 0.0337836, 0.0696128", \
          "0.0258961, 0.0334644, 0.0652775", \
          "0.0266692, 0.0360824, 0.0694709");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0255264, 0.0341489, 0.0699091", \
          "0.0260996, 0.0336353, 0.0654241", \
          "0.0269212, 0.0363035, 0.0695621");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.0403568, 0.0634953, 0.148327", \
          "0.0420721, 0.0604734, 0.143468", \
          "0.0964242, 0.101171, 0.153044");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.0405968, 0.063455, 0.147654", \
          "0.0421624, 0.0605155, 0.142876", \
          "0.0958998, 0.100882, 0.152663");
        }
      }
      timing () {
        related_pin : "AN";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.025216, 0.0337836, 0.0696128", \
          "0.0258961, 0.0334644, 0.0652775", \
          "0.0266692, 0.0360824, 0.0694709");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0255264, 0.0341489, 0.0699091", \
          "0.0260996, 0.0336353, 0.0654241", \
          "0.0269212, 0.0363035, 0.0695621");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.0403568, 0.0634953, 0.148327", \
          "0.0420721, 0.0604734, 0.143468", \
          "0.0964242, 0.101171, 0.153044");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.0405968, 0.063455, 0.147654", \
          "0.0421624, 0.0605155, 0.142876", \
          "0.0958998, 0.100882, 0.152663");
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
          values ("0.0255264, 0.0341489, 0.0699091", \
          "0.0260996, 0.0336353, 0.0654241", \
          "0.0269212, 0.0363035, 0.0695621");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.025216, 0.0337836, 0.0696128", \
          "0.0258961, 0.0334644, 0.0652775", \
          "0.0266692, 0.0360824, 0.0694709");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.0405968, 0.063455, 0.147654", \
          "0.0421624, 0.0605155, 0.142876", \
          "0.0958998, 0.100882, 0.152663");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.0403568, 0.0634953, 0.148327", \
          "0.0420721, 0.0604734, 0.143468", \
          "0.0964242, 0.101171, 0.153044");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0255264, 0.0341489, 0.0699091", \
          "0.0260996, 0.0336353, 0.0654241", \
          "0.0269212, 0.0363035, 0.0695621");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.025216, 0.0337836, 0.0696128", \
          "0.0258961, 0.0334644, 0.0652775", \
          "0.0266692, 0.0360824, 0.0694709");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.0405968, 0.063455, 0.147654", \
          "0.0421624, 0.0605155, 0.142876", \
          "0.0958998, 0.100882, 0.152663");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.0403568, 0.0634953, 0.148327", \
          "0.0420721, 0.0604734, 0.143468", \
          "0.0964242, 0.101171, 0.153044");
        }
      }
    }
  }
}
