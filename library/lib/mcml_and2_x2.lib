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
  cell (mcml_and2_x2) {
    area : 94.3488;
    dont_use : true;
    cell_leakage_power : 94831.7;
    leakage_power () {
      value : 94831.7;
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
      capacitance : 0.0101341;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (AN) {
      direction : input;
      capacitance : 0.0101341;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (B) {
      direction : input;
      capacitance : 0.0103599;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (BN) {
      direction : input;
      capacitance : 0.0103599;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    /* RFN: analog bias input (tail current bias), a static DC level: not a logic signal. */
    pin (RFN) {
      direction : input;
      capacitance : 0.0225842;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    /* RFP: analog bias input (load bias from the replica), a static DC level: not a logic signal. */
    pin (RFP) {
      direction : input;
      capacitance : 0.0225842;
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
          values ("0.100269, 0.110198, 0.149458", \
          "0.0936568, 0.10404, 0.142677", \
          "0.0987347, 0.106938, 0.141797");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0685676, 0.0786969, 0.112682", \
          "0.0618222, 0.0706686, 0.105886", \
          "0.0578471, 0.0669486, 0.0970956");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.136889, 0.151617, 0.216378", \
          "0.133898, 0.14911, 0.214325", \
          "0.138575, 0.151349, 0.212777");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.12341, 0.144183, 0.226865", \
          "0.114395, 0.136483, 0.223092", \
          "0.118895, 0.137511, 0.218991");
        }
      }
      timing () {
        related_pin : "AN";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.100269, 0.110198, 0.149458", \
          "0.0936568, 0.10404, 0.142677", \
          "0.0987347, 0.106938, 0.141797");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0685676, 0.0786969, 0.112682", \
          "0.0618222, 0.0706686, 0.105886", \
          "0.0578471, 0.0669486, 0.0970956");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.136889, 0.151617, 0.216378", \
          "0.133898, 0.14911, 0.214325", \
          "0.138575, 0.151349, 0.212777");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.12341, 0.144183, 0.226865", \
          "0.114395, 0.136483, 0.223092", \
          "0.118895, 0.137511, 0.218991");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0515293, 0.0600607, 0.0906035", \
          "0.046552, 0.0531808, 0.080691", \
          "0.0514276, 0.0583799, 0.081826");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.047919, 0.0556972, 0.0859625", \
          "0.0440345, 0.0501905, 0.0769212", \
          "0.0436675, 0.0508709, 0.0760066");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.0891652, 0.110119, 0.189607", \
          "0.067965, 0.0883218, 0.171977", \
          "0.0972684, 0.103513, 0.159355");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.106737, 0.129678, 0.221362", \
          "0.0874243, 0.108675, 0.204223", \
          "0.119805, 0.124706, 0.18917");
        }
      }
      timing () {
        related_pin : "BN";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0515293, 0.0600607, 0.0906035", \
          "0.046552, 0.0531808, 0.080691", \
          "0.0514276, 0.0583799, 0.081826");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.047919, 0.0556972, 0.0859625", \
          "0.0440345, 0.0501905, 0.0769212", \
          "0.0436675, 0.0508709, 0.0760066");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.0891652, 0.110119, 0.189607", \
          "0.067965, 0.0883218, 0.171977", \
          "0.0972684, 0.103513, 0.159355");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.106737, 0.129678, 0.221362", \
          "0.0874243, 0.108675, 0.204223", \
          "0.119805, 0.124706, 0.18917");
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
          values ("0.0685676, 0.0786969, 0.112682", \
          "0.0618222, 0.0706686, 0.105886", \
          "0.0578471, 0.0669486, 0.0970956");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.100269, 0.110198, 0.149458", \
          "0.0936568, 0.10404, 0.142677", \
          "0.0987347, 0.106938, 0.141797");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.12341, 0.144183, 0.226865", \
          "0.114395, 0.136483, 0.223092", \
          "0.118895, 0.137511, 0.218991");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.136889, 0.151617, 0.216378", \
          "0.133898, 0.14911, 0.214325", \
          "0.138575, 0.151349, 0.212777");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0685676, 0.0786969, 0.112682", \
          "0.0618222, 0.0706686, 0.105886", \
          "0.0578471, 0.0669486, 0.0970956");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.100269, 0.110198, 0.149458", \
          "0.0936568, 0.10404, 0.142677", \
          "0.0987347, 0.106938, 0.141797");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.12341, 0.144183, 0.226865", \
          "0.114395, 0.136483, 0.223092", \
          "0.118895, 0.137511, 0.218991");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.136889, 0.151617, 0.216378", \
          "0.133898, 0.14911, 0.214325", \
          "0.138575, 0.151349, 0.212777");
        }
      }
      timing () {
        related_pin : "BN";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.047919, 0.0556972, 0.0859625", \
          "0.0440345, 0.0501905, 0.0769212", \
          "0.0436675, 0.0508709, 0.0760066");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0515293, 0.0600607, 0.0906035", \
          "0.046552, 0.0531808, 0.080691", \
          "0.0514276, 0.0583799, 0.081826");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.106737, 0.129678, 0.221362", \
          "0.0874243, 0.108675, 0.204223", \
          "0.119805, 0.124706, 0.18917");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.0891652, 0.110119, 0.189607", \
          "0.067965, 0.0883218, 0.171977", \
          "0.0972684, 0.103513, 0.159355");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.047919, 0.0556972, 0.0859625", \
          "0.0440345, 0.0501905, 0.0769212", \
          "0.0436675, 0.0508709, 0.0760066");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0515293, 0.0600607, 0.0906035", \
          "0.046552, 0.0531808, 0.080691", \
          "0.0514276, 0.0583799, 0.081826");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.106737, 0.129678, 0.221362", \
          "0.0874243, 0.108675, 0.204223", \
          "0.119805, 0.124706, 0.18917");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.0891652, 0.110119, 0.189607", \
          "0.067965, 0.0883218, 0.171977", \
          "0.0972684, 0.103513, 0.159355");
        }
      }
    }
  }
}
