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
  cell (mcml_maj3_x1) {
    area : 156.038;
    dont_use : true;
    cell_leakage_power : 79987.3;
    leakage_power () {
      value : 79987.3;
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
      capacitance : 0.0120838;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (AN) {
      direction : input;
      capacitance : 0.0120838;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (B) {
      direction : input;
      capacitance : 0.0091208;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (BN) {
      direction : input;
      capacitance : 0.0091208;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (C) {
      direction : input;
      capacitance : 0.00469833;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (CN) {
      direction : input;
      capacitance : 0.00469833;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    /* RFN: analog bias input (tail current bias), a static DC level: not a logic signal. */
    pin (RFN) {
      direction : input;
      capacitance : 0.0253735;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    /* RFP: analog bias input (load bias from the replica), a static DC level: not a logic signal. */
    pin (RFP) {
      direction : input;
      capacitance : 0.0253735;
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
          values ("0.394296, 0.418659, 0.508412", \
          "0.389927, 0.414244, 0.503727", \
          "0.383066, 0.407383, 0.497111");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.411494, 0.43468, 0.516483", \
          "0.405636, 0.428832, 0.510986", \
          "0.397987, 0.421209, 0.503322");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.345961, 0.373292, 0.501648", \
          "0.346159, 0.373846, 0.501981", \
          "0.347453, 0.374675, 0.502908");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.352048, 0.381662, 0.515843", \
          "0.352535, 0.381558, 0.515637", \
          "0.353266, 0.382619, 0.516272");
        }
      }
      timing () {
        related_pin : "AN";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.394296, 0.418659, 0.508412", \
          "0.389927, 0.414244, 0.503727", \
          "0.383066, 0.407383, 0.497111");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.411494, 0.43468, 0.516483", \
          "0.405636, 0.428832, 0.510986", \
          "0.397987, 0.421209, 0.503322");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.345961, 0.373292, 0.501648", \
          "0.346159, 0.373846, 0.501981", \
          "0.347453, 0.374675, 0.502908");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.352048, 0.381662, 0.515843", \
          "0.352535, 0.381558, 0.515637", \
          "0.353266, 0.382619, 0.516272");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.293094, 0.314252, 0.390205", \
          "0.282177, 0.303107, 0.378927", \
          "0.268227, 0.28854, 0.363231");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.301724, 0.322737, 0.40325", \
          "0.291127, 0.311938, 0.392308", \
          "0.276367, 0.296691, 0.375941");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.340048, 0.371396, 0.514622", \
          "0.333042, 0.365334, 0.509884", \
          "0.313496, 0.346816, 0.494881");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.329623, 0.361412, 0.501142", \
          "0.32437, 0.356501, 0.497254", \
          "0.307764, 0.340816, 0.48456");
        }
      }
      timing () {
        related_pin : "BN";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.293094, 0.314252, 0.390205", \
          "0.282177, 0.303107, 0.378927", \
          "0.268227, 0.28854, 0.363231");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.301724, 0.322737, 0.40325", \
          "0.291127, 0.311938, 0.392308", \
          "0.276367, 0.296691, 0.375941");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.340048, 0.371396, 0.514622", \
          "0.333042, 0.365334, 0.509884", \
          "0.313496, 0.346816, 0.494881");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.329623, 0.361412, 0.501142", \
          "0.32437, 0.356501, 0.497254", \
          "0.307764, 0.340816, 0.48456");
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0867395, 0.104845, 0.170914", \
          "0.0792178, 0.0952708, 0.161174", \
          "0.0810062, 0.0952523, 0.148936");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0939685, 0.112707, 0.180365", \
          "0.0850449, 0.102452, 0.169556", \
          "0.0854186, 0.0991477, 0.153845");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.155866, 0.198629, 0.362754", \
          "0.142154, 0.186152, 0.355896", \
          "0.141154, 0.175843, 0.341636");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.185886, 0.226802, 0.385903", \
          "0.168511, 0.212242, 0.377859", \
          "0.147762, 0.187776, 0.356695");
        }
      }
      timing () {
        related_pin : "CN";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0867395, 0.104845, 0.170914", \
          "0.0792178, 0.0952708, 0.161174", \
          "0.0810062, 0.0952523, 0.148936");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0939685, 0.112707, 0.180365", \
          "0.0850449, 0.102452, 0.169556", \
          "0.0854186, 0.0991477, 0.153845");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.155866, 0.198629, 0.362754", \
          "0.142154, 0.186152, 0.355896", \
          "0.141154, 0.175843, 0.341636");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.185886, 0.226802, 0.385903", \
          "0.168511, 0.212242, 0.377859", \
          "0.147762, 0.187776, 0.356695");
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
          values ("0.411494, 0.43468, 0.516483", \
          "0.405636, 0.428832, 0.510986", \
          "0.397987, 0.421209, 0.503322");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.394296, 0.418659, 0.508412", \
          "0.389927, 0.414244, 0.503727", \
          "0.383066, 0.407383, 0.497111");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.352048, 0.381662, 0.515843", \
          "0.352535, 0.381558, 0.515637", \
          "0.353266, 0.382619, 0.516272");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.345961, 0.373292, 0.501648", \
          "0.346159, 0.373846, 0.501981", \
          "0.347453, 0.374675, 0.502908");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.411494, 0.43468, 0.516483", \
          "0.405636, 0.428832, 0.510986", \
          "0.397987, 0.421209, 0.503322");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.394296, 0.418659, 0.508412", \
          "0.389927, 0.414244, 0.503727", \
          "0.383066, 0.407383, 0.497111");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.352048, 0.381662, 0.515843", \
          "0.352535, 0.381558, 0.515637", \
          "0.353266, 0.382619, 0.516272");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.345961, 0.373292, 0.501648", \
          "0.346159, 0.373846, 0.501981", \
          "0.347453, 0.374675, 0.502908");
        }
      }
      timing () {
        related_pin : "BN";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.301724, 0.322737, 0.40325", \
          "0.291127, 0.311938, 0.392308", \
          "0.276367, 0.296691, 0.375941");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.293094, 0.314252, 0.390205", \
          "0.282177, 0.303107, 0.378927", \
          "0.268227, 0.28854, 0.363231");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.329623, 0.361412, 0.501142", \
          "0.32437, 0.356501, 0.497254", \
          "0.307764, 0.340816, 0.48456");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.340048, 0.371396, 0.514622", \
          "0.333042, 0.365334, 0.509884", \
          "0.313496, 0.346816, 0.494881");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.301724, 0.322737, 0.40325", \
          "0.291127, 0.311938, 0.392308", \
          "0.276367, 0.296691, 0.375941");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.293094, 0.314252, 0.390205", \
          "0.282177, 0.303107, 0.378927", \
          "0.268227, 0.28854, 0.363231");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.329623, 0.361412, 0.501142", \
          "0.32437, 0.356501, 0.497254", \
          "0.307764, 0.340816, 0.48456");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.340048, 0.371396, 0.514622", \
          "0.333042, 0.365334, 0.509884", \
          "0.313496, 0.346816, 0.494881");
        }
      }
      timing () {
        related_pin : "CN";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0939685, 0.112707, 0.180365", \
          "0.0850449, 0.102452, 0.169556", \
          "0.0854186, 0.0991477, 0.153845");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0867395, 0.104845, 0.170914", \
          "0.0792178, 0.0952708, 0.161174", \
          "0.0810062, 0.0952523, 0.148936");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.185886, 0.226802, 0.385903", \
          "0.168511, 0.212242, 0.377859", \
          "0.147762, 0.187776, 0.356695");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.155866, 0.198629, 0.362754", \
          "0.142154, 0.186152, 0.355896", \
          "0.141154, 0.175843, 0.341636");
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0939685, 0.112707, 0.180365", \
          "0.0850449, 0.102452, 0.169556", \
          "0.0854186, 0.0991477, 0.153845");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0867395, 0.104845, 0.170914", \
          "0.0792178, 0.0952708, 0.161174", \
          "0.0810062, 0.0952523, 0.148936");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.185886, 0.226802, 0.385903", \
          "0.168511, 0.212242, 0.377859", \
          "0.147762, 0.187776, 0.356695");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.155866, 0.198629, 0.362754", \
          "0.142154, 0.186152, 0.355896", \
          "0.141154, 0.175843, 0.341636");
        }
      }
    }
  }
}
