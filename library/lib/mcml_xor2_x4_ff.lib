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
  cell (mcml_xor2_x4) {
    area : 235.872;
    dont_use : true;
    cell_leakage_power : 218492;
    leakage_power () {
      value : 218492;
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
      capacitance : 0.0205488;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (AN) {
      direction : input;
      capacitance : 0.0205488;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (B) {
      direction : input;
      capacitance : 0.0370399;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (BN) {
      direction : input;
      capacitance : 0.0370399;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    /* RFN: analog bias input (tail current bias), a static DC level: not a logic signal. */
    pin (RFN) {
      direction : input;
      capacitance : 0.049176;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    /* RFP: analog bias input (load bias from the replica), a static DC level: not a logic signal. */
    pin (RFP) {
      direction : input;
      capacitance : 0.049176;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (Z) {
      direction : output;
      function : "A ^ B";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_capacitance : 0.016;
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.132612, 0.137059, 0.155671", \
          "0.127953, 0.132768, 0.150777", \
          "0.123235, 0.127671, 0.145303");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.120708, 0.124941, 0.139223", \
          "0.116444, 0.120102, 0.135464", \
          "0.114053, 0.117786, 0.132378");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.187877, 0.195251, 0.228943", \
          "0.187228, 0.195387, 0.228023", \
          "0.188704, 0.195998, 0.227678");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.189622, 0.198818, 0.235332", \
          "0.188797, 0.197333, 0.234721", \
          "0.19408, 0.203401, 0.241275");
        }
      }
      timing () {
        related_pin : "AN";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.132612, 0.137059, 0.155671", \
          "0.127953, 0.132768, 0.150777", \
          "0.123235, 0.127671, 0.145303");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.120708, 0.124941, 0.139223", \
          "0.116444, 0.120102, 0.135464", \
          "0.114053, 0.117786, 0.132378");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.187877, 0.195251, 0.228943", \
          "0.187228, 0.195387, 0.228023", \
          "0.188704, 0.195998, 0.227678");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.189622, 0.198818, 0.235332", \
          "0.188797, 0.197333, 0.234721", \
          "0.19408, 0.203401, 0.241275");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.040282, 0.0427549, 0.0535269", \
          "0.0369616, 0.0389585, 0.0472244", \
          "0.0408344, 0.0433537, 0.0526061");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0418259, 0.0450236, 0.0568714", \
          "0.0385257, 0.0407352, 0.0502397", \
          "0.043731, 0.0465807, 0.0569574");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.11276, 0.123669, 0.166197", \
          "0.0897255, 0.100599, 0.143096", \
          "0.123111, 0.12658, 0.147842");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.112027, 0.123047, 0.165661", \
          "0.0901104, 0.100901, 0.143005", \
          "0.124264, 0.127597, 0.14891");
        }
      }
      timing () {
        related_pin : "BN";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.040282, 0.0427549, 0.0535269", \
          "0.0369616, 0.0389585, 0.0472244", \
          "0.0408344, 0.0433537, 0.0526061");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0418259, 0.0450236, 0.0568714", \
          "0.0385257, 0.0407352, 0.0502397", \
          "0.043731, 0.0465807, 0.0569574");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.11276, 0.123669, 0.166197", \
          "0.0897255, 0.100599, 0.143096", \
          "0.123111, 0.12658, 0.147842");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.112027, 0.123047, 0.165661", \
          "0.0901104, 0.100901, 0.143005", \
          "0.124264, 0.127597, 0.14891");
        }
      }
    }
    pin (ZN) {
      direction : output;
      function : "!(A ^ B)";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_capacitance : 0.016;
      timing () {
        related_pin : "AN";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.120708, 0.124941, 0.139223", \
          "0.116444, 0.120102, 0.135464", \
          "0.114053, 0.117786, 0.132378");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.132612, 0.137059, 0.155671", \
          "0.127953, 0.132768, 0.150777", \
          "0.123235, 0.127671, 0.145303");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.189622, 0.198818, 0.235332", \
          "0.188797, 0.197333, 0.234721", \
          "0.19408, 0.203401, 0.241275");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.187877, 0.195251, 0.228943", \
          "0.187228, 0.195387, 0.228023", \
          "0.188704, 0.195998, 0.227678");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.120708, 0.124941, 0.139223", \
          "0.116444, 0.120102, 0.135464", \
          "0.114053, 0.117786, 0.132378");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.132612, 0.137059, 0.155671", \
          "0.127953, 0.132768, 0.150777", \
          "0.123235, 0.127671, 0.145303");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.189622, 0.198818, 0.235332", \
          "0.188797, 0.197333, 0.234721", \
          "0.19408, 0.203401, 0.241275");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.187877, 0.195251, 0.228943", \
          "0.187228, 0.195387, 0.228023", \
          "0.188704, 0.195998, 0.227678");
        }
      }
      timing () {
        related_pin : "BN";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0418259, 0.0450236, 0.0568714", \
          "0.0385257, 0.0407352, 0.0502397", \
          "0.043731, 0.0465807, 0.0569574");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.040282, 0.0427549, 0.0535269", \
          "0.0369616, 0.0389585, 0.0472244", \
          "0.0408344, 0.0433537, 0.0526061");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.112027, 0.123047, 0.165661", \
          "0.0901104, 0.100901, 0.143005", \
          "0.124264, 0.127597, 0.14891");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.11276, 0.123669, 0.166197", \
          "0.0897255, 0.100599, 0.143096", \
          "0.123111, 0.12658, 0.147842");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0418259, 0.0450236, 0.0568714", \
          "0.0385257, 0.0407352, 0.0502397", \
          "0.043731, 0.0465807, 0.0569574");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.040282, 0.0427549, 0.0535269", \
          "0.0369616, 0.0389585, 0.0472244", \
          "0.0408344, 0.0433537, 0.0526061");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.112027, 0.123047, 0.165661", \
          "0.0901104, 0.100901, 0.143005", \
          "0.124264, 0.127597, 0.14891");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.11276, 0.123669, 0.166197", \
          "0.0897255, 0.100599, 0.143096", \
          "0.123111, 0.12658, 0.147842");
        }
      }
    }
  }
}
