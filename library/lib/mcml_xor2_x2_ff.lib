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
  cell (mcml_xor2_x2) {
    area : 128.822;
    dont_use : true;
    cell_leakage_power : 109246;
    leakage_power () {
      value : 109246;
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
      capacitance : 0.0105468;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (AN) {
      direction : input;
      capacitance : 0.0105468;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (B) {
      direction : input;
      capacitance : 0.0188695;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (BN) {
      direction : input;
      capacitance : 0.0188695;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    /* RFN: analog bias input (tail current bias), a static DC level: not a logic signal. */
    pin (RFN) {
      direction : input;
      capacitance : 0.0250657;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    /* RFP: analog bias input (load bias from the replica), a static DC level: not a logic signal. */
    pin (RFP) {
      direction : input;
      capacitance : 0.0250657;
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
          values ("0.138327, 0.147811, 0.183533", \
          "0.134095, 0.142947, 0.178788", \
          "0.12887, 0.137212, 0.173004");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.129009, 0.136974, 0.165965", \
          "0.124055, 0.132755, 0.161861", \
          "0.120706, 0.128862, 0.157854");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.197033, 0.213313, 0.283243", \
          "0.197423, 0.213503, 0.282177", \
          "0.19777, 0.213628, 0.281653");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.199203, 0.216383, 0.289444", \
          "0.198066, 0.215227, 0.288609", \
          "0.200847, 0.217619, 0.292078");
        }
      }
      timing () {
        related_pin : "AN";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.138327, 0.147811, 0.183533", \
          "0.134095, 0.142947, 0.178788", \
          "0.12887, 0.137212, 0.173004");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.129009, 0.136974, 0.165965", \
          "0.124055, 0.132755, 0.161861", \
          "0.120706, 0.128862, 0.157854");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.197033, 0.213313, 0.283243", \
          "0.197423, 0.213503, 0.282177", \
          "0.19777, 0.213628, 0.281653");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.199203, 0.216383, 0.289444", \
          "0.198066, 0.215227, 0.288609", \
          "0.200847, 0.217619, 0.292078");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0458108, 0.0520671, 0.0757974", \
          "0.0407856, 0.0458459, 0.0657508", \
          "0.0454107, 0.0507572, 0.0687163");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0467508, 0.0533387, 0.0791941", \
          "0.0417669, 0.0471988, 0.0689541", \
          "0.0467866, 0.0526396, 0.0723125");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.121469, 0.142782, 0.225691", \
          "0.0977674, 0.118001, 0.205151", \
          "0.116496, 0.123255, 0.183358");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.121063, 0.142385, 0.225746", \
          "0.0982931, 0.118284, 0.205396", \
          "0.118173, 0.124814, 0.184505");
        }
      }
      timing () {
        related_pin : "BN";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0458108, 0.0520671, 0.0757974", \
          "0.0407856, 0.0458459, 0.0657508", \
          "0.0454107, 0.0507572, 0.0687163");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0467508, 0.0533387, 0.0791941", \
          "0.0417669, 0.0471988, 0.0689541", \
          "0.0467866, 0.0526396, 0.0723125");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.121469, 0.142782, 0.225691", \
          "0.0977674, 0.118001, 0.205151", \
          "0.116496, 0.123255, 0.183358");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.121063, 0.142385, 0.225746", \
          "0.0982931, 0.118284, 0.205396", \
          "0.118173, 0.124814, 0.184505");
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
          values ("0.129009, 0.136974, 0.165965", \
          "0.124055, 0.132755, 0.161861", \
          "0.120706, 0.128862, 0.157854");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.138327, 0.147811, 0.183533", \
          "0.134095, 0.142947, 0.178788", \
          "0.12887, 0.137212, 0.173004");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.199203, 0.216383, 0.289444", \
          "0.198066, 0.215227, 0.288609", \
          "0.200847, 0.217619, 0.292078");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.197033, 0.213313, 0.283243", \
          "0.197423, 0.213503, 0.282177", \
          "0.19777, 0.213628, 0.281653");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.129009, 0.136974, 0.165965", \
          "0.124055, 0.132755, 0.161861", \
          "0.120706, 0.128862, 0.157854");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.138327, 0.147811, 0.183533", \
          "0.134095, 0.142947, 0.178788", \
          "0.12887, 0.137212, 0.173004");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.199203, 0.216383, 0.289444", \
          "0.198066, 0.215227, 0.288609", \
          "0.200847, 0.217619, 0.292078");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.197033, 0.213313, 0.283243", \
          "0.197423, 0.213503, 0.282177", \
          "0.19777, 0.213628, 0.281653");
        }
      }
      timing () {
        related_pin : "BN";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0467508, 0.0533387, 0.0791941", \
          "0.0417669, 0.0471988, 0.0689541", \
          "0.0467866, 0.0526396, 0.0723125");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0458108, 0.0520671, 0.0757974", \
          "0.0407856, 0.0458459, 0.0657508", \
          "0.0454107, 0.0507572, 0.0687163");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.121063, 0.142385, 0.225746", \
          "0.0982931, 0.118284, 0.205396", \
          "0.118173, 0.124814, 0.184505");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.121469, 0.142782, 0.225691", \
          "0.0977674, 0.118001, 0.205151", \
          "0.116496, 0.123255, 0.183358");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0467508, 0.0533387, 0.0791941", \
          "0.0417669, 0.0471988, 0.0689541", \
          "0.0467866, 0.0526396, 0.0723125");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0458108, 0.0520671, 0.0757974", \
          "0.0407856, 0.0458459, 0.0657508", \
          "0.0454107, 0.0507572, 0.0687163");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.121063, 0.142385, 0.225746", \
          "0.0982931, 0.118284, 0.205396", \
          "0.118173, 0.124814, 0.184505");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.121469, 0.142782, 0.225691", \
          "0.0977674, 0.118001, 0.205151", \
          "0.116496, 0.123255, 0.183358");
        }
      }
    }
  }
}
