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
  cell (mcml_and2_x4) {
    area : 168.739;
    dont_use : true;
    cell_leakage_power : 220217;
    leakage_power () {
      value : 220217;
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
      capacitance : 0.0204702;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (AN) {
      direction : input;
      capacitance : 0.0204702;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (B) {
      direction : input;
      capacitance : 0.0208307;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (BN) {
      direction : input;
      capacitance : 0.0208307;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    /* RFN: analog bias input (tail current bias), a static DC level: not a logic signal. */
    pin (RFN) {
      direction : input;
      capacitance : 0.0461662;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    /* RFP: analog bias input (load bias from the replica), a static DC level: not a logic signal. */
    pin (RFP) {
      direction : input;
      capacitance : 0.0461662;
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
          values ("0.0896121, 0.094776, 0.113964", \
          "0.0843083, 0.0888838, 0.107949", \
          "0.0885077, 0.0928399, 0.109212");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0612355, 0.0659255, 0.0827748", \
          "0.0548131, 0.0594077, 0.0756707", \
          "0.0518673, 0.0563635, 0.0719768");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.127473, 0.134471, 0.164519", \
          "0.123112, 0.130339, 0.162148", \
          "0.126861, 0.13347, 0.160984");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.109521, 0.120842, 0.161448", \
          "0.100356, 0.111658, 0.154162", \
          "0.105573, 0.113906, 0.151731");
        }
      }
      timing () {
        related_pin : "AN";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0896121, 0.094776, 0.113964", \
          "0.0843083, 0.0888838, 0.107949", \
          "0.0885077, 0.0928399, 0.109212");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0612355, 0.0659255, 0.0827748", \
          "0.0548131, 0.0594077, 0.0756707", \
          "0.0518673, 0.0563635, 0.0719768");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.127473, 0.134471, 0.164519", \
          "0.123112, 0.130339, 0.162148", \
          "0.126861, 0.13347, 0.160984");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.109521, 0.120842, 0.161448", \
          "0.100356, 0.111658, 0.154162", \
          "0.105573, 0.113906, 0.151731");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0437838, 0.0478701, 0.0618183", \
          "0.0406488, 0.0435235, 0.0546017", \
          "0.0442815, 0.0475184, 0.0592265");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0416224, 0.0453963, 0.0588657", \
          "0.0389084, 0.041482, 0.0524082", \
          "0.0374147, 0.0407417, 0.0529606");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.0772052, 0.0878465, 0.128808", \
          "0.0571397, 0.0668804, 0.105579", \
          "0.0951669, 0.0989522, 0.114777");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.0968089, 0.109582, 0.15749", \
          "0.0771395, 0.0863542, 0.133254", \
          "0.12259, 0.123013, 0.138578");
        }
      }
      timing () {
        related_pin : "BN";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0437838, 0.0478701, 0.0618183", \
          "0.0406488, 0.0435235, 0.0546017", \
          "0.0442815, 0.0475184, 0.0592265");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0416224, 0.0453963, 0.0588657", \
          "0.0389084, 0.041482, 0.0524082", \
          "0.0374147, 0.0407417, 0.0529606");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.0772052, 0.0878465, 0.128808", \
          "0.0571397, 0.0668804, 0.105579", \
          "0.0951669, 0.0989522, 0.114777");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.0968089, 0.109582, 0.15749", \
          "0.0771395, 0.0863542, 0.133254", \
          "0.12259, 0.123013, 0.138578");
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
          values ("0.0612355, 0.0659255, 0.0827748", \
          "0.0548131, 0.0594077, 0.0756707", \
          "0.0518673, 0.0563635, 0.0719768");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0896121, 0.094776, 0.113964", \
          "0.0843083, 0.0888838, 0.107949", \
          "0.0885077, 0.0928399, 0.109212");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.109521, 0.120842, 0.161448", \
          "0.100356, 0.111658, 0.154162", \
          "0.105573, 0.113906, 0.151731");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.127473, 0.134471, 0.164519", \
          "0.123112, 0.130339, 0.162148", \
          "0.126861, 0.13347, 0.160984");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0612355, 0.0659255, 0.0827748", \
          "0.0548131, 0.0594077, 0.0756707", \
          "0.0518673, 0.0563635, 0.0719768");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0896121, 0.094776, 0.113964", \
          "0.0843083, 0.0888838, 0.107949", \
          "0.0885077, 0.0928399, 0.109212");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.109521, 0.120842, 0.161448", \
          "0.100356, 0.111658, 0.154162", \
          "0.105573, 0.113906, 0.151731");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.127473, 0.134471, 0.164519", \
          "0.123112, 0.130339, 0.162148", \
          "0.126861, 0.13347, 0.160984");
        }
      }
      timing () {
        related_pin : "BN";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0416224, 0.0453963, 0.0588657", \
          "0.0389084, 0.041482, 0.0524082", \
          "0.0374147, 0.0407417, 0.0529606");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0437838, 0.0478701, 0.0618183", \
          "0.0406488, 0.0435235, 0.0546017", \
          "0.0442815, 0.0475184, 0.0592265");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.0968089, 0.109582, 0.15749", \
          "0.0771395, 0.0863542, 0.133254", \
          "0.12259, 0.123013, 0.138578");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.0772052, 0.0878465, 0.128808", \
          "0.0571397, 0.0668804, 0.105579", \
          "0.0951669, 0.0989522, 0.114777");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0416224, 0.0453963, 0.0588657", \
          "0.0389084, 0.041482, 0.0524082", \
          "0.0374147, 0.0407417, 0.0529606");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0437838, 0.0478701, 0.0618183", \
          "0.0406488, 0.0435235, 0.0546017", \
          "0.0442815, 0.0475184, 0.0592265");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.0968089, 0.109582, 0.15749", \
          "0.0771395, 0.0863542, 0.133254", \
          "0.12259, 0.123013, 0.138578");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.0772052, 0.0878465, 0.128808", \
          "0.0571397, 0.0668804, 0.105579", \
          "0.0951669, 0.0989522, 0.114777");
        }
      }
    }
  }
}
