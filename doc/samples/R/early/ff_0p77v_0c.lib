library (racorr_R_early_ff_0p77v_0c) {
  comment : "early view (3 sigma of the local threshold shift) written by racorr char from its own ngspice runs";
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
  voltage_map (VDD, 0.77);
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
  nom_temperature : 0;
  nom_voltage : 0.77;
  operating_conditions (PVT_0P77V_0C) {
    process : 1;
    temperature : 0;
    voltage : 0.77;
  }
  default_operating_conditions : PVT_0P77V_0C;
  lu_table_template (delay_template_7x7_0) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
  }
  lu_table_template (delay_template_7x7_1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
  }
  lu_table_template (delay_template_8x7_2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
    index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
  }
  cell (INVx1_ASAP7_75t_R) {
    area : 0.04374;
    cell_leakage_power : 25.0799;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 37.2916;
      when : "(!A)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 12.8682;
      when : "(A)";
      related_pg_pin : VDD;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "!A";
      max_capacitance : 46.08;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        racorr_cell_rise_t0 : 2.661005319;
        racorr_cell_rise_a : 36.8416035;
        racorr_cell_rise_mu : 0.05239758895;
        racorr_cell_rise_sigma : 0.01045064266;
        racorr_rise_transition_t0 : 31.26619433;
        racorr_rise_transition_a : 1.569887555;
        racorr_rise_transition_mu : 0.5798282908;
        racorr_rise_transition_sigma : 0.01038220334;
        racorr_cell_fall_t0 : -8.747605935;
        racorr_cell_fall_a : 54.5221699;
        racorr_cell_fall_mu : -0.1333834699;
        racorr_cell_fall_sigma : 0.01112297579;
        racorr_fall_transition_t0 : 28.48227878;
        racorr_fall_transition_a : 1.207945918;
        racorr_fall_transition_mu : 0.5493875816;
        racorr_fall_transition_sigma : 0.01092098723;
        cell_rise (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "4.59703, 6.46713, 10.0944, 17.2018, 31.5254, 60.3905, 117.979", \
            "5.82969, 7.70168, 11.3948, 18.6306, 32.8562, 61.4764, 119.101", \
            "7.621, 10.1117, 13.9889, 21.388, 35.7363, 64.1106, 121.188", \
            "9.90899, 13.5009, 18.8254, 26.8517, 41.2625, 69.8298, 126.343", \
            "12.6913, 17.7492, 25.245, 36.0908, 51.6732, 80.6556, 138.079", \
            "15.7372, 22.7046, 33.2094, 48.4881, 70.1351, 101.9, 160.564", \
            "18.4937, 27.9002, 42.277, 63.5999, 95.1288, 139.711, 204.752" \
          );
        }
        rise_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "5.95745, 9.92604, 18.0829, 34.2979, 66.9427, 132.332, 262.996", \
            "6.81579, 10.5076, 18.3657, 34.5487, 67.3197, 132.634, 263.101", \
            "9.11077, 12.4047, 19.7427, 35.4016, 67.6682, 132.997, 263.046", \
            "12.9369, 16.9932, 23.7219, 38.3595, 69.3435, 133.551, 263.025", \
            "18.6479, 24.1044, 32.5388, 46.2297, 75.1011, 136.731, 265.407", \
            "27.398, 34.904, 46.2617, 63.2897, 90.9746, 148.825, 273.173", \
            "41.2608, 51.4115, 67.0461, 90.1083, 125.175, 181.389, 298.292" \
          );
        }
        cell_fall (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "4.2622, 5.92889, 9.16198, 15.5142, 28.3169, 54.1261, 105.627", \
            "5.33378, 7.06478, 10.3707, 16.8365, 29.5407, 55.1259, 106.667", \
            "6.69263, 9.10884, 12.7631, 19.3974, 32.2117, 57.5626, 108.625", \
            "8.18621, 11.673, 16.8353, 24.4558, 37.3521, 62.8818, 113.431", \
            "9.57136, 14.4286, 21.6423, 32.1094, 46.901, 72.8466, 124.2", \
            "9.93422, 16.6137, 26.6304, 41.2467, 62.1358, 92.357, 144.923", \
            "7.3426, 16.3869, 30.074, 50.2521, 80.5708, 123.628, 185.611" \
          );
        }
        fall_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "5.05877, 8.32763, 15.1364, 28.7175, 56.0966, 110.753, 220.37", \
            "5.94593, 9.0032, 15.5257, 28.9809, 56.439, 111.18, 220.441", \
            "8.21068, 11.0096, 17.0291, 29.9535, 56.8689, 111.542, 220.32", \
            "11.5982, 15.2422, 21.1809, 33.2497, 58.8356, 112.083, 220.396", \
            "17.0054, 21.7562, 29.3176, 41.5209, 65.2837, 116.471, 223.245", \
            "25.6929, 32.1136, 42.0573, 57.4273, 82.0921, 129.753, 232.419", \
            "39.8041, 48.7353, 62.2599, 82.6475, 113.92, 163.889, 259.677" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.677795;
      rise_capacitance : 0.677587;
      fall_capacitance : 0.678003;
    }
  }
  cell (NAND2xp5_ASAP7_75t_R) {
    area : 0.05832;
    cell_leakage_power : 29.238;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 30.4635;
      when : "(!A * !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 37.1165;
      when : "(A * !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 32.2143;
      when : "(!A * B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 17.1576;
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
        racorr_cell_rise_t0 : -6.35373813;
        racorr_cell_rise_a : 49.33921015;
        racorr_cell_rise_mu : -0.08274013684;
        racorr_cell_rise_sigma : 0.01252779626;
        racorr_rise_transition_t0 : 25.89762263;
        racorr_rise_transition_a : 1.590053886;
        racorr_rise_transition_mu : 0.5607104365;
        racorr_rise_transition_sigma : 0.01117789829;
        racorr_cell_fall_t0 : -383.2789484;
        racorr_cell_fall_a : 2230.703554;
        racorr_cell_fall_mu : -4.408859852;
        racorr_cell_fall_sigma : 0.009035400933;
        racorr_fall_transition_t0 : 23.82122995;
        racorr_fall_transition_a : 1.834875857;
        racorr_fall_transition_mu : 0.5290119419;
        racorr_fall_transition_sigma : 0.009652366311;
        cell_rise (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.31606, 6.68991, 9.37299, 14.6395, 25.2365, 46.5785, 89.1351", \
            "6.49883, 7.89902, 10.6486, 16.0311, 26.5521, 47.6708, 90.0342", \
            "8.56978, 10.3033, 13.1984, 18.7197, 29.3385, 50.3112, 92.6606", \
            "11.3108, 13.8085, 17.8124, 24.0634, 34.7134, 55.8233, 98.2216", \
            "14.8468, 18.2845, 23.8375, 32.3947, 44.7977, 66.2201, 109.177", \
            "19.205, 23.8261, 31.4147, 43.2727, 60.8311, 86.7229, 130.443", \
            "24.4898, 30.4946, 40.5172, 56.5331, 81.928, 118.962, 172.652" \
          );
        }
        rise_transition (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.69432, 9.64056, 15.6807, 27.7106, 51.9474, 100.409, 197.177", \
            "7.41318, 10.2344, 16.0745, 28.0383, 52.2994, 100.745, 197.182", \
            "9.52494, 12.0749, 17.5562, 29.0595, 52.8746, 101.093, 197.113", \
            "13.5287, 16.5101, 21.6316, 32.4458, 55.0698, 101.9, 197.164", \
            "19.3965, 23.4403, 29.9665, 40.5617, 61.5926, 106.555, 200.28", \
            "28.3536, 33.7963, 42.6474, 56.5312, 78.4721, 120.347, 210.398", \
            "42.1567, 49.5491, 61.5996, 80.4344, 109.798, 154.594, 239.336" \
          );
        }
        cell_fall (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.03319, 6.47206, 9.28058, 14.8311, 25.8799, 48.4637, 92.5722", \
            "5.70352, 7.18936, 10.0634, 15.7164, 26.7782, 49.6905, 93.5818", \
            "6.47827, 8.2951, 11.4921, 17.2687, 28.4838, 50.6447, 95.2311", \
            "7.23141, 9.65124, 13.5893, 20.2109, 31.6433, 54.0653, 98.917", \
            "7.43117, 10.7917, 16.0199, 24.1474, 37.1566, 60.1322, 105.401", \
            "5.64186, 10.3312, 17.5817, 28.4657, 44.9594, 71.4219, 117.825", \
            "-0.636486, 5.69487, 15.6196, 30.5539, 53.4583, 87.4491, 141.244" \
          );
        }
        fall_transition (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.12428, 9.16461, 15.2641, 27.4552, 51.9811, 100.942, 198.873", \
            "6.65341, 9.60477, 15.5758, 27.5896, 52.1575, 101.087, 198.919", \
            "8.22162, 10.8752, 16.5737, 28.4134, 52.5932, 101.369, 198.901", \
            "10.8184, 13.8359, 19.4806, 30.6184, 54.1354, 102.236, 198.937", \
            "15.6621, 19.0731, 25.2883, 36.8173, 58.9637, 105.72, 201.081", \
            "24.3786, 28.4905, 35.6626, 48.5646, 71.4444, 115.692, 207.735", \
            "38.3927, 44.1814, 53.557, 69.2374, 94.7478, 140.281, 227.385" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        racorr_cell_rise_t0 : -29.31656505;
        racorr_cell_rise_a : 97.66618619;
        racorr_cell_rise_mu : -0.4487798526;
        racorr_cell_rise_sigma : 0.01267555777;
        racorr_rise_transition_t0 : 26.64443367;
        racorr_rise_transition_a : 1.05625242;
        racorr_rise_transition_mu : 0.5830307068;
        racorr_rise_transition_sigma : 0.01216433568;
        racorr_cell_fall_t0 : -640.0081922;
        racorr_cell_fall_a : 6784.737201;
        racorr_cell_fall_mu : -9.062012978;
        racorr_cell_fall_sigma : 0.01026489047;
        racorr_fall_transition_t0 : 29.44406388;
        racorr_fall_transition_a : 0.506048907;
        racorr_fall_transition_mu : 0.6239956915;
        racorr_fall_transition_sigma : 0.007734668586;
        cell_rise (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "4.71338, 6.14734, 8.89481, 14.2187, 24.8446, 46.1839, 88.7543", \
            "5.85268, 7.28508, 10.0936, 15.5496, 26.1326, 47.3153, 89.7136", \
            "7.52226, 9.48684, 12.5544, 18.152, 28.8504, 49.8932, 92.2965", \
            "9.62663, 12.4644, 16.8315, 23.3932, 34.1279, 55.3332, 97.8135", \
            "12.2546, 16.1826, 22.2545, 31.2958, 44.081, 65.6359, 108.68", \
            "15.2323, 20.5307, 28.8765, 41.4378, 59.5997, 85.9476, 129.848", \
            "18.0913, 25.117, 36.3105, 53.4445, 79.7912, 117.589, 171.856" \
          );
        }
        rise_transition (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.56878, 8.57046, 14.5977, 26.6055, 50.8217, 99.2492, 196.032", \
            "6.37501, 9.12686, 14.9378, 26.8943, 51.2268, 99.6478, 196.04", \
            "8.69734, 11.0666, 16.4447, 27.9751, 51.6866, 100.048, 195.965", \
            "12.4331, 15.621, 20.7044, 31.3712, 53.968, 100.749, 196.039", \
            "18.01, 22.2522, 29.0783, 39.796, 60.6047, 105.481, 199.162", \
            "26.6703, 32.4455, 41.6381, 55.7325, 77.6876, 119.401, 209.318", \
            "40.5323, 48.2564, 60.5202, 79.665, 109.204, 153.94, 238.366" \
          );
        }
        cell_fall (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "4.81129, 6.27215, 9.10112, 14.633, 25.7233, 48.0056, 92.4246", \
            "5.8153, 7.29968, 10.1942, 15.8411, 26.8701, 48.9783, 93.4156", \
            "7.04897, 9.14693, 12.4138, 18.1984, 29.3265, 51.3034, 95.6546", \
            "8.31333, 11.2964, 15.9126, 22.9031, 34.0738, 56.214, 100.574", \
            "9.22987, 13.3036, 19.6648, 29.2387, 42.9492, 65.4948, 110.379", \
            "8.72806, 14.2506, 22.913, 36.0756, 55.3757, 83.5442, 129.486", \
            "4.48045, 11.9172, 23.5957, 41.4707, 68.9624, 108.997, 166.919" \
          );
        }
        fall_transition (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.15978, 9.16272, 15.2715, 27.4628, 51.9868, 101.01, 198.875", \
            "7.06264, 9.81744, 15.653, 27.6887, 52.2982, 101.325, 198.931", \
            "9.5179, 11.9035, 17.283, 28.8264, 52.725, 101.643, 198.89", \
            "12.6364, 16.1183, 21.7108, 32.4347, 55.0265, 102.437, 198.932", \
            "17.7615, 22.0358, 29.2138, 41.1153, 62.275, 107.371, 201.801", \
            "26.2999, 31.8478, 40.9084, 55.6155, 79.4414, 122.292, 212.236", \
            "40.3829, 47.9106, 59.8226, 78.6788, 108.492, 156.527, 242.71" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.534691;
      rise_capacitance : 0.54047;
      fall_capacitance : 0.528912;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.568058;
      rise_capacitance : 0.567945;
      fall_capacitance : 0.56817;
    }
  }
  cell (NOR2xp33_ASAP7_75t_R) {
    area : 0.05832;
    cell_leakage_power : 11.1612;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 25.3863;
      when : "(!A * !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 8.22865;
      when : "(A * !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 9.10404;
      when : "(!A * B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1.92585;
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
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        racorr_cell_rise_t0 : -16.21994719;
        racorr_cell_rise_a : 50.50892432;
        racorr_cell_rise_mu : 0.102932025;
        racorr_cell_rise_sigma : 0.009388838421;
        racorr_rise_transition_t0 : 31.08092494;
        racorr_rise_transition_a : 5.872565356;
        racorr_rise_transition_mu : 0.5227960741;
        racorr_rise_transition_sigma : 0.00996347657;
        racorr_cell_fall_t0 : 11.98578966;
        racorr_cell_fall_a : 27.52837108;
        racorr_cell_fall_mu : 0.2036593146;
        racorr_cell_fall_sigma : 0.01907064586;
        racorr_fall_transition_t0 : 37.4716587;
        racorr_fall_transition_a : 2.448417745;
        racorr_fall_transition_mu : 0.5636181324;
        racorr_fall_transition_sigma : 0.01801899564;
        cell_rise (delay_template_8x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.75073, 9.36556, 14.5139, 24.7268, 45.1275, 86.2989, 168.224", \
            "7.56409, 10.2192, 15.466, 25.8323, 46.3123, 87.1164, 169.3", \
            "8.88129, 11.8257, 17.1805, 27.7635, 48.3849, 89.2586, 170.806", \
            "10.4505, 14.1964, 20.4596, 31.4303, 52.1602, 93.3023, 174.787", \
            "11.9065, 16.8949, 24.7721, 37.5061, 58.6788, 100.146, 182.597", \
            "12.1868, 19.0503, 29.6169, 45.81, 70.764, 113.506, 197.004", \
            "9.11717, 18.601, 33.095, 54.8438, 87.2998, 138.275, 224.974", \
            "-2.53474, 10.7159, 30.8051, 60.6621, 105.701, 172.696, 277.038" \
          );
        }
        rise_transition (delay_template_8x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.75296, 15.5275, 27.0748, 50.1399, 96.3669, 188.781, 373.494", \
            "10.2645, 15.8793, 27.2719, 50.2932, 96.5323, 188.957, 373.499", \
            "11.6935, 17.0482, 28.1212, 50.6468, 96.743, 189.128, 373.49", \
            "15.1931, 20.2659, 30.5997, 52.2743, 97.4922, 189.257, 373.489", \
            "20.8868, 26.6465, 37.2512, 57.6857, 101.44, 191.891, 375.609", \
            "30.4838, 37.3579, 49.5041, 71.1053, 112.503, 199.84, 380.419", \
            "45.6183, 54.674, 69.8034, 95.2435, 139.163, 222.101, 396.056", \
            "69.9264, 82.3498, 102.421, 134.774, 186.756, 275.178, 440.547" \
          );
        }
        cell_fall (delay_template_8x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.69588, 9.07242, 13.7223, 22.9114, 41.3661, 78.4969, 152.541", \
            "7.65215, 10.0733, 14.8169, 24.1596, 42.5628, 79.5066, 153.564", \
            "9.56682, 12.1245, 16.9701, 26.5178, 45.0332, 81.7338, 155.419", \
            "12.1258, 15.6772, 21.3232, 31.1334, 49.7018, 86.557, 159.622", \
            "15.0184, 19.8784, 27.5727, 39.3656, 58.142, 95.3184, 169.21", \
            "17.6464, 24.2149, 34.7327, 50.8575, 74.4405, 112.51, 187.359", \
            "18.7644, 27.4641, 41.5528, 63.4949, 96.7098, 145.52, 222.96", \
            "15.47, 26.7627, 45.2574, 74.4413, 121.53, 190.747, 291.356" \
          );
        }
        fall_transition (delay_template_8x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.0215, 13.9454, 23.8201, 43.5844, 83.1264, 162.325, 320.649", \
            "9.63393, 14.3839, 24.1484, 43.9804, 83.6629, 162.802, 320.696", \
            "11.509, 15.9369, 25.2469, 44.5577, 84.1716, 163.257, 320.69", \
            "15.8081, 20.0759, 28.66, 46.8728, 85.1903, 163.849, 320.674", \
            "22.1812, 27.669, 36.8744, 53.9733, 90.4782, 167.155, 325.062", \
            "32.093, 39.4009, 51.3824, 70.7223, 105.12, 178.242, 332.354", \
            "47.729, 57.7212, 73.8258, 99.1926, 138.852, 208.354, 354.78", \
            "73.0603, 87.0106, 109.094, 143.403, 195.133, 275.933, 416.506" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        racorr_cell_rise_t0 : 11.42082672;
        racorr_cell_rise_a : 24.2156816;
        racorr_cell_rise_mu : 0.2848152991;
        racorr_cell_rise_sigma : 0.01087773201;
        racorr_rise_transition_t0 : 36.96211287;
        racorr_rise_transition_a : 3.781824729;
        racorr_rise_transition_mu : 0.5641248667;
        racorr_rise_transition_sigma : 0.009315065553;
        racorr_cell_fall_t0 : 11.13395369;
        racorr_cell_fall_a : 28.4718895;
        racorr_cell_fall_mu : 0.1865707159;
        racorr_cell_fall_sigma : 0.01918888031;
        racorr_fall_transition_t0 : 36.59034129;
        racorr_fall_transition_a : 2.478989518;
        racorr_fall_transition_mu : 0.5501748852;
        racorr_fall_transition_sigma : 0.01918033985;
        cell_rise (delay_template_8x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.57726, 9.2352, 14.4065, 24.5918, 45.0665, 86.1476, 168.101", \
            "7.56968, 10.2627, 15.5309, 25.8873, 46.3191, 87.2442, 169.265", \
            "9.48024, 12.4282, 17.7786, 28.3408, 48.8974, 89.6398, 171.254", \
            "11.765, 15.9474, 22.3899, 33.1857, 53.8073, 94.706, 175.779", \
            "13.9367, 19.7504, 28.6385, 41.8956, 62.7434, 104.02, 186.071", \
            "15.1792, 23.178, 35.5443, 53.962, 80.1796, 122.365, 205.554", \
            "13.4921, 24.4718, 41.4451, 67.0619, 104.209, 158.069, 243.837", \
            "4.16959, 19.5029, 42.8214, 77.9712, 130.893, 207.797, 318.546" \
          );
        }
        rise_transition (delay_template_8x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.73316, 15.5199, 27.0692, 50.1419, 96.3686, 188.784, 373.496", \
            "10.3232, 15.8184, 27.2493, 50.4193, 96.6913, 189.115, 373.508", \
            "12.4304, 17.4652, 28.2431, 50.7985, 97.071, 189.433, 373.503", \
            "17.1137, 21.9316, 31.8323, 53.1362, 97.8907, 189.789, 373.502", \
            "23.179, 29.8987, 40.7043, 60.4553, 102.827, 192.156, 376.404", \
            "32.97, 41.6718, 55.6196, 77.9165, 117.86, 202.693, 382.116", \
            "48.6799, 60.1209, 78.3867, 106.843, 152.64, 233.381, 403.962", \
            "74.4459, 89.7368, 113.919, 151.337, 210.438, 303.026, 466.813" \
          );
        }
        cell_fall (delay_template_8x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.15072, 8.59987, 13.3043, 22.5252, 41.0146, 78.1105, 152.156", \
            "7.01637, 9.5086, 14.3303, 23.7337, 42.19, 79.1266, 153.203", \
            "8.68055, 11.4459, 16.3825, 26.0248, 44.6119, 81.3681, 155.006", \
            "10.6123, 14.5487, 20.5838, 30.5522, 49.2153, 86.151, 159.259", \
            "12.6197, 18.0158, 26.2591, 38.5454, 57.5033, 94.7907, 168.77", \
            "13.8789, 21.2155, 32.5132, 49.361, 73.4725, 111.794, 186.807", \
            "12.6018, 22.4887, 37.7835, 60.8073, 94.8905, 144.378, 222.237", \
            "4.70422, 17.8931, 38.3632, 69.3709, 118.042, 188.558, 290.235" \
          );
        }
        fall_transition (delay_template_8x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.68627, 12.625, 22.5189, 42.3124, 81.9016, 161.049, 319.281", \
            "8.25622, 12.9745, 22.8209, 42.7134, 82.3717, 161.535, 319.303", \
            "10.2657, 14.5698, 23.8283, 43.2104, 82.9126, 161.998, 319.31", \
            "14.544, 18.8796, 27.306, 45.5279, 83.8598, 162.54, 319.303", \
            "20.6115, 26.3451, 35.7601, 52.6813, 89.0305, 165.769, 323.675", \
            "30.1556, 37.7903, 50.0462, 69.6285, 103.84, 176.819, 330.917", \
            "45.4552, 55.8796, 72.303, 97.8663, 137.733, 206.967, 353.462", \
            "70.5216, 85.0078, 107.526, 142.096, 194.168, 274.872, 415.404" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.357109;
      rise_capacitance : 0.356623;
      fall_capacitance : 0.357595;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.387193;
      rise_capacitance : 0.387303;
      fall_capacitance : 0.387083;
    }
  }
  cell (HB1xp67_ASAP7_75t_R) {
    area : 0.05832;
    cell_leakage_power : 25.5613;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 22.0598;
      when : "(!A)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 29.0629;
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
        racorr_cell_rise_t0 : -185.1104186;
        racorr_cell_rise_a : 540.931846;
        racorr_cell_rise_mu : -1.47736964;
        racorr_cell_rise_sigma : 0.01214450917;
        racorr_rise_transition_t0 : 13.76550758;
        racorr_rise_transition_a : 4.738667949;
        racorr_rise_transition_mu : 0.4614634928;
        racorr_rise_transition_sigma : 0.01265921578;
        racorr_cell_fall_t0 : -137.2235384;
        racorr_cell_fall_a : 360.318002;
        racorr_cell_fall_mu : -1.090904879;
        racorr_cell_fall_sigma : 0.01176932039;
        racorr_fall_transition_t0 : 15.53503055;
        racorr_fall_transition_a : 2.482572854;
        racorr_fall_transition_mu : 0.506102554;
        racorr_fall_transition_sigma : 0.01319812226;
        cell_rise (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.766, 12.4277, 15.3728, 20.8968, 31.7343, 53.5814, 96.5475", \
            "11.7053, 13.3852, 16.3775, 21.9768, 32.7857, 54.343, 97.238", \
            "13.5343, 15.2469, 18.2602, 23.8696, 34.6092, 55.839, 98.6769", \
            "15.9442, 17.7959, 20.967, 26.7453, 37.7259, 59.4052, 102.501", \
            "18.2621, 20.2481, 23.5092, 29.3242, 40.5359, 62.4569, 105.954", \
            "19.2432, 21.4933, 24.9679, 30.8597, 42.2871, 64.5312, 108.256", \
            "15.9205, 18.5435, 22.4266, 28.5717, 40.812, 63.6813, 107.971" \
          );
        }
        rise_transition (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.5394, 9.37632, 15.1734, 26.954, 50.8549, 98.9078, 195.181", \
            "6.61317, 9.47272, 15.2318, 26.9752, 50.8928, 98.9676, 195.168", \
            "6.84294, 9.63296, 15.3889, 27.0411, 50.9215, 98.9937, 195.131", \
            "7.61095, 10.3673, 15.9371, 27.4408, 51.1881, 99.0561, 195.131", \
            "8.78954, 11.3383, 16.7955, 28.2811, 51.9183, 99.733, 195.401", \
            "10.747, 13.2289, 18.265, 29.4438, 52.7729, 100.545, 195.611", \
            "13.7626, 16.5234, 21.2318, 31.8742, 54.4828, 101.565, 196.136" \
          );
        }
        cell_fall (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.1058, 12.711, 15.4622, 20.4678, 30.1613, 49.7967, 88.4326", \
            "12.1763, 13.8069, 16.6144, 21.7103, 31.4342, 50.8671, 89.3639", \
            "14.3532, 16.0208, 18.8724, 24.0152, 33.7132, 52.7805, 91.1469", \
            "17.6731, 19.4924, 22.507, 27.7963, 37.6803, 57.0439, 95.5476", \
            "21.4716, 23.4669, 26.6511, 32.0912, 42.2281, 61.9253, 100.903", \
            "25.1913, 27.4517, 30.9337, 36.5795, 46.9857, 66.97, 106.209", \
            "27.2834, 29.894, 33.7956, 39.8416, 51.0615, 71.5734, 111.257" \
          );
        }
        fall_transition (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.01825, 8.47032, 13.3024, 23.1395, 43.0993, 83.432, 164.327", \
            "6.12699, 8.53651, 13.3687, 23.1818, 43.1334, 83.495, 164.222", \
            "6.30079, 8.72256, 13.5433, 23.2865, 43.2591, 83.592, 164.3", \
            "7.19878, 9.53329, 14.1864, 23.7151, 43.4984, 83.6488, 164.303", \
            "8.44583, 10.7426, 15.2706, 24.7338, 44.4025, 84.5413, 164.603", \
            "10.4001, 12.677, 17.0843, 26.2699, 45.5351, 85.2834, 165.124", \
            "13.162, 15.764, 20.2063, 29.0762, 47.45, 86.5749, 165.739" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.334399;
      rise_capacitance : 0.334775;
      fall_capacitance : 0.334022;
    }
  }
}
