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
  cell (mcml_dlat_x4) {
    area : 237.686;
    dont_use : true;
    cell_leakage_power : 160273;
    leakage_power () {
      value : 160273;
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
      capacitance : 0.0191237;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      timing () {
        related_pin : "CK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.0498378");
        }
        fall_constraint (scalar) {
          values ("0.0498378");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_falling;
        rise_constraint (scalar) {
          values ("-0.0403449");
        }
        fall_constraint (scalar) {
          values ("-0.0403449");
        }
      }
      timing () {
        related_pin : "CKN";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.0498378");
        }
        fall_constraint (scalar) {
          values ("0.0498378");
        }
      }
      timing () {
        related_pin : "CKN";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("-0.0403449");
        }
        fall_constraint (scalar) {
          values ("-0.0403449");
        }
      }
    }
    pin (DN) {
      direction : input;
      capacitance : 0.0191237;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      timing () {
        related_pin : "CK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.0498378");
        }
        fall_constraint (scalar) {
          values ("0.0498378");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_falling;
        rise_constraint (scalar) {
          values ("-0.0403449");
        }
        fall_constraint (scalar) {
          values ("-0.0403449");
        }
      }
      timing () {
        related_pin : "CKN";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.0498378");
        }
        fall_constraint (scalar) {
          values ("0.0498378");
        }
      }
      timing () {
        related_pin : "CKN";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("-0.0403449");
        }
        fall_constraint (scalar) {
          values ("-0.0403449");
        }
      }
    }
    pin (CK) {
      direction : input;
      capacitance : 0.0208431;
      clock : true;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (CKN) {
      direction : input;
      capacitance : 0.0208431;
      clock : true;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    /* RFN: analog bias input (tail current bias), a static DC level: not a logic signal. */
    pin (RFN) {
      direction : input;
      capacitance : 0.0467696;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    /* RFP: analog bias input (load bias from the replica), a static DC level: not a logic signal. */
    pin (RFP) {
      direction : input;
      capacitance : 0.0467696;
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
          values ("0.12623, 0.130914, 0.1495", \
          "0.114852, 0.119201, 0.138242", \
          "0.106027, 0.109492, 0.124569");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.108985, 0.111609, 0.121919", \
          "0.0989076, 0.101866, 0.112368", \
          "0.0971261, 0.0993775, 0.107143");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.253197, 0.263289, 0.302376", \
          "0.241788, 0.252065, 0.293102", \
          "0.221081, 0.232232, 0.276285");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.250806, 0.260266, 0.298854", \
          "0.235911, 0.245426, 0.285058", \
          "0.220632, 0.231743, 0.275978");
        }
      }
      timing () {
        related_pin : "DN";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.12623, 0.130914, 0.1495", \
          "0.114852, 0.119201, 0.138242", \
          "0.106027, 0.109492, 0.124569");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.108985, 0.111609, 0.121919", \
          "0.0989076, 0.101866, 0.112368", \
          "0.0971261, 0.0993775, 0.107143");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.253197, 0.263289, 0.302376", \
          "0.241788, 0.252065, 0.293102", \
          "0.221081, 0.232232, 0.276285");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.250806, 0.260266, 0.298854", \
          "0.235911, 0.245426, 0.285058", \
          "0.220632, 0.231743, 0.275978");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : rising_edge;
        cell_rise (tt_delay_3x3) {
          values ("0.184169, 0.1884, 0.204912", \
          "0.178508, 0.182852, 0.199465", \
          "0.168391, 0.172773, 0.188564");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.185863, 0.190403, 0.208077", \
          "0.180258, 0.184816, 0.202353", \
          "0.169954, 0.174481, 0.191325");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.256537, 0.266044, 0.303532", \
          "0.255496, 0.264798, 0.302378", \
          "0.251108, 0.260708, 0.298566");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.257005, 0.266293, 0.303519", \
          "0.255714, 0.265092, 0.302108", \
          "0.251049, 0.260694, 0.298103");
        }
      }
      timing () {
        related_pin : "CKN";
        timing_type : falling_edge;
        cell_rise (tt_delay_3x3) {
          values ("0.184169, 0.1884, 0.204912", \
          "0.178508, 0.182852, 0.199465", \
          "0.168391, 0.172773, 0.188564");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.185863, 0.190403, 0.208077", \
          "0.180258, 0.184816, 0.202353", \
          "0.169954, 0.174481, 0.191325");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.256537, 0.266044, 0.303532", \
          "0.255496, 0.264798, 0.302378", \
          "0.251108, 0.260708, 0.298566");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.257005, 0.266293, 0.303519", \
          "0.255714, 0.265092, 0.302108", \
          "0.251049, 0.260694, 0.298103");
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
          values ("0.108985, 0.111609, 0.121919", \
          "0.0989076, 0.101866, 0.112368", \
          "0.0971261, 0.0993775, 0.107143");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.12623, 0.130914, 0.1495", \
          "0.114852, 0.119201, 0.138242", \
          "0.106027, 0.109492, 0.124569");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.250806, 0.260266, 0.298854", \
          "0.235911, 0.245426, 0.285058", \
          "0.220632, 0.231743, 0.275978");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.253197, 0.263289, 0.302376", \
          "0.241788, 0.252065, 0.293102", \
          "0.221081, 0.232232, 0.276285");
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.108985, 0.111609, 0.121919", \
          "0.0989076, 0.101866, 0.112368", \
          "0.0971261, 0.0993775, 0.107143");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.12623, 0.130914, 0.1495", \
          "0.114852, 0.119201, 0.138242", \
          "0.106027, 0.109492, 0.124569");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.250806, 0.260266, 0.298854", \
          "0.235911, 0.245426, 0.285058", \
          "0.220632, 0.231743, 0.275978");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.253197, 0.263289, 0.302376", \
          "0.241788, 0.252065, 0.293102", \
          "0.221081, 0.232232, 0.276285");
        }
      }
      timing () {
        related_pin : "CKN";
        timing_type : falling_edge;
        cell_rise (tt_delay_3x3) {
          values ("0.185863, 0.190403, 0.208077", \
          "0.180258, 0.184816, 0.202353", \
          "0.169954, 0.174481, 0.191325");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.184169, 0.1884, 0.204912", \
          "0.178508, 0.182852, 0.199465", \
          "0.168391, 0.172773, 0.188564");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.257005, 0.266293, 0.303519", \
          "0.255714, 0.265092, 0.302108", \
          "0.251049, 0.260694, 0.298103");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.256537, 0.266044, 0.303532", \
          "0.255496, 0.264798, 0.302378", \
          "0.251108, 0.260708, 0.298566");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : rising_edge;
        cell_rise (tt_delay_3x3) {
          values ("0.185863, 0.190403, 0.208077", \
          "0.180258, 0.184816, 0.202353", \
          "0.169954, 0.174481, 0.191325");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.184169, 0.1884, 0.204912", \
          "0.178508, 0.182852, 0.199465", \
          "0.168391, 0.172773, 0.188564");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.257005, 0.266293, 0.303519", \
          "0.255714, 0.265092, 0.302108", \
          "0.251049, 0.260694, 0.298103");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.256537, 0.266044, 0.303532", \
          "0.255496, 0.264798, 0.302378", \
          "0.251108, 0.260708, 0.298566");
        }
      }
    }
  }
}
