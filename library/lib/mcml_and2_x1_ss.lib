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
  cell (mcml_and2_x1) {
    area : 56.2464;
    dont_use : true;
    cell_leakage_power : 40479.4;
    leakage_power () {
      value : 40479.4;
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
      capacitance : 0.00515006;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (AN) {
      direction : input;
      capacitance : 0.00515006;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (B) {
      direction : input;
      capacitance : 0.00534183;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (BN) {
      direction : input;
      capacitance : 0.00534183;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    /* RFN: analog bias input (tail current bias), a static DC level: not a logic signal. */
    pin (RFN) {
      direction : input;
      capacitance : 0.0114406;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    /* RFP: analog bias input (load bias from the replica), a static DC level: not a logic signal. */
    pin (RFP) {
      direction : input;
      capacitance : 0.0114406;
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
          values ("0.119199, 0.139328, 0.219234", \
          "0.113604, 0.13365, 0.213112", \
          "0.116296, 0.133853, 0.209839");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0806217, 0.100953, 0.171359", \
          "0.0731785, 0.0933178, 0.164845", \
          "0.0692362, 0.0867806, 0.152103");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.157103, 0.1872, 0.322378", \
          "0.154949, 0.185897, 0.321933", \
          "0.159272, 0.186227, 0.318112");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.148484, 0.191668, 0.356414", \
          "0.142114, 0.186718, 0.355657", \
          "0.144184, 0.184533, 0.350967");
        }
      }
      timing () {
        related_pin : "AN";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.119199, 0.139328, 0.219234", \
          "0.113604, 0.13365, 0.213112", \
          "0.116296, 0.133853, 0.209839");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0806217, 0.100953, 0.171359", \
          "0.0731785, 0.0933178, 0.164845", \
          "0.0692362, 0.0867806, 0.152103");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.157103, 0.1872, 0.322378", \
          "0.154949, 0.185897, 0.321933", \
          "0.159272, 0.186227, 0.318112");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.148484, 0.191668, 0.356414", \
          "0.142114, 0.186718, 0.355657", \
          "0.144184, 0.184533, 0.350967");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0643575, 0.0838669, 0.151087", \
          "0.0581371, 0.074444, 0.140376", \
          "0.063965, 0.0785084, 0.129073");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0575733, 0.0755726, 0.140663", \
          "0.0531376, 0.0683559, 0.130981", \
          "0.053999, 0.0694643, 0.120137");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.108994, 0.14881, 0.304332", \
          "0.0888634, 0.130484, 0.294031", \
          "0.103951, 0.127014, 0.279365");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.129895, 0.175686, 0.357414", \
          "0.111957, 0.158189, 0.348015", \
          "0.129477, 0.152787, 0.331087");
        }
      }
      timing () {
        related_pin : "BN";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0643575, 0.0838669, 0.151087", \
          "0.0581371, 0.074444, 0.140376", \
          "0.063965, 0.0785084, 0.129073");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0575733, 0.0755726, 0.140663", \
          "0.0531376, 0.0683559, 0.130981", \
          "0.053999, 0.0694643, 0.120137");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.108994, 0.14881, 0.304332", \
          "0.0888634, 0.130484, 0.294031", \
          "0.103951, 0.127014, 0.279365");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.129895, 0.175686, 0.357414", \
          "0.111957, 0.158189, 0.348015", \
          "0.129477, 0.152787, 0.331087");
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
          values ("0.0806217, 0.100953, 0.171359", \
          "0.0731785, 0.0933178, 0.164845", \
          "0.0692362, 0.0867806, 0.152103");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.119199, 0.139328, 0.219234", \
          "0.113604, 0.13365, 0.213112", \
          "0.116296, 0.133853, 0.209839");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.148484, 0.191668, 0.356414", \
          "0.142114, 0.186718, 0.355657", \
          "0.144184, 0.184533, 0.350967");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.157103, 0.1872, 0.322378", \
          "0.154949, 0.185897, 0.321933", \
          "0.159272, 0.186227, 0.318112");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0806217, 0.100953, 0.171359", \
          "0.0731785, 0.0933178, 0.164845", \
          "0.0692362, 0.0867806, 0.152103");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.119199, 0.139328, 0.219234", \
          "0.113604, 0.13365, 0.213112", \
          "0.116296, 0.133853, 0.209839");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.148484, 0.191668, 0.356414", \
          "0.142114, 0.186718, 0.355657", \
          "0.144184, 0.184533, 0.350967");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.157103, 0.1872, 0.322378", \
          "0.154949, 0.185897, 0.321933", \
          "0.159272, 0.186227, 0.318112");
        }
      }
      timing () {
        related_pin : "BN";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0575733, 0.0755726, 0.140663", \
          "0.0531376, 0.0683559, 0.130981", \
          "0.053999, 0.0694643, 0.120137");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0643575, 0.0838669, 0.151087", \
          "0.0581371, 0.074444, 0.140376", \
          "0.063965, 0.0785084, 0.129073");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.129895, 0.175686, 0.357414", \
          "0.111957, 0.158189, 0.348015", \
          "0.129477, 0.152787, 0.331087");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.108994, 0.14881, 0.304332", \
          "0.0888634, 0.130484, 0.294031", \
          "0.103951, 0.127014, 0.279365");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0575733, 0.0755726, 0.140663", \
          "0.0531376, 0.0683559, 0.130981", \
          "0.053999, 0.0694643, 0.120137");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0643575, 0.0838669, 0.151087", \
          "0.0581371, 0.074444, 0.140376", \
          "0.063965, 0.0785084, 0.129073");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.129895, 0.175686, 0.357414", \
          "0.111957, 0.158189, 0.348015", \
          "0.129477, 0.152787, 0.331087");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.108994, 0.14881, 0.304332", \
          "0.0888634, 0.130484, 0.294031", \
          "0.103951, 0.127014, 0.279365");
        }
      }
    }
  }
}
