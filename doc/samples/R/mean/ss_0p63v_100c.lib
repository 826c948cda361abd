library (racorr_R_mean_ss_0p63v_100c) {
  comment : "mean view (typical plus the second-order mean addition of the local threshold shift) written by racorr char from its own ngspice runs";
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
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.574036;
      rise_capacitance : 0.573994;
      fall_capacitance : 0.574078;
    }
  }
  cell (NAND2xp5_ASAP7_75t_R) {
    area : 0.05832;
    cell_leakage_power : 428.984;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 112.161;
      when : "(!A * !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 267.869;
      when : "(A * !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 261.853;
      when : "(!A * B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1074.05;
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
        cell_rise (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.2588, 14.9469, 22.1809, 36.4836, 65.2148, 122.933, 238.304", \
            "12.7286, 16.4521, 23.7452, 38.1365, 66.7028, 124.095, 239.431", \
            "15.7898, 19.525, 26.8655, 41.3488, 70.0497, 127.132, 241.878", \
            "21.6734, 25.8114, 33.1541, 47.695, 76.5305, 133.84, 248", \
            "29.9266, 35.9999, 45.4852, 60.4294, 89.3572, 146.899, 261.451", \
            "40.878, 49.7352, 63.6736, 84.3966, 114.969, 172.662, 287.605", \
            "55.2385, 67.7927, 87.9436, 118.274, 161.726, 224.04, 339.233", \
            "74.2282, 91.5817, 119.862, 163.379, 227.001, 316.503, 442.137" \
          );
        }
        rise_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "15.8068, 23.7195, 39.5429, 71.1712, 134.388, 260.773, 513.435", \
            "15.821, 23.7285, 39.5599, 71.1868, 134.369, 260.762, 513.456", \
            "17.0612, 24.439, 39.7288, 71.1878, 134.395, 260.749, 513.44", \
            "21.485, 28.0544, 42.1669, 72.0605, 134.396, 260.736, 513.469", \
            "31.5289, 38.0983, 50.6038, 77.957, 136.955, 260.863, 513.446", \
            "46.7866, 56.3639, 71.2047, 95.9218, 149.707, 266.732, 513.707", \
            "69.3308, 83.2538, 104.832, 136.74, 186.674, 293.366, 526.308", \
            "103.344, 123.327, 154.623, 201.038, 267.36, 368.025, 580.653" \
          );
        }
        cell_fall (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.3619, 13.8295, 20.6664, 34.2366, 61.5368, 116.397, 226.12", \
            "11.7449, 15.2558, 22.1585, 35.8171, 62.9475, 117.187, 226.416", \
            "14.2279, 17.7644, 24.7255, 38.5026, 65.8302, 119.654, 228.968", \
            "18.3651, 22.4755, 29.6483, 43.4851, 70.9618, 125.351, 233.353", \
            "24.4856, 29.8336, 38.623, 53.3826, 80.9406, 135.779, 245.002", \
            "32.7234, 40.4368, 52.3705, 70.8623, 100.863, 155.837, 265.401", \
            "43.1485, 54.4881, 71.7905, 97.2539, 135.233, 195.796, 305.651", \
            "56.5883, 72.7176, 97.6951, 134.415, 187.053, 264.144, 385.59" \
          );
        }
        fall_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.7729, 19.7548, 33.7123, 61.6452, 117.485, 229.214, 452.56", \
            "12.7849, 19.7542, 33.7163, 61.6327, 117.474, 229.149, 452.598", \
            "13.4884, 20.2008, 33.8594, 61.6206, 117.462, 229.114, 452.576", \
            "16.1764, 22.348, 35.3858, 62.3741, 117.489, 229.104, 452.505", \
            "22.2994, 28.8358, 40.8335, 66.1577, 119.524, 229.45, 452.58", \
            "33.9984, 41.4406, 54.6307, 78.5198, 128.087, 233.9, 453.345", \
            "55.4382, 64.6276, 80.1071, 106.614, 154.123, 252.067, 462.983", \
            "90.6184, 103.649, 124.374, 156.981, 210.532, 305.421, 500.482" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.4035, 14.2091, 21.5325, 35.9092, 64.6877, 122.369, 237.746", \
            "11.76, 15.6077, 23.0232, 37.5081, 66.1468, 123.603, 238.913", \
            "14.7259, 18.5507, 26.0205, 40.6289, 69.422, 126.595, 241.401", \
            "20.1113, 24.7133, 32.1675, 46.8445, 75.8123, 133.215, 247.463", \
            "27.2636, 34.0042, 44.1482, 59.4239, 88.4892, 146.173, 260.828", \
            "36.5982, 46.408, 61.3268, 82.9008, 113.951, 171.787, 286.867", \
            "48.6082, 62.4933, 84.056, 115.669, 160.124, 223, 338.35", \
            "63.9342, 83.1441, 113.434, 158.89, 224.147, 314.79, 441.075" \
          );
        }
        rise_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "13.8037, 21.6962, 37.4845, 69.0622, 132.211, 258.503, 511.108", \
            "13.8038, 21.6994, 37.4879, 69.0501, 132.221, 258.522, 511.105", \
            "15.1067, 22.3301, 37.5678, 69.0639, 132.207, 258.53, 511.11", \
            "19.9148, 26.162, 40.0243, 69.821, 132.197, 258.521, 511.157", \
            "30.0257, 36.7692, 48.7321, 75.7856, 134.62, 258.498, 511.109", \
            "44.6337, 54.6207, 69.7922, 94.0705, 147.494, 264.314, 511.32", \
            "66.4738, 80.9386, 103.035, 135.274, 184.76, 290.992, 523.825", \
            "100.158, 120.662, 152.489, 199.384, 265.903, 366.127, 578.323" \
          );
        }
        cell_fall (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.0683, 13.6106, 20.5059, 34.1291, 61.4457, 116.325, 226.05", \
            "11.3897, 14.9873, 21.963, 35.6721, 62.857, 117.425, 227.119", \
            "14.2296, 17.8423, 24.8825, 38.7028, 66.0305, 120.33, 229.415", \
            "19.1651, 23.6591, 30.8266, 44.7135, 72.1876, 126.726, 235.271", \
            "25.9007, 32.2868, 42.0689, 56.8474, 84.385, 139.153, 248.137", \
            "35.0269, 44.1478, 58.1605, 78.8105, 108.912, 163.743, 273.083", \
            "47.1875, 60.0821, 80.0859, 109.65, 152.076, 213.041, 322.461", \
            "63.1839, 81.2249, 109.447, 151.573, 212.475, 298.797, 421.273" \
          );
        }
        fall_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.7745, 19.7547, 33.7154, 61.648, 117.483, 229.21, 452.561", \
            "12.7756, 19.7575, 33.7339, 61.6498, 117.472, 229.155, 452.623", \
            "14.0559, 20.4452, 33.8629, 61.6429, 117.468, 229.14, 452.55", \
            "18.486, 24.0294, 36.2676, 62.5153, 117.474, 229.153, 452.445", \
            "26.6394, 33.3414, 44.3376, 68.2065, 120.053, 229.287, 452.485", \
            "39.5944, 48.2037, 62.2415, 85.1624, 132.315, 235.091, 452.951", \
            "60.8998, 72.6591, 91.1475, 120.155, 166.781, 260.467, 465.471", \
            "95.7558, 112.577, 138.229, 176.819, 235.815, 329.975, 517.089" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.448253;
      rise_capacitance : 0.453654;
      fall_capacitance : 0.442852;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.479956;
      rise_capacitance : 0.479924;
      fall_capacitance : 0.479989;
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
            "15.8709, 23.0184, 37.2496, 65.8278, 123.11, 237.541, 466.352", \
            "17.2508, 24.4523, 38.6787, 67.0189, 124.213, 238.78, 467.468", \
            "19.6115, 26.8946, 41.2551, 69.7551, 127.185, 241.852, 469.278", \
            "23.9328, 31.342, 45.7967, 74.4835, 131.395, 244.82, 474.096", \
            "29.7845, 39.1019, 54.5957, 83.3897, 140.542, 254.127, 481", \
            "36.712, 49.2596, 69.1184, 101.061, 158.443, 272.538, 499.504", \
            "43.3187, 60.7876, 87.7691, 128.956, 193.688, 308.429, 536.518", \
            "46.8502, 71.1315, 108.668, 164.815, 248.75, 379.354, 608.62", \
            "40.3761, 73.9713, 126.327, 204.471, 319.054, 488.492, 750.144" \
          );
        }
        rise_transition (delay_template_9x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "24.6162, 39.9918, 70.7398, 132.232, 255.135, 500.984, 992.652", \
            "24.6416, 40.0031, 70.7299, 132.193, 255.08, 500.911, 992.825", \
            "25.1482, 40.147, 70.7199, 132.152, 255.012, 500.974, 992.891", \
            "27.7779, 42.0982, 71.708, 132.183, 254.978, 500.945, 992.444", \
            "35.8435, 48.7261, 76.5691, 135.035, 255.626, 500.898, 992.692", \
            "50.6849, 65.2694, 91.2807, 145.849, 261.829, 502.39, 992.256", \
            "75.6173, 93.4288, 123.856, 176.782, 284.783, 515.503, 995.8", \
            "114.55, 138.604, 177.58, 240.891, 347.888, 562.531, 1022.69", \
            "175.984, 209.107, 262.148, 343.928, 473.467, 689.556, 1118.23" \
          );
        }
        cell_fall (delay_template_9x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "14.053, 19.7339, 30.9795, 53.6674, 99.2849, 190.466, 372.786", \
            "15.6424, 21.391, 32.6553, 55.0302, 100.216, 191.536, 373.776", \
            "18.8704, 24.6897, 36.0783, 58.5094, 103.228, 193.318, 375.833", \
            "25.4709, 31.3268, 42.8033, 65.4397, 110.195, 199.531, 381.411", \
            "36.5139, 44.199, 56.2587, 79.0203, 124.142, 213.544, 392.292", \
            "52.9107, 63.9981, 80.9755, 106.169, 151.434, 241.473, 420.345", \
            "77.4367, 93.2344, 117.735, 153.947, 205.718, 296.264, 476.315", \
            "115.153, 137.459, 172.458, 224.721, 299.621, 405.312, 585.776", \
            "175.549, 206.638, 255.869, 330.016, 437.981, 590.622, 803.129" \
          );
        }
        fall_transition (delay_template_9x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "19.8368, 31.2547, 54.0598, 99.5917, 190.768, 373.302, 738.259", \
            "19.8461, 31.254, 54.0923, 99.6278, 190.833, 373.203, 738.036", \
            "20.4316, 31.429, 54.1078, 99.695, 190.88, 373.18, 737.357", \
            "23.5407, 33.614, 55.0619, 99.7641, 190.906, 373.189, 736.554", \
            "32.3567, 41.2575, 60.6992, 102.638, 191.371, 373.294, 737.546", \
            "48.208, 59.2369, 77.2256, 115.024, 197.952, 374.409, 737.815", \
            "73.3172, 88.5412, 112.133, 149.258, 223.892, 388.463, 740.507", \
            "113.144, 134.86, 168.133, 218.204, 293.69, 441.482, 770.381", \
            "177.9, 209.357, 256.961, 326.816, 428.649, 581.637, 877.586" \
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
            "15.9087, 23.1262, 37.3897, 65.9713, 123.241, 237.656, 466.457", \
            "17.0461, 24.354, 38.6471, 66.9048, 123.628, 238.166, 467.42", \
            "19.5175, 26.8908, 41.3172, 69.4616, 126.059, 239.5, 469.391", \
            "24.7604, 32.1366, 46.6168, 75.0782, 131.381, 244.692, 475.333", \
            "31.8375, 41.9392, 57.3959, 86.122, 143.147, 256.421, 482.837", \
            "40.2282, 54.5179, 76.1098, 108.004, 165.126, 278.917, 505.363", \
            "48.8098, 68.7934, 99.3714, 144.256, 209.067, 323.242, 550.643", \
            "55.0726, 82.5344, 125.276, 188.915, 280.532, 411.55, 639.393", \
            "53.3614, 90.7949, 149.523, 237.955, 367.693, 552.876, 815.705" \
          );
        }
        rise_transition (delay_template_9x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "24.6308, 40.0085, 70.7508, 132.238, 255.13, 500.979, 992.65", \
            "24.6479, 40.0122, 70.7387, 132.252, 255.293, 501.119, 992.822", \
            "25.3109, 40.1087, 70.7186, 132.264, 255.348, 501.399, 992.893", \
            "29.3438, 42.9101, 71.79, 132.162, 255.273, 501.202, 992.407", \
            "40.1907, 51.9946, 78.4544, 135.43, 255.519, 500.898, 992.627", \
            "56.4679, 72.3754, 97.5662, 149.739, 262.95, 502.069, 992.665", \
            "81.5256, 102.811, 136.128, 188.433, 292.395, 517.914, 995.233", \
            "120.883, 149.994, 194.915, 263.668, 369.662, 576.974, 1027.56", \
            "183.559, 223.667, 285.556, 378.914, 517.793, 731.922, 1148.09" \
          );
        }
        cell_fall (delay_template_9x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "13.454, 19.2132, 30.5078, 53.2256, 98.7814, 189.762, 371.704", \
            "14.9208, 20.799, 32.1616, 54.5841, 99.7411, 190.908, 372.955", \
            "17.98, 23.9481, 35.4734, 57.9571, 102.666, 192.8, 375.436", \
            "24.3775, 30.3987, 42.0348, 64.7844, 109.58, 199.032, 380.989", \
            "34.4387, 42.7862, 55.2798, 78.2334, 123.51, 213.045, 391.897", \
            "49.3571, 61.4101, 79.3207, 105.152, 150.61, 240.829, 419.843", \
            "71.687, 88.8981, 114.761, 152.081, 204.64, 295.407, 475.673", \
            "105.83, 130.276, 167.414, 221.374, 297.592, 404.211, 584.937", \
            "159.862, 194.235, 246.825, 324.018, 434.205, 588.421, 802.036" \
          );
        }
        fall_transition (delay_template_9x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "17.4316, 28.829, 51.5979, 97.1578, 188.138, 370.227, 734.379", \
            "17.4376, 28.8197, 51.5621, 97.1202, 188.199, 370.254, 734.568", \
            "17.8993, 28.8581, 51.5752, 97.0993, 188.224, 370.441, 734.656", \
            "21.1161, 31.0119, 52.3858, 97.0724, 188.269, 370.465, 733.803", \
            "30.268, 38.8538, 57.9967, 99.9166, 188.669, 370.499, 734.717", \
            "45.5767, 56.9054, 74.8668, 112.122, 194.869, 371.545, 735.044", \
            "69.9239, 85.6403, 109.658, 146.95, 220.979, 385.371, 737.658", \
            "108.862, 131.3, 165.28, 215.664, 291.133, 438.344, 766.688", \
            "171.988, 204.799, 253.466, 324.155, 426.439, 579.089, 873.544" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.31007;
      rise_capacitance : 0.309384;
      fall_capacitance : 0.310756;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.336666;
      rise_capacitance : 0.336627;
      fall_capacitance : 0.336705;
    }
  }
  cell (HB1xp67_ASAP7_75t_R) {
    area : 0.05832;
    cell_leakage_power : 537.242;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 627.128;
      when : "(!A)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 447.355;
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
        cell_rise (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "23.8549, 27.9967, 35.5697, 50.0943, 78.9378, 136.889, 252.868", \
            "25.3831, 29.5334, 37.1365, 51.6955, 80.4046, 138.084, 254.042", \
            "28.5202, 32.6624, 40.2874, 54.9296, 83.8119, 141.306, 256.346", \
            "34.8633, 38.9869, 46.6127, 61.2943, 90.1928, 147.478, 261.547", \
            "45.6018, 49.8448, 57.5377, 72.2423, 101.252, 158.826, 273.209", \
            "61.2052, 65.6975, 73.5531, 88.3872, 117.496, 175.229, 290.383", \
            "83.3542, 88.4692, 96.7576, 111.658, 140.711, 198.642, 313.982", \
            "114.315, 120.596, 130.065, 145.564, 174.617, 232.445, 347.951" \
          );
        }
        rise_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "15.6438, 23.1636, 38.4775, 69.5836, 132.328, 258.307, 510.526", \
            "15.6557, 23.1615, 38.4758, 69.5776, 132.325, 258.283, 510.537", \
            "15.6733, 23.1886, 38.4924, 69.5843, 132.323, 258.317, 510.5", \
            "15.8248, 23.2918, 38.5608, 69.6081, 132.333, 258.308, 510.449", \
            "17.3241, 24.4313, 39.3032, 70.0186, 132.485, 258.388, 510.551", \
            "20.3014, 26.9486, 41.2338, 71.3156, 133.331, 258.802, 510.539", \
            "25.7283, 31.8705, 45.019, 73.8839, 134.941, 259.712, 511.141", \
            "34.3747, 40.5461, 52.5066, 79.2396, 138.188, 261.571, 512.292" \
          );
        }
        cell_fall (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "26.7268, 30.4528, 36.8597, 48.5571, 71.3093, 116.658, 207.826", \
            "28.124, 31.8571, 38.2895, 50.0189, 72.6464, 117.875, 209.014", \
            "31.0765, 34.8052, 41.2552, 53.0462, 75.8139, 120.963, 211.689", \
            "37.1948, 40.9225, 47.3996, 59.2721, 82.1969, 127.54, 217.5", \
            "48.0361, 51.9409, 58.5289, 70.4473, 93.3965, 138.759, 228.805", \
            "62.6629, 66.9668, 74.0361, 86.383, 109.62, 155.114, 245.916", \
            "81.1849, 86.1115, 93.8759, 106.744, 130.155, 175.949, 266.892", \
            "103.577, 109.429, 118.362, 132.318, 156.29, 202.087, 293.155" \
          );
        }
        fall_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "13.8969, 19.3843, 30.3162, 52.3919, 97.1559, 187.568, 369.305", \
            "13.9072, 19.4032, 30.3329, 52.3965, 97.1371, 187.587, 369.355", \
            "13.937, 19.4291, 30.3492, 52.3883, 97.1152, 187.517, 369.389", \
            "14.0398, 19.5062, 30.3784, 52.4189, 97.1259, 187.606, 369.22", \
            "15.6831, 20.858, 31.3545, 52.9979, 97.4665, 187.774, 369.364", \
            "19.16, 24.2064, 34.3611, 55.3493, 98.9375, 188.578, 369.619", \
            "24.6561, 29.5526, 39.1969, 59.2445, 101.811, 190.281, 370.829", \
            "33.2414, 38.1262, 47.2687, 66.0315, 106.843, 193.593, 372.646" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.299898;
      rise_capacitance : 0.300078;
      fall_capacitance : 0.299719;
    }
  }
}
