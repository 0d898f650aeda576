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
  cell (mcml_buf_x1) {
    area : 23.5872;
    dont_use : true;
    cell_leakage_power : 40051.2;
    leakage_power () {
      value : 40051.2;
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
      capacitance : 0.00289549;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (AN) {
      direction : input;
      capacitance : 0.00289549;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    /* RFN: analog bias input (tail current bias), a static DC level: not a logic signal. */
    pin (RFN) {
      direction : input;
      capacitance : 0.0103667;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    /* RFP: analog bias input (load bias from the replica), a static DC level: not a logic signal. */
    pin (RFP) {
      direction : input;
      capacitance : 0.0103667;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (Z) {
      direction : output;
      function : "A";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_capacitance : 0.016;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0362239, 0.055682, 0.134644", \
          "0.0361829, 0.0525964, 0.130208", \
          "0.0394585, 0.0586931, 0.127821");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0366139, 0.0561545, 0.134812", \
          "0.0363577, 0.0528593, 0.130199", \
          "0.0395668, 0.0587741, 0.127804");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.0621553, 0.10684, 0.277025", \
          "0.0602991, 0.102856, 0.274965", \
          "0.106372, 0.124827, 0.276587");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.0626829, 0.106973, 0.27651", \
          "0.0608318, 0.10312, 0.274512", \
          "0.106814, 0.125452, 0.276495");
        }
      }
      timing () {
        related_pin : "AN";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0362239, 0.055682, 0.134644", \
          "0.0361829, 0.0525964, 0.130208", \
          "0.0394585, 0.0586931, 0.127821");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0366139, 0.0561545, 0.134812", \
          "0.0363577, 0.0528593, 0.130199", \
          "0.0395668, 0.0587741, 0.127804");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.0621553, 0.10684, 0.277025", \
          "0.0602991, 0.102856, 0.274965", \
          "0.106372, 0.124827, 0.276587");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.0626829, 0.106973, 0.27651", \
          "0.0608318, 0.10312, 0.274512", \
          "0.106814, 0.125452, 0.276495");
        }
      }
    }
    pin (ZN) {
      direction : output;
      function : "!(A)";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_capacitance : 0.016;
      timing () {
        related_pin : "AN";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0362239, 0.055682, 0.134644", \
          "0.0361829, 0.0525964, 0.130208", \
          "0.0394585, 0.0586931, 0.127821");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0366139, 0.0561545, 0.134812", \
          "0.0363577, 0.0528593, 0.130199", \
          "0.0395668, 0.0587741, 0.127804");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.0621553, 0.10684, 0.277025", \
          "0.0602991, 0.102856, 0.274965", \
          "0.106372, 0.124827, 0.276587");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.0626829, 0.106973, 0.27651", \
          "0.0608318, 0.10312, 0.274512", \
          "0.106814, 0.125452, 0.276495");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0362239, 0.055682, 0.134644", \
          "0.0361829, 0.0525964, 0.130208", \
          "0.0394585, 0.0586931, 0.127821");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0366139, 0.0561545, 0.134812", \
          "0.0363577, 0.0528593, 0.130199", \
          "0.0395668, 0.0587741, 0.127804");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.0621553, 0.10684, 0.277025", \
          "0.0602991, 0.102856, 0.274965", \
          "0.106372, 0.124827, 0.276587");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.0626829, 0.106973, 0.27651", \
          "0.0608318, 0.10312, 0.274512", \
          "0.106814, 0.125452, 0.276495");
        }
      }
    }
  }
}
