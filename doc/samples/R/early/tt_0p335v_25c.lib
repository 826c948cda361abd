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
            "38.5254, 57.878, 96.4186, 173.087, 327.67, 638.564, 1258.92", \
            "42.9651, 62.4138, 101.037, 178.094, 331.687, 640.316, 1262.17", \
            "51.8202, 71.3773, 110.148, 187.351, 341.308, 648.798, 1265.59", \
            "69.5828, 89.2506, 128.154, 205.551, 359.863, 667.655, 1282.98", \
            "105.323, 125.056, 164.085, 241.675, 396.374, 704.784, 1320.3", \
            "171.262, 196.742, 235.995, 313.726, 468.7, 777.926, 1394.93", \
            "276.011, 320.905, 378.195, 457.854, 613.008, 922.747, 1541.15", \
            "435.717, 516.708, 617.576, 740.042, 901.574, 1211.55, 1830.82", \
            "663.246, 812.015, 993.857, 1209.32, 1463.19, 1789.01, 2408.64", \
            "950.66, 1224.77, 1557.72, 1945.56, 2391.88, 2909.1, 3563.89" \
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
            "58.3118, 91.0206, 161.261, 307.829, 602.104, 1190.67, 2367.77", \
            "88.1911, 113.628, 174.648, 311.147, 602.142, 1190.68, 2367.67", \
            "153.566, 184.499, 228.874, 344.247, 611.876, 1190.73, 2367.75", \
            "280.035, 325.775, 381.786, 462.775, 685.074, 1213.78, 2367.84", \
            "542.841, 600.528, 684.647, 780.139, 932.706, 1367.34, 2418.19", \
            "1063.01, 1158.41, 1261.45, 1401.64, 1579.09, 1873.84, 2732.89" \
          );
        }
        cell_fall (delay_template_11x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "30.007, 45.5536, 76.4428, 138.918, 264.626, 515.323, 1016.71", \
            "32.3597, 47.9606, 79.0435, 140.732, 265.508, 517.016, 1018.4", \
            "37.0217, 52.7185, 83.872, 146.042, 270.361, 518.679, 1021.79", \
            "46.3173, 62.1255, 93.4212, 155.723, 279.868, 528.542, 1025.03", \
            "64.9512, 80.8737, 112.316, 174.795, 299.283, 547.44, 1043.7", \
            "102.418, 118.415, 149.99, 212.683, 337.571, 586.302, 1082.55", \
            "171.224, 193.24, 225.374, 288.222, 413.398, 663.008, 1160.7", \
            "284.199, 323.777, 373.467, 439.3, 564.677, 814.866, 1314.06", \
            "463.824, 537.096, 626.482, 732.987, 867.158, 1117.61, 1617.77", \
            "735.152, 873.395, 1038.88, 1230.45, 1451.45, 1722.87, 2223.47", \
            "1114.04, 1374.68, 1685.82, 2039.98, 2437.48, 2888.12, 3434.3" \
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
            "39.475, 67.5981, 124.686, 238.902, 467.256, 924.064, 1837.45", \
            "46.7475, 71.5358, 125.487, 238.916, 467.295, 924.094, 1837.63", \
            "74.82, 92.8483, 138.399, 242.658, 467.275, 924.014, 1837.48", \
            "129.614, 158.517, 189.435, 274.348, 477.856, 924, 1837.67", \
            "254.329, 289.71, 330.933, 385.999, 547.741, 948.868, 1837.63", \
            "500.839, 545.967, 605.991, 679.611, 781.489, 1095.46, 1891.05", \
            "1005.16, 1080.67, 1156.06, 1255.68, 1379.34, 1573.17, 2191.36" \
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
            "34.0948, 47.1776, 73.0986, 125.025, 229.408, 437.312, 852.851", \
            "36.3317, 49.4169, 75.2698, 126.661, 230.182, 438.85, 854.387", \
            "40.7067, 53.8806, 79.92, 131.569, 234.387, 440.326, 857.542", \
            "49.453, 62.7081, 88.8556, 140.692, 243.562, 449.403, 860.446", \
            "66.9958, 80.3337, 106.608, 158.637, 261.957, 467.388, 879.143", \
            "102.224, 115.639, 142.026, 194.224, 297.944, 504.45, 915.391", \
            "165.408, 184.73, 212.899, 265.255, 369.245, 576.325, 989.061", \
            "264.523, 298.33, 345.376, 407.297, 511.507, 719.033, 1132.89", \
            "413.443, 473.891, 556.688, 663.207, 795.806, 1003.75, 1418.38", \
            "621.2, 730.779, 879.454, 1067.47, 1296.42, 1572.16, 1988.04", \
            "874.801, 1072.88, 1342.23, 1680.24, 2084.89, 2561.22, 3124.08" \
          );
        }
        rise_transition (delay_template_11x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "46.0173, 70.9948, 120.869, 220.481, 419.374, 816.992, 1611.92", \
            "46.0215, 70.9984, 120.885, 220.449, 419.415, 817.038, 1611.96", \
            "46.0188, 71.0058, 120.886, 220.46, 419.451, 816.954, 1612.02", \
            "46.0234, 71.006, 120.881, 220.453, 419.411, 817.094, 1611.85", \
            "46.6406, 71.0975, 120.875, 220.487, 419.455, 816.976, 1612.03", \
            "55.1313, 76.8851, 123.174, 220.494, 419.395, 817.107, 1612.07", \
            "86.4664, 103.153, 142.027, 229.854, 420.409, 817.068, 1612.05", \
            "145.772, 176.422, 206.67, 276.457, 445.024, 820.464, 1612.09", \
            "274.146, 314.807, 362.475, 419.873, 548.211, 876.417, 1621.13", \
            "524.542, 575.046, 653.635, 740.29, 850.329, 1093.35, 1739.47", \
            "1005.59, 1135.79, 1209.4, 1339.8, 1499.71, 1713.51, 2183.96" \
          );
        }
        cell_fall (delay_template_11x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "50.9085, 70.7624, 110.195, 189.497, 348.908, 667.299, 1304.05", \
            "53.367, 73.1879, 112.628, 191.405, 350.035, 669.175, 1305.95", \
            "58.1242, 78.0568, 117.73, 196.89, 355.104, 671.463, 1309.99", \
            "67.6217, 87.6944, 127.538, 206.896, 365.041, 681.675, 1313.01", \
            "86.14, 106.416, 146.479, 226.087, 384.541, 700.271, 1333.62", \
            "120.89, 141.567, 182.068, 262.126, 421.325, 738.605, 1370.76", \
            "186.052, 208.948, 250.619, 331.636, 491.606, 809.882, 1444.36", \
            "293.965, 328.789, 382.46, 467.514, 629.776, 949.625, 1585.92", \
            "465.024, 522.128, 605.74, 725.324, 900.518, 1225.41, 1865.02", \
            "717.043, 820.567, 963.428, 1152.95, 1407.98, 1765.85, 2416.41", \
            "1042.32, 1239.49, 1503.25, 1833.75, 2242.66, 2771.73, 3496.64" \
          );
        }
        fall_transition (delay_template_11x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "61.8465, 96.8883, 166.967, 307.085, 587.369, 1147.92, 2268.99", \
            "61.8508, 96.8884, 166.953, 307.109, 587.375, 1147.91, 2268.97", \
            "61.8513, 96.8864, 166.955, 307.108, 587.328, 1147.92, 2268.95", \
            "61.8504, 96.8927, 166.97, 307.11, 587.379, 1147.85, 2269", \
            "61.8588, 96.8947, 166.967, 307.106, 587.335, 1147.92, 2268.91", \
            "62.6617, 97.0547, 166.983, 307.124, 587.344, 1147.92, 2268.8", \
            "73.5796, 105.321, 171.113, 307.611, 587.406, 1147.95, 2269.03", \
            "113.333, 142.423, 200.082, 324.605, 591.293, 1147.96, 2269.03", \
            "205.18, 242.293, 298.372, 400.923, 637.111, 1160.68, 2269.11", \
            "395.629, 456.011, 528.747, 628.778, 813.415, 1266.51, 2301.28", \
            "781.72, 889.831, 1009.14, 1134.68, 1306.51, 1645.8, 2528.43" \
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
            "34.0664, 47.0518, 72.8218, 124.548, 228.703, 436.396, 851.745", \
            "36.3321, 49.3408, 75.0757, 126.32, 229.636, 438.071, 853.422", \
            "40.6795, 53.8179, 79.7509, 131.276, 233.962, 439.714, 856.694", \
            "49.3051, 62.5873, 88.6667, 140.381, 243.139, 448.869, 859.746", \
            "66.6438, 80.0644, 106.333, 158.273, 261.47, 466.808, 878.486", \
            "101.695, 115.163, 141.585, 193.752, 297.377, 503.775, 914.648", \
            "163.373, 183.626, 212.26, 264.609, 368.563, 575.562, 988.208", \
            "259.082, 294.925, 343.584, 406.466, 510.646, 718.152, 1131.95", \
            "400.828, 465.611, 551.88, 660.75, 794.724, 1002.68, 1417.32", \
            "593.975, 712.47, 868.44, 1061.44, 1293.41, 1570.81, 1986.79", \
            "819.944, 1035.03, 1318.75, 1666.96, 2077.92, 2557.76, 3122.46" \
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
            "51.9025, 73.3718, 119.635, 217.198, 415.802, 813.128, 1607.75", \
            "83.6109, 99.5077, 137.911, 225.762, 416.568, 813.144, 1607.68", \
            "143.846, 172.634, 202.556, 271.749, 440.468, 816.131, 1607.79", \
            "262.619, 308.682, 357.808, 415.298, 542.889, 871.303, 1616.55", \
            "505.928, 558.868, 646.798, 691.827, 845.343, 1087.53, 1733.84", \
            "1025.74, 1086.95, 1194.99, 1335.04, 1493.88, 1708.11, 2177.78" \
          );
        }
        cell_fall (delay_template_11x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "52.207, 72.1515, 111.884, 191.407, 350.79, 669.22, 1306.05", \
            "53.9724, 73.9202, 113.547, 192.6, 351.453, 670.48, 1307.31", \
            "57.9484, 78.042, 117.832, 197.048, 355.089, 672.012, 1310.34", \
            "66.0469, 86.3495, 126.35, 205.785, 364.027, 680.242, 1313.39", \
            "82.4052, 102.972, 143.261, 223.017, 381.722, 698.025, 1330.61", \
            "115.405, 136.28, 176.965, 257.133, 416.367, 733.661, 1366.31", \
            "178.643, 202.867, 244.19, 325.022, 484.9, 803.071, 1437.52", \
            "279.543, 319.236, 376.018, 460.06, 621.165, 940.438, 1576.48", \
            "433.584, 501.316, 594.703, 719.512, 891.8, 1213.46, 1851.52", \
            "653.254, 773.784, 935.008, 1141.35, 1404.72, 1755.19, 2398.05", \
            "932.031, 1149.46, 1437.27, 1795.22, 2231.85, 2774.31, 3482.2" \
          );
        }
        fall_transition (delay_template_11x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "61.8462, 96.8935, 166.964, 307.103, 587.372, 1147.92, 2269", \
            "61.845, 96.8901, 166.965, 307.106, 587.358, 1147.92, 2268.99", \
            "61.8507, 96.8904, 166.956, 307.108, 587.324, 1147.92, 2268.95", \
            "61.8514, 96.8962, 166.965, 307.092, 587.366, 1147.88, 2269", \
            "61.8588, 96.8945, 166.956, 307.096, 587.384, 1147.9, 2268.95", \
            "65.1076, 98.1293, 166.88, 307.029, 587.396, 1147.93, 2268.86", \
            "85.5975, 113.922, 175.86, 308.834, 587.411, 1147.9, 2268.98", \
            "140.37, 169.38, 219.731, 335.986, 595.254, 1147.84, 2268.84", \
            "256.021, 291.46, 347.094, 438.391, 659.472, 1169.38, 2268.91", \
            "497.231, 547.938, 613.776, 710.969, 880.802, 1308.94, 2318.52", \
            "1014.7, 1076.3, 1161.02, 1273.5, 1445.95, 1769.14, 2609.16" \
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
