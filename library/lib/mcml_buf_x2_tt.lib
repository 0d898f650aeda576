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
  cell (mcml_buf_x2) {
    area : 38.1024;
    dont_use : true;
    cell_leakage_power : 94110;
    leakage_power () {
      value : 94110;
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
      capacitance : 0.00515975;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (AN) {
      direction : input;
      capacitance : 0.00515975;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    /* RFN: analog bias input (tail current bias), a static DC level: not a logic signal. */
    pin (RFN) {
      direction : input;
      capacitance : 0.0207729;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    /* RFP: analog bias input (load bias from the replica), a static DC level: not a logic signal. */
    pin (RFP) {
      direction : input;
      capacitance : 0.0207729;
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
          values ("0.0269551, 0.0360933, 0.0739782", \
          "0.0280262, 0.0354867, 0.0694559", \
          "0.0291125, 0.0388924, 0.0736859");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0271208, 0.0362878, 0.0741043", \
          "0.0281375, 0.0355717, 0.0694932", \
          "0.02926, 0.0390102, 0.0737021");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.0437694, 0.0670532, 0.152965", \
          "0.0452702, 0.0639804, 0.148468", \
          "0.0980525, 0.103696, 0.158819");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.0439619, 0.0670722, 0.152554", \
          "0.0453757, 0.0640676, 0.148117", \
          "0.0978511, 0.103665, 0.158712");
        }
      }
      timing () {
        related_pin : "AN";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0269551, 0.0360933, 0.0739782", \
          "0.0280262, 0.0354867, 0.0694559", \
          "0.0291125, 0.0388924, 0.0736859");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0271208, 0.0362878, 0.0741043", \
          "0.0281375, 0.0355717, 0.0694932", \
          "0.02926, 0.0390102, 0.0737021");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.0437694, 0.0670532, 0.152965", \
          "0.0452702, 0.0639804, 0.148468", \
          "0.0980525, 0.103696, 0.158819");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.0439619, 0.0670722, 0.152554", \
          "0.0453757, 0.0640676, 0.148117", \
          "0.0978511, 0.103665, 0.158712");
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
          values ("0.0269551, 0.0360933, 0.0739782", \
          "0.0280262, 0.0354867, 0.0694559", \
          "0.0291125, 0.0388924, 0.0736859");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0271208, 0.0362878, 0.0741043", \
          "0.0281375, 0.0355717, 0.0694932", \
          "0.02926, 0.0390102, 0.0737021");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.0437694, 0.0670532, 0.152965", \
          "0.0452702, 0.0639804, 0.148468", \
          "0.0980525, 0.103696, 0.158819");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.0439619, 0.0670722, 0.152554", \
          "0.0453757, 0.0640676, 0.148117", \
          "0.0978511, 0.103665, 0.158712");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0269551, 0.0360933, 0.0739782", \
          "0.0280262, 0.0354867, 0.0694559", \
          "0.0291125, 0.0388924, 0.0736859");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0271208, 0.0362878, 0.0741043", \
          "0.0281375, 0.0355717, 0.0694932", \
          "0.02926, 0.0390102, 0.0737021");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.0437694, 0.0670532, 0.152965", \
          "0.0452702, 0.0639804, 0.148468", \
          "0.0980525, 0.103696, 0.158819");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.0439619, 0.0670722, 0.152554", \
          "0.0453757, 0.0640676, 0.148117", \
          "0.0978511, 0.103665, 0.158712");
        }
      }
    }
  }
}
