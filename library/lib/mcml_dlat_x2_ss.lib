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
  cell (mcml_dlat_x2) {
    area : 132.451;
    dont_use : true;
    cell_leakage_power : 80147.6;
    leakage_power () {
      value : 80147.6;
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
    /* Q = IQ, QN = IQB: the same latch seen from each data pin. */
    latch (IQ, IQN) {
      enable : "CK & !CKN";
      data_in : "D & !DN";
    }
    latch (IQB, IQBN) {
      enable : "CK & !CKN";
      data_in : "DN & !D";
    }
    pin (D) {
      direction : input;
      capacitance : 0.00987556;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      timing () {
        related_pin : "CK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.0578674");
        }
        fall_constraint (scalar) {
          values ("0.0578674");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_falling;
        rise_constraint (scalar) {
          values ("-0.0478035");
        }
        fall_constraint (scalar) {
          values ("-0.0478035");
        }
      }
      timing () {
        related_pin : "CKN";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.0578674");
        }
        fall_constraint (scalar) {
          values ("0.0578674");
        }
      }
      timing () {
        related_pin : "CKN";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("-0.0478035");
        }
        fall_constraint (scalar) {
          values ("-0.0478035");
        }
      }
    }
    pin (DN) {
      direction : input;
      capacitance : 0.00987556;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      timing () {
        related_pin : "CK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.0578674");
        }
        fall_constraint (scalar) {
          values ("0.0578674");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_falling;
        rise_constraint (scalar) {
          values ("-0.0478035");
        }
        fall_constraint (scalar) {
          values ("-0.0478035");
        }
      }
      timing () {
        related_pin : "CKN";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.0578674");
        }
        fall_constraint (scalar) {
          values ("0.0578674");
        }
      }
      timing () {
        related_pin : "CKN";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("-0.0478035");
        }
        fall_constraint (scalar) {
          values ("-0.0478035");
        }
      }
    }
    pin (CK) {
      direction : input;
      capacitance : 0.0107044;
      clock : true;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (CKN) {
      direction : input;
      capacitance : 0.0107044;
      clock : true;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    /* RFN: analog bias input (tail current bias), a static DC level: not a logic signal. */
    pin (RFN) {
      direction : input;
      capacitance : 0.0239724;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    /* RFP: analog bias input (load bias from the replica), a static DC level: not a logic signal. */
    pin (RFP) {
      direction : input;
      capacitance : 0.0239724;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_capacitance : 0.016;
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.133475, 0.142417, 0.180003", \
          "0.121622, 0.131437, 0.168624", \
          "0.111266, 0.118443, 0.151366");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.121465, 0.128061, 0.151216", \
          "0.111127, 0.11729, 0.140825", \
          "0.104781, 0.109695, 0.129379");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.268659, 0.28842, 0.366214", \
          "0.257546, 0.2782, 0.358854", \
          "0.232988, 0.254442, 0.338854");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.267741, 0.286966, 0.364346", \
          "0.254513, 0.274464, 0.353142", \
          "0.233161, 0.254534, 0.339158");
        }
      }
      timing () {
        related_pin : "DN";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.133475, 0.142417, 0.180003", \
          "0.121622, 0.131437, 0.168624", \
          "0.111266, 0.118443, 0.151366");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.121465, 0.128061, 0.151216", \
          "0.111127, 0.11729, 0.140825", \
          "0.104781, 0.109695, 0.129379");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.268659, 0.28842, 0.366214", \
          "0.257546, 0.2782, 0.358854", \
          "0.232988, 0.254442, 0.338854");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.267741, 0.286966, 0.364346", \
          "0.254513, 0.274464, 0.353142", \
          "0.233161, 0.254534, 0.339158");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : rising_edge;
        cell_rise (tt_delay_3x3) {
          values ("0.194528, 0.204001, 0.239049", \
          "0.189367, 0.198813, 0.233542", \
          "0.180231, 0.189318, 0.224128");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.19587, 0.205544, 0.241927", \
          "0.19073, 0.200308, 0.2365", \
          "0.181444, 0.19083, 0.226796");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.271573, 0.290334, 0.365587", \
          "0.270883, 0.289573, 0.36469", \
          "0.266315, 0.28516, 0.360899");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.27227, 0.290714, 0.365653", \
          "0.271368, 0.289997, 0.364721", \
          "0.266559, 0.285304, 0.36092");
        }
      }
      timing () {
        related_pin : "CKN";
        timing_type : falling_edge;
        cell_rise (tt_delay_3x3) {
          values ("0.194528, 0.204001, 0.239049", \
          "0.189367, 0.198813, 0.233542", \
          "0.180231, 0.189318, 0.224128");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.19587, 0.205544, 0.241927", \
          "0.19073, 0.200308, 0.2365", \
          "0.181444, 0.19083, 0.226796");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.271573, 0.290334, 0.365587", \
          "0.270883, 0.289573, 0.36469", \
          "0.266315, 0.28516, 0.360899");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.27227, 0.290714, 0.365653", \
          "0.271368, 0.289997, 0.364721", \
          "0.266559, 0.285304, 0.36092");
        }
      }
    }
    pin (QN) {
      direction : output;
      function : "IQB";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_capacitance : 0.016;
      timing () {
        related_pin : "DN";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.121465, 0.128061, 0.151216", \
          "0.111127, 0.11729, 0.140825", \
          "0.104781, 0.109695, 0.129379");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.133475, 0.142417, 0.180003", \
          "0.121622, 0.131437, 0.168624", \
          "0.111266, 0.118443, 0.151366");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.267741, 0.286966, 0.364346", \
          "0.254513, 0.274464, 0.353142", \
          "0.233161, 0.254534, 0.339158");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.268659, 0.28842, 0.366214", \
          "0.257546, 0.2782, 0.358854", \
          "0.232988, 0.254442, 0.338854");
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.121465, 0.128061, 0.151216", \
          "0.111127, 0.11729, 0.140825", \
          "0.104781, 0.109695, 0.129379");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.133475, 0.142417, 0.180003", \
          "0.121622, 0.131437, 0.168624", \
          "0.111266, 0.118443, 0.151366");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.267741, 0.286966, 0.364346", \
          "0.254513, 0.274464, 0.353142", \
          "0.233161, 0.254534, 0.339158");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.268659, 0.28842, 0.366214", \
          "0.257546, 0.2782, 0.358854", \
          "0.232988, 0.254442, 0.338854");
        }
      }
      timing () {
        related_pin : "CKN";
        timing_type : falling_edge;
        cell_rise (tt_delay_3x3) {
          values ("0.19587, 0.205544, 0.241927", \
          "0.19073, 0.200308, 0.2365", \
          "0.181444, 0.19083, 0.226796");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.194528, 0.204001, 0.239049", \
          "0.189367, 0.198813, 0.233542", \
          "0.180231, 0.189318, 0.224128");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.27227, 0.290714, 0.365653", \
          "0.271368, 0.289997, 0.364721", \
          "0.266559, 0.285304, 0.36092");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.271573, 0.290334, 0.365587", \
          "0.270883, 0.289573, 0.36469", \
          "0.266315, 0.28516, 0.360899");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : rising_edge;
        cell_rise (tt_delay_3x3) {
          values ("0.19587, 0.205544, 0.241927", \
          "0.19073, 0.200308, 0.2365", \
          "0.181444, 0.19083, 0.226796");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.194528, 0.204001, 0.239049", \
          "0.189367, 0.198813, 0.233542", \
          "0.180231, 0.189318, 0.224128");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.27227, 0.290714, 0.365653", \
          "0.271368, 0.289997, 0.364721", \
          "0.266559, 0.285304, 0.36092");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.271573, 0.290334, 0.365587", \
          "0.270883, 0.289573, 0.36469", \
          "0.266315, 0.28516, 0.360899");
        }
      }
    }
  }
}
