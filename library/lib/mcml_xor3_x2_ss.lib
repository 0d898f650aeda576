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
  cell (mcml_xor3_x2) {
    area : 257.645;
    dont_use : true;
    cell_leakage_power : 159985;
    leakage_power () {
      value : 159985;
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
      capacitance : 0.00989889;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (AN) {
      direction : input;
      capacitance : 0.00989889;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (B) {
      direction : input;
      capacitance : 0.0175879;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (BN) {
      direction : input;
      capacitance : 0.0175879;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (C) {
      direction : input;
      capacitance : 0.0178829;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (CN) {
      direction : input;
      capacitance : 0.0178829;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    /* RFN: analog bias input (tail current bias), a static DC level: not a logic signal. */
    pin (RFN) {
      direction : input;
      capacitance : 0.0481844;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    /* RFP: analog bias input (load bias from the replica), a static DC level: not a logic signal. */
    pin (RFP) {
      direction : input;
      capacitance : 0.0481844;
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
          values ("0.366472, 0.377206, 0.419808", \
          "0.361879, 0.372772, 0.415303", \
          "0.355504, 0.366324, 0.408709");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.360678, 0.371193, 0.411341", \
          "0.355632, 0.366638, 0.406472", \
          "0.348912, 0.359436, 0.399802");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.313866, 0.329361, 0.397255", \
          "0.314124, 0.328837, 0.397201", \
          "0.314623, 0.330239, 0.398217");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.317661, 0.332995, 0.400252", \
          "0.318129, 0.332668, 0.400391", \
          "0.318518, 0.333985, 0.401344");
        }
      }
      timing () {
        related_pin : "AN";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.366472, 0.377206, 0.419808", \
          "0.361879, 0.372772, 0.415303", \
          "0.355504, 0.366324, 0.408709");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.360678, 0.371193, 0.411341", \
          "0.355632, 0.366638, 0.406472", \
          "0.348912, 0.359436, 0.399802");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.313866, 0.329361, 0.397255", \
          "0.314124, 0.328837, 0.397201", \
          "0.314623, 0.330239, 0.398217");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.317661, 0.332995, 0.400252", \
          "0.318129, 0.332668, 0.400391", \
          "0.318518, 0.333985, 0.401344");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.259705, 0.26992, 0.30831", \
          "0.249276, 0.259625, 0.297801", \
          "0.237895, 0.248345, 0.285366");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.25975, 0.270045, 0.308863", \
          "0.249414, 0.259877, 0.298459", \
          "0.238126, 0.248705, 0.286195");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.286067, 0.302666, 0.374309", \
          "0.279208, 0.295669, 0.367288", \
          "0.26265, 0.279429, 0.352829");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.289996, 0.306108, 0.377427", \
          "0.283196, 0.299466, 0.370557", \
          "0.26749, 0.284016, 0.356893");
        }
      }
      timing () {
        related_pin : "BN";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.259705, 0.26992, 0.30831", \
          "0.249276, 0.259625, 0.297801", \
          "0.237895, 0.248345, 0.285366");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.25975, 0.270045, 0.308863", \
          "0.249414, 0.259877, 0.298459", \
          "0.238126, 0.248705, 0.286195");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.286067, 0.302666, 0.374309", \
          "0.279208, 0.295669, 0.367288", \
          "0.26265, 0.279429, 0.352829");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.289996, 0.306108, 0.377427", \
          "0.283196, 0.299466, 0.370557", \
          "0.26749, 0.284016, 0.356893");
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0534877, 0.0615033, 0.0923565", \
          "0.0486416, 0.0557474, 0.083871", \
          "0.0551591, 0.0617223, 0.0848374");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0528346, 0.0607976, 0.0915983", \
          "0.0481674, 0.0551916, 0.083365", \
          "0.054372, 0.0610198, 0.0843753");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.134212, 0.155605, 0.240696", \
          "0.118692, 0.140393, 0.229138", \
          "0.135654, 0.14967, 0.231414");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.130915, 0.152189, 0.237326", \
          "0.115124, 0.136078, 0.223025", \
          "0.12858, 0.141175, 0.214605");
        }
      }
      timing () {
        related_pin : "CN";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0534877, 0.0615033, 0.0923565", \
          "0.0486416, 0.0557474, 0.083871", \
          "0.0551591, 0.0617223, 0.0848374");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0528346, 0.0607976, 0.0915983", \
          "0.0481674, 0.0551916, 0.083365", \
          "0.054372, 0.0610198, 0.0843753");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.134212, 0.155605, 0.240696", \
          "0.118692, 0.140393, 0.229138", \
          "0.135654, 0.14967, 0.231414");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.130915, 0.152189, 0.237326", \
          "0.115124, 0.136078, 0.223025", \
          "0.12858, 0.141175, 0.214605");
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
          values ("0.360678, 0.371193, 0.411341", \
          "0.355632, 0.366638, 0.406472", \
          "0.348912, 0.359436, 0.399802");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.366472, 0.377206, 0.419808", \
          "0.361879, 0.372772, 0.415303", \
          "0.355504, 0.366324, 0.408709");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.317661, 0.332995, 0.400252", \
          "0.318129, 0.332668, 0.400391", \
          "0.318518, 0.333985, 0.401344");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.313866, 0.329361, 0.397255", \
          "0.314124, 0.328837, 0.397201", \
          "0.314623, 0.330239, 0.398217");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.360678, 0.371193, 0.411341", \
          "0.355632, 0.366638, 0.406472", \
          "0.348912, 0.359436, 0.399802");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.366472, 0.377206, 0.419808", \
          "0.361879, 0.372772, 0.415303", \
          "0.355504, 0.366324, 0.408709");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.317661, 0.332995, 0.400252", \
          "0.318129, 0.332668, 0.400391", \
          "0.318518, 0.333985, 0.401344");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.313866, 0.329361, 0.397255", \
          "0.314124, 0.328837, 0.397201", \
          "0.314623, 0.330239, 0.398217");
        }
      }
      timing () {
        related_pin : "BN";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.25975, 0.270045, 0.308863", \
          "0.249414, 0.259877, 0.298459", \
          "0.238126, 0.248705, 0.286195");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.259705, 0.26992, 0.30831", \
          "0.249276, 0.259625, 0.297801", \
          "0.237895, 0.248345, 0.285366");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.289996, 0.306108, 0.377427", \
          "0.283196, 0.299466, 0.370557", \
          "0.26749, 0.284016, 0.356893");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.286067, 0.302666, 0.374309", \
          "0.279208, 0.295669, 0.367288", \
          "0.26265, 0.279429, 0.352829");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.25975, 0.270045, 0.308863", \
          "0.249414, 0.259877, 0.298459", \
          "0.238126, 0.248705, 0.286195");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.259705, 0.26992, 0.30831", \
          "0.249276, 0.259625, 0.297801", \
          "0.237895, 0.248345, 0.285366");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.289996, 0.306108, 0.377427", \
          "0.283196, 0.299466, 0.370557", \
          "0.26749, 0.284016, 0.356893");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.286067, 0.302666, 0.374309", \
          "0.279208, 0.295669, 0.367288", \
          "0.26265, 0.279429, 0.352829");
        }
      }
      timing () {
        related_pin : "CN";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0528346, 0.0607976, 0.0915983", \
          "0.0481674, 0.0551916, 0.083365", \
          "0.054372, 0.0610198, 0.0843753");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0534877, 0.0615033, 0.0923565", \
          "0.0486416, 0.0557474, 0.083871", \
          "0.0551591, 0.0617223, 0.0848374");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.130915, 0.152189, 0.237326", \
          "0.115124, 0.136078, 0.223025", \
          "0.12858, 0.141175, 0.214605");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.134212, 0.155605, 0.240696", \
          "0.118692, 0.140393, 0.229138", \
          "0.135654, 0.14967, 0.231414");
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0528346, 0.0607976, 0.0915983", \
          "0.0481674, 0.0551916, 0.083365", \
          "0.054372, 0.0610198, 0.0843753");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0534877, 0.0615033, 0.0923565", \
          "0.0486416, 0.0557474, 0.083871", \
          "0.0551591, 0.0617223, 0.0848374");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.130915, 0.152189, 0.237326", \
          "0.115124, 0.136078, 0.223025", \
          "0.12858, 0.141175, 0.214605");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.134212, 0.155605, 0.240696", \
          "0.118692, 0.140393, 0.229138", \
          "0.135654, 0.14967, 0.231414");
        }
      }
    }
  }
}
