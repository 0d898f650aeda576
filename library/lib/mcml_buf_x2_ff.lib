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
  cell (mcml_buf_x2) {
    area : 38.1024;
    dont_use : true;
    cell_leakage_power : 109348;
    leakage_power () {
      value : 109348;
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
      capacitance : 0.00525239;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (AN) {
      direction : input;
      capacitance : 0.00525239;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    /* RFN: analog bias input (tail current bias), a static DC level: not a logic signal. */
    pin (RFN) {
      direction : input;
      capacitance : 0.021815;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    /* RFP: analog bias input (load bias from the replica), a static DC level: not a logic signal. */
    pin (RFP) {
      direction : input;
      capacitance : 0.021815;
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
          values ("0.0257273, 0.0343784, 0.0703109", \
          "0.026394, 0.0339077, 0.0659198", \
          "0.0271985, 0.0366079, 0.0699881");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0258838, 0.0345598, 0.0703992", \
          "0.0264941, 0.0339831, 0.0659202", \
          "0.0273575, 0.0367331, 0.0699883");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.0415098, 0.0646278, 0.149121", \
          "0.0429614, 0.0614651, 0.144312", \
          "0.0964646, 0.10143, 0.153949");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.0416488, 0.0645536, 0.14856", \
          "0.0430558, 0.0615052, 0.143825", \
          "0.096177, 0.101319, 0.153665");
        }
      }
      timing () {
        related_pin : "AN";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0257273, 0.0343784, 0.0703109", \
          "0.026394, 0.0339077, 0.0659198", \
          "0.0271985, 0.0366079, 0.0699881");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0258838, 0.0345598, 0.0703992", \
          "0.0264941, 0.0339831, 0.0659202", \
          "0.0273575, 0.0367331, 0.0699883");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.0415098, 0.0646278, 0.149121", \
          "0.0429614, 0.0614651, 0.144312", \
          "0.0964646, 0.10143, 0.153949");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.0416488, 0.0645536, 0.14856", \
          "0.0430558, 0.0615052, 0.143825", \
          "0.096177, 0.101319, 0.153665");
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
          values ("0.0257273, 0.0343784, 0.0703109", \
          "0.026394, 0.0339077, 0.0659198", \
          "0.0271985, 0.0366079, 0.0699881");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0258838, 0.0345598, 0.0703992", \
          "0.0264941, 0.0339831, 0.0659202", \
          "0.0273575, 0.0367331, 0.0699883");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.0415098, 0.0646278, 0.149121", \
          "0.0429614, 0.0614651, 0.144312", \
          "0.0964646, 0.10143, 0.153949");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.0416488, 0.0645536, 0.14856", \
          "0.0430558, 0.0615052, 0.143825", \
          "0.096177, 0.101319, 0.153665");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0257273, 0.0343784, 0.0703109", \
          "0.026394, 0.0339077, 0.0659198", \
          "0.0271985, 0.0366079, 0.0699881");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0258838, 0.0345598, 0.0703992", \
          "0.0264941, 0.0339831, 0.0659202", \
          "0.0273575, 0.0367331, 0.0699883");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.0415098, 0.0646278, 0.149121", \
          "0.0429614, 0.0614651, 0.144312", \
          "0.0964646, 0.10143, 0.153949");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.0416488, 0.0645536, 0.14856", \
          "0.0430558, 0.0615052, 0.143825", \
          "0.096177, 0.101319, 0.153665");
        }
      }
    }
  }
}
