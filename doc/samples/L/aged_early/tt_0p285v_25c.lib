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
            "203.557, 239.691, 290.364, 356.938, 445.938, 612.682, 945.118", \
            "287.581, 349.784, 437.309, 551.472, 694.171, 876.106, 1209.19", \
            "374.835, 479.799, 629.589, 826.341, 1071.22, 1367.63, 1736.39", \
            "427.185, 597.934, 846.749, 1180.26, 1601.28, 2109.22, 2713.94" \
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
            "324.88, 362.435, 403.034, 463.625, 556.515, 798.578, 1380.46", \
            "583.309, 606.358, 691.333, 801.759, 930.577, 1112.61, 1587.99", \
            "857.228, 982.844, 1150.85, 1363.65, 1608.44, 1865.31, 2225.28" \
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
            "152.757, 188.001, 238.444, 310.03, 411.175, 582.622, 916.286", \
            "180.29, 242.259, 327.652, 442.424, 594.751, 803.645, 1149.47", \
            "148.349, 259.245, 410.99, 606.165, 849.576, 1164.33, 1587.55", \
            "-39.7153, 147.446, 409.138, 745.111, 1157.11, 1662.91, 2300.8" \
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
            "493.284, 558.586, 622.007, 696.914, 798.447, 984.212, 1450.31", \
            "812.576, 916.741, 1076.07, 1275.99, 1439.68, 1625.57, 1983.12" \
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
            "194.099, 233.214, 286.465, 354.883, 444.589, 611.457, 943.993", \
            "269.283, 336.795, 429.086, 546.78, 691.778, 874.641, 1207.86", \
            "341.858, 455.583, 613.63, 816.749, 1065.96, 1364.98, 1734.83", \
            "371.911, 556.076, 818.131, 1162.16, 1590.79, 2103.54, 2711.07" \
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
            "55.1544, 70.2644, 105.215, 182.136, 345.029, 674.624, 1333.9", \
            "97.8314, 111.571, 137.272, 202.432, 352.133, 674.636, 1333.74", \
            "167.966, 197.164, 227.084, 274.731, 399.131, 692.973, 1333.87", \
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
            "141.184, 181.403, 237.21, 311.943, 411.296, 578.891, 909.686", \
            "160.993, 229.196, 322.961, 445.815, 603.239, 807.259, 1142.6", \
            "120.657, 236.633, 396.613, 603.411, 861.775, 1185.21, 1598.94", \
            "-84.2822, 107.86, 376.969, 726.176, 1160.83, 1692.65, 2348.72" \
          );
        }
        fall_transition (delay_template_11x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "34.3478, 53.5139, 91.8803, 168.568, 321.9, 628.633, 1242.12", \
            "34.347, 53.5134, 91.8632, 168.577, 321.951, 628.554, 1242.05", \
            "34.3506, 53.5279, 91.8859, 168.566, 321.976, 628.692, 1241.97", \
            "34.2407, 53.4442, 91.8793, 168.561, 321.97, 628.754, 1241.95", \
            "37.852, 55.4615, 92.4314, 168.568, 321.892, 628.745, 1242.32", \
            "51.5538, 67.4899, 100.782, 171.846, 321.931, 628.578, 1242.3", \
            "84.9604, 102.735, 132.781, 193.918, 332.287, 629.519, 1241.97", \
            "156.632, 178.768, 210.921, 263.35, 381.705, 652.798, 1244.57", \
            "302.394, 331.053, 370.962, 431.261, 534.163, 758.505, 1296.92", \
            "548.569, 607.533, 677.476, 763.386, 877.088, 1065.56, 1512.98", \
            "830.765, 953.313, 1116.99, 1343.8, 1549.26, 1766.69, 2150.03" \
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
        racorr_cell_rise_t0 : 107.0312244;
        racorr_cell_rise_a : 40.47046311;
        racorr_cell_rise_mu : 0.2039059968;
        racorr_cell_rise_sigma : 0.01176526395;
        racorr_rise_transition_t0 : -155.3394927;
        racorr_rise_transition_a : 42.55661174;
        racorr_rise_transition_mu : 0.214269533;
        racorr_rise_transition_sigma : 0.01190160307;
        racorr_cell_fall_t0 : 175.368737;
        racorr_cell_fall_a : 29.76800062;
        racorr_cell_fall_mu : 0.1891192075;
        racorr_cell_fall_sigma : 0.02456711385;
        racorr_fall_transition_t0 : 20.55782658;
        racorr_fall_transition_a : 18.19758687;
        racorr_fall_transition_mu : 0.2011605421;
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
            "220.78, 275.376, 355.128, 476.315, 702.102, 1143.7, 2022.72", \
            "289.225, 376.3, 499.152, 672.874, 923.391, 1372.38, 2257.34", \
            "335.079, 481.445, 680.362, 947.887, 1304.75, 1807.01, 2712.37", \
            "282.048, 525.986, 856.785, 1284.45, 1833.7, 2570.14, 3595.26", \
            "-87.8172, 329.974, 892.51, 1601.8, 2489.71, 3626.16, 5116.15" \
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
            "559.509, 640.828, 735.991, 873.281, 1151.63, 1833.73, 3363.4", \
            "857.197, 1065.32, 1344.58, 1515.16, 1775.59, 2308.36, 3650.79", \
            "1367.2, 1603.75, 1947.84, 2528.68, 3082.83, 3573.12, 4625.25" \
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
            "81.2098, 197.511, 357.306, 560.783, 810.16, 1112.12, 1482.22", \
            "-141.723, 46.928, 313.052, 658.047, 1085.09, 1596.99, 2209.16", \
            "-761.777, -467.01, -42.4433, 528.681, 1256.36, 2132.16, 3170.21" \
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
            "1355.98, 1582.97, 1887.88, 2258.96, 2674.01, 3141.76, 3681.75" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        racorr_cell_rise_t0 : 117.7000326;
        racorr_cell_rise_a : 38.19190428;
        racorr_cell_rise_mu : 0.2059519508;
        racorr_cell_rise_sigma : 0.01204398897;
        racorr_rise_transition_t0 : -122.7385235;
        racorr_rise_transition_a : 39.16015995;
        racorr_rise_transition_mu : 0.2161853049;
        racorr_rise_transition_sigma : 0.01188100154;
        racorr_cell_fall_t0 : 175.3578557;
        racorr_cell_fall_a : 30.00142756;
        racorr_cell_fall_mu : 0.1879599585;
        racorr_cell_fall_sigma : 0.0247918941;
        racorr_fall_transition_t0 : 22.17933021;
        racorr_fall_transition_a : 17.60517135;
        racorr_fall_transition_mu : 0.2005518199;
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
            "213.069, 271.448, 352.999, 470.874, 693.152, 1133.65, 2011.24", \
            "274.673, 369.305, 499.608, 674.295, 915.155, 1358.48, 2238.63", \
            "307.241, 463.353, 676.005, 954.911, 1315.35, 1801.17, 2689.14", \
            "225.869, 483.091, 833.335, 1285.49, 1861.3, 2597.55, 3578.44", \
            "-183.857, 241.701, 820.016, 1562.14, 2501.43, 3678.93, 5168.11" \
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
            "1445.46, 1704.89, 2077.78, 2676.76, 3311.4, 3888.66, 4966.43" \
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
            "58.2389, 181.365, 347.261, 555.144, 807.37, 1110.86, 1481.73", \
            "-180.963, 18.0705, 294.083, 646.619, 1078.84, 1593.92, 2207.77", \
            "-827.556, -516.644, -76.1337, 506.981, 1243.78, 2125.59, 3166.89" \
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
            "1365.97, 1590.57, 1892.88, 2261.24, 2673.33, 3138.03, 3676.89" \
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
