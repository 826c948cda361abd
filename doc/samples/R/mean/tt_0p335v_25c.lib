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
  lu_table_template (delay_template_12x7_1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120, 10240");
    index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
  }
  lu_table_template (delay_template_11x7_2) {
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
            "64.73, 100.304, 171.119, 313.387, 598.64, 1168.39, 2307.85", \
            "67.0493, 102.703, 173.74, 315.216, 599.511, 1170.07, 2309.54", \
            "71.6471, 107.442, 178.566, 320.553, 603.865, 1171.73, 2312.93", \
            "80.8433, 116.815, 188.153, 330.272, 613.959, 1181, 2316.15", \
            "99.3559, 135.522, 207.059, 349.42, 633.481, 1200.67, 2335.21", \
            "136.755, 173.066, 244.829, 387.486, 672.001, 1239.76, 2374.02", \
            "212.207, 248.588, 320.488, 463.4, 748.293, 1317.01, 2452.77", \
            "353.38, 398.762, 472.295, 615.322, 900.526, 1469.93, 2607.24", \
            "589.532, 669.858, 770.513, 919.717, 1204.98, 1774.77, 2913.16", \
            "967.714, 1116.61, 1298.1, 1513.16, 1814.57, 2384.29, 3523.26", \
            "1547.44, 1827.11, 2162.83, 2551.6, 2997.97, 3604.26, 4742.94" \
          );
        }
        rise_transition (delay_template_11x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "89.4082, 154.884, 285.844, 547.756, 1071.59, 2119.25, 4214.56", \
            "89.4071, 154.887, 285.845, 547.762, 1071.59, 2119.26, 4214.58", \
            "89.4071, 154.886, 285.842, 547.765, 1071.59, 2119.25, 4214.59", \
            "89.4086, 154.885, 285.847, 547.762, 1071.59, 2119.25, 4214.58", \
            "89.4119, 154.892, 285.849, 547.763, 1071.59, 2119.25, 4214.56", \
            "90.5434, 155.026, 285.853, 547.768, 1071.59, 2119.25, 4214.58", \
            "103.97, 162.133, 287.685, 547.776, 1071.61, 2119.28, 4214.58", \
            "157.954, 202.603, 310.715, 554.496, 1071.68, 2119.29, 4214.57", \
            "292.345, 329.944, 408.233, 612.063, 1089.87, 2119.83, 4214.65", \
            "564.224, 616.463, 684.858, 825.732, 1217.52, 2161.78, 4216.11", \
            "1097.11, 1179.07, 1276.93, 1402.7, 1664.83, 2430.18, 4306.1" \
          );
        }
        cell_fall (delay_template_11x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "62.6118, 96.6162, 164.355, 300.599, 573.871, 1119.59, 2211.02", \
            "64.983, 99.1031, 167.132, 302.514, 574.715, 1121.33, 2212.75", \
            "69.765, 104.039, 172.131, 308.119, 580.785, 1122.92, 2216.22", \
            "79.335, 113.811, 182.109, 318.222, 589.834, 1134.73, 2219.32", \
            "98.5996, 133.305, 201.856, 338.18, 610.154, 1153.14, 2240.01", \
            "137.534, 172.428, 241.246, 377.911, 650.365, 1193.84, 2279.7", \
            "216.181, 251.128, 320.14, 457.119, 729.991, 1274.53, 2361.87", \
            "366.305, 408.187, 478.417, 615.591, 888.862, 1434.2, 2523.18", \
            "627.222, 699.771, 790.99, 933.044, 1206.5, 1752.36, 2842.55", \
            "1058.89, 1197.15, 1362.22, 1555.83, 1842.32, 2388.33, 3479.35", \
            "1748.97, 2015.4, 2329.34, 2684.28, 3085.07, 3660.9, 4752.03" \
          );
        }
        fall_transition (delay_template_11x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "82.9992, 143.827, 265.484, 508.796, 995.411, 1968.65, 3915.12", \
            "82.9988, 143.826, 265.478, 508.799, 995.412, 1968.67, 3915.14", \
            "83.0004, 143.828, 265.485, 508.8, 995.422, 1968.65, 3915.17", \
            "83.0002, 143.83, 265.484, 508.8, 995.436, 1968.68, 3915.14", \
            "83.0065, 143.831, 265.49, 508.805, 995.408, 1968.7, 3915.19", \
            "83.8169, 143.893, 265.493, 508.807, 995.412, 1968.7, 3915.22", \
            "94.0806, 149.061, 266.816, 508.811, 995.447, 1968.7, 3915.12", \
            "140.241, 182.259, 284.337, 513.906, 995.464, 1968.71, 3915.1", \
            "263.065, 294.231, 366.979, 559.045, 1008.98, 1968.85, 3915.23", \
            "521.938, 561.483, 613.636, 742.804, 1111.34, 2000.06, 3915.94", \
            "1036.61, 1101.06, 1171.59, 1260.82, 1498.53, 2217.23, 3982.64" \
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
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_12x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120, 10240");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "111.982, 169.869, 285.271, 516.565, 978.585, 1902.37, 3749.85", \
            "114.399, 172.149, 287.085, 517.82, 980.436, 1904.26, 3751.74", \
            "119.234, 177.036, 292.1, 521.647, 983.073, 1908.22, 3755.7", \
            "128.816, 186.786, 302.243, 532.622, 992.757, 1913.08, 3761.49", \
            "147.655, 205.806, 321.522, 552.118, 1012.38, 1931.24, 3774.58", \
            "183.666, 241.987, 357.986, 589.114, 1050.02, 1969.76, 3816.67", \
            "252.927, 311.328, 427.516, 659.031, 1120.89, 2042.57, 3889.57", \
            "386.942, 447.851, 564.209, 795.946, 1258.26, 2181.23, 4028.88", \
            "625.145, 706.966, 835.226, 1068.21, 1530.99, 2454.84, 4302.77", \
            "1013.94, 1149.59, 1337.73, 1606.52, 2074.78, 2999.77, 4848.1", \
            "1611.05, 1857.89, 2179.94, 2591.66, 3147.24, 4086.78, 5936.63", \
            "2449.75, 2917.41, 3510.63, 4226.2, 5094.35, 6227.44, 8109.77" \
          );
        }
        rise_transition (delay_template_12x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120, 10240");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "157.865, 260.019, 464.309, 872.906, 1690.03, 3324.38, 6592.33", \
            "157.865, 260.018, 464.306, 872.904, 1690.02, 3324.36, 6592.33", \
            "157.865, 260.022, 464.32, 872.907, 1690.02, 3324.31, 6592.32", \
            "157.868, 260.03, 464.298, 872.845, 1690.04, 3324.37, 6592.31", \
            "157.868, 260.045, 464.312, 872.931, 1690.12, 3324.35, 6592.34", \
            "157.868, 260.02, 464.313, 872.875, 1690.11, 3324.38, 6592.32", \
            "161.954, 261.669, 464.403, 872.876, 1690.01, 3324.42, 6592.35", \
            "189.49, 280.797, 473.418, 874.518, 1690.12, 3324.31, 6592.34", \
            "282.19, 362.469, 530.89, 902.719, 1695.71, 3324.5, 6592.44", \
            "494.831, 584.359, 730.593, 1043.66, 1766.77, 3339.07, 6592.31", \
            "936.778, 1057.69, 1224.46, 1489.39, 2080.44, 3498.13, 6625.58", \
            "1836.55, 2021.3, 2244.71, 2540.82, 3026.68, 4160.93, 6963.36" \
          );
        }
        cell_fall (delay_template_12x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120, 10240");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "118.191, 174.9, 287.664, 513.561, 964.23, 1864.99, 3665.99", \
            "120.457, 177.024, 289.11, 514.207, 965.656, 1866.42, 3667.43", \
            "125.159, 181.811, 294.059, 517.358, 977.844, 1869.61, 3670.62", \
            "134.673, 191.565, 304.355, 528.857, 976.304, 1864.29, 3674.37", \
            "153.832, 211.013, 324.132, 549.011, 997.007, 1893.06, 3687.16", \
            "192.498, 249.975, 363.515, 588.889, 1037.53, 1934.02, 3734.54", \
            "270.617, 328.278, 442.177, 668.135, 1117.94, 2014.71, 3815.85", \
            "425.681, 485.818, 599.884, 826.272, 1276.86, 2175.49, 3976.1", \
            "714.827, 789.441, 915.547, 1142.85, 1594, 2494.05, 4295.56", \
            "1226.53, 1348.35, 1512.52, 1772.99, 2228.38, 3129.38, 4931.13", \
            "2075.66, 2305.39, 2598.26, 2955.1, 3486.34, 4399.43, 6201.12", \
            "3444.85, 3878.54, 4431.1, 5085.4, 5837.99, 6912.59, 8741.68" \
          );
        }
        fall_transition (delay_template_12x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120, 10240");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "163.629, 264.517, 465.792, 867.673, 1670.6, 3275.5, 6483.85", \
            "163.622, 264.525, 465.805, 867.677, 1670.61, 3275.5, 6483.85", \
            "163.631, 264.511, 465.817, 867.695, 1670.54, 3275.53, 6483.85", \
            "163.609, 264.497, 465.802, 867.702, 1670.66, 3275.52, 6483.85", \
            "163.63, 264.535, 465.827, 867.701, 1670.63, 3275.61, 6483.76", \
            "163.777, 264.532, 465.816, 867.711, 1670.68, 3275.58, 6483.79", \
            "169.374, 267.326, 466.166, 867.709, 1670.67, 3275.67, 6483.85", \
            "197.09, 286.196, 476.8, 870.225, 1670.72, 3275.57, 6483.83", \
            "293.247, 366.992, 528.984, 897.79, 1678.42, 3275.61, 6483.77", \
            "534.394, 592.132, 722.111, 1022.91, 1740.6, 3294.52, 6483.83", \
            "1044.42, 1117.71, 1212.51, 1443.16, 2015.47, 3427.07, 6524.87", \
            "2019.95, 2159.03, 2304.46, 2470.02, 2891.6, 4002.12, 6799.21" \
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
            "121.156, 179.049, 294.539, 525.542, 987.379, 1910.99, 3758.17", \
            "122.01, 179.833, 295.1, 525.86, 988.009, 1911.63, 3758.81", \
            "125.482, 183.349, 298.463, 528.165, 989.438, 1914.12, 3761.32", \
            "133.349, 191.489, 306.912, 537.001, 996.38, 1917.5, 3765.45", \
            "149.459, 207.953, 323.766, 554.281, 1014.17, 1932.77, 3777.59", \
            "182.233, 241.069, 357.32, 588.397, 1049.09, 1968.48, 3815.32", \
            "248.936, 307.914, 424.509, 656.11, 1117.68, 2038.73, 3886.06", \
            "380.641, 443.097, 559.616, 791.503, 1253.72, 2176.24, 4023.56", \
            "608.243, 698.644, 830.685, 1063.23, 1525.54, 2448.98, 4296.6", \
            "967.135, 1121.29, 1327.12, 1604.12, 2070.55, 2993.81, 4841.26", \
            "1505.24, 1780.04, 2134.45, 2579.16, 3150.67, 4085.45, 5931.08", \
            "2250.29, 2749.53, 3383.32, 4152.11, 5080.36, 6243.86, 8115.48" \
          );
        }
        rise_transition (delay_template_12x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120, 10240");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "157.869, 260.023, 464.321, 872.912, 1690.04, 3324.3, 6592.29", \
            "157.858, 260.035, 464.324, 872.909, 1690.07, 3324.37, 6592.28", \
            "157.879, 260.026, 464.326, 872.878, 1690.08, 3324.38, 6592.33", \
            "157.857, 260.023, 464.33, 872.918, 1690.07, 3324.41, 6592.29", \
            "157.884, 260.018, 464.306, 872.917, 1690.06, 3324.32, 6592.34", \
            "157.88, 260.025, 464.326, 872.897, 1690.08, 3324.33, 6592.3", \
            "164.794, 262.763, 464.533, 872.893, 1690.04, 3324.38, 6592.32", \
            "206.692, 291.361, 477.919, 875.433, 1690.14, 3324.3, 6592.41", \
            "333.067, 402.291, 556.089, 914.42, 1698.01, 3324.54, 6592.36", \
            "602.32, 681.022, 808.461, 1094.56, 1791.47, 3344.44, 6592.3", \
            "1133.62, 1241.27, 1394.17, 1632.69, 2178.05, 3547.35, 6636.41", \
            "2141.42, 2319.43, 2538.51, 2833.91, 3289.8, 4347.09, 7059.78" \
          );
        }
        cell_fall (delay_template_12x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120, 10240");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "116.616, 173.061, 285.438, 510.888, 961.147, 1861.56, 3662.34", \
            "119.084, 175.543, 287.419, 512.134, 963.149, 1863.58, 3664.36", \
            "123.807, 180.448, 292.609, 515.82, 965.102, 1867.28, 3668.08", \
            "133.021, 190.092, 302.852, 527.326, 975.754, 1860.18, 3672.35", \
            "151.495, 209.109, 322.381, 547.246, 995.303, 1891.48, 3685.46", \
            "189.193, 247.283, 361.244, 586.777, 1035.59, 1930.61, 3732.53", \
            "266.336, 324.559, 439.052, 665.453, 1115.47, 2012.36, 3816.58", \
            "419.843, 481.119, 595.698, 822.713, 1273.79, 2172.7, 3973.97", \
            "705.706, 782.403, 910.108, 1138.2, 1590.06, 2490.66, 4292.52", \
            "1205.26, 1335.48, 1504.29, 1766.86, 2223.31, 3125.07, 4927.49", \
            "2028.45, 2276.37, 2582.12, 2945.89, 3479.62, 4394.02, 6196.58", \
            "3345.47, 3815.96, 4395.81, 5067.04, 5828.1, 6905.49, 8736.04" \
          );
        }
        fall_transition (delay_template_12x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120, 10240");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "153.122, 253.374, 453.875, 854.871, 1656.84, 3260.72, 6468.07", \
            "153.125, 253.377, 453.858, 854.862, 1656.86, 3260.75, 6468.06", \
            "153.129, 253.379, 453.875, 854.872, 1656.83, 3260.81, 6468.06", \
            "153.129, 253.381, 453.874, 854.88, 1656.86, 3260.96, 6468.08", \
            "153.144, 253.38, 453.873, 854.883, 1656.88, 3260.81, 6468.03", \
            "153.144, 253.39, 453.884, 854.845, 1656.89, 3260.85, 6468.06", \
            "158.305, 255.627, 454.071, 854.892, 1656.8, 3260.87, 6468.05", \
            "185.608, 273.788, 464.072, 856.923, 1656.92, 3260.7, 6468.04", \
            "281.514, 354.122, 514.999, 883.723, 1664.14, 3260.8, 6468.02", \
            "524.566, 579.227, 707.416, 1007.35, 1725.42, 3279, 6468.07", \
            "1036.26, 1106.51, 1198.29, 1427.06, 1998.65, 3410.58, 6508.38", \
            "2016.4, 2150.67, 2291.88, 2454.68, 2873.71, 3984.11, 6781.67" \
          );
        }
      }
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
        cell_rise (delay_template_11x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "215.176, 245.176, 301.52, 410.639, 628.498, 1062.46, 1929.99", \
            "217.632, 247.512, 303.816, 412.402, 628.776, 1064, 1931.53", \
            "222.41, 252.363, 308.569, 417.923, 634.508, 1067.22, 1934.63", \
            "231.789, 261.815, 318.204, 427.656, 644.182, 1075.45, 1942.22", \
            "250.672, 280.698, 337.171, 446.866, 663.594, 1097.99, 1968.1", \
            "288.875, 318.853, 375.359, 485.208, 702.394, 1135.03, 2002.25", \
            "366.407, 396.322, 452.795, 562.749, 780.35, 1213.92, 2079.04", \
            "522.162, 552.044, 608.486, 718.514, 936.398, 1370.38, 2236.6", \
            "818.539, 848.765, 905.199, 1014.8, 1232.59, 1667.1, 2535.21", \
            "1354.62, 1386.82, 1444.03, 1553.25, 1770.29, 2203.42, 3070.95", \
            "2248.05, 2289.55, 2354.35, 2466.67, 2682.04, 3111.44, 3975.34" \
          );
        }
        rise_transition (delay_template_11x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "107.265, 155.624, 253.482, 451.145, 848.771, 1645.71, 3239.99", \
            "107.249, 155.624, 253.475, 451.139, 848.777, 1645.68, 3240.03", \
            "107.252, 155.621, 253.463, 451.137, 848.772, 1645.69, 3240.07", \
            "107.244, 155.623, 253.461, 451.13, 848.789, 1645.72, 3240.05", \
            "107.255, 155.637, 253.47, 451.153, 848.779, 1645.67, 3240.09", \
            "107.278, 155.655, 253.503, 451.191, 848.791, 1645.69, 3239.87", \
            "107.322, 155.698, 253.567, 451.155, 848.801, 1645.71, 3240", \
            "107.734, 155.984, 253.637, 451.188, 848.805, 1645.71, 3240.04", \
            "114.402, 160.909, 256.505, 452.675, 849.312, 1645.76, 3240.16", \
            "143.224, 184.778, 273.933, 463.51, 854.171, 1647.77, 3240.9", \
            "233.038, 267.914, 343.124, 513.063, 883.688, 1661.91, 3246.51" \
          );
        }
        cell_fall (delay_template_11x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "226.525, 256.45, 311.911, 418.141, 629.118, 1048.68, 1886.62", \
            "228.9, 258.764, 314.103, 419.842, 629.473, 1050.19, 1888.12", \
            "233.522, 263.465, 318.815, 425.107, 634.815, 1053.06, 1891.15", \
            "242.579, 272.611, 328.093, 434.553, 644.228, 1061.3, 1898.04", \
            "260.781, 290.827, 346.43, 453.099, 663.015, 1079.65, 1912.81", \
            "297.557, 327.555, 383.219, 490.132, 700.461, 1118.69, 1953.07", \
            "372.008, 401.932, 457.594, 564.687, 775.428, 1194.33, 2030.07", \
            "521.573, 551.494, 607.179, 714.449, 925.627, 1345.45, 2183.09", \
            "804.582, 835.194, 891.378, 998.377, 1209.4, 1629.57, 2468.45", \
            "1300.27, 1333.62, 1391.65, 1499.32, 1709.61, 2128.67, 2966.92", \
            "2100.39, 2142.52, 2208.26, 2320.81, 2532.18, 2949.01, 3783.33" \
          );
        }
        fall_transition (delay_template_11x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "111.345, 157.74, 250.312, 435.995, 808.772, 1555.92, 3050.89", \
            "111.34, 157.733, 250.288, 435.958, 808.765, 1555.95, 3050.91", \
            "111.335, 157.734, 250.269, 435.964, 808.84, 1555.93, 3050.97", \
            "111.35, 157.745, 250.276, 435.962, 808.804, 1555.95, 3050.94", \
            "111.365, 157.769, 250.282, 435.948, 808.792, 1555.96, 3050.91", \
            "111.38, 157.773, 250.33, 435.953, 808.779, 1556.01, 3050.97", \
            "111.453, 157.844, 250.356, 435.997, 808.772, 1555.96, 3050.97", \
            "111.799, 158.111, 250.486, 436.091, 808.868, 1555.97, 3051.02", \
            "119.794, 164.539, 254.742, 438.431, 809.888, 1556.06, 3051.05", \
            "153.178, 193.787, 278.329, 454.565, 818.717, 1560.16, 3052.69", \
            "239.521, 275.15, 350.174, 511.923, 857.958, 1583.13, 3063.3" \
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
