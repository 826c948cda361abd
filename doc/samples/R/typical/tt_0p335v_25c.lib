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
  lu_table_template (delay_template_12x7_1) {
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
            "62.735, 97.3734, 166.269, 304.728, 581.048, 1133.67, 2238.87", \
            "65.1842, 99.7552, 168.264, 306.756, 583.092, 1135.71, 2240.92", \
            "69.8066, 104.509, 173.409, 310.14, 585.308, 1139.81, 2245.01", \
            "79.0325, 113.909, 183.063, 320.863, 595.6, 1144.57, 2253.23", \
            "97.5757, 132.646, 202.014, 340.056, 615.529, 1163.93, 2262.54", \
            "135.012, 170.239, 239.832, 378.175, 654.096, 1204.71, 2302.18", \
            "210.613, 245.817, 315.565, 454.176, 730.47, 1282.02, 2382.97", \
            "353.348, 397.729, 467.481, 606.21, 882.827, 1434.98, 2537.76", \
            "589.473, 669.821, 770.072, 910.808, 1187.48, 1740.13, 2844.14", \
            "967.304, 1116.36, 1297.95, 1513.07, 1797.49, 2350.01, 3454.7", \
            "1545.79, 1826.1, 2162.3, 2551.4, 2997.68, 3570.78, 4675.1" \
          );
        }
        rise_transition (delay_template_11x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "86.8186, 150.402, 277.534, 531.849, 1040.4, 2057.46, 4091.77", \
            "86.8194, 150.403, 277.528, 531.874, 1040.49, 2057.68, 4091.7", \
            "86.814, 150.39, 277.546, 531.879, 1040.52, 2057.77, 4092.25", \
            "86.8129, 150.405, 277.562, 531.841, 1040.49, 2057.8, 4092.34", \
            "86.8361, 150.395, 277.559, 531.837, 1040.5, 2057.79, 4092.35", \
            "87.3398, 150.427, 277.566, 531.881, 1040.5, 2057.77, 4092.31", \
            "100.927, 156.96, 278.374, 531.886, 1040.41, 2057.79, 4092.27", \
            "155.842, 197.637, 301.531, 536.771, 1040.6, 2057.59, 4092.25", \
            "292.504, 329.078, 399.52, 594.609, 1055.75, 2057.95, 4092.08", \
            "565.393, 616.993, 685.238, 809.193, 1184.19, 2094.5, 4092.61", \
            "1101.17, 1182.04, 1278.52, 1404.12, 1633.4, 2364.34, 4173.01" \
          );
        }
        cell_fall (delay_template_11x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "59.5336, 92.0843, 156.811, 287.044, 546.858, 1066.48, 2105.69", \
            "62.1173, 94.5903, 158.832, 288.342, 548.948, 1068.57, 2107.78", \
            "66.928, 99.5455, 164.274, 292.545, 551.361, 1072.76, 2111.98", \
            "76.5368, 109.351, 174.356, 303.9, 561.134, 1077.38, 2120.39", \
            "95.852, 128.889, 194.132, 323.888, 582.791, 1098.11, 2129.39", \
            "134.861, 168.089, 233.601, 363.687, 623.05, 1140.41, 2171.98", \
            "213.654, 246.903, 312.62, 443.034, 702.82, 1221.19, 2255.52", \
            "366.281, 405.4, 471.087, 601.7, 861.871, 1380.92, 2417.31", \
            "627.154, 699.691, 788.493, 919.506, 1179.86, 1699.57, 2737.4", \
            "1058.48, 1196.98, 1362.03, 1553.16, 1816.35, 2336.21, 3374.91", \
            "1747.47, 2014.48, 2328.74, 2684.01, 3081.64, 3610.09, 4648.92" \
          );
        }
        fall_transition (delay_template_11x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "79.0847, 137.057, 252.952, 484.789, 948.382, 1875.64, 3730.14", \
            "79.0921, 137.054, 252.936, 484.815, 948.462, 1875.69, 3730.12", \
            "79.099, 137.053, 252.968, 484.814, 948.499, 1875.79, 3730.41", \
            "79.0872, 137.059, 252.985, 484.76, 948.502, 1875.85, 3730.43", \
            "79.1108, 137.042, 252.987, 484.797, 948.464, 1875.87, 3730.55", \
            "79.2221, 137.083, 253, 484.786, 948.361, 1875.82, 3730.59", \
            "89.4106, 141.186, 253.164, 484.778, 948.536, 1875.67, 3730.49", \
            "136.468, 174.677, 270.273, 487.159, 948.549, 1875.94, 3730.06", \
            "263.445, 290.973, 353.546, 532.788, 957.43, 1875.99, 3730.62", \
            "523.056, 562.101, 611.308, 717.712, 1060, 1898.8, 3730.41", \
            "1040.15, 1103.64, 1173.46, 1258.69, 1449.67, 2116.14, 3781.66" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.512331;
      rise_capacitance : 0.513451;
      fall_capacitance : 0.511212;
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
        cell_rise (delay_template_12x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120, 10240");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "107.423, 162.808, 273.127, 494.225, 935.696, 1818.25, 3582.97", \
            "109.839, 165.079, 275.267, 495.693, 937.817, 1820.35, 3585.05", \
            "114.629, 170.008, 280.279, 499.913, 940.673, 1824.67, 3589.33", \
            "124.153, 179.633, 290.182, 510.736, 950.384, 1830.52, 3598.22", \
            "143.115, 198.702, 309.361, 530.144, 970.843, 1850.35, 3608.09", \
            "179.336, 235.071, 345.96, 567.074, 1008.6, 1889.7, 3646.44", \
            "248.895, 304.709, 415.728, 636.983, 1078.61, 1960.89, 3726.01", \
            "385.085, 441.986, 553.173, 774.604, 1216.45, 2099.02, 3862.51", \
            "623.653, 704.31, 826.53, 1048.48, 1490.68, 2373.61, 4138", \
            "1012.81, 1147.51, 1333.43, 1594.11, 2037.74, 2921.47, 4686.6", \
            "1609.61, 1856.04, 2176.55, 2584.03, 3126.68, 4015.02, 5781.83", \
            "2444.05, 2913.37, 3506.85, 4220.01, 5079.74, 6189.63, 7968.42" \
          );
        }
        rise_transition (delay_template_12x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120, 10240");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "150.963, 248.685, 444.132, 834.995, 1616.75, 3180.18, 6307", \
            "150.962, 248.693, 444.111, 835.009, 1616.74, 3180.09, 6305.93", \
            "150.962, 248.685, 444.129, 834.962, 1616.75, 3180.17, 6306.46", \
            "150.963, 248.696, 444.139, 835.012, 1616.73, 3180.17, 6306.86", \
            "150.957, 248.698, 444.143, 834.971, 1616.69, 3180.1, 6307.1", \
            "150.967, 248.686, 444.148, 835.028, 1616.71, 3180.12, 6306.92", \
            "154.562, 249.594, 444.148, 835.032, 1616.76, 3180.12, 6307.01", \
            "182.799, 269.302, 452.403, 835.296, 1616.69, 3180.13, 6306.98", \
            "278.959, 352.517, 511.224, 864.166, 1619.73, 3180.32, 6307.06", \
            "491.897, 579.466, 716.973, 1008.01, 1693.09, 3190.02, 6307.36", \
            "934.659, 1053.6, 1216.05, 1469.18, 2012.81, 3355, 6332.24", \
            "1838.55, 2020.85, 2238.99, 2526.67, 2991.71, 4030.64, 6682" \
          );
        }
        cell_fall (delay_template_12x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120, 10240");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "102.661, 151.828, 249.473, 445.072, 835.207, 1614.92, 3173.91", \
            "104.951, 154.078, 251.335, 446.177, 837.081, 1616.8, 3175.8", \
            "109.671, 158.878, 256.396, 450.046, 839.24, 1620.81, 3179.82", \
            "119.227, 168.612, 266.539, 461.338, 849.194, 1625.09, 3188.09", \
            "138.505, 188.102, 286.26, 481.436, 870.507, 1646.75, 3196.54", \
            "177.393, 227.229, 325.676, 521.192, 910.766, 1687.85, 3241.32", \
            "255.892, 305.868, 404.587, 600.462, 990.608, 1768.84, 3322.02", \
            "414.109, 464.03, 562.849, 759.014, 1149.59, 1928.88, 3485.13", \
            "714.7, 780.664, 880.381, 1076.57, 1467.46, 2247.41, 3805.26", \
            "1226.15, 1348.21, 1505.94, 1712.87, 2103.63, 2883.9, 4442.63", \
            "2073.79, 2304.37, 2597.84, 2949.41, 3377.46, 4157.34, 5716.41", \
            "3436.72, 3873.55, 4428.65, 5084.36, 5831.78, 6706.16, 8264.36" \
          );
        }
        fall_transition (delay_template_12x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120, 10240");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "141.547, 229.017, 403.518, 751.957, 1447.93, 2839.15, 5620.68", \
            "141.544, 229.015, 403.5, 751.967, 1448.08, 2839.5, 5620.81", \
            "141.544, 229.018, 403.525, 751.952, 1448.12, 2839.5, 5621.42", \
            "141.553, 229.003, 403.511, 751.927, 1448.13, 2839.58, 5621.41", \
            "141.558, 229.019, 403.513, 751.974, 1448.09, 2839.66, 5621.62", \
            "141.553, 229.008, 403.517, 751.979, 1448.12, 2839.62, 5621.8", \
            "143.616, 229.104, 403.541, 751.943, 1448.09, 2839.53, 5621.79", \
            "171.391, 245.442, 407.414, 751.964, 1448.15, 2839.53, 5621.45", \
            "277.067, 327.742, 459.588, 769.064, 1448.17, 2839.48, 5621.73", \
            "535.156, 581.11, 658.346, 896.1, 1495.35, 2839.91, 5621.74", \
            "1049.25, 1120.33, 1205.62, 1332.98, 1774.31, 2949.08, 5623.21", \
            "2036.6, 2171.52, 2311.65, 2466.41, 2691.2, 3533.52, 5857.67" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_12x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120, 10240");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "115.76, 171.053, 281.363, 502.016, 943.135, 1825.32, 3589.67", \
            "116.833, 172.055, 282.243, 502.61, 944.088, 1826.28, 3590.51", \
            "120.466, 175.84, 286.051, 505.746, 946.299, 1829.6, 3593.95", \
            "128.427, 184.021, 294.491, 514.798, 954.148, 1834.51, 3601.43", \
            "144.696, 200.591, 311.338, 531.972, 972.459, 1851.21, 3611.17", \
            "177.721, 233.955, 345.051, 566.033, 1007.01, 1887.8, 3645.49", \
            "244.836, 301.239, 412.674, 634.026, 1075.43, 1957.06, 3718.46", \
            "379.339, 437.222, 548.616, 770.218, 1212, 2094.24, 3857.2", \
            "606.872, 696.643, 822.476, 1043.56, 1485.36, 2367.93, 4131.83", \
            "965.362, 1119.11, 1323.8, 1593.13, 2033.55, 2915.66, 4679.83", \
            "1501.3, 1776.62, 2130.58, 2573.14, 3133.18, 4013.57, 5776.29", \
            "2238.6, 2741.04, 3376.73, 4144.84, 5068.69, 6212.23, 7973.66" \
          );
        }
        rise_transition (delay_template_12x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120, 10240");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "150.964, 248.689, 444.134, 834.972, 1616.67, 3180.08, 6306.78", \
            "150.962, 248.693, 444.135, 834.974, 1616.73, 3180.16, 6307.2", \
            "150.954, 248.682, 444.134, 835.017, 1616.72, 3180.23, 6307.1", \
            "150.963, 248.689, 444.142, 834.991, 1616.69, 3180.18, 6307.21", \
            "150.967, 248.68, 444.121, 835.001, 1616.69, 3180.1, 6307.1", \
            "150.964, 248.701, 444.146, 835.026, 1616.68, 3180.1, 6306.93", \
            "157.347, 250.422, 444.143, 835.029, 1616.71, 3180.15, 6306.95", \
            "200.031, 279.875, 456.902, 835.526, 1616.77, 3180.17, 6307.07", \
            "331.087, 393.214, 536.5, 875.631, 1621.17, 3180.32, 6307.15", \
            "601.709, 678.679, 797.493, 1059.12, 1717.61, 3194.21, 6307.31", \
            "1138.23, 1242.04, 1390.82, 1618.02, 2110.52, 3403.76, 6340.3", \
            "2159.76, 2331.29, 2542.27, 2828.05, 3264.98, 4217.29, 6777.41" \
          );
        }
        cell_fall (delay_template_12x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120, 10240");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "101.508, 150.394, 247.646, 442.821, 832.559, 1611.94, 3170.69", \
            "103.989, 152.816, 249.897, 444.34, 834.848, 1614.24, 3173", \
            "108.737, 157.866, 255.168, 448.548, 837.395, 1618.6, 3177.37", \
            "118.041, 167.524, 265.333, 460.026, 847.555, 1623.17, 3185.87", \
            "136.735, 186.661, 284.883, 479.936, 868.828, 1644.92, 3194.51", \
            "174.785, 225.121, 323.874, 519.458, 908.947, 1685.92, 3239.31", \
            "252.432, 302.871, 402.073, 598.266, 988.519, 1766.74, 3319.88", \
            "410.045, 460.169, 559.407, 756.078, 1147.02, 1926.48, 3482.79", \
            "705.647, 775.365, 876.076, 1072.68, 1464.13, 2244.52, 3802.62", \
            "1204.75, 1335.31, 1498.95, 1708.11, 2099.34, 2880.23, 4439.49", \
            "2026.08, 2275, 2581.63, 2941.12, 3372.28, 4152.71, 5712.5", \
            "3335.8, 3810.3, 4393.11, 5065.69, 5822.47, 6700.67, 8259.46" \
          );
        }
        fall_transition (delay_template_12x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120, 10240");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "132.779, 219.683, 393.498, 741.121, 1436.21, 2826.53, 5607.34", \
            "132.78, 219.695, 393.514, 741.128, 1436.41, 2826.8, 5607.23", \
            "132.78, 219.693, 393.524, 741.165, 1436.42, 2827, 5607.91", \
            "132.781, 219.686, 393.512, 741.183, 1436.49, 2826.96, 5608.14", \
            "132.783, 219.688, 393.524, 741.142, 1436.5, 2827.13, 5608.04", \
            "132.776, 219.693, 393.507, 741.14, 1436.42, 2827.14, 5608.34", \
            "134.151, 219.707, 393.522, 741.197, 1436.46, 2827.01, 5608.38", \
            "161.254, 234.506, 396.51, 741.209, 1436.43, 2827.11, 5608.15", \
            "268.405, 316.49, 447.094, 756.64, 1436.45, 2827.08, 5608.36", \
            "525.567, 570.713, 645.838, 882.227, 1481.74, 2827.25, 5608.39", \
            "1042.24, 1109.62, 1193.29, 1319.69, 1758.96, 2934.61, 5609.55", \
            "2036.66, 2164.85, 2299.86, 2452.42, 2676.76, 3517.11, 5841.67" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.270727;
      rise_capacitance : 0.270332;
      fall_capacitance : 0.271123;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.30529;
      rise_capacitance : 0.30526;
      fall_capacitance : 0.305319;
    }
  }
}
