library (racorr_R_early_tt_0p70v_25c) {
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
    index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
  }
  lu_table_template (delay_template_8x7_1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
    index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
  }
  lu_table_template (delay_template_7x7_2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
  }
  cell (INVx1_ASAP7_75t_R) {
    area : 0.04374;
    cell_leakage_power : 36.6072;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 35.493;
      when : "(!A)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 37.7213;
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
        racorr_cell_rise_t0 : 17.26126965;
        racorr_cell_rise_a : 19.67230912;
        racorr_cell_rise_mu : 0.27495587;
        racorr_cell_rise_sigma : 0.01053504112;
        racorr_rise_transition_t0 : 30.8686982;
        racorr_rise_transition_a : 5.393461167;
        racorr_rise_transition_mu : 0.4793036704;
        racorr_rise_transition_sigma : 0.01054529396;
        racorr_cell_fall_t0 : 13.49918203;
        racorr_cell_fall_a : 21.93260585;
        racorr_cell_fall_mu : 0.220915425;
        racorr_cell_fall_sigma : 0.01122314405;
        racorr_fall_transition_t0 : 30.14108162;
        racorr_fall_transition_a : 2.734467209;
        racorr_fall_transition_mu : 0.5013863153;
        racorr_fall_transition_sigma : 0.01122071962;
        cell_rise (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "6.19356, 8.95952, 14.3355, 24.9053, 46.2487, 89.1442, 174.643", \
            "7.47364, 10.2638, 15.7406, 26.5077, 47.7741, 90.4023, 176.009", \
            "9.99501, 12.9459, 18.504, 29.492, 50.9169, 93.2983, 178.196", \
            "13.4862, 17.7972, 24.1109, 35.341, 56.8217, 99.3752, 183.56", \
            "17.7274, 24.0681, 33.1936, 46.1641, 67.7855, 110.876, 196.377", \
            "22.328, 31.6022, 45.0506, 63.8745, 89.6475, 133.408, 220.406", \
            "26.2786, 39.4958, 59.0711, 86.8102, 125.186, 178.314, 267.43", \
            "27.2756, 45.6684, 73.3957, 113.679, 172.047, 251.708, 361.378" \
          );
        }
        rise_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "8.2489, 14.184, 26.0594, 49.7913, 97.2913, 192.293, 382.338", \
            "8.85985, 14.5378, 26.3275, 50.0686, 97.6647, 192.646, 382.375", \
            "10.9405, 16.092, 27.21, 50.3904, 97.9998, 193.042, 382.305", \
            "16.0313, 20.5414, 30.5144, 52.2431, 98.647, 193.376, 382.341", \
            "23.4068, 29.6211, 39.1112, 58.723, 102.587, 195.458, 386.324", \
            "34.424, 43.4353, 56.6086, 76.1515, 116.16, 204.163, 391.504", \
            "50.7299, 64.0204, 83.3048, 110.612, 151.649, 232.423, 410.645", \
            "75.5529, 94.7042, 123.031, 163.198, 220.842, 304.896, 468.83" \
          );
        }
        cell_fall (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "5.5057, 7.81535, 12.3097, 21.167, 39.0646, 75.0944, 146.902", \
            "6.72711, 9.0762, 13.6701, 22.7079, 40.5239, 76.2919, 148.197", \
            "8.92532, 11.6413, 16.3409, 25.5989, 43.5506, 79.0595, 150.333", \
            "11.7654, 15.8015, 21.7044, 31.2733, 49.2728, 84.9491, 155.523", \
            "15.105, 20.9543, 29.4258, 41.4912, 59.7594, 95.8548, 167.506", \
            "18.3733, 26.821, 39.1075, 56.4547, 80.1839, 117.286, 190.203", \
            "20.1013, 32.1316, 49.8158, 74.9462, 110.085, 159.035, 234.77", \
            "16.8439, 33.7203, 58.7819, 94.8709, 147.873, 220.877, 321.922" \
          );
        }
        fall_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "6.48909, 11.1261, 20.4087, 38.9452, 76.0851, 150.419, 299.019", \
            "7.15465, 11.5225, 20.6549, 39.25, 76.5105, 150.754, 299.116", \
            "9.20931, 13.1347, 21.7101, 39.6723, 76.8854, 151.224, 299.022", \
            "13.5918, 17.575, 25.1652, 41.9136, 77.727, 151.542, 299.059", \
            "20.1347, 25.4515, 33.8488, 48.9262, 82.5681, 154.352, 302.938", \
            "30.501, 37.9242, 49.1396, 66.2993, 97.0971, 164.621, 309.208", \
            "46.9076, 57.632, 73.4351, 96.586, 132.266, 194.632, 330.791", \
            "73.0515, 88.8366, 111.739, 144.666, 193.132, 265.837, 392.543" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.614929;
      rise_capacitance : 0.614851;
      fall_capacitance : 0.615007;
    }
  }
  cell (NAND2xp5_ASAP7_75t_R) {
    area : 0.05832;
    cell_leakage_power : 35.0155;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 21.8051;
      when : "(!A * !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 35.1747;
      when : "(A * !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 32.7873;
      when : "(!A * B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 50.2951;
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
        racorr_cell_rise_t0 : 15.55155126;
        racorr_cell_rise_a : 19.58749153;
        racorr_cell_rise_mu : 0.2537190942;
        racorr_cell_rise_sigma : 0.01270494899;
        racorr_rise_transition_t0 : 27.31908179;
        racorr_rise_transition_a : 3.842178418;
        racorr_rise_transition_mu : 0.4912327944;
        racorr_rise_transition_sigma : 0.0122570677;
        racorr_cell_fall_t0 : -31.07247789;
        racorr_cell_fall_a : 66.2119879;
        racorr_cell_fall_mu : -0.06460008564;
        racorr_cell_fall_sigma : 0.00831150597;
        racorr_fall_transition_t0 : 24.10042961;
        racorr_fall_transition_a : 3.824180428;
        racorr_fall_transition_mu : 0.4807049943;
        racorr_fall_transition_sigma : 0.008968294003;
        cell_rise (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.97694, 8.99652, 12.959, 20.7523, 36.4768, 68.0893, 131.054", \
            "8.21802, 10.2807, 14.3372, 22.3161, 37.982, 69.3603, 132.417", \
            "10.7915, 12.9086, 17.0575, 25.2362, 41.0163, 72.2335, 134.704", \
            "14.7193, 17.7568, 22.5767, 30.9885, 46.7745, 78.0961, 140.052", \
            "19.6506, 24.0487, 30.9596, 41.3665, 57.3581, 89.0304, 151.974", \
            "25.4367, 31.7532, 41.7824, 56.8109, 77.8532, 110.562, 174.659", \
            "31.5213, 40.3283, 54.5929, 76.3381, 107.755, 152.124, 219.356", \
            "36.6618, 48.5553, 68.1853, 98.7998, 146.114, 212.834, 305.538" \
          );
        }
        rise_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.04008, 13.4167, 22.1785, 39.7311, 74.792, 144.997, 285.266", \
            "9.58147, 13.8219, 22.5168, 40.0796, 75.2711, 145.386, 285.339", \
            "11.4943, 15.3689, 23.5954, 40.6317, 75.7341, 145.838, 285.296", \
            "16.4259, 19.7613, 27.1186, 42.9671, 76.8042, 146.338, 285.285", \
            "23.853, 28.4594, 35.8023, 49.925, 81.7227, 149.501, 289.66", \
            "34.9151, 41.5335, 51.942, 67.6169, 96.6749, 160.559, 297.614", \
            "51.045, 60.8017, 75.952, 98.4189, 132.855, 192.209, 322.149", \
            "75.4842, 89.3033, 111.252, 144.156, 194.083, 266.576, 388.505" \
          );
        }
        cell_fall (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.70451, 8.73572, 12.7234, 20.6509, 36.5067, 68.4868, 131.812", \
            "7.60501, 9.68759, 13.7904, 21.8615, 37.7562, 69.3263, 133.1", \
            "9.07518, 11.4179, 15.6282, 23.9159, 39.945, 71.5758, 136.347", \
            "11.0132, 14.0142, 19.0596, 27.7896, 43.8828, 75.8474, 139.06", \
            "13.1669, 17.2977, 23.7719, 34.1223, 50.9045, 83.1259, 147.116", \
            "14.1984, 20.2297, 29.3556, 42.9446, 63.3329, 97.3783, 162.252", \
            "11.7967, 20.4673, 33.6151, 52.8091, 80.5719, 122.575, 191.828", \
            "1.50376, 13.4737, 31.9742, 59.2674, 100.063, 157.913, 244.286" \
          );
        }
        fall_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.99946, 12.2204, 20.6604, 37.5294, 71.3185, 138.883, 273.952", \
            "8.35808, 12.4851, 20.8386, 37.6491, 71.508, 139.056, 273.89", \
            "9.55297, 13.4902, 21.5868, 38.0173, 71.6915, 139.247, 274.009", \
            "12.5425, 16.4565, 23.888, 39.6333, 72.5751, 139.454, 273.947", \
            "17.6795, 22.0548, 30.0499, 44.8214, 76.4186, 142.228, 276.268", \
            "27.2093, 32.4601, 41.5231, 57.6285, 87.6143, 150.366, 282.253", \
            "43.7811, 50.6, 61.9264, 80.893, 113.479, 173.539, 298.737", \
            "69.96, 79.9887, 95.8905, 120.9, 159.743, 225.434, 345.489" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        racorr_cell_rise_t0 : 15.4931766;
        racorr_cell_rise_a : 19.79150191;
        racorr_cell_rise_mu : 0.241827676;
        racorr_cell_rise_sigma : 0.01289743254;
        racorr_rise_transition_t0 : 28.83366074;
        racorr_rise_transition_a : 2.974286628;
        racorr_rise_transition_mu : 0.50634477;
        racorr_rise_transition_sigma : 0.01289438465;
        racorr_cell_fall_t0 : 9.587417489;
        racorr_cell_fall_a : 22.48605181;
        racorr_cell_fall_mu : 0.2291547015;
        racorr_cell_fall_sigma : 0.009769634469;
        racorr_fall_transition_t0 : 30.40516009;
        racorr_fall_transition_a : 2.025831882;
        racorr_fall_transition_mu : 0.5298210875;
        racorr_fall_transition_sigma : 0.008087259878;
        cell_rise (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.32859, 8.43284, 12.4683, 20.3186, 36.0774, 67.6788, 130.647", \
            "7.48474, 9.61977, 13.7662, 21.8264, 37.5583, 68.9926, 132.027", \
            "9.86218, 12.1468, 16.3773, 24.6684, 40.5364, 71.818, 134.34", \
            "13.096, 16.5388, 21.7716, 30.326, 46.2122, 77.6204, 139.631", \
            "17.0343, 22.0312, 29.5542, 40.5058, 56.6744, 88.4603, 151.483", \
            "21.3617, 28.5286, 39.4507, 55.2838, 76.8924, 109.85, 174.052", \
            "25.2922, 35.2652, 50.7853, 73.7157, 106.015, 151.043, 218.6", \
            "26.9088, 40.4814, 61.8809, 94.2249, 143.019, 210.858, 304.406" \
          );
        }
        rise_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.76695, 12.149, 20.9119, 38.4299, 73.4948, 143.644, 283.854", \
            "8.26244, 12.465, 21.2151, 38.8128, 73.961, 144.08, 283.908", \
            "10.3088, 14.0621, 22.2106, 39.3245, 74.4426, 144.531, 283.872", \
            "15.4085, 18.6829, 25.8387, 41.6352, 75.5324, 145.061, 283.868", \
            "22.5591, 27.377, 34.9011, 48.838, 80.4828, 148.153, 288.207", \
            "33.2064, 40.2347, 50.9319, 66.9446, 95.6506, 159.216, 296.235", \
            "49.0318, 59.2413, 74.861, 97.5658, 132.233, 191.064, 320.755", \
            "73.564, 87.8868, 110.334, 143.435, 193.726, 265.95, 387.422" \
          );
        }
        cell_fall (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.36375, 8.43487, 12.4495, 20.3346, 36.1886, 68.0466, 131.575", \
            "7.42356, 9.54139, 13.6598, 21.7179, 37.5197, 69.1804, 132.758", \
            "9.44561, 11.8546, 16.0756, 24.3401, 40.2794, 71.7599, 134.836", \
            "11.9282, 15.4698, 20.9113, 29.5457, 45.5133, 77.1608, 139.767", \
            "14.562, 19.5852, 27.2496, 38.5756, 55.1176, 87.0614, 150.53", \
            "16.5319, 23.6197, 34.4885, 50.526, 72.9379, 106.633, 171.015", \
            "15.8801, 25.7629, 41.0457, 63.7458, 96.3535, 142.745, 211.609", \
            "8.18995, 21.8533, 43.0493, 74.7954, 122.778, 190.767, 286.588" \
          );
        }
        fall_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.00448, 12.2277, 20.6669, 37.5419, 71.3289, 138.848, 273.945", \
            "8.49577, 12.5231, 20.8768, 37.8006, 71.6965, 139.237, 273.869", \
            "10.5328, 14.1381, 21.9375, 38.3093, 72.0568, 139.602, 273.941", \
            "14.9186, 18.6469, 25.5786, 40.8239, 73.1399, 139.944, 273.958", \
            "21.0588, 26.0237, 34.3632, 48.3686, 78.5377, 143.073, 276.974", \
            "31.1642, 37.7179, 48.2908, 65.3441, 94.1765, 154.602, 283.909", \
            "47.3142, 56.5003, 70.7852, 92.8171, 128.013, 186.717, 308.316", \
            "73.8161, 86.6431, 106.666, 136.671, 183.085, 254.579, 374.404" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.482258;
      rise_capacitance : 0.488466;
      fall_capacitance : 0.47605;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.514579;
      rise_capacitance : 0.514366;
      fall_capacitance : 0.514791;
    }
  }
  cell (NOR2xp33_ASAP7_75t_R) {
    area : 0.05832;
    cell_leakage_power : 20.3926;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 23.9538;
      when : "(!A * !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 24.113;
      when : "(A * !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 25.4659;
      when : "(!A * B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 8.03766;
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
      capacitance : 0.326943;
      rise_capacitance : 0.326384;
      fall_capacitance : 0.327501;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.356496;
      rise_capacitance : 0.356509;
      fall_capacitance : 0.356484;
    }
  }
  cell (HB1xp67_ASAP7_75t_R) {
    area : 0.05832;
    cell_leakage_power : 37.0846;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 37.8805;
      when : "(!A)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 36.2888;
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
        racorr_cell_rise_t0 : -80.49280608;
        racorr_cell_rise_a : 149.865077;
        racorr_cell_rise_mu : -0.3141508081;
        racorr_cell_rise_sigma : 0.01134811223;
        racorr_rise_transition_t0 : 13.23035124;
        racorr_rise_transition_a : 8.273719253;
        racorr_rise_transition_mu : 0.4174640841;
        racorr_rise_transition_sigma : 0.01292292543;
        racorr_cell_fall_t0 : -28.93629037;
        racorr_cell_fall_a : 65.45787865;
        racorr_cell_fall_mu : 0.01808658024;
        racorr_cell_fall_sigma : 0.01132984523;
        racorr_fall_transition_t0 : 16.69090929;
        racorr_fall_transition_a : 4.033386635;
        racorr_fall_transition_mu : 0.469281749;
        racorr_fall_transition_sigma : 0.0131506153;
        cell_rise (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "14.4984, 16.874, 21.1577, 29.2846, 45.2072, 77.3196, 141.114", \
            "15.5889, 17.9985, 22.3415, 30.5813, 46.4944, 78.4107, 142.297", \
            "17.8289, 20.2876, 24.7209, 33.1314, 49.1423, 80.7174, 143.669", \
            "21.8267, 24.4089, 28.9554, 37.4816, 53.4452, 85.0172, 148.115", \
            "26.2921, 29.0338, 33.7189, 42.3445, 58.5685, 90.7071, 154.573", \
            "30.4913, 33.536, 38.4149, 47.0514, 63.7344, 96.5566, 161.584", \
            "31.577, 35.1949, 40.5697, 49.4047, 67.2157, 101.256, 167.94" \
          );
        }
        rise_transition (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.09501, 13.2521, 21.6808, 38.805, 73.5412, 143.337, 283.146", \
            "9.17613, 13.331, 21.7674, 38.8171, 73.5107, 143.347, 283.07", \
            "9.29089, 13.4344, 21.8595, 38.8099, 73.5547, 143.334, 283.044", \
            "9.89534, 13.9166, 22.1837, 38.9807, 73.652, 143.384, 282.996", \
            "11.1675, 15.031, 23.1866, 39.889, 74.4526, 144.012, 283.125", \
            "13.5101, 17.1123, 24.7448, 41.2984, 75.5373, 144.932, 283.631", \
            "17.5115, 20.9265, 27.9987, 43.6973, 77.2269, 146.192, 284.207" \
          );
        }
        cell_fall (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "15.3612, 17.5772, 21.3816, 28.321, 41.6969, 68.7188, 122.666", \
            "16.5517, 18.7995, 22.6667, 29.7072, 43.076, 70.0027, 124.088", \
            "19.0147, 21.3068, 25.2579, 32.4713, 46.0473, 72.8434, 126.331", \
            "23.7769, 26.1517, 30.1943, 37.4977, 50.9743, 77.6621, 130.645", \
            "29.5245, 32.1383, 36.4164, 43.9212, 57.6411, 84.7542, 138.705", \
            "35.5876, 38.5591, 43.1878, 50.9062, 65.1113, 92.8341, 147.701", \
            "39.6707, 43.2047, 48.4548, 56.6663, 71.9698, 100.652, 156.93" \
          );
        }
        fall_transition (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.20007, 11.5046, 18.096, 31.4279, 58.4918, 113.086, 222.551", \
            "8.32356, 11.6123, 18.1968, 31.463, 58.4913, 113.035, 222.495", \
            "8.46727, 11.7312, 18.3016, 31.4879, 58.533, 113.1, 222.542", \
            "9.0464, 12.2185, 18.5872, 31.62, 58.6919, 113.196, 222.531", \
            "10.4548, 13.6157, 19.8839, 32.8566, 59.5563, 113.805, 222.679", \
            "12.8809, 15.9499, 22.0198, 34.7899, 61.0991, 115.037, 223.585", \
            "16.5582, 19.8515, 25.8207, 38.0987, 63.4878, 116.619, 224.432" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.313458;
      rise_capacitance : 0.313664;
      fall_capacitance : 0.313251;
    }
  }
}
