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
  cell (mcml_xor2_x1) {
    area : 76.2048;
    dont_use : true;
    cell_leakage_power : 46999.4;
    leakage_power () {
      value : 46999.4;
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
      capacitance : 0.00530245;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (AN) {
      direction : input;
      capacitance : 0.00530245;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (B) {
      direction : input;
      capacitance : 0.00949862;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (BN) {
      direction : input;
      capacitance : 0.00949862;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    /* RFN: analog bias input (tail current bias), a static DC level: not a logic signal. */
    pin (RFN) {
      direction : input;
      capacitance : 0.0125964;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    /* RFP: analog bias input (load bias from the replica), a static DC level: not a logic signal. */
    pin (RFP) {
      direction : input;
      capacitance : 0.0125964;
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
          values ("0.158248, 0.177334, 0.251033", \
          "0.153261, 0.172171, 0.246453", \
          "0.147556, 0.165951, 0.239803");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.152004, 0.170134, 0.234625", \
          "0.146596, 0.165184, 0.229701", \
          "0.141634, 0.159538, 0.224404");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.222214, 0.255597, 0.402397", \
          "0.221861, 0.256088, 0.402223", \
          "0.222194, 0.255296, 0.401307");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.224877, 0.259303, 0.408135", \
          "0.224305, 0.259212, 0.40773", \
          "0.225787, 0.259677, 0.408614");
        }
      }
      timing () {
        related_pin : "AN";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.158248, 0.177334, 0.251033", \
          "0.153261, 0.172171, 0.246453", \
          "0.147556, 0.165951, 0.239803");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.152004, 0.170134, 0.234625", \
          "0.146596, 0.165184, 0.229701", \
          "0.141634, 0.159538, 0.224404");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.222214, 0.255597, 0.402397", \
          "0.221861, 0.256088, 0.402223", \
          "0.222194, 0.255296, 0.401307");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.224877, 0.259303, 0.408135", \
          "0.224305, 0.259212, 0.40773", \
          "0.225787, 0.259677, 0.408614");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0588818, 0.0746311, 0.131732", \
          "0.0516926, 0.0653455, 0.118972", \
          "0.0569947, 0.0685599, 0.107377");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0583321, 0.0741345, 0.133569", \
          "0.0513175, 0.0651473, 0.121195", \
          "0.0562567, 0.0683487, 0.109854");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.144553, 0.186536, 0.349203", \
          "0.121332, 0.163618, 0.333545", \
          "0.119214, 0.143832, 0.309241");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.144324, 0.186382, 0.349636", \
          "0.122266, 0.164238, 0.334451", \
          "0.121833, 0.146456, 0.310692");
        }
      }
      timing () {
        related_pin : "BN";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0588818, 0.0746311, 0.131732", \
          "0.0516926, 0.0653455, 0.118972", \
          "0.0569947, 0.0685599, 0.107377");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0583321, 0.0741345, 0.133569", \
          "0.0513175, 0.0651473, 0.121195", \
          "0.0562567, 0.0683487, 0.109854");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.144553, 0.186536, 0.349203", \
          "0.121332, 0.163618, 0.333545", \
          "0.119214, 0.143832, 0.309241");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.144324, 0.186382, 0.349636", \
          "0.122266, 0.164238, 0.334451", \
          "0.121833, 0.146456, 0.310692");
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
          values ("0.152004, 0.170134, 0.234625", \
          "0.146596, 0.165184, 0.229701", \
          "0.141634, 0.159538, 0.224404");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.158248, 0.177334, 0.251033", \
          "0.153261, 0.172171, 0.246453", \
          "0.147556, 0.165951, 0.239803");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.224877, 0.259303, 0.408135", \
          "0.224305, 0.259212, 0.40773", \
          "0.225787, 0.259677, 0.408614");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.222214, 0.255597, 0.402397", \
          "0.221861, 0.256088, 0.402223", \
          "0.222194, 0.255296, 0.401307");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.152004, 0.170134, 0.234625", \
          "0.146596, 0.165184, 0.229701", \
          "0.141634, 0.159538, 0.224404");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.158248, 0.177334, 0.251033", \
          "0.153261, 0.172171, 0.246453", \
          "0.147556, 0.165951, 0.239803");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.224877, 0.259303, 0.408135", \
          "0.224305, 0.259212, 0.40773", \
          "0.225787, 0.259677, 0.408614");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.222214, 0.255597, 0.402397", \
          "0.221861, 0.256088, 0.402223", \
          "0.222194, 0.255296, 0.401307");
        }
      }
      timing () {
        related_pin : "BN";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0583321, 0.0741345, 0.133569", \
          "0.0513175, 0.0651473, 0.121195", \
          "0.0562567, 0.0683487, 0.109854");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0588818, 0.0746311, 0.131732", \
          "0.0516926, 0.0653455, 0.118972", \
          "0.0569947, 0.0685599, 0.107377");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.144324, 0.186382, 0.349636", \
          "0.122266, 0.164238, 0.334451", \
          "0.121833, 0.146456, 0.310692");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.144553, 0.186536, 0.349203", \
          "0.121332, 0.163618, 0.333545", \
          "0.119214, 0.143832, 0.309241");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (tt_delay_3x3) {
          values ("0.0583321, 0.0741345, 0.133569", \
          "0.0513175, 0.0651473, 0.121195", \
          "0.0562567, 0.0683487, 0.109854");
        }
        cell_fall (tt_delay_3x3) {
          values ("0.0588818, 0.0746311, 0.131732", \
          "0.0516926, 0.0653455, 0.118972", \
          "0.0569947, 0.0685599, 0.107377");
        }
        rise_transition (tt_delay_3x3) {
          values ("0.144324, 0.186382, 0.349636", \
          "0.122266, 0.164238, 0.334451", \
          "0.121833, 0.146456, 0.310692");
        }
        fall_transition (tt_delay_3x3) {
          values ("0.144553, 0.186536, 0.349203", \
          "0.121332, 0.163618, 0.333545", \
          "0.119214, 0.143832, 0.309241");
        }
      }
    }
  }
}
