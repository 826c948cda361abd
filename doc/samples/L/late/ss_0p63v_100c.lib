library (racorr_L_late_ss_0p63v_100c) {
  comment : "late view (3 sigma of the local threshold shift) written by racorr char from its own ngspice runs";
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
  voltage_map (VDD, 0.63);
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
  nom_temperature : 100;
  nom_voltage : 0.63;
  operating_conditions (PVT_0P63V_100C) {
    process : 1;
    temperature : 100;
    voltage : 0.63;
  }
  default_operating_conditions : PVT_0P63V_100C;
  lu_table_template (delay_template_8x7_0) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
    index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
  }
  cell (NOR3xp33_ASAP7_75t_L) {
    area : 0.0729;
    cell_leakage_power : 3309.8;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 4148.03;
      when : "(!A * !B * !C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 5165.57;
      when : "(A * !B * !C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 5030.85;
      when : "(!A * B * !C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1981.87;
      when : "(A * B * !C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 4966.75;
      when : "(!A * !B * C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1981.66;
      when : "(A * !B * C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1971.06;
      when : "(!A * B * C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1232.63;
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
      capacitance : 0.492767;
      rise_capacitance : 0.492713;
      fall_capacitance : 0.492821;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.445399;
      rise_capacitance : 0.444462;
      fall_capacitance : 0.446337;
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.457247;
      rise_capacitance : 0.455971;
      fall_capacitance : 0.458522;
    }
  }
  cell (INVx1_ASAP7_75t_L) {
    area : 0.04374;
    cell_leakage_power : 3625.43;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 2077.49;
      when : "(!A)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 5173.38;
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
      capacitance : 0.593038;
      rise_capacitance : 0.592973;
      fall_capacitance : 0.593103;
    }
  }
  cell (NAND2xp5_ASAP7_75t_L) {
    area : 0.05832;
    cell_leakage_power : 2964.11;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 843.142;
      when : "(!A * !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 2076.77;
      when : "(A * !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 2038.96;
      when : "(!A * B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 6897.56;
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
      capacitance : 0.467438;
      rise_capacitance : 0.470549;
      fall_capacitance : 0.464327;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.49662;
      rise_capacitance : 0.4965;
      fall_capacitance : 0.49674;
    }
  }
  cell (NOR2xp33_ASAP7_75t_L) {
    area : 0.05832;
    cell_leakage_power : 2377.37;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 1385.76;
      when : "(!A * !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 3356.31;
      when : "(A * !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 3446.41;
      when : "(!A * B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1321.01;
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
      capacitance : 0.321856;
      rise_capacitance : 0.320644;
      fall_capacitance : 0.323068;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.34645;
      rise_capacitance : 0.346454;
      fall_capacitance : 0.346446;
    }
  }
  cell (HB1xp67_ASAP7_75t_L) {
    area : 0.05832;
    cell_leakage_power : 3627.12;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 4143.95;
      when : "(!A)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 3110.29;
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
        racorr_cell_rise_t0 : -61.74421329;
        racorr_cell_rise_a : 106.4229012;
        racorr_cell_rise_mu : -0.1627472868;
        racorr_cell_rise_sigma : 0.01393042481;
        racorr_rise_transition_t0 : 15.29873781;
        racorr_rise_transition_a : 12.69680675;
        racorr_rise_transition_mu : 0.3200669777;
        racorr_rise_transition_sigma : 0.01650022458;
        racorr_cell_fall_t0 : -26.12492873;
        racorr_cell_fall_a : 57.29418534;
        racorr_cell_fall_mu : 0.04088413991;
        racorr_cell_fall_sigma : 0.01377246991;
        racorr_fall_transition_t0 : 18.14320184;
        racorr_fall_transition_a : 6.348644382;
        racorr_fall_transition_mu : 0.3673972429;
        racorr_fall_transition_sigma : 0.01660612668;
        cell_rise (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "21.5071, 25.1217, 31.7764, 44.5593, 70.8005, 123.766, 229.952", \
            "23.0934, 26.6689, 33.2801, 45.9813, 72.0872, 124.624, 230.394", \
            "26.4799, 29.9789, 36.5168, 49.1556, 75.2717, 127.203, 231.588", \
            "32.6506, 36.08, 42.4979, 54.9723, 81.2233, 133.083, 236.529", \
            "43.3469, 46.8699, 53.3881, 66.0154, 92.2712, 144.326, 247.702", \
            "60.3509, 64.0397, 70.6569, 83.2393, 109.223, 160.728, 263.362", \
            "88.3302, 92.3198, 99.3107, 112.059, 136.899, 187.004, 287.514", \
            "136.54, 140.811, 148.508, 161.904, 183.898, 231.021, 327.623" \
          );
        }
        rise_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "14.1857, 21.0124, 35.1004, 63.9373, 121.728, 237.878, 470.752", \
            "14.0998, 20.9235, 35.0029, 63.9087, 121.676, 237.852, 470.781", \
            "14.0545, 20.8749, 34.9281, 63.8905, 121.626, 237.82, 470.67", \
            "14.7576, 21.4005, 35.227, 64.0515, 121.691, 237.805, 470.715", \
            "16.4721, 22.8734, 36.2123, 64.3831, 121.438, 237.275, 470.655", \
            "19.4287, 25.5315, 38.2548, 65.5374, 121.762, 237.139, 470.887", \
            "24.2396, 30.3587, 42.5059, 68.6034, 123.65, 237.98, 471.601", \
            "31.75, 38.4044, 50.4431, 75.522, 129.089, 241.959, 474.75" \
          );
        }
        cell_fall (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "23.7939, 27.0312, 32.665, 42.9577, 63.6971, 105.373, 189.139", \
            "25.1484, 28.3608, 33.9664, 44.2004, 64.8306, 106.231, 189.771", \
            "28.3027, 31.4876, 37.0735, 47.3048, 68.0919, 109.234, 191.762", \
            "34.5391, 37.7269, 43.2962, 53.465, 74.3867, 115.408, 197.172", \
            "45.8207, 49.2477, 55.1075, 65.5626, 86.5655, 127.68, 209.045", \
            "63.4583, 67.1179, 73.2917, 84.0097, 105.03, 145.883, 226.758", \
            "92.7016, 96.6183, 103.245, 114.453, 134.919, 174.705, 254.08", \
            "143.427, 147.539, 154.739, 166.807, 185.731, 223.425, 299.647" \
          );
        }
        fall_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.5758, 17.5493, 27.5395, 47.8602, 89.0225, 172.514, 340.679", \
            "12.3931, 17.3872, 27.3806, 47.8272, 88.9706, 172.364, 340.535", \
            "12.2445, 17.241, 27.2616, 47.7497, 88.8769, 172.332, 340.649", \
            "12.804, 17.6491, 27.4813, 47.9792, 88.9996, 172.342, 340.66", \
            "15.3245, 19.9892, 29.3307, 48.7437, 88.9935, 171.904, 340.409", \
            "18.9027, 23.3607, 32.1817, 50.5508, 90.0169, 172.253, 341.116", \
            "24.4381, 28.7009, 37.0243, 54.0316, 92.3409, 173.609, 342.01", \
            "33.2946, 37.2902, 45.1028, 60.8908, 98.357, 178.243, 345.678" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.306605;
      rise_capacitance : 0.306584;
      fall_capacitance : 0.306625;
    }
  }
}
