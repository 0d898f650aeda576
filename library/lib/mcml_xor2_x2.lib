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
  cell (mcml_xor2_x2) {
    area : 128.822;
    dont_use : true;
    cell_leakage_power : 93998.9;
    leakage_power () {
      value : 93998.9;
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
      capacitance : 0.0101543;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (AN) {
      direction : input;
      capacitance : 0.0101543;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (B) {
      direction : input;
      capacitance : 0.0183721;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (BN) {
      direction : input;
      capacitance : 0.0183721;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    /* RFN: analog bias input (tail current bias), a static DC level: not a logic signal. */
    pin (RFN) {
      direction : input;
      capacitance : 0.0241732;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    /* RFP: analog bias input (load bias from the replica), a static DC level: not a logic signal. */
    pin (RFP) {
      direction : input;
      capacitance : 0.0241732;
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
          values ("0.145264, 0.155333, 0.192651", \
          "0.140616, 0.150251, 0.188042", \
          "0.13516, 0.144807, 0.181802");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.136583, 0.145295, 0.176676", \
          "0.132148, 0.140745, 0.171926", \
          "0.128112, 0.136231, 0.167545");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.202825, 0.219046, 0.291342", \
          "0.202159, 0.219058, 0.290916", \
          "0.203685, 0.219339, 0.289893");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.204396, 0.222355, 0.297079", \
          "0.204089, 0.221724, 0.29665", \
          "0.206029, 0.224355, 0.299999");
        }
      }
      timing () {
        related_pin : "AN";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.145264, 0.155333, 0.192651", \
          "0.140616, 0.150251, 0.188042", \
          "0.13516, 0.144807, 0.181802");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.136583, 0.145295, 0.176676", \
          "0.132148, 0.140745, 0.171926", \
          "0.128112, 0.136231, 0.167545");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.202825, 0.219046, 0.291342", \
          "0.202159, 0.219058, 0.290916", \
          "0.203685, 0.219339, 0.289893");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.204396, 0.222355, 0.297079", \
          "0.204089, 0.221724, 0.29665", \
          "0.206029, 0.224355, 0.299999");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0487425, 0.0552575, 0.0808035", \
          "0.0437326, 0.0489451, 0.070329", \
          "0.0489446, 0.054627, 0.0734043");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0496943, 0.05673, 0.0843623", \
          "0.0447206, 0.0503077, 0.0745345", \
          "0.0502237, 0.0563881, 0.0770413");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.126077, 0.147958, 0.232128", \
          "0.104975, 0.126364, 0.213632", \
          "0.11874, 0.127917, 0.194986");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.125562, 0.147443, 0.231999", \
          "0.105379, 0.126552, 0.21376", \
          "0.120556, 0.129496, 0.196019");
        }
      }
      timing () {
        related_pin : "BN";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0487425, 0.0552575, 0.0808035", \
          "0.0437326, 0.0489451, 0.070329", \
          "0.0489446, 0.054627, 0.0734043");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0496943, 0.05673, 0.0843623", \
          "0.0447206, 0.0503077, 0.0745345", \
          "0.0502237, 0.0563881, 0.0770413");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.126077, 0.147958, 0.232128", \
          "0.104975, 0.126364, 0.213632", \
          "0.11874, 0.127917, 0.194986");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.125562, 0.147443, 0.231999", \
          "0.105379, 0.126552, 0.21376", \
          "0.120556, 0.129496, 0.196019");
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
          values ("0.136583, 0.145295, 0.176676", \
          "0.132148, 0.140745, 0.171926", \
          "0.128112, 0.136231, 0.167545");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.145264, 0.155333, 0.192651", \
          "0.140616, 0.150251, 0.188042", \
          "0.13516, 0.144807, 0.181802");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.204396, 0.222355, 0.297079", \
          "0.204089, 0.221724, 0.29665", \
          "0.206029, 0.224355, 0.299999");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.202825, 0.219046, 0.291342", \
          "0.202159, 0.219058, 0.290916", \
          "0.203685, 0.219339, 0.289893");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.136583, 0.145295, 0.176676", \
          "0.132148, 0.140745, 0.171926", \
          "0.128112, 0.136231, 0.167545");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.145264, 0.155333, 0.192651", \
          "0.140616, 0.150251, 0.188042", \
          "0.13516, 0.144807, 0.181802");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.204396, 0.222355, 0.297079", \
          "0.204089, 0.221724, 0.29665", \
          "0.206029, 0.224355, 0.299999");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.202825, 0.219046, 0.291342", \
          "0.202159, 0.219058, 0.290916", \
          "0.203685, 0.219339, 0.289893");
        }
      }
      timing () {
        related_pin : "BN";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0496943, 0.05673, 0.0843623", \
          "0.0447206, 0.0503077, 0.0745345", \
          "0.0502237, 0.0563881, 0.0770413");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0487425, 0.0552575, 0.0808035", \
          "0.0437326, 0.0489451, 0.070329", \
          "0.0489446, 0.054627, 0.0734043");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.125562, 0.147443, 0.231999", \
          "0.105379, 0.126552, 0.21376", \
          "0.120556, 0.129496, 0.196019");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.126077, 0.147958, 0.232128", \
          "0.104975, 0.126364, 0.213632", \
          "0.11874, 0.127917, 0.194986");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0496943, 0.05673, 0.0843623", \
          "0.0447206, 0.0503077, 0.0745345", \
          "0.0502237, 0.0563881, 0.0770413");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0487425, 0.0552575, 0.0808035", \
          "0.0437326, 0.0489451, 0.070329", \
          "0.0489446, 0.054627, 0.0734043");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.125562, 0.147443, 0.231999", \
          "0.105379, 0.126552, 0.21376", \
          "0.120556, 0.129496, 0.196019");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.126077, 0.147958, 0.232128", \
          "0.104975, 0.126364, 0.213632", \
          "0.11874, 0.127917, 0.194986");
        }
      }
    }
  }
}
