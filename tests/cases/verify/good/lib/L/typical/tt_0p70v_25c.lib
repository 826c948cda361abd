library (racorr_L_typical_tt_0p70v_25c) {
  comment : "case for racorr verify, written by hand";
  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  current_unit : "1mA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ps";
  voltage_unit : "1V";
  voltage_map (VDD, 0.7);
  voltage_map (VSS, 0);
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_output_pin_cap : 0;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 10;
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_fall : 90;
  slew_upper_threshold_pct_rise : 90;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 0.7;
  operating_conditions (PVT_0P7V_25C) {
    process : 1;
    temperature : 25;
    voltage : 0.7;
  }
  default_operating_conditions : PVT_0P7V_25C;
  lu_table_template (delay_template_3x3_0) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20");
    index_2 ("0.5, 1, 2");
  }
  cell (INVx1_ASAP7_75t_L) {
    area : 0.04374;
    cell_leakage_power : 100;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 100;
      when : "A";
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.6;
      rise_capacitance : 0.6;
      fall_capacitance : 0.6;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "(!A)";
      max_capacitance : 2;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_3x3_0) {
          index_1 ("5, 10, 20");
          index_2 ("0.5, 1, 2");
          values ( \
            "10, 14, 21", \
            "13, 20, 28", \
            "19, 27, 38" \
          );
        }
        rise_transition (delay_template_3x3_0) {
          index_1 ("5, 10, 20");
          index_2 ("0.5, 1, 2");
          values ( \
            "6, 8, 12", \
            "7, 10, 15", \
            "9, 13, 19" \
          );
        }
        cell_fall (delay_template_3x3_0) {
          index_1 ("5, 10, 20");
          index_2 ("0.5, 1, 2");
          values ( \
            "22, 29, 43", \
            "27, 40, 57", \
            "36, 52, 75" \
          );
        }
        fall_transition (delay_template_3x3_0) {
          index_1 ("5, 10, 20");
          index_2 ("0.5, 1, 2");
          values ( \
            "17, 22, 33", \
            "21, 30, 41", \
            "28, 38, 52" \
          );
        }
      }
    }
  }
}
