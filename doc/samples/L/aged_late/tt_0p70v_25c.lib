library (racorr_L_aged_late_tt_0p70v_25c) {
  comment : "NBTI-aged late view (3 sigma of the local threshold shift) written by racorr age from its own ngspice runs";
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
  lu_table_template (delay_template_8x7_1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
    index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
  }
  lu_table_template (delay_template_7x7_2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
  }
  cell (NOR3xp33_ASAP7_75t_L) {
    area : 0.0729;
    cell_leakage_power : 114.636;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 578.711;
      when : "(!A * !B * !C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 84.8331;
      when : "(A * !B * !C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 81.0132;
      when : "(!A * B * !C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 26.4208;
      when : "(A * B * !C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 78.785;
      when : "(!A * !B * C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 26.1025;
      when : "(A * !B * C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 25.7046;
      when : "(!A * B * C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 15.5183;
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
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        racorr_cell_rise_t0 : -156.4272987;
        racorr_cell_rise_a : 338.4961111;
        racorr_cell_rise_mu : -0.6779465565;
        racorr_cell_rise_sigma : 0.01001695775;
        racorr_rise_transition_t0 : 35.80812998;
        racorr_rise_transition_a : 3.414144536;
        racorr_rise_transition_mu : 0.4886205049;
        racorr_rise_transition_sigma : 0.007759870949;
        racorr_cell_fall_t0 : -286.275402;
        racorr_cell_fall_a : 897.0091472;
        racorr_cell_fall_mu : -1.789020513;
        racorr_cell_fall_sigma : 0.01605939345;
        racorr_fall_transition_t0 : 32.07714531;
        racorr_fall_transition_a : 0.001779728937;
        racorr_fall_transition_mu : 0.6688011471;
        racorr_fall_transition_sigma : 0.008508711109;
        cell_rise (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "13.5127, 17.8907, 26.4817, 43.4725, 77.3694, 145.278, 281.025", \
            "14.647, 19.0212, 27.6529, 44.6952, 78.5451, 146.162, 281.985", \
            "17.045, 21.3358, 29.9085, 46.982, 80.9296, 148.459, 283.47", \
            "21.6951, 26.3114, 34.7223, 51.6034, 85.4732, 153.122, 287.998", \
            "29.3407, 34.9743, 44.702, 61.624, 95.0729, 162.455, 297.554", \
            "43.1169, 49.8998, 61.6814, 81.5376, 115.583, 182.029, 316.436", \
            "68.4049, 76.7847, 91.1515, 115.38, 155.705, 223.693, 356.185", \
            "114.49, 125.334, 143.573, 173.524, 222.868, 303.905, 440.083" \
          );
        }
        rise_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "19.842, 28.7521, 46.6172, 82.3478, 153.863, 296.827, 582.832", \
            "19.8496, 28.7539, 46.6202, 82.363, 153.86, 296.846, 582.793", \
            "20.8004, 29.3231, 46.7211, 82.3599, 153.843, 296.853, 582.806", \
            "23.696, 31.7141, 48.5184, 83.1195, 153.875, 296.85, 582.813", \
            "30.6397, 38.6, 53.9588, 86.9851, 155.793, 296.905, 582.843", \
            "40.2486, 50.0112, 67.2888, 98.3498, 163.765, 300.931, 583.197", \
            "59.5598, 67.5433, 89.2381, 124.053, 187.165, 317.561, 591.601", \
            "95.7205, 105.721, 124.309, 161.428, 237.379, 364.38, 625.479" \
          );
        }
        cell_fall (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.09479, 8.88393, 12.3666, 19.2399, 33.0401, 60.8812, 116.562", \
            "8.5194, 10.3399, 13.8788, 20.8001, 34.4668, 61.9987, 117.642", \
            "11.3157, 13.2718, 16.8536, 23.8572, 37.6399, 64.9173, 119.856", \
            "15.3888, 18.1491, 22.6394, 29.8831, 43.7976, 71.2983, 125.805", \
            "20.9705, 24.8652, 31.2244, 41.0299, 55.9457, 83.6826, 138.621", \
            "28.6407, 34.0522, 42.9783, 56.8815, 77.5849, 108.061, 163.411", \
            "39.2778, 46.7255, 59.0956, 78.5822, 107.915, 150.576, 212.279", \
            "54.2428, 64.4377, 81.4105, 108.344, 149.37, 209.767, 296.482" \
          );
        }
        fall_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.33443, 11.8704, 18.9454, 33.1065, 61.4182, 118.125, 231.432", \
            "8.50839, 12.021, 19.0011, 33.112, 61.4638, 118.038, 231.48", \
            "10.5854, 13.3517, 19.9683, 33.5204, 61.4685, 118.13, 231.349", \
            "14.8534, 17.9189, 23.5449, 36.0235, 62.7058, 118.243, 231.414", \
            "22.3218, 25.6637, 32.3909, 43.9476, 68.4033, 121.14, 231.636", \
            "35.5603, 39.9797, 47.1565, 61.1853, 84.8661, 133.177, 238.159", \
            "59.0343, 65.4597, 75.7904, 89.699, 118.953, 166.798, 262.921", \
            "100.635, 109.788, 124.383, 146.534, 180.35, 232.481, 330.13" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        racorr_cell_rise_t0 : -139.7533785;
        racorr_cell_rise_a : 273.7532381;
        racorr_cell_rise_mu : -0.5107628039;
        racorr_cell_rise_sigma : 0.009803745913;
        racorr_rise_transition_t0 : 33.24016624;
        racorr_rise_transition_a : 3.697250932;
        racorr_rise_transition_mu : 0.4775383643;
        racorr_rise_transition_sigma : 0.008823899758;
        racorr_cell_fall_t0 : -274.4852033;
        racorr_cell_fall_a : 833.7574315;
        racorr_cell_fall_mu : -1.684111751;
        racorr_cell_fall_sigma : 0.01594754055;
        racorr_fall_transition_t0 : 61.96909623;
        racorr_fall_transition_a : 115.020537;
        racorr_fall_transition_mu : 4.732266116;
        racorr_fall_transition_sigma : 0.01020669784;
        cell_rise (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "13.8334, 18.2126, 26.8165, 43.822, 77.6505, 145.659, 281.432", \
            "14.9382, 19.311, 27.9461, 45.0066, 78.8631, 146.316, 282.249", \
            "17.1224, 21.3974, 29.9557, 47.0332, 81.0004, 148.545, 283.278", \
            "21.1026, 25.5819, 33.9432, 50.7846, 84.6604, 152.398, 287.326", \
            "27.5523, 32.705, 41.9755, 58.8171, 92.1453, 159.531, 294.81", \
            "39.1018, 45.2084, 55.932, 74.7356, 108.56, 174.718, 309.028", \
            "60.7982, 68.3062, 81.1328, 102.963, 140.83, 208.29, 340.099", \
            "100.312, 110.066, 126.423, 153.178, 197.424, 273.148, 408.009" \
          );
        }
        rise_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "19.8418, 28.7555, 46.6183, 82.3543, 153.862, 296.836, 582.842", \
            "19.8568, 28.7582, 46.6157, 82.3603, 153.857, 296.847, 582.784", \
            "20.4536, 29.1155, 46.6831, 82.3602, 153.843, 296.853, 582.797", \
            "22.5623, 30.8294, 47.9836, 82.9541, 153.87, 296.826, 582.789", \
            "28.0565, 36.1861, 52.1047, 85.9195, 155.525, 297.077, 582.771", \
            "39.2056, 46.7479, 62.8647, 94.9877, 161.964, 300.622, 583.383", \
            "61.3191, 68.6391, 83.4314, 115.928, 180.898, 314.138, 590.908", \
            "102.464, 110.818, 127.775, 156.548, 221.865, 352.325, 618.419" \
          );
        }
        cell_fall (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.4933, 9.34599, 12.9061, 19.8494, 33.7059, 61.6035, 117.313", \
            "8.94137, 10.8164, 14.4185, 21.4025, 35.1113, 62.6892, 118.366", \
            "11.8833, 13.7867, 17.4196, 24.4743, 38.2915, 65.5981, 120.546", \
            "16.4006, 19.0211, 23.3428, 30.539, 44.4724, 72.0011, 126.512", \
            "22.6648, 26.3231, 32.3904, 41.9183, 56.6724, 84.4069, 139.347", \
            "31.3436, 36.3922, 44.8671, 58.3204, 78.6006, 108.828, 164.17", \
            "43.7518, 50.5954, 62.1884, 80.9048, 109.579, 151.683, 213.089", \
            "62.233, 71.3921, 86.9919, 112.475, 152.18, 211.616, 297.678" \
          );
        }
        fall_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.61229, 13.1556, 20.2317, 34.373, 62.6927, 119.303, 232.622", \
            "9.85847, 13.2988, 20.2921, 34.3735, 62.6741, 119.299, 232.699", \
            "11.7227, 14.6662, 21.2398, 34.7709, 62.7081, 119.38, 232.52", \
            "16.2813, 19.1723, 24.6804, 37.176, 64.0016, 119.429, 232.703", \
            "24.2109, 27.4473, 33.659, 44.9918, 69.6988, 122.323, 232.977", \
            "38.3934, 42.4539, 49.621, 62.4297, 85.6563, 134.114, 239.396", \
            "64.0048, 69.8101, 79.3207, 93.5819, 119.673, 167.188, 264.214", \
            "110.832, 118.939, 131.873, 152.088, 184.242, 233.721, 331.269" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.521606;
      rise_capacitance : 0.521671;
      fall_capacitance : 0.521541;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.467402;
      rise_capacitance : 0.466703;
      fall_capacitance : 0.468101;
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.479691;
      rise_capacitance : 0.478773;
      fall_capacitance : 0.48061;
    }
  }
  cell (INVx1_ASAP7_75t_L) {
    area : 0.04374;
    cell_leakage_power : 187.333;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 291.345;
      when : "(!A)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 83.3211;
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
        racorr_cell_rise_t0 : -213.8705242;
        racorr_cell_rise_a : 625.8177051;
        racorr_cell_rise_mu : -1.394246374;
        racorr_cell_rise_sigma : 0.01240318987;
        racorr_rise_transition_t0 : 26.00225558;
        racorr_rise_transition_a : 6.054577624;
        racorr_rise_transition_mu : 0.2352390581;
        racorr_rise_transition_sigma : 0.009924638941;
        racorr_cell_fall_t0 : -265.7223134;
        racorr_cell_fall_a : 811.2320243;
        racorr_cell_fall_mu : -1.683555317;
        racorr_cell_fall_sigma : 0.01336482829;
        racorr_fall_transition_t0 : 32.2319233;
        racorr_fall_transition_a : 0.3788411277;
        racorr_fall_transition_mu : 0.4922127809;
        racorr_fall_transition_sigma : 0.01001080333;
        cell_rise (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "6.87999, 10.0015, 16.0436, 27.9159, 51.761, 99.7586, 195.682", \
            "8.48154, 11.5986, 17.6939, 29.6733, 53.3509, 100.981, 196.923", \
            "11.7856, 14.931, 21.0295, 33.0866, 56.9201, 104.218, 199.412", \
            "17.0008, 21.3273, 27.8283, 39.8894, 63.8584, 111.406, 205.916", \
            "25.1748, 31.2554, 40.3621, 53.6288, 77.6228, 125.399, 220.392", \
            "38.7181, 46.9352, 59.6543, 78.3552, 105.23, 153.1, 248.5", \
            "62.3812, 73.2247, 90.3267, 116.411, 154.39, 208.428, 303.983", \
            "105.149, 119.503, 142.091, 177.085, 229.928, 306.352, 414.821" \
          );
        }
        rise_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "9.02193, 15.525, 28.5426, 54.5768, 106.666, 210.775, 419.114", \
            "9.42306, 15.6151, 28.5373, 54.5847, 106.669, 210.813, 419.032", \
            "11.2163, 16.8593, 29.0625, 54.5879, 106.649, 210.834, 419.079", \
            "15.8512, 20.7857, 31.7443, 55.8388, 106.794, 210.789, 419.13", \
            "22.9566, 29.6581, 39.9212, 61.6763, 109.799, 211.184, 419.185", \
            "32.0212, 43.045, 57.1699, 78.3396, 121.712, 217.286, 420.185", \
            "50.4825, 60.212, 83.1024, 112.193, 155.037, 241.712, 433.285", \
            "82.7082, 91.6192, 121.81, 163.097, 222.185, 308.739, 482.829" \
          );
        }
        cell_fall (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "5.54972, 7.87452, 12.395, 21.3177, 39.2641, 75.438, 147.786", \
            "6.9396, 9.28336, 13.8529, 22.8416, 40.6566, 76.5157, 149.018", \
            "9.23524, 12.1148, 16.7473, 25.8118, 43.7365, 79.3271, 151.033", \
            "12.2677, 16.3217, 22.348, 31.6732, 49.7254, 85.5154, 156.654", \
            "16.2212, 21.9229, 30.4461, 42.7969, 61.53, 97.5354, 169.045", \
            "21.2897, 29.1755, 41.1342, 58.636, 83.6838, 121.246, 193.167", \
            "27.6506, 38.4189, 54.9382, 79.5042, 115.014, 165.464, 240.633", \
            "35.3393, 49.9341, 72.4903, 106.415, 156.25, 227.72, 329.02" \
          );
        }
        fall_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "6.44791, 11.0211, 20.2598, 38.7535, 75.7281, 149.652, 297.569", \
            "7.0298, 11.3993, 20.3508, 38.7548, 75.7136, 149.679, 297.539", \
            "9.55939, 12.9573, 21.4549, 39.0655, 75.7347, 149.673, 297.571", \
            "13.4211, 17.7684, 25.1891, 41.5406, 76.6513, 149.667, 297.595", \
            "19.6602, 25.2847, 34.3632, 49.3364, 81.9193, 151.81, 297.398", \
            "30.8576, 37.627, 48.7127, 67.5672, 97.6322, 162.383, 301.909", \
            "50.5436, 59.7909, 73.8976, 95.7633, 133.992, 194.576, 323.713", \
            "84.6871, 97.5307, 116.81, 142.356, 193.05, 266.927, 388.049" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.630336;
      rise_capacitance : 0.630726;
      fall_capacitance : 0.629947;
    }
  }
  cell (NAND2xp5_ASAP7_75t_L) {
    area : 0.05832;
    cell_leakage_power : 200.026;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 114.278;
      when : "(!A * !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 291.266;
      when : "(A * !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 283.785;
      when : "(!A * B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 110.776;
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
        racorr_cell_rise_t0 : 8.352704703;
        racorr_cell_rise_a : 9.892329617;
        racorr_cell_rise_mu : 0.248686081;
        racorr_cell_rise_sigma : 0.01623892052;
        racorr_rise_transition_t0 : 14.75189849;
        racorr_rise_transition_a : 1.8294588;
        racorr_rise_transition_mu : 0.4961435784;
        racorr_rise_transition_sigma : 0.01490590535;
        racorr_cell_fall_t0 : -121.2410092;
        racorr_cell_fall_a : 450.2699395;
        racorr_cell_fall_mu : -2.362395018;
        racorr_cell_fall_sigma : 0.0112593374;
        racorr_fall_transition_t0 : 14.60297185;
        racorr_fall_transition_a : 1.18468269;
        racorr_fall_transition_mu : 0.4698142642;
        racorr_fall_transition_sigma : 0.01170034548;
        cell_rise (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.2506, 10.6422, 15.307, 24.4742, 42.901, 79.9771, 154.063", \
            "9.87854, 12.2861, 16.9992, 26.2529, 44.5482, 81.2867, 154.963", \
            "13.3127, 15.7012, 20.424, 29.7444, 48.166, 84.6802, 158.423", \
            "19.428, 22.4628, 27.4066, 36.7311, 55.2435, 91.9759, 166.101", \
            "29.0787, 33.329, 40.2325, 50.8268, 69.3684, 106.254, 180.248", \
            "45.111, 50.8401, 60.3863, 75.3456, 97.5934, 134.607, 208.628", \
            "73.4636, 80.8827, 93.5245, 114.057, 145.428, 191.035, 265.31" \
          );
        }
        rise_transition (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.672, 15.6712, 25.682, 45.7267, 85.7741, 165.927, 326.077", \
            "10.8772, 15.7213, 25.6883, 45.7206, 85.7942, 165.884, 326.092", \
            "12.3717, 16.8324, 26.2479, 45.7923, 85.8146, 165.89, 326.043", \
            "16.599, 20.4851, 28.905, 47.3373, 86.1655, 165.959, 326.094", \
            "24.0423, 28.9995, 37.0066, 53.4882, 89.9825, 166.925, 326.056", \
            "33.6704, 41.7641, 53.1167, 70.2732, 102.869, 174.735, 328.062", \
            "54.1272, 59.0758, 76.9772, 101.032, 136.7, 201.316, 344.583" \
          );
        }
        cell_fall (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.27358, 8.19018, 11.9717, 19.5073, 34.5877, 65.0822, 125.932", \
            "7.27932, 9.1817, 12.9573, 20.4864, 35.521, 66.4422, 126.729", \
            "8.9007, 11.0844, 14.9308, 22.399, 37.4057, 67.4506, 128.167", \
            "11.171, 13.9398, 18.554, 26.4144, 41.249, 71.1399, 131.609", \
            "13.8895, 17.7464, 23.8639, 33.4869, 49.4225, 78.9622, 138.978", \
            "16.7801, 22.1436, 30.6464, 43.5841, 63.3384, 95.3703, 154.464", \
            "19.5647, 26.8303, 38.5, 56.4034, 83.0993, 123.087, 187.337" \
          );
        }
        fall_transition (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.60117, 11.5991, 19.624, 35.6663, 67.8093, 132.103, 260.591", \
            "8.05816, 11.9338, 19.7863, 35.7004, 67.8135, 132.127, 260.585", \
            "9.66129, 13.1194, 20.6756, 36.2741, 67.9221, 132.117, 260.576", \
            "12.7641, 16.3785, 23.5853, 38.3215, 69.2273, 132.566, 260.532", \
            "19.3054, 22.8359, 29.9776, 44.5273, 73.6661, 135.218, 261.29", \
            "30.9839, 35.3333, 42.7832, 57.384, 86.2546, 144.309, 266.356", \
            "50.973, 56.7585, 66.6073, 82.2154, 111.921, 169.827, 284.868" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        racorr_cell_rise_t0 : 8.061248156;
        racorr_cell_rise_a : 10.14079322;
        racorr_cell_rise_mu : 0.2274798683;
        racorr_cell_rise_sigma : 0.0164234113;
        racorr_rise_transition_t0 : 14.6201295;
        racorr_rise_transition_a : 1.572909265;
        racorr_rise_transition_mu : 0.489021346;
        racorr_rise_transition_sigma : 0.01645966805;
        racorr_cell_fall_t0 : -0.01317051176;
        racorr_cell_fall_a : 17.48963322;
        racorr_cell_fall_mu : 0.04747772335;
        racorr_cell_fall_sigma : 0.01289747595;
        racorr_fall_transition_t0 : 17.03281291;
        racorr_fall_transition_a : 0.6347830839;
        racorr_fall_transition_mu : 0.50947784;
        racorr_fall_transition_sigma : 0.01015862741;
        cell_rise (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.33873, 9.86288, 14.6613, 23.9386, 42.4053, 79.4962, 153.589", \
            "8.87689, 11.3801, 16.2335, 25.6322, 44.0283, 80.8231, 154.581", \
            "12.2386, 14.6986, 19.5206, 28.9914, 47.5473, 84.1675, 157.981", \
            "17.6808, 21.1073, 26.3917, 35.8195, 54.4967, 91.357, 165.575", \
            "26.3985, 31.1904, 38.6718, 49.7902, 68.4577, 105.507, 179.632", \
            "41.1002, 47.5644, 57.9254, 73.642, 96.49, 133.676, 207.864", \
            "67.0845, 75.664, 89.5487, 111.243, 143.567, 189.887, 264.383" \
          );
        }
        rise_transition (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.83085, 13.8414, 23.8488, 43.8797, 83.9268, 164.025, 324.084", \
            "9.0512, 13.8517, 23.8538, 43.8629, 83.9148, 164.007, 324.117", \
            "10.7289, 15.0554, 24.3535, 43.8859, 83.915, 164.001, 324.082", \
            "15.3453, 18.9896, 27.189, 45.4444, 84.2029, 163.999, 324.121", \
            "22.241, 27.5061, 35.6849, 51.7794, 88.0412, 164.892, 324.082", \
            "31.1536, 39.9809, 51.571, 68.9703, 101.098, 172.833, 326.011", \
            "51.3754, 56.5951, 75.0266, 99.5752, 135.547, 199.664, 342.617" \
          );
        }
        cell_fall (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.16942, 8.1584, 12.0035, 19.5515, 34.6899, 65.1368, 126.019", \
            "7.41628, 9.42186, 13.3199, 20.9351, 35.98, 66.1971, 126.986", \
            "9.52652, 12.0102, 15.9795, 23.6649, 38.8168, 68.8439, 129.494", \
            "12.1857, 15.5987, 20.9373, 29.1106, 44.3544, 74.5701, 135.215", \
            "15.5534, 20.2175, 27.6089, 38.7582, 55.3795, 85.7393, 146.536", \
            "19.7379, 26.0013, 36.0546, 51.4982, 74.3628, 107.926, 168.748", \
            "24.7453, 33.1163, 46.5806, 67.5968, 99.2857, 145.586, 213.135" \
          );
        }
        fall_transition (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.57235, 11.59, 19.6287, 35.6708, 67.8073, 132.102, 260.591", \
            "8.34957, 11.9543, 19.6642, 35.6787, 67.7957, 132.059, 260.58", \
            "11.1955, 14.0121, 20.9991, 36.2, 67.8433, 132.042, 260.588", \
            "14.5039, 18.6982, 25.2116, 39.1691, 69.2067, 132.125, 260.59", \
            "20.8196, 25.4164, 33.9471, 47.821, 75.5674, 135.309, 260.862", \
            "32.4756, 37.8671, 47.2652, 64.5485, 92.9683, 148.368, 267.059", \
            "53.0553, 60.4518, 72.3842, 90.977, 126.312, 183.321, 293.485" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.499461;
      rise_capacitance : 0.503833;
      fall_capacitance : 0.495089;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.529539;
      rise_capacitance : 0.529526;
      fall_capacitance : 0.529551;
    }
  }
  cell (NOR2xp33_ASAP7_75t_L) {
    area : 0.05832;
    cell_leakage_power : 80.3368;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 194.734;
      when : "(!A * !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 53.4783;
      when : "(A * !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 55.9453;
      when : "(!A * B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 17.1895;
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
        racorr_cell_rise_t0 : -278.5288903;
        racorr_cell_rise_a : 776.7462826;
        racorr_cell_rise_mu : -1.428127453;
        racorr_cell_rise_sigma : 0.01334463838;
        racorr_rise_transition_t0 : 35.75039056;
        racorr_rise_transition_a : 2.311781929;
        racorr_rise_transition_mu : 0.5027597435;
        racorr_rise_transition_sigma : 0.0130456091;
        racorr_cell_fall_t0 : -254.12784;
        racorr_cell_fall_a : 796.2269916;
        racorr_cell_fall_mu : -1.651411502;
        racorr_cell_fall_sigma : 0.02306190826;
        racorr_fall_transition_t0 : 42.88033627;
        racorr_fall_transition_a : 0.04770398315;
        racorr_fall_transition_mu : 0.6357274314;
        racorr_fall_transition_sigma : 0.01251719871;
        cell_rise (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.5271, 15.0202, 23.8909, 41.5544, 76.8644, 147.917, 289.865", \
            "11.8559, 16.3349, 25.2358, 42.9211, 78.2223, 148.667, 290.817", \
            "14.5219, 18.9206, 27.7544, 45.4445, 80.7964, 151.256, 292.269", \
            "19.3279, 24.2265, 32.953, 50.4397, 85.6745, 156.175, 297.126", \
            "26.9518, 33.196, 43.4594, 61.0111, 95.8108, 166.083, 307.176", \
            "39.612, 47.6898, 60.8184, 81.8198, 117.134, 186.453, 326.847", \
            "61.987, 72.38, 89.2686, 116.183, 158.841, 229.421, 367.929", \
            "101.933, 115.667, 137.737, 172.488, 227.046, 312.637, 454.082" \
          );
        }
        rise_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "15.0936, 24.4216, 43.0899, 80.4232, 155.091, 304.452, 603.136", \
            "15.1735, 24.4305, 43.0966, 80.4289, 155.1, 304.445, 603.159", \
            "16.1781, 25.0725, 43.2883, 80.4356, 155.107, 304.429, 603.159", \
            "19.2099, 27.4741, 44.9704, 81.1385, 155.123, 304.457, 603.151", \
            "25.4677, 34.1483, 50.3724, 84.8959, 156.842, 304.531, 603.112", \
            "37.2263, 45.874, 63.7092, 96.2157, 164.759, 308.266, 603.438", \
            "60.9881, 67.5071, 87.0333, 122.839, 188.007, 324.579, 611.069", \
            "102.102, 114.188, 135.166, 166.656, 241.114, 371.312, 644.214" \
          );
        }
        cell_fall (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.99195, 13.7604, 21.1485, 35.7875, 65.1599, 124.299, 242.465", \
            "11.4916, 15.2927, 22.7431, 37.4554, 66.6654, 125.389, 243.602", \
            "14.5943, 18.4092, 25.9044, 40.7097, 70.0719, 128.46, 245.877", \
            "20.3729, 24.7427, 32.2741, 47.1335, 76.6384, 135.295, 252.032", \
            "28.955, 35.114, 44.7539, 60.0105, 89.5854, 148.48, 265.718", \
            "41.7188, 50.3424, 63.9776, 84.462, 115.479, 174.481, 292.146", \
            "61.5797, 73.3682, 92.3202, 121.316, 163.763, 226.402, 344.247", \
            "94.2269, 109.98, 135.583, 175.747, 235.758, 322.153, 448.263" \
          );
        }
        fall_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "13.1395, 20.5292, 35.3281, 64.903, 124.068, 242.363, 478.902", \
            "13.2205, 20.5135, 35.3249, 64.9145, 124.076, 242.329, 478.952", \
            "14.4436, 21.2597, 35.5221, 64.9141, 124.07, 242.366, 478.91", \
            "18.5054, 24.4225, 37.4996, 65.577, 124.085, 242.347, 478.84", \
            "26.1985, 33.018, 44.6656, 70.3653, 126.079, 242.387, 478.967", \
            "38.6119, 46.3851, 60.7901, 85.4653, 136.226, 246.573, 478.966", \
            "65.7216, 74.4631, 89.0819, 117.099, 167.178, 267.935, 488.532", \
            "111.171, 124.299, 144.922, 167.261, 234.162, 331.176, 532.966" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.333994;
      rise_capacitance : 0.333459;
      fall_capacitance : 0.334529;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.36271;
      rise_capacitance : 0.36274;
      fall_capacitance : 0.36268;
    }
  }
  cell (HB1xp67_ASAP7_75t_L) {
    area : 0.05832;
    cell_leakage_power : 187.89;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 153.75;
      when : "(!A)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 222.03;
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
        racorr_cell_rise_t0 : -21.09703893;
        racorr_cell_rise_a : 43.56987988;
        racorr_cell_rise_mu : -0.05770687895;
        racorr_cell_rise_sigma : 0.01448100926;
        racorr_rise_transition_t0 : 8.84224832;
        racorr_rise_transition_a : 3.535895217;
        racorr_rise_transition_mu : 0.4241790648;
        racorr_rise_transition_sigma : 0.01628127463;
        racorr_cell_fall_t0 : 1.287205493;
        racorr_cell_fall_a : 17.13005144;
        racorr_cell_fall_mu : 0.2203823134;
        racorr_cell_fall_sigma : 0.01485778033;
        racorr_fall_transition_t0 : 9.967291491;
        racorr_fall_transition_a : 1.714436166;
        racorr_fall_transition_mu : 0.4547992152;
        racorr_fall_transition_sigma : 0.01483457912;
        cell_rise (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "15.8677, 18.3945, 23.1012, 32.2557, 50.7076, 87.9308, 162.141", \
            "17.3214, 19.83, 24.4978, 33.6097, 51.9438, 88.9407, 162.996", \
            "20.3253, 22.7886, 27.4027, 36.4457, 54.632, 91.0774, 164.823", \
            "25.9127, 28.3409, 32.8277, 41.5683, 59.2674, 95.3287, 168.699", \
            "34.2395, 36.7468, 41.2212, 49.7878, 66.9565, 102.203, 174.793", \
            "46.3454, 49.0349, 53.609, 61.9715, 78.6754, 112.81, 183.106", \
            "64.2249, 67.2889, 72.2299, 80.7104, 97.03, 130.125, 198.022" \
          );
        }
        rise_transition (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.86524, 14.6411, 24.367, 44.086, 83.8691, 163.658, 323.414", \
            "9.89429, 14.6581, 24.3862, 44.1029, 83.8572, 163.697, 323.451", \
            "9.95382, 14.7221, 24.4204, 44.1132, 83.8611, 163.702, 323.458", \
            "10.6499, 15.2869, 24.8626, 44.3821, 83.9817, 163.75, 323.47", \
            "11.6866, 16.1616, 25.6187, 44.9756, 84.4402, 164.011, 323.44", \
            "13.8203, 17.8527, 26.8173, 45.8075, 85.0719, 164.449, 323.853", \
            "17.739, 21.2807, 29.405, 47.7468, 86.3578, 165.44, 324.344" \
          );
        }
        cell_fall (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "17.1288, 19.321, 23.0781, 29.9006, 43.5137, 71.4043, 127.233", \
            "18.7423, 20.9347, 24.6987, 31.526, 44.9969, 72.6796, 128.06", \
            "22.2011, 24.3896, 28.1626, 35.0359, 48.5686, 75.8111, 130.835", \
            "29.238, 31.4176, 35.1657, 41.9444, 55.1457, 81.7875, 136.462", \
            "41.2696, 43.6272, 47.5417, 54.366, 67.3761, 93.6164, 147.63", \
            "60.4744, 63.1173, 67.3604, 74.398, 87.3639, 113.075, 165.552", \
            "93.2902, 96.2852, 101.046, 108.586, 121.668, 146.942, 198.044" \
          );
        }
        fall_transition (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.52383, 11.7828, 18.4633, 32.1637, 59.9904, 116.116, 228.93", \
            "8.53325, 11.7745, 18.4731, 32.1844, 60.0076, 116.202, 228.887", \
            "8.56855, 11.8141, 18.5097, 32.179, 59.9762, 116.196, 228.968", \
            "8.88281, 12.1534, 18.8073, 32.3642, 60.154, 116.272, 228.984", \
            "10.7013, 13.6998, 20.1444, 33.3527, 60.8158, 116.703, 229.042", \
            "13.8849, 16.6555, 22.282, 34.8236, 61.9575, 117.363, 229.411", \
            "18.7605, 21.6143, 26.9384, 37.8691, 63.7179, 118.743, 230.07" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.318719;
      rise_capacitance : 0.318643;
      fall_capacitance : 0.318794;
    }
  }
}
