library (racorr_L_early_tt_0p70v_25c) {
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
  lu_table_template (delay_template_8x7_0) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
    index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
  }
  lu_table_template (delay_template_8x7_1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
    index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
  }
  lu_table_template (delay_template_7x7_2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
  }
  cell (NOR3xp33_ASAP7_75t_L) {
    area : 0.0729;
    cell_leakage_power : 265.442;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 576.483;
      when : "(!A * !B * !C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 384.614;
      when : "(A * !B * !C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 369.812;
      when : "(!A * B * !C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 119.928;
      when : "(A * B * !C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 363.445;
      when : "(!A * !B * C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 119.451;
      when : "(A * !B * C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 118.575;
      when : "(!A * B * C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 71.2248;
      when : "(A * B * C)";
      related_pg_pin : VDD;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "(!A * !B * !C)";
      max_capacitance : 23.04;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        racorr_cell_rise_t0 : 14.32655172;
        racorr_cell_rise_a : 20.69121942;
        racorr_cell_rise_mu : 0.3018341853;
        racorr_cell_rise_sigma : 0.009808618588;
        racorr_rise_transition_t0 : 38.47947428;
        racorr_rise_transition_a : 8.320137822;
        racorr_rise_transition_mu : 0.450831007;
        racorr_rise_transition_sigma : 0.007914186663;
        racorr_cell_fall_t0 : -74.89231716;
        racorr_cell_fall_a : 213.5091387;
        racorr_cell_fall_mu : -1.003659988;
        racorr_cell_fall_sigma : 0.01692852256;
        racorr_fall_transition_t0 : 29.1417274;
        racorr_fall_transition_a : 0.6126295176;
        racorr_fall_transition_mu : 0.5401535503;
        racorr_fall_transition_sigma : 0.01626415228;
        cell_rise (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.12513, 12.4043, 18.7694, 31.2351, 56.1136, 105.805, 205.01", \
            "9.77694, 13.0556, 19.4951, 32.1341, 57.0165, 106.641, 205.805", \
            "11.5314, 14.7366, 21.1605, 33.9283, 58.9095, 108.414, 207.935", \
            "13.9493, 18.0571, 24.9373, 37.7167, 62.6303, 112.192, 210.573", \
            "16.7685, 21.9102, 30.6089, 44.8935, 69.6207, 119.351, 218.628", \
            "20.0198, 26.5839, 37.5658, 55.6388, 84.2247, 134.101, 234.155", \
            "22.8387, 31.614, 45.8174, 68.7791, 105.664, 164.374, 265.626", \
            "22.7003, 35.0478, 54.2865, 84.2798, 132.554, 209.096, 329.818" \
          );
        }
        rise_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "16.4174, 23.5716, 37.8573, 66.39, 123.536, 237.799, 466.127", \
            "16.7732, 23.6873, 37.9967, 66.6077, 123.821, 238.036, 466.19", \
            "18.677, 25.2109, 38.7862, 66.8365, 124.109, 238.308, 466.105", \
            "23.0123, 29.1576, 42.0675, 68.966, 124.716, 238.592, 466.125", \
            "28.9215, 37.0173, 49.8971, 76.131, 129.77, 241.006, 468.426", \
            "37.9492, 47.2189, 63.8641, 92.2532, 144.097, 251.195, 472.978", \
            "54.4111, 65.586, 85.1948, 119.699, 175.792, 279.715, 492.922", \
            "83.1744, 97.754, 122.227, 163.76, 229.526, 341.817, 549.232" \
          );
        }
        cell_fall (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.06991, 6.51867, 9.32466, 14.8405, 25.9053, 48.1508, 92.5325", \
            "5.87277, 7.35816, 10.2446, 15.8711, 26.8887, 48.9908, 93.4498", \
            "6.89851, 8.8909, 12.0533, 17.8597, 28.9583, 50.9208, 95.1163", \
            "7.5479, 10.3996, 14.9025, 21.8038, 32.9647, 55.0851, 98.8784", \
            "7.15708, 11.0411, 17.1629, 26.5338, 39.9523, 62.33, 106.513", \
            "3.85541, 9.16488, 17.4988, 30.2168, 48.7447, 76.2861, 121.438", \
            "-6.37563, 0.845552, 12.1827, 29.4844, 55.3987, 93.6487, 149.982", \
            "-32.0179, -22.3083, -7.029, 16.3481, 53.2992, 107.238, 185.937" \
          );
        }
        fall_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.05463, 9.00769, 14.9295, 26.7105, 50.4223, 97.9071, 192.78", \
            "6.85584, 9.61364, 15.3572, 27.1353, 50.9822, 98.4119, 192.874", \
            "9.19564, 11.6499, 17.0096, 28.3811, 51.6878, 98.9471, 192.791", \
            "13.3802, 16.4011, 21.55, 32.078, 54.2675, 100.191, 192.783", \
            "19.6402, 23.4039, 29.846, 40.7942, 61.3159, 105.532, 198.138", \
            "30.209, 35.2981, 43.5723, 57.1997, 79.4436, 121.117, 210.828", \
            "47.7965, 55.2223, 66.8004, 84.6909, 112.734, 158.955, 244.814", \
            "77.2781, 88.6044, 105.831, 131.414, 168.634, 227.568, 324.374" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        racorr_cell_rise_t0 : -6.837020639;
        racorr_cell_rise_a : 37.38347274;
        racorr_cell_rise_mu : 0.1851047902;
        racorr_cell_rise_sigma : 0.008758240824;
        racorr_rise_transition_t0 : 40.04667952;
        racorr_rise_transition_a : 7.290082715;
        racorr_rise_transition_mu : 0.4691134054;
        racorr_rise_transition_sigma : 0.008298566658;
        racorr_cell_fall_t0 : -38.02851516;
        racorr_cell_fall_a : 106.0337794;
        racorr_cell_fall_mu : -0.4911314726;
        racorr_cell_fall_sigma : 0.01686890518;
        racorr_fall_transition_t0 : 30.62870868;
        racorr_fall_transition_a : 0.4880007857;
        racorr_fall_transition_mu : 0.5686210308;
        racorr_fall_transition_sigma : 0.0145578164;
        cell_rise (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.2697, 13.4856, 19.7972, 32.2674, 57.1462, 106.887, 206.047", \
            "10.7994, 14.0529, 20.4638, 33.0904, 58.0125, 107.628, 206.903", \
            "11.9292, 15.2041, 21.6711, 34.4788, 59.513, 109.167, 208.841", \
            "13.2754, 17.2705, 24.3101, 37.242, 62.2894, 112.087, 210.906", \
            "15.0952, 19.8194, 28.0143, 42.2452, 67.2737, 117.223, 216.9", \
            "17.1374, 23.0408, 32.9576, 49.6479, 77.5989, 127.961, 228.336", \
            "17.8754, 25.7376, 38.4743, 59.0785, 92.8195, 149.689, 251.55", \
            "13.8714, 24.8082, 41.9906, 68.8368, 112.266, 182.026, 298.261" \
          );
        }
        rise_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "16.4557, 23.5864, 37.8658, 66.3911, 123.574, 237.79, 466.12", \
            "16.7849, 23.7891, 38.0372, 66.5568, 123.77, 237.996, 466.159", \
            "18.3528, 25.0621, 38.8161, 66.769, 123.963, 238.19, 466.196", \
            "22.2405, 28.3327, 41.4177, 68.5478, 124.61, 238.387, 466.123", \
            "28.1455, 35.2618, 48.008, 74.3165, 128.871, 240.945, 468.207", \
            "37.6111, 45.6718, 60.6884, 88.2161, 140.367, 249.108, 472.561", \
            "54.2826, 64.007, 81.4414, 113.242, 167.637, 271.918, 488.409", \
            "83.184, 96.0392, 117.947, 155.708, 216.177, 325.134, 533.088" \
          );
        }
        cell_fall (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.54732, 6.97688, 9.77526, 15.2968, 26.3855, 48.6466, 93.0773", \
            "6.36431, 7.84004, 10.7096, 16.331, 27.3488, 49.4629, 93.9697", \
            "7.67658, 9.51257, 12.5703, 18.3533, 29.438, 51.4012, 95.8743", \
            "8.84989, 11.4602, 15.6945, 22.3629, 33.4949, 55.5808, 99.38", \
            "9.27922, 12.8032, 18.5222, 27.5089, 40.6238, 62.9108, 107.048", \
            "7.45346, 12.1998, 19.8897, 31.9869, 49.9671, 77.088, 122.076", \
            "0.0683738, 6.40603, 16.7026, 32.9196, 57.7698, 95.1738, 150.877", \
            "-19.8891, -11.5901, 2.01798, 23.549, 58.4249, 110.507, 187.762" \
          );
        }
        fall_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.25165, 10.1992, 16.1132, 27.9497, 51.7763, 99.4496, 194.741", \
            "8.01515, 10.8189, 16.6135, 28.4357, 52.3788, 99.9108, 194.816", \
            "10.2382, 12.8016, 18.2626, 29.7254, 53.1252, 100.566, 194.732", \
            "14.7121, 17.5993, 22.7646, 33.4164, 55.6868, 101.76, 194.733", \
            "21.2467, 24.8537, 31.1414, 42.0536, 62.7225, 107.124, 199.977", \
            "32.2412, 37.0538, 45.0808, 58.5711, 80.6187, 122.554, 212.986", \
            "50.7085, 57.7244, 68.7388, 86.2469, 113.969, 160.073, 246.943", \
            "82.0168, 92.788, 109.106, 133.67, 170.246, 228.87, 326.412" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.528599;
      rise_capacitance : 0.528643;
      fall_capacitance : 0.528556;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.477126;
      rise_capacitance : 0.476427;
      fall_capacitance : 0.477824;
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.489355;
      rise_capacitance : 0.488389;
      fall_capacitance : 0.490321;
    }
  }
  cell (INVx1_ASAP7_75t_L) {
    area : 0.04374;
    cell_leakage_power : 337.542;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 291.504;
      when : "(!A)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 383.579;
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
        racorr_cell_rise_t0 : 8.962886415;
        racorr_cell_rise_a : 27.30414866;
        racorr_cell_rise_mu : 0.1326093941;
        racorr_cell_rise_sigma : 0.0132011669;
        racorr_rise_transition_t0 : 31.54456146;
        racorr_rise_transition_a : 4.408938662;
        racorr_rise_transition_mu : 0.4416341069;
        racorr_rise_transition_sigma : 0.01323338244;
        racorr_cell_fall_t0 : -2.268712984;
        racorr_cell_fall_a : 40.28743451;
        racorr_cell_fall_mu : -0.02536199916;
        racorr_cell_fall_sigma : 0.01406072435;
        racorr_fall_transition_t0 : 32.8145857;
        racorr_fall_transition_a : 1.332576201;
        racorr_fall_transition_mu : 0.5060549117;
        racorr_fall_transition_sigma : 0.01395534491;
        cell_rise (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "5.08562, 7.38263, 11.8601, 20.6668, 38.3794, 73.9682, 144.963", \
            "6.10983, 8.40495, 12.9473, 21.8901, 39.5432, 74.9401, 145.984", \
            "7.6964, 10.5239, 15.1459, 24.245, 41.9926, 77.1926, 147.758", \
            "9.59314, 13.4821, 19.4645, 28.9454, 46.7188, 82.0161, 152.015", \
            "11.7485, 16.9405, 24.9923, 37.1602, 55.4445, 90.9889, 161.686", \
            "13.8405, 20.7809, 31.5291, 47.9283, 71.754, 108.739, 180.22", \
            "14.8422, 24.2625, 38.656, 60.5421, 93.1737, 141.804, 216.83", \
            "12.3172, 25.1988, 44.7266, 74.0457, 118.77, 185.837, 285.272" \
          );
        }
        rise_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "7.24355, 12.2186, 22.3048, 42.3606, 82.7385, 163.468, 325.042", \
            "8.1715, 12.8323, 22.6291, 42.6726, 83.1749, 163.924, 324.933", \
            "10.5482, 14.8008, 24.0123, 43.4382, 83.5622, 164.367, 325.021", \
            "14.9061, 19.6038, 28.0364, 46.3364, 85.0602, 164.773, 325.059", \
            "20.8949, 27.189, 37.2639, 54.6454, 91.4114, 168.852, 328.67", \
            "30.5631, 38.8294, 52.2612, 73.3936, 108.127, 181.663, 336.876", \
            "46.602, 57.8486, 75.7378, 104.081, 145.42, 215.208, 362.646", \
            "74.1531, 89.8592, 114.311, 152.494, 206.496, 289.656, 429.826" \
          );
        }
        cell_fall (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "4.50988, 6.44678, 10.2206, 17.6734, 32.679, 62.8323, 123.018", \
            "5.39742, 7.36368, 11.2113, 18.7877, 33.7266, 63.7185, 123.95", \
            "6.38743, 9.05922, 13.1909, 20.9434, 35.9503, 65.7533, 125.848", \
            "7.18333, 10.9263, 16.6185, 25.22, 40.268, 70.142, 129.514", \
            "7.29246, 12.3433, 20.0504, 31.5706, 48.0285, 78.1164, 137.909", \
            "5.2658, 12.0855, 22.47, 38.0508, 60.4435, 93.7709, 154.288", \
            "-1.91373, 7.26261, 21.2352, 42.1761, 73.12, 118.786, 186.438", \
            "-20.6245, -8.42001, 10.2353, 38.2937, 81.4306, 144.949, 238.263" \
          );
        }
        fall_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "5.86468, 9.73729, 17.7512, 33.6564, 65.769, 129.919, 258.254", \
            "6.85268, 10.4907, 18.1885, 34.0335, 66.227, 130.406, 258.178", \
            "9.39275, 12.6323, 19.8013, 35.0566, 66.7347, 130.869, 258.24", \
            "13.3292, 17.4142, 24.2326, 38.4656, 68.7785, 131.459, 258.255", \
            "19.3206, 24.4895, 33.0041, 47.1032, 75.5123, 136.188, 262.201", \
            "29.2618, 36.1631, 47.1049, 64.8557, 93.1768, 150.296, 272.616", \
            "45.8418, 55.5962, 70.4711, 93.6905, 128.727, 186.552, 302.623", \
            "74.0483, 88.3517, 109.686, 141.775, 186.997, 258.943, 377.151" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.637856;
      rise_capacitance : 0.637646;
      fall_capacitance : 0.638067;
    }
  }
  cell (NAND2xp5_ASAP7_75t_L) {
    area : 0.05832;
    cell_leakage_power : 300.139;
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
      value : 291.107;
      when : "(A * !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 283.626;
      when : "(!A * B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 511.545;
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
        racorr_cell_rise_t0 : 3.970314417;
        racorr_cell_rise_a : 31.61702625;
        racorr_cell_rise_mu : 0.06576343215;
        racorr_cell_rise_sigma : 0.01579278555;
        racorr_rise_transition_t0 : 29.36729856;
        racorr_rise_transition_a : 2.405391774;
        racorr_rise_transition_mu : 0.490429504;
        racorr_rise_transition_sigma : 0.0145324683;
        racorr_cell_fall_t0 : -411.2646504;
        racorr_cell_fall_a : 2302.047723;
        racorr_cell_fall_mu : -4.308900451;
        racorr_cell_fall_sigma : 0.01130276279;
        racorr_fall_transition_t0 : 29.40661739;
        racorr_fall_transition_a : 1.3104445;
        racorr_fall_transition_mu : 0.5166369997;
        racorr_fall_transition_sigma : 0.01211321736;
        cell_rise (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.77904, 7.46319, 10.7626, 17.2662, 30.3331, 56.5802, 108.871", \
            "6.75575, 8.46086, 11.824, 18.4506, 31.4568, 57.5127, 109.703", \
            "8.55621, 10.5472, 13.9801, 20.7449, 33.8121, 59.7099, 111.834", \
            "10.8785, 13.6089, 18.1059, 25.3558, 38.3788, 64.3149, 116.374", \
            "13.8052, 17.3621, 23.2841, 32.7683, 46.9292, 73.1701, 125.872", \
            "17.4846, 22.1003, 29.7681, 42.199, 61.3885, 90.7909, 144.267", \
            "21.8401, 27.8677, 37.7881, 53.832, 80.0167, 120.358, 181.348" \
          );
        }
        rise_transition (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.10602, 11.7841, 19.2086, 34.0495, 63.8814, 123.554, 242.907", \
            "8.95476, 12.4547, 19.694, 34.4617, 64.4103, 124.036, 242.882", \
            "11.2, 14.4382, 21.2671, 35.5044, 65.0054, 124.556, 242.91", \
            "15.7987, 19.2211, 25.4576, 38.8685, 67.1211, 125.322, 242.914", \
            "22.0803, 26.6842, 34.4739, 47.6348, 74.3195, 130.588, 246.473", \
            "32.1889, 38.3922, 48.7675, 65.8392, 92.0029, 145.053, 256.581", \
            "49.192, 57.671, 71.792, 94.7581, 127.66, 180.196, 285.172" \
          );
        }
        cell_fall (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.25412, 6.89752, 10.1122, 16.4958, 29.1773, 54.7296, 105.491", \
            "5.66734, 7.35277, 10.6367, 17.1062, 29.8276, 55.2238, 106.429", \
            "5.93266, 7.98266, 11.5772, 18.1804, 31.0159, 56.49, 107.658", \
            "5.73748, 8.39605, 12.7821, 20.2364, 33.2298, 58.9121, 110.297", \
            "4.23652, 7.78359, 13.3905, 22.3161, 36.8737, 62.9984, 114.752", \
            "-0.63558, 4.11287, 11.5777, 23.0794, 41.07, 70.6415, 123.423", \
            "-13.1012, -6.77984, 3.18756, 18.4926, 42.6873, 79.7217, 139.925" \
          );
        }
        fall_transition (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.96923, 10.5089, 17.6144, 31.822, 60.3838, 117.459, 231.555", \
            "7.58605, 11.0091, 17.9642, 32.0491, 60.6504, 117.742, 231.571", \
            "9.35849, 12.4264, 19.1077, 32.9439, 61.1438, 117.982, 231.545", \
            "12.4811, 15.9185, 22.337, 35.3712, 62.8319, 118.814, 231.56", \
            "18.1983, 21.8939, 28.8463, 42.11, 67.9442, 122.503, 234.107", \
            "28.3731, 32.8782, 40.9048, 55.4779, 81.6021, 133.072, 241.528", \
            "44.9743, 51.5585, 62.1624, 79.8032, 108.295, 160.394, 263.157" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        racorr_cell_rise_t0 : 3.789443859;
        racorr_cell_rise_a : 31.98758247;
        racorr_cell_rise_mu : 0.05185022389;
        racorr_cell_rise_sigma : 0.015883511;
        racorr_rise_transition_t0 : 28.14411629;
        racorr_rise_transition_a : 2.606122729;
        racorr_rise_transition_mu : 0.4675815641;
        racorr_rise_transition_sigma : 0.01554523117;
        racorr_cell_fall_t0 : -48.1288809;
        racorr_cell_fall_a : 124.1454725;
        racorr_cell_fall_mu : -0.5521781163;
        racorr_cell_fall_sigma : 0.01271783357;
        racorr_fall_transition_t0 : 31.42286786;
        racorr_fall_transition_a : 1.265270579;
        racorr_fall_transition_mu : 0.5067770629;
        racorr_fall_transition_sigma : 0.009750800305;
        cell_rise (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.20919, 6.96405, 10.3361, 16.8863, 29.9761, 56.2344, 108.522", \
            "6.13499, 7.88411, 11.3188, 18.0179, 31.091, 57.1855, 109.426", \
            "7.5958, 9.81462, 13.3779, 20.2295, 33.3853, 59.3537, 111.513", \
            "9.31085, 12.3672, 17.2318, 24.7618, 37.8783, 63.913, 116.009", \
            "11.3341, 15.3513, 21.7821, 31.7656, 46.2625, 72.6116, 125.416", \
            "13.3288, 18.658, 27.1194, 40.3045, 60.1293, 89.9932, 143.661", \
            "14.3091, 21.434, 32.657, 49.9914, 77.3981, 118.736, 180.482" \
          );
        }
        rise_transition (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.72321, 10.4595, 17.8923, 32.7178, 62.5457, 122.214, 241.495", \
            "7.60766, 11.0495, 18.2787, 33.1166, 63.0424, 122.688, 241.477", \
            "10.0136, 13.1092, 19.8469, 34.1233, 63.5838, 123.174, 241.461", \
            "14.4215, 18.0997, 24.1578, 37.4832, 65.7143, 123.847, 241.472", \
            "20.3744, 25.1991, 33.2412, 46.3685, 72.8616, 129.105, 245.077", \
            "30.1952, 36.6034, 47.3321, 64.5971, 90.7929, 143.63, 255.136", \
            "46.7058, 55.6395, 70.11, 93.209, 126.473, 179.233, 283.922" \
          );
        }
        cell_fall (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.06495, 6.72576, 9.95796, 16.2968, 29.0318, 54.5155, 105.335", \
            "5.83602, 7.52425, 10.816, 17.2781, 29.948, 55.3418, 106.174", \
            "6.65793, 8.96267, 12.5934, 19.2048, 31.9426, 57.1889, 107.957", \
            "7.17801, 10.3366, 15.3466, 23.0832, 35.8381, 61.1482, 111.904", \
            "6.7677, 10.945, 17.5777, 27.8458, 42.9061, 68.5683, 119.879", \
            "3.74906, 9.32601, 18.1202, 31.7204, 52.2315, 83.151, 135.414", \
            "-5.44562, 2.02403, 13.7356, 31.7703, 60.0563, 102.63, 166.309" \
          );
        }
        fall_transition (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.01027, 10.5412, 17.6542, 31.8191, 60.3783, 117.449, 231.556", \
            "7.99259, 11.2365, 18.0696, 32.1346, 60.7897, 117.884, 231.588", \
            "10.5785, 13.4515, 19.8165, 33.3275, 61.343, 118.287, 231.557", \
            "14.2816, 18.1691, 24.4101, 37.1101, 63.6788, 119.173, 231.556", \
            "19.9899, 24.6069, 32.5678, 46.1937, 71.1914, 124.319, 234.798", \
            "29.9446, 35.9189, 45.8035, 62.512, 89.5431, 139.923, 246.016", \
            "46.7968, 55.2008, 68.5539, 89.836, 122.045, 176.448, 277.871" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.504206;
      rise_capacitance : 0.508883;
      fall_capacitance : 0.49953;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.534152;
      rise_capacitance : 0.534093;
      fall_capacitance : 0.534211;
    }
  }
  cell (NOR2xp33_ASAP7_75t_L) {
    area : 0.05832;
    cell_leakage_power : 194.177;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 194.655;
      when : "(!A * !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 246.223;
      when : "(A * !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 256.33;
      when : "(!A * B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 79.5012;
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
      capacitance : 0.340663;
      rise_capacitance : 0.339931;
      fall_capacitance : 0.341394;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.367425;
      rise_capacitance : 0.367486;
      fall_capacitance : 0.367364;
    }
  }
  cell (HB1xp67_ASAP7_75t_L) {
    area : 0.05832;
    cell_leakage_power : 338.139;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 353.816;
      when : "(!A)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 322.461;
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
        racorr_cell_rise_t0 : -117.0373918;
        racorr_cell_rise_a : 251.5893888;
        racorr_cell_rise_mu : -0.7333625571;
        racorr_cell_rise_sigma : 0.01470700652;
        racorr_rise_transition_t0 : 18.33301997;
        racorr_rise_transition_a : 4.913693485;
        racorr_rise_transition_mu : 0.4258763702;
        racorr_rise_transition_sigma : 0.01636819829;
        racorr_cell_fall_t0 : -76.32783579;
        racorr_cell_fall_a : 153.8839566;
        racorr_cell_fall_mu : -0.4370705256;
        racorr_cell_fall_sigma : 0.01418083527;
        racorr_fall_transition_t0 : 17.57153834;
        racorr_fall_transition_a : 3.400276596;
        racorr_fall_transition_mu : 0.4186671425;
        racorr_fall_transition_sigma : 0.01723830703;
        cell_rise (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.6164, 13.6125, 17.1975, 24.0115, 37.3538, 64.0928, 116.889", \
            "12.2838, 14.3076, 17.9407, 24.8201, 38.1292, 64.669, 117.464", \
            "13.6125, 15.6758, 19.3485, 26.2486, 39.478, 65.6653, 118.443", \
            "15.0817, 17.3201, 21.1735, 28.245, 41.7021, 68.1974, 121.403", \
            "15.5071, 17.9001, 21.8407, 28.9445, 42.6452, 69.5178, 122.992", \
            "13.0494, 15.7327, 19.9279, 27.0946, 41.2181, 68.6051, 122.484", \
            "3.17873, 6.28197, 10.9562, 18.4684, 33.9251, 62.5249, 117.611" \
          );
        }
        rise_transition (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.8877, 11.3757, 18.526, 33.0049, 62.5547, 121.835, 240.538", \
            "7.97095, 11.4891, 18.6115, 33.0653, 62.571, 121.913, 240.536", \
            "8.24815, 11.7013, 18.782, 33.1703, 62.6914, 121.982, 240.455", \
            "9.14893, 12.5111, 19.3919, 33.535, 62.9154, 122.061, 240.495", \
            "10.5028, 13.6995, 20.4263, 34.5392, 63.8055, 122.859, 240.69", \
            "12.7668, 15.8787, 22.2768, 35.9712, 64.9198, 123.707, 240.921", \
            "16.3397, 19.5267, 25.7661, 38.9138, 67.1049, 125.267, 241.635" \
          );
        }
        cell_fall (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.0859, 13.9638, 17.1827, 23.0598, 34.3606, 57.1556, 102.161", \
            "12.9107, 14.8177, 18.0959, 24.0564, 35.3903, 58.0516, 102.976", \
            "14.663, 16.6131, 19.9446, 25.9754, 37.313, 59.6839, 104.465", \
            "17.3073, 19.4396, 22.9579, 29.1251, 40.573, 63.0376, 108.151", \
            "19.6912, 22.0109, 25.7293, 32.077, 43.8202, 66.67, 112.068", \
            "21.1784, 23.7656, 27.7925, 34.3597, 46.528, 69.8533, 115.617", \
            "19.4382, 22.4046, 26.8958, 33.942, 47.3635, 71.6864, 118.446" \
          );
        }
        fall_transition (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.13909, 9.97776, 15.6063, 27.1017, 50.4951, 97.5974, 192.096", \
            "7.24953, 10.089, 15.731, 27.1667, 50.5048, 97.6246, 192.1", \
            "7.47262, 10.2669, 15.8898, 27.2731, 50.6532, 97.7773, 192.076", \
            "8.53999, 11.2425, 16.6485, 27.7811, 50.9375, 97.9965, 192.148", \
            "9.95435, 12.6372, 17.9782, 29.161, 52.179, 99.0537, 192.406", \
            "12.1152, 14.8192, 20.1117, 31.0598, 53.7049, 100.124, 192.947", \
            "15.4876, 18.248, 23.7654, 34.4513, 56.3849, 102.136, 193.801" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.321399;
      rise_capacitance : 0.321324;
      fall_capacitance : 0.321474;
    }
  }
}
