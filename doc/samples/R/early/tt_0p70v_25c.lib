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
        racorr_cell_rise_t0 : -312.8048308;
        racorr_cell_rise_a : 1098.370048;
        racorr_cell_rise_mu : -2.052415447;
        racorr_cell_rise_sigma : 0.01229862336;
        racorr_rise_transition_t0 : 45.05105692;
        racorr_rise_transition_a : 2.527495008;
        racorr_rise_transition_mu : 1.034771235;
        racorr_rise_transition_sigma : 0.007239412922;
        racorr_cell_fall_t0 : -547.9482353;
        racorr_cell_fall_a : 2516.451676;
        racorr_cell_fall_mu : -3.318418707;
        racorr_cell_fall_sigma : 0.01019783437;
        racorr_fall_transition_t0 : 27.79446585;
        racorr_fall_transition_a : 0.5371923304;
        racorr_fall_transition_mu : 0.5252893389;
        racorr_fall_transition_sigma : 0.0107572077;
        cell_rise (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.9766, 9.00528, 12.9593, 20.7571, 36.6774, 67.9877, 131.071", \
            "8.354, 10.3995, 14.3991, 22.2592, 37.8074, 69.0767, 132.138", \
            "11.018, 13.2383, 17.2621, 25.1906, 40.8494, 71.8741, 134.399", \
            "14.7186, 17.8366, 22.8528, 30.987, 46.7546, 78.0072, 140.048", \
            "19.447, 23.8736, 30.9734, 41.8025, 58.4198, 89.8771, 152.311", \
            "25.0932, 31.3235, 41.4094, 56.8404, 79.535, 113.267, 176.06", \
            "31.2502, 39.9403, 54.0766, 75.939, 108.325, 154.885, 222.882", \
            "36.6529, 48.6284, 68.2282, 98.7882, 144.635, 211.123, 305.534" \
          );
        }
        rise_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.03845, 13.4089, 22.1872, 39.7291, 74.8277, 144.978, 285.294", \
            "9.6029, 13.7524, 22.2644, 39.7381, 74.8206, 145.004, 285.259", \
            "11.6423, 15.4228, 23.4243, 40.2212, 74.8133, 144.996, 285.311", \
            "16.3849, 20.123, 27.3813, 42.999, 76.1403, 144.965, 285.32", \
            "23.416, 28.5983, 36.9774, 51.4339, 82.1457, 147.995, 285.499", \
            "33.8883, 41.0955, 52.5425, 70.3359, 99.4605, 160.733, 291.985", \
            "50.0659, 59.8174, 75.6117, 100.12, 136.82, 195.825, 317.55", \
            "76.0281, 89.2853, 110.801, 144.321, 195.056, 270.088, 388.508" \
          );
        }
        cell_fall (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.70574, 8.74404, 12.7124, 20.6364, 36.4773, 68.2036, 131.824", \
            "7.70002, 9.79258, 13.8644, 21.8322, 37.5627, 69.0413, 132.918", \
            "9.1405, 11.5667, 15.814, 23.9484, 39.9176, 71.435, 136.535", \
            "11.0165, 14.0071, 19.0792, 27.7931, 44.0295, 75.9342, 138.972", \
            "12.9545, 17.0309, 23.5494, 34.0809, 51.7361, 84.2152, 147.943", \
            "13.7892, 19.6718, 28.7752, 42.6093, 64.1073, 99.6663, 164.564", \
            "11.4568, 19.865, 32.8684, 52.2202, 80.657, 124.187, 195.443", \
            "1.50341, 13.3462, 31.7926, 59.2672, 99.1658, 156.866, 244.295" \
          );
        }
        fall_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.99767, 12.211, 20.655, 37.5232, 71.3106, 138.883, 273.964", \
            "8.33292, 12.4207, 20.6926, 37.5546, 71.3042, 138.873, 273.995", \
            "9.5323, 13.4087, 21.4537, 37.9199, 71.3132, 138.869, 273.836", \
            "12.5485, 16.4994, 23.911, 39.638, 72.3017, 138.927, 274.013", \
            "17.7081, 22.3649, 30.3898, 45.2333, 76.186, 141.205, 274.397", \
            "27.0153, 32.7813, 42.1666, 58.4076, 88.0494, 149.414, 278.703", \
            "43.5739, 50.9148, 62.7627, 81.6583, 114.442, 173.708, 295.778", \
            "70.3828, 80.3915, 96.7494, 121.224, 160.377, 226.559, 345.414" \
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
        racorr_cell_rise_t0 : -557.3002098;
        racorr_cell_rise_a : 2355.124429;
        racorr_cell_rise_mu : -2.935707339;
        racorr_cell_rise_sigma : 0.01064051677;
        racorr_rise_transition_t0 : 36.41791817;
        racorr_rise_transition_a : 2.700669359;
        racorr_rise_transition_mu : 0.5046290715;
        racorr_rise_transition_sigma : 0.01078272717;
        racorr_cell_fall_t0 : -503.8724876;
        racorr_cell_fall_a : 2470.075053;
        racorr_cell_fall_mu : -3.430450344;
        racorr_cell_fall_sigma : 0.01893049725;
        racorr_fall_transition_t0 : 42.176986;
        racorr_fall_transition_a : 0.3117833312;
        racorr_fall_transition_mu : 0.5981008315;
        racorr_fall_transition_sigma : 0.01538803211;
        cell_rise (delay_template_9x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.47935, 13.4247, 21.1974, 36.6615, 67.5556, 129.798, 254.11", \
            "10.5775, 14.5781, 22.4344, 37.9712, 68.8598, 130.566, 255", \
            "12.5119, 16.6074, 24.5731, 40.2438, 71.2764, 133.002, 256.519", \
            "14.9581, 20.0041, 28.5339, 44.4266, 75.7328, 137.771, 261.177", \
            "17.6974, 24.2292, 34.8379, 52.3236, 84.0924, 146.618, 270.692", \
            "19.6032, 28.5987, 42.5961, 64.5238, 99.8731, 163.35, 288.382", \
            "18.1546, 30.8673, 50.2419, 79.2996, 123.789, 194.961, 321.956", \
            "7.51495, 25.6164, 53.0208, 93.3917, 152.734, 242.592, 385.134", \
            "-25.2107, 0.554658, 39.712, 97.1055, 179.818, 299.635, 479.77" \
          );
        }
        rise_transition (delay_template_9x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "13.9673, 22.4823, 39.5335, 73.6212, 141.824, 278.2, 550.962", \
            "14.156, 22.5228, 39.5338, 73.6339, 141.811, 278.201, 550.957", \
            "15.299, 23.3577, 39.8902, 73.6411, 141.808, 278.196, 550.964", \
            "18.7739, 26.1731, 41.947, 74.7254, 141.905, 278.158, 550.967", \
            "25.6994, 33.6576, 48.2776, 79.2912, 144.377, 278.566, 550.914", \
            "36.853, 46.3432, 63.0338, 92.7115, 154.097, 283.861, 551.868", \
            "54.7455, 66.6785, 86.937, 121.483, 181.441, 303.811, 562.615", \
            "83.814, 99.6986, 125.394, 167.583, 238.051, 358.97, 603.401", \
            "128.704, 153.981, 188.54, 242.478, 328.907, 471.01, 714.012" \
          );
        }
        cell_fall (delay_template_9x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.53085, 11.7786, 18.1478, 30.7891, 56.1357, 107.064, 208.897", \
            "9.77348, 13.0449, 19.4623, 32.1452, 57.3613, 108.033, 209.818", \
            "12.3017, 15.6146, 22.0667, 34.819, 60.1216, 110.527, 211.833", \
            "15.9805, 20.3323, 27.2985, 40.0953, 65.5201, 116.079, 216.853", \
            "20.4989, 26.5094, 36.0326, 50.6341, 76.1453, 126.899, 227.979", \
            "25.5529, 33.8151, 47.0117, 67.1637, 97.2338, 148.212, 249.632", \
            "30.3134, 41.6165, 59.7366, 87.6479, 129.26, 190.365, 292.365", \
            "32.4954, 47.965, 72.7395, 111.018, 168.664, 253.329, 376.562", \
            "26.8298, 48.0526, 81.9587, 134.372, 213.439, 330.603, 501.451" \
          );
        }
        fall_transition (delay_template_9x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.6923, 18.3241, 31.5984, 58.157, 111.22, 217.418, 429.694", \
            "12.0819, 18.4744, 31.6065, 58.1481, 111.248, 217.39, 429.747", \
            "13.8503, 19.8054, 32.2937, 58.2358, 111.236, 217.389, 429.704", \
            "18.4177, 23.9447, 35.492, 60.0805, 111.576, 217.43, 429.617", \
            "25.8709, 32.7241, 44.2827, 66.984, 115.611, 218.256, 429.775", \
            "37.7247, 46.5992, 61.1507, 84.8695, 130.065, 226.868, 431.668", \
            "56.87, 68.6512, 87.5708, 117.731, 166.075, 256.257, 449.215", \
            "86.4388, 104.556, 129.906, 169.287, 230.82, 328.175, 508.571", \
            "133.49, 158.793, 196.952, 252.206, 332.474, 456.934, 652.525" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        racorr_cell_rise_t0 : -513.5722298;
        racorr_cell_rise_a : 2285.121672;
        racorr_cell_rise_mu : -3.060844786;
        racorr_cell_rise_sigma : 0.01138120212;
        racorr_rise_transition_t0 : 40.5308741;
        racorr_rise_transition_a : 2.652396885;
        racorr_rise_transition_mu : 0.4902062073;
        racorr_rise_transition_sigma : 0.009064445185;
        racorr_cell_fall_t0 : -595.4636363;
        racorr_cell_fall_a : 3314.291596;
        racorr_cell_fall_mu : -4.113713708;
        racorr_cell_fall_sigma : 0.01912923943;
        racorr_fall_transition_t0 : 41.42253579;
        racorr_fall_transition_a : 0.2265111505;
        racorr_fall_transition_mu : 0.5972395644;
        racorr_fall_transition_sigma : 0.01706022789;
        cell_rise (delay_template_9x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.29056, 13.2815, 21.0822, 36.5475, 67.518, 129.678, 253.971", \
            "10.4231, 14.4523, 22.3219, 37.8491, 68.7083, 130.629, 254.899", \
            "12.8525, 16.8781, 24.7962, 40.4153, 71.3745, 133.045, 256.857", \
            "16.1162, 21.4683, 29.8175, 45.5013, 76.6148, 138.463, 261.731", \
            "19.7591, 27.2065, 38.5697, 55.6896, 86.9076, 149.005, 272.612", \
            "22.6984, 33.1905, 49.159, 72.7159, 107.438, 169.736, 293.775", \
            "22.4466, 37.2167, 59.7486, 92.9336, 140.974, 210.919, 335.382", \
            "13.3409, 34.0675, 65.7184, 112.55, 180.394, 277.455, 417.896", \
            "-16.815, 12.125, 56.5224, 122.455, 218.237, 355.296, 550.432" \
          );
        }
        rise_transition (delay_template_9x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "13.9659, 22.4899, 39.5376, 73.6244, 141.824, 278.199, 550.962", \
            "14.1787, 22.4967, 39.5276, 73.6303, 141.815, 278.202, 550.956", \
            "15.9866, 23.7172, 39.9451, 73.6301, 141.812, 278.196, 550.965", \
            "20.9812, 27.9167, 42.9645, 74.992, 141.833, 278.157, 550.963", \
            "28.6986, 37.5843, 51.723, 81.5225, 145.11, 278.32, 550.86", \
            "40.0437, 51.3212, 69.722, 99.334, 158.686, 285.364, 551.428", \
            "58.5274, 72.9766, 96.471, 134.015, 194.391, 313.099, 565.876", \
            "89.0056, 108.047, 138.545, 186.786, 262.715, 384.405, 621.75", \
            "136.284, 166.179, 206.832, 269.61, 367.368, 520.111, 764.387" \
          );
        }
        cell_fall (delay_template_9x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.03555, 11.3374, 17.7469, 30.4193, 55.7944, 106.678, 208.511", \
            "9.19667, 12.5393, 19.0215, 31.749, 57.011, 107.717, 209.467", \
            "11.5611, 15.0139, 21.5457, 34.369, 59.7295, 110.183, 211.53", \
            "14.648, 19.3894, 26.6699, 39.5625, 65.0656, 115.684, 216.51", \
            "18.3136, 24.869, 34.9352, 49.9868, 75.5957, 126.436, 227.581", \
            "22.1111, 31.1519, 45.122, 65.9509, 96.535, 147.66, 249.163", \
            "24.7912, 37.2729, 56.578, 85.519, 127.946, 189.624, 291.803", \
            "23.2318, 40.5099, 67.1693, 107.193, 166.24, 251.897, 375.788", \
            "10.483, 34.4122, 71.3559, 126.754, 208.468, 327.646, 499.827" \
          );
        }
        fall_transition (delay_template_9x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.2381, 16.8675, 30.1334, 56.6579, 109.734, 215.889, 428.139", \
            "10.547, 16.9198, 30.1399, 56.6715, 109.711, 215.87, 428.175", \
            "12.4429, 18.2802, 30.7334, 56.6728, 109.747, 215.817, 428.147", \
            "17.1146, 22.55, 33.9459, 58.447, 110.017, 215.896, 428.058", \
            "24.276, 31.326, 42.8939, 65.4358, 114.007, 216.693, 428.193", \
            "35.7299, 44.8656, 59.6625, 83.5036, 128.462, 225.219, 430.053", \
            "54.4272, 66.5817, 85.8524, 116.279, 164.755, 254.597, 447.475", \
            "83.4172, 102, 127.967, 167.714, 229.525, 326.982, 506.869", \
            "129.955, 156.221, 196.689, 250.526, 331.348, 455.989, 651.506" \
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
        racorr_cell_rise_t0 : -0.6693273994;
        racorr_cell_rise_a : 18.73933523;
        racorr_cell_rise_mu : 0.2432944546;
        racorr_cell_rise_sigma : 0.01114746893;
        racorr_rise_transition_t0 : 8.054937626;
        racorr_rise_transition_a : 4.099015313;
        racorr_rise_transition_mu : 0.4362303477;
        racorr_rise_transition_sigma : 0.01220357356;
        racorr_cell_fall_t0 : 5.65377409;
        racorr_cell_fall_a : 13.15330276;
        racorr_cell_fall_mu : 0.3266466908;
        racorr_cell_fall_sigma : 0.01110236205;
        racorr_fall_transition_t0 : 7.545320951;
        racorr_fall_transition_a : 3.146191838;
        racorr_fall_transition_mu : 0.4387619195;
        racorr_fall_transition_sigma : 0.01200378682;
        cell_rise (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "14.4969, 16.8855, 21.1842, 29.2867, 45.2748, 77.3766, 141.118", \
            "15.7513, 18.1609, 22.5137, 30.7107, 46.6769, 78.5103, 142.112", \
            "18.2126, 20.6466, 25.0627, 33.3824, 49.4384, 80.8086, 143.113", \
            "21.8298, 24.3853, 28.955, 37.4791, 53.8715, 85.7156, 148.042", \
            "25.9956, 28.6571, 33.3508, 42.1385, 59.0751, 91.916, 155.546", \
            "29.9848, 32.8838, 37.758, 46.665, 63.8418, 97.5863, 163.13", \
            "31.5771, 34.9548, 40.2749, 49.4093, 66.7574, 100.956, 167.951" \
          );
        }
        rise_transition (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.09311, 13.2314, 21.6776, 38.802, 73.5074, 143.287, 283.154", \
            "9.12244, 13.2579, 21.6902, 38.8146, 73.524, 143.218, 283.148", \
            "9.17884, 13.3099, 21.701, 38.8308, 73.498, 143.24, 283.089", \
            "9.93745, 13.8705, 22.0842, 38.9794, 73.6177, 143.328, 282.996", \
            "11.4613, 15.1519, 23.1362, 39.7791, 74.0711, 143.624, 283.132", \
            "13.8503, 17.508, 24.9927, 41.0519, 74.9062, 144.118, 283.765", \
            "17.556, 21.2926, 28.4719, 43.6537, 76.3912, 145.131, 284.197" \
          );
        }
        cell_fall (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "15.3603, 17.573, 21.3889, 28.3204, 41.8011, 68.8546, 122.674", \
            "16.6577, 18.8859, 22.7502, 29.765, 43.2406, 70.1205, 123.853", \
            "19.3216, 21.5745, 25.4985, 32.6605, 46.319, 72.9035, 125.727", \
            "23.7683, 26.1473, 30.1954, 37.4897, 51.3067, 78.0583, 130.604", \
            "29.2281, 31.803, 36.1179, 43.7694, 58.0977, 85.7765, 139.531", \
            "35.1064, 37.9868, 42.6393, 50.5797, 65.2103, 93.684, 148.94", \
            "39.6745, 43.0315, 48.2548, 56.6664, 71.621, 100.451, 156.945" \
          );
        }
        fall_transition (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.20198, 11.5223, 18.1175, 31.4424, 58.4345, 112.971, 222.539", \
            "8.21895, 11.5284, 18.1366, 31.4375, 58.348, 112.878, 222.513", \
            "8.27786, 11.5945, 18.1297, 31.4122, 58.3402, 112.908, 222.593", \
            "9.09362, 12.1865, 18.545, 31.5921, 58.5301, 112.973, 222.587", \
            "10.8325, 13.9104, 20.0958, 32.7976, 59.261, 113.421, 222.571", \
            "13.1492, 16.3836, 22.4283, 34.8121, 60.7413, 114.423, 223.646", \
            "16.6343, 19.9002, 26.0031, 38.0186, 63.2291, 116.072, 224.394" \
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
