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
            "6.97658, 9.00526, 12.9592, 20.6869, 36.4437, 67.7768, 131.071", \
            "8.35394, 10.3995, 14.3991, 22.2176, 37.678, 68.9655, 132.138", \
            "11.0179, 13.2382, 17.262, 25.1906, 40.8494, 71.8741, 134.399", \
            "14.7166, 17.8352, 22.8522, 30.9866, 46.7545, 78.0071, 140.048", \
            "19.4402, 23.8692, 30.9717, 41.8015, 58.4196, 89.8769, 152.311", \
            "25.0754, 31.3079, 41.3961, 56.8317, 79.532, 113.265, 176.06", \
            "31.207, 39.8978, 54.0342, 75.9116, 108.315, 154.879, 222.881", \
            "36.6132, 48.5657, 68.1399, 98.7145, 144.577, 211.088, 305.529" \
          );
        }
        rise_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.03822, 13.4087, 22.1872, 39.7291, 74.8277, 144.978, 285.294", \
            "9.60278, 13.7523, 22.2644, 39.7381, 74.8206, 145.004, 285.259", \
            "11.6423, 15.4228, 23.4243, 40.2212, 74.8133, 144.996, 285.311", \
            "16.3849, 20.123, 27.3813, 42.9989, 76.1399, 144.965, 285.32", \
            "23.416, 28.5983, 36.9774, 51.4337, 82.145, 147.995, 285.499", \
            "33.8644, 41.0811, 52.5425, 70.3357, 99.4601, 160.733, 291.983", \
            "49.9955, 59.7751, 75.6117, 100.12, 136.82, 195.824, 317.546", \
            "75.7396, 89.1135, 110.801, 144.321, 195.056, 269.901, 387.967" \
          );
        }
        cell_fall (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.70524, 8.7434, 12.7115, 20.6357, 36.4773, 68.2013, 131.815", \
            "7.69961, 9.79193, 13.8633, 21.8307, 37.5602, 69.0379, 132.913", \
            "9.14035, 11.566, 15.8126, 23.9455, 39.9116, 71.4302, 136.535", \
            "11.0155, 14.006, 19.0779, 27.7903, 44.0242, 75.9283, 138.965", \
            "12.9515, 17.0289, 23.5486, 34.0787, 51.7319, 84.2072, 147.928", \
            "13.7815, 19.6649, 28.7692, 42.6037, 64.1021, 99.6575, 164.549", \
            "11.4383, 19.8464, 32.8493, 52.2071, 80.6508, 124.178, 195.429", \
            "1.493, 13.3273, 31.7644, 59.2392, 99.1375, 156.848, 244.289" \
          );
        }
        fall_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.99767, 12.211, 20.655, 37.5232, 71.3106, 138.883, 273.964", \
            "8.33292, 12.4207, 20.6926, 37.5546, 71.3042, 138.873, 273.995", \
            "9.5323, 13.4087, 21.4537, 37.9199, 71.3132, 138.869, 273.836", \
            "12.5485, 16.4994, 23.911, 39.6356, 72.293, 138.918, 274.013", \
            "17.7081, 22.3649, 30.3898, 45.228, 76.1678, 141.188, 274.397", \
            "27.0153, 32.7781, 42.1582, 58.3983, 88.039, 149.405, 278.703", \
            "43.5739, 50.9047, 62.7378, 81.6419, 114.442, 173.708, 295.778", \
            "70.3828, 80.3595, 96.5099, 121.073, 160.377, 226.559, 345.414" \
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
            "9.4788, 13.4241, 21.1965, 36.66, 67.5528, 129.79, 254.093", \
            "10.577, 14.5773, 22.4329, 37.9692, 68.8566, 130.561, 254.992", \
            "12.5116, 16.6063, 24.5708, 40.2409, 71.2728, 132.999, 256.519", \
            "14.9556, 20.0019, 28.5318, 44.4231, 75.7268, 137.762, 261.164", \
            "17.6899, 24.2246, 34.8367, 52.319, 84.0822, 146.602, 270.665", \
            "19.59, 28.5847, 42.5809, 64.5107, 99.8624, 163.332, 288.349", \
            "18.1306, 30.8316, 50.1919, 79.2674, 123.778, 194.939, 321.913", \
            "7.49107, 25.5803, 52.9707, 93.3402, 152.68, 242.542, 385.088", \
            "-25.2159, 0.5434, 39.6941, 97.022, 179.657, 299.526, 479.725" \
          );
        }
        rise_transition (delay_template_9x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "13.967, 22.4815, 39.5316, 73.6173, 141.816, 278.184, 550.931", \
            "14.1558, 22.5224, 39.5328, 73.6316, 141.806, 278.189, 550.929", \
            "15.299, 23.3577, 39.8902, 73.6405, 141.806, 278.187, 550.94", \
            "18.7579, 26.1617, 41.947, 74.7235, 141.898, 278.147, 550.95", \
            "25.6561, 33.6289, 48.2776, 79.2878, 144.365, 278.551, 550.904", \
            "36.8168, 46.3204, 63.0338, 92.7081, 154.085, 283.842, 551.837", \
            "54.7311, 66.6697, 86.937, 121.479, 181.428, 303.786, 562.561", \
            "83.8031, 99.6814, 125.367, 167.563, 238.043, 358.936, 603.305", \
            "128.704, 153.949, 188.46, 242.426, 328.907, 470.958, 713.856" \
          );
        }
        cell_fall (delay_template_9x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.53084, 11.7785, 18.1478, 30.7891, 56.1357, 107.064, 208.897", \
            "9.77342, 13.0448, 19.4623, 32.1452, 57.3613, 108.033, 209.818", \
            "12.3016, 15.6145, 22.0667, 34.819, 60.1216, 110.527, 211.833", \
            "15.9784, 20.331, 27.2981, 40.095, 65.5201, 116.079, 216.853", \
            "20.492, 26.5051, 36.0312, 50.6333, 76.1451, 126.899, 227.979", \
            "25.524, 33.7928, 46.9967, 67.1544, 97.2318, 148.21, 249.631", \
            "30.2297, 41.5497, 59.6874, 87.618, 129.254, 190.361, 292.365", \
            "32.3733, 47.8425, 72.6145, 110.919, 168.595, 253.286, 376.553", \
            "26.6631, 47.8235, 81.6598, 134.109, 213.211, 330.464, 501.424" \
          );
        }
        fall_transition (delay_template_9x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.6923, 18.3241, 31.5984, 58.157, 111.22, 217.418, 429.694", \
            "12.0819, 18.4744, 31.6065, 58.1481, 111.248, 217.39, 429.747", \
            "13.8503, 19.8054, 32.2937, 58.2357, 111.236, 217.389, 429.704", \
            "18.4177, 23.9447, 35.492, 60.0805, 111.576, 217.43, 429.617", \
            "25.8709, 32.7241, 44.2827, 66.984, 115.611, 218.256, 429.775", \
            "37.7238, 46.5986, 61.1507, 84.8695, 130.065, 226.868, 431.667", \
            "56.8672, 68.6495, 87.5708, 117.731, 166.075, 256.257, 449.215", \
            "86.4383, 104.528, 129.84, 169.243, 230.82, 328.175, 508.57", \
            "133.49, 158.782, 196.887, 252.077, 332.474, 456.934, 652.525" \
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
            "9.29019, 13.2811, 21.0817, 36.5463, 67.5153, 129.672, 253.955", \
            "10.4227, 14.452, 22.3216, 37.8483, 68.7064, 130.623, 254.884", \
            "12.8521, 16.8779, 24.7962, 40.4149, 71.3734, 133.04, 256.842", \
            "16.1126, 21.4659, 29.8168, 45.5006, 76.614, 138.459, 261.719", \
            "19.7477, 27.1992, 38.5674, 55.6882, 86.9074, 149.002, 272.603", \
            "22.6861, 33.1773, 49.1446, 72.7063, 107.435, 169.732, 293.77", \
            "22.4385, 37.1923, 59.7049, 92.9047, 140.964, 210.913, 335.382", \
            "13.3237, 34.0399, 65.6786, 112.504, 180.34, 277.419, 417.884", \
            "-16.8515, 12.1054, 56.5209, 122.381, 218.077, 355.188, 550.391" \
          );
        }
        rise_transition (delay_template_9x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "13.9659, 22.4892, 39.5351, 73.62, 141.815, 278.183, 550.931", \
            "14.1784, 22.496, 39.5264, 73.6277, 141.809, 278.189, 550.926", \
            "15.9858, 23.7166, 39.9451, 73.6293, 141.809, 278.186, 550.936", \
            "20.98, 27.9158, 42.9645, 74.9891, 141.822, 278.142, 550.946", \
            "28.6965, 37.583, 51.723, 81.5173, 145.091, 278.3, 550.856", \
            "40.0422, 51.3202, 69.722, 99.3075, 158.599, 285.273, 551.382", \
            "58.5274, 72.9766, 96.471, 133.951, 194.207, 312.924, 565.787", \
            "89.0056, 108.026, 138.49, 186.703, 262.59, 384.256, 621.557", \
            "136.284, 166.115, 206.668, 269.501, 367.368, 519.991, 764.036" \
          );
        }
        cell_fall (delay_template_9x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.03552, 11.3373, 17.7469, 30.4193, 55.7944, 106.678, 208.511", \
            "9.19654, 12.5392, 19.0214, 31.749, 57.011, 107.717, 209.467", \
            "11.5607, 15.0137, 21.5456, 34.369, 59.7295, 110.183, 211.53", \
            "14.6453, 19.3876, 26.6695, 39.5622, 65.0655, 115.684, 216.51", \
            "18.3052, 24.8637, 34.9337, 49.9859, 75.5956, 126.436, 227.581", \
            "22.0884, 31.1335, 45.1084, 65.9424, 96.5331, 147.658, 249.162", \
            "24.7354, 37.2232, 56.5342, 85.4921, 127.94, 189.62, 291.802", \
            "23.1636, 40.4329, 67.0813, 107.12, 166.183, 251.861, 375.78", \
            "10.4227, 34.2952, 71.1763, 126.572, 208.281, 327.532, 499.803" \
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
            "35.7216, 44.8604, 59.6625, 83.5036, 128.462, 225.219, 430.053", \
            "54.4023, 66.5663, 85.8524, 116.279, 164.755, 254.597, 447.475", \
            "83.4131, 101.828, 127.558, 167.442, 229.521, 326.979, 506.869", \
            "129.955, 156.133, 195.458, 249.722, 331.337, 455.981, 651.506" \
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
            "14.4969, 16.8855, 21.1842, 29.2867, 45.2748, 77.3761, 141.116", \
            "15.7513, 18.1609, 22.5137, 30.7098, 46.6742, 78.5078, 142.111", \
            "18.2126, 20.6466, 25.0627, 33.38, 49.432, 80.8036, 143.113", \
            "21.8273, 24.3829, 28.9526, 37.4748, 53.864, 85.7103, 148.041", \
            "25.9874, 28.6493, 33.3433, 42.1303, 59.0655, 91.9097, 155.546", \
            "29.9523, 32.851, 37.7243, 46.6301, 63.8039, 97.5509, 163.096", \
            "31.4859, 34.8614, 40.1786, 49.3122, 66.6568, 100.86, 167.856" \
          );
        }
        rise_transition (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.09311, 13.2308, 21.6756, 38.8001, 73.5074, 143.287, 283.154", \
            "9.12244, 13.2571, 21.6874, 38.812, 73.524, 143.218, 283.148", \
            "9.17884, 13.3088, 21.6974, 38.8275, 73.498, 143.24, 283.089", \
            "9.93745, 13.8693, 22.0803, 38.9755, 73.6162, 143.327, 282.996", \
            "11.4613, 15.1505, 23.1318, 39.7745, 74.0682, 143.622, 283.132", \
            "13.8503, 17.5072, 24.9904, 41.0496, 74.9047, 144.116, 283.765", \
            "17.556, 21.2926, 28.4719, 43.6537, 76.3912, 145.131, 284.197" \
          );
        }
        cell_fall (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "15.3603, 17.573, 21.3889, 28.3203, 41.8006, 68.854, 122.673", \
            "16.6577, 18.8859, 22.7502, 29.7636, 43.2366, 70.116, 123.848", \
            "19.3216, 21.5745, 25.4985, 32.6571, 46.3102, 72.8942, 125.717", \
            "23.7647, 26.1439, 30.1921, 37.4839, 51.297, 78.0354, 130.554", \
            "29.2162, 31.7919, 36.1075, 43.7587, 58.0863, 85.7307, 139.423", \
            "35.0591, 37.9405, 42.5933, 50.5333, 65.1618, 93.6129, 148.83", \
            "39.5426, 42.9008, 48.1245, 56.5368, 71.4893, 100.331, 156.833" \
          );
        }
        fall_transition (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.20198, 11.5212, 18.1138, 31.4392, 58.4345, 112.971, 222.539", \
            "8.21587, 11.5256, 18.1346, 31.4358, 58.348, 112.878, 222.513", \
            "8.27168, 11.5901, 18.1293, 31.4119, 58.3402, 112.908, 222.593", \
            "9.06993, 12.1701, 18.5446, 31.5905, 58.5252, 112.968, 222.585", \
            "10.7846, 13.8789, 20.0954, 32.7945, 59.2511, 113.41, 222.568", \
            "13.0769, 16.3388, 22.428, 34.8105, 60.7363, 114.416, 223.637", \
            "16.5238, 19.8346, 26.0031, 38.0186, 63.2291, 116.068, 224.379" \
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
