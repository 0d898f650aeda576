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
  cell (mcml_xor2_x2) {
    area : 128.822;
    dont_use : true;
    cell_leakage_power : 79988.6;
    leakage_power () {
      value : 79988.6;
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
      capacitance : 0.00985556;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (AN) {
      direction : input;
      capacitance : 0.00985556;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (B) {
      direction : input;
      capacitance : 0.0179588;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (BN) {
      direction : input;
      capacitance : 0.0179588;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    /* RFN: analog bias input (tail current bias), a static DC level: not a logic signal. */
    pin (RFN) {
      direction : input;
      capacitance : 0.0238408;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    /* RFP: analog bias input (load bias from the replica), a static DC level: not a logic signal. */
    pin (RFP) {
      direction : input;
      capacitance : 0.0238408;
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
          values ("0.153256, 0.163167, 0.202481", \
          "0.148337, 0.158737, 0.198118", \
          "0.143883, 0.153678, 0.192172");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.146244, 0.155825, 0.188863", \
          "0.141768, 0.151154, 0.184593", \
          "0.137574, 0.147135, 0.180139");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.208204, 0.224932, 0.298206", \
          "0.208049, 0.22469, 0.297852", \
          "0.209631, 0.225475, 0.297866");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.210864, 0.228451, 0.303878", \
          "0.209482, 0.227611, 0.303094", \
          "0.214636, 0.232313, 0.30785");
        }
      }
      timing () {
        related_pin : "AN";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.153256, 0.163167, 0.202481", \
          "0.148337, 0.158737, 0.198118", \
          "0.143883, 0.153678, 0.192172");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.146244, 0.155825, 0.188863", \
          "0.141768, 0.151154, 0.184593", \
          "0.137574, 0.147135, 0.180139");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.208204, 0.224932, 0.298206", \
          "0.208049, 0.22469, 0.297852", \
          "0.209631, 0.225475, 0.297866");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.210864, 0.228451, 0.303878", \
          "0.209482, 0.227611, 0.303094", \
          "0.214636, 0.232313, 0.30785");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0517964, 0.0588539, 0.0856222", \
          "0.0472234, 0.0531372, 0.0767356", \
          "0.053394, 0.0592748, 0.0791755");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0527355, 0.0603664, 0.0893765", \
          "0.0481795, 0.0548812, 0.0810915", \
          "0.0545242, 0.0609338, 0.0829413");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.129841, 0.151092, 0.236072", \
          "0.111456, 0.132407, 0.219962", \
          "0.123837, 0.135646, 0.207636");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.129051, 0.150393, 0.235762", \
          "0.111758, 0.13252, 0.22002", \
          "0.125802, 0.137481, 0.208807");
        }
      }
      timing () {
        related_pin : "BN";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0517964, 0.0588539, 0.0856222", \
          "0.0472234, 0.0531372, 0.0767356", \
          "0.053394, 0.0592748, 0.0791755");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0527355, 0.0603664, 0.0893765", \
          "0.0481795, 0.0548812, 0.0810915", \
          "0.0545242, 0.0609338, 0.0829413");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.129841, 0.151092, 0.236072", \
          "0.111456, 0.132407, 0.219962", \
          "0.123837, 0.135646, 0.207636");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.129051, 0.150393, 0.235762", \
          "0.111758, 0.13252, 0.22002", \
          "0.125802, 0.137481, 0.208807");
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
          values ("0.146244, 0.155825, 0.188863", \
          "0.141768, 0.151154, 0.184593", \
          "0.137574, 0.147135, 0.180139");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.153256, 0.163167, 0.202481", \
          "0.148337, 0.158737, 0.198118", \
          "0.143883, 0.153678, 0.192172");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.210864, 0.228451, 0.303878", \
          "0.209482, 0.227611, 0.303094", \
          "0.214636, 0.232313, 0.30785");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.208204, 0.224932, 0.298206", \
          "0.208049, 0.22469, 0.297852", \
          "0.209631, 0.225475, 0.297866");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.146244, 0.155825, 0.188863", \
          "0.141768, 0.151154, 0.184593", \
          "0.137574, 0.147135, 0.180139");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.153256, 0.163167, 0.202481", \
          "0.148337, 0.158737, 0.198118", \
          "0.143883, 0.153678, 0.192172");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.210864, 0.228451, 0.303878", \
          "0.209482, 0.227611, 0.303094", \
          "0.214636, 0.232313, 0.30785");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.208204, 0.224932, 0.298206", \
          "0.208049, 0.22469, 0.297852", \
          "0.209631, 0.225475, 0.297866");
        }
      }
      timing () {
        related_pin : "BN";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0527355, 0.0603664, 0.0893765", \
          "0.0481795, 0.0548812, 0.0810915", \
          "0.0545242, 0.0609338, 0.0829413");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0517964, 0.0588539, 0.0856222", \
          "0.0472234, 0.0531372, 0.0767356", \
          "0.053394, 0.0592748, 0.0791755");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.129051, 0.150393, 0.235762", \
          "0.111758, 0.13252, 0.22002", \
          "0.125802, 0.137481, 0.208807");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.129841, 0.151092, 0.236072", \
          "0.111456, 0.132407, 0.219962", \
          "0.123837, 0.135646, 0.207636");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0527355, 0.0603664, 0.0893765", \
          "0.0481795, 0.0548812, 0.0810915", \
          "0.0545242, 0.0609338, 0.0829413");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0517964, 0.0588539, 0.0856222", \
          "0.0472234, 0.0531372, 0.0767356", \
          "0.053394, 0.0592748, 0.0791755");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.129051, 0.150393, 0.235762", \
          "0.111758, 0.13252, 0.22002", \
          "0.125802, 0.137481, 0.208807");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.129841, 0.151092, 0.236072", \
          "0.111456, 0.132407, 0.219962", \
          "0.123837, 0.135646, 0.207636");
        }
      }
    }
  }
}
