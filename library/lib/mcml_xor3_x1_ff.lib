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
  cell (mcml_xor3_x1) {
    area : 152.41;
    dont_use : true;
    cell_leakage_power : 109247;
    leakage_power () {
      value : 109247;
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
      capacitance : 0.00554263;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (AN) {
      direction : input;
      capacitance : 0.00554263;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (B) {
      direction : input;
      capacitance : 0.00952118;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (BN) {
      direction : input;
      capacitance : 0.00952118;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (C) {
      direction : input;
      capacitance : 0.00969565;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (CN) {
      direction : input;
      capacitance : 0.00969565;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    /* RFN: analog bias input (tail current bias), a static DC level: not a logic signal. */
    pin (RFN) {
      direction : input;
      capacitance : 0.0263809;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    /* RFP: analog bias input (load bias from the replica), a static DC level: not a logic signal. */
    pin (RFP) {
      direction : input;
      capacitance : 0.0263809;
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
          values ("0.358312, 0.377514, 0.452151", \
          "0.353246, 0.372967, 0.447549", \
          "0.34722, 0.366429, 0.440919");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.350502, 0.369982, 0.438793", \
          "0.345955, 0.36522, 0.433871", \
          "0.338707, 0.358177, 0.427349");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.297728, 0.325209, 0.456409", \
          "0.297089, 0.325957, 0.456713", \
          "0.297175, 0.324865, 0.456392");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.304525, 0.331567, 0.461496", \
          "0.304212, 0.331961, 0.461554", \
          "0.304165, 0.331503, 0.461681");
        }
      }
      timing () {
        related_pin : "AN";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.358312, 0.377514, 0.452151", \
          "0.353246, 0.372967, 0.447549", \
          "0.34722, 0.366429, 0.440919");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.350502, 0.369982, 0.438793", \
          "0.345955, 0.36522, 0.433871", \
          "0.338707, 0.358177, 0.427349");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.297728, 0.325209, 0.456409", \
          "0.297089, 0.325957, 0.456713", \
          "0.297175, 0.324865, 0.456392");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.304525, 0.331567, 0.461496", \
          "0.304212, 0.331961, 0.461554", \
          "0.304165, 0.331503, 0.461681");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.256449, 0.274746, 0.341231", \
          "0.243827, 0.262301, 0.327966", \
          "0.230275, 0.248302, 0.312508");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.25447, 0.273141, 0.340386", \
          "0.242256, 0.260866, 0.32737", \
          "0.229067, 0.247286, 0.312387");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.276449, 0.305616, 0.440464", \
          "0.268765, 0.299332, 0.435502", \
          "0.248033, 0.28054, 0.419768");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.28299, 0.311365, 0.445554", \
          "0.275162, 0.305318, 0.440616", \
          "0.255195, 0.286542, 0.425545");
        }
      }
      timing () {
        related_pin : "BN";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.256449, 0.274746, 0.341231", \
          "0.243827, 0.262301, 0.327966", \
          "0.230275, 0.248302, 0.312508");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.25447, 0.273141, 0.340386", \
          "0.242256, 0.260866, 0.32737", \
          "0.229067, 0.247286, 0.312387");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.276449, 0.305616, 0.440464", \
          "0.268765, 0.299332, 0.435502", \
          "0.248033, 0.28054, 0.419768");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.28299, 0.311365, 0.445554", \
          "0.275162, 0.305318, 0.440616", \
          "0.255195, 0.286542, 0.425545");
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0565252, 0.0721103, 0.130413", \
          "0.0491959, 0.0628805, 0.117819", \
          "0.0542815, 0.0661267, 0.106481");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0554114, 0.0709795, 0.129532", \
          "0.0485177, 0.0621697, 0.117196", \
          "0.0532336, 0.0653323, 0.106293");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.140066, 0.180531, 0.33964", \
          "0.115926, 0.157199, 0.322653", \
          "0.117172, 0.139163, 0.299089");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.139312, 0.18009, 0.340387", \
          "0.115636, 0.156807, 0.323499", \
          "0.118867, 0.139799, 0.29798");
        }
      }
      timing () {
        related_pin : "CN";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0565252, 0.0721103, 0.130413", \
          "0.0491959, 0.0628805, 0.117819", \
          "0.0542815, 0.0661267, 0.106481");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0554114, 0.0709795, 0.129532", \
          "0.0485177, 0.0621697, 0.117196", \
          "0.0532336, 0.0653323, 0.106293");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.140066, 0.180531, 0.33964", \
          "0.115926, 0.157199, 0.322653", \
          "0.117172, 0.139163, 0.299089");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.139312, 0.18009, 0.340387", \
          "0.115636, 0.156807, 0.323499", \
          "0.118867, 0.139799, 0.29798");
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
          values ("0.350502, 0.369982, 0.438793", \
          "0.345955, 0.36522, 0.433871", \
          "0.338707, 0.358177, 0.427349");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.358312, 0.377514, 0.452151", \
          "0.353246, 0.372967, 0.447549", \
          "0.34722, 0.366429, 0.440919");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.304525, 0.331567, 0.461496", \
          "0.304212, 0.331961, 0.461554", \
          "0.304165, 0.331503, 0.461681");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.297728, 0.325209, 0.456409", \
          "0.297089, 0.325957, 0.456713", \
          "0.297175, 0.324865, 0.456392");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.350502, 0.369982, 0.438793", \
          "0.345955, 0.36522, 0.433871", \
          "0.338707, 0.358177, 0.427349");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.358312, 0.377514, 0.452151", \
          "0.353246, 0.372967, 0.447549", \
          "0.34722, 0.366429, 0.440919");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.304525, 0.331567, 0.461496", \
          "0.304212, 0.331961, 0.461554", \
          "0.304165, 0.331503, 0.461681");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.297728, 0.325209, 0.456409", \
          "0.297089, 0.325957, 0.456713", \
          "0.297175, 0.324865, 0.456392");
        }
      }
      timing () {
        related_pin : "BN";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.25447, 0.273141, 0.340386", \
          "0.242256, 0.260866, 0.32737", \
          "0.229067, 0.247286, 0.312387");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.256449, 0.274746, 0.341231", \
          "0.243827, 0.262301, 0.327966", \
          "0.230275, 0.248302, 0.312508");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.28299, 0.311365, 0.445554", \
          "0.275162, 0.305318, 0.440616", \
          "0.255195, 0.286542, 0.425545");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.276449, 0.305616, 0.440464", \
          "0.268765, 0.299332, 0.435502", \
          "0.248033, 0.28054, 0.419768");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.25447, 0.273141, 0.340386", \
          "0.242256, 0.260866, 0.32737", \
          "0.229067, 0.247286, 0.312387");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.256449, 0.274746, 0.341231", \
          "0.243827, 0.262301, 0.327966", \
          "0.230275, 0.248302, 0.312508");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.28299, 0.311365, 0.445554", \
          "0.275162, 0.305318, 0.440616", \
          "0.255195, 0.286542, 0.425545");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.276449, 0.305616, 0.440464", \
          "0.268765, 0.299332, 0.435502", \
          "0.248033, 0.28054, 0.419768");
        }
      }
      timing () {
        related_pin : "CN";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0554114, 0.0709795, 0.129532", \
          "0.0485177, 0.0621697, 0.117196", \
          "0.0532336, 0.0653323, 0.106293");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0565252, 0.0721103, 0.130413", \
          "0.0491959, 0.0628805, 0.117819", \
          "0.0542815, 0.0661267, 0.106481");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.139312, 0.18009, 0.340387", \
          "0.115636, 0.156807, 0.323499", \
          "0.118867, 0.139799, 0.29798");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.140066, 0.180531, 0.33964", \
          "0.115926, 0.157199, 0.322653", \
          "0.117172, 0.139163, 0.299089");
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0554114, 0.0709795, 0.129532", \
          "0.0485177, 0.0621697, 0.117196", \
          "0.0532336, 0.0653323, 0.106293");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0565252, 0.0721103, 0.130413", \
          "0.0491959, 0.0628805, 0.117819", \
          "0.0542815, 0.0661267, 0.106481");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.139312, 0.18009, 0.340387", \
          "0.115636, 0.156807, 0.323499", \
          "0.118867, 0.139799, 0.29798");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.140066, 0.180531, 0.33964", \
          "0.115926, 0.157199, 0.322653", \
          "0.117172, 0.139163, 0.299089");
        }
      }
    }
  }
}
