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
  cell (mcml_xor2_x4) {
    area : 235.872;
    dont_use : true;
    cell_leakage_power : 187998;
    leakage_power () {
      value : 187998;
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
      capacitance : 0.0197601;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (AN) {
      direction : input;
      capacitance : 0.0197601;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (B) {
      direction : input;
      capacitance : 0.036043;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (BN) {
      direction : input;
      capacitance : 0.036043;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    /* RFN: analog bias input (tail current bias), a static DC level: not a logic signal. */
    pin (RFN) {
      direction : input;
      capacitance : 0.0473903;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    /* RFP: analog bias input (load bias from the replica), a static DC level: not a logic signal. */
    pin (RFP) {
      direction : input;
      capacitance : 0.0473903;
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
          values ("0.138637, 0.143493, 0.162985", \
          "0.134341, 0.139119, 0.158346", \
          "0.129372, 0.133803, 0.152646");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.128192, 0.132374, 0.147926", \
          "0.123267, 0.127855, 0.143366", \
          "0.120641, 0.124859, 0.139926");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.192278, 0.200357, 0.236171", \
          "0.192186, 0.199999, 0.234233", \
          "0.19343, 0.201272, 0.23456");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.194904, 0.204105, 0.241545", \
          "0.193784, 0.203036, 0.240967", \
          "0.199893, 0.209325, 0.247854");
        }
      }
      timing () {
        related_pin : "AN";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.138637, 0.143493, 0.162985", \
          "0.134341, 0.139119, 0.158346", \
          "0.129372, 0.133803, 0.152646");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.128192, 0.132374, 0.147926", \
          "0.123267, 0.127855, 0.143366", \
          "0.120641, 0.124859, 0.139926");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.192278, 0.200357, 0.236171", \
          "0.192186, 0.199999, 0.234233", \
          "0.19343, 0.201272, 0.23456");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.194904, 0.204105, 0.241545", \
          "0.193784, 0.203036, 0.240967", \
          "0.199893, 0.209325, 0.247854");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0424307, 0.045649, 0.0569438", \
          "0.0391944, 0.0413834, 0.0503438", \
          "0.0440403, 0.0467188, 0.0564633");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0445258, 0.047987, 0.0606595", \
          "0.0408023, 0.0436148, 0.0543262", \
          "0.0468221, 0.0498456, 0.0607542");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.117794, 0.127955, 0.171372", \
          "0.0974189, 0.107842, 0.151935", \
          "0.12451, 0.128654, 0.15465");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.117149, 0.127397, 0.170895", \
          "0.097773, 0.108072, 0.151914", \
          "0.125961, 0.130033, 0.155887");
        }
      }
      timing () {
        related_pin : "BN";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0424307, 0.045649, 0.0569438", \
          "0.0391944, 0.0413834, 0.0503438", \
          "0.0440403, 0.0467188, 0.0564633");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0445258, 0.047987, 0.0606595", \
          "0.0408023, 0.0436148, 0.0543262", \
          "0.0468221, 0.0498456, 0.0607542");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.117794, 0.127955, 0.171372", \
          "0.0974189, 0.107842, 0.151935", \
          "0.12451, 0.128654, 0.15465");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.117149, 0.127397, 0.170895", \
          "0.097773, 0.108072, 0.151914", \
          "0.125961, 0.130033, 0.155887");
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
          values ("0.128192, 0.132374, 0.147926", \
          "0.123267, 0.127855, 0.143366", \
          "0.120641, 0.124859, 0.139926");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.138637, 0.143493, 0.162985", \
          "0.134341, 0.139119, 0.158346", \
          "0.129372, 0.133803, 0.152646");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.194904, 0.204105, 0.241545", \
          "0.193784, 0.203036, 0.240967", \
          "0.199893, 0.209325, 0.247854");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.192278, 0.200357, 0.236171", \
          "0.192186, 0.199999, 0.234233", \
          "0.19343, 0.201272, 0.23456");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.128192, 0.132374, 0.147926", \
          "0.123267, 0.127855, 0.143366", \
          "0.120641, 0.124859, 0.139926");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.138637, 0.143493, 0.162985", \
          "0.134341, 0.139119, 0.158346", \
          "0.129372, 0.133803, 0.152646");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.194904, 0.204105, 0.241545", \
          "0.193784, 0.203036, 0.240967", \
          "0.199893, 0.209325, 0.247854");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.192278, 0.200357, 0.236171", \
          "0.192186, 0.199999, 0.234233", \
          "0.19343, 0.201272, 0.23456");
        }
      }
      timing () {
        related_pin : "BN";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0445258, 0.047987, 0.0606595", \
          "0.0408023, 0.0436148, 0.0543262", \
          "0.0468221, 0.0498456, 0.0607542");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0424307, 0.045649, 0.0569438", \
          "0.0391944, 0.0413834, 0.0503438", \
          "0.0440403, 0.0467188, 0.0564633");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.117149, 0.127397, 0.170895", \
          "0.097773, 0.108072, 0.151914", \
          "0.125961, 0.130033, 0.155887");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.117794, 0.127955, 0.171372", \
          "0.0974189, 0.107842, 0.151935", \
          "0.12451, 0.128654, 0.15465");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0445258, 0.047987, 0.0606595", \
          "0.0408023, 0.0436148, 0.0543262", \
          "0.0468221, 0.0498456, 0.0607542");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0424307, 0.045649, 0.0569438", \
          "0.0391944, 0.0413834, 0.0503438", \
          "0.0440403, 0.0467188, 0.0564633");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.117149, 0.127397, 0.170895", \
          "0.097773, 0.108072, 0.151914", \
          "0.125961, 0.130033, 0.155887");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.117794, 0.127955, 0.171372", \
          "0.0974189, 0.107842, 0.151935", \
          "0.12451, 0.128654, 0.15465");
        }
      }
    }
  }
}
