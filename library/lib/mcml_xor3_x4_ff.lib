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
  cell (mcml_xor3_x4) {
    area : 469.93;
    dont_use : true;
    cell_leakage_power : 436985;
    leakage_power () {
      value : 436985;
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
      capacitance : 0.020643;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (AN) {
      direction : input;
      capacitance : 0.020643;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (B) {
      direction : input;
      capacitance : 0.0362021;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (BN) {
      direction : input;
      capacitance : 0.0362021;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (C) {
      direction : input;
      capacitance : 0.0368798;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (CN) {
      direction : input;
      capacitance : 0.0368798;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    /* RFN: analog bias input (tail current bias), a static DC level: not a logic signal. */
    pin (RFN) {
      direction : input;
      capacitance : 0.0994285;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    /* RFP: analog bias input (load bias from the replica), a static DC level: not a logic signal. */
    pin (RFP) {
      direction : input;
      capacitance : 0.0994285;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (Z) {
      direction : output;
      function : "A ^ B ^ C";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_capacitance : 0.016;
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.318163, 0.322806, 0.342434", \
          "0.313689, 0.318581, 0.337879", \
          "0.307464, 0.312053, 0.331683");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.30338, 0.308279, 0.325693", \
          "0.298905, 0.303344, 0.321564", \
          "0.29295, 0.297856, 0.315641");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.273122, 0.281126, 0.314249", \
          "0.272588, 0.280498, 0.31452", \
          "0.273696, 0.281872, 0.312064");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.27682, 0.284701, 0.318307", \
          "0.276088, 0.284284, 0.318379", \
          "0.277785, 0.2858, nan");
        }
      }
      timing () {
        related_pin : "AN";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.318163, 0.322806, 0.342434", \
          "0.313689, 0.318581, 0.337879", \
          "0.307464, 0.312053, 0.331683");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.30338, 0.308279, 0.325693", \
          "0.298905, 0.303344, 0.321564", \
          "0.29295, 0.297856, 0.315641");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.273122, 0.281126, 0.314249", \
          "0.272588, 0.280498, 0.31452", \
          "0.273696, 0.281872, 0.312064");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.27682, 0.284701, 0.318307", \
          "0.276088, 0.284284, 0.318379", \
          "0.277785, 0.2858, nan");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.217587, 0.221911, 0.239149", \
          "0.205626, 0.210412, 0.226956", \
          "0.196321, 0.200672, 0.216708");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.218509, 0.222835, 0.240239", \
          "0.206735, 0.211521, 0.228088", \
          "0.197824, 0.202172, 0.218506");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.250876, 0.259213, 0.294512", \
          "0.240043, 0.248428, 0.284671", \
          "0.224747, 0.233685, 0.270405");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.255258, 0.263459, 0.299137", \
          "0.244482, 0.252794, 0.28916", \
          "0.230033, 0.238494, 0.275507");
        }
      }
      timing () {
        related_pin : "BN";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.217587, 0.221911, 0.239149", \
          "0.205626, 0.210412, 0.226956", \
          "0.196321, 0.200672, 0.216708");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.218509, 0.222835, 0.240239", \
          "0.206735, 0.211521, 0.228088", \
          "0.197824, 0.202172, 0.218506");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.250876, 0.259213, 0.294512", \
          "0.240043, 0.248428, 0.284671", \
          "0.224747, 0.233685, 0.270405");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.255258, 0.263459, 0.299137", \
          "0.244482, 0.252794, 0.28916", \
          "0.230033, 0.238494, 0.275507");
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0432892, 0.0468313, 0.0596293", \
          "0.0393468, 0.0418566, 0.05233", \
          "0.0447062, 0.047666, 0.0585594");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0428555, 0.0464372, 0.0592906", \
          "0.0390746, 0.0415593, 0.0520964", \
          "0.0440796, 0.0470644, 0.0580779");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.119032, 0.129826, 0.173127", \
          "0.101329, 0.113211, 0.159943", \
          "0.149461, 0.156453, 0.152812");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.115537, 0.12618, 0.169065", \
          "0.0949329, 0.106068, 0.149131", \
          "0.126044, 0.129621, 0.154075");
        }
      }
      timing () {
        related_pin : "CN";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0432892, 0.0468313, 0.0596293", \
          "0.0393468, 0.0418566, 0.05233", \
          "0.0447062, 0.047666, 0.0585594");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0428555, 0.0464372, 0.0592906", \
          "0.0390746, 0.0415593, 0.0520964", \
          "0.0440796, 0.0470644, 0.0580779");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.119032, 0.129826, 0.173127", \
          "0.101329, 0.113211, 0.159943", \
          "0.149461, 0.156453, 0.152812");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.115537, 0.12618, 0.169065", \
          "0.0949329, 0.106068, 0.149131", \
          "0.126044, 0.129621, 0.154075");
        }
      }
    }
    pin (ZN) {
      direction : output;
      function : "!(A ^ B ^ C)";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_capacitance : 0.016;
      timing () {
        related_pin : "AN";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.30338, 0.308279, 0.325693", \
          "0.298905, 0.303344, 0.321564", \
          "0.29295, 0.297856, 0.315641");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.318163, 0.322806, 0.342434", \
          "0.313689, 0.318581, 0.337879", \
          "0.307464, 0.312053, 0.331683");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.27682, 0.284701, 0.318307", \
          "0.276088, 0.284284, 0.318379", \
          "0.277785, 0.2858, nan");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.273122, 0.281126, 0.314249", \
          "0.272588, 0.280498, 0.31452", \
          "0.273696, 0.281872, 0.312064");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.30338, 0.308279, 0.325693", \
          "0.298905, 0.303344, 0.321564", \
          "0.29295, 0.297856, 0.315641");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.318163, 0.322806, 0.342434", \
          "0.313689, 0.318581, 0.337879", \
          "0.307464, 0.312053, 0.331683");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.27682, 0.284701, 0.318307", \
          "0.276088, 0.284284, 0.318379", \
          "0.277785, 0.2858, nan");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.273122, 0.281126, 0.314249", \
          "0.272588, 0.280498, 0.31452", \
          "0.273696, 0.281872, 0.312064");
        }
      }
      timing () {
        related_pin : "BN";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.218509, 0.222835, 0.240239", \
          "0.206735, 0.211521, 0.228088", \
          "0.197824, 0.202172, 0.218506");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.217587, 0.221911, 0.239149", \
          "0.205626, 0.210412, 0.226956", \
          "0.196321, 0.200672, 0.216708");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.255258, 0.263459, 0.299137", \
          "0.244482, 0.252794, 0.28916", \
          "0.230033, 0.238494, 0.275507");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.250876, 0.259213, 0.294512", \
          "0.240043, 0.248428, 0.284671", \
          "0.224747, 0.233685, 0.270405");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.218509, 0.222835, 0.240239", \
          "0.206735, 0.211521, 0.228088", \
          "0.197824, 0.202172, 0.218506");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.217587, 0.221911, 0.239149", \
          "0.205626, 0.210412, 0.226956", \
          "0.196321, 0.200672, 0.216708");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.255258, 0.263459, 0.299137", \
          "0.244482, 0.252794, 0.28916", \
          "0.230033, 0.238494, 0.275507");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.250876, 0.259213, 0.294512", \
          "0.240043, 0.248428, 0.284671", \
          "0.224747, 0.233685, 0.270405");
        }
      }
      timing () {
        related_pin : "CN";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0428555, 0.0464372, 0.0592906", \
          "0.0390746, 0.0415593, 0.0520964", \
          "0.0440796, 0.0470644, 0.0580779");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0432892, 0.0468313, 0.0596293", \
          "0.0393468, 0.0418566, 0.05233", \
          "0.0447062, 0.047666, 0.0585594");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.115537, 0.12618, 0.169065", \
          "0.0949329, 0.106068, 0.149131", \
          "0.126044, 0.129621, 0.154075");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.119032, 0.129826, 0.173127", \
          "0.101329, 0.113211, 0.159943", \
          "0.149461, 0.156453, 0.152812");
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0428555, 0.0464372, 0.0592906", \
          "0.0390746, 0.0415593, 0.0520964", \
          "0.0440796, 0.0470644, 0.0580779");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0432892, 0.0468313, 0.0596293", \
          "0.0393468, 0.0418566, 0.05233", \
          "0.0447062, 0.047666, 0.0585594");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.115537, 0.12618, 0.169065", \
          "0.0949329, 0.106068, 0.149131", \
          "0.126044, 0.129621, 0.154075");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.119032, 0.129826, 0.173127", \
          "0.101329, 0.113211, 0.159943", \
          "0.149461, 0.156453, 0.152812");
        }
      }
    }
  }
}
