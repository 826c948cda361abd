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
            "62.7205, 97.3715, 166.525, 304.729, 581.048, 1133.67, 2238.87", \
            "64.0146, 98.7048, 167.893, 306.11, 583.092, 1135.71, 2240.92", \
            "67.681, 102.507, 171.733, 309.966, 585.308, 1139.81, 2245.01", \
            "78.3317, 113.262, 182.577, 320.863, 595.6, 1144.57, 2253.23", \
            "97.19, 132.274, 201.731, 340.056, 615.529, 1163.93, 2262.54", \
            "134.805, 170.064, 239.7, 378.175, 654.096, 1204.71, 2302.18", \
            "210.546, 245.736, 315.504, 454.176, 730.47, 1282.02, 2382.97", \
            "353.283, 397.709, 467.473, 606.21, 882.827, 1434.98, 2537.76", \
            "589.413, 669.821, 770.072, 910.808, 1187.48, 1740.13, 2844.14", \
            "967.304, 1116.36, 1297.95, 1513.07, 1797.49, 2350.01, 3454.7", \
            "1545.79, 1826.1, 2162.3, 2551.4, 2997.68, 3570.78, 4675.1" \
          );
        }
        rise_transition (delay_template_11x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "87.3433, 150.692, 277.673, 531.859, 1040.4, 2057.46, 4091.77", \
            "87.4016, 150.717, 277.699, 531.879, 1040.49, 2057.68, 4091.7", \
            "87.0842, 150.52, 277.567, 531.827, 1040.52, 2057.77, 4092.25", \
            "87.3045, 150.636, 277.646, 531.841, 1040.49, 2057.8, 4092.34", \
            "87.1512, 150.622, 277.66, 531.837, 1040.5, 2057.79, 4092.35", \
            "87.762, 150.519, 277.574, 531.881, 1040.5, 2057.77, 4092.31", \
            "101.727, 157.386, 278.549, 531.886, 1040.41, 2057.79, 4092.27", \
            "156.112, 197.787, 301.532, 536.771, 1040.6, 2057.59, 4092.25", \
            "292.674, 329.078, 399.52, 594.609, 1055.75, 2057.95, 4092.08", \
            "565.393, 616.993, 685.238, 809.193, 1184.19, 2094.5, 4092.61", \
            "1101.17, 1182.04, 1278.52, 1404.12, 1633.4, 2364.34, 4173.01" \
          );
        }
        cell_fall (delay_template_11x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "59.479, 92.0858, 157.091, 287.042, 546.858, 1066.48, 2105.69", \
            "60.7585, 93.3975, 158.435, 288.394, 548.948, 1068.57, 2107.78", \
            "64.4796, 97.1872, 162.308, 292.297, 551.361, 1072.76, 2111.98", \
            "75.8017, 108.647, 173.854, 303.9, 561.134, 1077.38, 2120.39", \
            "95.3761, 128.454, 193.806, 323.888, 582.791, 1098.11, 2129.39", \
            "134.611, 167.865, 233.432, 363.687, 623.05, 1140.41, 2171.98", \
            "213.547, 246.803, 312.548, 443.034, 702.82, 1221.19, 2255.52", \
            "366.197, 405.364, 471.078, 601.7, 861.871, 1380.92, 2417.31", \
            "627.11, 699.691, 788.493, 919.506, 1179.86, 1699.57, 2737.4", \
            "1058.48, 1196.98, 1362.03, 1553.16, 1816.35, 2336.21, 3374.91", \
            "1747.47, 2014.48, 2328.74, 2684.01, 3081.64, 3610.09, 4648.92" \
          );
        }
        fall_transition (delay_template_11x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "79.7506, 137.256, 253.081, 484.791, 948.382, 1875.64, 3730.14", \
            "79.7091, 137.174, 253.04, 484.819, 948.462, 1875.69, 3730.12", \
            "79.3952, 137.424, 253.128, 484.753, 948.499, 1875.79, 3730.41", \
            "79.3931, 137.414, 253.103, 484.76, 948.502, 1875.85, 3730.43", \
            "79.7642, 137.259, 253.092, 484.797, 948.464, 1875.87, 3730.55", \
            "79.9679, 137.311, 253.103, 484.786, 948.361, 1875.82, 3730.59", \
            "90.2104, 141.763, 253.298, 484.778, 948.536, 1875.67, 3730.49", \
            "136.729, 174.96, 270.482, 487.159, 948.549, 1875.94, 3730.06", \
            "263.379, 290.973, 353.546, 532.788, 957.43, 1875.99, 3730.62", \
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
      capacitance : 0.505206;
      rise_capacitance : 0.511884;
      fall_capacitance : 0.498528;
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
            "107.239, 162.689, 273.307, 494.227, 935.696, 1818.25, 3582.97", \
            "108.444, 164.148, 274.788, 495.721, 937.817, 1820.35, 3585.05", \
            "112.752, 168.238, 278.908, 499.867, 940.673, 1824.67, 3589.33", \
            "123.566, 179.084, 289.771, 510.736, 950.384, 1830.52, 3598.22", \
            "142.797, 198.402, 309.152, 530.144, 970.843, 1850.35, 3608.09", \
            "179.284, 235.008, 345.913, 567.074, 1008.6, 1889.7, 3646.44", \
            "248.868, 304.669, 415.698, 636.983, 1078.61, 1960.89, 3726.01", \
            "385.067, 441.975, 553.162, 774.604, 1216.45, 2099.02, 3862.51", \
            "623.618, 704.308, 826.528, 1048.48, 1490.68, 2373.61, 4138", \
            "1012.81, 1147.51, 1333.43, 1594.11, 2037.74, 2921.47, 4686.6", \
            "1609.61, 1856.04, 2176.55, 2584.03, 3126.68, 4015.02, 5781.83", \
            "2444.05, 2913.37, 3506.85, 4220.01, 5079.74, 6189.63, 7968.42" \
          );
        }
        rise_transition (delay_template_12x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120, 10240");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "151.183, 248.779, 444.193, 834.992, 1616.75, 3180.18, 6307", \
            "151.368, 248.846, 444.147, 835.018, 1616.74, 3180.09, 6305.93", \
            "151.172, 248.886, 444.239, 834.99, 1616.75, 3180.17, 6306.46", \
            "151.291, 248.896, 444.218, 835.012, 1616.73, 3180.17, 6306.86", \
            "151.158, 248.744, 444.211, 834.971, 1616.69, 3180.1, 6307.1", \
            "151.247, 248.885, 444.232, 835.028, 1616.71, 3180.12, 6306.92", \
            "155.007, 249.887, 444.23, 835.032, 1616.76, 3180.12, 6307.01", \
            "183.203, 269.617, 452.485, 835.296, 1616.69, 3180.13, 6306.98", \
            "279.104, 352.683, 511.32, 864.166, 1619.73, 3180.32, 6307.06", \
            "491.897, 579.466, 716.973, 1008.01, 1693.09, 3190.02, 6307.36", \
            "934.659, 1053.6, 1216.05, 1469.18, 2012.81, 3355, 6332.24", \
            "1838.55, 2020.85, 2238.99, 2526.67, 2991.71, 4030.64, 6682" \
          );
        }
        cell_fall (delay_template_12x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120, 10240");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "102.449, 151.717, 249.705, 445.074, 835.207, 1614.92, 3173.91", \
            "103.538, 152.829, 250.833, 446.207, 837.081, 1616.8, 3175.8", \
            "107.127, 156.473, 254.517, 449.914, 839.24, 1620.81, 3179.82", \
            "118.429, 167.878, 266.001, 461.338, 849.194, 1625.09, 3188.09", \
            "138.016, 187.643, 285.914, 481.436, 870.507, 1646.75, 3196.54", \
            "177.133, 226.981, 325.485, 521.192, 910.766, 1687.85, 3241.32", \
            "255.765, 305.747, 404.497, 600.462, 990.608, 1768.84, 3322.02", \
            "414.053, 463.98, 562.815, 759.014, 1149.59, 1928.88, 3485.13", \
            "714.682, 780.603, 880.382, 1076.57, 1467.46, 2247.41, 3805.26", \
            "1226.15, 1348.21, 1505.94, 1712.87, 2103.63, 2883.9, 4442.63", \
            "2073.79, 2304.37, 2597.84, 2949.41, 3377.46, 4157.34, 5716.41", \
            "3436.72, 3873.55, 4428.65, 5084.36, 5831.78, 6706.16, 8264.36" \
          );
        }
        fall_transition (delay_template_12x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120, 10240");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "141.763, 229.24, 403.55, 751.957, 1447.93, 2839.15, 5620.68", \
            "141.741, 229.199, 403.566, 751.959, 1448.08, 2839.5, 5620.81", \
            "141.969, 229.191, 403.63, 751.946, 1448.12, 2839.5, 5621.42", \
            "141.957, 229.132, 403.631, 751.927, 1448.13, 2839.58, 5621.41", \
            "141.83, 229.246, 403.555, 751.974, 1448.09, 2839.66, 5621.62", \
            "141.886, 229.251, 403.569, 751.979, 1448.12, 2839.62, 5621.8", \
            "144.199, 229.33, 403.595, 751.943, 1448.09, 2839.53, 5621.79", \
            "171.89, 245.711, 407.562, 751.964, 1448.15, 2839.53, 5621.45", \
            "277.193, 327.788, 459.628, 769.064, 1448.17, 2839.48, 5621.73", \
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
            "115.728, 171.03, 281.41, 502.017, 943.135, 1825.32, 3589.67", \
            "116.096, 171.583, 282.001, 502.627, 944.088, 1826.28, 3590.51", \
            "119.117, 174.579, 285.058, 505.721, 946.299, 1829.6, 3593.95", \
            "127.834, 183.469, 294.066, 514.798, 954.148, 1834.51, 3601.43", \
            "144.405, 200.32, 311.122, 531.972, 972.459, 1851.21, 3611.17", \
            "177.597, 233.829, 344.95, 566.033, 1007.01, 1887.8, 3645.49", \
            "244.774, 301.189, 412.632, 634.026, 1075.43, 1957.06, 3718.46", \
            "379.258, 437.202, 548.602, 770.218, 1212, 2094.24, 3857.2", \
            "606.843, 696.631, 822.476, 1043.56, 1485.36, 2367.93, 4131.83", \
            "965.362, 1119.11, 1323.8, 1593.13, 2033.55, 2915.66, 4679.83", \
            "1501.3, 1776.62, 2130.58, 2573.14, 3133.18, 4013.57, 5776.29", \
            "2238.6, 2741.04, 3376.73, 4144.84, 5068.69, 6212.23, 7973.66" \
          );
        }
        rise_transition (delay_template_12x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120, 10240");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "151.084, 248.802, 444.228, 834.972, 1616.67, 3180.08, 6306.78", \
            "151.294, 248.746, 444.218, 834.984, 1616.73, 3180.16, 6307.2", \
            "151.322, 248.889, 444.161, 835.022, 1616.72, 3180.23, 6307.1", \
            "151.163, 248.739, 444.213, 834.991, 1616.69, 3180.18, 6307.21", \
            "151.271, 248.837, 444.164, 835.001, 1616.69, 3180.1, 6307.1", \
            "151.314, 248.9, 444.221, 835.026, 1616.68, 3180.1, 6306.93", \
            "157.866, 250.689, 444.165, 835.029, 1616.71, 3180.15, 6306.95", \
            "200.182, 280.031, 456.938, 835.526, 1616.77, 3180.17, 6307.07", \
            "331.412, 393.329, 536.486, 875.631, 1621.17, 3180.32, 6307.15", \
            "601.709, 678.679, 797.493, 1059.12, 1717.61, 3194.21, 6307.31", \
            "1138.23, 1242.04, 1390.82, 1618.02, 2110.52, 3403.76, 6340.3", \
            "2159.76, 2331.29, 2542.27, 2828.05, 3264.98, 4217.29, 6777.41" \
          );
        }
        cell_fall (delay_template_12x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120, 10240");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "101.341, 150.29, 247.876, 442.822, 832.559, 1611.94, 3170.69", \
            "102.673, 151.741, 249.394, 444.374, 834.848, 1614.24, 3173", \
            "106.315, 155.583, 253.366, 448.414, 837.395, 1618.6, 3177.37", \
            "117.332, 166.875, 264.858, 460.026, 847.555, 1623.17, 3185.87", \
            "136.275, 186.228, 284.56, 479.936, 868.828, 1644.92, 3194.51", \
            "174.523, 224.874, 323.692, 519.458, 908.947, 1685.92, 3239.31", \
            "252.316, 302.753, 401.988, 598.266, 988.519, 1766.74, 3319.88", \
            "410.001, 460.126, 559.378, 756.078, 1147.02, 1926.48, 3482.79", \
            "705.622, 775.364, 876.067, 1072.68, 1464.13, 2244.52, 3802.62", \
            "1204.75, 1335.31, 1498.95, 1708.11, 2099.34, 2880.23, 4439.49", \
            "2026.08, 2275, 2581.63, 2941.12, 3372.28, 4152.71, 5712.5", \
            "3335.8, 3810.3, 4393.11, 5065.69, 5822.47, 6700.67, 8259.46" \
          );
        }
        fall_transition (delay_template_12x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120, 10240");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "133.169, 219.858, 393.608, 741.107, 1436.21, 2826.53, 5607.34", \
            "133.092, 219.909, 393.607, 741.163, 1436.41, 2826.8, 5607.23", \
            "133.061, 219.826, 393.571, 741.178, 1436.42, 2827, 5607.91", \
            "132.903, 219.873, 393.535, 741.183, 1436.49, 2826.96, 5608.14", \
            "133.177, 219.84, 393.622, 741.142, 1436.5, 2827.13, 5608.04", \
            "133.118, 219.763, 393.62, 741.14, 1436.42, 2827.14, 5608.34", \
            "134.556, 219.845, 393.6, 741.197, 1436.46, 2827.01, 5608.38", \
            "161.7, 234.738, 396.567, 741.209, 1436.43, 2827.11, 5608.15", \
            "268.601, 316.693, 447.092, 756.64, 1436.45, 2827.08, 5608.36", \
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
      capacitance : 0.267579;
      rise_capacitance : 0.270181;
      fall_capacitance : 0.264977;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.305167;
      rise_capacitance : 0.305149;
      fall_capacitance : 0.305185;
    }
  }
}
