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
    area : 23.5872;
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
      capacitance : 0.00292038;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (AN) {
      direction : input;
      capacitance : 0.00292038;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    /* RFN: analog bias input (tail current bias), a static DC level: not a logic signal. */
    pin (RFN) {
      direction : input;
      capacitance : 0.0111118;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    /* RFP: analog bias input (load bias from the replica), a static DC level: not a logic signal. */
    pin (RFP) {
      direction : input;
      capacitance : 0.0111118;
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
          values ("0.0320839, 0.049692, 0.121631", \
          "0.0320716, 0.0462919, 0.117076", \
          "0.0339078, 0.0515089, 0.114713");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0324549, 0.0500771, 0.121567", \
          "0.0322303, 0.0464676, 0.116854", \
          "0.0340178, 0.051566, 0.114561");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.057022, 0.10022, 0.262105", \
          "0.0539811, 0.0953883, 0.259748", \
          "0.0993111, 0.114819, 0.260376");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.0573238, 0.100055, 0.261062", \
          "0.0544522, 0.095486, 0.258774", \
          "0.0996365, 0.115373, 0.259813");
        }
      }
      timing () {
        related_pin : "AN";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0320839, 0.049692, 0.121631", \
          "0.0320716, 0.0462919, 0.117076", \
          "0.0339078, 0.0515089, 0.114713");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0324549, 0.0500771, 0.121567", \
          "0.0322303, 0.0464676, 0.116854", \
          "0.0340178, 0.051566, 0.114561");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.057022, 0.10022, 0.262105", \
          "0.0539811, 0.0953883, 0.259748", \
          "0.0993111, 0.114819, 0.260376");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.0573238, 0.100055, 0.261062", \
          "0.0544522, 0.095486, 0.258774", \
          "0.0996365, 0.115373, 0.259813");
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
          values ("0.0320839, 0.049692, 0.121631", \
          "0.0320716, 0.0462919, 0.117076", \
          "0.0339078, 0.0515089, 0.114713");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0324549, 0.0500771, 0.121567", \
          "0.0322303, 0.0464676, 0.116854", \
          "0.0340178, 0.051566, 0.114561");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.057022, 0.10022, 0.262105", \
          "0.0539811, 0.0953883, 0.259748", \
          "0.0993111, 0.114819, 0.260376");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.0573238, 0.100055, 0.261062", \
          "0.0544522, 0.095486, 0.258774", \
          "0.0996365, 0.115373, 0.259813");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0320839, 0.049692, 0.121631", \
          "0.0320716, 0.0462919, 0.117076", \
          "0.0339078, 0.0515089, 0.114713");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0324549, 0.0500771, 0.121567", \
          "0.0322303, 0.0464676, 0.116854", \
          "0.0340178, 0.051566, 0.114561");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.057022, 0.10022, 0.262105", \
          "0.0539811, 0.0953883, 0.259748", \
          "0.0993111, 0.114819, 0.260376");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.0573238, 0.100055, 0.261062", \
          "0.0544522, 0.095486, 0.258774", \
          "0.0996365, 0.115373, 0.259813");
        }
      }
    }
  }
}
