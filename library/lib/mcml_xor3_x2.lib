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
  cell (mcml_xor3_x2) {
    area : 257.645;
    dont_use : true;
    cell_leakage_power : 187999;
    leakage_power () {
      value : 187999;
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
      capacitance : 0.0102062;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (AN) {
      direction : input;
      capacitance : 0.0102062;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (B) {
      direction : input;
      capacitance : 0.017977;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (BN) {
      direction : input;
      capacitance : 0.017977;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (C) {
      direction : input;
      capacitance : 0.0183007;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (CN) {
      direction : input;
      capacitance : 0.0183007;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    /* RFN: analog bias input (tail current bias), a static DC level: not a logic signal. */
    pin (RFN) {
      direction : input;
      capacitance : 0.04889;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    /* RFP: analog bias input (load bias from the replica), a static DC level: not a logic signal. */
    pin (RFP) {
      direction : input;
      capacitance : 0.04889;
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
          values ("0.347573, 0.35811, 0.398035", \
          "0.343088, 0.353012, 0.393474", \
          "0.33624, 0.346848, 0.386601");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.339369, 0.34903, 0.386582", \
          "0.334323, 0.344484, 0.38156", \
          "0.327419, 0.337126, 0.374999");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.289587, 0.304308, 0.371936", \
          "0.289457, 0.304949, 0.371887", \
          "0.289478, 0.304183, 0.372196");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.293928, 0.308532, 0.375674", \
          "0.293638, 0.308886, 0.375395", \
          "0.294033, 0.308631, 0.376171");
        }
      }
      timing () {
        related_pin : "AN";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.347573, 0.35811, 0.398035", \
          "0.343088, 0.353012, 0.393474", \
          "0.33624, 0.346848, 0.386601");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.339369, 0.34903, 0.386582", \
          "0.334323, 0.344484, 0.38156", \
          "0.327419, 0.337126, 0.374999");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.289587, 0.304308, 0.371936", \
          "0.289457, 0.304949, 0.371887", \
          "0.289478, 0.304183, 0.372196");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.293928, 0.308532, 0.375674", \
          "0.293638, 0.308886, 0.375395", \
          "0.294033, 0.308631, 0.376171");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.244294, 0.253934, 0.289818", \
          "0.232729, 0.242647, 0.277861", \
          "0.221562, 0.230863, 0.265485");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.244632, 0.254359, 0.290463", \
          "0.233208, 0.243158, 0.278597", \
          "0.222261, 0.231592, 0.26662");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.266514, 0.282321, 0.352691", \
          "0.258566, 0.274954, 0.346084", \
          "0.239936, 0.257258, 0.329548");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.270889, 0.286163, 0.356435", \
          "0.262978, 0.279223, 0.349846", \
          "0.245225, 0.261793, 0.334159");
        }
      }
      timing () {
        related_pin : "BN";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.244294, 0.253934, 0.289818", \
          "0.232729, 0.242647, 0.277861", \
          "0.221562, 0.230863, 0.265485");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.244632, 0.254359, 0.290463", \
          "0.233208, 0.243158, 0.278597", \
          "0.222261, 0.231592, 0.26662");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.266514, 0.282321, 0.352691", \
          "0.258566, 0.274954, 0.346084", \
          "0.239936, 0.257258, 0.329548");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.270889, 0.286163, 0.356435", \
          "0.262978, 0.279223, 0.349846", \
          "0.245225, 0.261793, 0.334159");
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.050942, 0.0584801, 0.0879724", \
          "0.0455432, 0.051528, 0.0781287", \
          "0.0512502, 0.0575878, 0.0793641");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0502891, 0.0577864, 0.0873876", \
          "0.0450773, 0.0510018, 0.0777111", \
          "0.0504904, 0.0569085, 0.078956");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.128458, 0.150428, 0.234727", \
          "0.109502, 0.131527, 0.219519", \
          "0.126439, 0.137207, 0.212515");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.126825, 0.148753, 0.23334", \
          "0.107706, 0.129219, 0.216255", \
          "0.121512, 0.131559, 0.201214");
        }
      }
      timing () {
        related_pin : "CN";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.050942, 0.0584801, 0.0879724", \
          "0.0455432, 0.051528, 0.0781287", \
          "0.0512502, 0.0575878, 0.0793641");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0502891, 0.0577864, 0.0873876", \
          "0.0450773, 0.0510018, 0.0777111", \
          "0.0504904, 0.0569085, 0.078956");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.128458, 0.150428, 0.234727", \
          "0.109502, 0.131527, 0.219519", \
          "0.126439, 0.137207, 0.212515");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.126825, 0.148753, 0.23334", \
          "0.107706, 0.129219, 0.216255", \
          "0.121512, 0.131559, 0.201214");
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
          values ("0.339369, 0.34903, 0.386582", \
          "0.334323, 0.344484, 0.38156", \
          "0.327419, 0.337126, 0.374999");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.347573, 0.35811, 0.398035", \
          "0.343088, 0.353012, 0.393474", \
          "0.33624, 0.346848, 0.386601");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.293928, 0.308532, 0.375674", \
          "0.293638, 0.308886, 0.375395", \
          "0.294033, 0.308631, 0.376171");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.289587, 0.304308, 0.371936", \
          "0.289457, 0.304949, 0.371887", \
          "0.289478, 0.304183, 0.372196");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.339369, 0.34903, 0.386582", \
          "0.334323, 0.344484, 0.38156", \
          "0.327419, 0.337126, 0.374999");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.347573, 0.35811, 0.398035", \
          "0.343088, 0.353012, 0.393474", \
          "0.33624, 0.346848, 0.386601");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.293928, 0.308532, 0.375674", \
          "0.293638, 0.308886, 0.375395", \
          "0.294033, 0.308631, 0.376171");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.289587, 0.304308, 0.371936", \
          "0.289457, 0.304949, 0.371887", \
          "0.289478, 0.304183, 0.372196");
        }
      }
      timing () {
        related_pin : "BN";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.244632, 0.254359, 0.290463", \
          "0.233208, 0.243158, 0.278597", \
          "0.222261, 0.231592, 0.26662");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.244294, 0.253934, 0.289818", \
          "0.232729, 0.242647, 0.277861", \
          "0.221562, 0.230863, 0.265485");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.270889, 0.286163, 0.356435", \
          "0.262978, 0.279223, 0.349846", \
          "0.245225, 0.261793, 0.334159");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.266514, 0.282321, 0.352691", \
          "0.258566, 0.274954, 0.346084", \
          "0.239936, 0.257258, 0.329548");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.244632, 0.254359, 0.290463", \
          "0.233208, 0.243158, 0.278597", \
          "0.222261, 0.231592, 0.26662");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.244294, 0.253934, 0.289818", \
          "0.232729, 0.242647, 0.277861", \
          "0.221562, 0.230863, 0.265485");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.270889, 0.286163, 0.356435", \
          "0.262978, 0.279223, 0.349846", \
          "0.245225, 0.261793, 0.334159");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.266514, 0.282321, 0.352691", \
          "0.258566, 0.274954, 0.346084", \
          "0.239936, 0.257258, 0.329548");
        }
      }
      timing () {
        related_pin : "CN";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0502891, 0.0577864, 0.0873876", \
          "0.0450773, 0.0510018, 0.0777111", \
          "0.0504904, 0.0569085, 0.078956");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.050942, 0.0584801, 0.0879724", \
          "0.0455432, 0.051528, 0.0781287", \
          "0.0512502, 0.0575878, 0.0793641");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.126825, 0.148753, 0.23334", \
          "0.107706, 0.129219, 0.216255", \
          "0.121512, 0.131559, 0.201214");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.128458, 0.150428, 0.234727", \
          "0.109502, 0.131527, 0.219519", \
          "0.126439, 0.137207, 0.212515");
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0502891, 0.0577864, 0.0873876", \
          "0.0450773, 0.0510018, 0.0777111", \
          "0.0504904, 0.0569085, 0.078956");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.050942, 0.0584801, 0.0879724", \
          "0.0455432, 0.051528, 0.0781287", \
          "0.0512502, 0.0575878, 0.0793641");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.126825, 0.148753, 0.23334", \
          "0.107706, 0.129219, 0.216255", \
          "0.121512, 0.131559, 0.201214");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.128458, 0.150428, 0.234727", \
          "0.109502, 0.131527, 0.219519", \
          "0.126439, 0.137207, 0.212515");
        }
      }
    }
  }
}
