library (racorr_L_early_ss_0p63v_100c) {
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
    index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
  }
  lu_table_template (delay_template_8x7_1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
    index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
  }
  lu_table_template (delay_template_9x7_2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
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
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        racorr_cell_rise_t0 : -266.6806286;
        racorr_cell_rise_a : 793.604956;
        racorr_cell_rise_mu : -1.605828383;
        racorr_cell_rise_sigma : 0.0122985714;
        racorr_rise_transition_t0 : 43.69190322;
        racorr_rise_transition_a : 1.083717367;
        racorr_rise_transition_mu : 0.4800492794;
        racorr_rise_transition_sigma : 0.01056091852;
        racorr_cell_fall_t0 : -366.0894705;
        racorr_cell_fall_a : 1272.366045;
        racorr_cell_fall_mu : -2.199555292;
        racorr_cell_fall_sigma : 0.01334146929;
        racorr_fall_transition_t0 : 41.00477949;
        racorr_fall_transition_a : 0.03162701143;
        racorr_fall_transition_mu : 0.5219623013;
        racorr_fall_transition_sigma : 0.01293947681;
        cell_rise (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "7.08076, 10.5635, 17.3841, 30.911, 57.9887, 112.351, 221.041", \
            "8.18334, 11.654, 18.509, 32.0691, 59.0539, 113.195, 221.885", \
            "10.2137, 13.9657, 20.7949, 34.3847, 61.4152, 115.34, 223.601", \
            "12.5365, 17.6574, 25.5209, 39.0688, 66.1509, 120.13, 227.879", \
            "14.997, 21.8624, 32.506, 48.5709, 75.6047, 129.662, 237.552", \
            "16.9193, 26.1371, 40.4412, 62.181, 94.6349, 148.69, 256.662", \
            "16.6052, 29.0396, 48.2839, 77.5497, 121.508, 186.761, 294.876", \
            "10.2455, 27.0742, 53.1051, 92.511, 151.72, 240.165, 371.025" \
          );
        }
        rise_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "10.7297, 18.4913, 34.0179, 65.0809, 127.179, 251.433, 499.868", \
            "11.5447, 18.8363, 34.0227, 65.0764, 127.181, 251.424, 499.917", \
            "14.0566, 20.7576, 35.1519, 65.2712, 127.204, 251.41, 499.906", \
            "19.6448, 25.9366, 39.2549, 67.8019, 127.816, 251.45, 499.871", \
            "28.038, 36.303, 49.6584, 76.1906, 133.072, 252.857, 499.894", \
            "41.552, 52.6541, 69.6806, 96.9933, 150.142, 263.716, 502.834", \
            "62.9499, 78.396, 101.816, 136.411, 191.675, 297.99, 524.77", \
            "97.1868, 119.899, 151.854, 200.111, 269.853, 380.862, 593.838" \
          );
        }
        cell_fall (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "5.90831, 8.60385, 13.8829, 24.3606, 45.415, 87.6534, 172.184", \
            "7.02821, 9.72976, 15.0414, 25.5481, 46.4796, 88.5553, 173.024", \
            "8.68582, 11.9994, 17.361, 27.9166, 48.8863, 90.703, 174.83", \
            "10.39, 14.9102, 21.8023, 32.6276, 53.6627, 95.5531, 179.168", \
            "11.7114, 17.8793, 27.3086, 41.3953, 63.1523, 105.137, 188.875", \
            "11.4764, 19.882, 32.7724, 52.0717, 80.5716, 124.214, 208.123", \
            "7.09403, 18.4957, 36.0886, 62.5128, 101.576, 158.92, 246.335", \
            "-6.90084, 8.49307, 32.3653, 68.432, 121.964, 200.581, 315.615" \
          );
        }
        fall_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "7.79632, 13.3311, 24.5342, 46.946, 91.7853, 181.399, 360.733", \
            "8.69039, 13.8349, 24.6493, 46.958, 91.789, 181.433, 360.637", \
            "11.2617, 15.9063, 26.014, 47.384, 91.775, 181.45, 360.716", \
            "16.2417, 21.2572, 30.4721, 50.4048, 92.9036, 181.378, 360.783", \
            "24.1668, 30.7525, 41.2201, 59.6306, 99.2628, 183.96, 360.687", \
            "37.1313, 46.123, 59.7807, 81.2355, 118.003, 196.895, 365.992", \
            "58.5379, 71.0995, 89.9667, 117.855, 161.062, 234.715, 392.307", \
            "94.39, 112.288, 138.812, 177.548, 233.881, 320.659, 468.04" \
          );
        }
      }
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
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        racorr_cell_rise_t0 : -193.9334754;
        racorr_cell_rise_a : 488.0180675;
        racorr_cell_rise_mu : -1.11104392;
        racorr_cell_rise_sigma : 0.01437226868;
        racorr_rise_transition_t0 : 43.848158;
        racorr_rise_transition_a : 0.2118599887;
        racorr_rise_transition_mu : 0.5519594389;
        racorr_rise_transition_sigma : 0.01059741062;
        racorr_cell_fall_t0 : -403.1422763;
        racorr_cell_fall_a : 1323.041304;
        racorr_cell_fall_mu : -2.129770664;
        racorr_cell_fall_sigma : 0.0122121356;
        racorr_fall_transition_t0 : 34.35476651;
        racorr_fall_transition_a : 0.4207075035;
        racorr_fall_transition_mu : 0.5121459627;
        racorr_fall_transition_sigma : 0.01018831769;
        cell_rise (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.87358, 10.4294, 15.4406, 25.3603, 45.2384, 85.1183, 164.867", \
            "8.94265, 11.4966, 16.5293, 26.4807, 46.2647, 85.9417, 165.679", \
            "11.0893, 13.7739, 18.776, 28.7389, 48.5562, 88.0596, 167.396", \
            "13.7998, 17.3852, 23.341, 33.3469, 53.1626, 92.7075, 171.633", \
            "17.0633, 21.7451, 29.5946, 42.2048, 62.4861, 101.982, 181.027", \
            "20.6969, 26.841, 37.1256, 53.7451, 79.7995, 120.738, 199.629", \
            "23.9908, 32.1237, 45.6767, 67.4997, 101.843, 154.914, 237.208", \
            "25.0914, 35.9849, 54.0198, 82.8547, 127.987, 197.972, 305.123" \
          );
        }
        rise_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.7953, 17.5146, 28.9575, 51.8494, 97.5755, 189.022, 371.777", \
            "12.5249, 17.9369, 29.0668, 51.8487, 97.589, 188.981, 371.863", \
            "14.8976, 19.9043, 30.4525, 52.3788, 97.6078, 188.994, 371.792", \
            "20.3971, 25.1753, 34.8698, 55.5549, 99.0398, 189.056, 371.8", \
            "29.4231, 35.5966, 45.7771, 64.8367, 105.753, 192.331, 371.872", \
            "43.0892, 51.5998, 65.4414, 86.6906, 124.787, 206.164, 378.927", \
            "64.9819, 76.4354, 95.2057, 124.191, 168.214, 244.618, 407.134", \
            "98.7482, 115.663, 143.202, 181.805, 241.686, 331.053, 484.216" \
          );
        }
        cell_fall (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.14013, 9.5157, 14.1513, 23.3718, 41.719, 78.7472, 152.733", \
            "7.77493, 10.2058, 14.9452, 24.2354, 42.6341, 79.4012, 153.382", \
            "8.47079, 11.2876, 16.2134, 25.6649, 44.2396, 81.0341, 154.594", \
            "8.9141, 12.3125, 18.1382, 28.2084, 47.0642, 84.2128, 157.766", \
            "8.30409, 12.7339, 19.9796, 31.9084, 52.2284, 89.8923, 164.096", \
            "4.80476, 10.7267, 20.2865, 35.3458, 59.5282, 100.301, 175.527", \
            "-5.476, 2.48199, 15.3613, 35.3651, 66.1374, 114.84, 196.499", \
            "-30.8515, -20.142, -2.72362, 24.3944, 65.5094, 127.762, 225.545" \
          );
        }
        fall_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.57715, 14.6786, 24.911, 45.3569, 86.3069, 168.199, 331.896", \
            "10.0346, 14.962, 24.972, 45.3836, 86.2987, 168.175, 331.954", \
            "11.6182, 16.2499, 25.9394, 45.8085, 86.2898, 168.176, 331.925", \
            "15.5105, 20.0568, 29.0196, 47.9925, 87.4985, 168.331, 331.945", \
            "22.2448, 27.6475, 37.1894, 54.8028, 92.2173, 170.851, 332.476", \
            "34.8113, 41.0799, 52.1266, 71.2696, 106.569, 180.786, 337.548", \
            "56.3829, 64.5351, 78.2045, 100.933, 139.338, 209.922, 357.732", \
            "91.6148, 103.351, 122.016, 151.407, 198.171, 275.54, 416.782" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        racorr_cell_rise_t0 : -207.0745937;
        racorr_cell_rise_a : 535.5734835;
        racorr_cell_rise_mu : -1.204324726;
        racorr_cell_rise_sigma : 0.01452156006;
        racorr_rise_transition_t0 : 42.53219724;
        racorr_rise_transition_a : 0.1830496977;
        racorr_rise_transition_mu : 0.5481466471;
        racorr_rise_transition_sigma : 0.01125842711;
        racorr_cell_fall_t0 : -346.0817566;
        racorr_cell_fall_a : 1079.552996;
        racorr_cell_fall_mu : -1.900196584;
        racorr_cell_fall_sigma : 0.01229582334;
        racorr_fall_transition_t0 : 22.3500269;
        racorr_fall_transition_a : 14.76750971;
        racorr_fall_transition_mu : -0.1281610983;
        racorr_fall_transition_sigma : 0.01004559178;
        cell_rise (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.22868, 9.86578, 14.9533, 24.9415, 44.8409, 84.7162, 164.472", \
            "8.24746, 10.8648, 15.9839, 26.0145, 45.8587, 85.5765, 165.303", \
            "10.1365, 13.0768, 18.1479, 28.1973, 48.0933, 87.6591, 167.041", \
            "12.2273, 16.1725, 22.5181, 32.7065, 52.6183, 92.2548, 171.234", \
            "14.5355, 19.7245, 28.1251, 41.2593, 61.8228, 101.423, 180.571", \
            "16.4859, 23.3966, 34.5247, 51.9622, 78.7163, 120.033, 199.072", \
            "16.5696, 25.8859, 40.7913, 63.9898, 99.571, 153.618, 236.432", \
            "11.4167, 24.0217, 44.1904, 75.3633, 122.821, 194.813, 303.432" \
          );
        }
        rise_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.0325, 15.7425, 27.1549, 50.0111, 95.704, 187.103, 369.816", \
            "10.712, 16.0513, 27.1631, 49.9958, 95.699, 187.076, 369.897", \
            "13.2392, 18.1006, 28.5195, 50.4378, 95.6864, 187.076, 369.836", \
            "18.9309, 23.5484, 33.0387, 53.6006, 97.0521, 187.05, 369.846", \
            "27.3139, 33.7256, 44.1153, 62.9796, 103.743, 190.32, 369.884", \
            "40.5299, 49.3381, 63.3596, 84.9861, 122.983, 204.152, 376.79", \
            "61.6491, 73.8286, 92.8451, 122.606, 166.6, 242.9, 405.049", \
            "94.9939, 112.617, 140.787, 180.106, 240.064, 329.795, 482.764" \
          );
        }
        cell_fall (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.8461, 9.24296, 13.905, 23.1253, 41.5675, 78.5483, 152.528", \
            "7.77932, 10.1843, 14.8862, 24.1361, 42.5044, 79.3385, 153.29", \
            "9.18267, 12.1397, 16.8945, 26.1835, 44.592, 81.265, 154.915", \
            "10.4438, 14.3045, 20.5149, 30.3166, 48.7858, 85.5217, 158.78", \
            "11.0535, 16.2027, 24.4549, 37.2859, 57.169, 93.9764, 167.394", \
            "9.49665, 16.4216, 27.5082, 44.6763, 70.8258, 110.848, 184.394", \
            "2.53615, 11.8573, 26.8109, 49.9563, 85.0692, 137.9, 218.263", \
            "-16.5679, -4.0247, 16.0845, 47.3522, 94.795, 165.841, 272.066" \
          );
        }
        fall_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.57371, 14.6857, 24.9171, 45.3691, 86.3101, 168.199, 331.901", \
            "10.2834, 15.0837, 24.9643, 45.3768, 86.3039, 168.176, 331.953", \
            "12.6087, 17.1083, 26.4183, 45.9252, 86.301, 168.17, 331.914", \
            "17.7236, 22.1058, 30.889, 49.1999, 87.8302, 168.165, 331.904", \
            "25.1848, 31.124, 41.0834, 58.5372, 94.8141, 171.704, 332.095", \
            "37.927, 45.6958, 58.1979, 78.5251, 113.839, 186.158, 339.465", \
            "59.3363, 69.8093, 86.4451, 112.349, 153.382, 224.539, 368.841", \
            "95.3393, 110.257, 133.057, 168.031, 220.841, 303.177, 445.537" \
          );
        }
      }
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
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        racorr_cell_rise_t0 : -688.8626118;
        racorr_cell_rise_a : 3373.498023;
        racorr_cell_rise_mu : -3.672898486;
        racorr_cell_rise_sigma : 0.01355510336;
        racorr_rise_transition_t0 : 46.58610492;
        racorr_rise_transition_a : 4.819836061;
        racorr_rise_transition_mu : 0.40531824;
        racorr_rise_transition_sigma : 0.0111106839;
        racorr_cell_fall_t0 : -255.8506502;
        racorr_cell_fall_a : 763.704566;
        racorr_cell_fall_mu : -1.552468931;
        racorr_cell_fall_sigma : 0.02317757384;
        racorr_fall_transition_t0 : 49.33573101;
        racorr_fall_transition_a : 0.3316009575;
        racorr_fall_transition_mu : 0.5193035866;
        racorr_fall_transition_sigma : 0.02249886243;
        cell_rise (delay_template_9x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.7794, 15.6785, 25.3458, 44.6587, 83.2648, 160.453, 314.808", \
            "11.5623, 16.4864, 26.1551, 45.3743, 84.0748, 161.056, 315.421", \
            "13.3538, 18.249, 27.9576, 47.1529, 85.4786, 162.515, 316.654", \
            "15.2217, 21.5584, 31.661, 50.8979, 89.1614, 165.677, 319.632", \
            "16.3736, 24.6325, 37.8033, 58.4449, 96.8012, 173.148, 326.075", \
            "15.0166, 25.9695, 43.352, 70.3266, 112.043, 188.533, 341.101", \
            "6.9998, 21.7317, 44.9294, 80.7107, 135.353, 219.162, 372.021", \
            "-16.5229, 3.45065, 34.7478, 82.6595, 155.377, 265.446, 433.424", \
            "-73.8539, -46.7313, -4.26467, 60.5289, 158.128, 304.69, 525.525" \
          );
        }
        rise_transition (delay_template_9x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "18.157, 29.3095, 51.6113, 96.1703, 185.462, 363.882, 720.719", \
            "18.4673, 29.3152, 51.5781, 96.1659, 185.398, 363.964, 720.812", \
            "20.6417, 30.8677, 52.2334, 96.2354, 185.413, 363.857, 720.936", \
            "25.9128, 35.5191, 55.735, 98.0629, 185.673, 363.89, 720.756", \
            "35.8121, 46.1489, 65.2666, 105.259, 189.584, 364.771, 720.793", \
            "50.2729, 64.1896, 86.3942, 124.759, 204.659, 372.775, 722.65", \
            "75.6395, 92.7042, 120.968, 165.629, 243.456, 403.371, 738.81", \
            "113.323, 139.466, 176.068, 234.428, 324.842, 481.401, 800.902", \
            "175.55, 211.119, 266.513, 343.171, 461.204, 642.933, 955.948" \
          );
        }
        cell_fall (delay_template_9x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.73705, 12.4979, 19.891, 34.6978, 64.2187, 123.311, 241.476", \
            "9.65829, 13.4454, 20.8347, 35.5257, 65.0388, 124.031, 242.186", \
            "11.5593, 15.449, 22.8762, 37.5161, 66.7539, 125.665, 243.711", \
            "13.616, 18.8199, 27.0243, 41.7024, 70.867, 129.181, 246.885", \
            "15.47, 22.3509, 33.2719, 50.1974, 79.4189, 137.534, 254.025", \
            "16.0128, 25.1935, 39.6898, 62.1228, 96.4244, 154.781, 270.84", \
            "12.6865, 24.9458, 44.3695, 74.3029, 119.775, 188.868, 305.515", \
            "-0.000733493, 16.461, 42.4898, 82.6173, 143.454, 235.092, 373.761", \
            "-33.5174, -11.3765, 23.4695, 77.3123, 159.059, 281.739, 465.772" \
          );
        }
        fall_transition (delay_template_9x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.1708, 20.0967, 35.9921, 67.7667, 131.233, 258.258, 512.293", \
            "12.596, 20.2202, 36.0072, 67.7645, 131.283, 258.157, 512.231", \
            "14.8069, 21.8482, 36.864, 67.8865, 131.289, 258.307, 512.006", \
            "20.2073, 26.8818, 40.5854, 70.1728, 131.993, 258.326, 512.356", \
            "29.4124, 37.5445, 51.1966, 78.4124, 136.791, 260.087, 512.401", \
            "44.2924, 54.8283, 72.2204, 100.155, 153.823, 270.056, 516.213", \
            "67.7316, 82.8462, 105.412, 141.141, 197.831, 304.605, 536.861", \
            "105.996, 127.037, 159.415, 206.542, 278.927, 393.02, 605.956", \
            "169.822, 199.819, 245.409, 312.621, 408.676, 554.468, 783.093" \
          );
        }
      }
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
        racorr_cell_rise_t0 : -280.478565;
        racorr_cell_rise_a : 622.0467783;
        racorr_cell_rise_mu : -1.037731405;
        racorr_cell_rise_sigma : 0.01620268833;
        racorr_rise_transition_t0 : 17.18013852;
        racorr_rise_transition_a : 3.764101931;
        racorr_rise_transition_mu : 0.3862817543;
        racorr_rise_transition_sigma : 0.01617990929;
        racorr_cell_fall_t0 : -249.0169493;
        racorr_cell_fall_a : 518.6023435;
        racorr_cell_fall_mu : -0.8794743526;
        racorr_cell_fall_sigma : 0.01478823253;
        racorr_fall_transition_t0 : 18.76780826;
        racorr_fall_transition_a : 1.366514332;
        racorr_fall_transition_mu : 0.4541638667;
        racorr_fall_transition_sigma : 0.01476638138;
        cell_rise (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "15.9315, 18.9295, 24.3592, 34.6507, 54.9233, 95.445, 175.983", \
            "16.9124, 19.9312, 25.421, 35.7954, 56.0631, 96.332, 176.641", \
            "18.7908, 21.8317, 27.389, 37.8893, 58.209, 98.0545, 177.374", \
            "21.0548, 24.2391, 29.9948, 40.7606, 61.5562, 101.841, 180.423", \
            "22.7007, 26.0332, 31.9479, 43.0592, 64.4816, 105.978, 186.825", \
            "22.0934, 25.727, 31.9349, 43.2879, 65.1898, 107.871, 190.688", \
            "15.1847, 19.3204, 26.1235, 37.9891, 60.5002, 104.281, 189.458", \
            "-6.48571, -1.66927, 6.1518, 19.0382, 42.5229, 87.9739, 175.863" \
          );
        }
        rise_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.7364, 17.1001, 28.0315, 50.3821, 95.6092, 186.552, 368.897", \
            "11.7529, 17.1191, 28.0441, 50.3667, 95.587, 186.583, 368.95", \
            "11.8948, 17.2012, 28.0762, 50.3898, 95.5911, 186.594, 368.833", \
            "12.9632, 18.0111, 28.6263, 50.6322, 95.7265, 186.614, 368.874", \
            "14.8986, 19.8052, 30.0595, 51.6322, 96.2961, 186.904, 369.019", \
            "18.0116, 22.8707, 32.6398, 53.5046, 97.3703, 187.539, 369.487", \
            "22.7533, 27.9572, 37.5539, 57.3945, 100.036, 189.212, 370.282", \
            "29.9398, 35.5177, 45.8977, 65.0209, 106.088, 193.429, 373.209" \
          );
        }
        cell_fall (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "17.2036, 19.8686, 24.4506, 32.7225, 48.6053, 80.217, 143.144", \
            "18.1713, 20.851, 25.4741, 33.8146, 49.7241, 81.2115, 144.066", \
            "20.2374, 22.9342, 27.6068, 36.0542, 52.0852, 83.3745, 145.342", \
            "23.4226, 26.2845, 31.1188, 39.7319, 56.0092, 87.4732, 148.737", \
            "26.4578, 29.5495, 34.7386, 43.8296, 60.7197, 93.1331, 156.082", \
            "28.228, 31.6348, 37.2402, 46.7634, 64.1593, 97.6481, 162.494", \
            "25.6669, 29.5069, 35.7425, 45.9843, 64.0581, 98.3568, 165.175", \
            "11.9961, 16.4103, 23.5728, 35.0218, 54.3444, 90.0033, 158.769" \
          );
        }
        fall_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.3071, 14.3156, 22.207, 38.1204, 70.3819, 135.816, 267.538", \
            "10.3349, 14.3364, 22.2203, 38.1223, 70.4239, 135.761, 267.494", \
            "10.452, 14.4399, 22.262, 38.1142, 70.405, 135.849, 267.549", \
            "11.6979, 15.4271, 22.9339, 38.4636, 70.5775, 135.897, 267.615", \
            "13.5975, 17.5277, 24.9754, 40.0521, 71.5201, 136.416, 267.6", \
            "16.5316, 20.5161, 27.8541, 42.5574, 73.4937, 137.726, 268.619", \
            "21.207, 25.6258, 33.0989, 47.18, 76.8491, 140.02, 270.035", \
            "28.3057, 33.2535, 41.1687, 55.5192, 83.9828, 145.273, 273.53" \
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
