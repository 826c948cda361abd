library (racorr_R_typical_tt_0p335v_25c) {
  comment : "typical view written by racorr char from its own ngspice runs";
  delay_model : table_lookup;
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
  lu_table_template (delay_template_12x7_2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120, 10240");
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
        cell_rise (delay_template_11x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "62.8704, 97.3668, 166.035, 304.019, 580.708, 1133.32, 2238.52", \
            "65.1988, 99.771, 168.66, 305.849, 581.578, 1135.01, 2240.22", \
            "69.8127, 104.521, 173.494, 311.191, 585.931, 1136.66, 2243.61", \
            "79.0327, 113.913, 183.073, 320.921, 596.038, 1145.94, 2246.83", \
            "97.5753, 132.651, 202.026, 340.09, 615.575, 1165.63, 2265.89", \
            "135.01, 170.237, 239.837, 378.193, 654.129, 1204.74, 2304.75", \
            "210.608, 245.817, 315.56, 454.172, 730.482, 1282.05, 2383.55", \
            "353.379, 397.755, 467.475, 606.201, 882.821, 1435.08, 2538.11", \
            "589.468, 669.835, 770.132, 910.801, 1187.47, 1740.12, 2844.22", \
            "967.412, 1116.45, 1298.03, 1513.06, 1797.45, 2350.02, 3454.71", \
            "1546.06, 1826.38, 2162.52, 2551.46, 2997.88, 3570.78, 4675.13" \
          );
        }
        rise_transition (delay_template_11x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "86.814, 150.383, 277.536, 531.822, 1040.4, 2057.55, 4091.88", \
            "86.815, 150.388, 277.536, 531.831, 1040.39, 2057.57, 4091.86", \
            "86.8134, 150.388, 277.536, 531.829, 1040.4, 2057.56, 4091.92", \
            "86.8142, 150.391, 277.529, 531.831, 1040.41, 2057.56, 4091.9", \
            "86.8182, 150.387, 277.531, 531.829, 1040.4, 2057.56, 4091.89", \
            "87.3105, 150.398, 277.545, 531.825, 1040.41, 2057.62, 4091.88", \
            "100.857, 156.883, 278.239, 531.841, 1040.44, 2057.63, 4091.91", \
            "155.705, 197.519, 301.344, 536.689, 1040.46, 2057.64, 4091.97", \
            "292.397, 328.97, 399.247, 594.507, 1055.35, 2057.68, 4091.89", \
            "564.909, 616.795, 684.698, 808.902, 1183.57, 2093.91, 4092", \
            "1100.63, 1181.14, 1277.92, 1403.04, 1632.3, 2363.26, 4171.67" \
          );
        }
        cell_fall (delay_template_11x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "59.6841, 92.1133, 156.583, 286.299, 546.516, 1066.14, 2105.35", \
            "62.1313, 94.6072, 159.365, 288.213, 547.359, 1067.87, 2107.09", \
            "66.9339, 99.5583, 164.376, 293.831, 552.052, 1069.47, 2110.56", \
            "76.5381, 109.357, 174.372, 303.948, 562.501, 1079.52, 2113.66", \
            "95.8546, 128.896, 194.157, 323.936, 582.845, 1099.73, 2134.37", \
            "134.863, 168.092, 233.613, 363.724, 623.106, 1140.47, 2174.1", \
            "213.652, 246.903, 312.619, 443.037, 702.828, 1221.24, 2256.35", \
            "366.293, 405.401, 471.084, 601.7, 861.886, 1381.09, 2417.84", \
            "627.162, 699.743, 788.544, 919.496, 1179.87, 1699.59, 2737.55", \
            "1058.59, 1197.01, 1362.15, 1553.29, 1816.34, 2336.22, 3374.99", \
            "1747.67, 2014.74, 2329.04, 2684.17, 3081.82, 3610.05, 4648.94" \
          );
        }
        fall_transition (delay_template_11x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "79.0868, 137.039, 252.948, 484.756, 948.396, 1875.66, 3730.18", \
            "79.0858, 137.041, 252.95, 484.755, 948.396, 1875.67, 3730.19", \
            "79.0865, 137.041, 252.945, 484.76, 948.381, 1875.67, 3730.2", \
            "79.0862, 137.041, 252.952, 484.767, 948.369, 1875.64, 3730.2", \
            "79.0893, 137.046, 252.95, 484.768, 948.386, 1875.63, 3730.15", \
            "79.1912, 137.053, 252.946, 484.773, 948.41, 1875.68, 3730.12", \
            "89.3941, 141.132, 253.097, 484.783, 948.392, 1875.61, 3730.14", \
            "136.295, 174.574, 270.184, 487.111, 948.41, 1875.67, 3730.22", \
            "263.153, 290.881, 353.286, 532.47, 956.922, 1875.67, 3730.19", \
            "522.739, 561.854, 610.839, 717.041, 1059.73, 1897.64, 3730.34", \
            "1039.9, 1102.96, 1172.55, 1258.15, 1448.86, 2116.29, 3779.63" \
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
        cell_rise (delay_template_11x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "66.5945, 92.7931, 144.685, 248.468, 456.499, 871.318, 1700.52", \
            "68.9264, 95.111, 146.96, 250.133, 457.128, 872.869, 1702.07", \
            "73.5009, 99.8149, 151.916, 255.429, 461.759, 874.126, 1705.33", \
            "82.7064, 109.155, 161.404, 265.134, 471.416, 884.305, 1707.88", \
            "101.245, 127.849, 180.307, 284.27, 491.104, 903.108, 1725.91", \
            "138.661, 165.395, 218.054, 322.307, 529.631, 942.924, 1766.99", \
            "214.182, 240.94, 293.721, 398.217, 605.936, 1019.87, 1845.95", \
            "359.19, 392.538, 445.612, 550.194, 758.193, 1172.77, 2000.04", \
            "601.383, 661.353, 743.615, 854.827, 1062.82, 1477.73, 2306", \
            "992.24, 1102.58, 1251.51, 1439.41, 1672.95, 2087.68, 2916.41", \
            "1598.73, 1804.24, 2079.3, 2420.56, 2826.51, 3308.83, 4137.01" \
          );
        }
        rise_transition (delay_template_11x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "88.5983, 136.646, 232.488, 423.783, 805.882, 1569.4, 3095.85", \
            "88.6005, 136.644, 232.483, 423.792, 805.887, 1569.42, 3095.88", \
            "88.599, 136.65, 232.494, 423.792, 805.888, 1569.4, 3095.93", \
            "88.5965, 136.65, 232.493, 423.796, 805.884, 1569.46, 3095.89", \
            "88.6011, 136.65, 232.495, 423.8, 805.858, 1569.47, 3095.84", \
            "88.8413, 136.665, 232.503, 423.807, 805.888, 1569.46, 3095.93", \
            "100.528, 143.354, 234.093, 423.797, 805.909, 1569.48, 3095.98", \
            "151.676, 184.357, 261.044, 433.468, 805.945, 1569.43, 3095.91", \
            "283.555, 314.826, 366.5, 504.091, 835.589, 1570.21, 3096", \
            "546.373, 592.855, 654.28, 743.098, 995.565, 1641.54, 3099", \
            "1060.27, 1136.42, 1229.18, 1344.51, 1505.11, 1981.83, 3254.78" \
          );
        }
        cell_fall (delay_template_11x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "85.4412, 119.848, 188.362, 325.83, 601.676, 1152.92, 2255.64", \
            "87.9601, 122.322, 190.842, 327.748, 602.667, 1154.83, 2257.59", \
            "92.8106, 127.313, 196.078, 333.406, 607.936, 1157.03, 2261.59", \
            "102.493, 137.144, 206.064, 343.577, 618.098, 1168.17, 2265.66", \
            "121.959, 156.794, 225.979, 363.808, 638.869, 1187.73, 2287.89", \
            "160.358, 195.338, 264.746, 402.888, 678.385, 1228.45, 2325.43", \
            "234.251, 269.264, 338.813, 477.204, 753.166, 1304.17, 2404.38", \
            "378.049, 414.948, 484.602, 623.188, 899.444, 1450.92, 2552.54", \
            "629.516, 687.161, 773.593, 913.801, 1190.45, 1742.42, 2844.97", \
            "1043.73, 1146.76, 1290.33, 1484.76, 1771.31, 2324.09, 3427.52", \
            "1690.24, 1887.35, 2151.39, 2484.14, 2902.64, 3485.77, 4590.81" \
          );
        }
        fall_transition (delay_template_11x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "104.786, 164.561, 284.095, 523.144, 1001.27, 1957.49, 3869.93", \
            "104.788, 164.556, 284.095, 523.151, 1001.27, 1957.49, 3869.93", \
            "104.788, 164.561, 284.088, 523.149, 1001.25, 1957.49, 3869.92", \
            "104.787, 164.561, 284.089, 523.157, 1001.25, 1957.47, 3869.93", \
            "104.79, 164.562, 284.093, 523.143, 1001.24, 1957.43, 3869.91", \
            "104.794, 164.572, 284.103, 523.154, 1001.27, 1957.47, 3869.93", \
            "107.157, 165.307, 284.114, 523.175, 1001.27, 1957.49, 3869.94", \
            "131.827, 184.117, 294.175, 524.88, 1001.31, 1957.46, 3869.97", \
            "216.905, 266.018, 357.312, 562.817, 1011.41, 1957.55, 3869.99", \
            "405.06, 471.741, 566.676, 726.325, 1110.95, 1988.61, 3870.07", \
            "804.68, 906.484, 1034.35, 1202.58, 1484.56, 2215.36, 3945.56" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_11x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "65.8326, 91.8976, 143.549, 246.996, 454.634, 869.11, 1698.01", \
            "68.2181, 94.3127, 145.987, 248.931, 455.588, 870.936, 1699.84", \
            "72.7325, 99.038, 150.99, 254.322, 460.456, 872.523, 1703.34", \
            "81.6925, 108.258, 160.435, 263.986, 470.111, 882.859, 1706.19", \
            "99.8103, 126.648, 179.162, 283.011, 489.669, 901.565, 1724.32", \
            "136.742, 163.731, 216.567, 320.833, 528.041, 941.192, 1765.21", \
            "211.907, 238.783, 291.745, 396.381, 604.111, 1017.96, 1843.94", \
            "354.482, 389.677, 443.142, 547.853, 755.986, 1170.6, 1997.85", \
            "589.873, 653.985, 739.448, 851.993, 1060.1, 1475.18, 2303.55", \
            "966.099, 1085.47, 1241.49, 1434.06, 1669.75, 2084.61, 2913.56", \
            "1542.43, 1766.86, 2056.98, 2408.32, 2820.2, 3305.28, 4133.65" \
          );
        }
        rise_transition (delay_template_11x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "83.0117, 130.696, 226.054, 416.765, 798.205, 1561.08, 3086.84", \
            "83.0171, 130.696, 226.049, 416.778, 798.192, 1561.1, 3086.86", \
            "83.0174, 130.691, 226.057, 416.777, 798.206, 1561.08, 3086.87", \
            "83.0181, 130.696, 226.056, 416.756, 798.216, 1561.05, 3086.86", \
            "83.0206, 130.702, 226.055, 416.771, 798.223, 1561.11, 3086.76", \
            "83.0274, 130.697, 226.065, 416.774, 798.224, 1561.12, 3086.78", \
            "94.3586, 136.588, 227.13, 416.786, 798.202, 1561.06, 3086.88", \
            "146.41, 177.497, 253.241, 425.482, 798.207, 1561.13, 3086.75", \
            "277.961, 308.684, 358.882, 495.236, 826.668, 1561.74, 3086.95", \
            "542.001, 586.318, 646.84, 734.78, 985.869, 1631.84, 3089.6", \
            "1060.71, 1132.35, 1221.76, 1335.96, 1495.95, 1971.31, 3243.98" \
          );
        }
        cell_fall (delay_template_11x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "89.3275, 123.98, 192.974, 330.858, 606.69, 1158.16, 2261.07", \
            "90.5676, 125.217, 194.098, 331.591, 607.057, 1159.03, 2261.94", \
            "94.3858, 129.234, 198.288, 335.867, 610.562, 1160.4, 2264.83", \
            "102.575, 137.733, 207.063, 344.868, 619.642, 1169.1, 2267.75", \
            "119.43, 154.954, 224.683, 362.874, 638.138, 1187.35, 2286.36", \
            "154.057, 189.86, 260.019, 398.694, 674.55, 1224.84, 2323.26", \
            "224.982, 260.764, 331.179, 470.323, 746.767, 1297.91, 2398.2", \
            "364.231, 404.603, 474.779, 614.091, 891.021, 1442.93, 2544.65", \
            "599.04, 666.894, 761.665, 903.164, 1180.07, 1732.46, 2835.28", \
            "977.776, 1099.22, 1261.58, 1471.29, 1760.13, 2312.09, 3415.37", \
            "1562.62, 1787.35, 2080.57, 2443.23, 2887.81, 3474.15, 4576.17" \
          );
        }
        fall_transition (delay_template_11x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "104.787, 164.555, 284.09, 523.143, 1001.24, 1957.46, 3869.92", \
            "104.788, 164.558, 284.093, 523.138, 1001.25, 1957.49, 3869.93", \
            "104.788, 164.561, 284.089, 523.153, 1001.25, 1957.48, 3869.93", \
            "104.785, 164.562, 284.094, 523.155, 1001.24, 1957.46, 3869.93", \
            "104.788, 164.562, 284.1, 523.154, 1001.24, 1957.43, 3869.92", \
            "104.796, 164.565, 284.101, 523.163, 1001.25, 1957.5, 3869.94", \
            "112.246, 167.711, 284.127, 523.169, 1001.27, 1957.51, 3869.95", \
            "155.692, 200.29, 302.758, 527.238, 1001.31, 1957.52, 3869.95", \
            "278.038, 316.914, 391.175, 580.988, 1017.21, 1957.53, 3870", \
            "530.091, 579.985, 654.878, 785.958, 1143.75, 1999.99, 3869.93", \
            "1031.49, 1105.42, 1203.83, 1344.29, 1584.82, 2273.36, 3967.08" \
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
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_12x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120, 10240");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "107.164, 162.453, 272.639, 493.598, 934.879, 1817.22, 3581.82", \
            "109.59, 164.731, 274.485, 494.833, 936.79, 1819.17, 3583.77", \
            "114.439, 169.624, 279.483, 498.67, 939.392, 1823.18, 3587.81", \
            "124.041, 179.393, 289.659, 509.678, 948.529, 1827.94, 3593.57", \
            "143.067, 198.582, 309.05, 529.321, 968.636, 1846.36, 3606.45", \
            "179.329, 235.043, 345.846, 566.589, 1006.74, 1885.02, 3649.2", \
            "248.886, 304.688, 415.669, 636.796, 1077.92, 1958.09, 3722.59", \
            "385.073, 441.967, 553.13, 774.486, 1216.06, 2097.57, 3862.35", \
            "623.61, 704.279, 826.497, 1048.4, 1490.45, 2372.84, 4137.9", \
            "1012.72, 1147.43, 1333.34, 1594.04, 2037.59, 2921.14, 4686.59", \
            "1609.47, 1855.94, 2176.41, 2583.9, 3126.59, 4014.89, 5781.86", \
            "2443.85, 2913.16, 3506.68, 4219.89, 5079.75, 6189.67, 7968.52" \
          );
        }
        rise_transition (delay_template_12x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120, 10240");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "150.974, 248.715, 444.173, 835.057, 1616.88, 3180.36, 6306.98", \
            "150.974, 248.713, 444.174, 835.061, 1616.88, 3180.39, 6306.99", \
            "150.976, 248.717, 444.163, 835.051, 1616.88, 3180.44, 6307", \
            "150.981, 248.707, 444.176, 835.081, 1616.84, 3180.39, 6306.98", \
            "150.983, 248.704, 444.179, 835.046, 1616.8, 3180.37, 6307.06", \
            "150.992, 248.726, 444.188, 835.094, 1616.86, 3180.41, 6307.04", \
            "154.595, 249.638, 444.195, 835.091, 1616.91, 3180.45, 6307.06", \
            "182.875, 269.426, 452.55, 835.395, 1616.91, 3180.52, 6307", \
            "279.087, 352.666, 511.421, 864.383, 1619.87, 3180.51, 6306.96", \
            "492.125, 579.692, 717.321, 1008.43, 1693.41, 3190.27, 6307.04", \
            "935.083, 1053.92, 1216.47, 1469.77, 2013.31, 3355.15, 6331.51", \
            "1839.35, 2021.88, 2239.82, 2527.25, 2992.1, 4030.18, 6680.56" \
          );
        }
        cell_fall (delay_template_12x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120, 10240");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "102.397, 151.492, 249.075, 444.684, 834.821, 1614.54, 3173.53", \
            "104.707, 153.663, 250.575, 445.375, 836.298, 1616.02, 3175.01", \
            "109.477, 158.5, 255.567, 448.577, 837.674, 1619.25, 3178.25", \
            "119.094, 168.335, 265.927, 460.135, 847.043, 1624.75, 3182.03", \
            "138.416, 187.92, 285.814, 480.364, 867.835, 1642.85, 3194.86", \
            "177.336, 227.112, 325.394, 520.41, 908.651, 1684.03, 3242.41", \
            "255.852, 305.792, 404.407, 599.974, 989.181, 1764.85, 3323.95", \
            "414.076, 463.974, 562.726, 758.697, 1148.65, 1926.16, 3485.26", \
            "714.65, 780.626, 880.291, 1076.36, 1466.88, 2245.76, 3805.17", \
            "1226.1, 1348.12, 1505.82, 1712.7, 2103.24, 2883.08, 4442.7", \
            "2073.65, 2304.2, 2597.73, 2949.3, 3377.15, 4156.99, 5716.55", \
            "3436.56, 3873.44, 4428.35, 5084.09, 5831.7, 6706.2, 8264.66" \
          );
        }
        fall_transition (delay_template_12x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120, 10240");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "141.559, 229.037, 403.568, 752.036, 1448.25, 2839.88, 5621.53", \
            "141.559, 229.027, 403.566, 752.036, 1448.24, 2839.87, 5621.53", \
            "141.563, 229.037, 403.547, 752.005, 1448.25, 2839.83, 5621.53", \
            "141.575, 229.045, 403.57, 752.002, 1448.26, 2839.84, 5621.52", \
            "141.574, 229.034, 403.555, 752.044, 1448.22, 2839.88, 5621.42", \
            "141.588, 229.047, 403.572, 752.054, 1448.25, 2839.82, 5621.44", \
            "143.654, 229.144, 403.59, 752.007, 1448.27, 2839.84, 5621.53", \
            "171.448, 245.48, 407.591, 752.092, 1448.32, 2839.83, 5621.53", \
            "277.206, 327.916, 459.749, 769.244, 1448.38, 2839.98, 5621.53", \
            "535.437, 581.514, 658.62, 896.304, 1495.38, 2840.12, 5621.53", \
            "1049.55, 1120.78, 1205.94, 1333.57, 1774.89, 2949.39, 5622.35", \
            "2037, 2171.93, 2312.67, 2467.08, 2691.19, 3532.64, 5856.15" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_12x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120, 10240");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "115.78, 171.07, 281.374, 502.017, 943.143, 1825.33, 3589.67", \
            "116.727, 171.929, 281.99, 502.378, 943.828, 1826.03, 3590.37", \
            "120.345, 175.578, 285.479, 504.776, 945.312, 1828.62, 3592.97", \
            "128.354, 183.846, 294.042, 513.744, 952.164, 1832, 3597.13", \
            "144.655, 200.493, 311.061, 531.165, 970.309, 1847.4, 3609.36", \
            "177.694, 233.899, 344.897, 565.552, 1005.48, 1883.4, 3647.38", \
            "244.817, 301.203, 412.585, 633.759, 1074.55, 1954.09, 3718.07", \
            "379.319, 437.196, 548.558, 770.061, 1211.5, 2092.53, 3856.96", \
            "606.843, 696.618, 822.433, 1043.46, 1485.07, 2367.02, 4131.74", \
            "965.342, 1119.07, 1323.75, 1593.04, 2033.36, 2915.24, 4679.83", \
            "1501.22, 1776.55, 2130.46, 2572.99, 3132.99, 4013.4, 5776.35", \
            "2238.67, 2740.97, 3376.5, 4144.74, 5068.65, 6212.35, 7973.77" \
          );
        }
        rise_transition (delay_template_12x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120, 10240");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "150.978, 248.708, 444.148, 835.031, 1616.82, 3180.4, 6307", \
            "150.979, 248.7, 444.15, 835.043, 1616.82, 3180.34, 6306.99", \
            "150.968, 248.713, 444.154, 835.081, 1616.81, 3180.37, 6306.96", \
            "150.981, 248.714, 444.165, 835.036, 1616.81, 3180.32, 6307.01", \
            "150.973, 248.722, 444.174, 835.057, 1616.82, 3180.39, 6307.06", \
            "150.988, 248.729, 444.182, 835.093, 1616.84, 3180.39, 6307.03", \
            "157.396, 250.469, 444.183, 835.106, 1616.89, 3180.4, 6307.06", \
            "200.099, 279.982, 457.008, 835.728, 1616.85, 3180.47, 6306.96", \
            "331.278, 393.35, 536.594, 875.908, 1621.56, 3180.43, 6307.01", \
            "601.897, 678.932, 797.769, 1059.42, 1717.85, 3194.19, 6307.06", \
            "1138.44, 1242.45, 1391.41, 1618.61, 2111.23, 3403.71, 6339.91", \
            "2160.51, 2332, 2542.99, 2828.95, 3265.64, 4217.08, 6776.19" \
          );
        }
        cell_fall (delay_template_12x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120, 10240");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "101.277, 150.106, 247.316, 442.495, 832.237, 1611.63, 3170.39", \
            "103.762, 152.583, 249.27, 443.701, 834.202, 1613.6, 3172.37", \
            "108.552, 157.525, 254.476, 447.36, 836.115, 1617.29, 3176.07", \
            "117.918, 167.271, 264.792, 458.934, 845.485, 1624.04, 3180.29", \
            "136.65, 186.491, 284.467, 478.963, 866.44, 1641.53, 3193.39", \
            "174.729, 225.011, 323.609, 518.713, 906.902, 1680.82, 3240.68", \
            "252.392, 302.795, 401.9, 597.792, 987.129, 1762.86, 3320.86", \
            "410.014, 460.112, 559.287, 755.766, 1146.1, 1923.81, 3482.96", \
            "705.628, 775.319, 875.982, 1072.47, 1463.55, 2242.89, 3802.56", \
            "1204.73, 1335.2, 1498.89, 1707.93, 2098.95, 2879.44, 4439.59", \
            "2026, 2275.08, 2581.54, 2940.91, 3371.98, 4152.38, 5712.67", \
            "3335.61, 3810.09, 4392.8, 5065.77, 5822.59, 6700.72, 8259.82" \
          );
        }
        fall_transition (delay_template_12x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120, 10240");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "132.794, 219.717, 393.56, 741.219, 1436.56, 2827.3, 5608.17", \
            "132.795, 219.706, 393.543, 741.212, 1436.53, 2827.28, 5608.16", \
            "132.797, 219.715, 393.553, 741.246, 1436.55, 2827.21, 5608.16", \
            "132.794, 219.718, 393.545, 741.251, 1436.61, 2827.2, 5608.17", \
            "132.79, 219.718, 393.552, 741.204, 1436.63, 2827.38, 5608.12", \
            "132.812, 219.732, 393.541, 741.213, 1436.54, 2827.36, 5608.14", \
            "134.196, 219.744, 393.569, 741.276, 1436.55, 2827.23, 5608.16", \
            "161.327, 234.575, 396.583, 741.273, 1436.65, 2827.24, 5608.16", \
            "268.563, 316.627, 447.24, 756.871, 1436.72, 2827.41, 5608.16", \
            "525.714, 571.045, 646.183, 882.433, 1482, 2827.38, 5608.15", \
            "1042.6, 1110.18, 1193.81, 1320.07, 1759.67, 2934.45, 5608.71", \
            "2037.1, 2165.7, 2300.78, 2453.66, 2676.46, 3516.54, 5840.48" \
          );
        }
      }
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
        cell_rise (delay_template_11x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "192.888, 221.322, 274.988, 379.05, 587.101, 1001.68, 1830.46", \
            "195.376, 223.684, 277.32, 380.853, 587.42, 1003.25, 1832.02", \
            "200.227, 228.597, 282.236, 386.463, 593.25, 1006.57, 1835.19", \
            "209.748, 238.188, 291.908, 396.341, 603.046, 1014.9, 1843.04", \
            "228.875, 257.306, 311.1, 415.723, 622.683, 1034.73, 1857.59", \
            "267.475, 295.828, 349.595, 454.403, 661.813, 1074.95, 1899.08", \
            "345.424, 373.655, 427.357, 532.288, 740.086, 1153.95, 1980.34", \
            "502.878, 531.046, 584.726, 689.74, 897.88, 1312.67, 2140.95", \
            "811.918, 839.989, 893.474, 998.419, 1206.68, 1621.8, 2450.45", \
            "1352.21, 1383.08, 1437.69, 1541.92, 1747.99, 2161.64, 2990.57", \
            "2244.75, 2285.08, 2347.2, 2454.19, 2659.78, 3070.1, 3893.67" \
          );
        }
        rise_transition (delay_template_11x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "99.1073, 145.746, 239.88, 429.628, 810.546, 1573.13, 3098.54", \
            "99.1153, 145.743, 239.879, 429.633, 810.557, 1573.15, 3098.51", \
            "99.1173, 145.74, 239.881, 429.632, 810.57, 1573.14, 3098.49", \
            "99.1185, 145.74, 239.878, 429.629, 810.567, 1573.12, 3098.5", \
            "99.1254, 145.745, 239.872, 429.611, 810.556, 1573.13, 3098.55", \
            "99.1456, 145.775, 239.887, 429.61, 810.542, 1573.17, 3098.58", \
            "99.2404, 145.852, 239.923, 429.639, 810.564, 1573.12, 3098.58", \
            "99.4233, 145.971, 240.022, 429.672, 810.591, 1573.18, 3098.51", \
            "104.109, 149.053, 241.526, 430.048, 810.621, 1573.15, 3098.52", \
            "139.894, 179.034, 263.091, 441.837, 815.565, 1574.87, 3098.74", \
            "229.899, 261.837, 332.872, 494.165, 847.056, 1589, 3105.28" \
          );
        }
        cell_fall (delay_template_11x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "209.659, 237.457, 288.914, 387.498, 583.553, 973.494, 1752.35", \
            "212.057, 239.796, 291.13, 389.231, 583.937, 975.04, 1753.89", \
            "216.732, 244.548, 295.898, 394.55, 589.338, 977.954, 1756.99", \
            "225.888, 253.789, 305.276, 404.094, 598.811, 986.294, 1763.97", \
            "244.241, 272.149, 323.755, 422.784, 617.76, 1005.63, 1778.91", \
            "281.25, 309.079, 360.708, 459.971, 655.354, 1043.96, 1819.29", \
            "355.92, 383.635, 435.246, 534.707, 730.509, 1119.8, 1896.25", \
            "506.757, 534.439, 586.067, 685.665, 881.838, 1271.84, 2050.04", \
            "799.652, 827.624, 879.144, 978.703, 1175.12, 1565.87, 2345.65", \
            "1296.63, 1328.09, 1382.29, 1482.65, 1677.71, 2066.09, 2845.21", \
            "2096.14, 2136.31, 2198.19, 2303, 2499.45, 2886.79, 3660.49" \
          );
        }
        fall_transition (delay_template_11x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "103.171, 146.421, 232.633, 405.584, 752.731, 1447.96, 2838.7", \
            "103.161, 146.419, 232.638, 405.594, 752.724, 1447.93, 2838.68", \
            "103.168, 146.412, 232.637, 405.591, 752.699, 1447.94, 2838.62", \
            "103.158, 146.402, 232.631, 405.589, 752.714, 1447.97, 2838.67", \
            "103.167, 146.403, 232.627, 405.586, 752.731, 1447.97, 2838.71", \
            "103.199, 146.445, 232.633, 405.594, 752.739, 1447.93, 2838.69", \
            "103.302, 146.542, 232.697, 405.589, 752.747, 1447.99, 2838.7", \
            "103.536, 146.718, 232.805, 405.618, 752.721, 1447.98, 2838.68", \
            "110.047, 151.408, 235.613, 406.771, 752.891, 1448.04, 2838.75", \
            "147.766, 185.293, 262.933, 424.834, 762.185, 1451.96, 2839.64", \
            "235.423, 266.95, 334.787, 483.515, 804.009, 1474.64, 2851.27" \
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
