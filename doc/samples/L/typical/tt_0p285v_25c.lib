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
            "108.013, 146.842, 224.249, 378.785, 687.857, 1305.82, 2541.66", \
            "108.391, 147.379, 224.792, 379.167, 688.044, 1306.27, 2542.14", \
            "110.363, 149.616, 227.244, 381.704, 690.103, 1307.22, 2543.93", \
            "115.761, 155.386, 233.416, 388.212, 696.666, 1313.03, 2546.58", \
            "127.977, 167.924, 246.43, 401.769, 710.843, 1327.41, 2559.76", \
            "154.311, 194.291, 273.108, 428.982, 738.746, 1356.34, 2589.23", \
            "209.717, 249.266, 327.888, 483.98, 794.301, 1412.79, 2647.42", \
            "306.763, 358.618, 440.239, 595.69, 906.006, 1525.04, 2760.93", \
            "446.509, 527.855, 648.452, 822.833, 1131.64, 1750.21, 2986.57", \
            "633.196, 764.974, 956.916, 1222.57, 1588.22, 2203.72, 3438.69", \
            "859.483, 1070.68, 1380.89, 1805.66, 2367.25, 3118, 4347.98" \
          );
        }
        rise_transition (delay_template_11x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "143.652, 213.721, 353.819, 633.991, 1194.33, 2314.94, 4556.21", \
            "143.652, 213.718, 353.827, 634.004, 1194.33, 2314.97, 4556.24", \
            "143.651, 213.721, 353.823, 634.004, 1194.33, 2314.95, 4556.29", \
            "143.653, 213.722, 353.822, 633.998, 1194.32, 2314.94, 4556.26", \
            "143.654, 213.722, 353.829, 634.002, 1194.34, 2314.98, 4556.26", \
            "145.01, 213.655, 353.832, 634.008, 1194.32, 2314.98, 4556.28", \
            "166.298, 227.723, 358.814, 633.982, 1194.32, 2315, 4556.24", \
            "240.729, 288.754, 401.535, 654.015, 1195.77, 2315.01, 4556.27", \
            "395.503, 451.482, 545.537, 755.948, 1247.73, 2321.04, 4556.27", \
            "673.772, 754.549, 875.987, 1066.73, 1469.24, 2437.19, 4572.39", \
            "1135.75, 1274.56, 1465.94, 1726.19, 2112.32, 2898.35, 4817.24" \
          );
        }
        cell_fall (delay_template_11x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "39.4589, 53.0057, 80.3498, 134.874, 244.763, 463.838, 901.948", \
            "41.7907, 55.5597, 82.7223, 136.736, 245.728, 465.662, 903.778", \
            "46.2838, 60.2044, 87.5988, 142.039, 250.559, 467.249, 907.261", \
            "55.1444, 69.26, 96.8819, 151.512, 259.893, 477.455, 910.036", \
            "72.9352, 87.2466, 115.139, 170.07, 279.086, 496.018, 930.789", \
            "109.048, 123.443, 151.57, 206.849, 316.339, 534.132, 968.234", \
            "178.388, 196.406, 224.771, 280.305, 390.234, 608.779, 1043.87", \
            "290.55, 323.199, 367.911, 427.631, 537.832, 757, 1193.55", \
            "464.095, 523.985, 605.17, 707.515, 833.487, 1052.91, 1490.49", \
            "721.334, 829.737, 977.832, 1163.42, 1384.46, 1645.25, 2083.09", \
            "1089.33, 1276.56, 1539.79, 1876.04, 2276.37, 2737.17, 3268.78" \
          );
        }
        fall_transition (delay_template_11x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "49.7582, 74.8723, 125.126, 225.593, 426.548, 828.461, 1632.29", \
            "49.7586, 74.8822, 125.112, 225.599, 426.549, 828.492, 1632.32", \
            "49.7617, 74.8721, 125.123, 225.587, 426.601, 828.461, 1632.38", \
            "49.7643, 74.8789, 125.129, 225.59, 426.526, 828.562, 1632.26", \
            "49.7689, 74.8857, 125.107, 225.586, 426.545, 828.446, 1632.49", \
            "55.2798, 77.6053, 125.581, 225.601, 426.585, 828.496, 1632.27", \
            "83.6877, 99.6768, 139.295, 230.138, 426.625, 828.58, 1632.4", \
            "159.527, 173.147, 197.542, 268.189, 442.127, 829.147, 1632.3", \
            "307.243, 328.78, 357.91, 401.036, 530.086, 868.11, 1634.68", \
            "575.894, 619.291, 671.11, 732.066, 813.239, 1056.71, 1721.07", \
            "1026.96, 1124.37, 1238.44, 1357.32, 1483, 1640.53, 2111.14" \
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
            "108.986, 147.995, 225.735, 380.625, 690.022, 1308.06, 2543.86", \
            "110.288, 149.352, 226.958, 381.511, 690.565, 1309.04, 2544.86", \
            "113.704, 152.879, 230.605, 385.24, 693.717, 1310.76, 2547.61", \
            "120.954, 160.282, 238.208, 393.103, 701.748, 1318.32, 2551.57", \
            "135.83, 175.297, 253.444, 408.639, 717.722, 1334.29, 2566.98", \
            "164.628, 204.144, 282.472, 438.006, 747.646, 1365.23, 2597.97", \
            "221.007, 260.438, 338.75, 494.418, 804.366, 1422.63, 2657.34", \
            "322.028, 370.129, 450.821, 606.532, 916.673, 1535.36, 2771.03", \
            "473.616, 547.032, 659.118, 830.485, 1140.94, 1760.02, 2996.38", \
            "676.101, 799.541, 978.955, 1229.49, 1588.73, 2208.91, 3445.98", \
            "917.697, 1124.21, 1424.43, 1830.45, 2365.66, 3103.77, 4344.57" \
          );
        }
        rise_transition (delay_template_11x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "143.652, 213.718, 353.827, 634.001, 1194.34, 2314.96, 4556.19", \
            "143.652, 213.72, 353.825, 633.99, 1194.34, 2314.94, 4556.22", \
            "143.653, 213.718, 353.826, 633.998, 1194.34, 2314.96, 4556.28", \
            "143.653, 213.722, 353.823, 633.997, 1194.34, 2314.97, 4556.22", \
            "143.653, 213.724, 353.825, 633.996, 1194.34, 2314.95, 4556.21", \
            "143.811, 213.726, 353.831, 633.996, 1194.33, 2314.97, 4556.23", \
            "155.807, 221.314, 356.327, 633.995, 1194.32, 2314.96, 4556.29", \
            "206.594, 263.106, 385.692, 647.255, 1195.04, 2314.96, 4556.21", \
            "334.525, 393.978, 498.136, 725.948, 1234.08, 2319.28, 4556.32", \
            "596.194, 671.083, 789.856, 988.952, 1417.03, 2411.86, 4568.7", \
            "1077.61, 1193.39, 1359.06, 1597.7, 1983.5, 2806.09, 4770.07" \
          );
        }
        cell_fall (delay_template_11x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "41.2119, 54.8682, 82.3664, 137.07, 247.136, 466.373, 904.628", \
            "43.519, 57.3574, 84.6389, 138.777, 247.933, 468.023, 906.279", \
            "48.0479, 61.9701, 89.4452, 143.943, 252.607, 469.406, 909.58", \
            "57.0433, 71.0784, 98.7144, 153.428, 261.898, 479.504, 912.163", \
            "75.0694, 89.2442, 117.064, 172.015, 281.1, 498.077, 932.871", \
            "111.436, 125.709, 153.709, 208.921, 318.414, 536.247, 970.382", \
            "182.414, 199.099, 227.202, 282.612, 392.463, 610.998, 1046.1", \
            "299.428, 329.32, 371.63, 430.246, 540.298, 759.363, 1195.89", \
            "482.526, 536.949, 613.263, 712.078, 836.269, 1055.54, 1492.99", \
            "757.272, 855.676, 994.444, 1173.09, 1389.68, 1648.18, 2085.83", \
            "1153.74, 1324.9, 1572.06, 1895.39, 2287.08, 2742.82, 3271.84" \
          );
        }
        fall_transition (delay_template_11x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "54.0646, 79.3697, 129.889, 230.708, 432.141, 834.554, 1638.95", \
            "54.0633, 79.3817, 129.896, 230.706, 432.142, 834.517, 1638.9", \
            "54.0582, 79.3756, 129.9, 230.722, 432.073, 834.6, 1638.93", \
            "54.0625, 79.3709, 129.898, 230.723, 432.143, 834.563, 1639.06", \
            "54.0892, 79.3959, 129.888, 230.729, 432.144, 834.569, 1639.13", \
            "59.519, 82.3508, 130.542, 230.73, 432.125, 834.526, 1638.97", \
            "86.5889, 103.886, 144.459, 235.659, 432.1, 834.552, 1638.95", \
            "161.328, 175.604, 201.751, 273.798, 448.265, 835.358, 1639.02", \
            "307.829, 330.443, 360.703, 405.385, 536.318, 874.702, 1641.53", \
            "576.068, 619.815, 672.814, 735.259, 817.983, 1063.36, 1728.44", \
            "1031.59, 1126.43, 1239.74, 1359.58, 1486.64, 1645.74, 2118.49" \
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
            "107.894, 146.962, 224.892, 379.998, 690.049, 1308.56, 2544.67", \
            "110.059, 149.314, 227.089, 381.767, 691.109, 1310.35, 2546.49", \
            "114.327, 153.716, 231.722, 386.735, 695.665, 1312.6, 2550.29", \
            "122.867, 162.413, 240.638, 395.893, 704.767, 1321.81, 2553.71", \
            "139.16, 178.872, 257.376, 413.013, 722.529, 1339.15, 2571.63", \
            "169.208, 208.97, 287.678, 443.721, 753.953, 1372, 2604.88", \
            "225.489, 265.12, 343.791, 499.997, 810.639, 1429.7, 2665", \
            "326.241, 372.098, 452.261, 608.354, 919.077, 1538.45, 2774.76", \
            "482.434, 548.271, 653.461, 822.707, 1133.43, 1752.93, 2989.69", \
            "697.869, 807.808, 970.417, 1205.53, 1560, 2180.64, 3417.8", \
            "948.502, 1141.39, 1419.92, 1796.19, 2301.78, 3030.86, 4273.2" \
          );
        }
        rise_transition (delay_template_11x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "143.653, 213.722, 353.823, 633.997, 1194.34, 2314.97, 4556.18", \
            "143.653, 213.719, 353.826, 633.99, 1194.34, 2314.95, 4556.21", \
            "143.651, 213.722, 353.823, 634.004, 1194.33, 2314.98, 4556.26", \
            "143.653, 213.723, 353.826, 634.002, 1194.33, 2314.99, 4556.19", \
            "143.655, 213.724, 353.825, 633.992, 1194.33, 2314.99, 4556.26", \
            "143.684, 213.726, 353.826, 634.001, 1194.34, 2314.97, 4556.2", \
            "150.919, 218.101, 355.024, 633.998, 1194.34, 2315, 4556.27", \
            "187.716, 248.425, 376.404, 643.433, 1194.73, 2314.97, 4556.25", \
            "291.326, 353.824, 466.453, 706.573, 1226.58, 2318.83, 4556.29", \
            "519.58, 594.883, 718.391, 932.266, 1382.32, 2399.37, 4568.93", \
            "988.153, 1093.86, 1249.85, 1485.62, 1889.05, 2746.95, 4749.65" \
          );
        }
        cell_fall (delay_template_11x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "43.315, 57.2968, 85.1694, 140.268, 250.7, 470.236, 908.743", \
            "45.5205, 59.6806, 87.3233, 141.806, 251.31, 471.71, 910.216", \
            "49.9827, 64.2018, 92.0312, 146.862, 255.817, 472.886, 913.336", \
            "58.9998, 73.29, 101.247, 156.299, 265.058, 482.871, 915.721", \
            "77.1415, 91.5298, 119.624, 174.877, 284.254, 501.447, 936.381", \
            "113.706, 128.145, 156.377, 211.844, 321.594, 539.669, 973.948", \
            "186.081, 201.861, 230.038, 285.663, 395.73, 614.473, 1049.74", \
            "307.362, 335.279, 375.681, 433.474, 543.713, 762.921, 1199.59", \
            "498.812, 549.229, 621.636, 717.289, 839.851, 1059.25, 1496.8", \
            "788.973, 879.889, 1011.09, 1183.54, 1395.81, 1652.07, 2089.78", \
            "1211.01, 1369.86, 1603.82, 1915.67, 2299.13, 2749.61, 3275.99" \
          );
        }
        fall_transition (delay_template_11x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "57.861, 83.2488, 133.884, 234.895, 436.55, 839.418, 1644.28", \
            "57.8607, 83.2592, 133.89, 234.902, 436.545, 839.411, 1644.25", \
            "57.8605, 83.2543, 133.887, 234.919, 436.604, 839.41, 1644.17", \
            "57.8479, 83.2506, 133.876, 234.923, 436.553, 839.303, 1644.33", \
            "57.737, 83.2369, 133.906, 234.931, 436.569, 839.426, 1644.24", \
            "62.4379, 85.7823, 134.405, 234.954, 436.603, 839.418, 1644.29", \
            "87.4144, 105.823, 147.522, 239.585, 436.669, 839.358, 1644.2", \
            "159.531, 174.542, 202.627, 276.565, 452.302, 840.074, 1644.33", \
            "302.791, 326.563, 358.419, 405.422, 538.978, 878.925, 1646.72", \
            "568.439, 612.675, 667.452, 732.167, 817.425, 1066.24, 1733.14", \
            "1026.11, 1118.87, 1231.89, 1353.56, 1483.46, 1645.48, 2121.8" \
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
            "44.8214, 69.0611, 117.244, 214.135, 408.561, 796.757, 1573.12", \
            "46.9317, 71.276, 119.632, 215.908, 409.439, 798.351, 1574.72", \
            "51.1225, 75.629, 124.122, 220.754, 413.527, 800.031, 1577.91", \
            "59.5724, 84.256, 132.97, 229.808, 422.832, 808.658, 1581.2", \
            "76.7448, 101.574, 150.502, 247.607, 441.046, 826.896, 1598.89", \
            "111.684, 136.519, 185.6, 282.976, 476.888, 863.522, 1634.96", \
            "178.913, 207.074, 256.123, 353.66, 547.913, 935.368, 1708.72", \
            "285.378, 335.049, 397.841, 495.355, 689.778, 1077.78, 1852.47", \
            "444.666, 533.784, 644.777, 778.608, 973.836, 1362.02, 2137.58", \
            "669.828, 828.403, 1026.59, 1262.71, 1539.59, 1930.8, 2706.52", \
            "968.268, 1240.32, 1589.73, 2009.71, 2497.66, 3061.26, 3844.78" \
          );
        }
        rise_transition (delay_template_11x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "62.8386, 108.779, 200.668, 384.439, 751.977, 1487.01, 2957.12", \
            "62.839, 108.783, 200.67, 384.439, 751.975, 1487.05, 2957.1", \
            "62.8416, 108.781, 200.67, 384.441, 751.968, 1487.04, 2957.18", \
            "62.8431, 108.782, 200.672, 384.445, 751.978, 1487.01, 2957.15", \
            "62.8518, 108.785, 200.672, 384.448, 751.994, 1487.04, 2957.14", \
            "69.9051, 111.479, 200.677, 384.447, 752.002, 1487.08, 2957.12", \
            "100.97, 133.508, 211.718, 385.741, 752.011, 1487.1, 2957.12", \
            "183.376, 207.698, 264.999, 414.525, 756.854, 1487.03, 2957.17", \
            "340.836, 378.009, 426.549, 531.04, 821.525, 1499.67, 2957.29", \
            "623.715, 692.077, 770.448, 866.604, 1065.04, 1636.47, 2985.36", \
            "1097.34, 1241.4, 1395, 1556.9, 1747.63, 2133.62, 3266.6" \
          );
        }
        cell_fall (delay_template_11x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "34.5607, 52.7432, 88.8439, 161.692, 308.118, 600.263, 1184.54", \
            "36.8087, 55.0712, 91.3719, 163.547, 308.976, 601.917, 1186.19", \
            "41.2689, 59.664, 96.0679, 168.644, 313.317, 603.537, 1189.5", \
            "50.2078, 68.7547, 105.35, 178.078, 322.999, 612.731, 1192.65", \
            "68.2452, 86.9374, 123.724, 196.692, 341.989, 631.623, 1211.51", \
            "104.745, 123.488, 160.432, 233.655, 379.404, 669.788, 1248.8", \
            "172.517, 196.92, 234.04, 307.438, 453.519, 744.738, 1325.7", \
            "280.848, 325.171, 380.097, 455.179, 601.462, 893.245, 1475.58", \
            "446.682, 528.443, 628.062, 745.474, 897.479, 1189.51, 1772.77", \
            "687.535, 836.872, 1019.76, 1232.43, 1475.8, 1782.08, 2365.66", \
            "1018.55, 1280.54, 1611.2, 2000.02, 2440.23, 2936.13, 3551.33" \
          );
        }
        fall_transition (delay_template_11x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "45.7982, 79.2913, 146.291, 280.293, 548.294, 1084.24, 2156.13", \
            "45.8004, 79.3003, 146.293, 280.275, 548.28, 1084.29, 2156.18", \
            "45.7948, 79.2965, 146.304, 280.297, 548.276, 1084.26, 2156.27", \
            "45.8029, 79.3049, 146.307, 280.312, 548.304, 1084.28, 2156.18", \
            "46.1259, 79.3086, 146.305, 280.312, 548.327, 1084.33, 2156.31", \
            "54.0274, 83.0849, 146.804, 280.326, 548.321, 1084.35, 2156.39", \
            "85.8012, 106.362, 159.896, 283.288, 548.337, 1084.37, 2156.3", \
            "163.014, 180.94, 215.355, 315.91, 557.158, 1084.42, 2156.4", \
            "312.926, 340.581, 375.019, 436.433, 629.233, 1105.83, 2156.29", \
            "586.679, 641.398, 699.115, 765.943, 880.606, 1256.91, 2202.71", \
            "1049.12, 1174.86, 1299.71, 1418.74, 1549.06, 1769.96, 2512.11" \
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
            "48.2928, 66.6615, 103.034, 175.842, 321.978, 613.281, 1195.62", \
            "50.3987, 68.8139, 105.177, 177.534, 322.613, 614.745, 1197.1", \
            "54.5835, 73.1318, 109.73, 182.31, 326.989, 616.038, 1199.32", \
            "63.0374, 81.7305, 118.515, 191.346, 336.052, 625.488, 1202.79", \
            "80.2035, 99.0198, 136.001, 209.106, 354.298, 643.426, 1222.23", \
            "115.107, 133.946, 171.055, 244.408, 390.053, 680.143, 1258.42", \
            "183.655, 204.48, 241.576, 315.049, 461.024, 751.759, 1331.44", \
            "294.763, 331.25, 382.114, 456.798, 602.853, 894.044, 1474.95", \
            "463.706, 528.446, 618.02, 733.616, 887.058, 1178.28, 1759.89", \
            "709.559, 823.155, 981.548, 1185.08, 1433.88, 1747.4, 2328.96" \
          );
        }
        rise_transition (delay_template_10x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "65.4365, 100.201, 169.528, 307.812, 584.012, 1135.86, 2239.01", \
            "65.4315, 100.208, 169.528, 307.809, 584.011, 1135.85, 2239", \
            "65.4392, 100.206, 169.53, 307.817, 584.002, 1135.86, 2238.85", \
            "65.4426, 100.212, 169.53, 307.831, 584.018, 1135.86, 2238.99", \
            "65.4654, 100.219, 169.524, 307.841, 584.02, 1135.87, 2239", \
            "71.2268, 103.033, 169.886, 307.853, 584, 1135.85, 2239.01", \
            "99.7927, 125.235, 183.286, 311.418, 584.057, 1135.81, 2239.03", \
            "178.885, 199.341, 241.069, 347.929, 596.203, 1135.95, 2239.07", \
            "330.572, 362.948, 406.353, 478.788, 680.13, 1166.62, 2239.13", \
            "600.655, 660.172, 733.785, 823.065, 957.913, 1345.82, 2308.01" \
          );
        }
        cell_fall (delay_template_10x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "48.2757, 67.2178, 104.939, 180.757, 333.275, 637.736, 1246.71", \
            "50.5917, 69.558, 107.298, 182.78, 334.362, 639.604, 1248.6", \
            "55.1131, 74.1966, 112.155, 187.883, 339.228, 641.6, 1252.38", \
            "64.1497, 83.3671, 121.492, 197.392, 348.507, 651.461, 1255.12", \
            "81.4869, 100.83, 139.138, 215.288, 367.035, 669.202, 1274.43", \
            "114.427, 133.828, 172.271, 248.661, 400.87, 704.344, 1309.7", \
            "176.49, 198.646, 237.276, 313.847, 466.323, 770.481, 1377.51", \
            "277.028, 311.859, 363.702, 443.488, 596.299, 900.934, 1509.05", \
            "426.378, 488.351, 574.338, 690.4, 855.536, 1160.81, 1769.81", \
            "625.757, 740.706, 895.935, 1092.97, 1341.56, 1679.45, 2289.66" \
          );
        }
        fall_transition (delay_template_10x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "60.1786, 94.2525, 162.387, 298.663, 571.21, 1116.25, 2206.38", \
            "60.1794, 94.2593, 162.384, 298.654, 571.194, 1116.3, 2206.35", \
            "60.1864, 94.2608, 162.397, 298.653, 571.199, 1116.25, 2206.45", \
            "60.1911, 94.258, 162.406, 298.658, 571.19, 1116.3, 2206.36", \
            "60.1976, 94.2736, 162.392, 298.668, 571.228, 1116.25, 2206.5", \
            "62.9239, 95.5825, 162.492, 298.704, 571.262, 1116.35, 2206.45", \
            "81.2543, 110.1, 171.568, 301.35, 571.288, 1116.37, 2206.44", \
            "136.467, 165.107, 215.53, 329.778, 581.91, 1116.42, 2206.62", \
            "256.362, 293.386, 348.31, 438.612, 652.005, 1145.11, 2207.51", \
            "504.779, 559.274, 631.303, 730.774, 894.752, 1300.67, 2272.7" \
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
            "47.0455, 65.3966, 101.682, 174.316, 320.245, 611.386, 1193.61", \
            "49.1113, 67.5809, 103.924, 176.237, 321.169, 613.089, 1195.33", \
            "53.0954, 71.8007, 108.434, 181.008, 325.686, 614.646, 1197.82", \
            "61.1831, 80.139, 117.06, 189.923, 334.659, 624.149, 1201.41", \
            "77.9217, 97.022, 134.248, 207.482, 352.724, 641.923, 1220.84", \
            "112.49, 131.503, 168.865, 242.459, 388.251, 678.426, 1256.82", \
            "179.49, 201.748, 238.934, 312.647, 458.885, 749.807, 1329.61", \
            "285.508, 325.103, 378.505, 453.929, 600.257, 891.751, 1472.88", \
            "444.636, 515.404, 610.071, 729.201, 883.983, 1175.53, 1757.48", \
            "673.009, 797.378, 965.279, 1175.74, 1428.92, 1744.17, 2326.09" \
          );
        }
        rise_transition (delay_template_10x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "60.0881, 94.5444, 163.452, 301.268, 576.9, 1128.2, 2230.81", \
            "60.0944, 94.5493, 163.453, 301.276, 576.912, 1128.16, 2230.78", \
            "60.0937, 94.5499, 163.458, 301.272, 576.928, 1128.2, 2230.77", \
            "60.0932, 94.5541, 163.466, 301.258, 576.908, 1128.23, 2230.78", \
            "60.0969, 94.562, 163.47, 301.275, 576.904, 1128.2, 2230.84", \
            "65.7803, 96.993, 163.595, 301.31, 576.949, 1128.14, 2230.84", \
            "95.5813, 119.59, 176.609, 304.397, 576.94, 1128.24, 2230.83", \
            "175.717, 195.846, 235.138, 340.728, 588.443, 1128.3, 2230.88", \
            "327.86, 359.472, 402.076, 472.5, 672.243, 1158.07, 2230.87", \
            "597.049, 656.776, 729.718, 818.371, 951.073, 1337.26, 2299.01" \
          );
        }
        cell_fall (delay_template_10x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "49.9152, 69.0293, 107.045, 183.101, 335.549, 640.075, 1249.1", \
            "51.5324, 70.7052, 108.665, 184.353, 336.192, 641.303, 1250.33", \
            "55.176, 74.5356, 112.697, 188.526, 339.813, 642.768, 1253.22", \
            "62.7007, 82.3013, 120.721, 196.81, 348.199, 650.863, 1256.16", \
            "78.2014, 98.0144, 136.729, 213.163, 365.069, 667.765, 1273.01", \
            "110.146, 129.983, 168.907, 245.683, 398.077, 701.662, 1307.03", \
            "170.292, 194.782, 233.921, 310.859, 463.644, 767.938, 1374.83", \
            "263.474, 304.202, 361.159, 442.02, 594.851, 899.591, 1507.68", \
            "399.603, 470.291, 566.39, 691.593, 858.341, 1162.88, 1771.55", \
            "584.561, 707.635, 874.447, 1086.75, 1351.02, 1691.06, 2299.01" \
          );
        }
        fall_transition (delay_template_10x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "60.1838, 94.2551, 162.398, 298.679, 571.197, 1116.28, 2206.44", \
            "60.1834, 94.2572, 162.402, 298.677, 571.207, 1116.26, 2206.37", \
            "60.1858, 94.2562, 162.403, 298.666, 571.21, 1116.26, 2206.43", \
            "60.1897, 94.2655, 162.407, 298.671, 571.197, 1116.28, 2206.38", \
            "60.2016, 94.2594, 162.409, 298.695, 571.248, 1116.28, 2206.47", \
            "66.7511, 97.5322, 162.889, 298.697, 571.221, 1116.37, 2206.39", \
            "97.1127, 120.896, 177.354, 303.189, 571.25, 1116.32, 2206.49", \
            "172.27, 195.691, 236.764, 341.345, 585.811, 1116.45, 2206.63", \
            "317.297, 349.969, 397.597, 474.613, 672.468, 1152.59, 2207.59", \
            "577.957, 635.714, 709.085, 806.053, 954.21, 1336.85, 2286.67" \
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
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_11x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "75.94, 114.276, 190.575, 343.408, 649.494, 1260.96, 2483.78", \
            "78.1806, 116.557, 192.921, 345.219, 650.691, 1262.75, 2485.6", \
            "82.599, 121.051, 197.584, 350.239, 655.041, 1265.37, 2489.46", \
            "91.3989, 129.964, 206.662, 359.526, 664.514, 1273.96, 2493.34", \
            "108.226, 146.932, 223.811, 376.921, 682.33, 1291.87, 2509.3", \
            "139.691, 178.48, 255.51, 408.866, 714.779, 1325.37, 2544.7", \
            "200.97, 239.839, 316.967, 470.466, 776.586, 1387.82, 2608.7", \
            "306.207, 357.765, 438.781, 592.531, 898.898, 1510.53, 2732.54", \
            "465.63, 548.605, 665.772, 835.594, 1142.61, 1754.75, 2977.54", \
            "681.829, 828.331, 1022.95, 1277.48, 1628.38, 2242, 3465.81", \
            "934.464, 1194.62, 1537.67, 1964.92, 2498.36, 3213.52, 4440.38" \
          );
        }
        rise_transition (delay_template_11x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "108.664, 178.594, 318.451, 598.157, 1157.56, 2276.38, 4514.01", \
            "108.661, 178.598, 318.454, 598.156, 1157.57, 2276.37, 4514", \
            "108.663, 178.598, 318.455, 598.162, 1157.57, 2276.38, 4513.99", \
            "108.665, 178.599, 318.447, 598.163, 1157.57, 2276.38, 4514", \
            "108.664, 178.596, 318.449, 598.163, 1157.57, 2276.38, 4514", \
            "109.997, 178.667, 318.459, 598.167, 1157.57, 2276.38, 4514.01", \
            "124.809, 188.402, 321.691, 598.166, 1157.57, 2276.34, 4514.01", \
            "180.343, 233.689, 352.402, 611.19, 1158.02, 2276.4, 4513.95", \
            "309.173, 367.853, 466.113, 688.002, 1193.31, 2278.68, 4513.97", \
            "575.055, 650.904, 762.194, 945.028, 1365.59, 2360.03, 4520.85", \
            "1082.39, 1202.88, 1355.97, 1566.12, 1912.59, 2725.07, 4694.85" \
          );
        }
        cell_fall (delay_template_11x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "59.2746, 86.8531, 141.483, 251.057, 470.681, 908.99, 1785.39", \
            "61.4355, 89.0673, 143.796, 252.612, 471.358, 910.465, 1786.87", \
            "65.8434, 93.563, 148.484, 257.746, 475.524, 911.9, 1790.03", \
            "74.7515, 102.61, 157.7, 267.164, 485.213, 921.073, 1793", \
            "92.7318, 120.753, 176.038, 285.75, 504.193, 939.888, 1812.04", \
            "129.069, 157.215, 212.697, 322.689, 541.617, 978.339, 1849.04", \
            "202.47, 230.614, 286.198, 396.414, 615.749, 1053.23, 1926.45", \
            "335.429, 375.915, 433.773, 544.032, 763.626, 1201.66, 2076.16", \
            "548.622, 621.311, 717.234, 839.981, 1059.51, 1497.85, 2373.33", \
            "879.229, 1010.57, 1183.22, 1395.77, 1652.2, 2090.25, 2966.13", \
            "1375.53, 1607.45, 1917.55, 2299.99, 2750.13, 3276.44, 4151.6" \
          );
        }
        fall_transition (delay_template_11x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "82.9186, 133.488, 234.379, 435.778, 838.078, 1642.23, 3249.97", \
            "82.9171, 133.493, 234.376, 435.763, 838.072, 1642.25, 3249.98", \
            "82.9172, 133.487, 234.377, 435.759, 838.102, 1642.24, 3249.98", \
            "82.9217, 133.491, 234.38, 435.779, 838.115, 1642.18, 3249.98", \
            "82.9258, 133.495, 234.37, 435.781, 838.086, 1642.23, 3249.87", \
            "85.2203, 133.875, 234.374, 435.786, 838.078, 1642.25, 3249.9", \
            "105.206, 146.718, 238.635, 435.789, 838.101, 1642.27, 3249.97", \
            "174.029, 201.868, 275.492, 450.9, 838.508, 1642.27, 3249.99", \
            "326, 357.352, 404.055, 537.3, 877.069, 1643.88, 3249.87", \
            "608.348, 663.409, 728.733, 814.741, 1063.49, 1730.01, 3255.11", \
            "1098.44, 1213.87, 1339.89, 1474.46, 1639.47, 2117.07, 3435.88" \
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
            "80.6338, 118.968, 195.385, 348.224, 654.065, 1265.51, 2488.38", \
            "81.893, 120.271, 196.643, 349.102, 654.607, 1266.44, 2489.31", \
            "85.2094, 123.756, 200.269, 352.819, 657.516, 1268.02, 2491.87", \
            "92.2495, 131.052, 207.81, 360.599, 665.488, 1274.8, 2495.34", \
            "106.754, 145.845, 222.911, 376.03, 681.36, 1290.94, 2509.56", \
            "136.602, 175.858, 253.23, 406.703, 712.512, 1322.95, 2541.89", \
            "197.759, 236.922, 314.35, 468.101, 774.318, 1385.49, 2606.17", \
            "299.183, 355.878, 437.931, 591.497, 897.899, 1509.56, 2731.47", \
            "446.494, 540.496, 668.117, 840.149, 1145.88, 1757.52, 2980.07", \
            "643.544, 803.498, 1016.38, 1289.97, 1644.69, 2254.68, 3476.78", \
            "876.074, 1145.53, 1506.71, 1963.86, 2532.13, 3253.82, 4472.3" \
          );
        }
        rise_transition (delay_template_11x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "108.661, 178.594, 318.446, 598.156, 1157.56, 2276.38, 4514", \
            "108.664, 178.595, 318.454, 598.161, 1157.56, 2276.38, 4514.01", \
            "108.664, 178.595, 318.455, 598.147, 1157.56, 2276.38, 4514", \
            "108.662, 178.596, 318.456, 598.158, 1157.57, 2276.38, 4514.01", \
            "108.667, 178.601, 318.457, 598.164, 1157.57, 2276.38, 4514", \
            "111.426, 178.864, 318.461, 598.159, 1157.56, 2276.37, 4514.01", \
            "135.435, 194.394, 323.698, 598.171, 1157.58, 2276.36, 4514.01", \
            "213.478, 257.907, 366.402, 616.445, 1158.17, 2276.4, 4513.94", \
            "372.628, 426.075, 511.284, 714.972, 1204.09, 2279.13, 4513.94", \
            "664.885, 745.229, 856.351, 1023.6, 1415.03, 2380.57, 4521.59", \
            "1163.98, 1311.54, 1491.37, 1719.93, 2051.12, 2816.88, 4734.23" \
          );
        }
        cell_fall (delay_template_11x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "58.2435, 85.6884, 140.176, 249.546, 468.984, 907.152, 1783.45", \
            "60.5155, 88.0678, 142.687, 251.444, 470.027, 908.973, 1785.28", \
            "64.8637, 92.6145, 147.463, 256.673, 474.471, 910.749, 1788.72", \
            "73.4774, 101.52, 156.642, 266.069, 484.131, 920.086, 1791.96", \
            "90.9514, 119.302, 174.777, 284.545, 502.995, 938.766, 1811.07", \
            "126.703, 155.21, 211.033, 321.241, 540.265, 977.039, 1847.86", \
            "199.66, 228.006, 283.951, 394.539, 614.14, 1051.76, 1925.07", \
            "328.507, 371.797, 430.911, 541.561, 761.572, 1199.91, 2074.59", \
            "533.355, 611.776, 711.97, 836.885, 1056.85, 1495.65, 2371.48", \
            "848.014, 990.431, 1171.61, 1389.64, 1648.91, 2087.44, 2963.83", \
            "1316.9, 1567.8, 1893.69, 2286.95, 2743.41, 3273, 4148.68" \
          );
        }
        fall_transition (delay_template_11x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "76.8044, 127.026, 227.474, 428.379, 830.187, 1633.79, 3241", \
            "76.8048, 127.03, 227.481, 428.38, 830.186, 1633.79, 3240.99", \
            "76.8052, 127.027, 227.472, 428.377, 830.168, 1633.79, 3240.98", \
            "76.8062, 127.03, 227.479, 428.381, 830.153, 1633.77, 3240.99", \
            "76.8097, 127.031, 227.481, 428.384, 830.189, 1633.72, 3240.94", \
            "78.5592, 127.096, 227.485, 428.378, 830.192, 1633.8, 3240.84", \
            "98.6222, 139.239, 230.952, 428.398, 830.201, 1633.8, 3241.01", \
            "169.106, 194.95, 267.166, 442.29, 830.356, 1633.82, 3241.02", \
            "321.143, 351.626, 396.779, 528.253, 867.695, 1635.21, 3240.97", \
            "603.752, 658.005, 722.294, 806.957, 1053.74, 1719.84, 3245.84", \
            "1090.78, 1207.85, 1333.69, 1467.22, 1631.26, 2106.62, 3425.13" \
          );
        }
      }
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
            "116.774, 136.788, 174.444, 247.431, 393.68, 684.866, 1266.96", \
            "119.122, 139.004, 176.476, 249.17, 394.094, 686.371, 1268.45", \
            "123.571, 143.537, 181.145, 254.221, 399.215, 688.757, 1271.47", \
            "132.42, 152.404, 190.097, 263.372, 408.311, 697.42, 1278.06", \
            "150.217, 170.157, 207.899, 281.348, 426.584, 716.01, 1294.09", \
            "186.133, 205.982, 243.719, 317.369, 463.103, 753.329, 1332.6", \
            "258.791, 278.596, 316.339, 390.131, 536.266, 827.221, 1407.53", \
            "396.778, 416.699, 454.258, 527.981, 674.306, 965.91, 1547.51", \
            "622.296, 644.327, 683.034, 756.659, 901.907, 1192.78, 1775.34", \
            "966.976, 995.507, 1039.42, 1114.94, 1260.05, 1549.55, 2129.34" \
          );
        }
        rise_transition (delay_template_10x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "68.3725, 102.105, 170.177, 307.299, 582.6, 1133.7, 2235.88", \
            "68.3595, 102.108, 170.181, 307.288, 582.584, 1133.66, 2235.94", \
            "68.3736, 102.104, 170.159, 307.296, 582.585, 1133.66, 2236.01", \
            "68.3725, 102.1, 170.158, 307.303, 582.573, 1133.72, 2235.98", \
            "68.3833, 102.133, 170.182, 307.318, 582.605, 1133.7, 2235.93", \
            "68.4778, 102.204, 170.218, 307.324, 582.623, 1133.67, 2235.97", \
            "68.6706, 102.332, 170.288, 307.304, 582.588, 1133.75, 2236.05", \
            "73.7563, 105.748, 172.155, 307.984, 582.715, 1133.67, 2236.09", \
            "98.1204, 126.17, 187.042, 316.369, 586.383, 1135.09, 2236.12", \
            "156.617, 179.581, 230.77, 348.164, 605.102, 1143.41, 2240.06" \
          );
        }
        cell_fall (delay_template_10x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "136.644, 153.367, 183.109, 239.032, 349.709, 569.071, 1006.68", \
            "138.837, 155.456, 185.121, 240.625, 350.121, 570.442, 1008.04", \
            "142.996, 159.704, 189.417, 245.29, 354.77, 572.568, 1010.85", \
            "151.308, 168.05, 197.857, 253.907, 363.371, 580.716, 1016.33", \
            "168.183, 184.912, 214.791, 270.989, 380.722, 598.346, 1031.67", \
            "202.549, 219.217, 249.121, 305.495, 415.605, 633.839, 1068.24", \
            "272.348, 288.993, 318.932, 375.466, 485.925, 704.962, 1141.49", \
            "408.792, 425.657, 455.675, 512.307, 623.06, 842.769, 1280.47", \
            "631.926, 651.699, 684.143, 741.952, 852.488, 1071.29, 1509.73", \
            "965.913, 992.421, 1031.2, 1093.25, 1205.45, 1424.54, 1860.53" \
          );
        }
        fall_transition (delay_template_10x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "64.2835, 89.067, 138.393, 237.515, 437.307, 838.881, 1642.79", \
            "64.263, 89.0728, 138.387, 237.521, 437.344, 838.843, 1642.75", \
            "64.2658, 89.0663, 138.364, 237.518, 437.356, 838.856, 1642.65", \
            "64.2765, 89.069, 138.37, 237.509, 437.361, 838.889, 1642.71", \
            "64.3017, 89.1105, 138.364, 237.487, 437.356, 838.899, 1642.87", \
            "64.4309, 89.1856, 138.424, 237.548, 437.365, 838.904, 1642.86", \
            "64.6941, 89.4577, 138.613, 237.586, 437.375, 838.918, 1642.85", \
            "69.2678, 92.813, 140.669, 238.474, 437.661, 838.928, 1642.77", \
            "96.13, 117.016, 160.358, 251.838, 444.561, 841.79, 1643.43", \
            "156.024, 173.064, 209.631, 291.689, 473.118, 857.482, 1651.11" \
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
