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
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_11x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "114.053, 154.949, 236.455, 398.774, 723.118, 1370.91, 2666.41", \
            "115.175, 156.13, 237.499, 399.438, 723.499, 1371.7, 2667.34", \
            "118.583, 159.678, 241.194, 403.205, 726.753, 1373.4, 2670.24", \
            "125.543, 166.768, 248.359, 410.52, 734.267, 1380.15, 2673.48", \
            "140.33, 181.807, 263.633, 426.134, 750.515, 1396.2, 2689.27", \
            "168.934, 210.469, 292.158, 454.799, 779.097, 1425.09, 2718.29", \
            "224.513, 266.285, 347.946, 511.279, 835.996, 1482.63, 2778.66", \
            "325.677, 375.973, 459.433, 623.127, 946.762, 1592.95, 2887.27", \
            "475.883, 550.369, 663.75, 844.658, 1168.53, 1817.7, 3113.52", \
            "683.109, 806.776, 986.566, 1245.72, 1615.89, 2267.28, 3557.66", \
            "935.724, 1139.58, 1437.05, 1844.41, 2381.38, 3154.93, 4445.73" \
          );
        }
        rise_transition (delay_template_11x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "150.272, 223.511, 369.949, 662.817, 1248.48, 2419.9, 4762.71", \
            "150.271, 223.513, 369.949, 662.807, 1248.48, 2419.86, 4762.64", \
            "150.271, 223.511, 369.951, 662.818, 1248.49, 2419.85, 4762.58", \
            "150.276, 223.521, 369.955, 662.826, 1248.51, 2419.91, 4762.63", \
            "150.281, 223.528, 369.963, 662.835, 1248.52, 2419.93, 4762.74", \
            "150.18, 223.386, 370.145, 662.998, 1248.53, 2419.94, 4762.65", \
            "162.419, 231.167, 372.934, 663.16, 1248.54, 2419.92, 4762.6", \
            "211.887, 271.257, 399.71, 673.382, 1248.09, 2418.73, 4762.46", \
            "337.468, 400.85, 511.132, 751.161, 1287.61, 2422.06, 4762.52", \
            "595.433, 674.378, 798.62, 1008.27, 1456.67, 2498.18, 4767.91", \
            "1065.38, 1184.29, 1353.76, 1604.64, 2008.46, 2882.61, 4970.2" \
          );
        }
        cell_fall (delay_template_11x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "45.3498, 60.4366, 90.8051, 151.147, 272.694, 514.643, 998.579", \
            "47.521, 62.8028, 92.8924, 152.559, 273.16, 515.908, 999.981", \
            "52.1344, 67.5703, 97.8975, 157.967, 278.155, 517.173, 1003.51", \
            "61.0953, 76.6319, 106.906, 167.011, 286.581, 526.101, 1004.65", \
            "78.9821, 94.8702, 125.338, 185.915, 306.163, 544.994, 1026.75", \
            "114.812, 131.332, 162.299, 223.262, 343.096, 582.137, 1061.64", \
            "182.661, 202.857, 234.971, 297.203, 417.512, 658.56, 1139.58", \
            "299.907, 332.935, 378.75, 445.387, 565.917, 808.536, 1287.78", \
            "483.456, 537.613, 613.643, 721.513, 856.248, 1104.12, 1585.06", \
            "760.76, 858.452, 996.471, 1182.88, 1408.46, 1699.16, 2178.37", \
            "1163.46, 1332.88, 1578.23, 1899.57, 2289, 2773.76, 3336.97" \
          );
        }
        fall_transition (delay_template_11x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "59.5936, 87.4467, 143.042, 253.995, 475.619, 918.512, 1803.82", \
            "59.603, 87.4646, 143.039, 253.999, 475.681, 918.537, 1803.8", \
            "59.6081, 87.4625, 143.033, 254.023, 475.663, 918.692, 1803.85", \
            "59.9323, 87.6986, 143.053, 254.027, 475.677, 918.572, 1803.93", \
            "60.2817, 87.9678, 143.064, 254.037, 475.615, 918.497, 1803.93", \
            "64.8245, 90.2213, 143.857, 254.376, 476.616, 919.46, 1803.84", \
            "92.1127, 112.527, 159.277, 260.155, 477.611, 920.498, 1803.9", \
            "165.963, 182.626, 212.09, 293.999, 491.438, 918.977, 1809.29", \
            "305.88, 329.384, 360.675, 423.063, 583.137, 959.736, 1817.39", \
            "572.958, 617.146, 670.654, 749.579, 852.472, 1136.18, 1892.28", \
            "1026.98, 1120.35, 1231.88, 1353.25, 1482.23, 1711.15, 2293.17" \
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
            "112.773, 153.733, 235.448, 397.967, 722.982, 1371.23, 2667.11", \
            "114.824, 155.984, 237.539, 399.577, 723.897, 1372.84, 2668.8", \
            "119.145, 160.469, 242.291, 404.661, 728.611, 1375.08, 2672.72", \
            "127.426, 168.877, 250.773, 413.298, 737.28, 1383.61, 2675.45", \
            "143.639, 185.361, 267.528, 430.517, 755.425, 1401.13, 2693.93", \
            "173.613, 215.399, 297.468, 460.671, 785.631, 1432.09, 2725.38", \
            "229.337, 271.288, 353.296, 517.178, 842.586, 1490.04, 2786.62", \
            "330.27, 378.402, 461.448, 625.497, 949.709, 1596.65, 2891.69", \
            "485.065, 552.406, 659.395, 838.055, 1162.11, 1811.71, 3107.97", \
            "705.012, 815.55, 978.955, 1223.04, 1588.95, 2240.69, 3531.23", \
            "965.787, 1155.99, 1431.76, 1811.29, 2320.96, 3085.32, 4377.8" \
          );
        }
        rise_transition (delay_template_11x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "150.268, 223.517, 369.962, 662.83, 1248.49, 2419.93, 4762.76", \
            "150.274, 223.517, 369.958, 662.818, 1248.5, 2419.89, 4762.68", \
            "150.278, 223.521, 369.948, 662.829, 1248.5, 2419.9, 4762.63", \
            "150.273, 223.52, 369.958, 662.835, 1248.51, 2419.93, 4762.58", \
            "150.269, 223.518, 369.963, 662.832, 1248.51, 2419.94, 4762.66", \
            "150.139, 223.465, 370.179, 663.03, 1248.51, 2419.89, 4762.54", \
            "157.532, 227.985, 371.647, 663.215, 1248.5, 2419.89, 4762.55", \
            "193.049, 256.711, 390.818, 670.087, 1247.97, 2418.96, 4762.59", \
            "295.112, 361.39, 480.338, 732.552, 1280.26, 2422.09, 4762.69", \
            "520.845, 600.003, 729.007, 953.106, 1423.69, 2487.77, 4768.86", \
            "980.121, 1089.3, 1249.58, 1497.41, 1919.46, 2827.05, 4950.18" \
          );
        }
        cell_fall (delay_template_11x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "47.7935, 63.2252, 93.9813, 154.758, 276.668, 518.95, 1003.13", \
            "49.8441, 65.4658, 95.93, 155.979, 276.929, 520.024, 1004.34", \
            "54.3936, 70.1365, 100.828, 161.267, 281.743, 521.063, 1007.67", \
            "63.3743, 79.1659, 109.767, 170.244, 290.104, 529.866, 1008.59", \
            "81.4084, 97.5008, 128.243, 189.144, 309.68, 548.767, 1030.63", \
            "117.438, 134.128, 165.345, 226.557, 346.629, 585.954, 1065.59", \
            "186.608, 205.983, 238.272, 300.68, 421.164, 662.446, 1143.6", \
            "308.032, 339.179, 383.174, 449.037, 569.839, 812.561, 1291.87", \
            "499.499, 549.702, 621.88, 727.036, 860.637, 1108.47, 1589.28", \
            "791.99, 882.294, 1012.86, 1193.53, 1415.28, 1703.67, 2182.89", \
            "1219.82, 1377.12, 1609.5, 1919.52, 2300.91, 2780.93, 3342.07" \
          );
        }
        fall_transition (delay_template_11x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "63.7939, 91.7474, 147.492, 258.692, 480.632, 924.006, 1809.63", \
            "63.7742, 91.7451, 147.498, 258.686, 480.579, 923.971, 1809.66", \
            "63.7547, 91.7258, 147.495, 258.693, 480.597, 923.942, 1809.65", \
            "64.0837, 91.9639, 147.469, 258.696, 480.582, 923.861, 1809.82", \
            "64.3031, 92.1908, 147.487, 258.702, 480.641, 924.033, 1809.7", \
            "68.2687, 94.2077, 148.255, 259.169, 481.608, 924.911, 1809.73", \
            "93.7998, 115.227, 162.965, 264.728, 482.61, 925.732, 1809.6", \
            "164.951, 182.147, 213.4, 297.288, 496.037, 924.32, 1815.14", \
            "301.246, 326, 359.012, 423.631, 586.503, 964.764, 1823.17", \
            "565.452, 610.356, 665.904, 746.923, 852.268, 1139.56, 1897.63", \
            "1020.56, 1112.33, 1224.15, 1347.32, 1479.11, 1711.09, 2297.2" \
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
            "46.8136, 72.1944, 122.692, 224.119, 427.764, 834.068, 1646.65", \
            "48.849, 74.3201, 124.98, 225.72, 428.503, 835.566, 1648.47", \
            "53.0664, 78.7246, 129.546, 230.641, 432.73, 837.297, 1652.11", \
            "61.4867, 87.3056, 138.212, 239.392, 441.657, 845.282, 1654.8", \
            "78.6102, 104.712, 155.852, 257.38, 460.195, 863.725, 1673.09", \
            "113.257, 139.645, 191.029, 292.779, 495.453, 899.207, 1707.64", \
            "178.966, 209.41, 261.295, 363.821, 566.886, 971.784, 1782.74", \
            "285.707, 337.347, 402.446, 505.936, 709.247, 1114.55, 1924.31", \
            "445.69, 534.47, 645.074, 786.949, 992.217, 1400.26, 2211.04", \
            "673.358, 831.028, 1028.18, 1271.14, 1556.19, 1971.13, 2782.13", \
            "977.802, 1247.64, 1594.57, 2012.89, 2498.87, 3093.57, 3916" \
          );
        }
        rise_transition (delay_template_11x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "65.6127, 113.587, 209.547, 401.466, 785.315, 1553.02, 3088.53", \
            "65.6126, 113.591, 209.552, 401.473, 785.325, 1553.04, 3088.41", \
            "65.6148, 113.59, 209.556, 401.48, 785.331, 1553.02, 3088.39", \
            "65.9035, 113.839, 209.558, 401.483, 785.333, 1552.98, 3088.4", \
            "66.1999, 114.091, 209.558, 401.484, 785.34, 1553.03, 3088.45", \
            "72.7925, 116.337, 209.879, 401.783, 785.339, 1553.04, 3088.4", \
            "103.932, 138.634, 221.761, 403.438, 785.339, 1553.06, 3088.38", \
            "185.507, 211.739, 272.232, 429.365, 790.388, 1553, 3088.51", \
            "338.756, 378.207, 429.598, 544.7, 857.916, 1566.21, 3088.72", \
            "620.187, 690.367, 770.997, 877.092, 1090.06, 1691.61, 3116.43", \
            "1091.62, 1234.61, 1387.01, 1554.53, 1752.33, 2182.75, 3408.26" \
          );
        }
        cell_fall (delay_template_11x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "36.7621, 56.1897, 94.8189, 172.611, 329.135, 641.253, 1265.7", \
            "38.9292, 58.4172, 97.2179, 174.235, 329.782, 642.179, 1265.37", \
            "43.4239, 63.0874, 102.018, 179.447, 334.325, 643.254, 1266.99", \
            "52.3634, 72.173, 111.119, 188.557, 343.509, 652.071, 1271.12", \
            "70.2843, 90.4267, 129.581, 207.437, 362.92, 671.773, 1292.77", \
            "106.524, 127.06, 166.495, 244.631, 399.784, 708.744, 1327.98", \
            "172.567, 199.496, 239.615, 318.721, 474.188, 784.71, 1406.55", \
            "281.141, 327.687, 385.174, 467.206, 623.112, 934.401, 1554.41", \
            "447.588, 529.041, 628.31, 754.58, 917.187, 1231.96, 1852.69", \
            "690.77, 839.246, 1021.15, 1241.53, 1493.93, 1827.85, 2449.62", \
            "1027.42, 1287.25, 1615.51, 2002.81, 2441.25, 2971.29, 3627.49" \
          );
        }
        fall_transition (delay_template_11x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "48.8173, 84.5291, 155.975, 298.856, 584.623, 1156.11, 2299.1", \
            "48.8243, 84.5412, 155.971, 298.828, 584.597, 1156.14, 2299.14", \
            "48.8232, 84.5398, 155.977, 298.844, 584.58, 1156.1, 2299.23", \
            "49.1466, 84.8216, 155.982, 298.858, 584.603, 1156.09, 2299.02", \
            "49.8102, 85.0984, 155.981, 298.858, 584.62, 1156.1, 2299.05", \
            "56.8325, 88.0365, 156.68, 299.089, 584.835, 1156.34, 2299.13", \
            "87.8576, 111.275, 170.835, 302.468, 585.074, 1156.59, 2299.03", \
            "164.476, 184.887, 222.818, 331.627, 593.289, 1155.89, 2300.8", \
            "311.04, 339.708, 375.357, 450.312, 668.686, 1177.96, 2302.35", \
            "583.402, 638.832, 697.426, 776.843, 907.797, 1316.78, 2344.54", \
            "1043.73, 1168.47, 1292.26, 1414.01, 1547.6, 1823.14, 2665.45" \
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
            "51.6283, 71.3103, 110.291, 188.253, 344.845, 656.879, 1280.88", \
            "53.6191, 73.3387, 112.276, 189.712, 345.243, 658.526, 1283.97", \
            "57.8588, 77.7511, 116.949, 194.617, 349.833, 660.209, 1288.09", \
            "66.254, 86.2779, 125.5, 203.297, 358.366, 668.392, 1288.87", \
            "83.3608, 103.679, 143.123, 221.361, 377.066, 686.168, 1307.43", \
            "117.768, 138.538, 178.343, 256.821, 412.2, 721.65, 1341.58", \
            "183.844, 207.711, 248.414, 327.811, 483.546, 794.369, 1416.38", \
            "295.289, 334.422, 388.308, 470.19, 626.261, 937.723, 1557.76", \
            "464.999, 529.36, 618.519, 743.557, 908.335, 1223.26, 1844.02", \
            "713.679, 826.251, 983.54, 1186.51, 1434.65, 1783.19, 2411.96" \
          );
        }
        rise_transition (delay_template_10x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "69.9294, 107.032, 181.002, 328.579, 623.286, 1212.16, 2389.23", \
            "69.923, 107.037, 180.998, 328.569, 623.275, 1212.2, 2389.47", \
            "69.9302, 107.033, 180.996, 328.57, 623.254, 1212.26, 2389.57", \
            "70.1923, 107.242, 181.012, 328.599, 623.266, 1212.19, 2389.44", \
            "70.4753, 107.452, 181.023, 328.624, 623.264, 1212.12, 2389.17", \
            "75.6787, 109.828, 181.675, 328.978, 623.622, 1212.48, 2389.2", \
            "104.63, 132.714, 196.292, 333.133, 624.063, 1212.8, 2389.23", \
            "182.569, 205.026, 249.857, 365.665, 635.256, 1212.09, 2392.57", \
            "328.162, 361.978, 407.144, 494.217, 722.643, 1243.94, 2395.94", \
            "595.422, 655.491, 729.772, 837.279, 996.238, 1420.65, 2472.33" \
          );
        }
        cell_fall (delay_template_10x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "51.3748, 71.6418, 112.016, 193.057, 356.247, 681.794, 1333.21", \
            "53.591, 73.8729, 114.233, 194.858, 357.087, 683.357, 1334.9", \
            "58.1717, 78.6135, 119.218, 200.087, 362.142, 685.255, 1338.82", \
            "67.0778, 87.6407, 128.235, 209.14, 370.777, 694.185, 1340.5", \
            "84.1761, 105.042, 145.833, 227.159, 389.598, 712.05, 1360.59", \
            "116.94, 138.046, 178.901, 260.465, 422.59, 745.719, 1393.6", \
            "177.617, 201.894, 243.092, 325.647, 488.063, 812.504, 1462.66", \
            "278.389, 315.248, 369.439, 455.728, 617.729, 942.746, 1590.7", \
            "427.638, 490.123, 576.706, 699.428, 872.74, 1201.94, 1850.92", \
            "630.466, 744.751, 899.282, 1098.64, 1350, 1716, 2365.17" \
          );
        }
        fall_transition (delay_template_10x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "64.2457, 100.601, 173.288, 318.681, 609.434, 1190.93, 2353.99", \
            "64.2445, 100.607, 173.286, 318.674, 609.427, 1190.99, 2353.93", \
            "64.2501, 100.607, 173.3, 318.676, 609.442, 1190.94, 2354", \
            "64.2737, 100.622, 173.321, 318.688, 609.415, 1190.95, 2353.82", \
            "64.2993, 100.657, 173.318, 318.704, 609.438, 1190.86, 2353.87", \
            "66.5155, 101.459, 173.198, 318.57, 609.608, 1191.12, 2353.94", \
            "84.9938, 116.183, 182.633, 321.217, 609.771, 1191.3, 2354.03", \
            "139.983, 170.4, 223.798, 346.278, 617.815, 1188.63, 2355.92", \
            "257.772, 295.987, 352.571, 453.585, 688.546, 1216.37, 2358.56", \
            "503.183, 559.432, 633.654, 744.087, 924.022, 1364.54, 2421.55" \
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
            "50.2318, 69.906, 108.82, 186.601, 342.997, 654.863, 1278.75", \
            "52.1764, 71.9657, 110.91, 188.304, 343.707, 656.721, 1281.92", \
            "56.193, 76.266, 115.534, 193.201, 348.451, 658.639, 1286.15", \
            "64.2029, 84.5157, 123.909, 201.744, 356.881, 666.918, 1287.23", \
            "80.8455, 101.475, 141.197, 219.581, 375.381, 684.56, 1305.96", \
            "114.935, 135.889, 175.96, 254.699, 410.268, 719.806, 1339.89", \
            "179.548, 204.804, 245.543, 325.204, 481.241, 792.261, 1414.44", \
            "285.989, 328.16, 384.523, 467.133, 623.458, 935.244, 1555.56", \
            "446.189, 516.491, 610.642, 739.037, 904.964, 1220.26, 1841.42", \
            "677.922, 801.003, 967.492, 1177.25, 1429.59, 1779.79, 2408.86" \
          );
        }
        rise_transition (delay_template_10x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "64.1046, 100.872, 174.407, 321.475, 615.627, 1203.92, 2380.48", \
            "64.1096, 100.875, 174.401, 321.475, 615.623, 1203.84, 2380.38", \
            "64.1071, 100.872, 174.401, 321.461, 615.625, 1203.84, 2380.29", \
            "64.3211, 101.044, 174.405, 321.444, 615.616, 1203.9, 2380.35", \
            "64.5395, 101.22, 174.405, 321.461, 615.623, 1203.89, 2380.45", \
            "69.6569, 103.202, 174.9, 321.913, 615.983, 1204.13, 2380.4", \
            "99.7814, 126.481, 189.203, 325.629, 616.285, 1204.52, 2380.36", \
            "178.8, 201.038, 243.479, 357.904, 626.893, 1203.8, 2383.66", \
            "324.959, 357.817, 401.93, 487.177, 714.249, 1234.74, 2386.89", \
            "591.289, 651.594, 725.243, 832.055, 988.711, 1411.38, 2462.87" \
          );
        }
        cell_fall (delay_template_10x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "53.2542, 73.7087, 114.4, 195.709, 358.797, 684.439, 1335.88", \
            "54.6846, 75.1906, 115.792, 196.662, 359.183, 685.345, 1336.89", \
            "58.2995, 79.0371, 119.869, 200.881, 362.937, 686.705, 1339.88", \
            "65.6654, 86.6318, 127.557, 208.7, 370.702, 693.851, 1341.88", \
            "80.9521, 102.306, 143.552, 225.202, 387.88, 710.944, 1359.48", \
            "112.657, 134.219, 175.599, 257.561, 419.911, 743.196, 1391.14", \
            "171.196, 197.876, 239.662, 322.595, 485.355, 810.006, 1460.2", \
            "264.93, 307.607, 366.849, 454.252, 616.319, 941.496, 1589.54", \
            "401.941, 472.622, 568.74, 700.664, 875.66, 1204.15, 1852.84", \
            "590.281, 712.604, 878.623, 1092.02, 1357.62, 1726.84, 2375.07" \
          );
        }
        fall_transition (delay_template_10x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "64.2451, 100.595, 173.286, 318.687, 609.43, 1190.94, 2353.9", \
            "64.2454, 100.596, 173.284, 318.675, 609.428, 1190.93, 2353.89", \
            "64.2485, 100.593, 173.278, 318.654, 609.419, 1190.92, 2354.01", \
            "64.4312, 100.746, 173.291, 318.66, 609.373, 1190.89, 2353.87", \
            "64.6225, 100.882, 173.303, 318.686, 609.395, 1190.84, 2353.87", \
            "70.1472, 103.169, 173.43, 318.415, 609.67, 1191.25, 2353.86", \
            "99.8631, 126.378, 188.414, 322.927, 610.003, 1191.51, 2354.03", \
            "174.268, 200.105, 244.7, 357.52, 621.691, 1188.54, 2356.41", \
            "315.673, 349.891, 399.457, 488.694, 709.225, 1223.78, 2359.66", \
            "573.737, 632.847, 707.868, 817.019, 981.81, 1399.91, 2436.27" \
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
            "134.438, 155.726, 196.355, 274.913, 431.765, 745.113, 1367.5", \
            "136.416, 157.627, 198.125, 276.311, 431.745, 746.194, 1368.76", \
            "141.063, 162.427, 203.136, 281.65, 437.14, 748.486, 1371.92", \
            "149.186, 170.587, 211.281, 289.883, 445.309, 755.802, 1377.41", \
            "167.126, 188.635, 229.41, 308.197, 464.07, 774.574, 1393.89", \
            "202.591, 223.933, 264.279, 342.959, 498.471, 808.887, 1429.17", \
            "272.821, 294.583, 335.045, 414.677, 570.841, 882.445, 1504.89", \
            "409.961, 431.925, 471.978, 551.822, 707.221, 1019, 1639.25", \
            "625.865, 649.936, 690.831, 771.896, 926.275, 1240.57, 1861.99", \
            "974.034, 1004.56, 1050.58, 1133.79, 1287.68, 1603.19, 2220.33" \
          );
        }
        rise_transition (delay_template_10x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "75.8071, 111.711, 183.691, 330.098, 622.782, 1211.15, 2387.17", \
            "75.7953, 111.72, 183.709, 330.106, 622.792, 1211.1, 2387.11", \
            "75.8135, 111.722, 183.699, 330.134, 622.821, 1211.11, 2387.07", \
            "75.8455, 111.735, 183.675, 330.112, 622.779, 1211.14, 2387.07", \
            "75.8907, 111.789, 183.677, 330.1, 622.782, 1211.11, 2387.05", \
            "76.1999, 112.038, 183.781, 330.174, 622.837, 1211.09, 2387.02", \
            "76.6195, 112.351, 183.923, 330.221, 622.835, 1211.19, 2387.05", \
            "79.3403, 113.453, 184.209, 329.395, 622.935, 1211.17, 2387.5", \
            "101.619, 132.202, 198.258, 336.763, 626.82, 1212.77, 2387.96", \
            "159.519, 185.235, 241.026, 367.143, 644.181, 1218.94, 2391.35" \
          );
        }
        cell_fall (delay_template_10x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "152.909, 171.467, 204.518, 266.349, 388.755, 631.138, 1113.99", \
            "154.782, 173.241, 206.184, 267.576, 388.705, 632.073, 1115.02", \
            "159.08, 177.666, 210.653, 272.493, 393.653, 634.159, 1117.96", \
            "166.762, 185.388, 218.353, 280.35, 401.294, 641.123, 1122.35", \
            "183.866, 202.606, 235.647, 297.982, 419.237, 659.409, 1138.7", \
            "218.041, 236.706, 269.497, 331.927, 452.729, 692.921, 1172.23", \
            "286.77, 305.742, 338.636, 402.097, 523.365, 765.448, 1247.59", \
            "422.251, 441.527, 474.33, 538.283, 659.015, 901.958, 1381.48", \
            "635.861, 657.783, 692.504, 758.403, 878.441, 1124.46, 1604.71", \
            "973.805, 1002.31, 1043.18, 1113.75, 1235.38, 1484.1, 1959.9" \
          );
        }
        fall_transition (delay_template_10x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "71.9789, 99.189, 153.281, 262.376, 481.81, 923.665, 1807.68", \
            "71.9751, 99.2166, 153.299, 262.385, 481.779, 923.61, 1807.85", \
            "71.9974, 99.2306, 153.299, 262.383, 481.721, 923.61, 1807.96", \
            "72.0109, 99.2459, 153.34, 262.403, 481.725, 923.561, 1807.69", \
            "72.0406, 99.3044, 153.368, 262.408, 481.719, 923.486, 1807.53", \
            "72.2431, 99.4066, 153.368, 262.411, 481.704, 923.499, 1807.64", \
            "72.5962, 99.7285, 153.511, 262.39, 481.691, 923.521, 1807.75", \
            "74.9848, 100.854, 153.433, 261.344, 481.895, 923.552, 1808.15", \
            "100.256, 123.857, 172.223, 273.849, 489.38, 926.723, 1809.37", \
            "158.458, 178.807, 220.272, 311.971, 514.897, 938.353, 1816.75" \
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
