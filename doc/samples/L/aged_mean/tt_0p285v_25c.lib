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
    index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
  }
  lu_table_template (delay_template_11x7_2) {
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
            "163.546, 222.488, 339.865, 574.166, 1042.58, 1979.22, 3852.4", \
            "163.166, 222.36, 339.854, 574.118, 1042.46, 1979.28, 3852.48", \
            "164.06, 223.644, 341.455, 575.885, 1043.88, 1979.81, 3853.76", \
            "168.474, 228.574, 346.941, 581.774, 1049.8, 1985.08, 3855.95", \
            "180.05, 240.592, 359.621, 595.193, 1064, 1999.35, 3869.14", \
            "206.228, 266.868, 386.346, 622.672, 1092.37, 2028.98, 3899.27", \
            "262.328, 322.59, 441.965, 678.669, 1149.17, 2086.95, 3959.19", \
            "374.825, 438.184, 556.829, 793.043, 1263.74, 2202.33, 4076.15", \
            "562.34, 651.213, 787.752, 1026.23, 1495.7, 2434.11, 4308.76", \
            "840.749, 982.415, 1190.45, 1485.87, 1965.58, 2901.27, 4774.96", \
            "1235.63, 1465.13, 1799.61, 2259.08, 2880.54, 3844.56, 5712.55", \
            "1776.6, 2140.2, 2678.25, 3417.87, 4390.13, 5667.93, 7602.67" \
          );
        }
        rise_transition (delay_template_12x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120, 10240");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "211.707, 315.751, 523.787, 939.812, 1771.85, 3435.85, 6763.92", \
            "211.713, 315.759, 523.787, 939.813, 1771.85, 3435.86, 6763.9", \
            "211.71, 315.759, 523.791, 939.818, 1771.84, 3435.85, 6763.9", \
            "211.714, 315.761, 523.792, 939.813, 1771.83, 3435.85, 6763.9", \
            "211.72, 315.763, 523.781, 939.821, 1771.85, 3435.86, 6763.91", \
            "211.624, 315.749, 523.778, 939.821, 1771.84, 3435.93, 6763.95", \
            "221.221, 319.96, 524.63, 939.828, 1771.84, 3435.88, 6763.95", \
            "272.974, 358.401, 545.467, 945.146, 1771.84, 3435.93, 6764.02", \
            "419.594, 491.605, 646.668, 1003.88, 1788.97, 3436.1, 6763.92", \
            "707.602, 796.899, 941.101, 1233.97, 1926.07, 3479.03, 6764.95", \
            "1209.73, 1350.66, 1552.49, 1849.75, 2415.09, 3773.68, 6860.15", \
            "2030.59, 2280.19, 2620.05, 3061.82, 3670.88, 4781.49, 7470.45" \
          );
        }
        cell_fall (delay_template_12x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120, 10240");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "43.1217, 58.0722, 88.2646, 148.477, 269.741, 511.59, 995.251", \
            "45.4805, 60.6405, 90.6304, 150.285, 270.708, 517.995, 997.066", \
            "50.0444, 65.3258, 95.4447, 155.622, 275.063, 514.997, 1000.53", \
            "59.0105, 74.4616, 104.848, 165.117, 284.854, 525.17, 1003.35", \
            "76.9013, 92.5485, 123.178, 183.707, 304.049, 543.706, 1024.04", \
            "112.799, 128.779, 159.651, 220.495, 341.256, 581.758, 1061.39", \
            "179.188, 198.948, 232.673, 293.874, 415.059, 656.281, 1136.8", \
            "291.647, 324.135, 369.206, 439.731, 562.33, 804.14, 1286.2", \
            "464.443, 524.667, 605.911, 708.138, 853.205, 1099.25, 1582.22", \
            "715.526, 826.573, 976.664, 1163.38, 1384.76, 1679.79, 2173.06", \
            "1056.24, 1254.29, 1527.39, 1870.46, 2274.49, 2736.68, 3332.72", \
            "1485.12, 1818.56, 2294.91, 2912.37, 3651.53, 4494.43, 5439.89" \
          );
        }
        fall_transition (delay_template_12x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120, 10240");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "54.7377, 82.3803, 137.659, 248.254, 469.429, 911.767, 1796.43", \
            "54.7392, 82.3761, 137.673, 248.251, 469.412, 912.005, 1796.44", \
            "54.7416, 82.3766, 137.658, 248.253, 469.392, 911.731, 1796.44", \
            "54.7356, 82.3868, 137.67, 248.244, 469.419, 911.72, 1796.37", \
            "55.2931, 82.5428, 137.681, 248.244, 469.415, 911.745, 1796.35", \
            "60.9163, 86.4311, 139.685, 248.592, 469.399, 911.744, 1796.4", \
            "86.6825, 107.104, 153.126, 255.603, 471.266, 911.753, 1796.42", \
            "156.315, 172.52, 208.866, 292.454, 489.45, 917.207, 1796.43", \
            "304.477, 325.777, 355.516, 419.677, 575.623, 959.314, 1808.85", \
            "584.121, 623.751, 672.133, 730.927, 846.765, 1145, 1900.15", \
            "1075.21, 1162.79, 1263.77, 1370.13, 1487.33, 1704.54, 2285.98", \
            "1882, 2074.71, 2305.28, 2542.7, 2769.26, 3003.2, 3421.68" \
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
            "163.645, 222.868, 340.773, 575.703, 1044.7, 1981.57, 3854.69", \
            "164.406, 223.708, 341.534, 576.186, 1044.93, 1982.17, 3855.35", \
            "167.433, 226.886, 344.842, 579.573, 1047.74, 1983.56, 3857.8", \
            "174.505, 234.172, 352.393, 587.377, 1055.62, 1991, 3861.52", \
            "189.513, 249.35, 367.853, 603.224, 1072.09, 2007.65, 3877.85", \
            "219.949, 279.835, 398.554, 634.328, 1103.8, 2040.32, 3910.54", \
            "279.621, 339.402, 458.121, 694.119, 1164.06, 2101.49, 3973.66", \
            "395.167, 457.329, 575.913, 811.856, 1281.98, 2219.92, 4093.26", \
            "594.242, 675.967, 807.905, 1047.01, 1517.16, 2455.38, 4329.47", \
            "894.361, 1025.28, 1220.25, 1506.32, 1987.59, 2926.06, 4800.61", \
            "1316.14, 1536.74, 1856.5, 2295.31, 2899.88, 3867.75, 5742.79", \
            "1892.85, 2253.49, 2782.88, 3502.1, 4439.49, 5685.68, 7628.18" \
          );
        }
        rise_transition (delay_template_12x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120, 10240");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "211.708, 315.753, 523.786, 939.822, 1771.86, 3435.86, 6763.92", \
            "211.708, 315.752, 523.785, 939.836, 1771.86, 3435.85, 6763.88", \
            "211.712, 315.748, 523.782, 939.812, 1771.85, 3435.85, 6763.91", \
            "211.711, 315.763, 523.802, 939.813, 1771.85, 3435.86, 6763.91", \
            "211.706, 315.752, 523.788, 939.816, 1771.86, 3435.85, 6763.92", \
            "211.727, 315.766, 523.785, 939.847, 1771.86, 3435.88, 6763.94", \
            "215.631, 317.733, 523.917, 939.845, 1771.84, 3435.95, 6763.97", \
            "246.829, 340.56, 536.315, 942.995, 1771.87, 3435.94, 6763.86", \
            "355.778, 438.608, 609.742, 984.303, 1783.26, 3435.92, 6763.95", \
            "607.661, 699.444, 853.948, 1170.27, 1890.59, 3467.5, 6764.59", \
            "1099.44, 1226.85, 1417.43, 1715.67, 2309.32, 3710.85, 6838.58", \
            "1943.44, 2158.47, 2458.27, 2861.31, 3451.6, 4596.44, 7355.23" \
          );
        }
        cell_fall (delay_template_12x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120, 10240");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "44.5588, 59.6599, 90.0529, 150.496, 271.988, 514.042, 997.892", \
            "46.8793, 62.1598, 92.3244, 152.162, 272.793, 515.688, 999.541", \
            "51.4456, 66.7924, 97.127, 157.406, 277.439, 517.094, 1002.83", \
            "60.4938, 75.9386, 106.413, 166.834, 286.721, 527.141, 1005.45", \
            "78.5696, 94.1406, 124.782, 185.414, 305.942, 545.665, 1026.06", \
            "114.822, 130.588, 161.406, 222.276, 343.109, 583.749, 1063.46", \
            "182.366, 201.512, 234.703, 295.831, 417.033, 658.327, 1138.93", \
            "298.783, 328.928, 372.357, 442.11, 564.495, 806.314, 1288.41", \
            "480.159, 535.468, 612.511, 711.818, 855.901, 1101.61, 1584.62", \
            "747.76, 849.381, 990.974, 1171.47, 1388.98, 1682.74, 2175.59", \
            "1117.3, 1299.06, 1556.54, 1887.46, 2283.6, 2741.36, 3335.89", \
            "1590.75, 1899.29, 2350.09, 2946.15, 3670.45, 4504.15, 5444.9" \
          );
        }
        fall_transition (delay_template_12x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120, 10240");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "58.926, 86.7706, 142.327, 253.274, 474.891, 917.769, 1803.09", \
            "58.9229, 86.7387, 142.322, 253.282, 474.865, 917.771, 1803.11", \
            "58.9126, 86.7556, 142.349, 253.277, 474.914, 917.711, 1803.14", \
            "58.9155, 86.761, 142.322, 253.288, 474.867, 917.799, 1802.99", \
            "59.5737, 87.0372, 142.329, 253.297, 474.869, 917.705, 1803.12", \
            "65.2542, 91.0639, 144.553, 253.695, 474.883, 917.707, 1803.04", \
            "90.5348, 111.699, 158.327, 261.022, 476.943, 917.735, 1803.07", \
            "158.746, 176.466, 213.924, 298.262, 495.545, 923.021, 1803.13", \
            "305.869, 328.339, 359.568, 425.332, 582.115, 966.015, 1816.27", \
            "583.87, 624.819, 674.925, 735.247, 853.043, 1152.21, 1907.85", \
            "1075.91, 1163.07, 1265.21, 1373.49, 1492.24, 1711.47, 2293.92", \
            "1890.25, 2078.6, 2306.94, 2544.74, 2773.27, 3008.58, 3429.26" \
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
            "160.859, 220.189, 338.418, 573.64, 1043.47, 1981.1, 3854.85", \
            "162.983, 222.565, 340.63, 575.343, 1044.49, 1982.87, 3856.66", \
            "167.192, 226.957, 345.307, 580.506, 1049.19, 1985, 3860.46", \
            "175.739, 235.717, 354.364, 589.876, 1058.63, 1994.95, 3864.51", \
            "192.813, 252.979, 371.952, 607.9, 1077.73, 2013.22, 3883.91", \
            "225.549, 285.778, 405.006, 641.45, 1111.67, 2048.88, 3919.13", \
            "287.086, 347.201, 466.46, 703.213, 1174.07, 2112.48, 3985.49", \
            "402.743, 464.443, 583.458, 820.124, 1291.22, 2230.26, 4104.65", \
            "604.81, 681.291, 810.265, 1049.21, 1520.11, 2459.28, 4334.25", \
            "917.032, 1034.92, 1216.39, 1494.94, 1975.38, 2914.46, 4789.64", \
            "1357.09, 1559.43, 1854.75, 2267.24, 2857.11, 3823.87, 5699.2", \
            "1942.58, 2286.08, 2787.89, 3467, 4357.45, 5576.58, 7518.71" \
          );
        }
        rise_transition (delay_template_12x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120, 10240");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "211.71, 315.746, 523.805, 939.807, 1771.88, 3435.88, 6763.91", \
            "211.714, 315.753, 523.79, 939.822, 1771.86, 3435.85, 6763.88", \
            "211.711, 315.755, 523.788, 939.819, 1771.83, 3435.88, 6763.88", \
            "211.713, 315.757, 523.788, 939.829, 1771.83, 3435.91, 6763.88", \
            "211.713, 315.752, 523.789, 939.809, 1771.82, 3435.93, 6764.01", \
            "211.712, 315.767, 523.781, 939.823, 1771.83, 3435.94, 6763.95", \
            "213.68, 316.717, 523.816, 939.814, 1771.84, 3435.85, 6763.86", \
            "234.377, 331.66, 531.663, 941.858, 1771.86, 3435.88, 6763.92", \
            "317.837, 406.724, 587.793, 973.186, 1780.52, 3435.92, 6763.98", \
            "529.32, 625.648, 792.012, 1128.28, 1870.09, 3463.12, 6764.56", \
            "980.565, 1105.9, 1299.31, 1613.76, 2238.91, 3676.95, 6832.5", \
            "1833.17, 2030.02, 2308.68, 2694.8, 3293.49, 4481.78, 7299.48" \
          );
        }
        cell_fall (delay_template_12x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120, 10240");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "46.4254, 61.8786, 92.6811, 153.554, 275.456, 517.877, 1002.03", \
            "48.6476, 64.2769, 94.8411, 155.07, 276.098, 519.36, 1003.52", \
            "53.1275, 68.8051, 99.536, 160.208, 280.584, 520.569, 1006.63", \
            "62.1593, 77.8977, 108.742, 169.555, 289.792, 530.48, 1009.04", \
            "80.3257, 96.1326, 127.097, 188.098, 308.967, 548.986, 1029.58", \
            "116.888, 132.735, 163.791, 224.984, 346.15, 587.095, 1067.02", \
            "185.463, 204.333, 237.313, 298.628, 420.125, 661.699, 1142.55", \
            "305.329, 333.767, 376.006, 445.295, 567.691, 809.749, 1292.08", \
            "494.162, 545.908, 619.525, 716.273, 859.603, 1105.16, 1588.35", \
            "776.164, 870.817, 1005.45, 1180.45, 1394.21, 1686.86, 2179.44", \
            "1171.17, 1340.59, 1585.3, 1905.53, 2294.17, 2747.34, 3340.4", \
            "1684.69, 1974.06, 2403.88, 2980.96, 3691.23, 4515.86, 5451.41" \
          );
        }
        fall_transition (delay_template_12x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120, 10240");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "62.542, 90.4752, 146.159, 257.275, 479.132, 922.388, 1808.11", \
            "62.5146, 90.4552, 146.165, 257.292, 479.16, 922.404, 1808.11", \
            "62.479, 90.442, 146.151, 257.293, 479.19, 922.369, 1808.14", \
            "62.4347, 90.4151, 146.135, 257.291, 479.178, 922.415, 1808.05", \
            "63.0119, 90.6073, 146.123, 257.279, 479.194, 922.358, 1808.21", \
            "68.2589, 94.433, 148.217, 257.736, 479.225, 922.375, 1808.04", \
            "92.1275, 114.009, 161.509, 264.823, 481.219, 922.382, 1808.04", \
            "157.331, 176.415, 215.374, 301.228, 499.534, 927.67, 1808.14", \
            "300.556, 324.511, 357.81, 426.21, 585.077, 970.235, 1821.27", \
            "573.83, 616.424, 669.196, 732.32, 853.717, 1155.4, 1912.45", \
            "1063.46, 1150.86, 1254.78, 1366.71, 1488.86, 1712.15, 2297.27", \
            "1882.39, 2066.98, 2294.14, 2533.82, 2765.91, 3005.3, 3430.34" \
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
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_11x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "66.5048, 103.171, 176.098, 323.135, 615.853, 1201.89, 2373.93", \
            "68.5892, 105.444, 178.562, 324.218, 616.732, 1203.52, 2375.56", \
            "72.7627, 109.804, 183.196, 329.283, 620.853, 1205.21, 2378.83", \
            "81.2557, 118.557, 192.168, 338.564, 630.534, 1213.99, 2382.15", \
            "98.6822, 136.192, 210.112, 356.832, 649.258, 1232.94, 2400.21", \
            "134.402, 171.951, 246.097, 393.195, 686.166, 1270.53, 2439.37", \
            "205.998, 244.428, 318.572, 465.916, 759.338, 1344.71, 2513.46", \
            "335.187, 385.577, 464.581, 611.859, 905.55, 1491.64, 2661.99", \
            "542.597, 632.11, 743.512, 904.925, 1198.45, 1784.83, 2956.24", \
            "859.501, 1021.47, 1221.58, 1458.6, 1785.46, 2371.64, 3543.4", \
            "1326.64, 1612.9, 1972.31, 2397.85, 2888.33, 3546.39, 4718.04" \
          );
        }
        rise_transition (delay_template_11x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "92.8273, 160.802, 296.747, 568.647, 1112.44, 2200.03, 4375.21", \
            "92.8255, 160.8, 296.746, 568.649, 1112.44, 2200.01, 4375.2", \
            "92.8295, 160.798, 296.75, 568.651, 1112.45, 2200.03, 4375.16", \
            "92.8308, 160.8, 296.749, 568.643, 1112.45, 2200.05, 4375.19", \
            "92.8307, 160.808, 296.755, 568.65, 1112.45, 2200.04, 4375.24", \
            "95.7044, 161.708, 296.759, 568.655, 1112.45, 2200.01, 4375.23", \
            "115.488, 173.246, 301.145, 568.908, 1112.46, 2200.05, 4375.22", \
            "183.008, 226.519, 333.413, 581.417, 1113.73, 2200.07, 4375.22", \
            "339.181, 376.923, 455.417, 657.319, 1143.74, 2203.79, 4375.18", \
            "633.449, 696.824, 771.713, 917.635, 1307.33, 2269.44, 4384.03", \
            "1146.79, 1277.01, 1415.07, 1565.55, 1844.77, 2608.54, 4520.93" \
          );
        }
        cell_fall (delay_template_11x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "36.7088, 56.1193, 94.7261, 172.588, 329.021, 641.197, 1265.54", \
            "38.9806, 58.4581, 97.2549, 174.37, 329.915, 642.845, 1267.19", \
            "43.486, 63.0785, 101.955, 179.525, 334.091, 644.55, 1270.49", \
            "52.4885, 72.2173, 111.254, 188.971, 343.902, 653.42, 1273.81", \
            "70.5815, 90.4505, 129.661, 207.572, 362.86, 672.572, 1292.03", \
            "106.76, 127.014, 166.386, 244.536, 400.233, 710.529, 1329.87", \
            "173.099, 198.527, 239.922, 318.257, 474.266, 785.445, 1406.27", \
            "281.647, 325.775, 381.357, 465.755, 622.002, 933.762, 1556.07", \
            "446.786, 528.868, 628.533, 746.565, 917.428, 1229.49, 1852.75", \
            "681.866, 834.442, 1019.1, 1232.46, 1476.75, 1820.75, 2444.49", \
            "987.245, 1262.68, 1602.91, 1996.95, 2439.36, 2936.95, 3627.32" \
          );
        }
        fall_transition (delay_template_11x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "48.8158, 84.5348, 155.972, 298.846, 584.575, 1156.06, 2299.03", \
            "48.8187, 84.5373, 155.972, 298.844, 584.592, 1156.05, 2299.01", \
            "48.8183, 84.5371, 155.961, 298.831, 584.6, 1156.08, 2299.03", \
            "48.82, 84.54, 155.97, 298.849, 584.571, 1156.11, 2299.05", \
            "49.725, 84.7728, 155.983, 298.847, 584.615, 1156.04, 2299.11", \
            "57.1195, 88.9758, 157.571, 298.907, 584.605, 1156.05, 2299", \
            "86.5336, 111.365, 170.457, 303.889, 585.01, 1156.15, 2299.16", \
            "160.5, 180.402, 224.598, 335.832, 597.245, 1157.48, 2299.16", \
            "311.116, 338.449, 374.191, 454.589, 668.206, 1184.55, 2302.23", \
            "595.574, 645.597, 699.744, 766.004, 916.863, 1333.87, 2359.14", \
            "1096.22, 1208.69, 1318.37, 1426.23, 1552.17, 1842.69, 2666.03" \
          );
        }
      }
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
        cell_rise (delay_template_11x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "74.192, 102.694, 159.286, 272.381, 499.021, 951.207, 1855.26", \
            "76.2308, 104.856, 161.844, 273.955, 499.56, 952.631, 1856.69", \
            "80.3922, 109.184, 166.045, 278.935, 504.036, 953.82, 1859.8", \
            "88.8705, 117.868, 174.983, 288.184, 513.21, 963.644, 1880.56", \
            "106.251, 135.433, 192.834, 306.373, 532.281, 981.98, 1882.57", \
            "141.867, 171.106, 228.707, 342.616, 568.903, 1019.89, 1919.62", \
            "213.43, 243.485, 301.085, 415.188, 641.955, 1093.63, 1994.94", \
            "344.533, 382.442, 446.494, 561.028, 787.947, 1240.27, 2142.98", \
            "561.545, 626.662, 716.499, 850.719, 1080.73, 1533.23, 2436.76", \
            "898.952, 1015.24, 1175.75, 1380.61, 1657.69, 2119.89, 3023.56", \
            "1410.75, 1613.17, 1897.26, 2262.48, 2704.33, 3270.64, 4198" \
          );
        }
        rise_transition (delay_template_11x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "99.9079, 152.792, 258.169, 468.402, 888.149, 1726.86, 3403.49", \
            "99.9063, 152.787, 258.169, 468.402, 888.143, 1726.9, 3403.52", \
            "99.9124, 152.785, 258.169, 468.401, 888.165, 1726.88, 3403.56", \
            "99.9154, 152.788, 258.192, 468.407, 888.181, 1726.89, 3403.63", \
            "99.9203, 152.803, 258.187, 468.412, 888.172, 1726.9, 3403.51", \
            "102.687, 154.116, 258.298, 468.41, 888.154, 1726.93, 3403.54", \
            "120.081, 166.08, 264.813, 470.067, 888.196, 1726.89, 3403.59", \
            "181.923, 219.154, 301.358, 488.833, 893.879, 1726.96, 3403.52", \
            "329.312, 362.656, 429.105, 578.813, 939.69, 1741.46, 3403.67", \
            "611.096, 666.565, 736.498, 856.107, 1138.04, 1843.05, 3436.24", \
            "1099.11, 1210.21, 1342.33, 1490.75, 1715, 2258.66, 3649.99" \
          );
        }
        cell_fall (delay_template_11x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "51.2702, 71.6496, 111.887, 192.985, 356.07, 681.683, 1332.97", \
            "53.5851, 73.8708, 114.197, 194.919, 357.181, 683.529, 1334.84", \
            "58.1629, 78.5371, 119.11, 200.092, 361.933, 685.585, 1338.57", \
            "67.176, 87.6631, 128.387, 209.529, 371.336, 695.138, 1341.6", \
            "84.3834, 104.985, 145.866, 227.267, 389.479, 711.679, 1360.18", \
            "117.169, 137.852, 178.873, 260.476, 423.187, 747.806, 1395.18", \
            "178.01, 201.102, 243.341, 325.132, 488.098, 813.365, 1462.59", \
            "278.529, 313.787, 366.669, 453.464, 616.791, 942.517, 1592.84", \
            "427.826, 490.101, 576.949, 695.134, 872.92, 1199.65, 1850.86", \
            "624.612, 740.824, 897.59, 1096.69, 1349.81, 1711.3, 2365.09", \
            "844.759, 1056.37, 1343.56, 1702.47, 2132.42, 2657.81, 3387.86" \
          );
        }
        fall_transition (delay_template_11x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "64.2407, 100.587, 173.279, 318.643, 609.369, 1190.71, 2353.44", \
            "64.2415, 100.586, 173.279, 318.636, 609.327, 1190.77, 2353.47", \
            "64.2438, 100.589, 173.28, 318.628, 609.324, 1190.66, 2353.54", \
            "64.2458, 100.604, 173.291, 318.654, 609.353, 1190.79, 2353.41", \
            "64.2866, 100.589, 173.266, 318.618, 609.381, 1190.84, 2353.72", \
            "67.1072, 102.28, 174.022, 318.665, 609.369, 1190.84, 2353.79", \
            "84.4677, 115.926, 182.46, 322.039, 609.717, 1190.94, 2353.77", \
            "137.087, 167.077, 224.662, 349.007, 620.685, 1192.73, 2353.87", \
            "256.039, 294.091, 351.299, 454.389, 688.016, 1220.4, 2358.43", \
            "504.644, 560.467, 634.069, 737.268, 923.68, 1370.51, 2421.07", \
            "984.083, 1078.91, 1195.61, 1333.7, 1521.28, 1868.49, 2737.58" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_11x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "71.7991, 100.349, 156.88, 269.78, 496.178, 948.184, 1852.1", \
            "73.7676, 102.553, 159.77, 271.72, 497.164, 949.989, 1853.92", \
            "77.6057, 106.716, 163.719, 276.686, 501.871, 951.58, 1857.31", \
            "85.5119, 114.983, 172.396, 285.735, 510.89, 961.486, 1878.28", \
            "102.214, 131.908, 189.767, 303.599, 529.674, 979.552, 1880.38", \
            "137.264, 166.871, 224.954, 339.321, 565.93, 1017.12, 1917.1", \
            "207.833, 238.702, 296.597, 411.181, 638.439, 1090.48, 1992.06", \
            "335.658, 375.774, 441.164, 556.269, 783.702, 1236.57, 2139.71", \
            "542.821, 614.007, 708.792, 844.809, 1075.72, 1528.79, 2432.93", \
            "861.895, 989.595, 1159.85, 1371.6, 1651.35, 2114.69, 3018.98", \
            "1342.89, 1564.42, 1865.88, 2244.13, 2694.37, 3263.99, 4192.66" \
          );
        }
        rise_transition (delay_template_11x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "91.1876, 143.553, 248.294, 457.792, 876.756, 1714.72, 3390.62", \
            "91.1843, 143.554, 248.297, 457.791, 876.756, 1714.71, 3390.63", \
            "91.1908, 143.554, 248.292, 457.783, 876.749, 1714.71, 3390.63", \
            "91.1816, 143.555, 248.297, 457.783, 876.757, 1714.68, 3390.57", \
            "91.2022, 143.565, 248.299, 457.791, 876.749, 1714.68, 3390.54", \
            "93.8842, 144.684, 248.329, 457.799, 876.777, 1714.69, 3390.52", \
            "111.955, 156.734, 254.618, 459.17, 876.767, 1714.75, 3390.62", \
            "175.645, 211.285, 291.341, 477.597, 882.116, 1714.75, 3390.58", \
            "325.154, 356.852, 420.651, 567.959, 927.624, 1728.85, 3390.71", \
            "606.202, 661.728, 730.773, 847.118, 1126.38, 1829.85, 3422.9", \
            "1089.98, 1203.12, 1336.01, 1484.11, 1704.89, 2246.4, 3636.28" \
          );
        }
        cell_fall (delay_template_11x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "53.2021, 73.6056, 114.281, 195.623, 358.624, 684.303, 1335.64", \
            "54.7937, 75.2482, 115.81, 196.782, 359.258, 685.473, 1336.81", \
            "58.4833, 79.0839, 119.828, 200.913, 362.756, 686.964, 1339.64", \
            "66.0697, 86.8771, 127.839, 209.15, 371.088, 694.867, 1356.65", \
            "81.5601, 102.581, 143.803, 225.414, 387.834, 711.629, 1359.15", \
            "113.25, 134.368, 175.811, 257.725, 420.586, 745.249, 1392.87", \
            "172.086, 197.123, 240.296, 322.395, 485.606, 810.945, 1460.06", \
            "265.463, 306.376, 363.823, 452.325, 615.625, 941.386, 1591.66", \
            "400.649, 472.065, 568.961, 695.537, 876.105, 1202.13, 1852.96", \
            "578.59, 705.188, 874.946, 1089.83, 1357.33, 1723.44, 2375.16", \
            "779.234, 998.702, 1297.23, 1673.79, 2128.95, 2680.06, 3418.06" \
          );
        }
        fall_transition (delay_template_11x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "64.2435, 100.599, 173.276, 318.612, 609.303, 1190.68, 2353.49", \
            "64.247, 100.585, 173.281, 318.623, 609.293, 1190.71, 2353.46", \
            "64.2419, 100.591, 173.286, 318.635, 609.341, 1190.68, 2353.51", \
            "64.243, 100.585, 173.275, 318.652, 609.347, 1190.78, 2353.37", \
            "64.5423, 100.588, 173.289, 318.637, 609.357, 1190.79, 2353.69", \
            "70.4636, 103.995, 174.503, 318.658, 609.402, 1190.79, 2353.73", \
            "98.2498, 125.74, 187.833, 323.838, 609.943, 1190.86, 2353.78", \
            "170.095, 194.731, 244.561, 360.061, 624.707, 1193.19, 2353.78", \
            "315.631, 348.519, 397.796, 488.877, 708.338, 1228.15, 2359.03", \
            "587.374, 642.115, 712.783, 810.132, 981.487, 1406.78, 2435.72", \
            "1059.07, 1168.05, 1297.55, 1446.51, 1638.45, 1969.5, 2804.93" \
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
        cell_rise (delay_template_11x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "155.539, 185.886, 243.894, 357.452, 584.198, 1036.09, 1939.26", \
            "157.777, 188.163, 246.113, 359.132, 584.661, 1037.6, 1940.78", \
            "162.266, 192.659, 250.732, 364.263, 589.704, 1039.42, 1943.86", \
            "171.045, 201.489, 259.689, 373.44, 598.793, 1048.76, 1949.4", \
            "188.6, 219.037, 277.344, 391.373, 617.197, 1067.33, 1966.71", \
            "224.114, 254.516, 312.842, 427.098, 653.477, 1104.47, 2004.65", \
            "294.305, 324.644, 382.95, 497.366, 724.237, 1176.16, 2078.27", \
            "423.457, 454.049, 512.289, 626.462, 853.45, 1306.14, 2210.08", \
            "649.058, 680.343, 738.724, 852.666, 1079.49, 1531.76, 2436.09", \
            "1000.95, 1036.86, 1098.39, 1212.99, 1438.14, 1888.77, 2791.6", \
            "1506.11, 1554.63, 1627.6, 1749.14, 1975.74, 2423.89, 3322.04" \
          );
        }
        rise_transition (delay_template_11x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "100.208, 151.749, 255.525, 464.197, 882.74, 1720.49, 3396.18", \
            "100.209, 151.748, 255.531, 464.217, 882.74, 1720.5, 3396.17", \
            "100.196, 151.742, 255.522, 464.2, 882.746, 1720.5, 3396.12", \
            "100.201, 151.743, 255.515, 464.215, 882.735, 1720.51, 3396.14", \
            "100.244, 151.749, 255.525, 464.192, 882.729, 1720.52, 3396.16", \
            "100.242, 151.763, 255.537, 464.2, 882.76, 1720.51, 3396.18", \
            "100.549, 151.944, 255.612, 464.21, 882.746, 1720.49, 3396.21", \
            "104.511, 154.799, 257.288, 465.086, 882.987, 1720.52, 3396.27", \
            "119.491, 166.679, 265.727, 469.866, 885.238, 1721.58, 3396.29", \
            "169.198, 210.298, 299.491, 491.89, 897.849, 1727.09, 3398.78", \
            "280.308, 314.058, 389.909, 561.747, 944.304, 1751.82, 3410.76" \
          );
        }
        cell_fall (delay_template_11x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "201.943, 221.902, 256.347, 319.408, 442.252, 684.846, 1168.5", \
            "203.903, 223.894, 258.269, 320.8, 442.481, 686.041, 1169.69", \
            "207.901, 227.893, 262.376, 325.392, 446.987, 687.424, 1172.12", \
            "215.984, 236.032, 270.595, 333.771, 455.303, 695.939, 1176.78", \
            "232.77, 252.826, 287.461, 350.78, 472.644, 713.468, 1192.82", \
            "267.543, 287.588, 322.27, 385.751, 507.945, 749.299, 1229.48", \
            "338.873, 358.903, 393.607, 457.23, 579.744, 821.823, 1303.65", \
            "479.287, 499.608, 534.387, 598.058, 720.814, 963.482, 1446.82", \
            "733.56, 755.376, 791.518, 856.084, 979.309, 1221.54, 1705.44", \
            "1162.49, 1190.43, 1232.19, 1300.36, 1424.22, 1665.54, 2149.35", \
            "1816.11, 1858.76, 1916.07, 1997.42, 2129.68, 2373.57, 2854.33" \
          );
        }
        fall_transition (delay_template_11x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "84.2955, 111.271, 164.718, 272.381, 490.58, 930.873, 1814.8", \
            "84.2714, 111.261, 164.69, 272.384, 490.613, 930.896, 1814.78", \
            "84.3148, 111.281, 164.685, 272.376, 490.539, 930.886, 1814.77", \
            "84.3304, 111.241, 164.69, 272.316, 490.534, 930.761, 1814.75", \
            "84.3556, 111.283, 164.682, 272.311, 490.555, 930.842, 1814.93", \
            "84.4348, 111.344, 164.731, 272.361, 490.506, 930.866, 1814.93", \
            "84.5172, 111.495, 164.898, 272.423, 490.567, 930.862, 1814.65", \
            "88.2195, 114.217, 166.839, 273.559, 490.901, 931.031, 1814.72", \
            "102.877, 127.595, 177.763, 281.344, 495.364, 933.216, 1815.46", \
            "158.98, 178.846, 221.507, 313.9, 516.339, 945.091, 1820.78", \
            "282.677, 297.109, 330.63, 408.158, 589.285, 991.599, 1847.44" \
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
