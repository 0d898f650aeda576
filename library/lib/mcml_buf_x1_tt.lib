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
    area : 23.5872;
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
      capacitance : 0.00287551;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (AN) {
      direction : input;
      capacitance : 0.00287551;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    /* RFN: analog bias input (tail current bias), a static DC level: not a logic signal. */
    pin (RFN) {
      direction : input;
      capacitance : 0.010588;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    /* RFP: analog bias input (load bias from the replica), a static DC level: not a logic signal. */
    pin (RFP) {
      direction : input;
      capacitance : 0.010588;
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
          values ("0.0339306, 0.0524403, 0.127877", \
          "0.0338748, 0.0488335, 0.123359", \
          "0.0362738, 0.0545892, 0.120787");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0343136, 0.0528476, 0.127912", \
          "0.0340247, 0.0490747, 0.123219", \
          "0.0363758, 0.0546518, 0.120685");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.0595377, 0.103475, 0.26944", \
          "0.0564202, 0.0987921, 0.267267", \
          "0.101333, 0.11867, 0.268027");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.0598609, 0.103433, 0.268662", \
          "0.0570253, 0.0989819, 0.266556", \
          "0.101732, 0.11925, 0.267704");
        }
      }
      timing () {
        related_pin : "AN";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0339306, 0.0524403, 0.127877", \
          "0.0338748, 0.0488335, 0.123359", \
          "0.0362738, 0.0545892, 0.120787");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0343136, 0.0528476, 0.127912", \
          "0.0340247, 0.0490747, 0.123219", \
          "0.0363758, 0.0546518, 0.120685");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.0595377, 0.103475, 0.26944", \
          "0.0564202, 0.0987921, 0.267267", \
          "0.101333, 0.11867, 0.268027");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.0598609, 0.103433, 0.268662", \
          "0.0570253, 0.0989819, 0.266556", \
          "0.101732, 0.11925, 0.267704");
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
          values ("0.0339306, 0.0524403, 0.127877", \
          "0.0338748, 0.0488335, 0.123359", \
          "0.0362738, 0.0545892, 0.120787");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0343136, 0.0528476, 0.127912", \
          "0.0340247, 0.0490747, 0.123219", \
          "0.0363758, 0.0546518, 0.120685");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.0595377, 0.103475, 0.26944", \
          "0.0564202, 0.0987921, 0.267267", \
          "0.101333, 0.11867, 0.268027");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.0598609, 0.103433, 0.268662", \
          "0.0570253, 0.0989819, 0.266556", \
          "0.101732, 0.11925, 0.267704");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0339306, 0.0524403, 0.127877", \
          "0.0338748, 0.0488335, 0.123359", \
          "0.0362738, 0.0545892, 0.120787");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0343136, 0.0528476, 0.127912", \
          "0.0340247, 0.0490747, 0.123219", \
          "0.0363758, 0.0546518, 0.120685");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.0595377, 0.103475, 0.26944", \
          "0.0564202, 0.0987921, 0.267267", \
          "0.101333, 0.11867, 0.268027");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.0598609, 0.103433, 0.268662", \
          "0.0570253, 0.0989819, 0.266556", \
          "0.101732, 0.11925, 0.267704");
        }
      }
    }
  }
}
