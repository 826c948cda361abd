library (racorr_R_typical_ss_0p63v_100c) {
  comment : "typical view written by racorr char from its own ngspice runs";
  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  current_unit : "1mA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ps";
  voltage_unit : "1V";
  voltage_map (VDD, 0.63);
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
  nom_temperature : 100;
  nom_voltage : 0.63;
  operating_conditions (PVT_0P63V_100C) {
    process : 1;
    temperature : 100;
    voltage : 0.63;
  }
  default_operating_conditions : PVT_0P63V_100C;
  lu_table_template (delay_template_9x7_0) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
    index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
  }
  lu_table_template (delay_template_9x7_1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
    index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
  }
  cell (INVx1_ASAP7_75t_R) {
    area : 0.04374;
    cell_leakage_power : 536.74;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 268.084;
      when : "(!A)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 805.397;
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
        cell_rise (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "9.973, 14.8879, 24.5431, 43.7121, 81.9665, 158.763, 312.219", \
            "11.4256, 16.3748, 26.0816, 45.3126, 83.5879, 160.09, 313.642", \
            "14.4835, 19.4277, 29.174, 48.4649, 86.8351, 163.353, 316.329", \
            "19.9298, 25.6881, 35.4354, 54.7698, 93.221, 169.89, 322.874", \
            "27.1293, 35.7005, 47.9821, 67.4508, 105.953, 182.738, 335.994", \
            "36.1611, 48.823, 67.0542, 92.4477, 131.471, 208.332, 361.762", \
            "46.9342, 65.1347, 91.9547, 129.651, 181.342, 259.534, 413.078", \
            "59.0436, 84.4348, 122.758, 178.067, 254.795, 359.109, 515.641", \
            "70.9737, 105.769, 159.034, 237.823, 350.208, 505.03, 714.617" \
          );
        }
        rise_transition (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "14.4708, 24.9737, 45.9918, 88.035, 172.109, 340.288, 676.544", \
            "14.5101, 24.9777, 45.9978, 88.0334, 172.109, 340.271, 676.628", \
            "16.0124, 25.6692, 46.059, 88.0317, 172.119, 340.29, 676.601", \
            "20.8716, 29.3699, 48.1931, 88.4553, 172.107, 340.295, 676.536", \
            "31.2067, 39.662, 56.2744, 93.3868, 173.357, 340.287, 676.637", \
            "46.4774, 59.0082, 77.2158, 110.181, 183.9, 343.204, 676.647", \
            "69.1972, 87.6835, 114.391, 152.141, 218.022, 364.852, 682.838", \
            "103.746, 130.502, 169.786, 225.023, 301.845, 433.809, 726.961", \
            "158.375, 196.152, 252.69, 333.716, 446.159, 601.135, 865.313" \
          );
        }
        cell_fall (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "8.41476, 12.266, 19.839, 34.8757, 64.9861, 125.264, 245.862", \
            "9.97947, 13.8677, 21.4857, 36.579, 66.6182, 126.628, 247.368", \
            "13.2126, 17.118, 24.7765, 39.9235, 70.0574, 130.106, 250.117", \
            "18.6478, 23.6307, 31.4117, 46.6017, 76.8032, 137.008, 257.06", \
            "26.3699, 33.723, 44.2874, 60.0071, 90.2495, 150.554, 270.901", \
            "37.2572, 48.1015, 63.7114, 85.5348, 117.207, 177.555, 298.048", \
            "52.5284, 68.3357, 91.334, 123.595, 167.989, 231.599, 352.159", \
            "74.0997, 96.7434, 130.177, 177.68, 243.31, 332.889, 460.368", \
            "105.094, 137.006, 184.765, 253.703, 350.273, 482.731, 662.673" \
          );
        }
        fall_transition (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "10.4058, 17.9648, 33.0906, 63.3422, 123.883, 244.914, 487", \
            "10.5168, 17.9637, 33.0859, 63.3471, 123.856, 244.934, 486.992", \
            "11.9401, 18.7383, 33.2413, 63.3593, 123.877, 244.919, 487.034", \
            "16.4134, 22.2518, 35.4707, 64.0253, 123.884, 244.934, 487", \
            "24.7928, 31.5626, 43.1549, 69.0638, 125.642, 244.909, 487.046", \
            "38.25, 47.5997, 61.7644, 85.0916, 136.337, 248.975, 486.909", \
            "59.932, 73.4271, 93.1518, 122.184, 168.964, 271.005, 495.54", \
            "94.8499, 114.917, 143.586, 184.206, 243.121, 336.927, 540.47", \
            "151.914, 181.844, 224.451, 283.712, 366.391, 484.861, 672.702" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.573651;
      rise_capacitance : 0.573629;
      fall_capacitance : 0.573673;
    }
  }
  cell (NOR2xp33_ASAP7_75t_R) {
    area : 0.05832;
    cell_leakage_power : 361.372;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 179.272;
      when : "(!A * !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 522.774;
      when : "(A * !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 537.457;
      when : "(!A * B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 205.987;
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
        cell_rise (delay_template_9x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "15.8299, 23.0001, 37.3032, 65.9079, 123.045, 237.255, 465.296", \
            "17.2253, 24.4097, 38.7622, 67.2997, 124.449, 238.661, 466.698", \
            "19.5922, 26.8508, 41.2567, 69.4497, 127.112, 241.04, 469.061", \
            "23.8975, 31.3071, 45.7231, 74.3581, 131.892, 245.499, 474.69", \
            "29.7453, 39.0502, 54.506, 83.2895, 140.312, 254.987, 483.809", \
            "36.5768, 49.1345, 68.9895, 100.867, 158.29, 272.166, 500.196", \
            "42.9738, 60.5179, 87.5255, 128.738, 193.501, 308.157, 536.237", \
            "46.3413, 70.5901, 108.202, 164.376, 248.296, 378.715, 607.89", \
            "39.4989, 72.9245, 125.223, 203.335, 318.056, 487.584, 749.148" \
          );
        }
        rise_transition (delay_template_9x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "24.5848, 39.9808, 70.67, 132.046, 254.841, 500.442, 990.992", \
            "24.6299, 39.9837, 70.6399, 131.973, 254.934, 500.545, 990.98", \
            "25.1263, 40.1156, 70.5828, 132.034, 254.555, 500.671, 990.928", \
            "27.8076, 42.178, 71.6444, 132.16, 254.788, 500.143, 991.008", \
            "35.931, 48.7241, 76.5646, 135.046, 255.73, 500.467, 990.835", \
            "50.6967, 65.3256, 91.6492, 145.922, 261.621, 502.819, 990.575", \
            "75.7735, 93.7386, 123.87, 177.371, 284.857, 515.048, 993.958", \
            "114.382, 139.231, 177.643, 241.676, 348.531, 562.756, 1020.22", \
            "176.441, 209.471, 261.087, 345.207, 475.03, 688.141, 1115.05" \
          );
        }
        cell_fall (delay_template_9x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "13.9771, 19.664, 31.0622, 53.744, 99.0597, 189.63, 370.35", \
            "15.5765, 21.2923, 32.5716, 54.9063, 100.51, 191.082, 371.805", \
            "18.813, 24.5994, 35.9186, 57.3291, 103.242, 194.03, 374.763", \
            "25.4118, 31.2397, 42.668, 65.1957, 109.753, 197.154, 380.785", \
            "36.4923, 44.0898, 56.1276, 78.7793, 123.699, 212.659, 393.163", \
            "52.7785, 63.8402, 80.8173, 105.867, 150.905, 240.669, 421.173", \
            "77.192, 93.0334, 117.521, 153.615, 205.359, 295.312, 476.009", \
            "114.582, 136.997, 172.02, 224.24, 298.895, 404.327, 584.8", \
            "174.432, 205.626, 254.834, 329.25, 437.265, 589.794, 802.506" \
          );
        }
        fall_transition (delay_template_9x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "19.7575, 31.0915, 53.9564, 99.1894, 190.08, 371.774, 733.991", \
            "19.8088, 31.1653, 53.9694, 99.3806, 190.253, 371.933, 733.996", \
            "20.4711, 31.4468, 53.9594, 99.7709, 189.855, 372.168, 733.996", \
            "23.5912, 33.6843, 55.0346, 99.5806, 190.171, 372.65, 733.927", \
            "32.3837, 41.4662, 60.8707, 102.864, 191.102, 371.533, 733.209", \
            "48.5016, 59.4278, 77.5824, 114.654, 198.391, 374.239, 734.011", \
            "73.5722, 88.9279, 112.678, 149.293, 224.298, 388.918, 735.679", \
            "113.571, 135.242, 169.058, 218.983, 294.278, 440.295, 763.861", \
            "178.945, 209.663, 258.514, 327.61, 430.853, 579.902, 871.889" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_9x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "15.8585, 23.0937, 37.4294, 66.0307, 123.147, 237.349, 465.377", \
            "17.0227, 24.3177, 38.6464, 67.2363, 124.333, 238.545, 466.567", \
            "19.4997, 26.8416, 41.2451, 69.5315, 126.722, 240.978, 468.996", \
            "24.7198, 32.1027, 46.567, 75.1566, 131.909, 246.146, 474.013", \
            "31.7875, 41.8816, 57.3435, 85.9916, 142.965, 256.26, 484.293", \
            "40.0661, 54.3795, 75.9571, 107.807, 164.952, 278.583, 506.463", \
            "48.4917, 68.5129, 99.0833, 143.951, 208.827, 322.837, 550.682", \
            "54.5187, 82.0307, 124.738, 188.293, 279.903, 410.784, 638.75", \
            "52.3321, 89.6609, 148.206, 236.85, 366.688, 551.901, 814.835" \
          );
        }
        rise_transition (delay_template_9x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "24.5901, 39.9792, 70.6596, 132.041, 254.837, 500.433, 990.992", \
            "24.6311, 39.9839, 70.6314, 131.985, 254.938, 500.544, 990.975", \
            "25.3197, 40.0655, 70.5817, 132.03, 254.826, 500.672, 990.926", \
            "29.42, 43.0237, 71.7732, 132.076, 254.787, 500.893, 991.006", \
            "40.2877, 52.0827, 78.4853, 135.735, 255.527, 500.397, 990.816", \
            "56.5181, 72.3824, 97.7713, 149.785, 263.485, 502.665, 990.686", \
            "81.7822, 102.982, 136.363, 188.632, 292.859, 518.946, 992.756", \
            "120.941, 150.451, 195.403, 263.932, 370.939, 577.892, 1024.97", \
            "184.801, 223.83, 285.226, 379.354, 518.728, 732.494, 1145.92" \
          );
        }
        cell_fall (delay_template_9x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "13.4013, 19.1652, 30.5958, 53.2863, 98.6016, 189.169, 369.863", \
            "14.8682, 20.7039, 32.0811, 54.6929, 100.094, 190.673, 371.395", \
            "17.9189, 23.8491, 35.3318, 56.8805, 102.844, 193.628, 374.371", \
            "24.3256, 30.2954, 41.9093, 64.5896, 109.253, 196.438, 380.401", \
            "34.4004, 42.6866, 55.1483, 77.9771, 123.075, 212.177, 392.751", \
            "49.2359, 61.2456, 79.1018, 104.86, 150.112, 240.033, 420.655", \
            "71.4368, 88.6562, 114.596, 151.807, 204.328, 294.507, 475.361", \
            "105.501, 129.815, 166.956, 220.977, 296.946, 403.265, 583.953", \
            "159.365, 193.301, 245.738, 323.055, 433.436, 587.715, 801.409" \
          );
        }
        fall_transition (delay_template_9x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "17.3614, 28.7721, 51.3528, 96.8003, 187.602, 369.212, 731.215", \
            "17.3724, 28.7545, 51.462, 96.6422, 187.732, 369.346, 731.233", \
            "17.8417, 28.7874, 51.5078, 97.1386, 187.416, 369.541, 731.215", \
            "21.2321, 31.0203, 52.4746, 96.8779, 187.377, 370.236, 731.198", \
            "30.4483, 38.8924, 57.9792, 100.158, 188.139, 368.633, 730.507", \
            "45.8515, 57.1405, 75.0161, 112.203, 195.44, 371.179, 731.24", \
            "69.9271, 85.9898, 110.274, 147.374, 221.579, 385.796, 732.626", \
            "109.205, 132.145, 165.356, 216.565, 291.656, 437.154, 760.564", \
            "173.348, 205.753, 254.34, 324.239, 428.424, 577.456, 868.92" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.310028;
      rise_capacitance : 0.309065;
      fall_capacitance : 0.31099;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.336487;
      rise_capacitance : 0.336373;
      fall_capacitance : 0.336602;
    }
  }
}
