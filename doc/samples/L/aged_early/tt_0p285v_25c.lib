library (racorr_L_aged_early_tt_0p285v_25c) {
  comment : "NBTI-aged early view (3 sigma of the local threshold shift) written by racorr age from its own ngspice runs";
  delay_model : table_lookup;
  define (racorr_cell_rise_t0, timing, float);
  define (racorr_cell_rise_a, timing, float);
  define (racorr_cell_rise_mu, timing, float);
  define (racorr_cell_rise_sigma, timing, float);
  define (racorr_rise_transition_t0, timing, float);
  define (racorr_rise_transition_a, timing, float);
  define (racorr_rise_transition_mu, timing, float);
  define (racorr_rise_transition_sigma, timing, float);
  define (racorr_cell_fall_t0, timing, float);
  define (racorr_cell_fall_a, timing, float);
  define (racorr_cell_fall_mu, timing, float);
  define (racorr_cell_fall_sigma, timing, float);
  define (racorr_fall_transition_t0, timing, float);
  define (racorr_fall_transition_a, timing, float);
  define (racorr_fall_transition_mu, timing, float);
  define (racorr_fall_transition_sigma, timing, float);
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
        racorr_cell_rise_t0 : 80.64000478;
        racorr_cell_rise_a : 42.03274215;
        racorr_cell_rise_mu : 0.2078438625;
        racorr_cell_rise_sigma : 0.008179221006;
        racorr_rise_transition_t0 : -141.8638257;
        racorr_rise_transition_a : 41.93398544;
        racorr_rise_transition_mu : 0.219175636;
        racorr_rise_transition_sigma : 0.007940146296;
        racorr_cell_fall_t0 : 193.2361487;
        racorr_cell_fall_a : 23.60213812;
        racorr_cell_fall_mu : 0.1832522835;
        racorr_cell_fall_sigma : 0.01747348645;
        racorr_fall_transition_t0 : 77.73773445;
        racorr_fall_transition_a : 3.731378218;
        racorr_fall_transition_mu : 0.2238287276;
        racorr_fall_transition_sigma : 0.01741429136;
        cell_rise (delay_template_12x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120, 10240");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "95.384, 129.693, 198.111, 334.706, 607.925, 1154.19, 2246.65", \
            "95.8551, 130.312, 198.723, 335.147, 608.177, 1154.69, 2247.17", \
            "97.828, 132.546, 201.163, 337.672, 610.202, 1155.71, 2248.93", \
            "102.939, 138.046, 207.07, 343.913, 616.534, 1161.22, 2251.72", \
            "114.265, 149.764, 219.316, 356.729, 629.978, 1174.92, 2264.02", \
            "138.171, 173.973, 244.099, 382.226, 656.257, 1202.28, 2291.97", \
            "185.376, 223.006, 293.966, 433.117, 708.202, 1255.37, 2346.94", \
            "251.943, 307.039, 392.429, 534.178, 811.318, 1360.22, 2453.62", \
            "332.602, 416.319, 542.897, 727.879, 1014.65, 1567.79, 2664.28", \
            "406.351, 537.671, 732.707, 1009.02, 1396.72, 1975.61, 3080.77", \
            "413.553, 621.763, 928.883, 1357.05, 1938.84, 2733.21, 3897.51", \
            "211.882, 538.413, 1021.58, 1696.46, 2600.57, 3794.93, 5405.51" \
          );
        }
        rise_transition (delay_template_12x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120, 10240");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "129.053, 191.608, 316.636, 566.63, 1066.55, 2066.38, 4066.03", \
            "129.055, 191.609, 316.631, 566.631, 1066.54, 2066.39, 4066.02", \
            "129.052, 191.608, 316.632, 566.626, 1066.54, 2066.38, 4066.01", \
            "129.052, 191.609, 316.641, 566.629, 1066.54, 2066.37, 4066.02", \
            "129.049, 191.611, 316.634, 566.632, 1066.54, 2066.38, 4066.02", \
            "132.489, 192.531, 316.627, 566.632, 1066.55, 2066.39, 4066.03", \
            "156.774, 211.015, 325.915, 567.696, 1066.55, 2066.4, 4066.03", \
            "227.554, 276.327, 376.225, 596.767, 1072.59, 2066.4, 4066", \
            "384.156, 435.106, 526.586, 713.152, 1141.5, 2083.56, 4065.96", \
            "633.138, 735.566, 853.581, 1032.04, 1391.15, 2232.86, 4105.94", \
            "969.404, 1118.87, 1358.31, 1679.24, 2049.47, 2749.54, 4416.78", \
            "1529.98, 1759.96, 2108.94, 2621.32, 3322.14, 4080.4, 5467.36" \
          );
        }
        cell_fall (delay_template_12x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120, 10240");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "16.581, 21.8259, 32.5528, 53.9702, 97.4326, 183.92, 356.882", \
            "18.6763, 24.0286, 34.5876, 55.5562, 98.3842, 185.455, 358.418", \
            "22.751, 28.1662, 38.8492, 60.0398, 102.249, 187.149, 361.434", \
            "30.7901, 36.2823, 47.0738, 68.4297, 110.666, 195.342, 364.592", \
            "46.4107, 52.3901, 63.2826, 84.8199, 127.486, 212.076, 381.347", \
            "70.3434, 80.5877, 95.2105, 117.25, 160.221, 245.571, 414.91", \
            "103.052, 121.134, 146.33, 179.639, 225.139, 311.043, 481.588", \
            "141.716, 173.995, 218.493, 275.868, 347.67, 440.915, 612.626", \
            "172.856, 230.02, 309.068, 410.085, 533.643, 683.219, 872.455", \
            "158.369, 256.828, 395.44, 574.073, 791.263, 1048.41, 1354.09", \
            "11.3533, 173.845, 408.472, 718.557, 1101.37, 1552.56, 2077.67", \
            "-457.747, -200.518, 179.521, 698.804, 1360.56, 2154.08, 3074.85" \
          );
        }
        fall_transition (delay_template_12x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120, 10240");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "20.9436, 31.4642, 52.5151, 94.5825, 178.608, 346.821, 683.265", \
            "20.9367, 31.4751, 52.5004, 94.56, 178.74, 346.873, 683.235", \
            "20.9312, 31.4745, 52.5209, 94.5718, 178.772, 347.049, 683.409", \
            "21.7948, 31.8535, 52.5089, 94.5897, 178.7, 347.123, 683.67", \
            "27.9828, 36.6, 55.4087, 95.4153, 178.706, 346.962, 683.81", \
            "47.1739, 54.3143, 69.1536, 104.229, 181.685, 346.917, 683.489", \
            "70.5203, 95.4327, 110.638, 137.208, 203.279, 355.592, 683.68", \
            "156.161, 165.079, 195.414, 225.669, 275.366, 402.661, 703.52", \
            "287.222, 322.064, 349.804, 398.365, 457.765, 552.894, 801.861", \
            "509.323, 563.905, 633.536, 730.648, 805.849, 923.056, 1109.77", \
            "856.128, 959.985, 1096.47, 1254.61, 1424.4, 1621.13, 1854.82", \
            "1409.05, 1589.54, 1842.02, 2154.17, 2497.64, 2850.47, 3251.62" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        racorr_cell_rise_t0 : 66.03352516;
        racorr_cell_rise_a : 45.69825523;
        racorr_cell_rise_mu : 0.2055256961;
        racorr_cell_rise_sigma : 0.008014876998;
        racorr_rise_transition_t0 : -176.2669034;
        racorr_rise_transition_a : 45.7429106;
        racorr_rise_transition_mu : 0.2168791124;
        racorr_rise_transition_sigma : 0.007947967992;
        racorr_cell_fall_t0 : 196.4160247;
        racorr_cell_fall_a : 22.73847995;
        racorr_cell_fall_mu : 0.1863640673;
        racorr_cell_fall_sigma : 0.01724654187;
        racorr_fall_transition_t0 : 76.40462588;
        racorr_fall_transition_a : 4.107059011;
        racorr_fall_transition_mu : 0.2237854662;
        racorr_fall_transition_sigma : 0.01728440809;
        cell_rise (delay_template_12x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120, 10240");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "97.5824, 132.083, 200.815, 337.682, 611.088, 1157.34, 2249.73", \
            "98.919, 133.464, 202.054, 338.584, 611.689, 1158.32, 2250.73", \
            "102.285, 136.939, 205.639, 342.269, 614.778, 1160.08, 2253.46", \
            "109.333, 144.155, 213.071, 349.965, 622.665, 1167.41, 2257.34", \
            "123.492, 158.559, 227.78, 365.025, 638.189, 1182.92, 2272.14", \
            "149.928, 185.488, 255.302, 393.171, 667.046, 1212.94, 2302.51", \
            "198.67, 236.041, 307.482, 446.776, 721.77, 1268.79, 2360.38", \
            "268.306, 320.867, 405.654, 549.822, 828.36, 1377.77, 2471.34", \
            "356.269, 434.186, 555.288, 739.823, 1033.18, 1590.67, 2689.19", \
            "441.167, 565.666, 751.108, 1017.56, 1405, 1999.22, 3114.92", \
            "471.118, 672.202, 968.058, 1378.36, 1940.55, 2734.6, 3931.35", \
            "306.95, 630.027, 1104.63, 1760.49, 2631.64, 3786.54, 5394.65" \
          );
        }
        rise_transition (delay_template_12x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120, 10240");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "129.051, 191.609, 316.637, 566.614, 1066.55, 2066.36, 4066.02", \
            "129.052, 191.607, 316.638, 566.63, 1066.55, 2066.38, 4066.01", \
            "129.055, 191.609, 316.639, 566.626, 1066.56, 2066.34, 4066.02", \
            "129.056, 191.603, 316.638, 566.632, 1066.56, 2066.35, 4066", \
            "129.057, 191.605, 316.631, 566.628, 1066.55, 2066.37, 4065.95", \
            "129.923, 191.666, 316.637, 566.636, 1066.55, 2066.38, 4065.94", \
            "144.275, 202.051, 321.129, 566.705, 1066.56, 2066.39, 4065.95", \
            "196.156, 247.798, 355.665, 585.419, 1069.27, 2066.4, 4065.97", \
            "320.451, 377.53, 474.602, 674.733, 1119.22, 2076.17, 4065.96", \
            "571.025, 651.223, 766.902, 948.49, 1323.23, 2191.15, 4090.93", \
            "931.201, 1101.01, 1335.71, 1567.65, 1909.52, 2626.73, 4337.18", \
            "1471.42, 1681.34, 2003.7, 2507.97, 3146.24, 3833.37, 5235.65" \
          );
        }
        cell_fall (delay_template_12x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120, 10240");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "16.7829, 22.1213, 32.9575, 54.5049, 98.0844, 184.692, 357.773", \
            "18.8613, 24.2969, 34.9603, 56.0339, 98.9769, 186.171, 359.251", \
            "22.9301, 28.4143, 39.1899, 60.491, 102.794, 187.793, 362.206", \
            "30.9856, 36.523, 47.399, 68.8539, 111.181, 195.946, 365.288", \
            "46.7797, 52.6423, 63.6118, 85.2347, 127.996, 212.668, 382.022", \
            "71.663, 81.3959, 95.6387, 117.673, 160.734, 246.172, 415.594", \
            "106.425, 123.365, 147.627, 180.304, 225.68, 311.661, 482.294", \
            "149.22, 179.203, 221.662, 277.576, 348.55, 441.558, 613.353", \
            "187.973, 240.928, 316.029, 414.069, 535.715, 684.286, 873.207", \
            "186.352, 277.788, 409.437, 582.493, 795.876, 1050.78, 1355.29", \
            "59.4133, 211.015, 434.437, 734.996, 1110.77, 1557.61, 2080.27", \
            "-380.158, -138.727, 224.686, 728.869, 1378.7, 2164.16, 3080.22" \
          );
        }
        fall_transition (delay_template_12x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120, 10240");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "22.4093, 32.9662, 54.0277, 96.2927, 180.593, 349.154, 686.099", \
            "22.414, 32.9532, 54.0988, 96.2402, 180.679, 349.069, 686.014", \
            "22.4253, 32.9849, 54.0975, 96.3179, 180.634, 349.313, 685.945", \
            "23.4238, 33.4723, 54.1656, 96.3399, 180.671, 349.28, 686.418", \
            "29.6937, 38.4319, 57.2634, 97.2451, 180.695, 349.256, 686.421", \
            "48.7858, 56.1425, 71.2868, 106.294, 183.915, 349.245, 686.276", \
            "70.258, 97.4233, 112.728, 139.524, 205.783, 357.934, 686.617", \
            "157.192, 167.336, 197.747, 228.131, 278.053, 405.313, 706.353", \
            "293.171, 320.559, 358.416, 401.012, 460.63, 555.862, 805.297", \
            "509.447, 564.063, 633.53, 717.043, 808.834, 926.45, 1113.24", \
            "856.24, 959.885, 1096.56, 1255.31, 1426.01, 1624.44, 1858.61", \
            "1403.67, 1584.98, 1838.3, 2151.88, 2497.24, 2852.01, 3255.5" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        racorr_cell_rise_t0 : 42.85026261;
        racorr_cell_rise_a : 49.7772174;
        racorr_cell_rise_mu : 0.2028930922;
        racorr_cell_rise_sigma : 0.007860688833;
        racorr_rise_transition_t0 : -195.2294331;
        racorr_rise_transition_a : 47.898091;
        racorr_rise_transition_mu : 0.2156278134;
        racorr_rise_transition_sigma : 0.007947845209;
        racorr_cell_fall_t0 : 199.7160981;
        racorr_cell_fall_a : 21.84157243;
        racorr_cell_fall_mu : 0.1898056513;
        racorr_cell_fall_sigma : 0.017008493;
        racorr_fall_transition_t0 : 74.46428037;
        racorr_fall_transition_a : 4.37448256;
        racorr_fall_transition_mu : 0.223990719;
        racorr_fall_transition_sigma : 0.0171404126;
        cell_rise (delay_template_12x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120, 10240");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "96.6329, 131.354, 200.604, 337.739, 611.863, 1158.56, 2251.18", \
            "98.9843, 133.826, 202.792, 339.48, 612.938, 1160.34, 2252.98", \
            "103.435, 138.35, 207.4, 344.475, 617.438, 1162.59, 2256.73", \
            "111.854, 146.952, 216.222, 353.529, 626.499, 1171.69, 2260.03", \
            "127.509, 162.949, 232.637, 370.447, 644.087, 1188.91, 2277.75", \
            "155.219, 191.302, 261.725, 400.43, 675.204, 1221.56, 2310.93", \
            "203.647, 241.475, 313.829, 454.488, 730.905, 1278.88, 2371.01", \
            "273.946, 324.557, 408.543, 554.711, 835.06, 1386.05, 2480.96", \
            "364.243, 436.243, 552.404, 735.256, 1031.39, 1592.68, 2694.3", \
            "453.982, 567.814, 740.555, 996.237, 1381.71, 1984.04, 3105.86", \
            "485.59, 672.686, 949.345, 1336.18, 1878.98, 2671.85, 3884.71", \
            "321.641, 630.883, 1082.93, 1702.54, 2529.32, 3648.36, 5258.77" \
          );
        }
        rise_transition (delay_template_12x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120, 10240");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "129.054, 191.609, 316.636, 566.616, 1066.55, 2066.34, 4066.01", \
            "129.055, 191.609, 316.641, 566.631, 1066.56, 2066.36, 4066.01", \
            "129.056, 191.609, 316.64, 566.629, 1066.55, 2066.34, 4066.02", \
            "129.055, 191.609, 316.634, 566.63, 1066.53, 2066.38, 4065.99", \
            "129.058, 191.611, 316.638, 566.63, 1066.56, 2066.39, 4065.95", \
            "129.149, 191.615, 316.639, 566.619, 1066.54, 2066.37, 4065.99", \
            "137.691, 197.181, 318.612, 566.63, 1066.56, 2066.35, 4065.99", \
            "175.392, 229.709, 342.753, 578.725, 1067.86, 2066.38, 4065.97", \
            "279.683, 335.742, 436.717, 648.044, 1105.9, 2073.27, 4066", \
            "505.606, 580.162, 691.778, 880.186, 1274.47, 2166.99, 4086.1", \
            "964.929, 1091.26, 1239.36, 1447.34, 1794.11, 2540.83, 4294.01", \
            "1445.77, 1634.12, 1940.08, 2475.8, 2982.05, 3639.21, 5081.3" \
          );
        }
        cell_fall (delay_template_12x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120, 10240");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "16.8675, 22.4118, 33.4912, 55.2778, 99.0558, 185.843, 359.077", \
            "18.9222, 24.5555, 35.4495, 56.7434, 99.888, 187.267, 360.499", \
            "22.9769, 28.6434, 39.6403, 61.1702, 103.656, 188.813, 363.393", \
            "31.0781, 36.7473, 47.8241, 69.4996, 112.007, 196.929, 366.396", \
            "47.1323, 52.9618, 64.046, 85.8595, 128.809, 213.634, 383.114", \
            "72.817, 82.2697, 96.2709, 118.31, 161.555, 247.145, 416.688", \
            "109.307, 125.518, 149.091, 181.269, 226.512, 312.642, 483.408", \
            "155.569, 183.985, 224.907, 279.638, 349.816, 442.549, 614.482", \
            "200.753, 250.732, 322.8, 418.329, 538.279, 685.817, 874.351", \
            "210.17, 296.49, 422.705, 591.058, 801.007, 1053.76, 1357.04", \
            "100.713, 244.229, 458.769, 751.264, 1120.79, 1563.46, 2083.6", \
            "-312.699, -83.22, 266.801, 758.181, 1397.35, 2175.29, 3086.56" \
          );
        }
        fall_transition (delay_template_12x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120, 10240");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "23.8636, 34.4967, 55.638, 97.7839, 182.119, 350.731, 687.849", \
            "23.7831, 34.436, 55.5627, 97.8112, 182.17, 350.684, 687.78", \
            "23.6696, 34.3471, 55.5165, 97.7882, 182.048, 350.878, 687.611", \
            "24.7298, 34.8263, 55.5912, 97.7736, 182.197, 350.757, 688.126", \
            "30.8608, 39.6998, 58.5407, 98.5884, 182.219, 350.873, 688.025", \
            "49.6842, 57.0046, 72.3488, 107.511, 185.401, 350.889, 688.027", \
            "69.0298, 97.8995, 113.373, 140.421, 207.112, 359.547, 688.41", \
            "155.061, 160.343, 197.678, 228.519, 278.867, 406.551, 707.851", \
            "289.639, 318.793, 351.651, 400.58, 460.872, 556.569, 806.669", \
            "508.657, 562.394, 631.807, 716.468, 808.222, 926.89, 1114.14", \
            "855.613, 957.859, 1093.76, 1252.62, 1424.32, 1624.11, 1858.97", \
            "1403.4, 1582.66, 1834.56, 2147.58, 2493.51, 2850.08, 3255.44" \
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
        racorr_cell_rise_t0 : -13.75153517;
        racorr_cell_rise_a : 20.55946748;
        racorr_cell_rise_mu : 0.2072441147;
        racorr_cell_rise_sigma : 0.01355488428;
        racorr_rise_transition_t0 : -132.8924683;
        racorr_rise_transition_a : 31.63066234;
        racorr_rise_transition_mu : 0.208581923;
        racorr_rise_transition_sigma : 0.0136078073;
        racorr_cell_fall_t0 : 31.22445489;
        racorr_cell_fall_a : 11.09421837;
        racorr_cell_fall_mu : 0.2071857779;
        racorr_cell_fall_sigma : 0.0144150689;
        racorr_fall_transition_t0 : -56.76151681;
        racorr_fall_transition_a : 15.03264894;
        racorr_fall_transition_mu : 0.2109723457;
        racorr_fall_transition_sigma : 0.01443366352;
        cell_rise (delay_template_11x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "30.3483, 46.3393, 78.1465, 142.504, 270.987, 527.953, 1041.87", \
            "32.3958, 48.4801, 80.393, 143.876, 271.929, 529.476, 1043.39", \
            "36.4542, 52.6506, 84.7077, 148.487, 275.627, 531.297, 1046.44", \
            "44.6038, 60.9294, 93.1333, 157.121, 284.576, 539.051, 1050.02", \
            "61.089, 77.5022, 109.862, 174.064, 301.905, 556.689, 1065.89", \
            "93.7402, 110.849, 143.305, 207.714, 335.94, 591.392, 1101.35", \
            "145.406, 173.583, 210.384, 274.906, 403.401, 659.626, 1170.6", \
            "219.511, 268.989, 331.782, 409.435, 538.103, 794.786, 1307.07", \
            "316.875, 403.999, 513.89, 647.24, 807.533, 1064.5, 1577.56", \
            "425.63, 576.707, 769.371, 1002.19, 1277.67, 1603.72, 2117.3", \
            "506.207, 760.382, 1091.84, 1498.05, 1978.29, 2538.23, 3196.05" \
          );
        }
        rise_transition (delay_template_11x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "42.9312, 74.2594, 136.89, 262.196, 512.777, 1013.95, 2016.29", \
            "42.9345, 74.2579, 136.901, 262.174, 512.782, 1013.93, 2016.27", \
            "42.9311, 74.2495, 136.895, 262.175, 512.773, 1013.96, 2016.23", \
            "42.9378, 74.2499, 136.895, 262.199, 512.725, 1013.94, 2016.29", \
            "45.3531, 74.892, 136.898, 262.179, 512.788, 1013.87, 2016.26", \
            "59.6255, 84.4602, 140.729, 262.298, 512.797, 1013.86, 2016.09", \
            "101.729, 119.968, 165.197, 273.823, 513.528, 1013.94, 2016.33", \
            "175.014, 209.215, 243.934, 328.666, 540.859, 1016.68, 2016.32", \
            "324.69, 367.526, 426.427, 494.057, 656.66, 1075.45, 2023.06", \
            "560.6, 644.911, 742.101, 861.607, 995.418, 1313.27, 2145.12", \
            "929.971, 1089.93, 1278.52, 1484.52, 1731.42, 1998.88, 2626.4" \
          );
        }
        cell_fall (delay_template_11x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "16.7457, 24.9255, 41.1964, 74.2485, 140.909, 273.756, 539.446", \
            "18.8446, 27.0741, 43.4289, 75.8746, 141.872, 275.283, 540.972", \
            "22.9877, 31.2878, 47.7285, 80.4523, 145.521, 277.112, 544.025", \
            "31.2504, 39.6174, 56.1637, 89.0494, 154.404, 284.754, 547.609", \
            "47.565, 56.2249, 72.8672, 105.907, 171.616, 302.282, 563.203", \
            "73.6757, 87.5944, 106.174, 139.352, 205.395, 336.736, 598.016", \
            "111.069, 135.593, 166.807, 206.057, 272.33, 404.341, 667.094", \
            "159.077, 203.189, 258.091, 324.678, 405.813, 538.279, 802.268", \
            "207.214, 286.862, 385.334, 502.264, 640.151, 805.329, 1070.17", \
            "221.021, 362.116, 539.005, 748.276, 990.143, 1270.93, 1604.38", \
            "116.927, 357.105, 667.527, 1041.37, 1473.5, 1965.66, 2532.33" \
          );
        }
        fall_transition (delay_template_11x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "21.8998, 37.8608, 69.7736, 133.564, 261.151, 516.337, 1026.71", \
            "21.9075, 37.8633, 69.7474, 133.595, 261.147, 516.405, 1026.78", \
            "21.912, 37.8641, 69.7392, 133.548, 261.246, 516.316, 1026.91", \
            "22.7861, 38.0787, 69.7575, 133.577, 261.18, 516.532, 1026.66", \
            "28.8683, 42.1547, 71.3628, 133.563, 261.236, 516.439, 1027.11", \
            "48.1042, 58.241, 82.4537, 138.823, 261.661, 516.437, 1026.93", \
            "84.2841, 100.321, 119.264, 164.253, 274.071, 518.064, 1027.11", \
            "153.985, 174.24, 207.146, 242.96, 328.628, 544.997, 1030.89", \
            "297.454, 328.418, 367.539, 422.569, 491.614, 657.868, 1086.68", \
            "527.664, 598.083, 673.695, 765.576, 854.401, 989.083, 1316.65", \
            "889.33, 1031.76, 1191.31, 1352.67, 1518.75, 1718.16, 1984.7" \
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
        racorr_cell_rise_t0 : -5.782493561;
        racorr_cell_rise_a : 18.74649736;
        racorr_cell_rise_mu : 0.2055679757;
        racorr_cell_rise_sigma : 0.01627451458;
        racorr_rise_transition_t0 : -115.1588308;
        racorr_rise_transition_a : 27.68557078;
        racorr_rise_transition_mu : 0.2065635619;
        racorr_rise_transition_sigma : 0.01645219609;
        racorr_cell_fall_t0 : 12.41137569;
        racorr_cell_fall_a : 13.47158528;
        racorr_cell_fall_mu : 0.2087843366;
        racorr_cell_fall_sigma : 0.01020703315;
        racorr_fall_transition_t0 : -67.32462999;
        racorr_fall_transition_a : 16.06369539;
        racorr_fall_transition_mu : 0.2150742788;
        racorr_fall_transition_sigma : 0.01031308881;
        cell_rise (delay_template_11x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "28.2311, 38.7122, 59.5441, 101.231, 185.069, 352.027, 685.779", \
            "30.2427, 40.792, 61.5919, 102.787, 185.855, 353.442, 687.208", \
            "34.2399, 44.8714, 65.8063, 107.244, 189.74, 354.976, 690.154", \
            "42.2481, 52.97, 74.038, 115.683, 198.195, 363.347, 696.651", \
            "58.4003, 69.1936, 90.3827, 132.228, 215.25, 380.152, 710.354", \
            "89.555, 101.774, 123.08, 165.092, 248.443, 414.25, 744.147", \
            "137.135, 158.018, 187.561, 230.75, 314.345, 480.702, 812.043", \
            "203.572, 239.698, 290.366, 356.938, 445.938, 612.682, 945.118", \
            "287.581, 349.791, 437.309, 551.473, 694.171, 876.106, 1209.19", \
            "375.313, 480.123, 629.726, 826.41, 1071.24, 1367.63, 1736.39", \
            "427.185, 598.06, 846.749, 1180.46, 1601.28, 2109.24, 2713.94" \
          );
        }
        rise_transition (delay_template_11x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "39.0063, 59.7742, 101.206, 183.844, 348.966, 678.877, 1338.39", \
            "39.0153, 59.7766, 101.203, 183.875, 348.923, 678.919, 1338.43", \
            "39.0158, 59.7795, 101.208, 183.885, 348.983, 678.822, 1338.49", \
            "39.0228, 59.783, 101.183, 183.869, 349.006, 678.9, 1338.47", \
            "42.2749, 61.4566, 101.485, 183.894, 348.924, 678.951, 1338.4", \
            "57.9387, 73.7892, 109.166, 186.158, 348.971, 678.818, 1338.53", \
            "100.105, 114.042, 141.038, 206.915, 356.443, 678.822, 1338.25", \
            "163.81, 200.568, 230.091, 278.829, 403.939, 697.841, 1338.46", \
            "324.88, 361.876, 403.034, 463.569, 556.515, 798.578, 1380.46", \
            "523.512, 593.903, 684.963, 806.333, 931.375, 1112.74, 1587.99", \
            "857.228, 982.821, 1150.85, 1354.03, 1608.44, 1867.26, 2225.28" \
          );
        }
        cell_fall (delay_template_11x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "27.5186, 37.7493, 58.1609, 99.2243, 182.024, 347.165, 677.489", \
            "29.7378, 40.0106, 60.385, 101.099, 183.157, 348.964, 679.295", \
            "34.0752, 44.4285, 64.9627, 105.819, 187.245, 350.518, 682.443", \
            "42.0869, 52.6067, 73.3341, 114.378, 196.103, 358.721, 685.277", \
            "56.4967, 67.3872, 88.5064, 130.025, 212.291, 375.792, 701.103", \
            "80.4945, 94.4109, 117.001, 159.461, 242.558, 407.144, 734.251", \
            "113.249, 134.395, 167.117, 215.547, 300.956, 467.345, 796.627", \
            "152.556, 187.23, 237.674, 310.123, 412.251, 583.791, 916.804", \
            "180.29, 242.199, 327.652, 441.109, 594.751, 805.514, 1149.47", \
            "149.202, 259.574, 410.979, 604.37, 846.824, 1163.43, 1592", \
            "-39.7153, 147.742, 409.138, 745.16, 1157.11, 1658.15, 2300.8" \
          );
        }
        fall_transition (delay_template_11x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "34.3455, 53.5072, 91.8851, 168.567, 321.889, 628.628, 1242.11", \
            "34.3339, 53.5169, 91.8552, 168.585, 321.952, 628.571, 1242.06", \
            "34.3485, 53.5282, 91.8693, 168.542, 321.972, 628.7, 1241.94", \
            "34.3475, 53.5327, 91.889, 168.587, 321.922, 628.759, 1242.21", \
            "35.8123, 54.2899, 91.9348, 168.57, 321.982, 628.688, 1242.32", \
            "44.9105, 61.7017, 96.8741, 170.198, 321.99, 628.713, 1242.21", \
            "71.9391, 88.7568, 119.107, 185.198, 328.159, 628.854, 1242.21", \
            "129.794, 152.011, 184.847, 240.18, 364.936, 645.058, 1242.82", \
            "242.799, 283.373, 327.648, 386.359, 487.37, 726.508, 1279.76", \
            "483.263, 541.854, 621.773, 695.149, 797.525, 985.531, 1450.95", \
            "812.576, 920.508, 1076.07, 1298.85, 1439.68, 1624.49, 1983.12" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        racorr_cell_rise_t0 : -3.757564292;
        racorr_cell_rise_a : 18.68405644;
        racorr_cell_rise_mu : 0.2041969396;
        racorr_cell_rise_sigma : 0.01651942627;
        racorr_rise_transition_t0 : -110.9431912;
        racorr_rise_transition_a : 27.09007076;
        racorr_rise_transition_mu : 0.2052871671;
        racorr_rise_transition_sigma : 0.01666337012;
        racorr_cell_fall_t0 : 14.70057108;
        racorr_cell_fall_a : 12.76078589;
        racorr_cell_fall_mu : 0.2109213331;
        racorr_cell_fall_sigma : 0.01042317958;
        racorr_fall_transition_t0 : -64.63461344;
        racorr_fall_transition_a : 15.76956126;
        racorr_fall_transition_mu : 0.2155378541;
        racorr_fall_transition_sigma : 0.0103128971;
        cell_rise (delay_template_11x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "27.7614, 38.1972, 58.9452, 100.5, 184.181, 351.017, 684.686", \
            "29.7521, 40.2979, 61.0681, 102.182, 185.134, 352.58, 686.254", \
            "33.6394, 44.3265, 65.2413, 106.643, 189.107, 354.255, 689.301", \
            "41.4457, 52.2807, 73.3855, 115.012, 197.503, 362.66, 695.909", \
            "57.3822, 68.2817, 89.5676, 131.444, 214.454, 379.37, 709.611", \
            "87.6948, 100.676, 122.026, 164.129, 247.529, 413.352, 743.29", \
            "132.661, 155.107, 185.948, 229.548, 313.245, 479.669, 811.056", \
            "194.121, 233.225, 286.467, 354.883, 444.589, 611.457, 943.993", \
            "269.283, 336.809, 429.086, 546.781, 691.778, 874.641, 1207.86", \
            "342.453, 455.999, 613.782, 816.826, 1065.97, 1364.98, 1734.83", \
            "371.911, 556.365, 818.131, 1162.4, 1590.79, 2103.56, 2711.07" \
          );
        }
        rise_transition (delay_template_11x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "36.0441, 56.6376, 97.843, 180.248, 345.056, 674.654, 1333.85", \
            "36.0418, 56.6402, 97.827, 180.228, 345.043, 674.672, 1333.88", \
            "36.0443, 56.6445, 97.8398, 180.234, 344.971, 674.617, 1333.91", \
            "36.0545, 56.6466, 97.8482, 180.239, 345.042, 674.564, 1333.9", \
            "39.0545, 57.9565, 97.9192, 180.213, 345.043, 674.652, 1333.73", \
            "55.2238, 70.2936, 105.216, 182.136, 345.029, 674.624, 1333.9", \
            "97.8314, 111.631, 137.272, 202.433, 352.133, 674.636, 1333.74", \
            "165.839, 197.977, 227.128, 274.756, 399.132, 692.973, 1333.87", \
            "308.114, 346.662, 400.571, 460.342, 552.211, 793.217, 1375.31", \
            "519.431, 590.881, 682.319, 803.738, 927.779, 1108.14, 1582.28", \
            "851.007, 978.276, 1147.38, 1350.64, 1605.14, 1863.21, 2220.33" \
          );
        }
        cell_fall (delay_template_11x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "27.7449, 38.0147, 58.5713, 99.7387, 182.476, 347.644, 677.967", \
            "29.4742, 39.794, 60.2382, 101.063, 183.298, 348.901, 679.225", \
            "33.0042, 43.4282, 64.0201, 104.934, 186.56, 350.572, 681.903", \
            "40.0292, 50.604, 71.3694, 112.498, 194.254, 357.574, 687.847", \
            "54.0093, 64.8083, 85.8302, 127.257, 209.467, 372.961, 699.607", \
            "77.3638, 92.0955, 114.373, 156.283, 239.022, 403.404, 730.448", \
            "107.676, 131.617, 165.915, 213.463, 297.179, 462.574, 791.276", \
            "141.138, 181.146, 236.943, 312.026, 411.591, 578.987, 909.663", \
            "160.993, 229.191, 322.961, 445.376, 603.239, 807.801, 1142.6", \
            "121.313, 237.054, 396.731, 602.838, 860.877, 1185.14, 1600.22", \
            "-84.2822, 108.185, 376.969, 726.385, 1160.83, 1691.06, 2348.72" \
          );
        }
        fall_transition (delay_template_11x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "34.3478, 53.5165, 91.8803, 168.573, 321.9, 628.64, 1242.12", \
            "34.3469, 53.5157, 91.8633, 168.583, 321.951, 628.561, 1242.05", \
            "34.3506, 53.5305, 91.8859, 168.572, 321.976, 628.7, 1241.97", \
            "34.247, 53.451, 91.8789, 168.566, 321.97, 628.762, 1241.94", \
            "37.852, 55.492, 92.4314, 168.574, 321.892, 628.752, 1242.32", \
            "52.9148, 68.1026, 101.013, 172.048, 321.942, 628.597, 1242.3", \
            "84.9604, 104.544, 132.781, 194.193, 332.287, 629.549, 1241.97", \
            "154.06, 176.537, 211.798, 265.7, 382.246, 653.577, 1244.68", \
            "302.394, 330.644, 370.962, 431.741, 534.163, 759.736, 1296.92", \
            "508.758, 591.083, 684.788, 764.018, 875.492, 1072.58, 1515.54", \
            "830.765, 951.411, 1116.99, 1346.42, 1549.26, 1764.47, 2150.03" \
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
