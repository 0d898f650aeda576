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
  cell (mcml_and2_x4) {
    area : 168.739;
    dont_use : true;
    cell_leakage_power : 189663;
    leakage_power () {
      value : 189663;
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
      capacitance : 0.0197096;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (AN) {
      direction : input;
      capacitance : 0.0197096;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (B) {
      direction : input;
      capacitance : 0.020077;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (BN) {
      direction : input;
      capacitance : 0.020077;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    /* RFN: analog bias input (tail current bias), a static DC level: not a logic signal. */
    pin (RFN) {
      direction : input;
      capacitance : 0.0443398;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    /* RFP: analog bias input (load bias from the replica), a static DC level: not a logic signal. */
    pin (RFP) {
      direction : input;
      capacitance : 0.0443398;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (Z) {
      direction : output;
      function : "A & B";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_capacitance : 0.016;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0948615, 0.100471, 0.120427", \
          "0.0891504, 0.0938019, 0.114224", \
          "0.0942, 0.0986596, 0.115593");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.06363, 0.0684608, 0.0862427", \
          "0.0571951, 0.0618358, 0.0792534", \
          "0.0536362, 0.0584778, 0.0745372");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.130078, 0.136642, 0.16798", \
          "0.125888, 0.133564, 0.165671", \
          "0.130432, 0.137622, 0.164826");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.114782, 0.126177, 0.168066", \
          "0.106679, 0.116761, 0.161708", \
          "0.111991, 0.120191, 0.160184");
        }
      }
      timing () {
        related_pin : "AN";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0948615, 0.100471, 0.120427", \
          "0.0891504, 0.0938019, 0.114224", \
          "0.0942, 0.0986596, 0.115593");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.06363, 0.0684608, 0.0862427", \
          "0.0571951, 0.0618358, 0.0792534", \
          "0.0536362, 0.0584778, 0.0745372");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.130078, 0.136642, 0.16798", \
          "0.125888, 0.133564, 0.165671", \
          "0.130432, 0.137622, 0.164826");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.114782, 0.126177, 0.168066", \
          "0.106679, 0.116761, 0.161708", \
          "0.111991, 0.120191, 0.160184");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0465363, 0.0506576, 0.0658276", \
          "0.0431115, 0.0461505, 0.0587696", \
          "0.0476489, 0.0511381, 0.0635632");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0438456, 0.0479802, 0.0622441", \
          "0.0409262, 0.0441358, 0.0563449", \
          "0.0404044, 0.0439311, 0.0570289");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.0816201, 0.0913026, 0.133265", \
          "0.0624425, 0.0709623, 0.112693", \
          "0.097445, 0.101245, 0.118262");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.0984686, 0.110791, 0.15846", \
          "0.079322, 0.0914476, 0.138131", \
          "0.121835, 0.123092, 0.141832");
        }
      }
      timing () {
        related_pin : "BN";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0465363, 0.0506576, 0.0658276", \
          "0.0431115, 0.0461505, 0.0587696", \
          "0.0476489, 0.0511381, 0.0635632");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0438456, 0.0479802, 0.0622441", \
          "0.0409262, 0.0441358, 0.0563449", \
          "0.0404044, 0.0439311, 0.0570289");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.0816201, 0.0913026, 0.133265", \
          "0.0624425, 0.0709623, 0.112693", \
          "0.097445, 0.101245, 0.118262");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.0984686, 0.110791, 0.15846", \
          "0.079322, 0.0914476, 0.138131", \
          "0.121835, 0.123092, 0.141832");
        }
      }
    }
    pin (ZN) {
      direction : output;
      function : "!(A & B)";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_capacitance : 0.016;
      timing () {
        related_pin : "AN";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.06363, 0.0684608, 0.0862427", \
          "0.0571951, 0.0618358, 0.0792534", \
          "0.0536362, 0.0584778, 0.0745372");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0948615, 0.100471, 0.120427", \
          "0.0891504, 0.0938019, 0.114224", \
          "0.0942, 0.0986596, 0.115593");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.114782, 0.126177, 0.168066", \
          "0.106679, 0.116761, 0.161708", \
          "0.111991, 0.120191, 0.160184");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.130078, 0.136642, 0.16798", \
          "0.125888, 0.133564, 0.165671", \
          "0.130432, 0.137622, 0.164826");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.06363, 0.0684608, 0.0862427", \
          "0.0571951, 0.0618358, 0.0792534", \
          "0.0536362, 0.0584778, 0.0745372");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0948615, 0.100471, 0.120427", \
          "0.0891504, 0.0938019, 0.114224", \
          "0.0942, 0.0986596, 0.115593");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.114782, 0.126177, 0.168066", \
          "0.106679, 0.116761, 0.161708", \
          "0.111991, 0.120191, 0.160184");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.130078, 0.136642, 0.16798", \
          "0.125888, 0.133564, 0.165671", \
          "0.130432, 0.137622, 0.164826");
        }
      }
      timing () {
        related_pin : "BN";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0438456, 0.0479802, 0.0622441", \
          "0.0409262, 0.0441358, 0.0563449", \
          "0.0404044, 0.0439311, 0.0570289");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0465363, 0.0506576, 0.0658276", \
          "0.0431115, 0.0461505, 0.0587696", \
          "0.0476489, 0.0511381, 0.0635632");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.0984686, 0.110791, 0.15846", \
          "0.079322, 0.0914476, 0.138131", \
          "0.121835, 0.123092, 0.141832");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.0816201, 0.0913026, 0.133265", \
          "0.0624425, 0.0709623, 0.112693", \
          "0.097445, 0.101245, 0.118262");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0438456, 0.0479802, 0.0622441", \
          "0.0409262, 0.0441358, 0.0563449", \
          "0.0404044, 0.0439311, 0.0570289");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0465363, 0.0506576, 0.0658276", \
          "0.0431115, 0.0461505, 0.0587696", \
          "0.0476489, 0.0511381, 0.0635632");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.0984686, 0.110791, 0.15846", \
          "0.079322, 0.0914476, 0.138131", \
          "0.121835, 0.123092, 0.141832");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.0816201, 0.0913026, 0.133265", \
          "0.0624425, 0.0709623, 0.112693", \
          "0.097445, 0.101245, 0.118262");
        }
      }
    }
  }
}
