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
  cell (mcml_xor2_x4) {
    area : 235.872;
    dont_use : true;
    cell_leakage_power : 159977;
    leakage_power () {
      value : 159977;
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
      capacitance : 0.0191596;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (AN) {
      direction : input;
      capacitance : 0.0191596;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (B) {
      direction : input;
      capacitance : 0.0352163;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (BN) {
      direction : input;
      capacitance : 0.0352163;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    /* RFN: analog bias input (tail current bias), a static DC level: not a logic signal. */
    pin (RFN) {
      direction : input;
      capacitance : 0.0467259;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    /* RFP: analog bias input (load bias from the replica), a static DC level: not a logic signal. */
    pin (RFP) {
      direction : input;
      capacitance : 0.0467259;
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
          values ("0.145891, 0.151296, 0.171226", \
          "0.141447, 0.146298, 0.166501", \
          "0.13687, 0.142046, 0.161171");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.136981, 0.141199, 0.158486", \
          "0.132976, 0.137446, 0.154211", \
          "0.129865, 0.134029, 0.150721");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.196968, 0.205879, 0.241931", \
          "0.196757, 0.204982, 0.241132", \
          "0.199085, 0.207153, 0.241739");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.200577, 0.209171, 0.247524", \
          "0.199681, 0.208964, 0.246928", \
          "0.20703, 0.215777, 0.254414");
        }
      }
      timing () {
        related_pin : "AN";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.145891, 0.151296, 0.171226", \
          "0.141447, 0.146298, 0.166501", \
          "0.13687, 0.142046, 0.161171");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.136981, 0.141199, 0.158486", \
          "0.132976, 0.137446, 0.154211", \
          "0.129865, 0.134029, 0.150721");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.196968, 0.205879, 0.241931", \
          "0.196757, 0.204982, 0.241132", \
          "0.199085, 0.207153, 0.241739");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.200577, 0.209171, 0.247524", \
          "0.199681, 0.208964, 0.246928", \
          "0.20703, 0.215777, 0.254414");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0454418, 0.0486842, 0.0605604", \
          "0.0421744, 0.0447971, 0.0549236", \
          "0.0480598, 0.0509361, 0.0610688");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0476045, 0.0511024, 0.0647796", \
          "0.0441694, 0.0470565, 0.0591487", \
          "0.0507205, 0.0539677, 0.0654295");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.120932, 0.13094, 0.174144", \
          "0.104541, 0.11393, 0.158062", \
          "0.128081, 0.133383, 0.163032");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.120414, 0.130278, 0.17373", \
          "0.104927, 0.114175, 0.158144", \
          "0.129805, 0.135122, 0.164795");
        }
      }
      timing () {
        related_pin : "BN";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0454418, 0.0486842, 0.0605604", \
          "0.0421744, 0.0447971, 0.0549236", \
          "0.0480598, 0.0509361, 0.0610688");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0476045, 0.0511024, 0.0647796", \
          "0.0441694, 0.0470565, 0.0591487", \
          "0.0507205, 0.0539677, 0.0654295");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.120932, 0.13094, 0.174144", \
          "0.104541, 0.11393, 0.158062", \
          "0.128081, 0.133383, 0.163032");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.120414, 0.130278, 0.17373", \
          "0.104927, 0.114175, 0.158144", \
          "0.129805, 0.135122, 0.164795");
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
          values ("0.136981, 0.141199, 0.158486", \
          "0.132976, 0.137446, 0.154211", \
          "0.129865, 0.134029, 0.150721");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.145891, 0.151296, 0.171226", \
          "0.141447, 0.146298, 0.166501", \
          "0.13687, 0.142046, 0.161171");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.200577, 0.209171, 0.247524", \
          "0.199681, 0.208964, 0.246928", \
          "0.20703, 0.215777, 0.254414");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.196968, 0.205879, 0.241931", \
          "0.196757, 0.204982, 0.241132", \
          "0.199085, 0.207153, 0.241739");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.136981, 0.141199, 0.158486", \
          "0.132976, 0.137446, 0.154211", \
          "0.129865, 0.134029, 0.150721");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.145891, 0.151296, 0.171226", \
          "0.141447, 0.146298, 0.166501", \
          "0.13687, 0.142046, 0.161171");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.200577, 0.209171, 0.247524", \
          "0.199681, 0.208964, 0.246928", \
          "0.20703, 0.215777, 0.254414");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.196968, 0.205879, 0.241931", \
          "0.196757, 0.204982, 0.241132", \
          "0.199085, 0.207153, 0.241739");
        }
      }
      timing () {
        related_pin : "BN";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0476045, 0.0511024, 0.0647796", \
          "0.0441694, 0.0470565, 0.0591487", \
          "0.0507205, 0.0539677, 0.0654295");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0454418, 0.0486842, 0.0605604", \
          "0.0421744, 0.0447971, 0.0549236", \
          "0.0480598, 0.0509361, 0.0610688");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.120414, 0.130278, 0.17373", \
          "0.104927, 0.114175, 0.158144", \
          "0.129805, 0.135122, 0.164795");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.120932, 0.13094, 0.174144", \
          "0.104541, 0.11393, 0.158062", \
          "0.128081, 0.133383, 0.163032");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0476045, 0.0511024, 0.0647796", \
          "0.0441694, 0.0470565, 0.0591487", \
          "0.0507205, 0.0539677, 0.0654295");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0454418, 0.0486842, 0.0605604", \
          "0.0421744, 0.0447971, 0.0549236", \
          "0.0480598, 0.0509361, 0.0610688");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.120414, 0.130278, 0.17373", \
          "0.104927, 0.114175, 0.158144", \
          "0.129805, 0.135122, 0.164795");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.120932, 0.13094, 0.174144", \
          "0.104541, 0.11393, 0.158062", \
          "0.128081, 0.133383, 0.163032");
        }
      }
    }
  }
}
