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
  cell (mcml_maj3_x4) {
    area : 471.744;
    dont_use : true;
    cell_leakage_power : 319948;
    leakage_power () {
      value : 319948;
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
      capacitance : 0.0430602;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (AN) {
      direction : input;
      capacitance : 0.0430602;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (B) {
      direction : input;
      capacitance : 0.0345595;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (BN) {
      direction : input;
      capacitance : 0.0345595;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (C) {
      direction : input;
      capacitance : 0.0172135;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (CN) {
      direction : input;
      capacitance : 0.0172135;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    /* RFN: analog bias input (tail current bias), a static DC level: not a logic signal. */
    pin (RFN) {
      direction : input;
      capacitance : 0.09481;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    /* RFP: analog bias input (load bias from the replica), a static DC level: not a logic signal. */
    pin (RFP) {
      direction : input;
      capacitance : 0.09481;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (Z) {
      direction : output;
      function : "(A & B) | (A & C) | (B & C)";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_capacitance : 0.016;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.331908, 0.338262, 0.362326", \
          "0.327367, 0.333802, 0.357861", \
          "0.321876, 0.32815, 0.352277");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.334847, 0.340378, 0.361202", \
          "0.328752, 0.334545, 0.355235", \
          "0.320672, 0.326266, 0.347159");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.296899, 0.303271, 0.331021", \
          "0.296731, 0.303531, 0.227151", \
          "0.124952, 0.130546, 0.179371");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.309314, 0.316423, 0.251981", \
          "0.309607, 0.317007, 0.243013", \
          "0.181448, 0.20157, nan");
        }
      }
      timing () {
        related_pin : "AN";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.331908, 0.338262, 0.362326", \
          "0.327367, 0.333802, 0.357861", \
          "0.321876, 0.32815, 0.352277");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.334847, 0.340378, 0.361202", \
          "0.328752, 0.334545, 0.355235", \
          "0.320672, 0.326266, 0.347159");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.296899, 0.303271, 0.331021", \
          "0.296731, 0.303531, 0.227151", \
          "0.124952, 0.130546, 0.179371");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.309314, 0.316423, 0.251981", \
          "0.309607, 0.317007, 0.243013", \
          "0.181448, 0.20157, nan");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.248851, 0.254094, 0.273229", \
          "0.239015, 0.244069, 0.263232", \
          "0.228543, 0.233292, 0.25221");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.253934, 0.259158, 0.278091", \
          "0.243876, 0.248763, 0.268002", \
          "0.232382, 0.236986, 0.255798");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.309067, 0.318507, 0.361714", \
          "0.298415, 0.308381, 0.350784", \
          "0.286515, 0.296634, 0.343515");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.281913, 0.289354, 0.322799", \
          "0.274486, 0.282803, 0.316275", \
          "0.256902, 0.264892, 0.299925");
        }
      }
      timing () {
        related_pin : "BN";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.248851, 0.254094, 0.273229", \
          "0.239015, 0.244069, 0.263232", \
          "0.228543, 0.233292, 0.25221");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.253934, 0.259158, 0.278091", \
          "0.243876, 0.248763, 0.268002", \
          "0.232382, 0.236986, 0.255798");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.309067, 0.318507, 0.361714", \
          "0.298415, 0.308381, 0.350784", \
          "0.286515, 0.296634, 0.343515");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.281913, 0.289354, 0.322799", \
          "0.274486, 0.282803, 0.316275", \
          "0.256902, 0.264892, 0.299925");
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0713362, 0.0758683, 0.0914291", \
          "0.0657125, 0.0690698, 0.0845748", \
          "0.0703567, 0.0738919, 0.0872883");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0770435, 0.0814651, 0.0976777", \
          "0.0689579, 0.0728647, 0.0886849", \
          "0.0732818, 0.0766853, 0.0895373");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.126337, 0.136793, 0.180273", \
          "0.111441, 0.122654, 0.166947", \
          "0.13497, 0.141307, 0.171204");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.151183, 0.161596, 0.203295", \
          "0.131136, 0.142641, 0.187219", \
          "0.178105, 0.131125, 0.167905");
        }
      }
      timing () {
        related_pin : "CN";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0713362, 0.0758683, 0.0914291", \
          "0.0657125, 0.0690698, 0.0845748", \
          "0.0703567, 0.0738919, 0.0872883");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0770435, 0.0814651, 0.0976777", \
          "0.0689579, 0.0728647, 0.0886849", \
          "0.0732818, 0.0766853, 0.0895373");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.126337, 0.136793, 0.180273", \
          "0.111441, 0.122654, 0.166947", \
          "0.13497, 0.141307, 0.171204");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.151183, 0.161596, 0.203295", \
          "0.131136, 0.142641, 0.187219", \
          "0.178105, 0.131125, 0.167905");
        }
      }
    }
    pin (ZN) {
      direction : output;
      function : "!((A & B) | (A & C) | (B & C))";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_capacitance : 0.016;
      timing () {
        related_pin : "AN";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.334847, 0.340378, 0.361202", \
          "0.328752, 0.334545, 0.355235", \
          "0.320672, 0.326266, 0.347159");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.331908, 0.338262, 0.362326", \
          "0.327367, 0.333802, 0.357861", \
          "0.321876, 0.32815, 0.352277");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.309314, 0.316423, 0.251981", \
          "0.309607, 0.317007, 0.243013", \
          "0.181448, 0.20157, nan");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.296899, 0.303271, 0.331021", \
          "0.296731, 0.303531, 0.227151", \
          "0.124952, 0.130546, 0.179371");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.334847, 0.340378, 0.361202", \
          "0.328752, 0.334545, 0.355235", \
          "0.320672, 0.326266, 0.347159");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.331908, 0.338262, 0.362326", \
          "0.327367, 0.333802, 0.357861", \
          "0.321876, 0.32815, 0.352277");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.309314, 0.316423, 0.251981", \
          "0.309607, 0.317007, 0.243013", \
          "0.181448, 0.20157, nan");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.296899, 0.303271, 0.331021", \
          "0.296731, 0.303531, 0.227151", \
          "0.124952, 0.130546, 0.179371");
        }
      }
      timing () {
        related_pin : "BN";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.253934, 0.259158, 0.278091", \
          "0.243876, 0.248763, 0.268002", \
          "0.232382, 0.236986, 0.255798");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.248851, 0.254094, 0.273229", \
          "0.239015, 0.244069, 0.263232", \
          "0.228543, 0.233292, 0.25221");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.281913, 0.289354, 0.322799", \
          "0.274486, 0.282803, 0.316275", \
          "0.256902, 0.264892, 0.299925");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.309067, 0.318507, 0.361714", \
          "0.298415, 0.308381, 0.350784", \
          "0.286515, 0.296634, 0.343515");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.253934, 0.259158, 0.278091", \
          "0.243876, 0.248763, 0.268002", \
          "0.232382, 0.236986, 0.255798");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.248851, 0.254094, 0.273229", \
          "0.239015, 0.244069, 0.263232", \
          "0.228543, 0.233292, 0.25221");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.281913, 0.289354, 0.322799", \
          "0.274486, 0.282803, 0.316275", \
          "0.256902, 0.264892, 0.299925");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.309067, 0.318507, 0.361714", \
          "0.298415, 0.308381, 0.350784", \
          "0.286515, 0.296634, 0.343515");
        }
      }
      timing () {
        related_pin : "CN";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0770435, 0.0814651, 0.0976777", \
          "0.0689579, 0.0728647, 0.0886849", \
          "0.0732818, 0.0766853, 0.0895373");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0713362, 0.0758683, 0.0914291", \
          "0.0657125, 0.0690698, 0.0845748", \
          "0.0703567, 0.0738919, 0.0872883");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.151183, 0.161596, 0.203295", \
          "0.131136, 0.142641, 0.187219", \
          "0.178105, 0.131125, 0.167905");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.126337, 0.136793, 0.180273", \
          "0.111441, 0.122654, 0.166947", \
          "0.13497, 0.141307, 0.171204");
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0770435, 0.0814651, 0.0976777", \
          "0.0689579, 0.0728647, 0.0886849", \
          "0.0732818, 0.0766853, 0.0895373");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0713362, 0.0758683, 0.0914291", \
          "0.0657125, 0.0690698, 0.0845748", \
          "0.0703567, 0.0738919, 0.0872883");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.151183, 0.161596, 0.203295", \
          "0.131136, 0.142641, 0.187219", \
          "0.178105, 0.131125, 0.167905");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.126337, 0.136793, 0.180273", \
          "0.111441, 0.122654, 0.166947", \
          "0.13497, 0.141307, 0.171204");
        }
      }
    }
  }
}
