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
  cell (mcml_and2_x4) {
    area : 168.739;
    dont_use : true;
    cell_leakage_power : 161918;
    leakage_power () {
      value : 161918;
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
      capacitance : 0.0191381;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (AN) {
      direction : input;
      capacitance : 0.0191381;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (B) {
      direction : input;
      capacitance : 0.01948;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (BN) {
      direction : input;
      capacitance : 0.01948;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    /* RFN: analog bias input (tail current bias), a static DC level: not a logic signal. */
    pin (RFN) {
      direction : input;
      capacitance : 0.0434028;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    /* RFP: analog bias input (load bias from the replica), a static DC level: not a logic signal. */
    pin (RFP) {
      direction : input;
      capacitance : 0.0434028;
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
          values ("0.101943, 0.107445, 0.129065", \
          "0.0956097, 0.101616, 0.122568", \
          "0.101659, 0.106073, 0.12452");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0661057, 0.0709895, 0.0895327", \
          "0.0601888, 0.0647804, 0.0831066", \
          "0.0570559, 0.0618759, 0.0782433");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.132962, 0.139754, 0.171023", \
          "0.129627, 0.137127, 0.168284", \
          "0.13692, 0.142566, 0.169532");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.121603, 0.131856, 0.176374", \
          "0.112974, 0.124844, 0.169952", \
          "0.12061, 0.129474, 0.170235");
        }
      }
      timing () {
        related_pin : "AN";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.101943, 0.107445, 0.129065", \
          "0.0956097, 0.101616, 0.122568", \
          "0.101659, 0.106073, 0.12452");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0661057, 0.0709895, 0.0895327", \
          "0.0601888, 0.0647804, 0.0831066", \
          "0.0570559, 0.0618759, 0.0782433");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.132962, 0.139754, 0.171023", \
          "0.129627, 0.137127, 0.168284", \
          "0.13692, 0.142566, 0.169532");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.121603, 0.131856, 0.176374", \
          "0.112974, 0.124844, 0.169952", \
          "0.12061, 0.129474, 0.170235");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.049733, 0.0538467, 0.0702176", \
          "0.0464959, 0.0496141, 0.0638487", \
          "0.0526764, 0.0564116, 0.0696805");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0464645, 0.0505055, 0.0656993", \
          "0.0439101, 0.0470926, 0.0604258", \
          "0.0439625, 0.0477207, 0.0617062");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.0838957, 0.092937, 0.134768", \
          "0.0668289, 0.0749922, 0.116975", \
          "0.101943, 0.105454, 0.125863");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.102957, 0.114192, 0.162927", \
          "0.0873219, 0.0967922, 0.14532", \
          "0.123979, 0.126429, 0.150927");
        }
      }
      timing () {
        related_pin : "BN";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.049733, 0.0538467, 0.0702176", \
          "0.0464959, 0.0496141, 0.0638487", \
          "0.0526764, 0.0564116, 0.0696805");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0464645, 0.0505055, 0.0656993", \
          "0.0439101, 0.0470926, 0.0604258", \
          "0.0439625, 0.0477207, 0.0617062");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.0838957, 0.092937, 0.134768", \
          "0.0668289, 0.0749922, 0.116975", \
          "0.101943, 0.105454, 0.125863");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.102957, 0.114192, 0.162927", \
          "0.0873219, 0.0967922, 0.14532", \
          "0.123979, 0.126429, 0.150927");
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
          values ("0.0661057, 0.0709895, 0.0895327", \
          "0.0601888, 0.0647804, 0.0831066", \
          "0.0570559, 0.0618759, 0.0782433");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.101943, 0.107445, 0.129065", \
          "0.0956097, 0.101616, 0.122568", \
          "0.101659, 0.106073, 0.12452");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.121603, 0.131856, 0.176374", \
          "0.112974, 0.124844, 0.169952", \
          "0.12061, 0.129474, 0.170235");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.132962, 0.139754, 0.171023", \
          "0.129627, 0.137127, 0.168284", \
          "0.13692, 0.142566, 0.169532");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0661057, 0.0709895, 0.0895327", \
          "0.0601888, 0.0647804, 0.0831066", \
          "0.0570559, 0.0618759, 0.0782433");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.101943, 0.107445, 0.129065", \
          "0.0956097, 0.101616, 0.122568", \
          "0.101659, 0.106073, 0.12452");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.121603, 0.131856, 0.176374", \
          "0.112974, 0.124844, 0.169952", \
          "0.12061, 0.129474, 0.170235");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.132962, 0.139754, 0.171023", \
          "0.129627, 0.137127, 0.168284", \
          "0.13692, 0.142566, 0.169532");
        }
      }
      timing () {
        related_pin : "BN";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0464645, 0.0505055, 0.0656993", \
          "0.0439101, 0.0470926, 0.0604258", \
          "0.0439625, 0.0477207, 0.0617062");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.049733, 0.0538467, 0.0702176", \
          "0.0464959, 0.0496141, 0.0638487", \
          "0.0526764, 0.0564116, 0.0696805");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.102957, 0.114192, 0.162927", \
          "0.0873219, 0.0967922, 0.14532", \
          "0.123979, 0.126429, 0.150927");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.0838957, 0.092937, 0.134768", \
          "0.0668289, 0.0749922, 0.116975", \
          "0.101943, 0.105454, 0.125863");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0464645, 0.0505055, 0.0656993", \
          "0.0439101, 0.0470926, 0.0604258", \
          "0.0439625, 0.0477207, 0.0617062");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.049733, 0.0538467, 0.0702176", \
          "0.0464959, 0.0496141, 0.0638487", \
          "0.0526764, 0.0564116, 0.0696805");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.102957, 0.114192, 0.162927", \
          "0.0873219, 0.0967922, 0.14532", \
          "0.123979, 0.126429, 0.150927");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.0838957, 0.092937, 0.134768", \
          "0.0668289, 0.0749922, 0.116975", \
          "0.101943, 0.105454, 0.125863");
        }
      }
    }
  }
}
