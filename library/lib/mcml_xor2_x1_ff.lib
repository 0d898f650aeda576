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
  cell (mcml_xor2_x1) {
    area : 76.2048;
    dont_use : true;
    cell_leakage_power : 54623.2;
    leakage_power () {
      value : 54623.2;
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
      capacitance : 0.00550023;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (AN) {
      direction : input;
      capacitance : 0.00550023;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (B) {
      direction : input;
      capacitance : 0.00974681;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (BN) {
      direction : input;
      capacitance : 0.00974681;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    /* RFN: analog bias input (tail current bias), a static DC level: not a logic signal. */
    pin (RFN) {
      direction : input;
      capacitance : 0.0130435;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    /* RFP: analog bias input (load bias from the replica), a static DC level: not a logic signal. */
    pin (RFP) {
      direction : input;
      capacitance : 0.0130435;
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
          values ("0.150434, 0.168262, 0.238831", \
          "0.1452, 0.163628, 0.234043", \
          "0.139644, 0.157599, 0.227933");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.142412, 0.160273, 0.220339", \
          "0.13815, 0.155522, 0.216056", \
          "0.133054, 0.150382, 0.210707");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.215356, 0.24839, 0.390461", \
          "0.215969, 0.248684, 0.390327", \
          "0.215533, 0.247736, 0.389248");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.218146, 0.251795, 0.396859", \
          "0.217449, 0.250897, 0.396887", \
          "0.218612, 0.252145, 0.397149");
        }
      }
      timing () {
        related_pin : "AN";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.150434, 0.168262, 0.238831", \
          "0.1452, 0.163628, 0.234043", \
          "0.139644, 0.157599, 0.227933");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.142412, 0.160273, 0.220339", \
          "0.13815, 0.155522, 0.216056", \
          "0.133054, 0.150382, 0.210707");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.215356, 0.24839, 0.390461", \
          "0.215969, 0.248684, 0.390327", \
          "0.215533, 0.247736, 0.389248");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.218146, 0.251795, 0.396859", \
          "0.217449, 0.250897, 0.396887", \
          "0.218612, 0.252145, 0.397149");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0553398, 0.0700888, 0.123846", \
          "0.0483113, 0.0609634, 0.11091", \
          "0.053025, 0.0641296, 0.100513");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0547701, 0.0696376, 0.125589", \
          "0.0479949, 0.0607551, 0.113076", \
          "0.0522189, 0.0639925, 0.102683");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.138842, 0.179698, 0.339477", \
          "0.112442, 0.154297, 0.321631", \
          "0.114576, 0.134494, 0.293698");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.139023, 0.179873, 0.3402", \
          "0.113858, 0.155161, 0.322868", \
          "0.117277, 0.13661, 0.295375");
        }
      }
      timing () {
        related_pin : "BN";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0553398, 0.0700888, 0.123846", \
          "0.0483113, 0.0609634, 0.11091", \
          "0.053025, 0.0641296, 0.100513");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0547701, 0.0696376, 0.125589", \
          "0.0479949, 0.0607551, 0.113076", \
          "0.0522189, 0.0639925, 0.102683");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.138842, 0.179698, 0.339477", \
          "0.112442, 0.154297, 0.321631", \
          "0.114576, 0.134494, 0.293698");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.139023, 0.179873, 0.3402", \
          "0.113858, 0.155161, 0.322868", \
          "0.117277, 0.13661, 0.295375");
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
          values ("0.142412, 0.160273, 0.220339", \
          "0.13815, 0.155522, 0.216056", \
          "0.133054, 0.150382, 0.210707");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.150434, 0.168262, 0.238831", \
          "0.1452, 0.163628, 0.234043", \
          "0.139644, 0.157599, 0.227933");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.218146, 0.251795, 0.396859", \
          "0.217449, 0.250897, 0.396887", \
          "0.218612, 0.252145, 0.397149");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.215356, 0.24839, 0.390461", \
          "0.215969, 0.248684, 0.390327", \
          "0.215533, 0.247736, 0.389248");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.142412, 0.160273, 0.220339", \
          "0.13815, 0.155522, 0.216056", \
          "0.133054, 0.150382, 0.210707");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.150434, 0.168262, 0.238831", \
          "0.1452, 0.163628, 0.234043", \
          "0.139644, 0.157599, 0.227933");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.218146, 0.251795, 0.396859", \
          "0.217449, 0.250897, 0.396887", \
          "0.218612, 0.252145, 0.397149");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.215356, 0.24839, 0.390461", \
          "0.215969, 0.248684, 0.390327", \
          "0.215533, 0.247736, 0.389248");
        }
      }
      timing () {
        related_pin : "BN";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0547701, 0.0696376, 0.125589", \
          "0.0479949, 0.0607551, 0.113076", \
          "0.0522189, 0.0639925, 0.102683");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0553398, 0.0700888, 0.123846", \
          "0.0483113, 0.0609634, 0.11091", \
          "0.053025, 0.0641296, 0.100513");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.139023, 0.179873, 0.3402", \
          "0.113858, 0.155161, 0.322868", \
          "0.117277, 0.13661, 0.295375");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.138842, 0.179698, 0.339477", \
          "0.112442, 0.154297, 0.321631", \
          "0.114576, 0.134494, 0.293698");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0547701, 0.0696376, 0.125589", \
          "0.0479949, 0.0607551, 0.113076", \
          "0.0522189, 0.0639925, 0.102683");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0553398, 0.0700888, 0.123846", \
          "0.0483113, 0.0609634, 0.11091", \
          "0.053025, 0.0641296, 0.100513");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.139023, 0.179873, 0.3402", \
          "0.113858, 0.155161, 0.322868", \
          "0.117277, 0.13661, 0.295375");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.138842, 0.179698, 0.339477", \
          "0.112442, 0.154297, 0.321631", \
          "0.114576, 0.134494, 0.293698");
        }
      }
    }
  }
}
