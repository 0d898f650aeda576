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
  cell (mcml_xor3_x4) {
    area : 469.93;
    dont_use : true;
    cell_leakage_power : 375997;
    leakage_power () {
      value : 375997;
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
      capacitance : 0.0198413;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (AN) {
      direction : input;
      capacitance : 0.0198413;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (B) {
      direction : input;
      capacitance : 0.0352715;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (BN) {
      direction : input;
      capacitance : 0.0352715;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (C) {
      direction : input;
      capacitance : 0.0358978;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (CN) {
      direction : input;
      capacitance : 0.0358978;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    /* RFN: analog bias input (tail current bias), a static DC level: not a logic signal. */
    pin (RFN) {
      direction : input;
      capacitance : 0.0957871;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    /* RFP: analog bias input (load bias from the replica), a static DC level: not a logic signal. */
    pin (RFP) {
      direction : input;
      capacitance : 0.0957871;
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
          values ("0.333252, 0.338453, 0.358792", \
          "0.328165, 0.333534, 0.353691", \
          "0.322228, 0.327369, 0.347689");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.320644, 0.325383, 0.344528", \
          "0.316086, 0.32099, 0.339978", \
          "0.30918, 0.31412, 0.333359");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.28392, 0.292359, 0.327469", \
          "0.284133, 0.292137, 0.327876", \
          "0.285115, 0.293748, nan");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.287529, 0.296097, 0.331233", \
          "0.287904, 0.295775, 0.331769", \
          "0.289313, 0.297853, nan");
        }
      }
      timing () {
        related_pin : "AN";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.333252, 0.338453, 0.358792", \
          "0.328165, 0.333534, 0.353691", \
          "0.322228, 0.327369, 0.347689");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.320644, 0.325383, 0.344528", \
          "0.316086, 0.32099, 0.339978", \
          "0.30918, 0.31412, 0.333359");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.28392, 0.292359, 0.327469", \
          "0.284133, 0.292137, 0.327876", \
          "0.285115, 0.293748, nan");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.287529, 0.296097, 0.331233", \
          "0.287904, 0.295775, 0.331769", \
          "0.289313, 0.297853, nan");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.22947, 0.234401, 0.25209", \
          "0.218533, 0.223132, 0.241174", \
          "0.208189, 0.212499, 0.230386");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.230531, 0.235454, 0.253302", \
          "0.219598, 0.224195, 0.242417", \
          "0.209556, 0.214126, 0.232");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.261022, 0.269918, 0.306938", \
          "0.251451, 0.260725, 0.29794", \
          "0.236301, 0.245514, 0.284147");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.26478, 0.273862, 0.310987", \
          "0.255491, 0.264422, 0.301805", \
          "0.240714, 0.250024, 0.288658");
        }
      }
      timing () {
        related_pin : "BN";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.22947, 0.234401, 0.25209", \
          "0.218533, 0.223132, 0.241174", \
          "0.208189, 0.212499, 0.230386");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.230531, 0.235454, 0.253302", \
          "0.219598, 0.224195, 0.242417", \
          "0.209556, 0.214126, 0.232");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.261022, 0.269918, 0.306938", \
          "0.251451, 0.260725, 0.29794", \
          "0.236301, 0.245514, 0.284147");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.26478, 0.273862, 0.310987", \
          "0.255491, 0.264422, 0.301805", \
          "0.240714, 0.250024, 0.288658");
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0459721, 0.0495698, 0.0632982", \
          "0.0416728, 0.0446188, 0.0563867", \
          "0.047663, 0.050793, 0.0622204");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0454542, 0.049084, 0.0628034", \
          "0.0412674, 0.0442549, 0.0560431", \
          "0.0469647, 0.0501119, 0.0616688");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.126336, 0.136632, 0.18271", \
          "0.112429, 0.123255, 0.173835", \
          "0.160284, 0.170258, 0.161578");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.121085, 0.131096, 0.175088", \
          "0.103488, 0.113331, 0.158153", \
          "0.129585, 0.134171, 0.162768");
        }
      }
      timing () {
        related_pin : "CN";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0459721, 0.0495698, 0.0632982", \
          "0.0416728, 0.0446188, 0.0563867", \
          "0.047663, 0.050793, 0.0622204");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0454542, 0.049084, 0.0628034", \
          "0.0412674, 0.0442549, 0.0560431", \
          "0.0469647, 0.0501119, 0.0616688");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.126336, 0.136632, 0.18271", \
          "0.112429, 0.123255, 0.173835", \
          "0.160284, 0.170258, 0.161578");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.121085, 0.131096, 0.175088", \
          "0.103488, 0.113331, 0.158153", \
          "0.129585, 0.134171, 0.162768");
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
          values ("0.320644, 0.325383, 0.344528", \
          "0.316086, 0.32099, 0.339978", \
          "0.30918, 0.31412, 0.333359");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.333252, 0.338453, 0.358792", \
          "0.328165, 0.333534, 0.353691", \
          "0.322228, 0.327369, 0.347689");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.287529, 0.296097, 0.331233", \
          "0.287904, 0.295775, 0.331769", \
          "0.289313, 0.297853, nan");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.28392, 0.292359, 0.327469", \
          "0.284133, 0.292137, 0.327876", \
          "0.285115, 0.293748, nan");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.320644, 0.325383, 0.344528", \
          "0.316086, 0.32099, 0.339978", \
          "0.30918, 0.31412, 0.333359");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.333252, 0.338453, 0.358792", \
          "0.328165, 0.333534, 0.353691", \
          "0.322228, 0.327369, 0.347689");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.287529, 0.296097, 0.331233", \
          "0.287904, 0.295775, 0.331769", \
          "0.289313, 0.297853, nan");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.28392, 0.292359, 0.327469", \
          "0.284133, 0.292137, 0.327876", \
          "0.285115, 0.293748, nan");
        }
      }
      timing () {
        related_pin : "BN";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.230531, 0.235454, 0.253302", \
          "0.219598, 0.224195, 0.242417", \
          "0.209556, 0.214126, 0.232");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.22947, 0.234401, 0.25209", \
          "0.218533, 0.223132, 0.241174", \
          "0.208189, 0.212499, 0.230386");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.26478, 0.273862, 0.310987", \
          "0.255491, 0.264422, 0.301805", \
          "0.240714, 0.250024, 0.288658");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.261022, 0.269918, 0.306938", \
          "0.251451, 0.260725, 0.29794", \
          "0.236301, 0.245514, 0.284147");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.230531, 0.235454, 0.253302", \
          "0.219598, 0.224195, 0.242417", \
          "0.209556, 0.214126, 0.232");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.22947, 0.234401, 0.25209", \
          "0.218533, 0.223132, 0.241174", \
          "0.208189, 0.212499, 0.230386");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.26478, 0.273862, 0.310987", \
          "0.255491, 0.264422, 0.301805", \
          "0.240714, 0.250024, 0.288658");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.261022, 0.269918, 0.306938", \
          "0.251451, 0.260725, 0.29794", \
          "0.236301, 0.245514, 0.284147");
        }
      }
      timing () {
        related_pin : "CN";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0454542, 0.049084, 0.0628034", \
          "0.0412674, 0.0442549, 0.0560431", \
          "0.0469647, 0.0501119, 0.0616688");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0459721, 0.0495698, 0.0632982", \
          "0.0416728, 0.0446188, 0.0563867", \
          "0.047663, 0.050793, 0.0622204");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.121085, 0.131096, 0.175088", \
          "0.103488, 0.113331, 0.158153", \
          "0.129585, 0.134171, 0.162768");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.126336, 0.136632, 0.18271", \
          "0.112429, 0.123255, 0.173835", \
          "0.160284, 0.170258, 0.161578");
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0454542, 0.049084, 0.0628034", \
          "0.0412674, 0.0442549, 0.0560431", \
          "0.0469647, 0.0501119, 0.0616688");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0459721, 0.0495698, 0.0632982", \
          "0.0416728, 0.0446188, 0.0563867", \
          "0.047663, 0.050793, 0.0622204");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.121085, 0.131096, 0.175088", \
          "0.103488, 0.113331, 0.158153", \
          "0.129585, 0.134171, 0.162768");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.126336, 0.136632, 0.18271", \
          "0.112429, 0.123255, 0.173835", \
          "0.160284, 0.170258, 0.161578");
        }
      }
    }
  }
}
