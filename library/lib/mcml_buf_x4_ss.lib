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
    area : 67.1328;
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
      capacitance : 0.00978174;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (AN) {
      direction : input;
      capacitance : 0.00978174;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    /* RFN: analog bias input (tail current bias), a static DC level: not a logic signal. */
    pin (RFN) {
      direction : input;
      capacitance : 0.040286;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    /* RFP: analog bias input (load bias from the replica), a static DC level: not a logic signal. */
    pin (RFP) {
      direction : input;
      capacitance : 0.040286;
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
          values ("0.025635, 0.0302723, 0.049386", \
          "0.0270703, 0.0313954, 0.0468999", \
          "0.0277382, 0.0330393, 0.0528502");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0257276, 0.0303919, 0.0494938", \
          "0.0271669, 0.0314714, 0.0469382", \
          "0.0278903, 0.033188, 0.0529366");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.0381294, 0.0501511, 0.0955246", \
          "0.0426632, 0.0508133, 0.092223", \
          "0.101637, 0.103772, 0.118471");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.038209, 0.0501998, 0.0954337", \
          "0.0425701, 0.0507676, 0.0921194", \
          "0.101203, 0.103452, 0.11838");
        }
      }
      timing () {
        related_pin : "AN";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.025635, 0.0302723, 0.049386", \
          "0.0270703, 0.0313954, 0.0468999", \
          "0.0277382, 0.0330393, 0.0528502");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0257276, 0.0303919, 0.0494938", \
          "0.0271669, 0.0314714, 0.0469382", \
          "0.0278903, 0.033188, 0.0529366");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.0381294, 0.0501511, 0.0955246", \
          "0.0426632, 0.0508133, 0.092223", \
          "0.101637, 0.103772, 0.118471");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.038209, 0.0501998, 0.0954337", \
          "0.0425701, 0.0507676, 0.0921194", \
          "0.101203, 0.103452, 0.11838");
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
          values ("0.025635, 0.0302723, 0.049386", \
          "0.0270703, 0.0313954, 0.0468999", \
          "0.0277382, 0.0330393, 0.0528502");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0257276, 0.0303919, 0.0494938", \
          "0.0271669, 0.0314714, 0.0469382", \
          "0.0278903, 0.033188, 0.0529366");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.0381294, 0.0501511, 0.0955246", \
          "0.0426632, 0.0508133, 0.092223", \
          "0.101637, 0.103772, 0.118471");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.038209, 0.0501998, 0.0954337", \
          "0.0425701, 0.0507676, 0.0921194", \
          "0.101203, 0.103452, 0.11838");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.025635, 0.0302723, 0.049386", \
          "0.0270703, 0.0313954, 0.0468999", \
          "0.0277382, 0.0330393, 0.0528502");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0257276, 0.0303919, 0.0494938", \
          "0.0271669, 0.0314714, 0.0469382", \
          "0.0278903, 0.033188, 0.0529366");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.0381294, 0.0501511, 0.0955246", \
          "0.0426632, 0.0508133, 0.092223", \
          "0.101637, 0.103772, 0.118471");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.038209, 0.0501998, 0.0954337", \
          "0.0425701, 0.0507676, 0.0921194", \
          "0.101203, 0.103452, 0.11838");
        }
      }
    }
  }
}
