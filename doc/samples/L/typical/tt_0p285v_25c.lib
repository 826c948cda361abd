library (racorr_L_typical_tt_0p285v_25c) {
  comment : "typical view written by racorr char from its own ngspice runs";
  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  current_unit : "1mA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ps";
  voltage_unit : "1V";
  voltage_map (VDD, 0.285);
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
  nom_voltage : 0.285;
  operating_conditions (PVT_0P285V_25C) {
    process : 1;
    temperature : 25;
    voltage : 0.285;
  }
  default_operating_conditions : PVT_0P285V_25C;
  lu_table_template (delay_template_11x7_0) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
    index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
  }
  cell (NOR3xp33_ASAP7_75t_L) {
    area : 0.0729;
    cell_leakage_power : 72.0127;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 161.145;
      when : "(!A * !B * !C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 92.1801;
      when : "(A * !B * !C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 89.5071;
      when : "(!A * B * !C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 40.0959;
      when : "(A * B * !C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 88.0004;
      when : "(!A * !B * C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 39.9339;
      when : "(A * !B * C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 39.6099;
      when : "(!A * B * C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 25.629;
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
        cell_rise (delay_template_11x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "107.89, 146.802, 224.256, 378.861, 687.895, 1305.85, 2541.7", \
            "107.904, 146.976, 224.559, 379.253, 688.332, 1306.53, 2542.17", \
            "109.396, 148.716, 226.511, 381.359, 690.526, 1308.55, 2544.44", \
            "115.291, 154.936, 233.047, 388.129, 697.441, 1315.56, 2551.49", \
            "127.795, 167.748, 246.282, 401.758, 711.35, 1329.63, 2565.65", \
            "154.23, 194.216, 273.053, 428.99, 739.003, 1357.57, 2593.76", \
            "209.695, 249.246, 327.87, 483.99, 794.43, 1413.4, 2649.87", \
            "306.715, 358.572, 440.238, 595.7, 906.078, 1525.35, 2762.16", \
            "446.484, 527.828, 648.436, 822.845, 1131.68, 1750.38, 2987.21", \
            "633.193, 764.991, 956.929, 1222.59, 1588.26, 2203.82, 3439.03", \
            "859.501, 1070.71, 1380.92, 1805.72, 2367.32, 3118.09, 4348.17" \
          );
        }
        rise_transition (delay_template_11x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "143.86, 213.809, 353.951, 634.05, 1194.31, 2314.87, 4556.05", \
            "143.888, 213.769, 353.952, 634.049, 1194.3, 2314.88, 4556.06", \
            "143.99, 213.901, 353.862, 634.011, 1194.28, 2314.88, 4556.06", \
            "143.92, 213.938, 353.918, 634.046, 1194.31, 2314.88, 4556.05", \
            "143.996, 213.944, 353.857, 634.029, 1194.31, 2314.88, 4556.05", \
            "145.441, 213.719, 353.929, 634.009, 1194.29, 2314.88, 4556.06", \
            "166.67, 228.091, 358.992, 634.037, 1194.31, 2314.87, 4556.06", \
            "240.888, 288.875, 401.717, 654.073, 1195.71, 2314.87, 4556.06", \
            "395.708, 451.689, 545.622, 755.949, 1247.63, 2320.83, 4556.06", \
            "673.816, 754.534, 875.978, 1066.6, 1469.04, 2436.83, 4571.82", \
            "1135.58, 1274.46, 1465.7, 1725.89, 2111.97, 2897.99, 4816.48" \
          );
        }
        cell_fall (delay_template_11x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "39.3104, 53.2878, 80.7377, 135.555, 245.094, 464.162, 902.262", \
            "40.4658, 54.7201, 82.2357, 137.067, 246.642, 465.712, 903.818", \
            "44.5033, 58.4615, 86.0744, 140.989, 250.591, 469.678, 907.788", \
            "54.6123, 68.7138, 96.4822, 151.48, 261.145, 480.268, 918.401", \
            "72.6323, 86.9479, 114.885, 170.087, 279.862, 499.047, 937.211", \
            "108.907, 123.3, 151.468, 206.877, 316.841, 536.146, 974.377", \
            "178.148, 196.307, 224.718, 280.345, 390.549, 610.039, 1048.38", \
            "290.395, 323.106, 367.836, 427.669, 538.017, 757.72, 1196.24", \
            "464.031, 523.942, 605.172, 707.51, 833.592, 1053.32, 1491.98", \
            "721.34, 829.692, 977.778, 1163.46, 1384.61, 1645.48, 2083.92", \
            "1089.35, 1276.59, 1539.84, 1876.06, 2276.5, 2737.46, 3269.26" \
          );
        }
        fall_transition (delay_template_11x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "50.2948, 75.4463, 125.41, 225.734, 426.517, 828.197, 1631.72", \
            "50.5416, 75.2349, 125.492, 225.749, 426.512, 828.233, 1631.79", \
            "50.7367, 75.5007, 125.295, 225.577, 426.499, 828.264, 1631.82", \
            "50.6892, 75.2074, 125.447, 225.686, 426.438, 828.265, 1631.82", \
            "50.715, 75.5508, 125.185, 225.664, 426.527, 828.25, 1631.82", \
            "56.64, 78.2575, 125.961, 225.674, 426.463, 828.266, 1631.82", \
            "84.5151, 100.585, 139.419, 230.257, 426.536, 828.237, 1631.82", \
            "160.159, 173.447, 197.806, 268.164, 441.88, 828.604, 1631.82", \
            "307.567, 328.901, 358.095, 401.074, 529.868, 867.523, 1633.45", \
            "575.955, 619.286, 671.051, 731.808, 812.8, 1055.96, 1719.92", \
            "1026.82, 1124.12, 1238.14, 1357.05, 1482.52, 1639.77, 2109.8" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_11x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "108.878, 147.984, 225.782, 380.807, 690.205, 1308.38, 2544.28", \
            "109.714, 148.866, 226.703, 381.756, 691.166, 1309.64, 2545.25", \
            "112.69, 151.932, 229.847, 384.941, 694.386, 1312.58, 2548.5", \
            "120.515, 159.872, 237.899, 393.087, 702.572, 1320.81, 2556.75", \
            "135.62, 175.105, 253.294, 408.64, 718.249, 1336.54, 2572.52", \
            "164.578, 204.098, 282.44, 438.011, 747.833, 1366.27, 2602.33", \
            "221, 260.424, 338.737, 494.423, 804.458, 1423.1, 2659.29", \
            "321.968, 370.091, 450.82, 606.54, 916.727, 1535.6, 2772.02", \
            "473.58, 547.004, 659.099, 830.491, 1140.98, 1760.14, 2996.88", \
            "676.094, 799.53, 978.958, 1229.51, 1588.75, 2208.98, 3446.25", \
            "917.722, 1124.26, 1424.48, 1830.51, 2365.74, 3103.83, 4344.71" \
          );
        }
        rise_transition (delay_template_11x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "143.914, 213.8, 353.938, 634.038, 1194.29, 2314.86, 4556.05", \
            "143.959, 213.88, 353.915, 634.016, 1194.27, 2314.83, 4556.02", \
            "143.941, 213.941, 353.943, 634.039, 1194.31, 2314.88, 4556.05", \
            "143.934, 213.836, 353.929, 634.024, 1194.28, 2314.87, 4556.05", \
            "143.949, 213.847, 353.924, 634.016, 1194.28, 2314.88, 4556.06", \
            "144.052, 213.796, 353.94, 634.027, 1194.28, 2314.88, 4556.06", \
            "156.184, 221.663, 356.51, 634.052, 1194.31, 2314.87, 4556.06", \
            "206.857, 263.349, 385.828, 647.273, 1195, 2314.87, 4556.06", \
            "334.758, 394.129, 498.155, 725.924, 1233.93, 2319.05, 4556.05", \
            "596.257, 671.151, 789.869, 988.841, 1416.79, 2411.49, 4568.14", \
            "1077.47, 1193.23, 1358.83, 1597.45, 1983.06, 2805.53, 4769.21" \
          );
        }
        cell_fall (delay_template_11x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "41.1919, 55.1069, 82.7449, 137.739, 247.476, 466.694, 904.92", \
            "42.5347, 56.4603, 84.1226, 139.129, 248.87, 468.09, 906.321", \
            "46.19, 60.196, 87.8671, 142.921, 252.675, 471.901, 910.133", \
            "56.4458, 70.5071, 98.2821, 153.387, 263.088, 482.424, 920.666", \
            "74.7188, 88.9355, 116.817, 172.022, 281.882, 501.171, 939.436", \
            "111.274, 125.549, 153.587, 208.946, 318.923, 538.285, 976.591", \
            "182.162, 198.999, 227.16, 282.641, 392.768, 612.247, 1050.63", \
            "299.261, 329.183, 371.538, 430.28, 540.485, 760.084, 1198.56", \
            "482.45, 536.9, 613.254, 712.075, 836.375, 1055.93, 1494.46", \
            "757.248, 855.685, 994.471, 1173.13, 1389.78, 1648.41, 2086.65", \
            "1153.78, 1324.93, 1572.14, 1895.45, 2287.2, 2743.04, 3272.31" \
          );
        }
        fall_transition (delay_template_11x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "54.9152, 79.5451, 130.249, 230.83, 431.993, 834.306, 1638.39", \
            "55.0736, 79.8769, 130.167, 230.754, 432.032, 834.309, 1638.47", \
            "54.7095, 79.9993, 130.173, 230.856, 432.071, 834.273, 1638.46", \
            "55.0033, 80.051, 129.953, 230.788, 432.073, 834.284, 1638.48", \
            "54.564, 79.8989, 130.248, 230.868, 432.046, 834.298, 1638.47", \
            "61.0329, 83.2867, 130.681, 230.817, 432.076, 834.271, 1638.47", \
            "87.1162, 104.621, 144.861, 235.725, 432.04, 834.307, 1638.47", \
            "161.876, 176.233, 201.963, 273.853, 448.047, 834.733, 1638.46", \
            "308.178, 330.579, 360.805, 405.321, 536.014, 874.199, 1640.27", \
            "576.189, 619.84, 672.837, 734.973, 817.502, 1062.62, 1727.25", \
            "1031.48, 1126.25, 1239.38, 1359.31, 1486.17, 1644.81, 2117.14" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_11x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "107.824, 147.175, 225.297, 380.72, 690.562, 1309.16, 2545.38", \
            "109.211, 148.592, 226.739, 382.168, 691.995, 1311.2, 2546.82", \
            "112.913, 152.382, 230.617, 386.086, 695.977, 1314.62, 2550.86", \
            "122.351, 161.926, 240.248, 395.826, 705.722, 1324.43, 2560.68", \
            "138.995, 178.688, 257.211, 412.976, 723.065, 1341.83, 2578.14", \
            "169.209, 208.966, 287.672, 443.731, 754.122, 1373.12, 2609.56", \
            "225.472, 265.101, 343.779, 500, 810.681, 1429.97, 2666.6", \
            "326.202, 372.065, 452.252, 608.355, 919.11, 1538.6, 2775.44", \
            "482.376, 548.231, 653.444, 822.705, 1133.45, 1753.02, 2990.06", \
            "697.838, 807.781, 970.405, 1205.54, 1560.01, 2180.69, 3418.01", \
            "948.491, 1141.38, 1419.93, 1796.22, 2301.83, 3030.91, 4273.31" \
          );
        }
        rise_transition (delay_template_11x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "143.838, 213.781, 353.921, 634.039, 1194.29, 2314.84, 4556.02", \
            "143.921, 213.874, 353.907, 634.013, 1194.28, 2314.87, 4556.01", \
            "143.932, 213.931, 353.941, 634.05, 1194.31, 2314.86, 4556.01", \
            "143.991, 213.93, 353.859, 634.01, 1194.3, 2314.88, 4556.04", \
            "143.98, 213.948, 353.893, 634.045, 1194.31, 2314.88, 4556.06", \
            "144.003, 213.946, 353.907, 634.051, 1194.31, 2314.87, 4556.06", \
            "151.285, 218.313, 355.149, 633.991, 1194.31, 2314.88, 4556.05", \
            "188.116, 248.541, 376.507, 643.464, 1194.7, 2314.88, 4556.05", \
            "291.637, 353.969, 466.539, 706.573, 1226.48, 2318.69, 4556.06", \
            "519.673, 594.949, 718.391, 932.164, 1382.09, 2398.95, 4568.58", \
            "988.067, 1093.73, 1249.62, 1485.41, 1888.74, 2746.47, 4748.85" \
          );
        }
        cell_fall (delay_template_11x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "43.2296, 57.491, 85.5333, 140.938, 251.037, 470.562, 909.034", \
            "44.4533, 58.7306, 86.7694, 142.184, 252.284, 471.809, 910.282", \
            "48.0693, 62.3589, 90.4081, 145.82, 255.926, 475.457, 913.932", \
            "58.3502, 72.7016, 100.786, 156.242, 266.278, 485.909, 924.389", \
            "76.7973, 91.1973, 119.371, 174.873, 285.044, 504.613, 943.11", \
            "113.522, 127.992, 156.252, 211.867, 322.111, 541.725, 980.246", \
            "185.928, 201.785, 229.996, 285.689, 396.034, 615.722, 1054.29", \
            "307.226, 335.239, 375.65, 433.505, 543.891, 763.647, 1202.27", \
            "498.721, 549.153, 621.591, 717.307, 839.968, 1059.65, 1498.27", \
            "788.933, 879.879, 1011.11, 1183.59, 1395.95, 1652.3, 2090.61", \
            "1211.03, 1369.88, 1603.91, 1915.74, 2299.24, 2749.89, 3276.45" \
          );
        }
        fall_transition (delay_template_11x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "58.8773, 83.9088, 133.968, 234.987, 436.538, 839.067, 1643.57", \
            "58.6946, 83.9352, 134.128, 235.043, 436.534, 839.087, 1643.65", \
            "58.5632, 83.4953, 134.254, 235.004, 436.465, 839.113, 1643.67", \
            "58.29, 83.7694, 134.254, 235.056, 436.492, 839.11, 1643.67", \
            "58.7163, 83.5978, 134.19, 234.931, 436.51, 839.104, 1643.67", \
            "63.4188, 86.5516, 134.823, 235.064, 436.468, 839.113, 1643.67", \
            "88.5531, 106.565, 147.8, 239.51, 436.562, 839.092, 1643.66", \
            "160.394, 174.954, 203.06, 276.667, 452.035, 839.546, 1643.67", \
            "303.142, 326.775, 358.616, 405.43, 538.745, 878.515, 1645.41", \
            "568.592, 612.734, 667.372, 731.966, 817.02, 1065.53, 1731.92", \
            "1025.98, 1118.67, 1231.59, 1353.28, 1482.87, 1644.31, 2120.26" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.431516;
      rise_capacitance : 0.431891;
      fall_capacitance : 0.43114;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.371089;
      rise_capacitance : 0.365428;
      fall_capacitance : 0.376751;
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.386302;
      rise_capacitance : 0.384414;
      fall_capacitance : 0.388189;
    }
  }
}
