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
  cell (mcml_maj3_x1) {
    area : 156.038;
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
      capacitance : 0.0127376;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (AN) {
      direction : input;
      capacitance : 0.0127376;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (B) {
      direction : input;
      capacitance : 0.00954862;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (BN) {
      direction : input;
      capacitance : 0.00954862;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (C) {
      direction : input;
      capacitance : 0.00482341;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (CN) {
      direction : input;
      capacitance : 0.00482341;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    /* RFN: analog bias input (tail current bias), a static DC level: not a logic signal. */
    pin (RFN) {
      direction : input;
      capacitance : 0.0267141;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    /* RFP: analog bias input (load bias from the replica), a static DC level: not a logic signal. */
    pin (RFP) {
      direction : input;
      capacitance : 0.0267141;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (Z) {
      direction : output;
      function : "(A & B) | (A & C) | (B & C)";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_capacitance : 0.016;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.350439, 0.372586, 0.452506", \
          "0.346376, 0.368387, 0.448115", \
          "0.340129, 0.361924, 0.441954");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.365492, 0.386005, 0.456449", \
          "0.359757, 0.380053, 0.450847", \
          "0.352733, 0.373299, 0.444086");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.298132, 0.323811, 0.445937", \
          "0.297742, 0.324395, 0.445881", \
          "0.298815, 0.32445, 0.446981");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.303658, 0.330752, 0.458433", \
          "0.302469, 0.330241, 0.458103", \
          "0.301584, 0.32998, 0.457613");
        }
      }
      timing () {
        related_pin : "AN";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.350439, 0.372586, 0.452506", \
          "0.346376, 0.368387, 0.448115", \
          "0.340129, 0.361924, 0.441954");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.365492, 0.386005, 0.456449", \
          "0.359757, 0.380053, 0.450847", \
          "0.352733, 0.373299, 0.444086");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.298132, 0.323811, 0.445937", \
          "0.297742, 0.324395, 0.445881", \
          "0.298815, 0.32445, 0.446981");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.303658, 0.330752, 0.458433", \
          "0.302469, 0.330241, 0.458103", \
          "0.301584, 0.32998, 0.457613");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.263111, 0.281788, 0.348178", \
          "0.250018, 0.26892, 0.335082", \
          "0.234788, 0.253183, 0.317966");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.270251, 0.288998, 0.363112", \
          "0.257175, 0.275665, 0.349757", \
          "0.24129, 0.259101, 0.331932");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.295721, 0.324533, 0.457923", \
          "0.288145, 0.317501, 0.452637", \
          "0.263362, 0.295203, 0.434757");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.289989, 0.318956, 0.45053", \
          "0.283306, 0.313588, 0.446086", \
          "0.262988, 0.294151, 0.430864");
        }
      }
      timing () {
        related_pin : "BN";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.263111, 0.281788, 0.348178", \
          "0.250018, 0.26892, 0.335082", \
          "0.234788, 0.253183, 0.317966");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.270251, 0.288998, 0.363112", \
          "0.257175, 0.275665, 0.349757", \
          "0.24129, 0.259101, 0.331932");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.295721, 0.324533, 0.457923", \
          "0.288145, 0.317501, 0.452637", \
          "0.263362, 0.295203, 0.434757");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.289989, 0.318956, 0.45053", \
          "0.283306, 0.313588, 0.446086", \
          "0.262988, 0.294151, 0.430864");
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0772653, 0.0929817, 0.151975", \
          "0.0680161, 0.0833421, 0.140546", \
          "0.0689161, 0.0816273, 0.127296");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0845755, 0.101395, 0.160461", \
          "0.0731619, 0.0892654, 0.147996", \
          "0.0733639, 0.0858639, 0.130972");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.141242, 0.18121, 0.338385", \
          "0.123169, 0.164818, 0.328331", \
          "0.122373, 0.150908, 0.308025");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.173574, 0.211894, 0.362254", \
          "0.150187, 0.192808, 0.351189", \
          "0.126553, 0.160052, 0.323546");
        }
      }
      timing () {
        related_pin : "CN";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0772653, 0.0929817, 0.151975", \
          "0.0680161, 0.0833421, 0.140546", \
          "0.0689161, 0.0816273, 0.127296");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0845755, 0.101395, 0.160461", \
          "0.0731619, 0.0892654, 0.147996", \
          "0.0733639, 0.0858639, 0.130972");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.141242, 0.18121, 0.338385", \
          "0.123169, 0.164818, 0.328331", \
          "0.122373, 0.150908, 0.308025");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.173574, 0.211894, 0.362254", \
          "0.150187, 0.192808, 0.351189", \
          "0.126553, 0.160052, 0.323546");
        }
      }
    }
    pin (ZN) {
      direction : output;
      function : "!((A & B) | (A & C) | (B & C))";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_capacitance : 0.016;
      timing () {
        related_pin : "AN";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.365492, 0.386005, 0.456449", \
          "0.359757, 0.380053, 0.450847", \
          "0.352733, 0.373299, 0.444086");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.350439, 0.372586, 0.452506", \
          "0.346376, 0.368387, 0.448115", \
          "0.340129, 0.361924, 0.441954");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.303658, 0.330752, 0.458433", \
          "0.302469, 0.330241, 0.458103", \
          "0.301584, 0.32998, 0.457613");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.298132, 0.323811, 0.445937", \
          "0.297742, 0.324395, 0.445881", \
          "0.298815, 0.32445, 0.446981");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.365492, 0.386005, 0.456449", \
          "0.359757, 0.380053, 0.450847", \
          "0.352733, 0.373299, 0.444086");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.350439, 0.372586, 0.452506", \
          "0.346376, 0.368387, 0.448115", \
          "0.340129, 0.361924, 0.441954");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.303658, 0.330752, 0.458433", \
          "0.302469, 0.330241, 0.458103", \
          "0.301584, 0.32998, 0.457613");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.298132, 0.323811, 0.445937", \
          "0.297742, 0.324395, 0.445881", \
          "0.298815, 0.32445, 0.446981");
        }
      }
      timing () {
        related_pin : "BN";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.270251, 0.288998, 0.363112", \
          "0.257175, 0.275665, 0.349757", \
          "0.24129, 0.259101, 0.331932");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.263111, 0.281788, 0.348178", \
          "0.250018, 0.26892, 0.335082", \
          "0.234788, 0.253183, 0.317966");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.289989, 0.318956, 0.45053", \
          "0.283306, 0.313588, 0.446086", \
          "0.262988, 0.294151, 0.430864");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.295721, 0.324533, 0.457923", \
          "0.288145, 0.317501, 0.452637", \
          "0.263362, 0.295203, 0.434757");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.270251, 0.288998, 0.363112", \
          "0.257175, 0.275665, 0.349757", \
          "0.24129, 0.259101, 0.331932");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.263111, 0.281788, 0.348178", \
          "0.250018, 0.26892, 0.335082", \
          "0.234788, 0.253183, 0.317966");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.289989, 0.318956, 0.45053", \
          "0.283306, 0.313588, 0.446086", \
          "0.262988, 0.294151, 0.430864");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.295721, 0.324533, 0.457923", \
          "0.288145, 0.317501, 0.452637", \
          "0.263362, 0.295203, 0.434757");
        }
      }
      timing () {
        related_pin : "CN";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0845755, 0.101395, 0.160461", \
          "0.0731619, 0.0892654, 0.147996", \
          "0.0733639, 0.0858639, 0.130972");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0772653, 0.0929817, 0.151975", \
          "0.0680161, 0.0833421, 0.140546", \
          "0.0689161, 0.0816273, 0.127296");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.173574, 0.211894, 0.362254", \
          "0.150187, 0.192808, 0.351189", \
          "0.126553, 0.160052, 0.323546");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.141242, 0.18121, 0.338385", \
          "0.123169, 0.164818, 0.328331", \
          "0.122373, 0.150908, 0.308025");
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0845755, 0.101395, 0.160461", \
          "0.0731619, 0.0892654, 0.147996", \
          "0.0733639, 0.0858639, 0.130972");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0772653, 0.0929817, 0.151975", \
          "0.0680161, 0.0833421, 0.140546", \
          "0.0689161, 0.0816273, 0.127296");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.173574, 0.211894, 0.362254", \
          "0.150187, 0.192808, 0.351189", \
          "0.126553, 0.160052, 0.323546");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.141242, 0.18121, 0.338385", \
          "0.123169, 0.164818, 0.328331", \
          "0.122373, 0.150908, 0.308025");
        }
      }
    }
  }
}
