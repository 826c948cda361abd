library (racorr_R_early_tt_0p70v_25c) {
  comment : "early view (3 sigma of the local threshold shift) written by racorr char from its own ngspice runs";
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
  voltage_map (VDD, 0.7);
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
  nom_voltage : 0.7;
  operating_conditions (PVT_0P7V_25C) {
    process : 1;
    temperature : 25;
    voltage : 0.7;
  }
  default_operating_conditions : PVT_0P7V_25C;
  lu_table_template (delay_template_8x7_0) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
    index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
  }
  lu_table_template (delay_template_9x7_1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
    index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
  }
  lu_table_template (delay_template_7x7_2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
  }
  cell (INVx1_ASAP7_75t_R) {
    area : 0.04374;
    cell_leakage_power : 36.6072;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 35.493;
      when : "(!A)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 37.7213;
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
      capacitance : 0.614929;
      rise_capacitance : 0.614851;
      fall_capacitance : 0.615007;
    }
  }
  cell (NAND2xp5_ASAP7_75t_R) {
    area : 0.05832;
    cell_leakage_power : 35.0155;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 21.8051;
      when : "(!A * !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 35.1747;
      when : "(A * !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 32.7873;
      when : "(!A * B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 50.2951;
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
        racorr_cell_rise_t0 : -314.9435795;
        racorr_cell_rise_a : 1109.883645;
        racorr_cell_rise_mu : -2.066440709;
        racorr_cell_rise_sigma : 0.01229862336;
        racorr_rise_transition_t0 : 246.6800079;
        racorr_rise_transition_a : 1818.85222;
        racorr_rise_transition_mu : 9.395200612;
        racorr_rise_transition_sigma : 0.007239412922;
        racorr_cell_fall_t0 : -551.3320828;
        racorr_cell_fall_a : 2543.364314;
        racorr_cell_fall_mu : -3.339566488;
        racorr_cell_fall_sigma : 0.01019783437;
        racorr_fall_transition_t0 : 27.79446585;
        racorr_fall_transition_a : 0.5371923304;
        racorr_fall_transition_mu : 0.5252893389;
        racorr_fall_transition_sigma : 0.0107572077;
        cell_rise (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.97658, 9.00526, 12.9592, 20.6846, 36.4437, 67.7763, 131.071", \
            "8.35394, 10.3995, 14.3991, 22.217, 37.6738, 68.9634, 132.138", \
            "11.0179, 13.2382, 17.262, 25.1906, 40.8494, 71.8741, 134.399", \
            "14.7175, 17.8358, 22.8525, 30.9867, 46.7545, 78.0071, 140.048", \
            "19.4402, 23.8695, 30.9717, 41.8018, 58.4196, 89.877, 152.311", \
            "25.0855, 31.3186, 41.4043, 56.8362, 79.5332, 113.266, 176.06", \
            "31.207, 39.8888, 54.0342, 75.9225, 108.315, 154.882, 222.881", \
            "36.6132, 48.5382, 68.1399, 98.735, 144.577, 211.103, 305.529" \
          );
        }
        rise_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.03822, 13.4089, 22.1872, 39.7292, 74.8277, 144.979, 285.294", \
            "9.60297, 13.7523, 22.2647, 39.7382, 74.8206, 145.004, 285.259", \
            "11.6423, 15.4243, 23.4243, 40.2213, 74.8133, 144.996, 285.311", \
            "16.4311, 20.1282, 27.3817, 42.9766, 76.14, 144.965, 285.32", \
            "23.416, 28.6029, 36.9774, 51.3963, 82.145, 147.995, 285.499", \
            "33.8815, 41.0792, 52.5225, 70.3046, 99.4787, 160.661, 291.983", \
            "49.9955, 59.7937, 75.6117, 100.115, 136.82, 195.829, 317.546", \
            "75.7396, 89.0492, 110.801, 144.306, 195.056, 269.869, 387.967" \
          );
        }
        cell_fall (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.70524, 8.74355, 12.7115, 20.6442, 36.4773, 68.1987, 131.815", \
            "7.69939, 9.79226, 13.8652, 21.8327, 37.5621, 69.0201, 132.753", \
            "9.14035, 11.5635, 15.8126, 23.9473, 39.9116, 71.3607, 136.535", \
            "11.0128, 13.9943, 19.0684, 27.7843, 44.0296, 75.9226, 138.841", \
            "12.9515, 17.0286, 23.5486, 34.066, 51.7319, 84.2155, 147.928", \
            "13.7898, 19.6706, 28.7721, 42.5769, 64.0721, 99.6242, 164.57", \
            "11.4383, 19.8447, 32.8493, 52.212, 80.6508, 124.128, 195.429", \
            "1.493, 13.3184, 31.7644, 59.2456, 99.1375, 156.835, 244.289" \
          );
        }
        fall_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.99767, 12.2119, 20.655, 37.5245, 71.3106, 138.884, 273.964", \
            "8.32403, 12.4151, 20.6893, 37.5521, 71.3045, 138.871, 273.994", \
            "9.5323, 13.4094, 21.4537, 37.9199, 71.3132, 138.866, 273.836", \
            "12.5471, 16.46, 23.9101, 39.6249, 72.293, 138.911, 274.007", \
            "17.7081, 22.3758, 30.3898, 45.2277, 76.1678, 141.192, 274.397", \
            "27.0453, 32.7899, 42.2128, 58.4347, 87.9853, 149.402, 278.691", \
            "43.5739, 50.8259, 62.7378, 81.646, 114.442, 173.747, 295.778", \
            "70.3828, 80.358, 96.5099, 120.903, 160.377, 226.633, 345.414" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.482258;
      rise_capacitance : 0.488466;
      fall_capacitance : 0.47605;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.514579;
      rise_capacitance : 0.514366;
      fall_capacitance : 0.514791;
    }
  }
  cell (NOR2xp33_ASAP7_75t_R) {
    area : 0.05832;
    cell_leakage_power : 20.3926;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 23.9538;
      when : "(!A * !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 24.113;
      when : "(A * !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 25.4659;
      when : "(!A * B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 8.03766;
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
        racorr_cell_rise_t0 : -553.8432726;
        racorr_cell_rise_a : 2329.428065;
        racorr_cell_rise_mu : -2.915332419;
        racorr_cell_rise_sigma : 0.01064051677;
        racorr_rise_transition_t0 : 36.47197265;
        racorr_rise_transition_a : 2.67784758;
        racorr_rise_transition_mu : 0.5055195424;
        racorr_rise_transition_sigma : 0.01078272717;
        racorr_cell_fall_t0 : -505.9736486;
        racorr_cell_fall_a : 2487.175563;
        racorr_cell_fall_mu : -3.444483888;
        racorr_cell_fall_sigma : 0.01893049725;
        racorr_fall_transition_t0 : 42.18602472;
        racorr_fall_transition_a : 0.3095279449;
        racorr_fall_transition_mu : 0.5985382245;
        racorr_fall_transition_sigma : 0.01538803211;
        cell_rise (delay_template_9x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.4788, 13.4244, 21.1965, 36.6624, 67.5528, 129.792, 254.093", \
            "10.5776, 14.5786, 22.4351, 37.9735, 68.8606, 130.572, 255.012", \
            "12.5116, 16.6056, 24.5708, 40.2448, 71.2728, 133.01, 256.519", \
            "14.9511, 19.9909, 28.5317, 44.4287, 75.7364, 137.773, 261.186", \
            "17.6899, 24.2231, 34.8367, 52.3149, 84.0822, 146.62, 270.665", \
            "19.6159, 28.6007, 42.584, 64.4704, 99.8528, 163.353, 288.386", \
            "18.1306, 30.8348, 50.1919, 79.274, 123.778, 194.914, 321.913", \
            "7.47073, 25.543, 52.9835, 93.389, 152.699, 242.386, 385.037", \
            "-25.2159, 0.531065, 39.6941, 97.0362, 179.657, 299.566, 479.725" \
          );
        }
        rise_transition (delay_template_9x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "13.967, 22.4818, 39.5316, 73.6173, 141.816, 278.184, 550.931", \
            "14.1526, 22.5154, 39.5284, 73.6303, 141.806, 278.192, 550.927", \
            "15.299, 23.3568, 39.8902, 73.6366, 141.806, 278.19, 550.94", \
            "18.6713, 26.1582, 41.9418, 74.7086, 141.886, 278.135, 550.954", \
            "25.6561, 33.6337, 48.2776, 79.279, 144.365, 278.539, 550.904", \
            "36.7733, 46.275, 63.0881, 92.6688, 154.087, 283.792, 551.811", \
            "54.7311, 66.6902, 86.937, 121.502, 181.428, 303.756, 562.561", \
            "83.8882, 99.6808, 125.436, 167.699, 238.142, 358.948, 603.262", \
            "128.704, 153.98, 188.46, 242.542, 328.907, 471.06, 713.856" \
          );
        }
        cell_fall (delay_template_9x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.53084, 11.7786, 18.1478, 30.7891, 56.1357, 107.064, 208.897", \
            "9.77342, 13.0448, 19.4623, 32.1452, 57.3613, 108.033, 209.818", \
            "12.3016, 15.6145, 22.0667, 34.819, 60.1216, 110.527, 211.833", \
            "15.979, 20.3314, 27.2982, 40.0951, 65.5201, 116.079, 216.853", \
            "20.492, 26.5057, 36.0312, 50.6334, 76.1451, 126.899, 227.979", \
            "25.534, 33.8017, 47.0018, 67.1574, 97.2324, 148.211, 249.631", \
            "30.2297, 41.5483, 59.6874, 87.6265, 129.254, 190.362, 292.365", \
            "32.366, 47.8343, 72.646, 110.974, 168.621, 253.301, 376.556", \
            "26.6631, 47.7668, 81.6598, 134.136, 213.211, 330.513, 501.424" \
          );
        }
        fall_transition (delay_template_9x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.6923, 18.3242, 31.5984, 58.157, 111.22, 217.418, 429.694", \
            "12.0832, 18.4754, 31.6065, 58.1483, 111.248, 217.39, 429.747", \
            "13.8503, 19.8069, 32.2937, 58.2359, 111.236, 217.389, 429.704", \
            "18.2993, 23.9518, 35.4937, 60.0803, 111.576, 217.43, 429.617", \
            "25.8709, 32.726, 44.2827, 66.987, 115.611, 218.256, 429.775", \
            "37.7442, 46.5954, 61.1162, 84.8938, 130.066, 226.853, 431.667", \
            "56.8672, 68.6452, 87.5708, 117.695, 166.075, 256.259, 449.215", \
            "86.4656, 104.591, 129.838, 169.2, 230.733, 328.256, 508.574", \
            "133.49, 158.806, 196.887, 252.083, 332.474, 456.682, 652.525" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        racorr_cell_rise_t0 : -518.5212419;
        racorr_cell_rise_a : 2321.687237;
        racorr_cell_rise_mu : -3.09015321;
        racorr_cell_rise_sigma : 0.01138120212;
        racorr_rise_transition_t0 : 40.90275912;
        racorr_rise_transition_a : 2.488838119;
        racorr_rise_transition_mu : 0.4971770867;
        racorr_rise_transition_sigma : 0.009064445185;
        racorr_cell_fall_t0 : -598.2987418;
        racorr_cell_fall_a : 3341.189074;
        racorr_cell_fall_mu : -4.132879369;
        racorr_cell_fall_sigma : 0.01912923943;
        racorr_fall_transition_t0 : 41.42961246;
        racorr_fall_transition_a : 0.2246980551;
        racorr_fall_transition_mu : 0.5977337841;
        racorr_fall_transition_sigma : 0.01706022789;
        cell_rise (delay_template_9x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.29019, 13.2809, 21.0817, 36.5461, 67.5153, 129.672, 253.955", \
            "10.4223, 14.4514, 22.3208, 37.8465, 68.7043, 130.619, 254.881", \
            "12.8521, 16.878, 24.7962, 40.414, 71.3734, 133.036, 256.842", \
            "16.1138, 21.4663, 29.8171, 45.499, 76.6114, 138.449, 261.711", \
            "19.7477, 27.2013, 38.5674, 55.6887, 86.9074, 148.997, 272.603", \
            "22.6973, 33.1941, 49.1544, 72.7083, 107.437, 169.727, 293.759", \
            "22.4385, 37.1914, 59.7049, 92.9226, 140.964, 210.916, 335.382", \
            "13.3221, 34.0101, 65.6923, 112.572, 180.384, 277.427, 417.889", \
            "-16.8515, 12.1194, 56.5209, 122.387, 218.077, 355.276, 550.391" \
          );
        }
        rise_transition (delay_template_9x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "13.9659, 22.4896, 39.5351, 73.6198, 141.815, 278.183, 550.931", \
            "14.1811, 22.4915, 39.5274, 73.6304, 141.808, 278.19, 550.923", \
            "15.9858, 23.7212, 39.9451, 73.6336, 141.809, 278.187, 550.936", \
            "20.7298, 27.8867, 42.962, 74.9898, 141.831, 278.15, 550.951", \
            "28.6965, 37.5829, 51.723, 81.5242, 145.091, 278.315, 550.856", \
            "40.0503, 51.2968, 69.6816, 99.2981, 158.584, 285.275, 551.415", \
            "58.5274, 72.9816, 96.471, 133.866, 194.207, 312.885, 565.787", \
            "89.0166, 108.064, 138.5, 186.678, 262.357, 384.288, 621.622", \
            "136.284, 166.19, 206.668, 269.532, 367.368, 519.522, 764.036" \
          );
        }
        cell_fall (delay_template_9x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.03552, 11.3373, 17.7469, 30.4193, 55.7944, 106.678, 208.511", \
            "9.1966, 12.5392, 19.0214, 31.749, 57.011, 107.717, 209.467", \
            "11.5607, 15.0137, 21.5456, 34.369, 59.7295, 110.183, 211.53", \
            "14.6462, 19.3883, 26.6697, 39.5623, 65.0655, 115.684, 216.51", \
            "18.3052, 24.8649, 34.9337, 49.9861, 75.5956, 126.436, 227.581", \
            "22.0951, 31.142, 45.1132, 65.9454, 96.5337, 147.659, 249.162", \
            "24.7354, 37.2234, 56.5342, 85.5, 127.94, 189.621, 291.802", \
            "23.1546, 40.4217, 67.0982, 107.162, 166.203, 251.874, 375.782", \
            "10.4227, 34.2636, 71.1763, 126.59, 208.281, 327.574, 499.803" \
          );
        }
        fall_transition (delay_template_9x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.2381, 16.8675, 30.1334, 56.6579, 109.734, 215.889, 428.139", \
            "10.5469, 16.9197, 30.1399, 56.6715, 109.711, 215.87, 428.175", \
            "12.4429, 18.2799, 30.7334, 56.6728, 109.747, 215.817, 428.147", \
            "17.1158, 22.5616, 33.9466, 58.4465, 110.017, 215.896, 428.058", \
            "24.276, 31.3093, 42.8939, 65.4382, 114.007, 216.693, 428.193", \
            "35.7214, 44.8552, 59.6263, 83.5437, 128.474, 225.205, 430.053", \
            "54.4023, 66.5663, 85.8524, 116.206, 164.755, 254.617, 447.475", \
            "83.4095, 101.855, 127.559, 167.419, 229.379, 327.039, 506.938", \
            "129.955, 156.173, 195.458, 249.724, 331.337, 455.691, 651.506" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.326943;
      rise_capacitance : 0.326384;
      fall_capacitance : 0.327501;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.356496;
      rise_capacitance : 0.356509;
      fall_capacitance : 0.356484;
    }
  }
  cell (HB1xp67_ASAP7_75t_R) {
    area : 0.05832;
    cell_leakage_power : 37.0846;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 37.8805;
      when : "(!A)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 36.2888;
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
        racorr_cell_rise_t0 : -0.5926043825;
        racorr_cell_rise_a : 18.66676009;
        racorr_cell_rise_mu : 0.2442109599;
        racorr_cell_rise_sigma : 0.01114746893;
        racorr_rise_transition_t0 : 7.933388373;
        racorr_rise_transition_a : 4.158903279;
        racorr_rise_transition_mu : 0.4344535933;
        racorr_rise_transition_sigma : 0.01220357356;
        racorr_cell_fall_t0 : 5.825789515;
        racorr_cell_fall_a : 13.01946992;
        racorr_cell_fall_mu : 0.3286322574;
        racorr_cell_fall_sigma : 0.01110236205;
        racorr_fall_transition_t0 : 7.533388573;
        racorr_fall_transition_a : 3.151999183;
        racorr_fall_transition_mu : 0.4385387688;
        racorr_fall_transition_sigma : 0.01200378682;
        cell_rise (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "14.4969, 16.8878, 21.1842, 29.2867, 45.2748, 77.3796, 141.116", \
            "15.7494, 18.1618, 22.5116, 30.7092, 46.676, 78.5114, 142.115", \
            "18.2126, 20.6457, 25.0627, 33.3787, 49.432, 80.8118, 143.113", \
            "21.8271, 24.3784, 28.9517, 37.4713, 53.8853, 85.7275, 148.117", \
            "25.9874, 28.6487, 33.3433, 42.1189, 59.0655, 91.9227, 155.546", \
            "29.9646, 32.8601, 37.733, 46.6163, 63.7965, 97.5057, 163.124", \
            "31.4859, 34.8619, 40.1786, 49.3115, 66.6568, 100.821, 167.856" \
          );
        }
        rise_transition (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.09311, 13.2315, 21.6756, 38.7989, 73.5074, 143.287, 283.154", \
            "9.12309, 13.2582, 21.6874, 38.8121, 73.5238, 143.218, 283.148", \
            "9.17884, 13.3098, 21.6974, 38.8283, 73.498, 143.24, 283.089", \
            "9.90273, 13.8519, 22.0643, 38.9688, 73.6158, 143.328, 282.996", \
            "11.4613, 15.1524, 23.1318, 39.7718, 74.0682, 143.622, 283.132", \
            "13.8073, 17.5041, 25.0152, 41.0293, 74.8976, 144.119, 283.764", \
            "17.556, 21.293, 28.4719, 43.7161, 76.3912, 145.132, 284.197" \
          );
        }
        cell_fall (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "15.3603, 17.5754, 21.3889, 28.3205, 41.8006, 68.8562, 122.673", \
            "16.6558, 18.8865, 22.748, 29.7635, 43.2373, 70.1175, 123.854", \
            "19.3216, 21.575, 25.4985, 32.6536, 46.3102, 72.9072, 125.717", \
            "23.7658, 26.1437, 30.1934, 37.4822, 51.307, 78.0462, 130.587", \
            "29.2162, 31.7918, 36.1075, 43.7483, 58.0863, 85.7183, 139.423", \
            "35.0864, 37.9646, 42.617, 50.5349, 65.1688, 93.5627, 148.829", \
            "39.5426, 42.8996, 48.1245, 56.5405, 71.4893, 100.29, 156.833" \
          );
        }
        fall_transition (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.20198, 11.5211, 18.1138, 31.4418, 58.4345, 112.971, 222.539", \
            "8.21054, 11.5268, 18.1337, 31.4367, 58.3457, 112.877, 222.513", \
            "8.27168, 11.5899, 18.1293, 31.4129, 58.3402, 112.908, 222.593", \
            "9.01904, 12.1579, 18.5253, 31.5932, 58.5255, 112.968, 222.585", \
            "10.7846, 13.8998, 20.0954, 32.7949, 59.2511, 113.401, 222.568", \
            "12.9854, 16.2956, 22.4655, 34.8173, 60.7693, 114.438, 223.636", \
            "16.5238, 19.7609, 26.0031, 38.0968, 63.2291, 116.068, 224.379" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.313458;
      rise_capacitance : 0.313664;
      fall_capacitance : 0.313251;
    }
  }
}
