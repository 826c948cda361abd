library (racorr_R_late_ss_0p63v_100c) {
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
  lu_table_template (delay_template_9x7_0) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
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
  cell (INVx1_ASAP7_75t_R) {
    area : 0.04374;
    cell_leakage_power : 536.74;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 268.084;
      when : "(!A)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 805.397;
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
        racorr_cell_rise_t0 : -513.1317285;
        racorr_cell_rise_a : 2348.005815;
        racorr_cell_rise_mu : -3.212182485;
        racorr_cell_rise_sigma : 0.01043287337;
        racorr_rise_transition_t0 : 44.32810208;
        racorr_rise_transition_a : 1.926629663;
        racorr_rise_transition_mu : 0.4689485089;
        racorr_rise_transition_sigma : 0.01018563418;
        racorr_cell_fall_t0 : -923.5679021;
        racorr_cell_fall_a : 6516.272694;
        racorr_cell_fall_mu : -5.772003574;
        racorr_cell_fall_sigma : 0.01111827819;
        racorr_fall_transition_t0 : 40.2034196;
        racorr_fall_transition_a : 0.2803939047;
        racorr_fall_transition_mu : 0.5357670651;
        racorr_fall_transition_sigma : 0.01086654779;
        cell_rise (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "11.1419, 16.6855, 27.5347, 49.0503, 92.2098, 178.871, 352.117", \
            "12.704, 18.2914, 29.224, 50.8316, 93.7745, 180.093, 353.379", \
            "15.9856, 21.5766, 32.5738, 54.2965, 97.4204, 183.253, 355.851", \
            "22.4482, 28.3213, 39.3274, 61.135, 104.43, 190.598, 362.246", \
            "31.8956, 40.6098, 52.9998, 74.8339, 118.25, 204.704, 376.94", \
            "44.964, 58.0945, 76.7148, 102.345, 145.854, 232.493, 405.239", \
            "63.112, 82.3086, 110.239, 148.809, 201.038, 287.875, 460.972", \
            "89.485, 116.193, 156.602, 214.266, 292.933, 398.377, 571.952", \
            "130.101, 166.053, 221.902, 305.023, 422.441, 581.13, 793.1" \
          );
        }
        rise_transition (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "16.0375, 27.6951, 51.0201, 97.6727, 190.991, 377.624, 750.862", \
            "16.0369, 27.6973, 51.0253, 97.6798, 190.977, 377.622, 750.881", \
            "17.0419, 28.0115, 51.0267, 97.6723, 190.999, 377.619, 750.878", \
            "21.1532, 30.9203, 52.3503, 97.7345, 190.988, 377.627, 750.85", \
            "31.6669, 40.1194, 59.0922, 101.23, 191.369, 377.629, 750.874", \
            "48.3529, 60.4575, 78.2239, 115.38, 199.087, 378.604, 750.896", \
            "73.6217, 92.0304, 117.901, 154.457, 228.37, 394.817, 753.189", \
            "111.404, 139.534, 178.964, 232.581, 306.908, 453.769, 786.274", \
            "169.022, 210.724, 270.722, 352.616, 462.136, 611.856, 905.981" \
          );
        }
        cell_fall (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "9.4916, 13.8951, 22.5102, 39.5948, 73.9253, 143.038, 281.128", \
            "11.1867, 15.6382, 24.3292, 41.5028, 75.6072, 144.276, 282.471", \
            "14.6767, 19.156, 27.9152, 45.1993, 79.4888, 147.663, 284.972", \
            "21.3274, 26.3189, 35.1111, 52.4782, 86.9347, 155.464, 291.812", \
            "31.5097, 38.9764, 49.6119, 67.0332, 101.605, 170.406, 307.405", \
            "46.9569, 58.1771, 74.0927, 96.0994, 130.881, 199.862, 337.355", \
            "70.7068, 87.3804, 111.276, 144.222, 189.03, 258.586, 396.365", \
            "108.307, 132.508, 167.861, 217.276, 284.407, 374.858, 513.98", \
            "170.341, 204.56, 255.651, 328.642, 429.309, 564.76, 746.577" \
          );
        }
        fall_transition (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "11.64, 20.116, 37.0631, 70.977, 138.796, 274.386, 545.668", \
            "11.6427, 20.115, 37.0675, 70.9815, 138.805, 274.425, 545.63", \
            "12.6186, 20.4792, 37.0707, 70.9836, 138.807, 274.411, 545.673", \
            "16.5297, 23.1897, 38.4986, 71.1709, 138.793, 274.451, 545.746", \
            "24.9551, 31.6075, 44.7528, 74.7155, 139.468, 274.398, 545.71", \
            "39.0266, 48.2358, 62.1837, 87.9766, 147.232, 276.139, 545.729", \
            "61.7986, 75.3354, 94.8122, 123.348, 174.641, 292.421, 549.492", \
            "98.0938, 118.845, 147.703, 187.836, 245.61, 347.787, 582.66", \
            "156.076, 188.119, 232.579, 292.48, 374.16, 490.444, 694.759" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.574036;
      rise_capacitance : 0.573994;
      fall_capacitance : 0.574078;
    }
  }
  cell (NAND2xp5_ASAP7_75t_R) {
    area : 0.05832;
    cell_leakage_power : 428.984;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 112.161;
      when : "(!A * !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 267.869;
      when : "(A * !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 261.853;
      when : "(!A * B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1074.05;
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
        racorr_cell_rise_t0 : -545.7400522;
        racorr_cell_rise_a : 2543.139831;
        racorr_cell_rise_mu : -3.336113973;
        racorr_cell_rise_sigma : 0.01242354435;
        racorr_rise_transition_t0 : 42.37331867;
        racorr_rise_transition_a : 1.05065793;
        racorr_rise_transition_mu : 0.5012957599;
        racorr_rise_transition_sigma : 0.010807098;
        racorr_cell_fall_t0 : -703.7393101;
        racorr_cell_fall_a : 3271.056738;
        racorr_cell_fall_mu : -3.498394421;
        racorr_cell_fall_sigma : 0.009432213703;
        racorr_fall_transition_t0 : 32.56053038;
        racorr_fall_transition_a : 1.279718911;
        racorr_fall_transition_mu : 0.4747496924;
        racorr_fall_transition_sigma : 0.01050224327;
        cell_rise (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.9632, 17.2383, 25.6311, 42.2185, 75.5556, 142.509, 276.33", \
            "14.5572, 18.8758, 27.3394, 44.0375, 77.1858, 143.78, 277.575", \
            "17.8849, 22.2232, 30.7443, 47.5478, 80.8582, 147.115, 280.234", \
            "24.7442, 29.0932, 37.6249, 54.5011, 87.965, 154.466, 286.971", \
            "35.7578, 41.9628, 51.5598, 68.4534, 102.015, 168.773, 301.7", \
            "51.5893, 60.8869, 75.2894, 96.3191, 130.109, 197.026, 330.408", \
            "74.5953, 88.1443, 109.558, 141.119, 185.48, 253.398, 387.047", \
            "109.707, 128.514, 159.121, 205.702, 272.27, 363.566, 499.992" \
          );
        }
        rise_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "17.9714, 26.9603, 44.9471, 80.8884, 152.703, 296.323, 583.408", \
            "17.9682, 26.9581, 44.9408, 80.8768, 152.718, 296.3, 583.456", \
            "18.6223, 27.2092, 44.9502, 80.8831, 152.725, 296.296, 583.431", \
            "22.1444, 29.8954, 46.4128, 81.1292, 152.725, 296.308, 583.399", \
            "32.0987, 38.6769, 53.2855, 85.2705, 153.706, 296.345, 583.448", \
            "48.8074, 58.0759, 72.3423, 100.316, 163.118, 298.942, 583.386", \
            "74.0676, 88.1095, 109.243, 139.885, 194.8, 319.015, 589.434", \
            "111.466, 132.818, 164.992, 210.787, 274.794, 383.18, 631.147" \
          );
        }
        cell_fall (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.3697, 15.2535, 22.9336, 38.1741, 68.8303, 130.442, 253.649", \
            "12.8895, 16.792, 24.5076, 39.8234, 70.2615, 131.493, 254.849", \
            "15.7409, 19.6135, 27.3211, 42.6908, 73.3248, 134.352, 256.544", \
            "21.1093, 25.284, 32.8755, 48.1051, 78.7119, 139.938, 262.058", \
            "29.7629, 35.1567, 44.0604, 59.3776, 89.6397, 150.687, 273.161", \
            "42.7387, 50.6273, 62.7536, 81.4414, 112.401, 172.645, 294.542", \
            "61.7516, 73.6668, 91.6283, 117.689, 156.285, 218.473, 338.74", \
            "91.4968, 108.627, 135.013, 173.4, 227.53, 305.857, 430.669" \
          );
        }
        fall_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "13.848, 21.4789, 36.7476, 67.2708, 128.354, 250.512, 494.774", \
            "13.8566, 21.485, 36.755, 67.2913, 128.337, 250.496, 494.814", \
            "14.3978, 21.7851, 36.7861, 67.2926, 128.364, 250.476, 494.8", \
            "16.7755, 23.6389, 38.0798, 67.7745, 128.365, 250.505, 494.785", \
            "22.5951, 29.6588, 42.9022, 71.0056, 129.864, 250.558, 494.727", \
            "34.5692, 41.8071, 55.8856, 81.9895, 137.275, 254.102, 495.201", \
            "56.1543, 64.6321, 80.8614, 109.091, 160.946, 269.895, 502.477", \
            "92.2148, 105.688, 126.429, 159.354, 215.61, 318.374, 535.264" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        racorr_cell_rise_t0 : -496.83849;
        racorr_cell_rise_a : 2197.374516;
        racorr_cell_rise_mu : -3.088221274;
        racorr_cell_rise_sigma : 0.01264180842;
        racorr_rise_transition_t0 : 42.21132036;
        racorr_rise_transition_a : 0.8472739965;
        racorr_rise_transition_mu : 0.4988803741;
        racorr_rise_transition_sigma : 0.0117800798;
        racorr_cell_fall_t0 : -570.2493021;
        racorr_cell_fall_a : 2502.200603;
        racorr_cell_fall_mu : -3.148056799;
        racorr_cell_fall_sigma : 0.01008968389;
        racorr_fall_transition_t0 : 37.2382138;
        racorr_fall_transition_a : 1.264806176;
        racorr_fall_transition_mu : 0.4505089728;
        racorr_fall_transition_sigma : 0.008712292271;
        cell_rise (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.9452, 16.367, 24.8728, 41.5515, 74.9481, 141.863, 275.688", \
            "13.3929, 17.873, 26.4901, 43.3063, 76.5457, 143.215, 276.981", \
            "16.5908, 21.0545, 29.7426, 46.7077, 80.1297, 146.487, 279.688", \
            "23.1789, 27.7837, 36.4423, 53.4946, 87.1157, 153.743, 286.353", \
            "33.031, 39.9471, 50.2261, 67.2562, 101, 167.931, 300.979", \
            "47.11, 57.4672, 72.9136, 94.8274, 128.896, 196.009, 329.558", \
            "67.6465, 82.6473, 105.59, 138.495, 183.896, 252.161, 386.018", \
            "99.23, 119.999, 152.73, 201.303, 269.472, 361.917, 498.759" \
          );
        }
        rise_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "15.6634, 24.6308, 42.5648, 78.4486, 150.209, 293.73, 580.743", \
            "15.6635, 24.6308, 42.5694, 78.4396, 150.202, 293.72, 580.766", \
            "16.3262, 24.8062, 42.5714, 78.4484, 150.199, 293.713, 580.752", \
            "20.1997, 27.6481, 43.972, 78.6033, 150.204, 293.702, 580.735", \
            "30.562, 36.922, 51.0574, 82.7462, 151.082, 293.725, 580.707", \
            "46.71, 56.335, 70.7477, 98.0681, 160.521, 296.241, 580.737", \
            "70.9466, 85.6328, 107.292, 138.265, 192.522, 316.252, 586.609", \
            "107.152, 129.344, 162.284, 208.815, 273.121, 380.967, 628.326" \
          );
        }
        cell_fall (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.2309, 15.2092, 22.9563, 38.2484, 68.9251, 130.568, 253.777", \
            "12.668, 16.712, 24.551, 39.9485, 70.4746, 131.757, 254.97", \
            "15.7585, 19.8279, 27.7431, 43.2641, 73.9527, 134.949, 257.433", \
            "21.8574, 26.3261, 34.2481, 49.85, 80.7071, 141.971, 263.896", \
            "30.9822, 37.499, 47.3981, 63.1556, 94.0908, 155.596, 277.985", \
            "44.5065, 53.9713, 68.3472, 89.2572, 120.999, 182.578, 305.389", \
            "64.9681, 78.5082, 99.3379, 129.779, 172.905, 236.693, 359.559", \
            "97.1277, 116.06, 145.673, 189.669, 252.465, 340.089, 468.113" \
          );
        }
        fall_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "13.8551, 21.4789, 36.7483, 67.2715, 128.352, 250.51, 494.772", \
            "13.8102, 21.4535, 36.7484, 67.284, 128.333, 250.493, 494.813", \
            "14.6733, 21.7611, 36.7426, 67.2677, 128.367, 250.463, 494.785", \
            "18.7354, 24.7938, 38.2951, 67.4696, 128.345, 250.457, 494.742", \
            "27.1151, 34.0134, 45.4858, 71.8092, 129.673, 250.481, 494.807", \
            "40.3008, 49.0403, 63.33, 87.172, 139.101, 253.418, 494.707", \
            "62.3176, 74.3717, 93.083, 122.32, 170.794, 273.849, 502.319", \
            "97.0327, 114.965, 141.971, 181.076, 240.585, 337.622, 544.144" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.448253;
      rise_capacitance : 0.453654;
      fall_capacitance : 0.442852;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.479956;
      rise_capacitance : 0.479924;
      fall_capacitance : 0.479989;
    }
  }
  cell (NOR2xp33_ASAP7_75t_R) {
    area : 0.05832;
    cell_leakage_power : 361.372;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 179.272;
      when : "(!A * !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 522.774;
      when : "(A * !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 537.457;
      when : "(!A * B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 205.987;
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
        racorr_cell_rise_t0 : -85.68601278;
        racorr_cell_rise_a : 156.1483817;
        racorr_cell_rise_mu : -0.1910106638;
        racorr_cell_rise_sigma : 0.009851596223;
        racorr_rise_transition_t0 : 40.11625467;
        racorr_rise_transition_a : 7.397608735;
        racorr_rise_transition_mu : 0.426235819;
        racorr_rise_transition_sigma : 0.009857002606;
        racorr_cell_fall_t0 : 19.18875278;
        racorr_cell_fall_a : 41.10702805;
        racorr_cell_fall_mu : 0.1570793462;
        racorr_cell_fall_sigma : 0.01909080402;
        racorr_fall_transition_t0 : 44.59117055;
        racorr_fall_transition_a : 2.368698662;
        racorr_fall_transition_mu : 0.4809062425;
        racorr_fall_transition_sigma : 0.0180731581;
        cell_rise (delay_template_9x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "17.6626, 25.7483, 41.873, 74.2372, 139.117, 268.722, 527.892", \
            "19.1688, 27.2897, 43.3784, 75.4094, 140.063, 269.836, 529.038", \
            "21.8845, 30.0302, 46.2098, 78.3123, 142.977, 271.679, 530.983", \
            "27.168, 35.1985, 51.2945, 83.4732, 147.719, 276.034, 536.611", \
            "35.9795, 45.4187, 61.6066, 93.583, 157.872, 286.239, 543.254", \
            "48.2446, 61.0783, 81.3226, 114.325, 177.993, 306.166, 562.897", \
            "64.464, 82.8269, 110.807, 152.943, 219.739, 346.768, 603.198", \
            "87.4974, 112.492, 151.636, 209.849, 296.098, 430.52, 684.337", \
            "122.059, 155.149, 208.201, 289.416, 408.695, 582.552, 852.313" \
          );
        }
        rise_transition (delay_template_9x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "27.0146, 43.9784, 77.9098, 145.747, 281.513, 552.959, 1095.86", \
            "27.0181, 43.9831, 77.8949, 145.742, 281.485, 553.001, 1095.91", \
            "27.2842, 44.0011, 77.9079, 145.778, 281.511, 552.947, 1095.98", \
            "29.5345, 45.5563, 78.5088, 145.79, 281.545, 552.939, 1095.51", \
            "37.0302, 51.3866, 82.5841, 147.777, 281.574, 552.914, 1095.89", \
            "51.364, 67.0434, 95.5706, 156.906, 286.34, 553.573, 1096.02", \
            "78.3171, 96.1783, 127.863, 184.913, 306.281, 563.753, 1097.08", \
            "123.283, 147.242, 185.564, 249.565, 363.078, 603.73, 1118", \
            "190.955, 227.339, 282.025, 363.114, 492.241, 720.092, 1201.67" \
          );
        }
        cell_fall (delay_template_9x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "17.7185, 24.9612, 39.2718, 68.1223, 126.32, 242.235, 474.03", \
            "19.5131, 26.8379, 41.2088, 69.7125, 127.18, 243.61, 475.407", \
            "23.1629, 30.5786, 45.1025, 73.7461, 130.724, 245.326, 478.231", \
            "30.658, 38.1131, 52.7565, 81.6332, 138.759, 252.721, 484.538", \
            "45.5836, 53.4173, 68.0873, 97.1308, 154.683, 268.788, 496.715", \
            "70.1077, 81.6115, 98.9618, 128.056, 185.859, 300.787, 529.171", \
            "109.437, 126.621, 152.503, 189.667, 248.003, 363.348, 593.029", \
            "174.145, 199.37, 237.891, 293.41, 370.665, 487.879, 718.33", \
            "284.819, 320.771, 376.797, 459.339, 574.849, 732.616, 967.695" \
          );
        }
        fall_transition (delay_template_9x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "24.4017, 38.4413, 66.485, 122.538, 234.493, 458.319, 905.879", \
            "24.3955, 38.4371, 66.4943, 122.531, 234.542, 458.363, 905.994", \
            "24.4498, 38.44, 66.4965, 122.523, 234.573, 458.378, 906.179", \
            "25.6932, 39.04, 66.6239, 122.486, 234.587, 458.499, 905.44", \
            "32.6677, 43.8151, 69.5579, 123.231, 234.601, 458.373, 906.268", \
            "49.2974, 59.9547, 81.3002, 130.209, 236.58, 458.616, 906.404", \
            "76.3539, 91.454, 114.435, 155.922, 252.787, 462.886, 906.514", \
            "117.982, 141.394, 174.877, 223.213, 305.454, 495.831, 916.767", \
            "179.653, 218.245, 270.788, 341.196, 441.11, 604.924, 985.168" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.31007;
      rise_capacitance : 0.309384;
      fall_capacitance : 0.310756;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.336666;
      rise_capacitance : 0.336627;
      fall_capacitance : 0.336705;
    }
  }
  cell (HB1xp67_ASAP7_75t_R) {
    area : 0.05832;
    cell_leakage_power : 537.242;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 627.128;
      when : "(!A)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 447.355;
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
        racorr_cell_rise_t0 : -469.9377129;
        racorr_cell_rise_a : 1345.857224;
        racorr_cell_rise_mu : -1.700879751;
        racorr_cell_rise_sigma : 0.0129156267;
        racorr_rise_transition_t0 : 13.22496343;
        racorr_rise_transition_a : 6.366813396;
        racorr_rise_transition_mu : 0.3850225598;
        racorr_rise_transition_sigma : 0.01282789059;
        racorr_cell_fall_t0 : -256.8737376;
        racorr_cell_fall_a : 531.6784729;
        racorr_cell_fall_mu : -0.8253964156;
        racorr_cell_fall_sigma : 0.01218758259;
        racorr_fall_transition_t0 : 15.14102917;
        racorr_fall_transition_a : 3.40177027;
        racorr_fall_transition_mu : 0.4193754271;
        racorr_fall_transition_sigma : 0.01335020432;
        cell_rise (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "27.8119, 32.2379, 40.5288, 56.8094, 89.8541, 156.663, 290.846", \
            "29.538, 33.9697, 42.2596, 58.5304, 91.3628, 157.872, 292.046", \
            "33.0855, 37.4899, 45.7479, 61.9926, 94.8748, 161.173, 294.554", \
            "40.4353, 44.8048, 52.9676, 69.0835, 101.765, 167.791, 300.199", \
            "54.9246, 59.2353, 67.226, 82.9232, 114.878, 180.282, 312.653", \
            "78.8805, 83.4207, 91.4527, 106.754, 137.599, 201.207, 332.087", \
            "116.563, 121.761, 130.17, 145.281, 175.294, 236.599, 363.566", \
            "176.259, 182.713, 192.387, 207.963, 237.374, 296.869, 419.373" \
          );
        }
        rise_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "17.3406, 25.9212, 43.4407, 78.9294, 150.365, 293.637, 580.313", \
            "17.3469, 25.9274, 43.4493, 78.9239, 150.349, 293.648, 580.301", \
            "17.3573, 25.9482, 43.4577, 78.9233, 150.37, 293.625, 580.317", \
            "17.4394, 26.019, 43.4916, 78.9246, 150.356, 293.635, 580.314", \
            "18.6075, 26.8964, 44.0579, 79.2294, 150.451, 293.647, 580.239", \
            "20.9973, 28.9373, 45.7451, 80.2894, 151.073, 293.931, 580.323", \
            "26.6885, 33.1673, 48.7463, 82.3159, 152.339, 294.658, 580.861", \
            "37.0303, 42.9135, 55.5044, 86.5287, 155.232, 296.396, 581.839" \
          );
        }
        cell_fall (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "31.3391, 35.4078, 42.4792, 55.617, 81.8937, 135.011, 242.008", \
            "32.8884, 36.9616, 44.0459, 57.1971, 83.2791, 136.124, 243.184", \
            "36.1694, 40.2279, 47.3047, 60.4522, 86.559, 139.229, 245.948", \
            "43.0742, 47.1106, 54.1413, 67.2329, 93.283, 146.103, 252.41", \
            "56.8888, 60.8975, 67.8555, 80.7324, 106.305, 158.534, 264.375", \
            "79.0954, 83.4755, 90.7445, 103.566, 128.306, 179.025, 283.588", \
            "111.296, 116.342, 124.287, 137.46, 161.817, 210.785, 311.89", \
            "158.554, 164.578, 173.728, 187.919, 212.396, 259.845, 357.33" \
          );
        }
        fall_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "15.5551, 21.7797, 34.3816, 59.9071, 111.616, 215.861, 424.919", \
            "15.5556, 21.7861, 34.3863, 59.8942, 111.623, 215.821, 424.96", \
            "15.5781, 21.8052, 34.4019, 59.921, 111.634, 215.871, 424.935", \
            "15.5915, 21.8599, 34.4374, 59.9098, 111.626, 215.815, 425.018", \
            "16.7458, 22.7867, 35.0841, 60.2769, 111.782, 215.918, 424.972", \
            "19.8722, 25.7365, 37.6835, 62.2709, 113.065, 216.582, 425.146", \
            "25.9728, 30.9743, 42.0132, 65.6333, 115.766, 218.179, 426.048", \
            "36.4414, 41.2248, 50.4973, 71.3182, 119.949, 221.059, 428.062" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.299898;
      rise_capacitance : 0.300078;
      fall_capacitance : 0.299719;
    }
  }
}
