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
            "114.053, 154.938, 236.419, 398.828, 723.059, 1370.86, 2666.41", \
            "114.87, 155.732, 236.915, 398.722, 722.226, 1370.19, 2666.15", \
            "117.924, 158.844, 240.014, 401.68, 724.233, 1370.42, 2667.84", \
            "124.977, 166.052, 247.344, 409.11, 731.533, 1377, 2671.08", \
            "139.86, 181.201, 262.766, 424.799, 747.478, 1392.82, 2686.85", \
            "168.812, 210.613, 292.695, 455.321, 778.613, 1425.13, 2720", \
            "226.701, 268.612, 350.592, 512.618, 834.927, 1478.85, 2768.39", \
            "330.142, 381.093, 465.485, 626.899, 948.698, 1590.35, 2874.08", \
            "485.016, 561.474, 677.342, 853.734, 1176.3, 1816.79, 3095.6", \
            "691.27, 816.828, 998.927, 1252.93, 1627.36, 2269.64, 3545.75", \
            "935.724, 1140.16, 1438.3, 1842.06, 2399.1, 3164.97, 4445.73" \
          );
        }
        rise_transition (delay_template_11x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "150.272, 223.52, 369.977, 662.801, 1248.55, 2419.97, 4762.71", \
            "150.41, 223.66, 370.092, 662.797, 1248.56, 2419.95, 4762.71", \
            "150.55, 223.796, 370.21, 662.815, 1248.57, 2419.97, 4762.73", \
            "150.688, 223.939, 370.324, 662.822, 1248.58, 2419.98, 4762.64", \
            "150.827, 224.079, 370.443, 662.829, 1248.58, 2419.96, 4762.6", \
            "151.132, 224.22, 370.566, 662.838, 1248.58, 2419.97, 4762.58", \
            "161.799, 229.715, 369.676, 657.431, 1241.52, 2412.35, 4759.6", \
            "211.967, 270.161, 396.347, 665.661, 1235.21, 2404.74, 4756.48", \
            "339.059, 400.153, 506.999, 740.402, 1268.27, 2401.6, 4753.55", \
            "596.851, 674.123, 796.14, 1000.21, 1447.91, 2489.54, 4763.42", \
            "1065.38, 1185.49, 1356.5, 1602.27, 2015.02, 2887.25, 4970.2" \
          );
        }
        cell_fall (delay_template_11x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "45.3498, 60.4283, 90.7808, 151.225, 272.616, 514.57, 998.579", \
            "47.4068, 62.5728, 92.4436, 151.793, 271.641, 513.929, 997.818", \
            "51.8566, 67.0424, 96.9197, 156.228, 275.069, 513.225, 999.142", \
            "60.9563, 76.2887, 106.232, 165.437, 283.755, 522.419, 1000.21", \
            "79.132, 94.8624, 125.119, 184.465, 303.496, 541.485, 1022.08", \
            "115.088, 131.683, 162.757, 222.778, 343.141, 582.908, 1064.12", \
            "187.869, 207.687, 239.495, 300.002, 420.929, 659.707, 1135.92", \
            "307.3, 341.408, 388.522, 452.837, 575.086, 813.603, 1286.17", \
            "493.105, 552.495, 634.473, 739.88, 878.725, 1117.71, 1587.16", \
            "769.628, 872.086, 1015.52, 1199.61, 1434.22, 1713.89, 2180.06", \
            "1163.46, 1332.76, 1577.97, 1899.16, 2308.2, 2784.16, 3336.97" \
          );
        }
        fall_transition (delay_template_11x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "59.5936, 87.4553, 143.07, 254.029, 475.752, 918.641, 1803.82", \
            "59.69, 87.5737, 143.187, 254.109, 475.857, 918.697, 1803.76", \
            "59.782, 87.6721, 143.301, 254.209, 475.882, 918.883, 1803.77", \
            "59.8844, 87.7719, 143.408, 254.294, 476.062, 918.94, 1803.91", \
            "60.0117, 87.9048, 143.506, 254.383, 476.166, 919.042, 1803.98", \
            "66.1436, 91.2854, 144.338, 254.467, 476.247, 919.091, 1803.79", \
            "94.2217, 112.805, 156.532, 254.813, 469.476, 911.097, 1797.83", \
            "171.813, 186.706, 214.15, 290.139, 480.044, 903.947, 1791.97", \
            "320.709, 343.856, 374.893, 420.824, 565.971, 938.112, 1788.77", \
            "586.834, 630.943, 684.401, 747.382, 850.444, 1130.22, 1877.22", \
            "1026.98, 1121.16, 1233.67, 1352.63, 1522.44, 1733.41, 2293.17" \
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
            "112.773, 153.712, 235.383, 398.022, 722.893, 1371.15, 2667.11", \
            "114.517, 155.572, 236.92, 398.854, 722.615, 1371.33, 2667.64", \
            "118.475, 159.613, 241.065, 403.116, 726.098, 1372.13, 2670.39", \
            "126.872, 168.172, 249.77, 411.898, 734.521, 1380.42, 2673.01", \
            "143.219, 184.818, 266.751, 429.228, 752.325, 1397.66, 2691.35", \
            "173.472, 215.53, 297.998, 461.127, 785.007, 1431.93, 2726.79", \
            "231.235, 273.355, 355.703, 518.271, 841.317, 1486.09, 2776.32", \
            "334.354, 383.046, 466.91, 628.721, 951.191, 1593.68, 2878.39", \
            "493.766, 562.636, 671.589, 845.897, 1168.88, 1810.07, 3089.83", \
            "712.808, 824.972, 990.352, 1229.05, 1598.95, 2242.15, 3519.22", \
            "965.787, 1157.03, 1433.96, 1808.55, 2336.53, 3094.14, 4377.8" \
          );
        }
        rise_transition (delay_template_11x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "150.268, 223.522, 369.979, 662.822, 1248.59, 2420.02, 4762.76", \
            "150.317, 223.568, 370.021, 662.813, 1248.58, 2420, 4762.78", \
            "150.363, 223.618, 370.057, 662.826, 1248.57, 2420.02, 4762.81", \
            "150.414, 223.667, 370.1, 662.823, 1248.57, 2420.03, 4762.73", \
            "150.465, 223.716, 370.138, 662.81, 1248.56, 2420.02, 4762.78", \
            "150.544, 223.766, 370.179, 662.818, 1248.58, 2419.99, 4762.71", \
            "156.438, 226.161, 368.284, 657.923, 1242.18, 2413.11, 4759.95", \
            "192.483, 255.117, 387.123, 662.75, 1236.2, 2406.17, 4757.1", \
            "295.469, 359.809, 475.6, 722.334, 1262.59, 2403.26, 4754.32", \
            "521.163, 598.984, 726.108, 945.868, 1415.51, 2479.57, 4764.67", \
            "980.121, 1090.44, 1252.19, 1495.83, 1924.3, 2830.57, 4950.18" \
          );
        }
        cell_fall (delay_template_11x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "47.7935, 63.2243, 93.9786, 154.813, 276.623, 518.908, 1003.13", \
            "49.7158, 65.2265, 95.4826, 155.172, 275.425, 518.065, 1002.17", \
            "54.084, 69.5809, 99.8314, 159.469, 278.659, 517.127, 1003.3", \
            "63.22, 78.8083, 109.08, 168.618, 287.285, 526.198, 1004.14", \
            "81.5714, 97.4962, 128.015, 187.646, 307.026, 545.272, 1025.96", \
            "117.861, 134.572, 165.836, 226.07, 346.733, 586.773, 1068.07", \
            "192.241, 211.042, 242.828, 303.456, 424.608, 663.598, 1139.91", \
            "316.179, 348.166, 393.202, 456.519, 578.934, 817.572, 1290.24", \
            "510.469, 565.696, 643.577, 745.607, 882.763, 1121.86, 1591.38", \
            "802.078, 896.958, 1032.71, 1210.48, 1440.79, 1718.26, 2184.58", \
            "1219.82, 1377, 1609.23, 1919.21, 2320.37, 2791.45, 3342.07" \
          );
        }
        fall_transition (delay_template_11x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "63.7939, 91.7465, 147.489, 258.657, 480.624, 923.998, 1809.63", \
            "63.9387, 91.907, 147.638, 258.745, 480.718, 924.082, 1809.58", \
            "64.0838, 92.0505, 147.778, 258.845, 480.882, 924.172, 1809.48", \
            "64.2151, 92.1955, 147.91, 258.932, 480.925, 924.146, 1809.64", \
            "64.237, 92.3292, 148.085, 259.022, 481.043, 924.372, 1809.52", \
            "69.6238, 95.3062, 148.78, 259.129, 481.179, 924.456, 1809.56", \
            "95.3682, 115.11, 159.994, 259.066, 474.45, 916.355, 1803.59", \
            "170.202, 185.801, 215.214, 293.085, 484.392, 909.095, 1797.87", \
            "315.747, 340.032, 372.649, 420.891, 568.822, 942.724, 1794.61", \
            "579.064, 623.695, 678.986, 744.303, 849.955, 1133.43, 1882.6", \
            "1020.56, 1112.97, 1225.56, 1346.79, 1519.39, 1733.42, 2297.2" \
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
            "46.8136, 72.1722, 122.618, 224.172, 427.641, 833.947, 1646.65", \
            "48.7901, 74.1704, 124.633, 225.265, 427.466, 834.246, 1647.22", \
            "52.9253, 78.4114, 128.878, 229.628, 430.733, 834.752, 1649.6", \
            "61.4101, 87.0759, 137.691, 238.464, 439.586, 842.714, 1652.34", \
            "78.6615, 104.613, 155.509, 256.504, 457.954, 861.068, 1670.63", \
            "113.487, 139.897, 191.327, 292.865, 495.033, 899.257, 1709.09", \
            "181.668, 211.864, 263.54, 365.152, 567.288, 970.625, 1777.81", \
            "289.507, 341.846, 407.791, 509.407, 711.961, 1114.75, 1919.32", \
            "450.614, 542.76, 657.318, 795.39, 1000.1, 1403.06, 2205.6", \
            "677.848, 838.63, 1039.43, 1278.65, 1568.65, 1976.5, 2778.15", \
            "977.802, 1247.84, 1595, 2012.34, 2518.78, 3104.51, 3916" \
          );
        }
        rise_transition (delay_template_11x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "65.6127, 113.587, 209.547, 401.467, 785.32, 1553.02, 3088.53", \
            "65.6565, 113.641, 209.595, 401.469, 785.319, 1553.06, 3088.5", \
            "65.7027, 113.689, 209.642, 401.472, 785.314, 1553.05, 3088.56", \
            "65.7477, 113.741, 209.691, 401.478, 785.325, 1553, 3088.51", \
            "65.8002, 113.794, 209.738, 401.483, 785.342, 1553.04, 3088.5", \
            "73.2328, 116.663, 209.79, 401.484, 785.352, 1553.07, 3088.46", \
            "104.71, 138.351, 219.234, 399.137, 780.502, 1548.14, 3087.84", \
            "188.232, 213.105, 271.779, 424.945, 780.637, 1543.11, 3087.27", \
            "346.261, 383.979, 433.233, 539.296, 842.031, 1551.22, 3086.78", \
            "627.054, 695.922, 774.884, 871.769, 1084.74, 1687.26, 3115.45", \
            "1091.62, 1235.59, 1389.2, 1551.24, 1768.67, 2192.73, 3408.26" \
          );
        }
        cell_fall (delay_template_11x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "36.7621, 56.1606, 94.7229, 172.682, 329.044, 641.164, 1265.7", \
            "38.8885, 58.2684, 96.8363, 173.703, 328.553, 641.078, 1265.71", \
            "43.3223, 62.7748, 101.282, 178.235, 331.881, 641.116, 1267.67", \
            "52.3194, 71.9497, 110.574, 187.437, 341.041, 649.47, 1269.82", \
            "70.3693, 90.3675, 129.306, 206.366, 360.301, 668.578, 1289.37", \
            "106.352, 127.068, 166.731, 244.449, 399.341, 708.911, 1329.81", \
            "175.013, 202.129, 242.524, 320.615, 475.791, 784.599, 1402.45", \
            "284.628, 332.588, 391.725, 471.926, 628.072, 936.646, 1551.63", \
            "452.169, 538.186, 642.722, 765.872, 929.838, 1239.11, 1851.99", \
            "694.973, 847.69, 1034.5, 1251.73, 1511.34, 1837.19, 2449.08", \
            "1027.42, 1287.46, 1615.96, 2002.25, 2463.06, 2983.15, 3627.49" \
          );
        }
        fall_transition (delay_template_11x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "48.8173, 84.5267, 155.966, 298.86, 584.625, 1156.11, 2299.1", \
            "48.8246, 84.5427, 155.976, 298.848, 584.616, 1156.15, 2299.1", \
            "48.8237, 84.5453, 155.995, 298.878, 584.617, 1156.11, 2299.15", \
            "48.8374, 84.5606, 156.007, 298.901, 584.651, 1156.13, 2299.01", \
            "49.1869, 84.5711, 156.012, 298.908, 584.682, 1156.17, 2299.11", \
            "57.6186, 88.6047, 156.552, 298.93, 584.68, 1156.19, 2299.14", \
            "90.2755, 111.915, 168.255, 298.117, 579.384, 1150.4, 2296.82", \
            "169.18, 187.814, 223.572, 328.017, 583.304, 1144.64, 2294.7", \
            "320.281, 348.676, 384.033, 447.039, 652.662, 1161.31, 2292.36", \
            "592.064, 647.521, 706.045, 773.816, 904.86, 1313.23, 2339.43", \
            "1043.73, 1169.37, 1294.24, 1413.43, 1576.71, 1839.77, 2665.45" \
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
            "51.6283, 71.3, 110.26, 188.309, 344.784, 656.821, 1280.88", \
            "53.4983, 73.1573, 111.975, 189.326, 344.362, 657.04, 1281.43", \
            "57.5727, 77.35, 116.326, 193.738, 348.078, 657.26, 1282.98", \
            "66.0662, 86.0699, 125.247, 202.848, 357.033, 666.505, 1286.28", \
            "83.3608, 103.796, 143.415, 221.456, 376.17, 685.4, 1307.43", \
            "119.356, 140.007, 179.746, 257.57, 411.979, 720.14, 1336.93", \
            "189.511, 212.474, 252.29, 329.863, 484.415, 791.739, 1405.91", \
            "302.245, 341.208, 394.991, 473.345, 628.955, 936.417, 1548.94", \
            "471.638, 538.371, 630.308, 748.739, 915.184, 1224.73, 1837.44", \
            "713.679, 826.368, 983.789, 1186.22, 1456.07, 1795, 2411.96" \
          );
        }
        rise_transition (delay_template_10x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "69.9294, 107.042, 181.037, 328.589, 623.354, 1212.22, 2389.23", \
            "70.0527, 107.18, 181.145, 328.578, 623.342, 1212.2, 2389.2", \
            "70.1897, 107.309, 181.256, 328.578, 623.321, 1212.19, 2389.04", \
            "70.322, 107.446, 181.363, 328.585, 623.326, 1212.18, 2389.17", \
            "70.4753, 107.583, 181.465, 328.588, 623.317, 1212.17, 2389.17", \
            "75.4634, 108.957, 179.317, 324.333, 618.058, 1207.53, 2391.03", \
            "104.027, 130.433, 190.725, 323.771, 612.881, 1202.86, 2392.9", \
            "183.426, 204.428, 247.255, 356.906, 620.28, 1198.39, 2394.79", \
            "333.328, 366.409, 410.717, 484.504, 701.497, 1226, 2396.7", \
            "595.422, 655.914, 730.712, 821.48, 979.418, 1408.83, 2472.33" \
          );
        }
        cell_fall (delay_template_10x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "51.3748, 71.6227, 111.957, 193.129, 356.124, 681.678, 1333.21", \
            "53.4527, 73.6629, 113.88, 194.458, 356.131, 682.257, 1334.14", \
            "57.8427, 78.1566, 118.51, 199.162, 360.297, 683.147, 1337.3", \
            "66.861, 87.3989, 127.937, 208.687, 369.383, 692.719, 1339.73", \
            "84.1761, 105.164, 146.139, 227.304, 388.671, 711.252, 1360.59", \
            "118.026, 139.294, 180.431, 261.407, 422.415, 744.135, 1388.54", \
            "181.429, 205.829, 247.298, 328.143, 489.076, 809.758, 1451.33", \
            "283.426, 320.872, 375.825, 459.586, 621.486, 941.881, 1580.96", \
            "433.47, 497.763, 586.469, 705.824, 882.708, 1204.89, 1843.16", \
            "630.466, 745.265, 900.378, 1097.31, 1363.75, 1723.66, 2365.17" \
          );
        }
        fall_transition (delay_template_10x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "64.2457, 100.604, 173.296, 318.668, 609.456, 1190.95, 2353.99", \
            "64.2548, 100.62, 173.304, 318.666, 609.444, 1191, 2353.9", \
            "64.2707, 100.632, 173.328, 318.673, 609.454, 1190.93, 2353.94", \
            "64.284, 100.638, 173.348, 318.688, 609.45, 1190.98, 2353.78", \
            "64.2993, 100.664, 173.344, 318.706, 609.496, 1190.91, 2353.87", \
            "66.314, 100.783, 171.42, 315.276, 605.059, 1186.5, 2353.25", \
            "84.4734, 114.617, 178.851, 314.568, 600.615, 1182.01, 2352.66", \
            "139.928, 169.673, 221.986, 340.414, 607.226, 1177.55, 2352.29", \
            "259.207, 297.575, 354.391, 447.663, 675.266, 1203.18, 2352.66", \
            "503.183, 559.778, 634.436, 737.368, 919.667, 1361.37, 2421.55" \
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
            "50.2318, 69.8872, 108.763, 186.664, 342.916, 654.787, 1278.75", \
            "52.0646, 71.7829, 110.587, 187.926, 342.801, 655.257, 1279.57", \
            "55.9279, 75.8717, 114.892, 192.33, 346.663, 655.753, 1281.41", \
            "64.0288, 84.3097, 123.64, 201.307, 355.515, 665.048, 1284.83", \
            "80.8455, 101.587, 141.477, 219.694, 374.449, 683.759, 1305.96", \
            "116.467, 137.326, 177.359, 255.483, 410.037, 718.291, 1335.25", \
            "185.022, 209.487, 249.446, 327.326, 482.141, 789.661, 1403.98", \
            "292.665, 334.8, 391.198, 470.356, 626.237, 934.002, 1546.75", \
            "452.478, 525.244, 622.283, 744.249, 912.018, 1221.86, 1834.88", \
            "677.922, 801.188, 967.887, 1176.97, 1451.1, 1791.67, 2408.86" \
          );
        }
        rise_transition (delay_template_10x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "64.1046, 100.872, 174.405, 321.481, 615.605, 1203.9, 2380.48", \
            "64.2177, 100.989, 174.502, 321.49, 615.616, 1203.85, 2380.43", \
            "64.3232, 101.101, 174.604, 321.486, 615.633, 1203.88, 2380.41", \
            "64.4291, 101.217, 174.709, 321.471, 615.611, 1203.91, 2380.4", \
            "64.5395, 101.337, 174.81, 321.489, 615.605, 1203.87, 2380.45", \
            "69.5436, 102.408, 172.503, 317.301, 610.421, 1199.17, 2382.32", \
            "99.4519, 124.375, 183.59, 316.283, 605.18, 1194.63, 2384.2", \
            "179.895, 200.585, 240.925, 349.255, 611.91, 1190.06, 2386.13", \
            "330.177, 362.484, 405.972, 477.699, 692.956, 1216.69, 2388", \
            "591.289, 651.891, 725.902, 815.899, 971.753, 1399.45, 2462.87" \
          );
        }
        cell_fall (delay_template_10x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "53.2542, 73.6932, 114.352, 195.766, 358.728, 684.373, 1335.88", \
            "54.5705, 75.0077, 115.472, 196.279, 358.275, 684.301, 1336.17", \
            "58.0322, 78.642, 119.227, 200.011, 361.139, 684.66, 1338.44", \
            "65.4922, 86.4271, 127.289, 208.276, 369.313, 692.401, 1341.15", \
            "80.9521, 102.414, 143.822, 225.335, 386.91, 710.106, 1359.48", \
            "113.863, 135.558, 177.186, 258.589, 419.803, 741.668, 1386.08", \
            "175.447, 202.186, 244.155, 325.377, 486.618, 807.447, 1448.87", \
            "270.211, 313.546, 373.631, 458.44, 620.336, 940.83, 1579.88", \
            "407.264, 480.181, 578.94, 707.38, 885.895, 1207.33, 1845.29", \
            "590.281, 712.945, 879.355, 1091.22, 1373.49, 1735.69, 2375.07" \
          );
        }
        fall_transition (delay_template_10x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "64.2451, 100.597, 173.293, 318.657, 609.393, 1190.91, 2353.9", \
            "64.3343, 100.693, 173.378, 318.656, 609.404, 1190.88, 2353.82", \
            "64.4263, 100.786, 173.461, 318.646, 609.409, 1190.87, 2353.86", \
            "64.5201, 100.889, 173.546, 318.654, 609.395, 1190.9, 2353.79", \
            "64.6225, 100.976, 173.629, 318.681, 609.45, 1190.89, 2353.87", \
            "70.5751, 103.016, 171.875, 314.86, 604.496, 1186.02, 2353.18", \
            "101.108, 125.877, 184.671, 315.716, 599.599, 1181, 2352.67", \
            "176.575, 200.811, 243.238, 351.08, 609.831, 1176.17, 2352.22", \
            "320.104, 353.867, 402.937, 482.074, 694.243, 1209.11, 2352.63", \
            "573.737, 633.239, 708.742, 808.41, 976.879, 1396.46, 2436.27" \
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
            "134.438, 155.665, 196.2, 275.023, 433.282, 746.428, 1367.5", \
            "135.622, 156.731, 197.028, 275.454, 431.959, 746.115, 1367.79", \
            "139.34, 160.57, 200.979, 279.743, 436.007, 746.985, 1369.96", \
            "148.189, 169.483, 209.967, 288.885, 444.77, 755.076, 1376.42", \
            "167.126, 188.515, 229.13, 308.272, 464.197, 774.676, 1393.89", \
            "205.622, 226.634, 266.704, 345.021, 500.041, 808.743, 1424.69", \
            "282.543, 303.291, 342.891, 420.376, 574.751, 881.962, 1494.84", \
            "425.009, 445.858, 484.99, 561.618, 716.144, 1022.79, 1633.86", \
            "649.449, 672.937, 713.475, 789.729, 945.508, 1252.55, 1863.85", \
            "974.034, 1005.66, 1052.82, 1131.88, 1295.21, 1607.33, 2220.33" \
          );
        }
        rise_transition (delay_template_10x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "75.8071, 111.966, 184.541, 329.499, 623.799, 1212.14, 2387.17", \
            "75.8105, 111.986, 184.555, 329.474, 623.762, 1212.07, 2387.19", \
            "75.844, 111.997, 184.542, 329.47, 623.743, 1212.04, 2387.22", \
            "75.8607, 112.009, 184.551, 329.465, 623.711, 1212.07, 2387.15", \
            "75.8907, 112.062, 184.587, 329.468, 623.725, 1212.02, 2387.05", \
            "74.7456, 110.797, 183.262, 328.585, 622.619, 1210.89, 2387.07", \
            "73.7028, 109.592, 181.974, 327.675, 621.456, 1209.87, 2387.14", \
            "77.8151, 111.862, 182.589, 327.509, 620.465, 1208.68, 2387.15", \
            "101.729, 131.808, 196.879, 335.51, 623.238, 1209.1, 2387.17", \
            "159.519, 185.247, 241.058, 368.221, 641.964, 1216.85, 2391.35" \
          );
        }
        cell_fall (delay_template_10x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "152.909, 171.427, 204.423, 266.514, 388.903, 631.257, 1113.99", \
            "154.106, 172.521, 205.37, 266.817, 387.734, 630.991, 1113.98", \
            "157.632, 176.175, 209.038, 270.733, 391.498, 631.841, 1115.86", \
            "165.941, 184.608, 217.588, 279.373, 400.058, 639.848, 1121.28", \
            "183.866, 202.739, 235.948, 297.924, 419.024, 659.249, 1138.7", \
            "220.132, 238.871, 271.819, 333.258, 453.731, 692.123, 1167.42", \
            "293.3, 312.096, 344.948, 405.979, 526.371, 763.703, 1236.54", \
            "433.539, 452.841, 485.838, 546.59, 668.062, 905.402, 1375.94", \
            "656.034, 678.704, 714.372, 776.081, 900.426, 1138.44, 1608.5", \
            "973.805, 1003.52, 1045.63, 1111.27, 1244.81, 1489.18, 1959.9" \
          );
        }
        fall_transition (delay_template_10x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "71.9789, 99.2601, 153.502, 262.194, 482.231, 924.069, 1807.68", \
            "71.9662, 99.2781, 153.509, 262.218, 482.286, 924.026, 1807.57", \
            "71.9797, 99.2824, 153.498, 262.23, 482.315, 924.039, 1807.41", \
            "72.002, 99.2969, 153.517, 262.237, 482.334, 924.076, 1807.41", \
            "72.0406, 99.3548, 153.524, 262.229, 482.344, 924.086, 1807.53", \
            "70.8355, 98.0188, 152.084, 260.904, 480.648, 922.464, 1807.55", \
            "69.7694, 96.8938, 150.782, 259.555, 478.954, 920.851, 1807.57", \
            "73.2508, 99.0504, 151.487, 259.128, 477.561, 919.235, 1807.51", \
            "99.6437, 123.018, 170.944, 272.174, 483.357, 920.737, 1808.27", \
            "158.458, 179.185, 221.188, 313.535, 512.562, 936.237, 1816.75" \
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
