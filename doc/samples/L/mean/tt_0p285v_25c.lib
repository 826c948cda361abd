library (racorr_L_mean_tt_0p285v_25c) {
  comment : "mean view (typical plus the second-order mean addition of the local threshold shift) written by racorr char from its own ngspice runs";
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
  lu_table_template (delay_template_11x7_1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
    index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
  }
  lu_table_template (delay_template_10x7_2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560");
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
            "113.082, 153.811, 234.972, 396.992, 720.993, 1368.82, 2664.39", \
            "113.339, 154.247, 235.436, 397.317, 721.15, 1369.22, 2664.81", \
            "115.128, 156.313, 237.771, 399.789, 723.102, 1370.12, 2666.51", \
            "120.311, 161.864, 243.703, 406.038, 729.481, 1375.77, 2669.12", \
            "132.283, 174.13, 256.432, 419.322, 743.43, 1390.19, 2682.05", \
            "158.249, 200.111, 282.684, 446.083, 770.865, 1418.4, 2711.09", \
            "212.594, 254.402, 336.754, 500.315, 825.609, 1474.04, 2768.48", \
            "308.79, 361.228, 447.791, 610.658, 935.866, 1584.79, 2880.47", \
            "449.78, 531.243, 652.681, 833.92, 1158.81, 1807.13, 3103.21", \
            "640.264, 771.443, 963.225, 1230.17, 1604.97, 2255.31, 3549.73", \
            "875.354, 1085.32, 1393.9, 1817.87, 2381.76, 3147.56, 4448.4" \
          );
        }
        rise_transition (delay_template_11x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "150.271, 223.509, 369.965, 662.825, 1248.51, 2419.93, 4762.67", \
            "150.269, 223.517, 369.95, 662.801, 1248.5, 2419.88, 4762.59", \
            "150.271, 223.514, 369.962, 662.804, 1248.51, 2419.92, 4762.55", \
            "150.268, 223.507, 369.963, 662.826, 1248.53, 2419.91, 4762.58", \
            "150.267, 223.51, 369.95, 662.814, 1248.49, 2419.84, 4762.61", \
            "152.117, 224.117, 369.944, 662.811, 1248.55, 2419.87, 4762.55", \
            "172.463, 237.401, 375.312, 663.454, 1248.55, 2419.84, 4762.63", \
            "242.382, 296.425, 416.4, 682.789, 1251.66, 2419.85, 4762.69", \
            "395.171, 453.007, 555.669, 781.175, 1300.7, 2428.55, 4762.7", \
            "670.198, 752.162, 877.112, 1079.29, 1515.34, 2538.78, 4782.93", \
            "1132.05, 1269.65, 1461.3, 1726.89, 2130.28, 2986.13, 5016.04" \
          );
        }
        cell_fall (delay_template_11x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "43.3246, 58.3139, 88.523, 148.758, 270.047, 511.92, 995.631", \
            "45.6411, 60.8643, 90.8942, 150.634, 271.037, 513.759, 997.473", \
            "50.0942, 65.4811, 95.7578, 155.922, 275.869, 527.841, 1000.96", \
            "58.8767, 74.4711, 104.992, 165.36, 285.163, 525.562, 1033.38", \
            "76.5333, 92.3414, 123.149, 183.833, 304.288, 544.043, 1024.47", \
            "112.215, 128.334, 159.399, 220.453, 341.394, 582.021, 1061.77", \
            "178.432, 198.29, 232.187, 293.605, 415.039, 656.469, 1137.13", \
            "290.866, 323.396, 368.578, 439.252, 562.079, 804.124, 1286.33", \
            "465.295, 524.785, 605.613, 707.717, 852.847, 1099.06, 1582.31", \
            "725.36, 832.721, 979.672, 1164.39, 1384.88, 1679.64, 2173.03", \
            "1099.9, 1285.61, 1546.37, 1880.07, 2278.37, 2738.01, 3333.15" \
          );
        }
        fall_transition (delay_template_11x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "54.7413, 82.3773, 137.68, 248.241, 469.44, 911.79, 1796.48", \
            "54.7401, 82.3855, 137.666, 248.236, 469.402, 911.806, 1796.5", \
            "54.743, 82.3788, 137.667, 248.25, 469.445, 911.824, 1796.52", \
            "54.7406, 82.3878, 137.68, 248.252, 469.439, 911.8, 1796.65", \
            "55.3468, 82.5651, 137.674, 248.249, 469.445, 911.789, 1796.5", \
            "61.3475, 86.6435, 139.73, 248.624, 469.436, 911.812, 1796.5", \
            "88.2309, 108.191, 153.642, 255.74, 471.332, 911.806, 1796.55", \
            "158.895, 174.75, 210.443, 293.154, 489.726, 917.246, 1796.44", \
            "304.903, 327.055, 357.314, 421.157, 576.319, 959.328, 1809.75", \
            "570.941, 614.5, 667.313, 729.633, 847.115, 1145.21, 1900.07", \
            "1022.53, 1117.42, 1230.31, 1350.14, 1478.3, 1701.76, 2285.05" \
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
            "114.053, 154.959, 236.455, 398.828, 723.118, 1370.94, 2666.41", \
            "115.268, 156.236, 237.612, 399.668, 723.646, 1371.93, 2667.46", \
            "118.583, 159.67, 241.194, 403.372, 726.753, 1373.63, 2670.24", \
            "125.723, 166.956, 248.669, 411.069, 734.648, 1381.1, 2674.13", \
            "140.33, 181.698, 263.633, 426.368, 750.515, 1398.05, 2689.27", \
            "168.812, 210.208, 292.291, 455.321, 779.921, 1427.39, 2720", \
            "224.513, 265.885, 347.946, 511.093, 835.996, 1484.18, 2778.66", \
            "324.107, 373.147, 458.694, 621.87, 946.941, 1595.53, 2890.95", \
            "475.883, 549.935, 663.75, 842.257, 1168.53, 1817.43, 3113.52", \
            "681.887, 804.684, 984.402, 1237.64, 1606.97, 2261.01, 3557.66", \
            "935.724, 1139.66, 1437.05, 1842.06, 2381.38, 3136.83, 4445.73" \
          );
        }
        rise_transition (delay_template_11x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "150.272, 223.522, 369.949, 662.801, 1248.48, 2419.89, 4762.71", \
            "150.273, 223.517, 369.95, 662.831, 1248.48, 2419.94, 4762.66", \
            "150.271, 223.518, 369.951, 662.81, 1248.49, 2419.91, 4762.58", \
            "150.272, 223.51, 369.959, 662.816, 1248.5, 2419.89, 4762.69", \
            "150.281, 223.505, 369.963, 662.826, 1248.52, 2419.94, 4762.74", \
            "151.132, 223.63, 369.955, 662.838, 1248.53, 2419.82, 4762.58", \
            "162.419, 231.21, 372.934, 663.079, 1248.54, 2419.93, 4762.6", \
            "211.266, 271.979, 401.247, 676.233, 1250.68, 2419.95, 4762.74", \
            "337.468, 398.663, 511.132, 752.544, 1287.61, 2426.38, 4762.52", \
            "595.544, 672.557, 795.342, 1006.52, 1464.97, 2514.54, 4778.43", \
            "1065.38, 1183.32, 1353.76, 1602.27, 2008.46, 2896.27, 4970.2" \
          );
        }
        cell_fall (delay_template_11x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "45.3498, 60.4444, 90.8051, 151.225, 272.694, 514.726, 998.579", \
            "47.6407, 62.9212, 93.0682, 152.928, 273.489, 516.368, 1000.22", \
            "52.1344, 67.5051, 97.8975, 158.379, 278.155, 517.76, 1003.51", \
            "61.0665, 76.5713, 107.076, 167.512, 287.394, 527.827, 1006.1", \
            "78.9821, 94.6237, 125.338, 186.021, 306.163, 547.706, 1026.75", \
            "115.088, 130.91, 161.819, 222.778, 343.708, 584.368, 1064.12", \
            "182.661, 201.77, 234.971, 296.194, 417.512, 658.894, 1139.58", \
            "299.654, 329.461, 372.681, 442.394, 564.829, 806.743, 1288.89", \
            "483.456, 537.59, 613.643, 712.271, 856.248, 1101.96, 1585.06", \
            "760.703, 858.253, 996.118, 1173.99, 1390.05, 1683.29, 2176.06", \
            "1163.46, 1333.23, 1578.23, 1899.16, 2289, 2743.55, 3336.97" \
          );
        }
        fall_transition (delay_template_11x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "59.5936, 87.463, 143.042, 254.029, 475.619, 918.507, 1803.82", \
            "59.5955, 87.4475, 143.041, 254.03, 475.636, 918.513, 1803.82", \
            "59.6081, 87.4605, 143.033, 254.004, 475.663, 918.458, 1803.85", \
            "59.6091, 87.4701, 143.042, 254.016, 475.622, 918.55, 1803.76", \
            "60.2817, 87.7197, 143.064, 254.029, 475.615, 918.488, 1803.93", \
            "66.1436, 91.8307, 145.295, 254.467, 475.611, 918.493, 1803.79", \
            "92.1127, 112.958, 159.277, 261.765, 477.611, 918.559, 1803.9", \
            "160.883, 178.367, 215.444, 299.328, 496.341, 924.176, 1803.79", \
            "305.88, 329.002, 360.675, 426.37, 583.137, 966.632, 1817.39", \
            "571.649, 615.523, 669.487, 732.98, 852.942, 1152.88, 1908.02", \
            "1026.98, 1119.6, 1231.88, 1352.63, 1482.23, 1708.15, 2293.17" \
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
            "112.773, 153.743, 235.448, 398.022, 722.982, 1371.3, 2667.11", \
            "114.912, 156.08, 237.631, 399.787, 724.111, 1373.11, 2668.97", \
            "119.145, 160.452, 242.291, 404.918, 728.611, 1375.38, 2672.72", \
            "127.561, 169.026, 251.052, 413.826, 737.75, 1384.6, 2676.39", \
            "143.639, 185.247, 267.528, 430.679, 755.425, 1404.33, 2693.93", \
            "173.472, 215.121, 297.584, 461.127, 786.325, 1434.34, 2726.79", \
            "229.337, 270.87, 353.296, 516.99, 842.586, 1491.5, 2786.62", \
            "328.957, 375.937, 460.764, 624.338, 949.999, 1599.26, 2895.34", \
            "485.065, 551.955, 659.395, 835.559, 1162.11, 1811.45, 3107.97", \
            "702.513, 812.562, 976.538, 1215.69, 1580.3, 2234.59, 3531.43", \
            "965.787, 1155.58, 1431.76, 1808.55, 2320.96, 3068.32, 4377.8" \
          );
        }
        rise_transition (delay_template_11x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "150.268, 223.509, 369.962, 662.822, 1248.49, 2419.89, 4762.76", \
            "150.268, 223.515, 369.957, 662.832, 1248.48, 2419.93, 4762.7", \
            "150.278, 223.508, 369.948, 662.801, 1248.5, 2419.89, 4762.63", \
            "150.275, 223.511, 369.949, 662.809, 1248.5, 2419.84, 4762.76", \
            "150.269, 223.509, 369.963, 662.836, 1248.51, 2419.87, 4762.66", \
            "150.544, 223.528, 369.962, 662.818, 1248.48, 2419.91, 4762.71", \
            "157.532, 228.019, 371.647, 662.867, 1248.5, 2419.83, 4762.55", \
            "193.182, 257.584, 392.112, 672.354, 1250.2, 2419.91, 4762.65", \
            "295.112, 359.614, 480.338, 733.558, 1280.26, 2425.51, 4762.69", \
            "521.809, 599.087, 726.574, 951.353, 1431.64, 2501.58, 4777.85", \
            "980.121, 1088.34, 1249.58, 1495.83, 1919.46, 2840.23, 4950.18" \
          );
        }
        cell_fall (delay_template_11x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "47.7935, 63.2274, 93.9813, 154.813, 276.668, 519.027, 1003.13", \
            "49.9707, 65.5848, 96.11, 156.328, 277.261, 520.472, 1004.58", \
            "54.3936, 70.0694, 100.828, 161.744, 281.743, 521.635, 1007.67", \
            "63.353, 79.1138, 109.95, 170.74, 290.926, 531.569, 1010.04", \
            "81.4084, 97.2539, 128.243, 189.242, 309.68, 551.393, 1030.63", \
            "117.861, 133.736, 164.849, 226.07, 347.268, 588.171, 1068.07", \
            "186.608, 205.377, 238.272, 299.633, 421.164, 662.756, 1143.6", \
            "307.465, 335.332, 377.175, 446.267, 568.644, 810.701, 1293", \
            "499.499, 549.687, 621.88, 717.682, 860.637, 1106.1, 1589.28", \
            "791.824, 882.081, 1012.52, 1184.28, 1396.13, 1688.11, 2180.44", \
            "1219.82, 1377.47, 1609.5, 1919.21, 2300.91, 2750.38, 3342.07" \
          );
        }
        fall_transition (delay_template_11x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "63.7939, 91.7883, 147.492, 258.657, 480.632, 923.839, 1809.63", \
            "63.7712, 91.7443, 147.491, 258.667, 480.646, 923.85, 1809.64", \
            "63.7547, 91.753, 147.495, 258.675, 480.597, 923.882, 1809.65", \
            "63.7125, 91.7405, 147.519, 258.675, 480.644, 923.915, 1809.55", \
            "64.3031, 91.93, 147.487, 258.676, 480.641, 923.878, 1809.7", \
            "69.6238, 95.7534, 149.621, 259.129, 480.671, 923.851, 1809.56", \
            "93.7998, 115.567, 162.965, 266.236, 482.61, 923.884, 1809.6", \
            "159.308, 178.328, 217.081, 302.817, 500.945, 929.439, 1809.64", \
            "301.246, 325.341, 359.012, 427.789, 586.503, 971.639, 1823.17", \
            "564.216, 608.892, 664.31, 730.229, 853.73, 1156.4, 1913.32", \
            "1020.56, 1111.73, 1224.15, 1346.79, 1479.11, 1708.85, 2297.2" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.431949;
      rise_capacitance : 0.431793;
      fall_capacitance : 0.432105;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.376635;
      rise_capacitance : 0.375147;
      fall_capacitance : 0.378123;
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.385926;
      rise_capacitance : 0.384716;
      fall_capacitance : 0.387137;
    }
  }
  cell (INVx1_ASAP7_75t_L) {
    area : 0.04374;
    cell_leakage_power : 86.4857;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 81.2125;
      when : "(!A)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 91.7589;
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
        cell_rise (delay_template_11x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "46.8136, 72.2109, 122.692, 224.172, 427.764, 834.29, 1646.65", \
            "48.9045, 74.4127, 125.073, 225.939, 428.644, 835.879, 1648.91", \
            "53.0664, 78.7429, 129.546, 230.776, 432.73, 837.561, 1652.11", \
            "61.4797, 87.3351, 138.365, 239.804, 442.006, 846.197, 1655.38", \
            "78.6102, 104.605, 155.852, 257.566, 460.195, 864.387, 1673.09", \
            "113.487, 139.486, 190.881, 292.865, 495.968, 900.956, 1709.09", \
            "178.966, 209.308, 261.295, 363.436, 566.886, 972.696, 1782.74", \
            "285.635, 335.184, 400.179, 504.928, 708.55, 1114.92, 1926.29", \
            "445.69, 534.376, 645.074, 781.477, 992.217, 1398.78, 2211.04", \
            "673.283, 830.713, 1027.79, 1263.29, 1543.79, 1966.79, 2779.29", \
            "977.802, 1247.74, 1594.57, 2012.34, 2498.87, 3068.32, 3916" \
          );
        }
        rise_transition (delay_template_11x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "65.6127, 113.59, 209.547, 401.467, 785.315, 1553.02, 3088.53", \
            "65.6134, 113.592, 209.552, 401.471, 785.32, 1553.01, 3088.42", \
            "65.6148, 113.593, 209.556, 401.475, 785.331, 1553.02, 3088.39", \
            "65.6117, 113.593, 209.555, 401.484, 785.318, 1553.04, 3088.43", \
            "66.1999, 113.61, 209.558, 401.486, 785.34, 1553.03, 3088.45", \
            "73.2328, 117.094, 210.409, 401.484, 785.344, 1553.05, 3088.46", \
            "103.932, 138.924, 221.761, 404.679, 785.339, 1553.02, 3088.38", \
            "182.853, 210.959, 274.622, 433.367, 793.734, 1553.07, 3088.46", \
            "338.756, 376.65, 429.598, 548.96, 857.916, 1572.24, 3088.72", \
            "618.874, 687.958, 767.507, 869.966, 1099.4, 1707.87, 3129.73", \
            "1091.62, 1233.49, 1387.01, 1551.24, 1752.33, 2201.32, 3408.26" \
          );
        }
        cell_fall (delay_template_11x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "36.7621, 56.2067, 94.8189, 172.682, 329.135, 641.33, 1265.7", \
            "38.9932, 58.5233, 97.3983, 174.536, 329.992, 642.916, 1267.35", \
            "43.4239, 63.0933, 102.018, 179.613, 334.325, 644.605, 1266.99", \
            "52.3161, 72.1432, 111.267, 189.04, 343.978, 654.867, 1273.81", \
            "70.2843, 90.262, 129.581, 207.585, 362.92, 672.611, 1292.77", \
            "106.352, 126.705, 166.188, 244.449, 400.245, 710.689, 1329.81", \
            "172.567, 198.111, 239.615, 318.06, 474.188, 785.478, 1406.55", \
            "281.078, 325.279, 380.97, 465.465, 621.808, 933.67, 1556.11", \
            "447.588, 528.954, 628.31, 746.293, 917.187, 1229.31, 1852.69", \
            "690.698, 838.885, 1020.85, 1232.88, 1476.73, 1820.61, 2444.36", \
            "1027.42, 1287.33, 1615.51, 2002.25, 2441.25, 2937.43, 3627.49" \
          );
        }
        fall_transition (delay_template_11x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "48.8173, 84.5379, 155.975, 298.86, 584.623, 1156.12, 2299.1", \
            "48.8165, 84.5353, 155.979, 298.846, 584.615, 1156.2, 2299.13", \
            "48.8232, 84.5428, 155.977, 298.858, 584.58, 1156.12, 2299.23", \
            "48.8234, 84.5334, 155.976, 298.859, 584.617, 1156.08, 2299.12", \
            "49.8102, 84.7958, 155.981, 298.851, 584.62, 1156.13, 2299.05", \
            "57.6186, 89.1962, 157.626, 298.93, 584.613, 1156.12, 2299.14", \
            "87.8576, 112.163, 170.835, 303.93, 585.074, 1156.08, 2299.03", \
            "162.604, 182.042, 225.569, 336.26, 597.311, 1157.5, 2299.24", \
            "311.04, 339.226, 375.357, 455.563, 668.686, 1184.38, 2302.35", \
            "582.21, 637.63, 696.583, 765.379, 917.17, 1334.28, 2359.52", \
            "1043.73, 1168.01, 1292.26, 1413.43, 1547.6, 1841.39, 2665.45" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.521242;
      rise_capacitance : 0.521189;
      fall_capacitance : 0.521295;
    }
  }
  cell (NAND2xp5_ASAP7_75t_L) {
    area : 0.05832;
    cell_leakage_power : 79.8192;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 36.2889;
      when : "(!A * !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 81.1315;
      when : "(A * !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 79.5114;
      when : "(!A * B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 122.345;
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
        cell_rise (delay_template_10x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "51.6283, 71.3101, 110.291, 188.309, 344.845, 656.945, 1280.88", \
            "53.7096, 73.442, 112.417, 191.45, 345.468, 658.39, 1282.34", \
            "57.8588, 77.7313, 116.949, 194.742, 349.833, 659.676, 1288.09", \
            "66.2615, 86.286, 125.696, 203.749, 358.38, 669.115, 1288", \
            "83.3608, 103.507, 143.123, 221.456, 377.066, 686.225, 1307.43", \
            "118.138, 138.33, 178.079, 256.662, 412.708, 723.639, 1343.53", \
            "183.844, 207.425, 248.414, 327.137, 483.546, 795.091, 1416.38", \
            "295.087, 331.427, 383.742, 468.528, 625.081, 937.097, 1559.59", \
            "464.999, 529.328, 618.519, 734.494, 908.335, 1220.75, 1844.02", \
            "713.679, 826.298, 983.54, 1186.22, 1434.65, 1787.35, 2411.96" \
          );
        }
        rise_transition (delay_template_10x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "69.9294, 107.036, 181.002, 328.589, 623.286, 1212.13, 2389.23", \
            "69.9364, 107.026, 180.999, 328.605, 623.277, 1212.13, 2389.24", \
            "69.9302, 107.031, 180.996, 328.598, 623.254, 1212.12, 2389.57", \
            "69.925, 107.03, 181.002, 328.597, 623.264, 1212.09, 2389.26", \
            "70.4753, 107.148, 181.023, 328.588, 623.264, 1212.12, 2389.17", \
            "76.6428, 111.041, 182.68, 328.71, 623.308, 1212.09, 2389.19", \
            "104.63, 132.947, 196.292, 334.713, 624.063, 1212.19, 2389.23", \
            "178.208, 202.739, 253.213, 370.886, 639.718, 1214.83, 2389.35", \
            "328.162, 361.162, 407.144, 499.639, 722.643, 1250.48, 2395.94", \
            "595.422, 655.261, 729.772, 821.48, 996.238, 1427.62, 2472.33" \
          );
        }
        cell_fall (delay_template_10x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "51.3748, 71.6461, 112.016, 193.129, 356.247, 681.878, 1333.21", \
            "53.6729, 73.9748, 114.834, 195.138, 357.332, 683.72, 1335.08", \
            "58.1717, 78.5983, 119.218, 200.23, 362.142, 685.745, 1338.82", \
            "67.0836, 87.6435, 128.435, 209.637, 371.47, 695.419, 1341.77", \
            "84.1761, 104.859, 145.833, 227.304, 389.598, 713.32, 1360.59", \
            "116.871, 137.613, 178.728, 260.44, 423.248, 747.946, 1395.46", \
            "177.617, 200.769, 243.092, 324.98, 488.063, 813.421, 1462.66", \
            "277.994, 313.367, 366.347, 453.231, 616.646, 942.493, 1592.91", \
            "427.638, 489.84, 576.706, 694.952, 872.74, 1199.55, 1850.92", \
            "630.466, 744.302, 899.282, 1097.31, 1350, 1711.33, 2365.17" \
          );
        }
        fall_transition (delay_template_10x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "64.2457, 100.604, 173.288, 318.668, 609.434, 1190.99, 2353.99", \
            "64.2512, 100.594, 173.307, 318.681, 609.455, 1190.96, 2354.06", \
            "64.2501, 100.599, 173.3, 318.679, 609.442, 1191.01, 2354", \
            "64.2494, 100.61, 173.296, 318.688, 609.467, 1190.93, 2354.08", \
            "64.2993, 100.598, 173.318, 318.706, 609.438, 1191.04, 2353.87", \
            "67.2679, 102.368, 174.014, 318.692, 609.394, 1190.94, 2353.99", \
            "84.9938, 116.327, 182.633, 322.151, 609.771, 1190.97, 2354.03", \
            "138.294, 168.049, 225.401, 349.291, 620.776, 1192.83, 2353.73", \
            "257.772, 295.919, 352.571, 455.231, 688.546, 1220.38, 2358.56", \
            "503.183, 559.739, 633.654, 737.368, 924.022, 1370.72, 2421.55" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_10x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "50.2318, 69.9135, 108.82, 186.664, 342.997, 654.934, 1278.75", \
            "52.2655, 72.0771, 111.054, 190.004, 343.931, 656.646, 1280.48", \
            "56.193, 76.2534, 115.534, 193.342, 348.451, 658.21, 1286.15", \
            "64.2064, 84.5212, 124.102, 202.213, 356.876, 667.703, 1286.56", \
            "80.8455, 101.305, 141.197, 219.694, 375.381, 684.667, 1305.96", \
            "115.256, 135.654, 175.688, 254.546, 410.767, 721.811, 1341.83", \
            "179.548, 203.929, 245.543, 324.535, 481.241, 793.003, 1414.44", \
            "285.922, 325.354, 379.628, 465.443, 622.274, 934.627, 1557.38", \
            "446.189, 516.417, 610.642, 729.859, 904.964, 1217.79, 1841.42", \
            "677.922, 800.97, 967.492, 1176.97, 1429.59, 1783.75, 2408.86" \
          );
        }
        rise_transition (delay_template_10x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "64.1046, 100.867, 174.407, 321.481, 615.627, 1203.91, 2380.48", \
            "64.1055, 100.869, 174.402, 321.491, 615.628, 1203.91, 2380.49", \
            "64.1071, 100.871, 174.401, 321.472, 615.625, 1203.92, 2380.29", \
            "64.1074, 100.876, 174.4, 321.48, 615.605, 1203.91, 2380.5", \
            "64.5395, 100.878, 174.405, 321.489, 615.623, 1203.89, 2380.45", \
            "70.7221, 104.66, 175.801, 321.482, 615.613, 1203.91, 2380.45", \
            "99.7814, 126.779, 189.203, 327.223, 616.285, 1203.93, 2380.36", \
            "174.991, 197.871, 246.794, 363.061, 631.519, 1206.38, 2380.53", \
            "324.959, 357.336, 401.93, 492.832, 714.249, 1241.51, 2386.89", \
            "591.289, 651.439, 725.243, 815.899, 988.711, 1418.58, 2462.87" \
          );
        }
        cell_fall (delay_template_10x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "53.2542, 73.7165, 114.4, 195.766, 358.797, 684.501, 1335.88", \
            "54.7652, 75.2926, 116.069, 196.95, 359.403, 685.66, 1337.05", \
            "58.2995, 79.0256, 119.869, 201.021, 362.937, 687.121, 1339.88", \
            "65.6769, 86.6499, 127.766, 209.19, 371.198, 695.098, 1342.83", \
            "80.9521, 102.134, 143.552, 225.335, 387.88, 711.799, 1359.48", \
            "112.505, 133.723, 175.344, 257.467, 420.512, 745.32, 1393.13", \
            "171.196, 196.353, 239.662, 321.928, 485.355, 810.882, 1460.2", \
            "264.664, 305.594, 363.182, 451.75, 615.196, 941.173, 1591.66", \
            "401.941, 472.402, 568.74, 695.158, 875.66, 1201.82, 1852.84", \
            "590.281, 712.266, 878.623, 1091.22, 1357.62, 1723.33, 2375.07" \
          );
        }
        fall_transition (delay_template_10x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "64.2451, 100.6, 173.286, 318.657, 609.43, 1190.92, 2353.9", \
            "64.2532, 100.59, 173.274, 318.65, 609.419, 1190.98, 2354.01", \
            "64.2485, 100.602, 173.278, 318.68, 609.419, 1190.98, 2354.01", \
            "64.2428, 100.588, 173.299, 318.685, 609.479, 1190.95, 2354.03", \
            "64.6225, 100.627, 173.303, 318.681, 609.395, 1191.02, 2353.87", \
            "71.001, 104.286, 174.636, 318.685, 609.423, 1190.86, 2354.11", \
            "99.8631, 126.857, 188.414, 324.046, 610.003, 1190.94, 2354.03", \
            "172.627, 196.843, 246.175, 360.927, 625.225, 1193.34, 2353.95", \
            "315.673, 349.479, 399.457, 490.188, 709.225, 1228.26, 2359.66", \
            "573.737, 632.836, 707.868, 808.41, 981.81, 1407.03, 2436.27" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.4016;
      rise_capacitance : 0.408463;
      fall_capacitance : 0.394737;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.436133;
      rise_capacitance : 0.436172;
      fall_capacitance : 0.436095;
    }
  }
  cell (NOR2xp33_ASAP7_75t_L) {
    area : 0.05832;
    cell_leakage_power : 50.4318;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 54.2713;
      when : "(!A * !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 59.5202;
      when : "(A * !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 61.3508;
      when : "(!A * B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 26.5848;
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
      capacitance : 0.279231;
      rise_capacitance : 0.278241;
      fall_capacitance : 0.28022;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.309629;
      rise_capacitance : 0.309589;
      fall_capacitance : 0.30967;
    }
  }
  cell (HB1xp67_ASAP7_75t_L) {
    area : 0.05832;
    cell_leakage_power : 86.4776;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 88.2596;
      when : "(!A)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 84.6956;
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
        cell_rise (delay_template_10x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "134.438, 156.079, 196.355, 275.023, 431.765, 743.77, 1367.5", \
            "136.731, 158.391, 198.926, 276.702, 432.13, 745.216, 1368.96", \
            "141.063, 162.669, 203.136, 281.616, 437.14, 750.186, 1371.92", \
            "149.697, 171.323, 211.888, 290.562, 446.057, 756.045, 1378.05", \
            "167.126, 188.753, 229.41, 308.272, 464.07, 774.415, 1393.89", \
            "202.622, 224.23, 264.908, 343.953, 500.235, 811.251, 1431.53", \
            "272.821, 294.383, 335.045, 414.212, 570.841, 882.562, 1504.89", \
            "401.682, 423.578, 464.453, 543.465, 700.114, 1012.52, 1636.36", \
            "625.865, 649.316, 690.831, 769.749, 926.275, 1238.14, 1861.99", \
            "974.034, 1003.93, 1050.58, 1131.88, 1287.68, 1597.58, 2220.33" \
          );
        }
        rise_transition (delay_template_10x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "75.8071, 111.525, 183.691, 329.499, 622.782, 1210.76, 2387.17", \
            "75.8315, 111.51, 183.667, 329.516, 622.791, 1210.77, 2387.11", \
            "75.8135, 111.513, 183.699, 329.479, 622.821, 1210.81, 2387.07", \
            "75.8333, 111.525, 183.703, 329.465, 622.855, 1210.74, 2387.07", \
            "75.8907, 111.529, 183.677, 329.468, 622.782, 1210.75, 2387.05", \
            "75.9083, 111.562, 183.709, 329.493, 622.752, 1210.76, 2387.06", \
            "76.6195, 112.035, 183.923, 329.584, 622.835, 1210.67, 2387.05", \
            "81.7892, 116.169, 186.529, 330.905, 623.347, 1210.93, 2387.06", \
            "101.619, 132.439, 198.258, 338.001, 626.82, 1212.3, 2387.96", \
            "159.519, 184.197, 241.026, 368.221, 644.181, 1220.75, 2391.35" \
          );
        }
        cell_fall (delay_template_10x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "152.909, 171.458, 204.518, 266.514, 388.755, 630.952, 1113.99", \
            "155.036, 173.479, 206.287, 268.042, 389.098, 632.253, 1115.28", \
            "159.08, 177.606, 210.653, 272.595, 393.653, 634.292, 1117.96", \
            "167.222, 185.789, 218.913, 281.034, 402.095, 642.266, 1123.46", \
            "183.866, 202.438, 235.647, 297.924, 419.237, 659.715, 1138.7", \
            "217.947, 236.506, 269.762, 332.218, 453.915, 695.072, 1175.37", \
            "286.77, 305.33, 338.636, 401.264, 523.365, 765.39, 1247.59", \
            "414.824, 434.052, 467.888, 530.626, 652.773, 895.361, 1379.23", \
            "635.861, 657.129, 692.504, 756.099, 878.441, 1121.03, 1604.71", \
            "973.805, 1001.51, 1043.18, 1111.27, 1235.38, 1476.97, 1959.9" \
          );
        }
        fall_transition (delay_template_10x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "71.9789, 99.1727, 153.281, 262.194, 481.81, 923.112, 1807.68", \
            "72.0017, 99.1658, 153.292, 262.18, 481.771, 923.166, 1807.79", \
            "71.9974, 99.1662, 153.299, 262.163, 481.721, 923.134, 1807.96", \
            "72.0065, 99.1577, 153.278, 262.172, 481.707, 923.135, 1807.87", \
            "72.0406, 99.1748, 153.368, 262.229, 481.719, 923.104, 1807.53", \
            "72.0308, 99.3368, 153.441, 262.18, 481.721, 923.109, 1807.63", \
            "72.5962, 99.5885, 153.511, 262.301, 481.691, 923.166, 1807.75", \
            "78.8668, 104.916, 157.279, 264.654, 482.857, 923.465, 1807.87", \
            "100.256, 123.467, 172.223, 275.343, 489.38, 926.708, 1809.37", \
            "158.458, 177.854, 220.272, 313.535, 514.897, 942.315, 1816.75" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.282321;
      rise_capacitance : 0.282278;
      fall_capacitance : 0.282364;
    }
  }
}
