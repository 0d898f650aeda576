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
    area : 68.9472;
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
      capacitance : 0.00969909;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (AN) {
      direction : input;
      capacitance : 0.00969909;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    /* RFN: analog bias input (tail current bias), a static DC level: not a logic signal. */
    pin (RFN) {
      direction : input;
      capacitance : 0.0412162;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    /* RFP: analog bias input (load bias from the replica), a static DC level: not a logic signal. */
    pin (RFP) {
      direction : input;
      capacitance : 0.0412162;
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
          values ("0.0238435, 0.0277788, 0.0463957", \
          "0.0247224, 0.0288563, 0.0438285", \
          "0.0252154, 0.030231, 0.0490967");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0239572, 0.0279341, 0.046498", \
          "0.0248105, 0.0289325, 0.0438609", \
          "0.0253689, 0.0303734, 0.0491641");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.0352804, 0.0472184, 0.0926328", \
          "0.040258, 0.047686, 0.0886368", \
          "0.0971826, 0.0989684, 0.112848");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.0354435, 0.0473116, 0.0924732", \
          "0.0402451, 0.0477154, 0.0885374", \
          "0.0967864, 0.0986818, 0.112849");
        }
      }
      timing () {
        related_pin : "AN";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0238435, 0.0277788, 0.0463957", \
          "0.0247224, 0.0288563, 0.0438285", \
          "0.0252154, 0.030231, 0.0490967");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0239572, 0.0279341, 0.046498", \
          "0.0248105, 0.0289325, 0.0438609", \
          "0.0253689, 0.0303734, 0.0491641");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.0352804, 0.0472184, 0.0926328", \
          "0.040258, 0.047686, 0.0886368", \
          "0.0971826, 0.0989684, 0.112848");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.0354435, 0.0473116, 0.0924732", \
          "0.0402451, 0.0477154, 0.0885374", \
          "0.0967864, 0.0986818, 0.112849");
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
          values ("0.0239572, 0.0279341, 0.046498", \
          "0.0248105, 0.0289325, 0.0438609", \
          "0.0253689, 0.0303734, 0.0491641");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0238435, 0.0277788, 0.0463957", \
          "0.0247224, 0.0288563, 0.0438285", \
          "0.0252154, 0.030231, 0.0490967");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.0354435, 0.0473116, 0.0924732", \
          "0.0402451, 0.0477154, 0.0885374", \
          "0.0967864, 0.0986818, 0.112849");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.0352804, 0.0472184, 0.0926328", \
          "0.040258, 0.047686, 0.0886368", \
          "0.0971826, 0.0989684, 0.112848");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0239572, 0.0279341, 0.046498", \
          "0.0248105, 0.0289325, 0.0438609", \
          "0.0253689, 0.0303734, 0.0491641");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0238435, 0.0277788, 0.0463957", \
          "0.0247224, 0.0288563, 0.0438285", \
          "0.0252154, 0.030231, 0.0490967");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.0354435, 0.0473116, 0.0924732", \
          "0.0402451, 0.0477154, 0.0885374", \
          "0.0967864, 0.0986818, 0.112849");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.0352804, 0.0472184, 0.0926328", \
          "0.040258, 0.047686, 0.0886368", \
          "0.0971826, 0.0989684, 0.112848");
        }
      }
    }
  }
}
