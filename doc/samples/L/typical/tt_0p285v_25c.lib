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
            "107.896, 146.808, 224.233, 378.847, 687.896, 1305.84, 2541.65", \
            "108.331, 147.261, 224.748, 379.134, 688.52, 1306.5, 2542.34", \
            "110.341, 149.576, 227.164, 381.363, 690.04, 1308.78, 2544.67", \
            "115.756, 155.377, 233.393, 388.129, 696.256, 1312.85, 2550.46", \
            "127.978, 167.923, 246.425, 401.75, 710.809, 1326.88, 2559.51", \
            "154.311, 194.293, 273.109, 428.977, 738.75, 1356.32, 2588.38", \
            "209.718, 249.268, 327.89, 483.981, 794.309, 1412.78, 2647.33", \
            "306.756, 358.612, 440.243, 595.694, 906.006, 1525.06, 2760.93", \
            "446.494, 527.847, 648.437, 822.834, 1131.64, 1750.22, 2986.6", \
            "633.198, 764.966, 956.897, 1222.57, 1588.18, 2203.72, 3438.69", \
            "859.463, 1070.63, 1380.83, 1805.63, 2367.19, 3117.96, 4348.01" \
          );
        }
        rise_transition (delay_template_11x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "143.656, 213.717, 353.822, 634.023, 1194.38, 2314.95, 4556.13", \
            "143.665, 213.728, 353.824, 634.044, 1194.32, 2314.96, 4556.28", \
            "143.661, 213.718, 353.831, 634.03, 1194.36, 2315.08, 4556.39", \
            "143.654, 213.738, 353.835, 634.046, 1194.37, 2314.96, 4556.52", \
            "143.655, 213.737, 353.826, 634.02, 1194.32, 2314.97, 4556.32", \
            "145.044, 213.681, 353.833, 634.006, 1194.41, 2315.05, 4556.18", \
            "166.346, 227.786, 358.866, 634.043, 1194.44, 2315.16, 4556.47", \
            "240.781, 288.833, 401.611, 654.166, 1195.87, 2315.01, 4556.62", \
            "395.627, 451.595, 545.547, 756.088, 1247.81, 2321.52, 4556.51", \
            "673.918, 754.731, 876.078, 1066.99, 1469.21, 2437.43, 4572.89", \
            "1135.8, 1274.78, 1466.03, 1726.18, 2112.44, 2898.9, 4818.32" \
          );
        }
        cell_fall (delay_template_11x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "39.2065, 53.2395, 80.5947, 135.549, 245.095, 464.18, 902.234", \
            "41.787, 55.3541, 82.7553, 137.029, 247.275, 466.357, 904.43", \
            "46.2832, 60.2002, 87.4984, 141.077, 249.69, 470.511, 908.639", \
            "55.1441, 69.2504, 96.8405, 151.48, 259.575, 474.757, 916.766", \
            "72.9387, 87.2512, 115.145, 170.064, 278.803, 496.14, 924.691", \
            "109.054, 123.447, 151.579, 206.861, 316.226, 533.457, 967.981", \
            "178.377, 196.408, 224.774, 280.32, 390.236, 608.782, 1043.33", \
            "290.539, 323.183, 367.877, 427.648, 537.847, 756.972, 1193.61", \
            "464.046, 523.933, 605.113, 707.473, 833.483, 1052.94, 1490.49", \
            "721.301, 829.686, 977.706, 1163.34, 1384.33, 1645.28, 2083.2", \
            "1089.34, 1276.55, 1539.66, 1875.86, 2276.19, 2737.03, 3268.81" \
          );
        }
        fall_transition (delay_template_11x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "49.7614, 74.9287, 125.136, 225.725, 426.777, 828.966, 1633.22", \
            "49.7932, 74.8696, 125.19, 225.673, 426.822, 828.992, 1633.26", \
            "49.7978, 74.9265, 125.142, 225.744, 426.731, 828.999, 1633.31", \
            "49.8037, 74.8926, 125.103, 225.686, 426.743, 828.865, 1633.31", \
            "49.7986, 74.9076, 125.193, 225.694, 426.785, 828.827, 1633.16", \
            "55.3664, 77.7225, 125.591, 225.696, 426.842, 828.959, 1632.95", \
            "83.7885, 99.7748, 139.523, 230.46, 426.772, 829.053, 1633.3", \
            "159.622, 173.2, 197.754, 268.358, 442.36, 830.151, 1633.46", \
            "307.308, 329.003, 357.997, 401.245, 530.737, 869.177, 1636.55", \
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
            "108.86, 147.999, 225.755, 380.694, 690.227, 1308.4, 2544.31", \
            "110.251, 149.25, 226.975, 381.517, 691.447, 1309.64, 2545.59", \
            "113.688, 152.857, 230.562, 384.971, 693.848, 1312.87, 2548.81", \
            "120.95, 160.279, 238.204, 393.087, 701.465, 1318.07, 2555.81", \
            "135.828, 175.295, 253.437, 408.614, 717.686, 1334.06, 2565.51", \
            "164.625, 204.141, 282.472, 438.006, 747.729, 1365.8, 2597", \
            "221.003, 260.435, 338.749, 494.417, 804.378, 1422.62, 2658.14", \
            "322.014, 370.118, 450.82, 606.535, 916.681, 1535.38, 2771.05", \
            "473.604, 547.022, 659.102, 830.489, 1140.95, 1760.03, 2996.41", \
            "676.057, 799.514, 978.92, 1229.46, 1588.71, 2208.92, 3445.99", \
            "917.614, 1124.22, 1424.38, 1830.39, 2365.59, 3103.71, 4344.6" \
          );
        }
        rise_transition (delay_template_11x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "143.666, 213.735, 353.848, 634.049, 1194.42, 2315.04, 4555.95", \
            "143.663, 213.737, 353.853, 634.01, 1194.38, 2314.99, 4555.83", \
            "143.656, 213.725, 353.853, 634.016, 1194.42, 2315.05, 4556.28", \
            "143.653, 213.719, 353.85, 634.024, 1194.42, 2315.01, 4556.42", \
            "143.667, 213.741, 353.847, 634.029, 1194.42, 2315.1, 4556.14", \
            "143.818, 213.741, 353.861, 634.035, 1194.38, 2315.03, 4556.32", \
            "155.86, 221.358, 356.368, 634.05, 1194.33, 2315.11, 4556.28", \
            "206.673, 263.163, 385.764, 647.374, 1195.24, 2315.11, 4556.64", \
            "334.612, 394.103, 498.275, 726.093, 1234.1, 2319.35, 4556.34", \
            "596.245, 671.243, 790.046, 989.088, 1417.02, 2411.86, 4569.07", \
            "1077.85, 1193.78, 1359.29, 1598.05, 1983.98, 2806.71, 4770.57" \
          );
        }
        cell_fall (delay_template_11x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "40.9461, 55.0776, 82.6039, 137.738, 247.5, 466.751, 905.026", \
            "43.5065, 57.1332, 84.6517, 139.1, 249.491, 468.744, 907.018", \
            "48.0434, 61.9574, 89.3219, 143.005, 251.763, 472.732, 911.01", \
            "57.0431, 71.0763, 98.6711, 153.387, 261.568, 476.862, 918.994", \
            "75.0712, 89.2458, 117.063, 171.999, 280.797, 497.924, 926.842", \
            "111.438, 125.712, 153.71, 208.918, 318.299, 535.564, 970.148", \
            "182.412, 199.085, 227.209, 282.609, 392.449, 610.97, 1045.54", \
            "299.424, 329.304, 371.603, 430.244, 540.318, 759.341, 1195.91", \
            "482.487, 536.93, 613.222, 711.984, 836.27, 1055.54, 1492.96", \
            "757.247, 855.66, 994.38, 1172.99, 1389.51, 1648.21, 2085.92", \
            "1153.64, 1324.77, 1572.01, 1895.35, 2286.88, 2742.73, 3271.88" \
          );
        }
        fall_transition (delay_template_11x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "54.099, 79.4255, 129.972, 230.727, 432.238, 834.968, 1639.95", \
            "54.0778, 79.3935, 129.899, 230.805, 432.284, 834.993, 1639.96", \
            "54.0873, 79.4141, 129.976, 230.762, 432.076, 835.027, 1639.99", \
            "54.0974, 79.418, 129.975, 230.788, 432.38, 834.749, 1640", \
            "54.0857, 79.3852, 129.933, 230.784, 432.162, 834.996, 1639.67", \
            "59.5803, 82.452, 130.75, 230.819, 432.244, 834.876, 1639.79", \
            "86.6801, 103.999, 144.523, 236.034, 432.094, 835.014, 1639.84", \
            "161.354, 175.67, 201.989, 274.149, 448.243, 836.382, 1640.07", \
            "307.955, 330.611, 360.847, 405.712, 536.953, 875.913, 1643.59", \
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
            "107.663, 147.121, 225.16, 380.49, 690.623, 1309.41, 2546.18", \
            "110.025, 149.141, 227.152, 381.802, 692.581, 1311.37, 2548.09", \
            "114.316, 153.703, 231.659, 386.164, 695.304, 1315.32, 2551.81", \
            "122.856, 162.399, 240.593, 395.826, 704.452, 1320.26, 2559.96", \
            "139.152, 178.869, 257.394, 413.031, 722.803, 1338.69, 2568.03", \
            "169.199, 208.963, 287.677, 443.726, 754.178, 1373.4, 2602.2", \
            "225.478, 265.111, 343.786, 499.996, 810.66, 1429.76, 2667.01", \
            "326.218, 372.085, 452.25, 608.352, 919.082, 1538.46, 2774.77", \
            "482.399, 548.245, 653.44, 822.699, 1133.43, 1752.94, 2989.72", \
            "697.817, 807.752, 970.393, 1205.51, 1559.98, 2180.66, 3417.84", \
            "948.456, 1141.3, 1419.88, 1796.08, 2301.76, 3030.83, 4273.24" \
          );
        }
        rise_transition (delay_template_11x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "143.652, 213.721, 353.84, 634.046, 1194.46, 2315.17, 4556.52", \
            "143.66, 213.737, 353.852, 634.001, 1194.43, 2315.13, 4556.42", \
            "143.665, 213.726, 353.848, 634.034, 1194.41, 2314.97, 4555.86", \
            "143.662, 213.739, 353.832, 634.01, 1194.42, 2315.06, 4556.5", \
            "143.656, 213.743, 353.832, 634.039, 1194.41, 2315.14, 4556.17", \
            "143.71, 213.724, 353.862, 634.055, 1194.43, 2315.13, 4556.42", \
            "150.949, 218.128, 355.069, 634.051, 1194.43, 2314.98, 4556.28", \
            "187.784, 248.496, 376.475, 643.538, 1194.86, 2315.15, 4556.63", \
            "291.418, 353.924, 466.545, 706.642, 1226.64, 2319.22, 4556.46", \
            "519.789, 595.059, 718.414, 932.345, 1382.31, 2399.87, 4569.62", \
            "988.395, 1094.26, 1250.18, 1486.02, 1889.64, 2747.64, 4750.72" \
          );
        }
        cell_fall (delay_template_11x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "43.0165, 57.4831, 85.4067, 140.939, 251.049, 470.619, 909.148", \
            "45.4891, 59.4293, 87.3047, 142.151, 252.879, 472.448, 910.973", \
            "49.9714, 64.1767, 91.8903, 145.918, 255.006, 476.278, 914.806", \
            "58.9975, 73.2874, 101.197, 156.242, 264.721, 480.284, 922.664", \
            "77.1415, 91.53, 119.621, 174.853, 283.949, 501.324, 930.433", \
            "113.706, 128.147, 156.38, 211.846, 321.493, 538.969, 973.764", \
            "186.078, 201.861, 230.039, 285.672, 395.705, 614.425, 1049.17", \
            "307.333, 335.263, 375.637, 433.486, 543.73, 762.919, 1199.6", \
            "498.768, 549.181, 621.597, 717.239, 839.875, 1059.23, 1496.74", \
            "788.905, 879.842, 1011.04, 1183.54, 1395.74, 1652.1, 2089.86", \
            "1210.98, 1369.72, 1603.71, 1915.54, 2299.01, 2749.6, 3276.03" \
          );
        }
        fall_transition (delay_template_11x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "57.9064, 83.3118, 133.947, 235.053, 436.624, 839.589, 1645.03", \
            "57.8833, 83.2773, 133.968, 235.041, 436.546, 839.639, 1645.06", \
            "57.8629, 83.2833, 133.926, 235.031, 436.75, 839.724, 1645.11", \
            "57.8359, 83.2984, 133.954, 235.056, 436.801, 839.279, 1645.17", \
            "57.7631, 83.2325, 133.989, 235.066, 436.691, 839.859, 1644.63", \
            "62.5128, 85.8421, 134.589, 235.094, 436.632, 839.461, 1645.12", \
            "87.5053, 105.945, 147.744, 239.791, 436.842, 839.651, 1644.86", \
            "159.618, 174.678, 202.757, 276.91, 452.382, 841.088, 1645.17", \
            "302.928, 326.714, 358.646, 405.774, 539.563, 880.043, 1648.75", \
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
      capacitance : 0.431253;
      rise_capacitance : 0.431025;
      fall_capacitance : 0.431481;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.374733;
      rise_capacitance : 0.372112;
      fall_capacitance : 0.377354;
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.384756;
      rise_capacitance : 0.383705;
      fall_capacitance : 0.385807;
    }
  }
}
