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
        racorr_cell_rise_t0 : -5.784144332;
        racorr_cell_rise_a : 18.74684021;
        racorr_cell_rise_mu : 0.2055670786;
        racorr_cell_rise_sigma : 0.01627451458;
        racorr_rise_transition_t0 : -115.1593515;
        racorr_rise_transition_a : 27.68567816;
        racorr_rise_transition_mu : 0.2065633734;
        racorr_rise_transition_sigma : 0.01645219609;
        racorr_cell_fall_t0 : 12.41137569;
        racorr_cell_fall_a : 13.47158528;
        racorr_cell_fall_mu : 0.2087843366;
        racorr_cell_fall_sigma : 0.01020703315;
        racorr_fall_transition_t0 : -68.95760198;
        racorr_fall_transition_a : 16.34376265;
        racorr_fall_transition_mu : 0.2143572928;
        racorr_fall_transition_sigma : 0.01031308881;
        cell_rise (delay_template_11x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "28.2311, 38.712, 59.5441, 101.231, 185.069, 352.027, 685.779", \
            "30.2428, 40.7918, 61.592, 102.786, 185.855, 353.442, 687.208", \
            "34.2399, 44.8711, 65.8063, 107.243, 189.74, 354.976, 690.154", \
            "42.2482, 52.9697, 74.0381, 115.683, 198.195, 363.346, 696.651", \
            "58.4003, 69.1933, 90.3827, 132.228, 215.25, 380.152, 710.354", \
            "89.5552, 101.774, 123.08, 165.092, 248.443, 414.249, 744.147", \
            "137.135, 158.018, 187.561, 230.75, 314.345, 480.702, 812.043", \
            "203.622, 239.725, 290.364, 356.938, 445.938, 612.682, 945.118", \
            "287.819, 349.908, 437.309, 551.472, 694.171, 876.106, 1209.19", \
            "376.091, 480.627, 629.952, 826.536, 1071.22, 1367.63, 1736.39", \
            "431.01, 600.562, 848.084, 1180.98, 1601.28, 2109.22, 2713.94" \
          );
        }
        rise_transition (delay_template_11x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "39.0063, 59.7739, 101.206, 183.843, 348.966, 678.877, 1338.39", \
            "39.0153, 59.7763, 101.203, 183.874, 348.923, 678.919, 1338.43", \
            "39.0158, 59.7791, 101.208, 183.884, 348.983, 678.822, 1338.49", \
            "39.0229, 59.7826, 101.183, 183.868, 349.006, 678.9, 1338.47", \
            "42.2749, 61.4563, 101.485, 183.893, 348.924, 678.951, 1338.4", \
            "57.912, 73.776, 109.165, 186.158, 348.971, 678.818, 1338.53", \
            "100.105, 114.019, 141.038, 206.914, 356.443, 678.822, 1338.25", \
            "173.165, 200.28, 230.084, 278.824, 403.939, 697.841, 1338.46", \
            "324.755, 362.435, 403.034, 463.625, 556.515, 798.578, 1380.46", \
            "583.312, 606.36, 691.333, 801.759, 930.577, 1112.61, 1587.99", \
            "857.241, 982.851, 1150.85, 1363.65, 1608.44, 1865.31, 2225.28" \
          );
        }
        cell_fall (delay_template_11x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "27.5186, 37.7506, 58.1609, 99.2228, 182.024, 347.154, 677.489", \
            "29.7394, 40.0133, 60.3854, 101.097, 183.154, 348.95, 679.294", \
            "34.0752, 44.4296, 64.9627, 105.814, 187.245, 350.502, 682.443", \
            "42.0743, 52.5936, 73.3204, 114.362, 196.09, 358.692, 685.238", \
            "56.4967, 67.3798, 88.5064, 129.989, 212.291, 375.732, 701.103", \
            "80.3389, 94.21, 116.773, 159.231, 242.437, 406.98, 734.127", \
            "113.249, 134.702, 167.117, 215.261, 300.956, 467.123, 796.627", \
            "152.764, 188.009, 238.454, 310.036, 411.175, 582.622, 916.286", \
            "180.318, 242.292, 327.689, 442.444, 594.751, 803.645, 1149.47", \
            "149.625, 260.062, 411.301, 606.35, 849.615, 1164.35, 1587.55", \
            "-35.1752, 150.309, 410.146, 745.72, 1157.25, 1662.98, 2300.8" \
          );
        }
        fall_transition (delay_template_11x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "34.3455, 53.5057, 91.8851, 168.561, 321.889, 628.621, 1242.11", \
            "34.3341, 53.5145, 91.8556, 168.579, 321.95, 628.561, 1242.06", \
            "34.3485, 53.5261, 91.8693, 168.537, 321.972, 628.692, 1241.94", \
            "34.3486, 53.5312, 91.8888, 168.58, 321.923, 628.752, 1242.21", \
            "35.8123, 54.2899, 91.9348, 168.565, 321.982, 628.683, 1242.32", \
            "44.7226, 61.719, 96.8817, 170.274, 322, 628.717, 1242.21", \
            "71.9391, 88.3308, 119.107, 185.216, 328.159, 628.865, 1242.21", \
            "128.51, 151.778, 184.276, 239.899, 364.924, 645.551, 1242.91", \
            "242.799, 281.24, 327.648, 386.048, 487.37, 726.206, 1279.76", \
            "497.106, 557.856, 622.4, 697.141, 798.447, 984.212, 1450.31", \
            "827.644, 925.657, 1077.56, 1276.82, 1439.68, 1625.57, 1983.12" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        racorr_cell_rise_t0 : -3.757623915;
        racorr_cell_rise_a : 18.68406903;
        racorr_cell_rise_mu : 0.204196906;
        racorr_cell_rise_sigma : 0.01651942627;
        racorr_rise_transition_t0 : -110.9432088;
        racorr_rise_transition_a : 27.09007446;
        racorr_rise_transition_mu : 0.2052871604;
        racorr_rise_transition_sigma : 0.01666337012;
        racorr_cell_fall_t0 : 13.5219174;
        racorr_cell_fall_a : 12.97311764;
        racorr_cell_fall_mu : 0.2102005093;
        racorr_cell_fall_sigma : 0.01042317958;
        racorr_fall_transition_t0 : -66.23160438;
        racorr_fall_transition_a : 16.04195881;
        racorr_fall_transition_mu : 0.2148315879;
        racorr_fall_transition_sigma : 0.0103128971;
        cell_rise (delay_template_11x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "27.7614, 38.1974, 58.9452, 100.5, 184.181, 351.017, 684.686", \
            "29.7522, 40.2984, 61.0682, 102.182, 185.134, 352.58, 686.254", \
            "33.6394, 44.3266, 65.2413, 106.643, 189.107, 354.255, 689.301", \
            "41.4459, 52.2806, 73.3855, 115.012, 197.503, 362.66, 695.909", \
            "57.3822, 68.2816, 89.5676, 131.444, 214.454, 379.37, 709.611", \
            "87.6947, 100.676, 122.026, 164.129, 247.529, 413.352, 743.29", \
            "132.661, 155.106, 185.948, 229.548, 313.245, 479.669, 811.056", \
            "194.178, 233.256, 286.465, 354.883, 444.589, 611.457, 943.993", \
            "269.573, 336.947, 429.086, 546.78, 691.778, 874.641, 1207.86", \
            "343.376, 456.573, 614.037, 816.969, 1065.96, 1364.98, 1734.83", \
            "376.529, 559.201, 819.626, 1162.97, 1590.79, 2103.54, 2711.07" \
          );
        }
        rise_transition (delay_template_11x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "36.0441, 56.6376, 97.843, 180.248, 345.056, 674.654, 1333.85", \
            "36.0418, 56.6402, 97.827, 180.228, 345.043, 674.672, 1333.88", \
            "36.0443, 56.6445, 97.8398, 180.234, 344.971, 674.617, 1333.91", \
            "36.0545, 56.6466, 97.8482, 180.239, 345.042, 674.564, 1333.9", \
            "39.0545, 57.9565, 97.9192, 180.213, 345.043, 674.652, 1333.73", \
            "55.1544, 70.2673, 105.225, 182.145, 345.029, 674.624, 1333.9", \
            "97.8314, 111.578, 137.292, 202.451, 352.133, 674.636, 1333.74", \
            "167.966, 197.169, 227.096, 274.741, 399.131, 692.973, 1333.87", \
            "308.114, 352.935, 400.571, 460.428, 552.211, 793.217, 1375.31", \
            "610.286, 600.129, 689.407, 798.893, 926.999, 1108.05, 1582.28", \
            "851.007, 978.278, 1147.38, 1360.49, 1605.14, 1861.46, 2220.33" \
          );
        }
        cell_fall (delay_template_11x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "27.7449, 38.0147, 58.5713, 99.739, 182.476, 347.643, 677.967", \
            "29.4745, 39.7945, 60.2391, 101.067, 183.305, 348.904, 679.225", \
            "33.0042, 43.4283, 64.0201, 104.936, 186.56, 350.588, 681.903", \
            "40.023, 50.603, 71.3726, 112.51, 194.265, 357.592, 687.862", \
            "54.0093, 64.806, 85.8302, 127.258, 209.467, 372.98, 699.607", \
            "77.3072, 92.0188, 114.316, 156.264, 239.03, 403.467, 730.488", \
            "107.676, 131.739, 165.915, 213.38, 297.179, 462.582, 791.276", \
            "141.239, 181.437, 237.219, 311.948, 411.296, 578.891, 909.686", \
            "161.194, 229.318, 322.994, 445.833, 603.239, 807.259, 1142.6", \
            "121.955, 237.512, 397.026, 603.656, 861.822, 1185.24, 1598.94", \
            "-80.2084, 110.66, 378.362, 727.009, 1161, 1692.74, 2348.72" \
          );
        }
        fall_transition (delay_template_11x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "34.3478, 53.5139, 91.8803, 168.568, 321.9, 628.633, 1242.12", \
            "34.347, 53.5134, 91.8632, 168.577, 321.951, 628.554, 1242.05", \
            "34.3506, 53.5279, 91.8859, 168.566, 321.976, 628.692, 1241.97", \
            "34.3489, 53.5289, 91.8793, 168.561, 321.97, 628.754, 1241.95", \
            "38.0684, 55.631, 92.4314, 168.568, 321.892, 628.745, 1242.32", \
            "51.6725, 67.5772, 100.782, 171.846, 321.931, 628.578, 1242.3", \
            "84.9604, 102.735, 132.781, 193.918, 332.287, 629.519, 1241.97", \
            "156.632, 178.768, 210.921, 263.35, 381.705, 652.798, 1244.57", \
            "302.394, 331.053, 370.962, 431.261, 534.163, 758.505, 1296.92", \
            "548.569, 608.179, 678.906, 764.194, 877.088, 1065.56, 1512.98", \
            "830.765, 955.671, 1122.21, 1346.7, 1549.26, 1766.69, 2150.03" \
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
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        racorr_cell_rise_t0 : 106.8156495;
        racorr_cell_rise_a : 40.5130465;
        racorr_cell_rise_mu : 0.2038557204;
        racorr_cell_rise_sigma : 0.01176526395;
        racorr_rise_transition_t0 : -160.7354654;
        racorr_rise_transition_a : 43.51774393;
        racorr_rise_transition_mu : 0.2133149915;
        racorr_rise_transition_sigma : 0.01190160307;
        racorr_cell_fall_t0 : 175.3682389;
        racorr_cell_fall_a : 29.76813285;
        racorr_cell_fall_mu : 0.1891189355;
        racorr_cell_fall_sigma : 0.02456711385;
        racorr_fall_transition_t0 : 20.55779286;
        racorr_fall_transition_a : 18.19759502;
        racorr_fall_transition_mu : 0.2011605175;
        racorr_fall_transition_sigma : 0.02473492147;
        cell_rise (delay_template_12x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120, 10240");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "55.8881, 83.3922, 138.115, 247.756, 467.502, 906.411, 1784.34", \
            "58.0659, 85.6114, 140.361, 249.546, 468.786, 908.239, 1786.2", \
            "62.3495, 89.9956, 144.935, 254.422, 472.938, 910.664, 1789.84", \
            "70.7004, 98.4952, 153.591, 263.238, 481.893, 918.447, 1793.33", \
            "85.8645, 113.995, 169.476, 279.491, 498.697, 935.882, 1808.1", \
            "113.395, 142.411, 198.679, 309.275, 529.155, 967.283, 1841.77", \
            "159.772, 195.781, 254.746, 366.867, 588.08, 1027.19, 1903.67", \
            "220.816, 275.395, 355.128, 476.315, 702.102, 1143.7, 2022.72", \
            "289.353, 376.368, 499.152, 672.874, 923.391, 1372.38, 2257.34", \
            "336.586, 482.363, 680.619, 948.028, 1304.75, 1807.01, 2712.37", \
            "287.102, 529.098, 857.713, 1284.96, 1833.7, 2570.14, 3595.26", \
            "-70.2664, 342.6, 899.692, 1605.82, 2489.99, 3626.31, 5116.15" \
          );
        }
        rise_transition (delay_template_12x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120, 10240");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "80.5195, 131.953, 234.817, 440.505, 851.919, 1674.69, 3320.26", \
            "80.5244, 131.954, 234.825, 440.509, 851.923, 1674.69, 3320.27", \
            "80.5229, 131.955, 234.823, 440.492, 851.904, 1674.68, 3320.28", \
            "80.5213, 131.957, 234.817, 440.509, 851.903, 1674.63, 3320.25", \
            "80.5355, 131.95, 234.824, 440.506, 851.92, 1674.66, 3320.14", \
            "84.9359, 133.988, 234.903, 440.531, 851.927, 1674.69, 3320.22", \
            "106.636, 150.623, 244.496, 442.45, 851.91, 1674.68, 3320.27", \
            "167.816, 207.89, 289.492, 469.876, 859.198, 1674.95, 3320.25", \
            "298.966, 349.939, 427.102, 574.828, 922.843, 1693.57, 3320.25", \
            "564.516, 643.716, 735.991, 873.281, 1151.63, 1833.73, 3363.4", \
            "876.263, 1075.95, 1344.58, 1515.16, 1775.59, 2308.36, 3650.79", \
            "1369.09, 1604.8, 1947.84, 2528.68, 3082.83, 3573.12, 4625.25" \
          );
        }
        cell_fall (delay_template_12x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120, 10240");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "18.2589, 26.4436, 42.6809, 75.3236, 140.875, 271.569, 532.834", \
            "20.1409, 28.3632, 44.5585, 76.9268, 141.828, 272.904, 534.168", \
            "23.8696, 32.1412, 48.4574, 80.7673, 145.067, 274.732, 536.885", \
            "31.3101, 39.6333, 56.037, 88.5196, 152.96, 281.609, 540.47", \
            "45.7942, 54.5579, 71.0516, 103.692, 168.485, 297.218, 554.589", \
            "67.469, 81.3912, 100.95, 133.761, 198.883, 328.4, 585.61", \
            "95.3348, 118.787, 150.906, 193.395, 259.06, 389.139, 648.095", \
            "124.047, 164.285, 218.634, 288.691, 377.692, 509.485, 769.51", \
            "135.379, 204.342, 297.585, 416.278, 563.338, 745.974, 1010.19", \
            "82.4949, 198.188, 357.306, 560.783, 810.16, 1112.12, 1482.22", \
            "-136.998, 49.4175, 313.052, 658.047, 1085.09, 1596.99, 2209.16", \
            "-747.55, -455.274, -33.3618, 533.564, 1256.36, 2132.16, 3170.21" \
          );
        }
        fall_transition (delay_template_12x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120, 10240");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "26.6565, 43.0287, 75.7975, 141.279, 272.123, 533.742, 1056.8", \
            "26.6577, 43.0451, 75.788, 141.283, 272.169, 533.69, 1056.75", \
            "26.6833, 43.0762, 75.7973, 141.26, 272.17, 533.798, 1056.64", \
            "28.2363, 43.7488, 75.8446, 141.253, 272.103, 533.791, 1056.88", \
            "35.6551, 49.2748, 78.8634, 141.852, 272.115, 533.653, 1056.87", \
            "56.8078, 68.1994, 93.0525, 149.865, 273.761, 533.709, 1056.59", \
            "98.1166, 113.171, 135.7, 181.857, 292.451, 538.028, 1056.73", \
            "169.254, 196.983, 227.646, 272.296, 360.302, 577.778, 1066.65", \
            "299.214, 353.05, 395.479, 457.706, 546.254, 717.671, 1148.76", \
            "613.389, 592.158, 680.224, 788.425, 918.009, 1094.18, 1432.38", \
            "836.9, 971.921, 1143.38, 1351.38, 1586.07, 1839, 2190.2", \
            "1356.12, 1583.05, 1887.88, 2258.96, 2674.01, 3141.76, 3681.75" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        racorr_cell_rise_t0 : 112.9555971;
        racorr_cell_rise_a : 39.118773;
        racorr_cell_rise_mu : 0.2048209016;
        racorr_cell_rise_sigma : 0.01204398897;
        racorr_rise_transition_t0 : -127.3479911;
        racorr_rise_transition_a : 39.96275357;
        racorr_rise_transition_mu : 0.2153391927;
        racorr_rise_transition_sigma : 0.01188100154;
        racorr_cell_fall_t0 : 175.3578557;
        racorr_cell_fall_a : 30.00142756;
        racorr_cell_fall_mu : 0.1879599585;
        racorr_cell_fall_sigma : 0.0247918941;
        racorr_fall_transition_t0 : 22.17930524;
        racorr_fall_transition_a : 17.60517743;
        racorr_fall_transition_mu : 0.2005518008;
        racorr_fall_transition_sigma : 0.02493252672;
        cell_rise (delay_template_12x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120, 10240");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "58.3139, 85.796, 140.618, 250.305, 469.904, 908.871, 1786.81", \
            "59.6856, 87.2056, 141.963, 251.297, 470.586, 909.873, 1787.81", \
            "62.8848, 90.5527, 145.447, 254.85, 473.381, 911.593, 1790.25", \
            "69.4718, 97.3677, 152.48, 262.129, 480.811, 917.837, 1793.94", \
            "82.8128, 111.002, 166.415, 276.379, 495.501, 932.785, 1806.8", \
            "109.615, 138.233, 194.155, 304.597, 524.221, 962.403, 1836.75", \
            "155.217, 191.897, 249.284, 360.489, 580.849, 1019.88, 1895.93", \
            "213.176, 271.506, 352.999, 470.874, 693.152, 1133.65, 2011.24", \
            "275.055, 369.509, 499.608, 674.295, 915.155, 1358.48, 2238.63", \
            "309.386, 464.734, 676.515, 955.192, 1315.35, 1801.17, 2689.14", \
            "232.422, 487.43, 835.174, 1286.5, 1861.3, 2597.55, 3578.44", \
            "-171.302, 252.316, 828.55, 1567.68, 2503.38, 3680.01, 5168.11" \
          );
        }
        rise_transition (delay_template_12x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120, 10240");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "80.5224, 131.954, 234.814, 440.505, 851.921, 1674.68, 3320.24", \
            "80.5228, 131.955, 234.813, 440.495, 851.916, 1674.69, 3320.26", \
            "80.5248, 131.951, 234.824, 440.489, 851.901, 1674.67, 3320.27", \
            "80.5254, 131.955, 234.824, 440.508, 851.883, 1674.64, 3320.24", \
            "80.6331, 131.952, 234.826, 440.492, 851.917, 1674.61, 3320.16", \
            "89.4394, 136.415, 235.513, 440.482, 851.905, 1674.67, 3320.14", \
            "123.519, 163.039, 252.152, 445.006, 851.915, 1674.67, 3320.25", \
            "199.206, 239.191, 314.456, 484.413, 865.035, 1674.38, 3320.21", \
            "351.069, 404.83, 485.529, 622.154, 954.692, 1705.92, 3320.17", \
            "625.34, 709.902, 819.541, 973.245, 1239.08, 1888.53, 3387.9", \
            "907.032, 1107.37, 1385.13, 1636.94, 1952.74, 2474.64, 3771.62", \
            "1445.46, 1706.73, 2081.95, 2679.13, 3311.4, 3888.66, 4966.43" \
          );
        }
        cell_fall (delay_template_12x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120, 10240");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "18.468, 26.5445, 42.6685, 75.1913, 140.629, 271.227, 532.415", \
            "20.3932, 28.5146, 44.6036, 76.6732, 141.675, 272.65, 533.838", \
            "24.1381, 32.3257, 48.5375, 80.76, 144.995, 274.571, 536.634", \
            "31.5541, 39.8169, 56.1323, 88.5239, 152.895, 281.506, 540.303", \
            "45.8963, 54.7166, 71.1266, 103.687, 168.405, 297.094, 554.449", \
            "66.7691, 81.1825, 101.009, 133.722, 198.778, 328.239, 585.428", \
            "92.8332, 117.455, 150.379, 193.293, 258.914, 388.945, 647.865", \
            "117.984, 160.561, 216.714, 287.865, 377.435, 509.244, 769.243", \
            "122.974, 196.101, 292.795, 413.863, 562.275, 745.583, 1009.88", \
            "59.6443, 182.11, 347.261, 555.144, 807.37, 1110.86, 1481.73", \
            "-175.802, 20.8031, 294.083, 646.619, 1078.84, 1593.92, 2207.77", \
            "-811.77, -504.066, -67.047, 511.878, 1243.78, 2125.59, 3166.89" \
          );
        }
        fall_transition (delay_template_12x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120, 10240");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "25.0995, 41.4436, 74.1321, 139.474, 270.129, 531.568, 1054.44", \
            "25.11, 41.4369, 74.1101, 139.495, 270.198, 531.509, 1054.39", \
            "25.1075, 41.4367, 74.1128, 139.442, 270.23, 531.648, 1054.27", \
            "26.2212, 41.8368, 74.1245, 139.471, 270.108, 531.678, 1054.55", \
            "33.2948, 46.9187, 76.6614, 139.856, 270.184, 531.476, 1054.57", \
            "54.2573, 65.4938, 90.3383, 147.411, 271.58, 531.614, 1054.22", \
            "95.1729, 110.07, 132.733, 178.92, 289.733, 535.72, 1054.46", \
            "161.799, 101.943, 223.989, 269.044, 357.007, 574.963, 1064.12", \
            "296.04, 343.614, 391.93, 453.643, 542.622, 714.216, 1145.68", \
            "610.486, 589.345, 677.787, 784.792, 913.642, 1090.3, 1428.59", \
            "837.524, 972.019, 1142.64, 1349.27, 1582.25, 1834.51, 2186.03", \
            "1365.98, 1590.57, 1892.88, 2261.24, 2673.33, 3138.03, 3676.89" \
          );
        }
      }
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
