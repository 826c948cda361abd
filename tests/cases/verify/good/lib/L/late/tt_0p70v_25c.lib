library (racorr_L_late_tt_0p70v_25c) {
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
  define (racorr_cell_rise_t0, timing, float);
  define (racorr_cell_rise_a, timing, float);
  define (racorr_cell_rise_mu, timing, float);
  define (racorr_cell_rise_sigma, timing, float);
  define (racorr_cell_fall_t0, timing, float);
  define (racorr_cell_fall_a, timing, float);
  define (racorr_cell_fall_mu, timing, float);
  define (racorr_cell_fall_sigma, timing, float);
  define (racorr_rise_transition_t0, timing, float);
  define (racorr_rise_transition_a, timing, float);
  define (racorr_rise_transition_mu, timing, float);
  define (racorr_rise_transition_sigma, timing, float);
  define (racorr_fall_transition_t0, timing, float);
  define (racorr_fall_transition_a, timing, float);
  define (racorr_fall_transition_mu, timing, float);
  define (racorr_fall_transition_sigma, timing, float);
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
        racorr_cell_rise_t0 : 4;
        racorr_cell_rise_a : 2.25;
        racorr_cell_rise_mu : 0.325;
        racorr_cell_rise_sigma : 0.025;
        racorr_rise_transition_t0 : 2.4;
        racorr_rise_transition_a : 1.35;
        racorr_rise_transition_mu : 0.325;
        racorr_rise_transition_sigma : 0.025;
        racorr_cell_fall_t0 : 8.8;
        racorr_cell_fall_a : 4.95;
        racorr_cell_fall_mu : 0.325;
        racorr_cell_fall_sigma : 0.025;
        racorr_fall_transition_t0 : 6.8;
        racorr_fall_transition_a : 3.825;
        racorr_fall_transition_mu : 0.325;
        racorr_fall_transition_sigma : 0.025;
        cell_rise (delay_template_3x3_0) {
          index_1 ("5, 10, 20");
          index_2 ("0.5, 1, 2");
          values ( \
            "11.5, 16.1, 24.15", \
            "14.95, 23, 32.2", \
            "21.85, 31.05, 43.7" \
          );
        }
        rise_transition (delay_template_3x3_0) {
          index_1 ("5, 10, 20");
          index_2 ("0.5, 1, 2");
          values ( \
            "6.9, 9.2, 13.8", \
            "8.05, 11.5, 17.25", \
            "10.35, 14.95, 21.85" \
          );
        }
        cell_fall (delay_template_3x3_0) {
          index_1 ("5, 10, 20");
          index_2 ("0.5, 1, 2");
          values ( \
            "25.3, 33.35, 49.45", \
            "31.05, 46, 65.55", \
            "41.4, 59.8, 86.25" \
          );
        }
        fall_transition (delay_template_3x3_0) {
          index_1 ("5, 10, 20");
          index_2 ("0.5, 1, 2");
          values ( \
            "19.55, 25.3, 37.95", \
            "24.15, 34.5, 47.15", \
            "32.2, 43.7, 59.8" \
          );
        }
      }
    }
  }
}
