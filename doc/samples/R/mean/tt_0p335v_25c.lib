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
    index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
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
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_11x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "68.7829, 96.0742, 150.167, 258.421, 475.797, 909.6, 1777.3", \
            "71.083, 98.3975, 152.498, 260.194, 476.604, 911.25, 1779.03", \
            "75.6439, 103.197, 157.598, 265.687, 481.635, 912.789, 1782.64", \
            "84.5138, 112.316, 166.826, 275.03, 490.889, 924.065, 1790.69", \
            "102.616, 130.821, 185.696, 294.278, 510.799, 944.65, 1815.53", \
            "139.654, 168.083, 223.121, 332.052, 548.524, 981.631, 1849.27", \
            "214.323, 242.898, 298.084, 408.001, 625.08, 1057.42, 1923.1", \
            "356.725, 393.4, 448.584, 559.698, 777.417, 1210.32, 2074.67", \
            "589.984, 654.056, 739.475, 861.095, 1080.56, 1516.54, 2382.24", \
            "966.786, 1085.93, 1241.7, 1442.54, 1687.77, 2127.79, 2994.46", \
            "1544.59, 1768.32, 2057.68, 2408.75, 2820.34, 3339.48, 4210.59" \
          );
        }
        rise_transition (delay_template_11x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "86.7565, 136.595, 236.261, 435.59, 834.275, 1631.63, 3226.36", \
            "86.76, 136.591, 236.251, 435.6, 834.265, 1631.65, 3226.37", \
            "86.7582, 136.583, 236.254, 435.596, 834.283, 1631.63, 3226.38", \
            "86.7564, 136.588, 236.259, 435.576, 834.279, 1631.59, 3226.36", \
            "86.7565, 136.594, 236.264, 435.592, 834.271, 1631.64, 3226.25", \
            "86.9567, 136.975, 237.083, 436.35, 834.303, 1631.67, 3226.26", \
            "99.0438, 143.552, 239.013, 437.116, 834.31, 1631.63, 3226.36", \
            "150.017, 183.356, 263.719, 444.25, 835.596, 1632.96, 3226.2", \
            "277.857, 313.324, 369.805, 514.769, 866.717, 1634.84, 3226.37", \
            "540.602, 589.785, 656.158, 752.894, 1020.27, 1698, 3232.33", \
            "1055.63, 1128.72, 1219.77, 1349.14, 1527.88, 2038.9, 3397.18" \
          );
        }
        cell_fall (delay_template_11x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "93.8462, 130.261, 202.772, 347.649, 637.538, 1217.03, 2376.09", \
            "94.86, 131.267, 203.657, 348.083, 637.672, 1217.6, 2376.75", \
            "98.6391, 135.275, 207.868, 352.362, 641.249, 1218.86, 2379.69", \
            "106.602, 143.531, 216.277, 360.857, 649.781, 1226.72, 2381.84", \
            "123.383, 160.825, 234.01, 379.021, 668.593, 1245.1, 2401.04", \
            "157.985, 195.734, 269.042, 414.38, 703.863, 1280.7, 2435.91", \
            "228.209, 266.238, 339.767, 486.277, 776.526, 1354.33, 2512.24", \
            "367.445, 409.9, 482.619, 630.089, 920.183, 1498.1, 2654.44", \
            "600.183, 668.782, 764.411, 916.365, 1207.28, 1788.7, 2946.78", \
            "979.69, 1101.8, 1264.94, 1484.71, 1785.55, 2369.68, 3525.1", \
            "1565.8, 1790.48, 2083.68, 2448.81, 2896.25, 3522.44, 4677.92" \
          );
        }
        fall_transition (delay_template_11x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "110.059, 172.806, 298.29, 549.267, 1051.2, 2055.04, 4062.68", \
            "110.058, 172.81, 298.298, 549.263, 1051.19, 2055.05, 4062.64", \
            "110.057, 172.814, 298.298, 549.28, 1051.18, 2055.01, 4062.6", \
            "110.062, 172.818, 298.292, 549.274, 1051.18, 2055.02, 4062.66", \
            "110.072, 172.819, 298.286, 549.264, 1051.19, 2055.01, 4062.71", \
            "110.043, 172.952, 298.838, 549.778, 1051.19, 2055.06, 4062.7", \
            "117.824, 176.391, 299.416, 550.288, 1051.19, 2055.05, 4062.7", \
            "159.943, 207.365, 315.878, 551.947, 1051.77, 2055.59, 4062.67", \
            "279.406, 322.899, 404.027, 605.328, 1069.02, 2056.12, 4062.7", \
            "530.502, 585.175, 666.091, 807.839, 1187.85, 2088.25, 4062.26", \
            "1028.01, 1104.33, 1205.5, 1362.82, 1626.31, 2359.51, 4163.86" \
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
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_12x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120, 10240");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "111.982, 169.862, 285.271, 516.547, 978.585, 1902.29, 3749.85", \
            "114.308, 172.018, 286.981, 517.57, 980.398, 1904.04, 3751.61", \
            "119.234, 176.999, 292.1, 521.443, 983.073, 1908.1, 3755.7", \
            "128.627, 186.52, 301.923, 531.971, 991.768, 1912, 3761.13", \
            "147.655, 205.853, 321.522, 551.821, 1012.38, 1930.67, 3774.58", \
            "183.905, 242.309, 357.879, 588.343, 1049.11, 1966.96, 3815.2", \
            "252.927, 311.816, 427.516, 658.914, 1120.89, 2040.3, 3889.57", \
            "389.029, 449.269, 564.858, 796.782, 1257.53, 2177.04, 4024.23", \
            "625.145, 709.127, 835.226, 1069.72, 1530.99, 2453.89, 4302.77", \
            "1014.56, 1152.53, 1342.17, 1615.59, 2075.72, 3002.05, 4845.71", \
            "1611.05, 1858.43, 2179.94, 2595.23, 3147.24, 4088.83, 5936.63", \
            "2449.75, 2918.13, 3510.63, 4228.76, 5094.35, 6259.56, 8109.77" \
          );
        }
        rise_transition (delay_template_12x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120, 10240");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "157.865, 260.029, 464.309, 872.875, 1690.03, 3324.25, 6592.33", \
            "157.864, 260.029, 464.321, 872.887, 1690.03, 3324.27, 6592.32", \
            "157.865, 260.035, 464.32, 872.885, 1690.02, 3324.31, 6592.32", \
            "157.869, 260.019, 464.321, 872.928, 1690.07, 3324.34, 6592.28", \
            "157.868, 260.01, 464.312, 872.903, 1690.12, 3324.4, 6592.34", \
            "158.028, 260.169, 464.358, 872.96, 1690.06, 3324.34, 6592.33", \
            "161.954, 261.259, 464.403, 872.964, 1690.01, 3324.28, 6592.35", \
            "188.244, 279.01, 471.459, 872.067, 1691.31, 3325.65, 6592.38", \
            "282.19, 361.339, 530.89, 901.07, 1695.71, 3326.94, 6592.44", \
            "495.307, 588.034, 733.329, 1039.9, 1761.28, 3327.35, 6596.25", \
            "936.778, 1058.33, 1224.46, 1499.1, 2080.44, 3489, 6625.58", \
            "1836.55, 2022.54, 2244.71, 2544.61, 3026.68, 4138.78, 6963.36" \
          );
        }
        cell_fall (delay_template_12x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120, 10240");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "118.191, 174.892, 287.664, 513.522, 964.23, 1864.85, 3665.99", \
            "120.143, 176.644, 288.662, 514.915, 970.814, 1870.98, 3667.05", \
            "125.159, 181.769, 294.059, 519.689, 977.844, 1879.67, 3670.62", \
            "134.252, 190.96, 303.412, 528.455, 980.294, 1877.01, 3672.75", \
            "153.832, 211.227, 324.132, 547.943, 997.007, 1890.39, 3687.16", \
            "193.174, 250.893, 362.955, 586.423, 1034.23, 1925.02, 3729.24", \
            "270.617, 329.787, 442.177, 668.28, 1117.94, 2008.36, 3815.85", \
            "427.308, 489.025, 602.907, 830.487, 1275.92, 2164.84, 3963.3", \
            "714.827, 797.301, 915.547, 1148.65, 1594, 2493.33, 4295.56", \
            "1226.81, 1364.02, 1538.55, 1790.35, 2237.81, 3144.8, 4928.63", \
            "2075.66, 2305.5, 2598.26, 3000.63, 3486.34, 4417.97, 6201.12", \
            "3444.85, 3879.08, 4431.1, 5088.5, 5837.99, 6922.74, 8741.68" \
          );
        }
        fall_transition (delay_template_12x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120, 10240");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "163.629, 264.549, 465.792, 867.742, 1670.6, 3275.7, 6483.85", \
            "163.628, 264.543, 465.814, 867.758, 1670.56, 3275.65, 6483.86", \
            "163.631, 264.56, 465.817, 867.737, 1670.54, 3275.58, 6483.85", \
            "163.637, 264.564, 465.844, 867.75, 1670.61, 3275.65, 6483.86", \
            "163.63, 264.546, 465.827, 867.816, 1670.63, 3275.77, 6483.76", \
            "165.292, 265.934, 465.995, 867.963, 1670.66, 3275.69, 6483.76", \
            "169.374, 267.421, 466.166, 868.046, 1670.67, 3275.7, 6483.85", \
            "191.757, 278.776, 469.879, 868.296, 1674.54, 3279.41, 6483.81", \
            "293.247, 362.095, 528.984, 888.253, 1678.42, 3283.31, 6483.77", \
            "549.62, 611.899, 710.004, 997.229, 1715.47, 3272.01, 6503.84", \
            "1044.42, 1121.09, 1212.51, 1427.58, 2015.47, 3385.99, 6524.87", \
            "2019.95, 2158.99, 2304.46, 2554.57, 2891.6, 3948.62, 6799.21" \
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
            "121.156, 179.038, 294.539, 525.512, 987.379, 1910.94, 3758.17", \
            "121.885, 179.668, 294.938, 525.605, 987.919, 1911.41, 3758.67", \
            "125.482, 183.312, 298.463, 527.96, 989.438, 1914.01, 3761.32", \
            "133.211, 191.266, 306.607, 536.347, 995.676, 1916.37, 3764.95", \
            "149.459, 207.992, 323.766, 553.882, 1014.17, 1931.8, 3777.59", \
            "182.407, 241.294, 357.055, 587.43, 1047.94, 1965.55, 3813.86", \
            "248.936, 308.402, 424.509, 655.982, 1117.68, 2036.72, 3886.06", \
            "383.314, 444.48, 560.203, 792.323, 1253.04, 2172.2, 4019.38", \
            "608.243, 701.168, 830.685, 1064.47, 1525.54, 2448, 4296.6", \
            "967.713, 1124.29, 1332.28, 1614.07, 2070.61, 2995.58, 4838.92", \
            "1505.24, 1780.54, 2134.45, 2583.21, 3150.67, 4085.64, 5931.08", \
            "2250.29, 2750.3, 3383.32, 4153.8, 5080.36, 6280.96, 8115.48" \
          );
        }
        rise_transition (delay_template_12x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120, 10240");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "157.869, 260.032, 464.321, 872.901, 1690.04, 3324.33, 6592.29", \
            "157.88, 260.032, 464.323, 872.919, 1690.06, 3324.32, 6592.31", \
            "157.879, 260.054, 464.326, 872.966, 1690.08, 3324.39, 6592.33", \
            "157.893, 260.049, 464.317, 872.895, 1690.06, 3324.31, 6592.33", \
            "157.884, 260.051, 464.306, 872.894, 1690.06, 3324.34, 6592.34", \
            "157.992, 260.165, 464.423, 873.022, 1690.03, 3324.3, 6592.3", \
            "164.794, 262.092, 464.533, 873.128, 1690.04, 3324.27, 6592.32", \
            "205.342, 289.4, 475.779, 872.195, 1691.54, 3325.87, 6592.26", \
            "333.067, 401.557, 556.089, 912.47, 1698.01, 3327.35, 6592.36", \
            "602.246, 685.632, 813.052, 1090.44, 1785.54, 3330.6, 6597.22", \
            "1133.62, 1241.05, 1394.17, 1645.83, 2178.05, 3537.16, 6636.41", \
            "2141.42, 2319.64, 2538.51, 2836.92, 3289.8, 4320.92, 7059.78" \
          );
        }
        cell_fall (delay_template_12x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120, 10240");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "116.616, 173.024, 285.438, 510.794, 961.147, 1861.38, 3662.34", \
            "118.775, 175.137, 286.966, 511.347, 962.923, 1862.91, 3663.98", \
            "123.807, 180.381, 292.609, 515.151, 965.102, 1866.89, 3668.08", \
            "132.606, 189.466, 301.912, 525.329, 972.842, 1870.83, 3670.73", \
            "151.495, 209.299, 322.381, 546.133, 995.303, 1888.76, 3685.46", \
            "189.888, 248.203, 360.692, 584.266, 1032.12, 1921.78, 3729.27", \
            "266.336, 326.061, 439.052, 665.538, 1115.47, 2007.14, 3816.58", \
            "422.518, 484.402, 598.66, 826.871, 1272.88, 2162.72, 3962.99", \
            "705.706, 791.398, 910.108, 1143.87, 1590.06, 2489.88, 4292.52", \
            "1205.46, 1350.6, 1530.6, 1784.62, 2232.61, 3140.38, 4925.01", \
            "2028.45, 2276.63, 2582.12, 2991.51, 3479.62, 4412.19, 6196.58", \
            "3345.47, 3816.69, 4395.81, 5069.96, 5828.1, 6916.46, 8736.04" \
          );
        }
        fall_transition (delay_template_12x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120, 10240");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "153.122, 253.37, 453.875, 854.845, 1656.84, 3260.82, 6468.07", \
            "153.125, 253.36, 453.86, 854.841, 1656.8, 3260.79, 6468.06", \
            "153.129, 253.374, 453.875, 854.883, 1656.83, 3260.71, 6468.06", \
            "153.137, 253.386, 453.865, 854.884, 1656.88, 3260.68, 6468.09", \
            "153.144, 253.396, 453.873, 854.825, 1656.88, 3260.88, 6468.03", \
            "154.922, 254.886, 453.949, 854.92, 1656.78, 3260.86, 6468.04", \
            "158.305, 256.374, 454.071, 855.078, 1656.8, 3260.71, 6468.05", \
            "179.708, 265.839, 457.108, 855.585, 1660.49, 3264.23, 6468.04", \
            "281.514, 348.247, 514.999, 874.111, 1664.14, 3267.94, 6468.02", \
            "536.791, 599.226, 696.345, 981.564, 1699.93, 3257.02, 6487.87", \
            "1036.26, 1108.88, 1198.29, 1412.19, 1998.65, 3369.06, 6508.38", \
            "2016.4, 2150.51, 2291.88, 2539.33, 2873.71, 3929.46, 6781.67" \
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
        cell_rise (delay_template_11x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "215.176, 244.788, 301.52, 410.682, 628.498, 1064.19, 1929.99", \
            "217.352, 246.834, 303.514, 412.111, 628.457, 1065.43, 1931.39", \
            "222.41, 251.938, 308.569, 417.873, 634.508, 1068.7, 1934.63", \
            "231.161, 260.821, 317.506, 426.938, 643.532, 1077.47, 1947.42", \
            "250.672, 280.409, 337.171, 446.698, 663.594, 1099.14, 1968.1", \
            "288.904, 318.527, 374.94, 484.395, 701.293, 1135.71, 2002.24", \
            "366.407, 396.319, 452.795, 562.816, 780.35, 1213.59, 2079.04", \
            "522.099, 552.006, 608.099, 717.86, 934.055, 1367.09, 2231.59", \
            "818.539, 849.035, 905.199, 1016.26, 1232.59, 1669.01, 2535.21", \
            "1359.17, 1392.72, 1450.17, 1561.5, 1775.97, 2212.71, 3076.85", \
            "2248.05, 2290.28, 2354.35, 2468.58, 2682.04, 3118.1, 3975.34" \
          );
        }
        rise_transition (delay_template_11x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "107.265, 155.877, 253.482, 451.939, 848.771, 1646.13, 3239.99", \
            "107.262, 155.861, 253.47, 451.932, 848.77, 1646.16, 3240.03", \
            "107.252, 155.847, 253.463, 451.919, 848.772, 1646.16, 3240.07", \
            "107.25, 155.847, 253.468, 451.926, 848.779, 1646.14, 3240.06", \
            "107.255, 155.853, 253.47, 451.918, 848.779, 1646.15, 3240.09", \
            "107.248, 155.87, 253.507, 451.938, 848.772, 1646.18, 3240.06", \
            "107.322, 155.938, 253.567, 451.989, 848.801, 1646.13, 3240", \
            "108.386, 156.889, 254.289, 452.637, 849.055, 1646.43, 3240.04", \
            "114.402, 161.042, 256.505, 453.647, 849.312, 1646.65, 3240.16", \
            "147.764, 188.225, 275.302, 462.139, 852.664, 1646.59, 3240.04", \
            "233.038, 267.657, 343.124, 512.46, 883.688, 1659.49, 3246.51" \
          );
        }
        cell_fall (delay_template_11x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "226.525, 256.464, 311.911, 418.048, 629.118, 1048.77, 1886.62", \
            "228.704, 258.592, 313.888, 419.513, 629.154, 1049.99, 1887.93", \
            "233.522, 263.513, 318.815, 425.053, 634.815, 1052.92, 1891.15", \
            "242.127, 272.219, 327.566, 433.95, 643.518, 1060.21, 1897.27", \
            "260.781, 290.975, 346.43, 453.147, 663.015, 1080.04, 1912.81", \
            "297.482, 327.59, 382.788, 489.635, 699.181, 1116.34, 1950.81", \
            "372.008, 402.347, 457.594, 565.364, 775.428, 1193.78, 2030.07", \
            "521.275, 551.84, 607.005, 715.003, 923.898, 1342.27, 2176.06", \
            "804.582, 836.061, 891.378, 1000.61, 1209.4, 1632.57, 2468.45", \
            "1302.26, 1337.63, 1395.94, 1507.5, 1715.55, 2139.45, 2971.77", \
            "2100.39, 2143.43, 2208.26, 2323.93, 2532.18, 2958.76, 3783.33" \
          );
        }
        fall_transition (delay_template_11x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "111.345, 157.784, 250.312, 436.093, 808.772, 1555.97, 3050.89", \
            "111.331, 157.773, 250.294, 436.098, 808.815, 1556.01, 3050.95", \
            "111.335, 157.756, 250.269, 436.088, 808.84, 1556.1, 3050.97", \
            "111.339, 157.76, 250.275, 436.085, 808.815, 1556.07, 3050.94", \
            "111.365, 157.775, 250.282, 436.079, 808.792, 1556, 3050.91", \
            "111.37, 157.799, 250.287, 436.083, 808.783, 1555.95, 3050.92", \
            "111.453, 157.884, 250.356, 436.073, 808.772, 1556.02, 3050.97", \
            "112.206, 158.622, 251.089, 436.77, 809.225, 1556.47, 3050.97", \
            "119.794, 164.259, 254.742, 438.681, 809.888, 1557, 3051.05", \
            "155.596, 196.091, 279.649, 453.506, 816.607, 1557.93, 3051.4", \
            "239.521, 275.408, 350.174, 510.848, 857.958, 1578.94, 3063.3" \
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
