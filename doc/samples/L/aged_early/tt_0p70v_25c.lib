library (racorr_L_aged_early_tt_0p70v_25c) {
  comment : "NBTI-aged early view (3 sigma of the local threshold shift) written by racorr age from its own ngspice runs";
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
  lu_table_template (delay_template_8x7_1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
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
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        racorr_cell_rise_t0 : 8.352704703;
        racorr_cell_rise_a : 9.892329617;
        racorr_cell_rise_mu : 0.248686081;
        racorr_cell_rise_sigma : 0.01623892052;
        racorr_rise_transition_t0 : 14.75189849;
        racorr_rise_transition_a : 1.8294588;
        racorr_rise_transition_mu : 0.4961435784;
        racorr_rise_transition_sigma : 0.01490590535;
        racorr_cell_fall_t0 : -121.2410092;
        racorr_cell_fall_a : 450.2699395;
        racorr_cell_fall_mu : -2.362395018;
        racorr_cell_fall_sigma : 0.0112593374;
        racorr_fall_transition_t0 : 14.60297185;
        racorr_fall_transition_a : 1.18468269;
        racorr_fall_transition_mu : 0.4698142642;
        racorr_fall_transition_sigma : 0.01170034548;
        cell_rise (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.32004, 8.14536, 11.7034, 18.7302, 32.7998, 61.1432, 117.741", \
            "7.58853, 9.41227, 12.9981, 20.0653, 34.0444, 62.1495, 118.598", \
            "9.90047, 12.0166, 15.6362, 22.7246, 36.7778, 64.6648, 121.02", \
            "13.1333, 15.9213, 20.5757, 28.0799, 42.1833, 70.2188, 126.913", \
            "17.7565, 21.4353, 27.6049, 37.5144, 52.9785, 81.0736, 137.49", \
            "24.4588, 29.349, 37.5144, 50.6723, 71.2604, 102.743, 159.015", \
            "34.3266, 40.9088, 51.8223, 69.316, 96.6907, 138.685, 202.261" \
          );
        }
        rise_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.54757, 12.4637, 20.4437, 36.3879, 68.3196, 132.13, 259.574", \
            "9.30639, 13.0183, 20.6782, 36.4138, 68.3091, 132.133, 259.619", \
            "11.4722, 14.8898, 22.1117, 37.1981, 68.4286, 132.137, 259.642", \
            "15.8701, 19.552, 26.2447, 40.4278, 70.2731, 132.459, 259.612", \
            "22.6722, 27.3453, 35.2777, 48.8599, 76.9853, 136.483, 260.233", \
            "32.9393, 39.7901, 49.9789, 66.5748, 94.2523, 150.152, 268.311", \
            "49.6022, 58.301, 72.8242, 95.0905, 128.845, 184.809, 295.9" \
          );
        }
        cell_fall (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.26038, 6.91575, 10.1287, 16.4784, 29.1142, 54.6343, 105.468", \
            "5.66796, 7.44614, 10.7432, 17.1859, 29.8635, 55.1972, 106.266", \
            "5.81533, 7.94198, 11.6869, 18.333, 31.2141, 56.6099, 107.468", \
            "5.37569, 8.04295, 12.5059, 20.1177, 33.4877, 59.2169, 110.231", \
            "3.06967, 6.64717, 12.4082, 21.6471, 36.9853, 63.8061, 115.434", \
            "-3.57975, 1.28147, 9.06081, 21.1406, 39.9655, 70.859, 124.401", \
            "-19.7302, -13.1095, -2.51743, 13.8528, 38.6072, 76.6458, 138.331" \
          );
        }
        fall_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.96503, 10.4517, 17.5625, 31.8253, 60.3473, 117.406, 231.576", \
            "7.63048, 10.9855, 17.8853, 31.9212, 60.3508, 117.399, 231.586", \
            "9.33521, 12.519, 19.0686, 32.7273, 60.7267, 117.409, 231.538", \
            "12.4762, 16.1115, 22.5601, 35.4081, 62.4613, 118.268, 231.584", \
            "17.9773, 22.2719, 29.4934, 42.6052, 68.0995, 121.921, 233.107", \
            "27.8974, 32.9793, 41.6954, 56.3493, 82.5939, 133.605, 240.334", \
            "44.4799, 51.128, 62.2174, 80.0496, 109.686, 162.458, 263.509" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        racorr_cell_rise_t0 : 8.061248156;
        racorr_cell_rise_a : 10.14079322;
        racorr_cell_rise_mu : 0.2274798683;
        racorr_cell_rise_sigma : 0.0164234113;
        racorr_rise_transition_t0 : 14.6201295;
        racorr_rise_transition_a : 1.572909265;
        racorr_rise_transition_mu : 0.489021346;
        racorr_rise_transition_sigma : 0.01645966805;
        racorr_cell_fall_t0 : -0.01317051176;
        racorr_cell_fall_a : 17.48963322;
        racorr_cell_fall_mu : 0.04747772335;
        racorr_cell_fall_sigma : 0.01289747595;
        racorr_fall_transition_t0 : 17.03281291;
        racorr_fall_transition_a : 0.6347830839;
        racorr_fall_transition_mu : 0.50947784;
        racorr_fall_transition_sigma : 0.01015862741;
        cell_rise (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.67977, 7.58087, 11.2275, 18.3165, 32.4245, 60.766, 117.366", \
            "6.90492, 8.77668, 12.4472, 19.5912, 33.6392, 61.7878, 118.299", \
            "8.85905, 11.2179, 14.9959, 22.1752, 36.3208, 64.2795, 120.669", \
            "11.5187, 14.6327, 19.6449, 27.4323, 41.6164, 69.7591, 126.511", \
            "15.2582, 19.4073, 26.0794, 36.4667, 52.3028, 80.499, 137.019", \
            "20.4492, 26.04, 34.9757, 48.8702, 70.0867, 102.034, 158.441", \
            "27.5239, 35.1554, 47.2784, 66.0086, 94.4729, 137.32, 201.492" \
          );
        }
        rise_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.0742, 11.0539, 19.0243, 34.9698, 66.8599, 130.621, 258.075", \
            "7.93433, 11.5656, 19.1832, 34.9648, 66.8623, 130.648, 258.062", \
            "10.2944, 13.5684, 20.6615, 35.6611, 66.8867, 130.656, 258.125", \
            "14.508, 18.4031, 24.905, 38.9215, 68.7625, 130.918, 258.112", \
            "20.935, 25.8353, 34.0154, 47.5922, 75.4914, 134.933, 258.695", \
            "31.0215, 37.8039, 48.3881, 65.2355, 93.0549, 148.568, 266.714", \
            "47.0922, 56.4891, 71.1761, 93.57, 127.91, 183.752, 294.444" \
          );
        }
        cell_fall (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.07845, 6.72973, 9.94713, 16.2829, 28.9823, 54.4532, 105.314", \
            "5.91882, 7.64669, 10.8879, 17.2615, 29.8766, 55.253, 106.058", \
            "6.52746, 8.93084, 12.7896, 19.2178, 31.9034, 57.0933, 107.829", \
            "6.66622, 9.85794, 14.9714, 22.9335, 35.88, 61.1627, 111.868", \
            "5.28943, 9.57237, 16.4202, 27.0315, 43.2012, 69.1815, 119.984", \
            "0.160091, 5.94064, 15.1622, 29.4537, 51.1325, 83.7524, 135.856", \
            "-13.4228, -5.60543, 6.92184, 26.2256, 55.4828, 99.3529, 164.885" \
          );
        }
        fall_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.00498, 10.4379, 17.5675, 31.8193, 60.3418, 117.415, 231.574", \
            "8.02567, 11.2777, 18.0012, 31.9024, 60.3475, 117.399, 231.585", \
            "10.4419, 13.553, 19.9052, 33.1285, 60.7867, 117.389, 231.523", \
            "14.3859, 18.2739, 24.7932, 37.183, 63.4276, 118.424, 231.528", \
            "20.324, 25.0355, 33.1356, 46.9213, 71.7912, 124.02, 233.375", \
            "30.2888, 36.617, 46.6256, 63.0744, 90.8284, 140.965, 244.775", \
            "46.3005, 55.2762, 68.8941, 89.7992, 123.242, 178.521, 278.69" \
          );
        }
      }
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
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        racorr_cell_rise_t0 : -338.3999367;
        racorr_cell_rise_a : 1159.216697;
        racorr_cell_rise_mu : -2.002992855;
        racorr_cell_rise_sigma : 0.01405227929;
        racorr_rise_transition_t0 : 31.78631578;
        racorr_rise_transition_a : 5.968607486;
        racorr_rise_transition_mu : 0.3797176277;
        racorr_rise_transition_sigma : 0.01079895758;
        racorr_cell_fall_t0 : -262.0787056;
        racorr_cell_fall_a : 835.8287031;
        racorr_cell_fall_mu : -1.719644644;
        racorr_cell_fall_sigma : 0.02326013179;
        racorr_fall_transition_t0 : 41.12715208;
        racorr_fall_transition_a : 0.1246661978;
        racorr_fall_transition_mu : 0.5861670481;
        racorr_fall_transition_sigma : 0.01369025823;
        cell_rise (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.19407, 11.7427, 18.6591, 32.3407, 59.7124, 114.601, 224.373", \
            "9.23149, 12.788, 19.7616, 33.4917, 60.7707, 115.481, 225.203", \
            "11.3483, 15.0366, 22.0113, 35.8112, 63.1662, 117.651, 227.012", \
            "13.9232, 18.8594, 26.6614, 40.4665, 67.9174, 122.533, 231.421", \
            "16.9195, 23.5019, 33.8782, 49.8974, 77.3834, 132.117, 241.222", \
            "19.6762, 28.5625, 42.4956, 63.851, 96.2696, 151.212, 260.553", \
            "20.5934, 32.6855, 51.5759, 80.4035, 123.841, 189.026, 298.837", \
            "15.9751, 32.5291, 58.3405, 97.5036, 156.211, 243.685, 374.578" \
          );
        }
        rise_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.6793, 20.3712, 35.7663, 66.5521, 128.1, 251.265, 497.515", \
            "13.159, 20.5165, 35.7619, 66.5364, 128.129, 251.24, 497.568", \
            "15.2184, 22.0929, 36.5481, 66.5945, 128.128, 251.223, 497.541", \
            "20.1366, 26.4388, 40.0204, 68.665, 128.473, 251.269, 497.507", \
            "27.2098, 35.2496, 48.7099, 75.8355, 132.853, 252.146, 497.564", \
            "38.466, 48.5929, 65.3694, 93.2618, 147.48, 261.365, 499.447", \
            "57.1542, 70.2959, 93.1332, 125.914, 182.05, 290.79, 518.108", \
            "86.5587, 105.81, 134.242, 178.388, 247.345, 360.197, 577.587" \
          );
        }
        cell_fall (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.60204, 9.37161, 14.7702, 25.4723, 46.8552, 89.6904, 175.388", \
            "7.41602, 10.1973, 15.6387, 26.3565, 47.6901, 90.4243, 176.08", \
            "8.51504, 11.8765, 17.3847, 28.1547, 49.4963, 92.0691, 177.535", \
            "9.20108, 13.5853, 20.5781, 31.7574, 53.1766, 95.7848, 180.847", \
            "8.73363, 14.4859, 23.673, 37.9812, 60.4996, 103.204, 188.347", \
            "5.1287, 12.7948, 24.929, 43.7888, 72.7759, 117.966, 203.289", \
            "-5.89157, 4.4496, 20.7101, 45.7558, 84.0513, 142.366, 232.934", \
            "-33.1723, -19.1891, 2.77817, 36.4469, 87.4026, 164.473, 281.566" \
          );
        }
        fall_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.89362, 14.6362, 26.1405, 49.1661, 95.193, 187.3, 371.418", \
            "9.7347, 15.1051, 26.234, 49.1742, 95.2125, 187.273, 371.486", \
            "12.1834, 17.0921, 27.6276, 49.6922, 95.2241, 187.242, 371.443", \
            "16.7654, 22.1686, 31.9468, 52.7807, 96.6089, 187.306, 371.406", \
            "23.9211, 30.7635, 41.9319, 61.6997, 103.043, 190.391, 371.576", \
            "35.3177, 44.2201, 58.6624, 81.4239, 121.214, 203.731, 377.978", \
            "53.3995, 65.731, 84.6349, 114.079, 160.441, 240.379, 404.934", \
            "82.7866, 101.154, 126.034, 165.216, 225.338, 318.436, 478.519" \
          );
        }
      }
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
            "12.281, 14.4274, 18.3043, 25.6254, 40.0613, 68.9061, 125.826", \
            "13.1739, 15.3433, 19.2859, 26.7012, 41.1166, 69.6388, 126.352", \
            "14.5728, 16.7869, 20.7871, 28.3053, 42.7547, 70.8885, 127.423", \
            "15.5335, 17.86, 22.0311, 29.8747, 44.813, 73.7049, 130.516", \
            "15.1534, 17.5687, 21.8343, 29.8012, 45.2015, 75.0429, 133.018", \
            "10.9695, 13.6039, 18.0736, 26.2032, 41.8175, 72.4375, 131.769", \
            "-2.41862, 0.588477, 5.49302, 13.9448, 29.9087, 61.1601, 121.893" \
          );
        }
        rise_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.26576, 12.0035, 19.6457, 35.2171, 66.7525, 130.149, 257.184", \
            "8.29373, 12.0263, 19.6334, 35.2247, 66.7437, 130.104, 257.149", \
            "8.51567, 12.1684, 19.7332, 35.262, 66.745, 130.133, 257.194", \
            "9.42345, 12.9981, 20.3511, 35.704, 67.0126, 130.257, 257.21", \
            "10.7592, 14.2285, 21.3451, 36.4711, 67.4887, 130.75, 257.368", \
            "12.8939, 16.353, 23.2006, 37.6523, 68.3436, 131.222, 257.612", \
            "16.4511, 19.9701, 26.6017, 40.4448, 70.1057, 132.333, 258.147" \
          );
        }
        cell_fall (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.6961, 14.5876, 17.8437, 23.7447, 35.1883, 58.0695, 103.029", \
            "13.8689, 15.7793, 19.0888, 25.073, 36.5033, 59.1534, 103.665", \
            "16.2, 18.1273, 21.4662, 27.5044, 38.9445, 61.2226, 105.481", \
            "19.5401, 21.6211, 25.147, 31.3865, 43.0728, 65.6502, 110.253", \
            "23.6837, 25.9471, 29.6875, 36.176, 48.2842, 71.6575, 117.268", \
            "28.3693, 30.9019, 34.9738, 41.7802, 54.0992, 78.0208, 124.613", \
            "32.6122, 35.517, 40.1328, 47.5189, 60.2655, 84.5227, 131.903" \
          );
        }
        fall_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.23805, 10.1252, 15.8155, 27.2535, 50.5601, 97.668, 192.231", \
            "7.28382, 10.1616, 15.8075, 27.2373, 50.5049, 97.6545, 192.216", \
            "7.51255, 10.3177, 15.8852, 27.2992, 50.5575, 97.6465, 192.099", \
            "8.56811, 11.3394, 16.7034, 27.7565, 50.7411, 97.7469, 192.172", \
            "9.97908, 12.8047, 18.2174, 29.0694, 51.7365, 98.4948, 192.401", \
            "12.1586, 15.108, 20.465, 31.0485, 53.1077, 99.3201, 192.985", \
            "15.6932, 18.8783, 24.4748, 34.7222, 55.9387, 101.055, 193.763" \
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
