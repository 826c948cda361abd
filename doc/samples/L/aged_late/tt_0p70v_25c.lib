library (racorr_L_aged_late_tt_0p70v_25c) {
  comment : "NBTI-aged late view (3 sigma of the local threshold shift) written by racorr age from its own ngspice runs";
  delay_model : table_lookup;
  define (racorr_cell_rise_t0, timing, float);
  define (racorr_cell_rise_a, timing, float);
  define (racorr_cell_rise_mu, timing, float);
  define (racorr_cell_rise_sigma, timing, float);
  define (racorr_rise_transition_t0, timing, float);
  define (racorr_rise_transition_a, timing, float);
  define (racorr_rise_transition_mu, timing, float);
  define (racorr_rise_transition_sigma, timing, float);
  define (racorr_cell_fall_t0, timing, float);
  define (racorr_cell_fall_a, timing, float);
  define (racorr_cell_fall_mu, timing, float);
  define (racorr_cell_fall_sigma, timing, float);
  define (racorr_fall_transition_t0, timing, float);
  define (racorr_fall_transition_a, timing, float);
  define (racorr_fall_transition_mu, timing, float);
  define (racorr_fall_transition_sigma, timing, float);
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
  lu_table_template (delay_template_7x7_0) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
  }
  cell (NOR3xp33_ASAP7_75t_L) {
    area : 0.0729;
    cell_leakage_power : 114.636;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 578.711;
      when : "(!A * !B * !C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 84.8331;
      when : "(A * !B * !C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 81.0132;
      when : "(!A * B * !C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 26.4208;
      when : "(A * B * !C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 78.785;
      when : "(!A * !B * C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 26.1025;
      when : "(A * !B * C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 25.7046;
      when : "(!A * B * C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 15.5183;
      when : "(A * B * C)";
      related_pg_pin : VDD;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "(!A * !B * !C)";
      max_capacitance : 23.04;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.521606;
      rise_capacitance : 0.521671;
      fall_capacitance : 0.521541;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.467402;
      rise_capacitance : 0.466703;
      fall_capacitance : 0.468101;
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.479691;
      rise_capacitance : 0.478773;
      fall_capacitance : 0.48061;
    }
  }
  cell (INVx1_ASAP7_75t_L) {
    area : 0.04374;
    cell_leakage_power : 187.333;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 291.345;
      when : "(!A)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 83.3211;
      when : "(A)";
      related_pg_pin : VDD;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "!A";
      max_capacitance : 46.08;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.630336;
      rise_capacitance : 0.630726;
      fall_capacitance : 0.629947;
    }
  }
  cell (NAND2xp5_ASAP7_75t_L) {
    area : 0.05832;
    cell_leakage_power : 200.026;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 114.278;
      when : "(!A * !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 291.266;
      when : "(A * !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 283.785;
      when : "(!A * B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 110.776;
      when : "(A * B)";
      related_pg_pin : VDD;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "(!A) + (!B)";
      max_capacitance : 23.04;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.499461;
      rise_capacitance : 0.503833;
      fall_capacitance : 0.495089;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.529539;
      rise_capacitance : 0.529526;
      fall_capacitance : 0.529551;
    }
  }
  cell (NOR2xp33_ASAP7_75t_L) {
    area : 0.05832;
    cell_leakage_power : 80.3368;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 194.734;
      when : "(!A * !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 53.4783;
      when : "(A * !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 55.9453;
      when : "(!A * B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 17.1895;
      when : "(A * B)";
      related_pg_pin : VDD;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "(!A * !B)";
      max_capacitance : 23.04;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.333994;
      rise_capacitance : 0.333459;
      fall_capacitance : 0.334529;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.36271;
      rise_capacitance : 0.36274;
      fall_capacitance : 0.36268;
    }
  }
  cell (HB1xp67_ASAP7_75t_L) {
    area : 0.05832;
    cell_leakage_power : 187.89;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 153.75;
      when : "(!A)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 222.03;
      when : "(A)";
      related_pg_pin : VDD;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "A";
      max_capacitance : 23.04;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        racorr_cell_rise_t0 : -21.09703893;
        racorr_cell_rise_a : 43.56987988;
        racorr_cell_rise_mu : -0.05770687895;
        racorr_cell_rise_sigma : 0.01448100926;
        racorr_rise_transition_t0 : 8.84224832;
        racorr_rise_transition_a : 3.535895217;
        racorr_rise_transition_mu : 0.4241790648;
        racorr_rise_transition_sigma : 0.01628127463;
        racorr_cell_fall_t0 : 1.287205493;
        racorr_cell_fall_a : 17.13005144;
        racorr_cell_fall_mu : 0.2203823134;
        racorr_cell_fall_sigma : 0.01485778033;
        racorr_fall_transition_t0 : 9.967291491;
        racorr_fall_transition_a : 1.714436166;
        racorr_fall_transition_mu : 0.4547992152;
        racorr_fall_transition_sigma : 0.01483457912;
        cell_rise (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "15.8677, 18.3945, 23.1012, 32.2557, 50.7076, 87.9308, 162.141", \
            "17.3214, 19.83, 24.4978, 33.6097, 51.9438, 88.9407, 162.996", \
            "20.3253, 22.7886, 27.4027, 36.4457, 54.632, 91.0774, 164.823", \
            "25.9127, 28.3409, 32.8277, 41.5683, 59.2674, 95.3287, 168.699", \
            "34.2395, 36.7468, 41.2212, 49.7878, 66.9565, 102.203, 174.793", \
            "46.3454, 49.0349, 53.609, 61.9715, 78.6754, 112.81, 183.106", \
            "64.2249, 67.2889, 72.2299, 80.7104, 97.03, 130.125, 198.022" \
          );
        }
        rise_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.86524, 14.6411, 24.367, 44.086, 83.8691, 163.658, 323.414", \
            "9.89429, 14.6581, 24.3862, 44.1029, 83.8572, 163.697, 323.451", \
            "9.95382, 14.7221, 24.4204, 44.1132, 83.8611, 163.702, 323.458", \
            "10.6499, 15.2869, 24.8626, 44.3821, 83.9817, 163.75, 323.47", \
            "11.6866, 16.1616, 25.6187, 44.9756, 84.4402, 164.011, 323.44", \
            "13.8203, 17.8527, 26.8173, 45.8075, 85.0719, 164.449, 323.853", \
            "17.739, 21.2807, 29.405, 47.7468, 86.3578, 165.44, 324.344" \
          );
        }
        cell_fall (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "17.1288, 19.321, 23.0781, 29.9006, 43.5137, 71.4043, 127.233", \
            "18.7423, 20.9347, 24.6987, 31.526, 44.9969, 72.6796, 128.06", \
            "22.2011, 24.3896, 28.1626, 35.0359, 48.5686, 75.8111, 130.835", \
            "29.238, 31.4176, 35.1657, 41.9444, 55.1457, 81.7875, 136.462", \
            "41.2696, 43.6272, 47.5417, 54.366, 67.3761, 93.6164, 147.63", \
            "60.4744, 63.1173, 67.3604, 74.398, 87.3639, 113.075, 165.552", \
            "93.2902, 96.2852, 101.046, 108.586, 121.668, 146.942, 198.044" \
          );
        }
        fall_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.52383, 11.7828, 18.4633, 32.1637, 59.9904, 116.116, 228.93", \
            "8.53325, 11.7745, 18.4731, 32.1844, 60.0076, 116.202, 228.887", \
            "8.56855, 11.8141, 18.5097, 32.179, 59.9762, 116.196, 228.968", \
            "8.88281, 12.1534, 18.8073, 32.3642, 60.154, 116.272, 228.984", \
            "10.7013, 13.6998, 20.1444, 33.3527, 60.8158, 116.703, 229.042", \
            "13.8849, 16.6555, 22.282, 34.8236, 61.9575, 117.363, 229.411", \
            "18.7605, 21.6143, 26.9384, 37.8691, 63.7179, 118.743, 230.07" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.318719;
      rise_capacitance : 0.318643;
      fall_capacitance : 0.318794;
    }
  }
}
