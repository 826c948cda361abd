library (racorr_R_mean_tt_0p335v_25c) {
  comment : "mean view (typical plus the second-order mean addition of the local threshold shift) written by racorr char from its own ngspice runs";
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
            "64.73, 100.276, 171.064, 313.387, 598.599, 1168.3, 2307.85", \
            "66.9155, 102.469, 173.36, 314.678, 598.641, 1168.98, 2308.74", \
            "71.4487, 107.089, 177.959, 319.631, 602.334, 1169.7, 2311.47", \
            "80.6687, 116.475, 187.474, 329.175, 612.056, 1178.4, 2314.2", \
            "99.2834, 135.378, 206.636, 348.535, 631.665, 1198.09, 2333.59", \
            "136.755, 173.325, 245.081, 387.486, 671.14, 1238.25, 2374.02", \
            "213.071, 249.911, 321.936, 464.345, 747.811, 1314.21, 2447.53", \
            "356.822, 403.289, 475.545, 617.943, 901.665, 1467.57, 2599.02", \
            "593.837, 676.731, 779.929, 924.124, 1208.85, 1774.97, 2905.04", \
            "971.821, 1123.1, 1307.24, 1525.22, 1820.63, 2388.48, 3518.65", \
            "1547.44, 1827.39, 2163.12, 2551.6, 3015.77, 3609.7, 4742.94" \
          );
        }
        rise_transition (delay_template_11x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "89.4082, 154.881, 285.844, 547.756, 1071.57, 2119.22, 4214.56", \
            "89.5334, 155.029, 285.977, 547.767, 1071.57, 2119.25, 4214.54", \
            "89.6558, 155.173, 286.11, 547.767, 1071.59, 2119.25, 4214.61", \
            "89.7806, 155.319, 286.235, 547.771, 1071.59, 2119.25, 4214.59", \
            "89.9088, 155.458, 286.37, 547.77, 1071.59, 2119.25, 4214.58", \
            "90.5434, 155.614, 286.517, 547.768, 1071.6, 2119.31, 4214.58", \
            "103.78, 161.166, 285.367, 544.57, 1067.59, 2115.79, 4216.44", \
            "158.965, 201.454, 307.041, 546.29, 1063.58, 2112.27, 4218.34", \
            "296.166, 333.096, 404.116, 601.55, 1074.7, 2108.79, 4220.09", \
            "567.646, 619.98, 688.452, 813.596, 1200.68, 2142.32, 4222.03", \
            "1097.11, 1178.53, 1276.35, 1402.7, 1649.57, 2413.84, 4306.1" \
          );
        }
        cell_fall (delay_template_11x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "62.6118, 96.6415, 164.325, 300.599, 573.803, 1119.47, 2211.02", \
            "64.8369, 98.8022, 166.589, 301.655, 573.318, 1119.57, 2211.44", \
            "69.517, 103.552, 171.232, 306.661, 576.969, 1119.66, 2213.83", \
            "79.1244, 113.345, 181.132, 316.487, 586.813, 1128.83, 2216.11", \
            "98.5417, 133.142, 201.248, 336.783, 607.29, 1149.05, 2237.4", \
            "137.534, 172.859, 241.682, 377.911, 649.046, 1191.51, 2279.7", \
            "217.438, 253.276, 322.548, 458.778, 729.531, 1270.52, 2354.04", \
            "371.604, 414.052, 483.761, 620.095, 891.263, 1431.31, 2511.15", \
            "633.882, 710.574, 804.01, 940.558, 1213.5, 1753.87, 2831.13", \
            "1065.2, 1207.37, 1376.72, 1572.63, 1852.85, 2396.21, 3473.47", \
            "1748.97, 2015.69, 2329.6, 2684.28, 3109.4, 3669.72, 4752.03" \
          );
        }
        fall_transition (delay_template_11x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "82.9992, 143.823, 265.482, 508.796, 995.426, 1968.66, 3915.12", \
            "83.1396, 143.989, 265.634, 508.794, 995.426, 1968.68, 3915.17", \
            "83.2817, 144.153, 265.78, 508.798, 995.411, 1968.69, 3915.21", \
            "83.4229, 144.316, 265.937, 508.804, 995.399, 1968.67, 3915.24", \
            "83.5676, 144.484, 266.085, 508.804, 995.418, 1968.66, 3915.21", \
            "83.8169, 144.655, 266.231, 508.807, 995.443, 1968.72, 3915.22", \
            "93.5148, 147.355, 263.75, 504.217, 989.683, 1963.74, 3918.28", \
            "140.899, 180.286, 278.737, 502.015, 983.96, 1958.89, 3921.41", \
            "268.802, 297.09, 360.785, 543.708, 986.997, 1953.99, 3924.44", \
            "527.521, 567.456, 617.432, 725.37, 1086.62, 1971.9, 3927.65", \
            "1036.61, 1101.42, 1172.97, 1260.82, 1476.86, 2193.57, 3982.64" \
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
            "69.6477, 97.0641, 151.375, 260.041, 477.735, 911.896, 1779.91", \
            "71.742, 99.0686, 153.186, 260.96, 477.243, 912.074, 1780.28", \
            "76.177, 103.584, 157.836, 265.731, 481.024, 912.063, 1782.56", \
            "85.3752, 112.922, 167.253, 275.195, 490.194, 921.568, 1784.35", \
            "104.034, 131.868, 186.467, 294.6, 510.063, 940.443, 1802.82", \
            "141.549, 169.936, 225.09, 333.764, 549.934, 981.891, 1846.3", \
            "218.222, 246.999, 302.474, 411.207, 627.297, 1058.05, 1919.78", \
            "364.813, 400.757, 456.889, 565.681, 782.242, 1212.44, 2071.31", \
            "608.472, 671.583, 757.419, 872.839, 1090.8, 1521.37, 2378.37", \
            "999.267, 1112.39, 1264.49, 1456.03, 1703.33, 2135.96, 2992.75", \
            "1600.47, 1805.54, 2080.13, 2420.86, 2847.84, 3354.55, 4214.12" \
          );
        }
        rise_transition (delay_template_11x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "92.6881, 142.92, 243.106, 443.035, 842.44, 1640.5, 3235.89", \
            "92.8482, 143.08, 243.238, 443.041, 842.442, 1640.51, 3235.93", \
            "93.0044, 143.249, 243.386, 443.039, 842.44, 1640.48, 3235.98", \
            "93.1596, 143.41, 243.522, 443.04, 842.432, 1640.55, 3235.94", \
            "93.3221, 143.572, 243.661, 443.042, 842.402, 1640.55, 3235.89", \
            "93.7334, 143.749, 243.807, 443.045, 842.43, 1640.55, 3235.99", \
            "104.878, 149.22, 243.12, 439.142, 837.613, 1636.13, 3237.16", \
            "156.451, 189.887, 268.485, 445.18, 832.811, 1631.66, 3238.21", \
            "289.139, 320.83, 373.263, 513.079, 858.425, 1628.03, 3239.42", \
            "550.692, 597.688, 659.774, 749.521, 1016.79, 1697.36, 3243.68", \
            "1056.15, 1133.28, 1227.14, 1343.78, 1528.17, 2043.63, 3407.91" \
          );
        }
        cell_fall (delay_template_11x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "89.5599, 125.703, 197.691, 342.22, 631.997, 1211.24, 2370.28", \
            "91.7265, 127.729, 199.539, 343.179, 631.584, 1211.46, 2370.92", \
            "96.3338, 132.415, 204.324, 348.134, 635.757, 1212.12, 2373.87", \
            "105.927, 142.161, 214.138, 357.934, 645.234, 1222.39, 2377.18", \
            "125.468, 162.043, 234.356, 378.427, 666.114, 1241.9, 2400.09", \
            "163.972, 201.192, 274.144, 418.832, 707.111, 1284.39, 2440.16", \
            "239.099, 276.75, 349.99, 494.494, 782.242, 1357.54, 2509.73", \
            "384.621, 424.796, 498.508, 642.994, 930.766, 1504.33, 2651.73", \
            "637.705, 699.376, 790.427, 936.394, 1225.69, 1798.93, 2942.46", \
            "1051.69, 1158.69, 1306.73, 1506.38, 1809.42, 2385.3, 3527.53", \
            "1691.67, 1889.76, 2154.89, 2488.88, 2932.56, 3545.74, 4692.4" \
          );
        }
        fall_transition (delay_template_11x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "110.06, 172.82, 298.313, 549.251, 1051.2, 2055.03, 4062.62", \
            "110.063, 172.817, 298.315, 549.259, 1051.2, 2055.03, 4062.62", \
            "110.065, 172.824, 298.309, 549.258, 1051.19, 2055.04, 4062.62", \
            "110.065, 172.825, 298.312, 549.268, 1051.18, 2055.02, 4062.64", \
            "110.07, 172.828, 298.317, 549.255, 1051.18, 2054.98, 4062.63", \
            "110.076, 172.839, 298.33, 549.269, 1051.21, 2055.03, 4062.66", \
            "111.515, 172.081, 295.843, 544.932, 1045.64, 2049.57, 4062.56", \
            "135.906, 189.955, 303.731, 542.334, 1040.11, 2044.07, 4062.47", \
            "221.506, 271.99, 365.776, 576.844, 1044.98, 2038.69, 4062.38", \
            "409.711, 477.962, 575.114, 738.377, 1141.63, 2065.48, 4062.35", \
            "806.092, 910.041, 1040.65, 1212.52, 1517.31, 2294.8, 4141.48" \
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
            "68.7829, 96.0608, 150.126, 258.469, 475.744, 909.549, 1777.3", \
            "70.9386, 98.1727, 152.113, 259.672, 475.595, 910.016, 1777.95", \
            "75.3133, 102.714, 156.816, 264.543, 479.623, 910.35, 1780.49", \
            "84.256, 111.926, 166.189, 273.965, 488.792, 920.019, 1782.59", \
            "102.473, 130.552, 185.217, 293.252, 508.523, 938.792, 1801.16", \
            "139.47, 168.128, 223.475, 332.183, 548.227, 980.04, 1844.45", \
            "215.741, 244.663, 300.348, 409.256, 625.356, 1056.02, 1917.7", \
            "359.835, 397.678, 454.245, 563.214, 779.914, 1210.17, 2069.03", \
            "596.658, 663.963, 753.061, 869.873, 1087.96, 1518.72, 2375.83", \
            "972.947, 1095.12, 1254.33, 1450.57, 1700.02, 2132.78, 2989.8", \
            "1544.59, 1768.46, 2057.99, 2408.65, 2841.49, 3350.91, 4210.59" \
          );
        }
        rise_transition (delay_template_11x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "86.7565, 136.595, 236.263, 435.596, 834.274, 1631.63, 3226.36", \
            "86.9255, 136.767, 236.406, 435.61, 834.264, 1631.66, 3226.4", \
            "87.0892, 136.933, 236.563, 435.611, 834.283, 1631.65, 3226.44", \
            "87.2533, 137.11, 236.712, 435.591, 834.298, 1631.63, 3226.45", \
            "87.4193, 137.288, 236.859, 435.608, 834.309, 1631.7, 3226.37", \
            "87.5899, 137.454, 237.018, 435.613, 834.314, 1631.72, 3226.42", \
            "98.4164, 142.144, 235.839, 431.796, 829.508, 1627.29, 3227.75", \
            "150.957, 182.759, 260.391, 436.896, 824.729, 1623, 3228.84", \
            "283.273, 314.431, 365.387, 503.97, 849.182, 1619.26, 3230.27", \
            "545.882, 590.769, 652.028, 740.988, 1006.81, 1687.37, 3234.28", \
            "1055.63, 1128.46, 1219.21, 1334.97, 1518.76, 2032.88, 3397.18" \
          );
        }
        cell_fall (delay_template_11x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "93.8462, 130.254, 202.75, 347.672, 637.483, 1216.98, 2376.09", \
            "94.6341, 130.946, 203.147, 347.384, 636.41, 1216.09, 2375.55", \
            "98.1405, 134.592, 206.82, 350.898, 638.74, 1215.88, 2377.28", \
            "106.179, 142.943, 215.368, 359.496, 647.097, 1223.58, 2379.33", \
            "123.052, 160.332, 233.224, 377.718, 665.632, 1241.74, 2398.4", \
            "157.742, 195.789, 269.525, 414.83, 703.455, 1280.85, 2437.75", \
            "229.97, 268.37, 342.481, 487.784, 775.962, 1351.28, 2503.2", \
            "371.087, 414.709, 488.907, 634.11, 922.464, 1496.32, 2643.54", \
            "607.719, 679.528, 778.88, 926.044, 1215.45, 1788.96, 2932.52", \
            "986.633, 1111.81, 1278.46, 1493.18, 1798.4, 2373.33, 3515.26", \
            "1565.8, 1790.93, 2084.63, 2447.86, 2917.7, 3534.2, 4677.92" \
          );
        }
        fall_transition (delay_template_11x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "110.059, 172.813, 298.312, 549.271, 1051.21, 2055.05, 4062.68", \
            "110.076, 172.833, 298.328, 549.256, 1051.19, 2055.07, 4062.69", \
            "110.093, 172.854, 298.336, 549.262, 1051.19, 2055.05, 4062.69", \
            "110.108, 172.872, 298.353, 549.255, 1051.17, 2055.01, 4062.69", \
            "110.127, 172.888, 298.371, 549.244, 1051.15, 2054.97, 4062.67", \
            "110.153, 172.908, 298.384, 549.244, 1051.15, 2055.02, 4062.69", \
            "116.761, 174.49, 295.668, 544.524, 1045.13, 2049.09, 4062.54", \
            "160.258, 206.328, 312.133, 543.996, 1039.12, 2043.16, 4062.38", \
            "283.162, 323.211, 399.51, 594.205, 1049.48, 2037.22, 4062.28", \
            "534.083, 585.548, 662.51, 796.737, 1173.13, 2075.33, 4062.05", \
            "1028.01, 1104.67, 1206.23, 1350.58, 1615.97, 2352.09, 4163.86" \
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
            "215.176, 244.52, 300.854, 410.639, 630.304, 1065.73, 1929.99", \
            "216.066, 245.333, 301.621, 410.751, 628.625, 1065.42, 1930.83", \
            "219.696, 249.079, 305.339, 415.116, 632.998, 1067.12, 1933.52", \
            "228.628, 258.125, 314.433, 424.318, 641.876, 1074.44, 1941.45", \
            "248.209, 277.756, 334.125, 444.124, 661.723, 1094.49, 1957.06", \
            "288.875, 318.527, 374.977, 485.208, 703.138, 1137.14, 2002.25", \
            "370.901, 400.103, 455.901, 565.163, 781.881, 1213.55, 2075.38", \
            "534.645, 563.506, 618.741, 727.033, 942.879, 1372.82, 2231.33", \
            "850.053, 878.73, 933.416, 1040.77, 1256.61, 1685.29, 2540", \
            "1388.03, 1420.01, 1476.06, 1582.38, 1798.54, 2226.78, 3080.24", \
            "2248.05, 2291.33, 2356.48, 2466.67, 2690.89, 3122.84, 3975.34" \
          );
        }
        rise_transition (delay_template_11x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "107.265, 156.177, 254.471, 451.145, 849.942, 1647.27, 3239.99", \
            "107.268, 156.17, 254.47, 451.163, 849.967, 1647.3, 3239.93", \
            "107.265, 156.163, 254.472, 451.175, 849.996, 1647.29, 3239.87", \
            "107.26, 156.158, 254.469, 451.185, 850.005, 1647.27, 3239.85", \
            "107.262, 156.159, 254.463, 451.179, 850.008, 1647.29, 3239.87", \
            "107.278, 156.187, 254.479, 451.191, 850.007, 1647.33, 3239.87", \
            "106.023, 154.824, 253.04, 450.191, 848.728, 1646, 3239.8", \
            "104.859, 153.503, 251.667, 449.196, 847.453, 1644.78, 3239.66", \
            "108.378, 155.265, 251.757, 448.557, 846.182, 1643.47, 3239.59", \
            "143.717, 184.721, 272.616, 459.793, 850.033, 1643.98, 3239.75", \
            "233.038, 267.558, 342.873, 513.063, 881.494, 1657.43, 3246.51" \
          );
        }
        cell_fall (delay_template_11x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "226.525, 256.461, 311.902, 418.141, 629.192, 1048.83, 1886.62", \
            "227.767, 257.631, 312.841, 418.31, 627.648, 1048.24, 1886.13", \
            "231.555, 261.508, 316.652, 422.479, 631.667, 1049.32, 1887.54", \
            "240.28, 270.37, 325.616, 431.426, 640.358, 1056.59, 1893.52", \
            "258.973, 289.214, 344.639, 450.574, 659.744, 1076.32, 1908.88", \
            "297.557, 328.089, 383.82, 490.132, 700.028, 1117.65, 1953.07", \
            "375.032, 405.52, 461.048, 566.841, 776.048, 1191.25, 2020.65", \
            "530.319, 561.096, 616.704, 722.156, 931.492, 1345.17, 2170.06", \
            "827.791, 859.454, 915.282, 1020.48, 1231.48, 1645.31, 2467.15", \
            "1323.27, 1359.08, 1418, 1523.84, 1737.79, 2151.5, 2970.86", \
            "2100.39, 2144.92, 2211.28, 2320.81, 2545.77, 2966.02, 3783.33" \
          );
        }
        fall_transition (delay_template_11x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "111.345, 157.813, 250.405, 435.995, 809.113, 1556.3, 3050.89", \
            "111.335, 157.812, 250.407, 435.995, 809.093, 1556.26, 3050.89", \
            "111.344, 157.804, 250.403, 435.981, 809.056, 1556.27, 3050.84", \
            "111.334, 157.793, 250.394, 435.969, 809.06, 1556.3, 3050.91", \
            "111.345, 157.794, 250.386, 435.955, 809.067, 1556.29, 3050.98", \
            "111.38, 157.838, 250.389, 435.953, 809.065, 1556.24, 3050.97", \
            "110.213, 156.578, 248.998, 434.642, 807.437, 1554.67, 3050.74", \
            "109.182, 155.398, 247.654, 433.367, 805.773, 1553.02, 3050.49", \
            "114.686, 158.953, 249.164, 433.29, 804.318, 1551.46, 3050.32", \
            "152.167, 192.799, 276.407, 451.163, 812.59, 1554.01, 3051.04", \
            "239.521, 275.276, 349.842, 511.923, 855.431, 1576.62, 3063.3" \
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
