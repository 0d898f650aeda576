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
  cell (mcml_xor3_x1) {
    area : 152.41;
    dont_use : true;
    cell_leakage_power : 93999.7;
    leakage_power () {
      value : 93999.7;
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
      capacitance : 0.00534004;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (AN) {
      direction : input;
      capacitance : 0.00534004;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (B) {
      direction : input;
      capacitance : 0.00928956;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (BN) {
      direction : input;
      capacitance : 0.00928956;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (C) {
      direction : input;
      capacitance : 0.00945005;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (CN) {
      direction : input;
      capacitance : 0.00945005;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    /* RFN: analog bias input (tail current bias), a static DC level: not a logic signal. */
    pin (RFN) {
      direction : input;
      capacitance : 0.0254664;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    /* RFP: analog bias input (load bias from the replica), a static DC level: not a logic signal. */
    pin (RFP) {
      direction : input;
      capacitance : 0.0254664;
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
          values ("0.376226, 0.396802, 0.475156", \
          "0.371632, 0.392148, 0.470495", \
          "0.364688, 0.385133, 0.463442");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.370682, 0.391039, 0.464014", \
          "0.365747, 0.385885, 0.458899", \
          "0.358225, 0.378635, 0.451886");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.309303, 0.338732, 0.473958", \
          "0.309319, 0.338681, 0.473415", \
          "0.309093, 0.338659, 0.474096");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.31575, 0.344693, 0.478365", \
          "0.316132, 0.344258, 0.478047", \
          "0.315679, 0.344779, 0.478665");
        }
      }
      timing () {
        related_pin : "AN";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.376226, 0.396802, 0.475156", \
          "0.371632, 0.392148, 0.470495", \
          "0.364688, 0.385133, 0.463442");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.370682, 0.391039, 0.464014", \
          "0.365747, 0.385885, 0.458899", \
          "0.358225, 0.378635, 0.451886");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.309303, 0.338732, 0.473958", \
          "0.309319, 0.338681, 0.473415", \
          "0.309093, 0.338659, 0.474096");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.31575, 0.344693, 0.478365", \
          "0.316132, 0.344258, 0.478047", \
          "0.315679, 0.344779, 0.478665");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.270842, 0.290676, 0.361053", \
          "0.258877, 0.278252, 0.348646", \
          "0.245424, 0.264183, 0.333327");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.268919, 0.288871, 0.360028", \
          "0.257021, 0.276765, 0.347928", \
          "0.243973, 0.262914, 0.333064");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.286628, 0.318213, 0.456922", \
          "0.280611, 0.31163, 0.452496", \
          "0.261575, 0.294694, 0.438323");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.29268, 0.322917, 0.461028", \
          "0.286447, 0.316769, 0.456624", \
          "0.268114, 0.300133, 0.44313");
        }
      }
      timing () {
        related_pin : "BN";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.270842, 0.290676, 0.361053", \
          "0.258877, 0.278252, 0.348646", \
          "0.245424, 0.264183, 0.333327");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.268919, 0.288871, 0.360028", \
          "0.257021, 0.276765, 0.347928", \
          "0.243973, 0.262914, 0.333064");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.286628, 0.318213, 0.456922", \
          "0.280611, 0.31163, 0.452496", \
          "0.261575, 0.294694, 0.438323");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.29268, 0.322917, 0.461028", \
          "0.286447, 0.316769, 0.456624", \
          "0.268114, 0.300133, 0.44313");
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0599137, 0.0766285, 0.138056", \
          "0.0527075, 0.0670297, 0.126244", \
          "0.0580381, 0.0703089, 0.113737");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0588127, 0.0754341, 0.137146", \
          "0.0518536, 0.0663271, 0.125481", \
          "0.0570523, 0.0695398, 0.113512");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.145683, 0.187532, 0.349495", \
          "0.124153, 0.166528, 0.334628", \
          "0.122276, 0.149633, 0.315364");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.144457, 0.186242, 0.349288", \
          "0.12358, 0.165436, 0.334627", \
          "0.123562, 0.149652, 0.312989");
        }
      }
      timing () {
        related_pin : "CN";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0599137, 0.0766285, 0.138056", \
          "0.0527075, 0.0670297, 0.126244", \
          "0.0580381, 0.0703089, 0.113737");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0588127, 0.0754341, 0.137146", \
          "0.0518536, 0.0663271, 0.125481", \
          "0.0570523, 0.0695398, 0.113512");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.145683, 0.187532, 0.349495", \
          "0.124153, 0.166528, 0.334628", \
          "0.122276, 0.149633, 0.315364");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.144457, 0.186242, 0.349288", \
          "0.12358, 0.165436, 0.334627", \
          "0.123562, 0.149652, 0.312989");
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
          values ("0.370682, 0.391039, 0.464014", \
          "0.365747, 0.385885, 0.458899", \
          "0.358225, 0.378635, 0.451886");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.376226, 0.396802, 0.475156", \
          "0.371632, 0.392148, 0.470495", \
          "0.364688, 0.385133, 0.463442");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.31575, 0.344693, 0.478365", \
          "0.316132, 0.344258, 0.478047", \
          "0.315679, 0.344779, 0.478665");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.309303, 0.338732, 0.473958", \
          "0.309319, 0.338681, 0.473415", \
          "0.309093, 0.338659, 0.474096");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.370682, 0.391039, 0.464014", \
          "0.365747, 0.385885, 0.458899", \
          "0.358225, 0.378635, 0.451886");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.376226, 0.396802, 0.475156", \
          "0.371632, 0.392148, 0.470495", \
          "0.364688, 0.385133, 0.463442");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.31575, 0.344693, 0.478365", \
          "0.316132, 0.344258, 0.478047", \
          "0.315679, 0.344779, 0.478665");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.309303, 0.338732, 0.473958", \
          "0.309319, 0.338681, 0.473415", \
          "0.309093, 0.338659, 0.474096");
        }
      }
      timing () {
        related_pin : "BN";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.268919, 0.288871, 0.360028", \
          "0.257021, 0.276765, 0.347928", \
          "0.243973, 0.262914, 0.333064");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.270842, 0.290676, 0.361053", \
          "0.258877, 0.278252, 0.348646", \
          "0.245424, 0.264183, 0.333327");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.29268, 0.322917, 0.461028", \
          "0.286447, 0.316769, 0.456624", \
          "0.268114, 0.300133, 0.44313");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.286628, 0.318213, 0.456922", \
          "0.280611, 0.31163, 0.452496", \
          "0.261575, 0.294694, 0.438323");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.268919, 0.288871, 0.360028", \
          "0.257021, 0.276765, 0.347928", \
          "0.243973, 0.262914, 0.333064");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.270842, 0.290676, 0.361053", \
          "0.258877, 0.278252, 0.348646", \
          "0.245424, 0.264183, 0.333327");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.29268, 0.322917, 0.461028", \
          "0.286447, 0.316769, 0.456624", \
          "0.268114, 0.300133, 0.44313");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.286628, 0.318213, 0.456922", \
          "0.280611, 0.31163, 0.452496", \
          "0.261575, 0.294694, 0.438323");
        }
      }
      timing () {
        related_pin : "CN";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0588127, 0.0754341, 0.137146", \
          "0.0518536, 0.0663271, 0.125481", \
          "0.0570523, 0.0695398, 0.113512");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0599137, 0.0766285, 0.138056", \
          "0.0527075, 0.0670297, 0.126244", \
          "0.0580381, 0.0703089, 0.113737");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.144457, 0.186242, 0.349288", \
          "0.12358, 0.165436, 0.334627", \
          "0.123562, 0.149652, 0.312989");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.145683, 0.187532, 0.349495", \
          "0.124153, 0.166528, 0.334628", \
          "0.122276, 0.149633, 0.315364");
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0588127, 0.0754341, 0.137146", \
          "0.0518536, 0.0663271, 0.125481", \
          "0.0570523, 0.0695398, 0.113512");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0599137, 0.0766285, 0.138056", \
          "0.0527075, 0.0670297, 0.126244", \
          "0.0580381, 0.0703089, 0.113737");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.144457, 0.186242, 0.349288", \
          "0.12358, 0.165436, 0.334627", \
          "0.123562, 0.149652, 0.312989");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.145683, 0.187532, 0.349495", \
          "0.124153, 0.166528, 0.334628", \
          "0.122276, 0.149633, 0.315364");
        }
      }
    }
  }
}
