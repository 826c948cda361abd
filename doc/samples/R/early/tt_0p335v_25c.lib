library (racorr_R_early_tt_0p335v_25c) {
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
  voltage_map (VDD, 0.335);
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
  nom_voltage : 0.335;
  operating_conditions (PVT_0P335V_25C) {
    process : 1;
    temperature : 25;
    voltage : 0.335;
  }
  default_operating_conditions : PVT_0P335V_25C;
  lu_table_template (delay_template_11x7_0) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
    index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
  }
  lu_table_template (delay_template_11x7_1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
    index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
  }
  cell (INVx1_ASAP7_75t_R) {
    area : 0.04374;
    cell_leakage_power : 9.83547;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 8.26446;
      when : "(!A)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 11.4065;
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
        racorr_cell_rise_t0 : -5.92837652;
        racorr_cell_rise_a : 20.32788898;
        racorr_cell_rise_mu : 0.25619595;
        racorr_cell_rise_sigma : 0.01054130968;
        racorr_rise_transition_t0 : -123.183289;
        racorr_rise_transition_a : 30.84928166;
        racorr_rise_transition_mu : 0.2580142326;
        racorr_rise_transition_sigma : 0.01055961153;
        racorr_cell_fall_t0 : -5.270807098;
        racorr_cell_fall_a : 17.18790962;
        racorr_cell_fall_mu : 0.2660905609;
        racorr_cell_fall_sigma : 0.01121720352;
        racorr_fall_transition_t0 : -133.0896833;
        racorr_fall_transition_a : 26.13190412;
        racorr_fall_transition_mu : 0.2673077433;
        racorr_fall_transition_sigma : 0.01122740498;
        cell_rise (delay_template_11x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "36.2802, 55.5736, 93.9699, 171.34, 326.755, 636.938, 1257.29", \
            "38.5254, 57.8781, 96.4186, 173.087, 327.67, 638.564, 1258.92", \
            "42.9651, 62.4138, 101.037, 178.094, 331.687, 640.316, 1262.17", \
            "51.8201, 71.3773, 110.148, 187.351, 341.308, 648.798, 1265.59", \
            "69.5828, 89.2506, 128.154, 205.551, 359.863, 667.655, 1282.98", \
            "105.323, 125.056, 164.085, 241.675, 396.374, 704.784, 1320.3", \
            "171.262, 196.742, 235.995, 313.726, 468.7, 777.926, 1394.93", \
            "276.011, 320.905, 378.195, 457.854, 613.008, 922.747, 1541.15", \
            "435.717, 516.708, 617.576, 740.042, 901.574, 1211.55, 1830.82", \
            "663.231, 812.01, 993.856, 1209.32, 1463.19, 1789.01, 2408.64", \
            "950.66, 1224.75, 1557.72, 1945.56, 2391.88, 2909.1, 3563.89" \
          );
        }
        rise_transition (delay_template_11x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "50.3523, 87.1344, 160.705, 307.833, 602.066, 1190.59, 2367.63", \
            "50.3532, 87.1271, 160.692, 307.842, 602.086, 1190.57, 2367.59", \
            "50.3545, 87.1349, 160.706, 307.834, 602.118, 1190.59, 2367.59", \
            "50.3513, 87.1366, 160.701, 307.839, 602.114, 1190.66, 2367.61", \
            "50.6727, 87.1392, 160.711, 307.834, 602.096, 1190.67, 2367.75", \
            "58.2988, 91.0189, 161.261, 307.829, 602.104, 1190.67, 2367.77", \
            "88.1911, 113.61, 174.648, 311.147, 602.142, 1190.68, 2367.67", \
            "153.034, 183.374, 228.852, 344.249, 611.876, 1190.73, 2367.75", \
            "280.035, 325.293, 381.786, 462.748, 685.074, 1213.78, 2367.84", \
            "563.872, 610.957, 680.466, 778.866, 932.699, 1367.34, 2418.19", \
            "1063.01, 1180.43, 1261.45, 1399.18, 1579.09, 1873.84, 2732.89" \
          );
        }
        cell_fall (delay_template_11x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "30.007, 45.5536, 76.4428, 138.918, 264.626, 515.323, 1016.71", \
            "32.3597, 47.9607, 79.0435, 140.732, 265.508, 517.016, 1018.4", \
            "37.0217, 52.7185, 83.872, 146.042, 270.361, 518.679, 1021.79", \
            "46.3173, 62.1255, 93.4212, 155.723, 279.868, 528.542, 1025.03", \
            "64.9512, 80.8737, 112.316, 174.795, 299.283, 547.44, 1043.7", \
            "102.418, 118.415, 149.99, 212.683, 337.571, 586.302, 1082.55", \
            "171.224, 193.24, 225.374, 288.222, 413.398, 663.008, 1160.7", \
            "284.199, 323.777, 373.468, 439.3, 564.677, 814.866, 1314.06", \
            "463.824, 537.096, 626.482, 732.987, 867.158, 1117.61, 1617.77", \
            "735.14, 873.391, 1038.88, 1230.45, 1451.45, 1722.87, 2223.47", \
            "1114.04, 1374.67, 1685.82, 2039.98, 2437.48, 2888.12, 3434.3" \
          );
        }
        fall_transition (delay_template_11x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "39.0532, 67.5921, 124.692, 238.889, 467.293, 924.08, 1837.65", \
            "39.048, 67.5901, 124.699, 238.876, 467.286, 924.077, 1837.65", \
            "39.0562, 67.6031, 124.703, 238.9, 467.215, 924.082, 1837.64", \
            "39.0596, 67.5949, 124.701, 238.893, 467.288, 923.954, 1837.66", \
            "39.475, 67.598, 124.686, 238.902, 467.256, 924.064, 1837.45", \
            "46.7397, 71.5344, 125.487, 238.916, 467.295, 924.094, 1837.63", \
            "74.82, 92.838, 138.399, 242.658, 467.275, 924.014, 1837.48", \
            "133.391, 157.544, 189.422, 274.347, 477.856, 924, 1837.67", \
            "254.329, 287.638, 330.933, 385.983, 547.741, 948.868, 1837.63", \
            "500.833, 546.731, 607.053, 678.537, 781.485, 1095.46, 1891.05", \
            "1005.16, 1080.59, 1156.06, 1254.6, 1379.34, 1573.17, 2191.36" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.512764;
      rise_capacitance : 0.512737;
      fall_capacitance : 0.512791;
    }
  }
  cell (NAND2xp5_ASAP7_75t_R) {
    area : 0.05832;
    cell_leakage_power : 8.79766;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 3.96085;
      when : "(!A * !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 8.15021;
      when : "(A * !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 7.84553;
      when : "(!A * B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 15.234;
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
        racorr_cell_rise_t0 : 3.310794838;
        racorr_cell_rise_a : 17.91137501;
        racorr_cell_rise_mu : 0.2560938756;
        racorr_cell_rise_sigma : 0.01264488153;
        racorr_rise_transition_t0 : -105.3119962;
        racorr_rise_transition_a : 26.2706205;
        racorr_rise_transition_mu : 0.2572317717;
        racorr_rise_transition_sigma : 0.0127924515;
        racorr_cell_fall_t0 : -25.53739124;
        racorr_cell_fall_a : 20.06131098;
        racorr_cell_fall_mu : 0.2684652061;
        racorr_cell_fall_sigma : 0.007941627183;
        racorr_fall_transition_t0 : -149.8424498;
        racorr_fall_transition_a : 28.14438427;
        racorr_fall_transition_mu : 0.270141467;
        racorr_fall_transition_sigma : 0.007992823322;
        cell_rise (delay_template_11x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "34.0948, 47.1774, 73.0986, 125.025, 229.408, 437.312, 852.851", \
            "36.3318, 49.4167, 75.2698, 126.661, 230.182, 438.85, 854.387", \
            "40.7067, 53.8804, 79.92, 131.568, 234.387, 440.326, 857.542", \
            "49.4531, 62.708, 88.8556, 140.692, 243.562, 449.403, 860.446", \
            "66.9958, 80.3335, 106.608, 158.637, 261.957, 467.388, 879.143", \
            "102.224, 115.638, 142.026, 194.224, 297.944, 504.449, 915.391", \
            "165.408, 184.73, 212.899, 265.255, 369.245, 576.325, 989.061", \
            "264.522, 298.33, 345.376, 407.297, 511.507, 719.033, 1132.89", \
            "413.443, 473.891, 556.688, 663.207, 795.806, 1003.75, 1418.38", \
            "621.181, 730.77, 879.452, 1067.46, 1296.42, 1572.16, 1988.04", \
            "874.801, 1072.87, 1342.23, 1680.24, 2084.89, 2561.22, 3124.08" \
          );
        }
        rise_transition (delay_template_11x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "46.0173, 70.9946, 120.869, 220.481, 419.374, 816.992, 1611.92", \
            "46.0215, 70.9982, 120.885, 220.449, 419.415, 817.038, 1611.96", \
            "46.0188, 71.0056, 120.886, 220.46, 419.451, 816.954, 1612.02", \
            "46.0234, 71.0059, 120.881, 220.453, 419.411, 817.094, 1611.85", \
            "46.6406, 71.0974, 120.875, 220.487, 419.455, 816.976, 1612.03", \
            "55.1212, 76.8822, 123.174, 220.494, 419.395, 817.107, 1612.07", \
            "86.4664, 103.142, 142.027, 229.853, 420.409, 817.068, 1612.05", \
            "148.888, 175.301, 206.608, 276.448, 445.024, 820.464, 1612.09", \
            "274.146, 310.967, 362.475, 419.801, 548.211, 876.417, 1621.13", \
            "545.719, 586.807, 649.635, 739.281, 850.301, 1093.35, 1739.47", \
            "1005.59, 1136.02, 1209.4, 1340.76, 1499.71, 1713.49, 2183.96" \
          );
        }
        cell_fall (delay_template_11x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "50.9085, 70.767, 110.195, 189.509, 348.908, 667.303, 1304.05", \
            "53.3683, 73.195, 112.629, 191.419, 350.036, 669.179, 1305.95", \
            "58.1242, 78.0626, 117.73, 196.901, 355.104, 671.467, 1309.99", \
            "67.6275, 87.7047, 127.541, 206.912, 365.042, 681.678, 1313.01", \
            "86.14, 106.417, 146.479, 226.093, 384.541, 700.274, 1333.62", \
            "120.84, 141.532, 182.046, 262.124, 421.316, 738.608, 1370.76", \
            "186.052, 208.943, 250.619, 331.576, 491.606, 809.856, 1444.36", \
            "294.306, 328.992, 381.955, 467.052, 629.56, 949.51, 1585.86", \
            "465.024, 522.45, 605.74, 724.842, 900.518, 1224.99, 1865.02", \
            "717.119, 821.122, 964.255, 1154.94, 1406.67, 1763.62, 2415.44", \
            "1042.32, 1239.52, 1503.25, 1834.59, 2242.66, 2769.91, 3496.64" \
          );
        }
        fall_transition (delay_template_11x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "61.8465, 96.8874, 166.967, 307.083, 587.369, 1147.92, 2268.99", \
            "61.8507, 96.8875, 166.953, 307.107, 587.375, 1147.91, 2268.98", \
            "61.8513, 96.8855, 166.955, 307.105, 587.328, 1147.92, 2268.95", \
            "61.8504, 96.8913, 166.97, 307.108, 587.379, 1147.84, 2269", \
            "61.8588, 96.8935, 166.967, 307.103, 587.335, 1147.92, 2268.91", \
            "62.6602, 97.0724, 166.987, 307.125, 587.344, 1147.92, 2268.81", \
            "73.5796, 105.284, 171.113, 307.612, 587.406, 1147.94, 2269.03", \
            "113.113, 141.906, 199.934, 324.758, 591.37, 1148.08, 2269.03", \
            "205.18, 242.751, 298.372, 400.686, 637.111, 1160.75, 2269.11", \
            "393.024, 455.014, 529.609, 628.006, 812.786, 1267.76, 2301.45", \
            "781.72, 887.585, 1009.14, 1135.31, 1306.51, 1644.89, 2528.43" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        racorr_cell_rise_t0 : 4.318707142;
        racorr_cell_rise_a : 18.1403121;
        racorr_cell_rise_mu : 0.2543201273;
        racorr_cell_rise_sigma : 0.0128843811;
        racorr_rise_transition_t0 : -101.9564625;
        racorr_rise_transition_a : 25.85758916;
        racorr_rise_transition_mu : 0.2561687137;
        racorr_rise_transition_sigma : 0.01293249779;
        racorr_cell_fall_t0 : -32.69210754;
        racorr_cell_fall_a : 20.44017112;
        racorr_cell_fall_mu : 0.268500825;
        racorr_cell_fall_sigma : 0.007987596618;
        racorr_fall_transition_t0 : -149.9605167;
        racorr_fall_transition_a : 28.15784252;
        racorr_fall_transition_mu : 0.2701291643;
        racorr_fall_transition_sigma : 0.007992826898;
        cell_rise (delay_template_11x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "34.0664, 47.0519, 72.8218, 124.548, 228.703, 436.396, 851.745", \
            "36.3322, 49.3409, 75.0757, 126.32, 229.636, 438.071, 853.422", \
            "40.6795, 53.818, 79.7509, 131.276, 233.962, 439.714, 856.694", \
            "49.3051, 62.5875, 88.6668, 140.381, 243.139, 448.869, 859.746", \
            "66.6438, 80.0644, 106.333, 158.273, 261.47, 466.808, 878.486", \
            "101.695, 115.163, 141.585, 193.752, 297.377, 503.775, 914.648", \
            "163.373, 183.626, 212.26, 264.61, 368.563, 575.562, 988.208", \
            "259.082, 294.925, 343.584, 406.466, 510.646, 718.152, 1131.95", \
            "400.828, 465.611, 551.88, 660.75, 794.724, 1002.68, 1417.32", \
            "593.947, 712.457, 868.437, 1061.44, 1293.41, 1570.81, 1986.79", \
            "819.944, 1035.01, 1318.75, 1666.95, 2077.92, 2557.76, 3122.46" \
          );
        }
        rise_transition (delay_template_11x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "43.361, 68.1992, 117.86, 217.16, 415.805, 813.084, 1607.65", \
            "43.3685, 68.2013, 117.839, 217.182, 415.766, 813.113, 1607.68", \
            "43.3612, 68.1992, 117.839, 217.167, 415.828, 813.034, 1607.72", \
            "43.369, 68.1941, 117.853, 217.186, 415.832, 813.116, 1607.58", \
            "43.6663, 68.2095, 117.867, 217.181, 415.841, 813.07, 1607.66", \
            "51.8807, 73.3674, 119.635, 217.198, 415.802, 813.128, 1607.75", \
            "83.6109, 99.4859, 137.911, 225.761, 416.568, 813.144, 1607.68", \
            "143.423, 171.201, 202.438, 271.744, 440.468, 816.131, 1607.79", \
            "262.619, 303.29, 357.808, 415.119, 542.889, 871.303, 1616.55", \
            "509.875, 562.884, 639.969, 733.354, 845.266, 1087.54, 1733.84", \
            "1025.74, 1093.2, 1194.99, 1329.67, 1493.88, 1708.05, 2177.78" \
          );
        }
        cell_fall (delay_template_11x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "52.207, 72.1523, 111.884, 191.407, 350.79, 669.219, 1306.05", \
            "53.9738, 73.9213, 113.547, 192.599, 351.453, 670.48, 1307.31", \
            "57.9484, 78.0421, 117.832, 197.048, 355.089, 672.014, 1310.34", \
            "66.0433, 86.3475, 126.349, 205.786, 364.027, 680.243, 1313.4", \
            "82.4052, 102.97, 143.261, 223.016, 381.722, 698.027, 1330.61", \
            "115.358, 136.246, 176.947, 257.127, 416.364, 733.668, 1366.32", \
            "178.643, 202.855, 244.19, 324.994, 484.9, 803.066, 1437.52", \
            "279.776, 319.435, 375.753, 459.85, 621.079, 940.429, 1576.47", \
            "433.584, 501.476, 594.703, 719.225, 891.8, 1213.29, 1851.52", \
            "653.269, 774.056, 935.372, 1142.27, 1404.03, 1754.23, 2397.69", \
            "932.031, 1149.45, 1437.27, 1795.62, 2231.85, 2773.27, 3482.2" \
          );
        }
        fall_transition (delay_template_11x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "61.8462, 96.8925, 166.964, 307.1, 587.372, 1147.92, 2269", \
            "61.8451, 96.8891, 166.965, 307.103, 587.358, 1147.91, 2268.99", \
            "61.8507, 96.8895, 166.956, 307.105, 587.324, 1147.91, 2268.95", \
            "61.8514, 96.895, 166.965, 307.089, 587.365, 1147.87, 2269", \
            "61.8588, 96.8934, 166.956, 307.093, 587.384, 1147.9, 2268.95", \
            "64.9601, 98.0668, 166.872, 307.019, 587.396, 1147.93, 2268.86", \
            "85.5975, 113.78, 175.86, 308.808, 587.411, 1147.89, 2268.98", \
            "140.539, 167.369, 218.961, 335.595, 595.091, 1147.76, 2268.84", \
            "256.021, 293.266, 347.094, 436.998, 659.472, 1169.07, 2268.91", \
            "505.739, 553.809, 617.962, 709.92, 877.648, 1308.34, 2317.88", \
            "1014.7, 1078.75, 1161.02, 1275.61, 1445.95, 1762.92, 2609.16" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.392464;
      rise_capacitance : 0.402304;
      fall_capacitance : 0.382624;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.429127;
      rise_capacitance : 0.429167;
      fall_capacitance : 0.429087;
    }
  }
  cell (NOR2xp33_ASAP7_75t_R) {
    area : 0.05832;
    cell_leakage_power : 5.9746;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 5.61755;
      when : "(!A * !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 7.40755;
      when : "(A * !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 7.71223;
      when : "(!A * B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 3.16106;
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
      capacitance : 0.270819;
      rise_capacitance : 0.270325;
      fall_capacitance : 0.271313;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.305221;
      rise_capacitance : 0.305122;
      fall_capacitance : 0.305319;
    }
  }
  cell (HB1xp67_ASAP7_75t_R) {
    area : 0.05832;
    cell_leakage_power : 9.82595;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 10.3591;
      when : "(!A)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 9.29276;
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
        racorr_cell_rise_t0 : 30.49061619;
        racorr_cell_rise_a : 18.39988317;
        racorr_cell_rise_mu : 0.2793455508;
        racorr_cell_rise_sigma : 0.01199506559;
        racorr_rise_transition_t0 : -95.65338666;
        racorr_rise_transition_a : 24.52796923;
        racorr_rise_transition_mu : 0.2618967651;
        racorr_rise_transition_sigma : 0.01173608468;
        racorr_cell_fall_t0 : -51.96101344;
        racorr_cell_fall_a : 29.05197511;
        racorr_cell_fall_mu : 0.2667573343;
        racorr_cell_fall_sigma : 0.01117461024;
        racorr_fall_transition_t0 : -96.70197849;
        racorr_fall_transition_a : 21.62570258;
        racorr_fall_transition_mu : 0.2693341226;
        racorr_fall_transition_sigma : 0.01251633308;
        cell_rise (delay_template_11x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "95.8428, 113.411, 147.175, 204.439, 317.137, 535.797, 963.612", \
            "98.2244, 115.807, 149.352, 206.177, 317.564, 537.413, 965.215", \
            "102.79, 120.496, 154.089, 211.454, 323.052, 540.512, 968.439", \
            "111.593, 129.466, 163.298, 220.959, 332.618, 549.047, 976.233", \
            "129.039, 147.102, 181.276, 239.527, 351.794, 569.115, 993.627", \
            "164.337, 182.706, 217.382, 276.497, 389.819, 608.038, 1033.32", \
            "232.457, 251.876, 287.934, 349.854, 465.663, 685.926, 1113.5", \
            "347.132, 369.146, 408.98, 479.746, 606.954, 835.456, 1266.85", \
            "525.856, 551.391, 596.104, 682.339, 832.106, 1087.87, 1550.89", \
            "788.986, 818.969, 868.726, 963.514, 1129.53, 1429.07, 1944.92", \
            "1136.13, 1175.39, 1234.49, 1334.21, 1510.39, 1856.77, 2463.45" \
          );
        }
        rise_transition (delay_template_11x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "55.0673, 80.5199, 130.839, 229.41, 427.262, 823.982, 1618.26", \
            "55.0554, 80.5106, 130.791, 229.443, 427.307, 823.981, 1618.25", \
            "55.0513, 80.5218, 130.794, 229.431, 427.301, 823.979, 1618.2", \
            "55.0712, 80.5158, 130.794, 229.422, 427.27, 823.908, 1618.26", \
            "55.103, 80.5526, 130.804, 229.425, 427.316, 823.976, 1618.06", \
            "55.1923, 80.6012, 130.86, 229.444, 427.316, 823.967, 1618.17", \
            "55.3291, 80.7411, 130.944, 229.433, 427.274, 823.984, 1618.28", \
            "58.9144, 82.2621, 131.453, 229.682, 427.348, 823.921, 1618.3", \
            "78.2091, 98.0981, 140.737, 233.954, 428.585, 824.16, 1618.31", \
            "127.429, 143.906, 179.466, 261.08, 443.347, 829.75, 1619.95", \
            "225.412, 253.291, 280.838, 344.473, 502.096, 863.293, 1633.53" \
          );
        }
        cell_fall (delay_template_11x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "108.498, 123.122, 150.561, 199.957, 294.936, 469.823, 808.763", \
            "110.785, 125.402, 152.66, 201.648, 295.413, 471.374, 810.317", \
            "115.185, 129.911, 157.214, 206.647, 300.533, 474.187, 813.448", \
            "123.713, 138.604, 166.108, 215.79, 309.759, 482.51, 820.302", \
            "140.547, 155.672, 183.516, 233.689, 328.198, 501.315, 835.408", \
            "174.471, 189.949, 218.306, 269.187, 364.563, 538.95, 875.259", \
            "241.714, 258.236, 287.793, 340.405, 437.48, 613.348, 951.941", \
            "356.62, 376.666, 410.847, 471.207, 576.241, 757.815, 1101.08", \
            "527.403, 552.566, 593.874, 672.92, 803.235, 1007.34, 1374.81", \
            "764.527, 794.776, 842.544, 932.015, 1079.98, 1333.14, 1754.38", \
            "1050.88, 1089.41, 1146.51, 1242.3, 1402.25, 1717, 2246.62" \
          );
        }
        fall_transition (delay_template_11x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "53.6732, 74.1296, 112.857, 187.005, 335.582, 634.236, 1234.31", \
            "53.6679, 74.1008, 112.844, 186.924, 335.471, 634.235, 1234.33", \
            "53.67, 74.0978, 112.836, 186.954, 335.543, 634.199, 1234.35", \
            "53.6741, 74.084, 112.813, 186.952, 335.57, 634.352, 1234.24", \
            "53.7081, 74.119, 112.819, 186.976, 335.608, 634.339, 1234.15", \
            "53.8011, 74.2096, 112.882, 186.982, 335.654, 634.406, 1234.31", \
            "53.9963, 74.416, 113.049, 187.061, 335.629, 634.445, 1234.14", \
            "57.2598, 76.1803, 113.837, 187.409, 335.692, 634.339, 1234.06", \
            "78.2843, 93.9134, 126.007, 194.547, 338.928, 635.237, 1234.39", \
            "128.426, 141.299, 168.71, 228.728, 361.988, 647.363, 1238.95", \
            "223.216, 248.958, 269.502, 315.75, 430.002, 693.947, 1264.19" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.278121;
      rise_capacitance : 0.27808;
      fall_capacitance : 0.278161;
    }
  }
}
