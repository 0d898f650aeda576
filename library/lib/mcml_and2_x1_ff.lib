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
  cell (mcml_and2_x1) {
    area : 56.2464;
    dont_use : true;
    cell_leakage_power : 55054.3;
    leakage_power () {
      value : 55054.3;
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
      capacitance : 0.00548353;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (AN) {
      direction : input;
      capacitance : 0.00548353;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (B) {
      direction : input;
      capacitance : 0.00569013;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (BN) {
      direction : input;
      capacitance : 0.00569013;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    /* RFN: analog bias input (tail current bias), a static DC level: not a logic signal. */
    pin (RFN) {
      direction : input;
      capacitance : 0.0121297;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    /* RFP: analog bias input (load bias from the replica), a static DC level: not a logic signal. */
    pin (RFP) {
      direction : input;
      capacitance : 0.0121297;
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
          values ("0.103937, 0.121713, 0.19329", \
          "0.0968175, 0.115089, 0.186634", \
          "0.100676, 0.115741, 0.183689");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0744171, 0.0931706, 0.157397", \
          "0.0669635, 0.0861353, 0.150856", \
          "0.0629033, 0.0792184, 0.138579");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.146958, 0.177486, 0.310247", \
          "0.144526, 0.174499, 0.309579", \
          "0.146602, 0.174514, 0.305763");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.133695, 0.173837, 0.329795", \
          "0.126225, 0.168063, 0.32817", \
          "0.126322, 0.163757, 0.322667");
        }
      }
      timing () {
        related_pin : "AN";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.103937, 0.121713, 0.19329", \
          "0.0968175, 0.115089, 0.186634", \
          "0.100676, 0.115741, 0.183689");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0744171, 0.0931706, 0.157397", \
          "0.0669635, 0.0861353, 0.150856", \
          "0.0629033, 0.0792184, 0.138579");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.146958, 0.177486, 0.310247", \
          "0.144526, 0.174499, 0.309579", \
          "0.146602, 0.174514, 0.305763");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.133695, 0.173837, 0.329795", \
          "0.126225, 0.168063, 0.32817", \
          "0.126322, 0.163757, 0.322667");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0572201, 0.0747572, 0.134186", \
          "0.0497209, 0.0644882, 0.121263", \
          "0.0543166, 0.067229, 0.110133");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0519247, 0.068196, 0.127918", \
          "0.0467071, 0.0607739, 0.11622", \
          "0.0460856, 0.0601913, 0.106025");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.100579, 0.139301, 0.292079", \
          "0.0752408, 0.116298, 0.278418", \
          "0.095745, 0.111563, 0.256616");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.121182, 0.164386, 0.337219", \
          "0.0963071, 0.141259, 0.324562", \
          "0.12003, 0.133041, 0.300835");
        }
      }
      timing () {
        related_pin : "BN";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0572201, 0.0747572, 0.134186", \
          "0.0497209, 0.0644882, 0.121263", \
          "0.0543166, 0.067229, 0.110133");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0519247, 0.068196, 0.127918", \
          "0.0467071, 0.0607739, 0.11622", \
          "0.0460856, 0.0601913, 0.106025");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.100579, 0.139301, 0.292079", \
          "0.0752408, 0.116298, 0.278418", \
          "0.095745, 0.111563, 0.256616");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.121182, 0.164386, 0.337219", \
          "0.0963071, 0.141259, 0.324562", \
          "0.12003, 0.133041, 0.300835");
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
          values ("0.0744171, 0.0931706, 0.157397", \
          "0.0669635, 0.0861353, 0.150856", \
          "0.0629033, 0.0792184, 0.138579");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.103937, 0.121713, 0.19329", \
          "0.0968175, 0.115089, 0.186634", \
          "0.100676, 0.115741, 0.183689");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.133695, 0.173837, 0.329795", \
          "0.126225, 0.168063, 0.32817", \
          "0.126322, 0.163757, 0.322667");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.146958, 0.177486, 0.310247", \
          "0.144526, 0.174499, 0.309579", \
          "0.146602, 0.174514, 0.305763");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0744171, 0.0931706, 0.157397", \
          "0.0669635, 0.0861353, 0.150856", \
          "0.0629033, 0.0792184, 0.138579");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.103937, 0.121713, 0.19329", \
          "0.0968175, 0.115089, 0.186634", \
          "0.100676, 0.115741, 0.183689");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.133695, 0.173837, 0.329795", \
          "0.126225, 0.168063, 0.32817", \
          "0.126322, 0.163757, 0.322667");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.146958, 0.177486, 0.310247", \
          "0.144526, 0.174499, 0.309579", \
          "0.146602, 0.174514, 0.305763");
        }
      }
      timing () {
        related_pin : "BN";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0519247, 0.068196, 0.127918", \
          "0.0467071, 0.0607739, 0.11622", \
          "0.0460856, 0.0601913, 0.106025");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0572201, 0.0747572, 0.134186", \
          "0.0497209, 0.0644882, 0.121263", \
          "0.0543166, 0.067229, 0.110133");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.121182, 0.164386, 0.337219", \
          "0.0963071, 0.141259, 0.324562", \
          "0.12003, 0.133041, 0.300835");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.100579, 0.139301, 0.292079", \
          "0.0752408, 0.116298, 0.278418", \
          "0.095745, 0.111563, 0.256616");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0519247, 0.068196, 0.127918", \
          "0.0467071, 0.0607739, 0.11622", \
          "0.0460856, 0.0601913, 0.106025");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0572201, 0.0747572, 0.134186", \
          "0.0497209, 0.0644882, 0.121263", \
          "0.0543166, 0.067229, 0.110133");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.121182, 0.164386, 0.337219", \
          "0.0963071, 0.141259, 0.324562", \
          "0.12003, 0.133041, 0.300835");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.100579, 0.139301, 0.292079", \
          "0.0752408, 0.116298, 0.278418", \
          "0.095745, 0.111563, 0.256616");
        }
      }
    }
  }
}
