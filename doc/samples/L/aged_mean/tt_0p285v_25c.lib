library (racorr_L_aged_mean_tt_0p285v_25c) {
  comment : "NBTI-aged mean view (typical plus the second-order mean addition of the local threshold shift) written by racorr age from its own ngspice runs";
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
  lu_table_template (delay_template_12x7_0) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120, 10240");
    index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
  }
  lu_table_template (delay_template_11x7_1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
    index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
  }
  cell (NOR3xp33_ASAP7_75t_L) {
    area : 0.0729;
    cell_leakage_power : 46.8353;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 161.518;
      when : "(!A * !B * !C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 47.4347;
      when : "(A * !B * !C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 45.9767;
      when : "(!A * B * !C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 20.6555;
      when : "(A * B * !C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 45.1343;
      when : "(!A * !B * C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 20.5097;
      when : "(A * !B * C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 20.3153;
      when : "(!A * B * C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 13.1385;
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
        cell_rise (delay_template_12x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120, 10240");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "163.546, 222.471, 339.865, 574.117, 1042.58, 1979.15, 3852.4", \
            "162.993, 222.157, 339.654, 573.797, 1042.27, 1978.96, 3852.32", \
            "164.06, 223.628, 341.455, 575.711, 1043.88, 1979.47, 3853.76", \
            "168.254, 228.312, 346.537, 580.994, 1049.24, 1983.78, 3855.13", \
            "180.05, 240.701, 359.621, 594.781, 1064, 1998.39, 3869.14", \
            "206.273, 266.993, 385.886, 621.454, 1090.9, 2025.39, 3897.02", \
            "262.328, 323.154, 441.965, 678.583, 1149.17, 2084.45, 3959.19", \
            "378.312, 440.299, 556.842, 793.491, 1262.63, 2197, 4070.38", \
            "562.34, 652.249, 787.752, 1026.57, 1495.7, 2432.82, 4308.76", \
            "841.472, 984.555, 1193.21, 1499.94, 1967.48, 2904.19, 4771.33", \
            "1235.63, 1465.3, 1799.61, 2261.66, 2880.54, 3848.49, 5712.55", \
            "1776.6, 2139.27, 2678.25, 3420.08, 4390.13, 5712.11, 7602.67" \
          );
        }
        rise_transition (delay_template_12x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120, 10240");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "211.707, 315.762, 523.787, 939.855, 1771.85, 3435.92, 6763.92", \
            "211.707, 315.759, 523.788, 939.856, 1771.84, 3435.92, 6763.9", \
            "211.71, 315.762, 523.791, 939.848, 1771.84, 3435.91, 6763.9", \
            "211.715, 315.765, 523.784, 939.854, 1771.85, 3435.92, 6763.91", \
            "211.72, 315.767, 523.781, 939.845, 1771.85, 3435.93, 6763.91", \
            "211.478, 315.732, 524.223, 940.244, 1771.86, 3435.9, 6763.92", \
            "221.221, 319.6, 524.63, 940.641, 1771.84, 3435.94, 6763.95", \
            "271.518, 356.146, 542.629, 940.173, 1772.07, 3436.13, 6763.85", \
            "419.594, 493.059, 646.668, 1001.06, 1788.97, 3436.32, 6763.92", \
            "710.276, 803.974, 951.718, 1231.45, 1917.15, 3458.07, 6761.8", \
            "1209.73, 1352.2, 1552.49, 1867.2, 2415.09, 3758.35, 6860.15", \
            "2030.59, 2281.73, 2620.05, 3067.52, 3670.88, 4766.41, 7470.45" \
          );
        }
        cell_fall (delay_template_12x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120, 10240");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "43.1217, 58.0589, 88.2646, 148.387, 269.741, 511.487, 995.251", \
            "45.3691, 60.5026, 90.4017, 149.777, 270.118, 511.661, 996.82", \
            "50.0444, 65.339, 95.4447, 155.248, 275.063, 513.909, 1000.53", \
            "59.049, 74.513, 104.611, 164.507, 283.911, 523.307, 1001.9", \
            "76.9013, 92.7939, 123.178, 183.713, 304.049, 542.665, 1024.04", \
            "112.651, 129.204, 160.123, 221.055, 340.881, 579.695, 1058.92", \
            "179.188, 200.486, 232.673, 294.86, 415.059, 655.945, 1136.8", \
            "291.714, 327.374, 375.362, 442.874, 563.321, 805.857, 1285.07", \
            "464.443, 524.676, 605.911, 717.091, 853.205, 1101.2, 1582.22", \
            "715.705, 826.885, 977.002, 1172, 1402.59, 1695.74, 2175.17", \
            "1056.24, 1254.1, 1527.39, 1870.95, 2274.49, 2766.38, 3332.72", \
            "1485.12, 1817.44, 2294.91, 2912.95, 3651.53, 4495.31, 5439.89" \
          );
        }
        fall_transition (delay_template_12x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120, 10240");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "54.7377, 82.3867, 137.659, 248.229, 469.429, 911.757, 1796.43", \
            "54.7404, 82.3745, 137.664, 248.253, 469.355, 911.692, 1796.43", \
            "54.7416, 82.3733, 137.658, 248.216, 469.392, 911.613, 1796.44", \
            "55.0182, 82.5966, 137.678, 248.221, 469.386, 911.767, 1796.16", \
            "55.2931, 82.8121, 137.681, 248.265, 469.415, 911.692, 1796.35", \
            "59.3661, 84.6009, 138.324, 248.7, 470.311, 912.57, 1796.26", \
            "86.6825, 106.427, 153.126, 253.931, 471.266, 913.478, 1796.42", \
            "160.736, 177.237, 205.87, 287.064, 484.359, 911.779, 1801.53", \
            "304.477, 325.981, 355.516, 416.56, 575.623, 952.339, 1808.85", \
            "585.554, 624.973, 672.763, 746.908, 847.147, 1128.69, 1884.03", \
            "1075.21, 1163.62, 1263.77, 1370.18, 1487.33, 1708.74, 2285.98", \
            "1882, 2075.12, 2305.28, 2545.14, 2769.26, 3056.26, 3421.68" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_12x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120, 10240");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "163.645, 222.858, 340.773, 575.649, 1044.7, 1981.41, 3854.69", \
            "164.254, 223.533, 341.347, 575.857, 1044.75, 1981.79, 3855.14", \
            "167.433, 226.881, 344.842, 579.406, 1047.74, 1983.17, 3857.8", \
            "174.258, 233.892, 351.977, 586.602, 1055.06, 1989.76, 3860.74", \
            "189.513, 249.459, 367.853, 602.835, 1072.09, 2006.74, 3877.85", \
            "220.13, 280.118, 398.248, 633.294, 1102.44, 2036.8, 3907.94", \
            "279.621, 339.984, 458.121, 694.063, 1164.06, 2099.03, 3973.66", \
            "398.285, 459.06, 575.993, 812.341, 1280.77, 2214.56, 4087.39", \
            "594.242, 677.079, 807.905, 1047.69, 1517.16, 2454.13, 4329.47", \
            "896.718, 1028.99, 1223.92, 1519.48, 1990.15, 2929.38, 4796.92", \
            "1316.14, 1537.33, 1856.5, 2298.8, 2899.88, 3873, 5742.79", \
            "1892.85, 2252.46, 2782.88, 3505.67, 4439.49, 5724.26, 7628.18" \
          );
        }
        rise_transition (delay_template_12x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120, 10240");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "211.708, 315.761, 523.786, 939.856, 1771.86, 3435.93, 6763.92", \
            "211.709, 315.761, 523.786, 939.847, 1771.86, 3435.94, 6763.9", \
            "211.712, 315.763, 523.782, 939.851, 1771.85, 3435.92, 6763.91", \
            "211.708, 315.757, 523.78, 939.858, 1771.85, 3435.92, 6763.92", \
            "211.706, 315.762, 523.788, 939.862, 1771.86, 3435.95, 6763.92", \
            "211.852, 315.885, 523.853, 939.907, 1771.86, 3435.95, 6763.97", \
            "215.631, 316.889, 523.917, 939.96, 1771.84, 3435.91, 6763.97", \
            "244.79, 338.049, 533.506, 938.742, 1772.35, 3436.41, 6763.97", \
            "355.778, 437.88, 609.742, 982.153, 1783.26, 3436.92, 6763.95", \
            "606.948, 702.762, 860.197, 1166.16, 1881.87, 3449.4, 6762.82", \
            "1099.44, 1228.02, 1417.43, 1728.92, 2309.32, 3697.19, 6838.58", \
            "1943.44, 2161.08, 2458.27, 2865.99, 3451.6, 4579.55, 7355.23" \
          );
        }
        cell_fall (delay_template_12x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120, 10240");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "44.5588, 59.6505, 90.0529, 150.422, 271.988, 513.962, 997.892", \
            "46.7635, 62.0359, 92.1324, 151.777, 272.461, 515.229, 999.298", \
            "51.4456, 66.8404, 97.127, 157.272, 277.439, 516.514, 1002.83", \
            "60.5264, 76.0053, 106.222, 166.367, 286.088, 525.572, 1004", \
            "78.5696, 94.3853, 124.782, 185.445, 305.942, 544.678, 1026.06", \
            "114.541, 131.006, 161.885, 222.854, 342.778, 581.714, 1060.99", \
            "182.366, 202.626, 234.703, 296.833, 417.033, 658.009, 1138.93", \
            "299.036, 332.388, 378.416, 445.094, 565.56, 808.068, 1287.3", \
            "480.159, 535.498, 612.511, 720.934, 855.901, 1103.74, 1584.62", \
            "748.034, 849.729, 991.312, 1180.3, 1407.32, 1698.52, 2177.86", \
            "1117.3, 1298.87, 1556.54, 1887.9, 2283.6, 2771.35, 3335.89", \
            "1590.75, 1898.32, 2350.09, 2946.7, 3670.45, 4505.1, 5444.9" \
          );
        }
        fall_transition (delay_template_12x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120, 10240");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "58.926, 86.7639, 142.327, 253.315, 474.891, 917.729, 1803.09", \
            "58.9166, 86.7762, 142.346, 253.301, 474.928, 917.763, 1803.1", \
            "58.9126, 86.7691, 142.349, 253.345, 474.914, 917.803, 1803.14", \
            "59.2321, 86.9963, 142.352, 253.313, 474.888, 917.809, 1802.96", \
            "59.5737, 87.2331, 142.329, 253.266, 474.869, 917.693, 1803.12", \
            "63.8687, 89.4035, 143.172, 253.69, 475.895, 918.714, 1802.97", \
            "90.5348, 111.218, 158.327, 259.45, 476.943, 919.732, 1803.07", \
            "163.803, 180.721, 210.621, 293.011, 490.702, 918.282, 1808.41", \
            "305.869, 328.774, 359.568, 421.975, 582.115, 959.252, 1816.27", \
            "585.018, 626.039, 675.905, 751.43, 852.595, 1135.81, 1891.86", \
            "1075.91, 1163.78, 1265.21, 1373.57, 1492.24, 1714.85, 2293.92", \
            "1890.25, 2079.01, 2306.94, 2547.19, 2773.27, 3062.3, 3429.26" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_12x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120, 10240");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "160.859, 220.171, 338.418, 573.516, 1043.47, 1980.91, 3854.85", \
            "162.856, 222.42, 340.479, 575.006, 1044.29, 1982.47, 3856.53", \
            "167.192, 226.953, 345.307, 580.312, 1049.19, 1984.69, 3860.46", \
            "175.415, 235.363, 353.878, 589.101, 1058.29, 1993.79, 3863.35", \
            "192.813, 253.102, 371.952, 607.591, 1077.73, 2012.39, 3883.91", \
            "225.686, 286.042, 404.7, 640.517, 1110.67, 2045.59, 3916.19", \
            "287.086, 347.785, 466.46, 703.171, 1174.07, 2110.13, 3985.49", \
            "405.5, 466.032, 583.532, 820.565, 1289.92, 2224.95, 4099.01", \
            "604.81, 682.379, 810.265, 1050.14, 1520.11, 2458.05, 4334.25", \
            "919.519, 1038.66, 1219.74, 1506.91, 1978.36, 2917.86, 4785.73", \
            "1357.09, 1560.28, 1854.75, 2270.73, 2857.11, 3830.24, 5699.2", \
            "1942.58, 2285.68, 2787.89, 3472.05, 4357.45, 5609.63, 7518.71" \
          );
        }
        rise_transition (delay_template_12x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120, 10240");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "211.71, 315.771, 523.805, 939.889, 1771.88, 3435.95, 6763.91", \
            "211.709, 315.767, 523.799, 939.865, 1771.85, 3435.93, 6763.88", \
            "211.711, 315.764, 523.788, 939.846, 1771.83, 3435.87, 6763.88", \
            "211.712, 315.763, 523.789, 939.842, 1771.82, 3435.88, 6763.95", \
            "211.713, 315.768, 523.789, 939.846, 1771.82, 3435.9, 6764.01", \
            "211.992, 315.974, 523.806, 939.868, 1771.84, 3435.88, 6763.94", \
            "213.68, 316.305, 523.816, 939.888, 1771.84, 3435.91, 6763.86", \
            "232.368, 329.364, 529.26, 938.365, 1772.29, 3436.38, 6763.89", \
            "317.837, 405.602, 587.793, 971.576, 1780.52, 3436.82, 6763.98", \
            "529.404, 628.638, 797.15, 1124.14, 1862.4, 3447.55, 6762.25", \
            "980.565, 1107.26, 1299.31, 1624.61, 2238.91, 3665.07, 6832.5", \
            "1833.17, 2031.66, 2308.68, 2697.93, 3293.49, 4465, 7299.48" \
          );
        }
        cell_fall (delay_template_12x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120, 10240");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "46.4254, 61.8742, 92.6811, 153.496, 275.456, 517.808, 1002.03", \
            "48.5241, 64.1511, 94.6445, 154.696, 275.768, 518.92, 1003.28", \
            "53.1275, 68.8554, 99.536, 160.093, 280.584, 520.006, 1006.63", \
            "62.1886, 77.9575, 108.538, 169.093, 289.151, 528.931, 1007.59", \
            "80.3257, 96.3798, 127.097, 188.127, 308.967, 548.008, 1029.58", \
            "116.478, 133.115, 164.287, 225.563, 345.794, 585.068, 1064.54", \
            "185.463, 205.066, 237.313, 299.673, 420.125, 661.405, 1142.55", \
            "305.788, 337.536, 382.046, 448.078, 568.856, 811.57, 1290.95", \
            "494.162, 545.925, 619.525, 725.598, 859.603, 1107.48, 1588.35", \
            "776.494, 871.133, 1005.82, 1189.57, 1413.21, 1702.4, 2181.86", \
            "1171.17, 1340.41, 1585.3, 1905.89, 2294.17, 2777.73, 3340.4", \
            "1684.69, 1973.25, 2403.88, 2981.51, 3691.23, 4516.79, 5451.41" \
          );
        }
        fall_transition (delay_template_12x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120, 10240");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "62.542, 90.4682, 146.159, 257.27, 479.132, 922.428, 1808.11", \
            "62.5091, 90.4403, 146.142, 257.273, 479.15, 922.443, 1808.09", \
            "62.479, 90.4187, 146.151, 257.306, 479.19, 922.555, 1808.14", \
            "62.8095, 90.6628, 146.143, 257.298, 479.207, 922.432, 1808.23", \
            "63.0119, 90.8731, 146.123, 257.288, 479.194, 922.508, 1808.21", \
            "66.9196, 92.8427, 146.926, 257.751, 480.192, 923.468, 1808.09", \
            "92.1275, 113.627, 161.509, 263.364, 481.219, 924.434, 1808.04", \
            "162.766, 180.313, 211.746, 295.862, 494.624, 923.05, 1813.43", \
            "300.556, 325.044, 357.81, 422.284, 585.077, 963.556, 1821.27", \
            "574.692, 617.541, 670.241, 748.596, 852.53, 1138.72, 1896.44", \
            "1063.46, 1151.25, 1254.78, 1366.49, 1488.86, 1714.51, 2297.27", \
            "1882.39, 2067.45, 2294.14, 2535.77, 2765.91, 3059.71, 3430.34" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.427677;
      rise_capacitance : 0.427523;
      fall_capacitance : 0.427832;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.371107;
      rise_capacitance : 0.369593;
      fall_capacitance : 0.372621;
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.380549;
      rise_capacitance : 0.379189;
      fall_capacitance : 0.381909;
    }
  }
  cell (INVx1_ASAP7_75t_L) {
    area : 0.04374;
    cell_leakage_power : 64.1211;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 81.1801;
      when : "(!A)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 47.0621;
      when : "(A)";
      related_pg_pin : VDD;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "!A";
      max_capacitance : 46.08;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.515853;
      rise_capacitance : 0.515772;
      fall_capacitance : 0.515933;
    }
  }
  cell (NAND2xp5_ASAP7_75t_L) {
    area : 0.05832;
    cell_leakage_power : 64.9311;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 36.224;
      when : "(!A * !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 81.1315;
      when : "(A * !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 79.5762;
      when : "(!A * B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 62.7927;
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
            "74.192, 102.689, 159.286, 272.311, 499.021, 951.118, 1855.26", \
            "76.0895, 104.697, 161.168, 273.583, 499.269, 952.205, 1856.48", \
            "80.3922, 109.198, 166.045, 278.756, 504.036, 953.279, 1859.8", \
            "88.7661, 117.741, 174.615, 287.455, 512.559, 962.07, 1861.01", \
            "106.251, 135.636, 192.834, 306.163, 532.281, 980.915, 1882.57", \
            "142.046, 171.685, 228.86, 342.389, 567.878, 1016.6, 1916.82", \
            "213.43, 243.658, 301.085, 415.916, 641.955, 1091.94, 1994.94", \
            "348.491, 387.919, 445.75, 562.501, 789.113, 1239.28, 2138.84", \
            "561.545, 626.697, 716.499, 851.117, 1080.73, 1535.91, 2436.76", \
            "899.199, 1015.64, 1176.25, 1396.83, 1664.98, 2127.23, 3028.64", \
            "1410.75, 1612.92, 1897.26, 2262.99, 2704.33, 3289, 4198" \
          );
        }
        rise_transition (delay_template_11x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "99.9079, 152.795, 258.169, 468.423, 888.149, 1726.92, 3403.49", \
            "99.9152, 152.802, 258.17, 468.428, 888.156, 1726.96, 3403.52", \
            "99.9124, 152.802, 258.169, 468.433, 888.165, 1726.96, 3403.56", \
            "99.9138, 152.808, 258.166, 468.436, 888.161, 1726.93, 3403.57", \
            "99.9203, 152.807, 258.187, 468.442, 888.172, 1726.96, 3403.51", \
            "101.044, 153.164, 259.47, 469.614, 888.203, 1726.99, 3403.56", \
            "120.081, 165.872, 264.813, 470.758, 888.196, 1727.02, 3403.59", \
            "183.843, 217.534, 298.661, 483.178, 890.438, 1728.52, 3403.71", \
            "329.312, 370.072, 429.105, 575.475, 939.69, 1733.98, 3403.67", \
            "612.048, 675.779, 754.549, 860.082, 1125.74, 1817.2, 3416.78", \
            "1099.11, 1210.54, 1342.33, 1513.11, 1715, 2236.38, 3649.99" \
          );
        }
        cell_fall (delay_template_11x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "51.2702, 71.4793, 111.887, 192.908, 356.07, 681.593, 1332.97", \
            "53.5024, 73.7692, 114.059, 194.636, 356.941, 683.161, 1334.65", \
            "58.1629, 78.5533, 119.11, 199.95, 361.933, 685.114, 1338.57", \
            "67.1697, 87.6589, 128.18, 209.035, 370.65, 693.937, 1340.36", \
            "84.3834, 105.167, 145.866, 227.131, 389.479, 712.402, 1360.18", \
            "117.232, 138.283, 179.045, 260.502, 422.53, 745.612, 1393.45", \
            "178.01, 202.2, 243.341, 325.798, 488.098, 812.507, 1462.59", \
            "278.91, 315.674, 369.744, 455.953, 617.864, 942.803, 1590.66", \
            "427.826, 490.346, 576.949, 699.664, 872.92, 1202.02, 1850.86", \
            "626.31, 742.704, 898.958, 1102.8, 1358.98, 1722.73, 2369.16", \
            "844.759, 1056.73, 1343.56, 1703.92, 2132.42, 2673.62, 3387.86" \
          );
        }
        fall_transition (delay_template_11x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "64.2407, 100.589, 173.279, 318.649, 609.369, 1190.78, 2353.44", \
            "64.2377, 100.595, 173.287, 318.655, 609.351, 1190.74, 2353.5", \
            "64.2438, 100.598, 173.28, 318.651, 609.324, 1190.75, 2353.54", \
            "64.2657, 100.599, 173.26, 318.623, 609.368, 1190.81, 2353.68", \
            "64.2866, 100.617, 173.266, 318.649, 609.381, 1190.87, 2353.72", \
            "66.3732, 101.389, 173.159, 318.529, 609.557, 1190.99, 2353.76", \
            "84.4677, 115.832, 182.46, 321.181, 609.717, 1191.12, 2353.77", \
            "138.926, 169.481, 223.174, 345.952, 617.611, 1188.48, 2355.59", \
            "256.039, 294.64, 351.299, 452.702, 688.016, 1215.93, 2358.43", \
            "503.855, 560.03, 633.622, 743.279, 922.613, 1360.36, 2410.17", \
            "984.083, 1079.93, 1195.61, 1334.77, 1521.28, 1868.67, 2737.58" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.398874;
      rise_capacitance : 0.405625;
      fall_capacitance : 0.392123;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.433323;
      rise_capacitance : 0.433344;
      fall_capacitance : 0.433302;
    }
  }
  cell (NOR2xp33_ASAP7_75t_L) {
    area : 0.05832;
    cell_leakage_power : 32.502;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 54.3036;
      when : "(!A * !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 30.5215;
      when : "(A * !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 31.5421;
      when : "(!A * B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 13.6407;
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
      capacitance : 0.275268;
      rise_capacitance : 0.274653;
      fall_capacitance : 0.275884;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.306075;
      rise_capacitance : 0.306024;
      fall_capacitance : 0.306127;
    }
  }
  cell (HB1xp67_ASAP7_75t_L) {
    area : 0.05832;
    cell_leakage_power : 64.1535;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 58.4833;
      when : "(!A)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 69.8236;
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
            "155.539, 185.736, 243.894, 357.648, 584.198, 1037.36, 1939.26", \
            "157.445, 187.691, 245.789, 358.91, 584.244, 1038.46, 1940.56", \
            "162.266, 192.513, 250.732, 364.391, 589.704, 1040.18, 1943.86", \
            "170.44, 200.745, 258.984, 372.7, 597.889, 1048.23, 1948.39", \
            "188.6, 219.016, 277.344, 391.322, 617.197, 1067.33, 1966.71", \
            "223.982, 254.182, 311.937, 425.785, 651.2, 1100.94, 2001.13", \
            "294.305, 325.058, 382.95, 497.977, 724.237, 1175.18, 2078.27", \
            "431.614, 462.412, 519.859, 635.341, 860.309, 1311.07, 2211.31", \
            "649.058, 681.304, 738.724, 855.731, 1079.49, 1534.27, 2436.09", \
            "1002.97, 1040.33, 1100.93, 1220.42, 1444.45, 1899.87, 2795.3", \
            "1506.11, 1555.91, 1627.6, 1752.92, 1975.74, 2433.5, 3322.04" \
          );
        }
        rise_transition (delay_template_11x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "100.208, 151.953, 255.525, 464.71, 882.74, 1720.69, 3396.18", \
            "100.205, 151.946, 255.516, 464.698, 882.745, 1720.67, 3396.17", \
            "100.196, 151.936, 255.522, 464.703, 882.746, 1720.67, 3396.12", \
            "100.223, 151.948, 255.522, 464.689, 882.738, 1720.69, 3396.1", \
            "100.244, 151.981, 255.525, 464.704, 882.729, 1720.68, 3396.16", \
            "100.368, 152.081, 255.568, 464.736, 882.735, 1720.67, 3396.2", \
            "100.549, 152.209, 255.612, 464.758, 882.746, 1720.72, 3396.21", \
            "101.323, 152.083, 255.573, 464.141, 882.835, 1720.77, 3396.18", \
            "119.491, 166.609, 265.727, 468.955, 885.238, 1721.48, 3396.29", \
            "168.751, 209.54, 298.57, 490.011, 896.049, 1725.11, 3398.24", \
            "280.308, 315.268, 389.909, 560.062, 944.304, 1750.3, 3410.76" \
          );
        }
        cell_fall (delay_template_11x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "201.943, 221.802, 256.347, 318.972, 442.252, 685.397, 1168.5", \
            "203.557, 223.465, 257.906, 319.98, 442.01, 686.182, 1169.37", \
            "207.901, 227.834, 262.376, 325.03, 446.987, 687.553, 1172.12", \
            "215.276, 235.281, 269.805, 332.633, 454.337, 694.986, 1175.46", \
            "232.77, 252.891, 287.461, 350.579, 472.644, 713.417, 1192.82", \
            "267.59, 287.623, 321.893, 385.05, 506.61, 747.32, 1226.34", \
            "338.873, 359.233, 393.607, 457.75, 579.744, 821.966, 1303.65", \
            "481.552, 502.02, 536.184, 600.813, 722.086, 964.45, 1442.83", \
            "733.56, 756.141, 791.518, 858.154, 979.309, 1225.94, 1705.44", \
            "1164.95, 1194.49, 1236.39, 1308.84, 1432.38, 1681.54, 2157.66", \
            "1816.11, 1859.52, 1916.07, 2000.76, 2129.68, 2381.41, 2854.33" \
          );
        }
        fall_transition (delay_template_11x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "84.2955, 111.279, 164.718, 272.933, 490.58, 931.814, 1814.8", \
            "84.3188, 111.28, 164.705, 272.935, 490.538, 931.732, 1814.79", \
            "84.3148, 111.262, 164.685, 272.898, 490.539, 931.699, 1814.77", \
            "84.3249, 111.279, 164.664, 272.905, 490.564, 931.782, 1814.97", \
            "84.3556, 111.306, 164.682, 272.905, 490.555, 931.808, 1814.93", \
            "84.3326, 111.34, 164.758, 272.93, 490.562, 931.712, 1814.76", \
            "84.5172, 111.532, 164.898, 272.986, 490.567, 931.628, 1814.65", \
            "82.7785, 110.228, 164.531, 272.594, 491.04, 932.157, 1814.91", \
            "102.877, 127.348, 177.763, 280.474, 495.364, 933.708, 1815.46", \
            "161.898, 182.09, 223.759, 315.168, 516.508, 940.669, 1819.86", \
            "282.677, 299.053, 330.63, 408.16, 589.285, 988.824, 1847.44" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.279783;
      rise_capacitance : 0.279711;
      fall_capacitance : 0.279856;
    }
  }
}
