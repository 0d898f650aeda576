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
  cell (mcml_xor2_x1) {
    area : 76.2048;
    dont_use : true;
    cell_leakage_power : 39994.3;
    leakage_power () {
      value : 39994.3;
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
      capacitance : 0.00515267;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (AN) {
      direction : input;
      capacitance : 0.00515267;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (B) {
      direction : input;
      capacitance : 0.00929165;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (BN) {
      direction : input;
      capacitance : 0.00929165;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    /* RFN: analog bias input (tail current bias), a static DC level: not a logic signal. */
    pin (RFN) {
      direction : input;
      capacitance : 0.0124289;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    /* RFP: analog bias input (load bias from the replica), a static DC level: not a logic signal. */
    pin (RFP) {
      direction : input;
      capacitance : 0.0124289;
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
          values ("0.166488, 0.186627, 0.263883", \
          "0.162125, 0.182034, 0.259217", \
          "0.156777, 0.176452, 0.253104");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.162364, 0.181852, 0.250135", \
          "0.157829, 0.177078, 0.245955", \
          "0.152906, 0.171818, 0.240136");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.228537, 0.263104, 0.410542", \
          "0.228871, 0.262756, 0.410568", \
          "0.228833, 0.263375, 0.410418");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.23222, 0.26674, 0.415737", \
          "0.231871, 0.266231, 0.415967", \
          "0.234123, 0.267876, 0.41656");
        }
      }
      timing () {
        related_pin : "AN";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.166488, 0.186627, 0.263883", \
          "0.162125, 0.182034, 0.259217", \
          "0.156777, 0.176452, 0.253104");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.162364, 0.181852, 0.250135", \
          "0.157829, 0.177078, 0.245955", \
          "0.152906, 0.171818, 0.240136");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.228537, 0.263104, 0.410542", \
          "0.228871, 0.262756, 0.410568", \
          "0.228833, 0.263375, 0.410418");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.23222, 0.26674, 0.415737", \
          "0.231871, 0.266231, 0.415967", \
          "0.234123, 0.267876, 0.41656");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0625019, 0.0791651, 0.138952", \
          "0.0564617, 0.0701167, 0.127875", \
          "0.0618155, 0.0739938, 0.11619");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0619557, 0.0787191, 0.140833", \
          "0.0561204, 0.0699245, 0.130309", \
          "0.0611286, 0.0736123, 0.11867");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.148055, 0.190865, 0.354305", \
          "0.127813, 0.171197, 0.340629", \
          "0.126811, 0.154183, 0.320434");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.147519, 0.19038, 0.354312", \
          "0.12846, 0.171623, 0.34102", \
          "0.129777, 0.156231, 0.321686");
        }
      }
      timing () {
        related_pin : "BN";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0625019, 0.0791651, 0.138952", \
          "0.0564617, 0.0701167, 0.127875", \
          "0.0618155, 0.0739938, 0.11619");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0619557, 0.0787191, 0.140833", \
          "0.0561204, 0.0699245, 0.130309", \
          "0.0611286, 0.0736123, 0.11867");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.148055, 0.190865, 0.354305", \
          "0.127813, 0.171197, 0.340629", \
          "0.126811, 0.154183, 0.320434");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.147519, 0.19038, 0.354312", \
          "0.12846, 0.171623, 0.34102", \
          "0.129777, 0.156231, 0.321686");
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
          values ("0.162364, 0.181852, 0.250135", \
          "0.157829, 0.177078, 0.245955", \
          "0.152906, 0.171818, 0.240136");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.166488, 0.186627, 0.263883", \
          "0.162125, 0.182034, 0.259217", \
          "0.156777, 0.176452, 0.253104");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.23222, 0.26674, 0.415737", \
          "0.231871, 0.266231, 0.415967", \
          "0.234123, 0.267876, 0.41656");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.228537, 0.263104, 0.410542", \
          "0.228871, 0.262756, 0.410568", \
          "0.228833, 0.263375, 0.410418");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.162364, 0.181852, 0.250135", \
          "0.157829, 0.177078, 0.245955", \
          "0.152906, 0.171818, 0.240136");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.166488, 0.186627, 0.263883", \
          "0.162125, 0.182034, 0.259217", \
          "0.156777, 0.176452, 0.253104");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.23222, 0.26674, 0.415737", \
          "0.231871, 0.266231, 0.415967", \
          "0.234123, 0.267876, 0.41656");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.228537, 0.263104, 0.410542", \
          "0.228871, 0.262756, 0.410568", \
          "0.228833, 0.263375, 0.410418");
        }
      }
      timing () {
        related_pin : "BN";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0619557, 0.0787191, 0.140833", \
          "0.0561204, 0.0699245, 0.130309", \
          "0.0611286, 0.0736123, 0.11867");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0625019, 0.0791651, 0.138952", \
          "0.0564617, 0.0701167, 0.127875", \
          "0.0618155, 0.0739938, 0.11619");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.147519, 0.19038, 0.354312", \
          "0.12846, 0.171623, 0.34102", \
          "0.129777, 0.156231, 0.321686");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.148055, 0.190865, 0.354305", \
          "0.127813, 0.171197, 0.340629", \
          "0.126811, 0.154183, 0.320434");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0619557, 0.0787191, 0.140833", \
          "0.0561204, 0.0699245, 0.130309", \
          "0.0611286, 0.0736123, 0.11867");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0625019, 0.0791651, 0.138952", \
          "0.0564617, 0.0701167, 0.127875", \
          "0.0618155, 0.0739938, 0.11619");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.147519, 0.19038, 0.354312", \
          "0.12846, 0.171623, 0.34102", \
          "0.129777, 0.156231, 0.321686");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.148055, 0.190865, 0.354305", \
          "0.127813, 0.171197, 0.340629", \
          "0.126811, 0.154183, 0.320434");
        }
      }
    }
  }
}
