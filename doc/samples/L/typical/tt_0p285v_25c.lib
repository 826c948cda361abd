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
            "107.89, 146.802, 224.256, 378.861, 687.896, 1305.84, 2541.65", \
            "107.904, 146.976, 224.559, 379.253, 688.52, 1306.5, 2542.34", \
            "109.396, 148.716, 226.511, 381.359, 690.04, 1308.78, 2544.67", \
            "115.291, 154.936, 233.047, 388.129, 696.256, 1312.85, 2550.46", \
            "127.795, 167.748, 246.282, 401.75, 710.809, 1326.88, 2559.51", \
            "154.23, 194.216, 273.053, 428.977, 738.75, 1356.32, 2588.38", \
            "209.695, 249.246, 327.87, 483.981, 794.309, 1412.78, 2647.33", \
            "306.715, 358.572, 440.238, 595.694, 906.006, 1525.06, 2760.93", \
            "446.484, 527.828, 648.437, 822.834, 1131.64, 1750.22, 2986.6", \
            "633.198, 764.966, 956.897, 1222.57, 1588.18, 2203.72, 3438.69", \
            "859.463, 1070.63, 1380.83, 1805.63, 2367.19, 3117.96, 4348.01" \
          );
        }
        rise_transition (delay_template_11x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "143.86, 213.809, 353.951, 634.05, 1194.38, 2314.95, 4556.13", \
            "143.888, 213.769, 353.952, 634.049, 1194.32, 2314.96, 4556.28", \
            "143.99, 213.901, 353.862, 634.011, 1194.36, 2315.08, 4556.39", \
            "143.92, 213.938, 353.918, 634.046, 1194.37, 2314.96, 4556.52", \
            "143.996, 213.944, 353.857, 634.02, 1194.32, 2314.97, 4556.32", \
            "145.441, 213.719, 353.929, 634.006, 1194.41, 2315.05, 4556.18", \
            "166.67, 228.091, 358.992, 634.043, 1194.44, 2315.16, 4556.47", \
            "240.888, 288.875, 401.717, 654.166, 1195.87, 2315.01, 4556.62", \
            "395.708, 451.689, 545.547, 756.088, 1247.81, 2321.52, 4556.51", \
            "673.918, 754.731, 876.078, 1066.99, 1469.21, 2437.43, 4572.89", \
            "1135.8, 1274.78, 1466.03, 1726.18, 2112.44, 2898.9, 4818.32" \
          );
        }
        cell_fall (delay_template_11x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "39.3104, 53.2878, 80.7377, 135.555, 245.095, 464.18, 902.234", \
            "40.4658, 54.7201, 82.2357, 137.067, 247.275, 466.357, 904.43", \
            "44.5033, 58.4615, 86.0744, 140.989, 249.69, 470.511, 908.639", \
            "54.6123, 68.7138, 96.4822, 151.48, 259.575, 474.757, 916.766", \
            "72.6323, 86.9479, 114.885, 170.064, 278.803, 496.14, 924.691", \
            "108.907, 123.3, 151.468, 206.861, 316.226, 533.457, 967.981", \
            "178.148, 196.307, 224.718, 280.32, 390.236, 608.782, 1043.33", \
            "290.395, 323.106, 367.836, 427.648, 537.847, 756.972, 1193.61", \
            "464.031, 523.942, 605.113, 707.473, 833.483, 1052.94, 1490.49", \
            "721.301, 829.686, 977.706, 1163.34, 1384.33, 1645.28, 2083.2", \
            "1089.34, 1276.55, 1539.66, 1875.86, 2276.19, 2737.03, 3268.81" \
          );
        }
        fall_transition (delay_template_11x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "50.2948, 75.4463, 125.41, 225.734, 426.777, 828.966, 1633.22", \
            "50.5416, 75.2349, 125.492, 225.749, 426.822, 828.992, 1633.26", \
            "50.7367, 75.5007, 125.295, 225.577, 426.731, 828.999, 1633.31", \
            "50.6892, 75.2074, 125.447, 225.686, 426.743, 828.865, 1633.31", \
            "50.715, 75.5508, 125.185, 225.694, 426.785, 828.827, 1633.16", \
            "56.64, 78.2575, 125.961, 225.696, 426.842, 828.959, 1632.95", \
            "84.5151, 100.585, 139.419, 230.46, 426.772, 829.053, 1633.3", \
            "160.159, 173.447, 197.806, 268.358, 442.36, 830.151, 1633.46", \
            "307.567, 328.901, 357.997, 401.245, 530.737, 869.177, 1636.55", \
            "576.073, 619.519, 671.214, 732.389, 813.754, 1057.08, 1723.47", \
            "1027.03, 1124.76, 1238.69, 1357.78, 1483.62, 1641.81, 2113.59" \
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
            "108.878, 147.984, 225.782, 380.807, 690.227, 1308.4, 2544.31", \
            "109.714, 148.866, 226.703, 381.756, 691.447, 1309.64, 2545.59", \
            "112.69, 151.932, 229.847, 384.941, 693.848, 1312.87, 2548.81", \
            "120.515, 159.872, 237.899, 393.087, 701.465, 1318.07, 2555.81", \
            "135.62, 175.105, 253.294, 408.614, 717.686, 1334.06, 2565.51", \
            "164.578, 204.098, 282.44, 438.006, 747.729, 1365.8, 2597", \
            "221, 260.424, 338.737, 494.417, 804.378, 1422.62, 2658.14", \
            "321.968, 370.091, 450.82, 606.535, 916.681, 1535.38, 2771.05", \
            "473.58, 547.004, 659.102, 830.489, 1140.95, 1760.03, 2996.41", \
            "676.057, 799.514, 978.92, 1229.46, 1588.71, 2208.92, 3445.99", \
            "917.614, 1124.22, 1424.38, 1830.39, 2365.59, 3103.71, 4344.6" \
          );
        }
        rise_transition (delay_template_11x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "143.914, 213.8, 353.938, 634.038, 1194.42, 2315.04, 4555.95", \
            "143.959, 213.88, 353.915, 634.016, 1194.38, 2314.99, 4555.83", \
            "143.941, 213.941, 353.943, 634.039, 1194.42, 2315.05, 4556.28", \
            "143.934, 213.836, 353.929, 634.024, 1194.42, 2315.01, 4556.42", \
            "143.949, 213.847, 353.924, 634.029, 1194.42, 2315.1, 4556.14", \
            "144.052, 213.796, 353.94, 634.035, 1194.38, 2315.03, 4556.32", \
            "156.184, 221.663, 356.51, 634.05, 1194.33, 2315.11, 4556.28", \
            "206.857, 263.349, 385.828, 647.374, 1195.24, 2315.11, 4556.64", \
            "334.758, 394.129, 498.275, 726.093, 1234.1, 2319.35, 4556.34", \
            "596.245, 671.243, 790.046, 989.088, 1417.02, 2411.86, 4569.07", \
            "1077.85, 1193.78, 1359.29, 1598.05, 1983.98, 2806.71, 4770.57" \
          );
        }
        cell_fall (delay_template_11x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "41.1919, 55.1069, 82.7449, 137.739, 247.5, 466.751, 905.026", \
            "42.5347, 56.4603, 84.1226, 139.129, 249.491, 468.744, 907.018", \
            "46.19, 60.196, 87.8671, 142.921, 251.763, 472.732, 911.01", \
            "56.4458, 70.5071, 98.2821, 153.387, 261.568, 476.862, 918.994", \
            "74.7188, 88.9355, 116.817, 171.999, 280.797, 497.924, 926.842", \
            "111.274, 125.549, 153.587, 208.918, 318.299, 535.564, 970.148", \
            "182.162, 198.999, 227.16, 282.609, 392.449, 610.97, 1045.54", \
            "299.261, 329.183, 371.538, 430.244, 540.318, 759.341, 1195.91", \
            "482.45, 536.9, 613.222, 711.984, 836.27, 1055.54, 1492.96", \
            "757.247, 855.66, 994.38, 1172.99, 1389.51, 1648.21, 2085.92", \
            "1153.64, 1324.77, 1572.01, 1895.35, 2286.88, 2742.73, 3271.88" \
          );
        }
        fall_transition (delay_template_11x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "54.9152, 79.5451, 130.249, 230.83, 432.238, 834.968, 1639.95", \
            "55.0736, 79.8769, 130.167, 230.754, 432.284, 834.993, 1639.96", \
            "54.7095, 79.9993, 130.173, 230.856, 432.076, 835.027, 1639.99", \
            "55.0033, 80.051, 129.953, 230.788, 432.38, 834.749, 1640", \
            "54.564, 79.8989, 130.248, 230.784, 432.162, 834.996, 1639.67", \
            "61.0329, 83.2867, 130.681, 230.819, 432.244, 834.876, 1639.79", \
            "87.1162, 104.621, 144.861, 236.034, 432.094, 835.014, 1639.84", \
            "161.876, 176.233, 201.963, 274.149, 448.243, 836.382, 1640.07", \
            "308.178, 330.579, 360.847, 405.712, 536.953, 875.913, 1643.59", \
            "576.296, 619.95, 673.09, 735.436, 817.971, 1063.34, 1730.8", \
            "1031.96, 1126.87, 1240.02, 1360.01, 1487.53, 1647.06, 2120.68" \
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
            "107.824, 147.175, 225.297, 380.72, 690.623, 1309.41, 2546.18", \
            "109.211, 148.592, 226.739, 382.168, 692.581, 1311.37, 2548.09", \
            "112.913, 152.382, 230.617, 386.086, 695.304, 1315.32, 2551.81", \
            "122.351, 161.926, 240.248, 395.826, 704.452, 1320.26, 2559.96", \
            "138.995, 178.688, 257.211, 413.031, 722.803, 1338.69, 2568.03", \
            "169.209, 208.966, 287.672, 443.726, 754.178, 1373.4, 2602.2", \
            "225.472, 265.101, 343.779, 499.996, 810.66, 1429.76, 2667.01", \
            "326.202, 372.065, 452.252, 608.352, 919.082, 1538.46, 2774.77", \
            "482.376, 548.231, 653.44, 822.699, 1133.43, 1752.94, 2989.72", \
            "697.817, 807.752, 970.393, 1205.51, 1559.98, 2180.66, 3417.84", \
            "948.456, 1141.3, 1419.88, 1796.08, 2301.76, 3030.83, 4273.24" \
          );
        }
        rise_transition (delay_template_11x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "143.838, 213.781, 353.921, 634.039, 1194.46, 2315.17, 4556.52", \
            "143.921, 213.874, 353.907, 634.013, 1194.43, 2315.13, 4556.42", \
            "143.932, 213.931, 353.941, 634.05, 1194.41, 2314.97, 4555.86", \
            "143.991, 213.93, 353.859, 634.01, 1194.42, 2315.06, 4556.5", \
            "143.98, 213.948, 353.893, 634.039, 1194.41, 2315.14, 4556.17", \
            "144.003, 213.946, 353.907, 634.055, 1194.43, 2315.13, 4556.42", \
            "151.285, 218.313, 355.149, 634.051, 1194.43, 2314.98, 4556.28", \
            "188.116, 248.541, 376.507, 643.538, 1194.86, 2315.15, 4556.63", \
            "291.637, 353.969, 466.545, 706.642, 1226.64, 2319.22, 4556.46", \
            "519.789, 595.059, 718.414, 932.345, 1382.31, 2399.87, 4569.62", \
            "988.395, 1094.26, 1250.18, 1486.02, 1889.64, 2747.64, 4750.72" \
          );
        }
        cell_fall (delay_template_11x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "43.2296, 57.491, 85.5333, 140.938, 251.049, 470.619, 909.148", \
            "44.4533, 58.7306, 86.7694, 142.184, 252.879, 472.448, 910.973", \
            "48.0693, 62.3589, 90.4081, 145.82, 255.006, 476.278, 914.806", \
            "58.3502, 72.7016, 100.786, 156.242, 264.721, 480.284, 922.664", \
            "76.7973, 91.1973, 119.371, 174.853, 283.949, 501.324, 930.433", \
            "113.522, 127.992, 156.252, 211.846, 321.493, 538.969, 973.764", \
            "185.928, 201.785, 229.996, 285.672, 395.705, 614.425, 1049.17", \
            "307.226, 335.239, 375.65, 433.486, 543.73, 762.919, 1199.6", \
            "498.721, 549.153, 621.597, 717.239, 839.875, 1059.23, 1496.74", \
            "788.905, 879.842, 1011.04, 1183.54, 1395.74, 1652.1, 2089.86", \
            "1210.98, 1369.72, 1603.71, 1915.54, 2299.01, 2749.6, 3276.03" \
          );
        }
        fall_transition (delay_template_11x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "58.8773, 83.9088, 133.968, 234.987, 436.624, 839.589, 1645.03", \
            "58.6946, 83.9352, 134.128, 235.043, 436.546, 839.639, 1645.06", \
            "58.5632, 83.4953, 134.254, 235.004, 436.75, 839.724, 1645.11", \
            "58.29, 83.7694, 134.254, 235.056, 436.801, 839.279, 1645.17", \
            "58.7163, 83.5978, 134.19, 235.066, 436.691, 839.859, 1644.63", \
            "63.4188, 86.5516, 134.823, 235.094, 436.632, 839.461, 1645.12", \
            "88.5531, 106.565, 147.8, 239.791, 436.842, 839.651, 1644.86", \
            "160.394, 174.954, 203.06, 276.91, 452.382, 841.088, 1645.17", \
            "303.142, 326.775, 358.646, 405.774, 539.563, 880.043, 1648.75", \
            "568.666, 612.864, 667.713, 732.451, 818.063, 1066.76, 1735.52", \
            "1026.55, 1119.26, 1232.32, 1353.96, 1484.19, 1646.49, 2123.51" \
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
