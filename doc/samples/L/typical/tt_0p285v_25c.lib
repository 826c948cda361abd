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
}
