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
  cell (mcml_and2_x1) {
    area : 56.2464;
    dont_use : true;
    cell_leakage_power : 47415.8;
    leakage_power () {
      value : 47415.8;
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
      capacitance : 0.00529342;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (AN) {
      direction : input;
      capacitance : 0.00529342;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (B) {
      direction : input;
      capacitance : 0.00549836;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (BN) {
      direction : input;
      capacitance : 0.00549836;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    /* RFN: analog bias input (tail current bias), a static DC level: not a logic signal. */
    pin (RFN) {
      direction : input;
      capacitance : 0.011674;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    /* RFP: analog bias input (load bias from the replica), a static DC level: not a logic signal. */
    pin (RFP) {
      direction : input;
      capacitance : 0.011674;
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
          values ("0.110519, 0.129694, 0.204758", \
          "0.104405, 0.122709, 0.198323", \
          "0.107384, 0.123765, 0.195408");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0776065, 0.0973455, 0.164775", \
          "0.0695927, 0.0897095, 0.158287", \
          "0.0654264, 0.0825083, 0.145393");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.15142, 0.182342, 0.318669", \
          "0.149482, 0.180788, 0.317745", \
          "0.152156, 0.179471, 0.314192");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.140785, 0.181325, 0.342624", \
          "0.132813, 0.177218, 0.341442", \
          "0.134683, 0.173672, 0.336007");
        }
      }
      timing () {
        related_pin : "AN";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.110519, 0.129694, 0.204758", \
          "0.104405, 0.122709, 0.198323", \
          "0.107384, 0.123765, 0.195408");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0776065, 0.0973455, 0.164775", \
          "0.0695927, 0.0897095, 0.158287", \
          "0.0654264, 0.0825083, 0.145393");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.15142, 0.182342, 0.318669", \
          "0.149482, 0.180788, 0.317745", \
          "0.152156, 0.179471, 0.314192");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.140785, 0.181325, 0.342624", \
          "0.132813, 0.177218, 0.341442", \
          "0.134683, 0.173672, 0.336007");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0604791, 0.0791964, 0.142018", \
          "0.053174, 0.0685367, 0.130503", \
          "0.0582682, 0.07191, 0.117873");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0545757, 0.0717549, 0.134977", \
          "0.0494367, 0.0645351, 0.123724", \
          "0.0496859, 0.0645338, 0.112734");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.106122, 0.145737, 0.301202", \
          "0.0830056, 0.125009, 0.288721", \
          "0.0983933, 0.118443, 0.270077");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.12419, 0.168114, 0.344572", \
          "0.102638, 0.148158, 0.33338", \
          "0.122202, 0.142091, 0.313515");
        }
      }
      timing () {
        related_pin : "BN";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0604791, 0.0791964, 0.142018", \
          "0.053174, 0.0685367, 0.130503", \
          "0.0582682, 0.07191, 0.117873");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0545757, 0.0717549, 0.134977", \
          "0.0494367, 0.0645351, 0.123724", \
          "0.0496859, 0.0645338, 0.112734");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.106122, 0.145737, 0.301202", \
          "0.0830056, 0.125009, 0.288721", \
          "0.0983933, 0.118443, 0.270077");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.12419, 0.168114, 0.344572", \
          "0.102638, 0.148158, 0.33338", \
          "0.122202, 0.142091, 0.313515");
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
          values ("0.0776065, 0.0973455, 0.164775", \
          "0.0695927, 0.0897095, 0.158287", \
          "0.0654264, 0.0825083, 0.145393");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.110519, 0.129694, 0.204758", \
          "0.104405, 0.122709, 0.198323", \
          "0.107384, 0.123765, 0.195408");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.140785, 0.181325, 0.342624", \
          "0.132813, 0.177218, 0.341442", \
          "0.134683, 0.173672, 0.336007");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.15142, 0.182342, 0.318669", \
          "0.149482, 0.180788, 0.317745", \
          "0.152156, 0.179471, 0.314192");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0776065, 0.0973455, 0.164775", \
          "0.0695927, 0.0897095, 0.158287", \
          "0.0654264, 0.0825083, 0.145393");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.110519, 0.129694, 0.204758", \
          "0.104405, 0.122709, 0.198323", \
          "0.107384, 0.123765, 0.195408");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.140785, 0.181325, 0.342624", \
          "0.132813, 0.177218, 0.341442", \
          "0.134683, 0.173672, 0.336007");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.15142, 0.182342, 0.318669", \
          "0.149482, 0.180788, 0.317745", \
          "0.152156, 0.179471, 0.314192");
        }
      }
      timing () {
        related_pin : "BN";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0545757, 0.0717549, 0.134977", \
          "0.0494367, 0.0645351, 0.123724", \
          "0.0496859, 0.0645338, 0.112734");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0604791, 0.0791964, 0.142018", \
          "0.053174, 0.0685367, 0.130503", \
          "0.0582682, 0.07191, 0.117873");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.12419, 0.168114, 0.344572", \
          "0.102638, 0.148158, 0.33338", \
          "0.122202, 0.142091, 0.313515");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.106122, 0.145737, 0.301202", \
          "0.0830056, 0.125009, 0.288721", \
          "0.0983933, 0.118443, 0.270077");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0545757, 0.0717549, 0.134977", \
          "0.0494367, 0.0645351, 0.123724", \
          "0.0496859, 0.0645338, 0.112734");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0604791, 0.0791964, 0.142018", \
          "0.053174, 0.0685367, 0.130503", \
          "0.0582682, 0.07191, 0.117873");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.12419, 0.168114, 0.344572", \
          "0.102638, 0.148158, 0.33338", \
          "0.122202, 0.142091, 0.313515");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.106122, 0.145737, 0.301202", \
          "0.0830056, 0.125009, 0.288721", \
          "0.0983933, 0.118443, 0.270077");
        }
      }
    }
  }
}
