library (racorr_L_aged_mean_tt_0p70v_25c) {
  comment : "NBTI-aged mean view (typical plus the second-order mean addition of the local threshold shift) written by racorr age from its own ngspice runs";
  delay_model : table_lookup;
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
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.2523, 15.3271, 23.2197, 38.6863, 69.4344, 130.995, 254.017", \
            "12.2072, 16.2674, 24.2117, 39.7689, 70.4869, 132.191, 256.162", \
            "14.6599, 18.6083, 26.4823, 42.0868, 72.9364, 134.865, 259.438", \
            "19.1631, 23.7625, 31.5623, 47.027, 77.9, 139.698, 262.896", \
            "25.8952, 31.7253, 41.5112, 57.5413, 88.1438, 149.516, 272.003", \
            "36.6187, 44.0189, 56.556, 76.9985, 109.542, 170.443, 292.82", \
            "54.4195, 63.9107, 79.879, 106.02, 147.823, 213.569, 335.027", \
            "84.7814, 97.1984, 117.816, 151.232, 204.889, 289.593, 421.434" \
          );
        }
        rise_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "18.7376, 27.0647, 43.7162, 77.0128, 143.634, 276.872, 543.354", \
            "18.765, 27.0288, 43.7103, 77.0341, 143.667, 276.893, 543.251", \
            "20.3442, 28.0212, 43.9883, 77.0382, 143.688, 276.905, 543.197", \
            "24.3855, 31.6001, 46.6686, 78.178, 143.655, 276.92, 543.334", \
            "31.426, 39.8205, 54.0551, 83.9628, 146.64, 277.166, 543.452", \
            "40.842, 51.0456, 68.9884, 98.886, 158.516, 283.436, 544.218", \
            "57.405, 69.4474, 90.6178, 126.961, 188.192, 307.72, 557.507", \
            "86.0854, 101.035, 126.499, 169.844, 243.214, 367.171, 606.11" \
          );
        }
        cell_fall (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.68766, 7.29352, 10.3912, 16.4907, 28.709, 53.2884, 102.464", \
            "6.88043, 8.50805, 11.6578, 17.7948, 29.9177, 54.4003, 103.81", \
            "8.60803, 10.7457, 14.1343, 20.3473, 32.5439, 56.9602, 106.284", \
            "10.4872, 13.453, 18.1641, 25.372, 37.6788, 62.1921, 110.793", \
            "12.214, 16.2991, 22.8443, 32.8317, 47.715, 72.4011, 121.007", \
            "12.8379, 18.4858, 27.5431, 41.4458, 62.1126, 92.4736, 141.815", \
            "10.1569, 17.9761, 30.5305, 49.8138, 78.5864, 120.638, 181.736", \
            "-0.56083, 10.2188, 27.5453, 54.2667, 94.2196, 152.746, 237.648" \
          );
        }
        fall_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.44309, 9.63312, 16.0474, 28.8663, 54.5197, 105.821, 208.305", \
            "7.16218, 10.1011, 16.2336, 28.8522, 54.518, 105.722, 208.104", \
            "9.44755, 12.0369, 17.6987, 29.7245, 54.6971, 105.629, 207.783", \
            "13.4325, 16.6623, 22.0944, 33.0793, 56.7913, 106.406, 207.895", \
            "20.0178, 24.0366, 30.8713, 42.3336, 64.0294, 110.917, 209.866", \
            "31.1593, 36.4667, 45.2034, 59.5012, 82.8633, 126.173, 219.307", \
            "49.8621, 57.2985, 69.0336, 87.4497, 116.627, 163.92, 250.394", \
            "81.1523, 92.0088, 108.774, 133.956, 171.973, 231.212, 325.824" \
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
            "12.4541, 16.4358, 24.2316, 39.6413, 70.3717, 131.935, 254.999", \
            "13.4476, 17.4463, 25.3088, 40.7897, 71.4974, 133.066, 256.98", \
            "15.464, 19.4314, 27.2931, 42.8627, 73.6965, 135.553, 259.655", \
            "18.9128, 23.4667, 31.445, 46.9815, 77.889, 139.694, 262.825", \
            "24.5074, 29.9088, 39.3109, 55.6074, 86.3985, 147.921, 270.6", \
            "34.0039, 40.6669, 52.0794, 71.3319, 104.107, 165.372, 288.057", \
            "49.9048, 58.4789, 72.8748, 96.5442, 135.539, 201.231, 323.348", \
            "76.6378, 87.9566, 106.725, 136.979, 185.506, 264.085, 395.351" \
          );
        }
        rise_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "18.7349, 27.0505, 43.7042, 77.0332, 143.678, 276.94, 543.376", \
            "18.7858, 27.0653, 43.7021, 77.0177, 143.646, 276.89, 543.269", \
            "19.9413, 27.8498, 44.0053, 77.0244, 143.643, 276.838, 543.187", \
            "23.1842, 30.5622, 46.0592, 78.0853, 143.672, 276.859, 543.286", \
            "29.9071, 37.81, 51.9952, 82.5267, 146.229, 277.266, 543.385", \
            "40.013, 48.8415, 65.1949, 94.8549, 155.529, 282.466, 544.151", \
            "56.9262, 67.182, 85.8876, 119.61, 180.133, 301.44, 554.818", \
            "85.3625, 98.0615, 120.585, 159.624, 228.238, 350.586, 593.143" \
          );
        }
        cell_fall (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.21517, 7.79747, 10.8817, 16.9723, 29.2071, 53.8134, 103.044", \
            "7.41939, 9.02763, 12.1513, 18.2712, 30.395, 54.9299, 104.528", \
            "9.43939, 11.3939, 14.6571, 20.8414, 33.0332, 57.5591, 107.151", \
            "11.8292, 14.5208, 18.9411, 25.9043, 38.1989, 62.7584, 111.537", \
            "14.3253, 18.018, 24.1332, 33.7202, 48.3005, 72.9378, 121.565", \
            "16.2088, 21.2727, 29.6703, 42.9428, 63.0936, 93.1085, 142.408", \
            "15.791, 22.7031, 34.2132, 52.4418, 80.3248, 121.717, 182.43", \
            "9.28116, 18.6766, 34.3794, 59.3409, 97.6536, 154.855, 238.875" \
          );
        }
        fall_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.5982, 10.7853, 17.2065, 30.0916, 55.8205, 107.345, 210.258", \
            "8.26249, 11.2551, 17.4386, 30.099, 55.8513, 107.212, 210.285", \
            "10.431, 13.1364, 18.8799, 30.9528, 56.0154, 107.292, 210.068", \
            "14.6773, 17.7744, 23.2186, 34.2893, 58.1163, 107.975, 210.206", \
            "21.6312, 25.4983, 32.1585, 43.5301, 65.4032, 112.565, 211.825", \
            "33.2443, 38.3305, 46.795, 60.8608, 84.1086, 127.719, 221.43", \
            "52.8275, 59.8373, 71.1746, 89.2264, 118.16, 165.168, 252.342", \
            "86.2652, 96.3127, 112.068, 136.359, 173.771, 232.593, 327.494" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.7957, 16.7844, 24.5961, 40.0208, 70.6824, 132.349, 255.445", \
            "13.747, 17.7603, 25.6363, 41.1375, 71.8404, 132.608, 254.845", \
            "15.481, 19.4615, 27.3459, 42.953, 73.8195, 134.296, 256.263", \
            "18.221, 22.5941, 30.5778, 46.1476, 77.1207, 138.284, 259.559", \
            "22.5137, 27.478, 36.4433, 52.6802, 83.5057, 145.151, 268.06", \
            "29.8896, 35.8293, 46.1966, 64.3968, 96.9402, 158.291, 281.106", \
            "42.4981, 50.0498, 62.7777, 84.0748, 120.674, 185.7, 307.898", \
            "63.3142, 73.29, 89.8251, 116.578, 160.072, 233.474, 363.202" \
          );
        }
        rise_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "18.7444, 27.062, 43.7153, 77.0517, 143.699, 276.971, 543.385", \
            "18.7769, 27.0641, 43.7181, 77.029, 143.667, 276.941, 543.434", \
            "19.5085, 27.5596, 43.8934, 77.0249, 143.64, 276.911, 543.432", \
            "21.8403, 29.4777, 45.3517, 77.8331, 143.74, 276.917, 543.427", \
            "27.4493, 35.1447, 49.9042, 81.1461, 145.768, 277.271, 543.354", \
            "37.6799, 45.6833, 61.2663, 91.2624, 153.075, 281.697, 544.453", \
            "55.2984, 64.2653, 81.1484, 113.065, 173.6, 296.725, 553.364", \
            "85.3819, 96.0965, 115.743, 150.928, 215.798, 337.989, 583.985" \
          );
        }
        cell_fall (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.52144, 8.17151, 11.3324, 17.4971, 29.7801, 54.4389, 103.709", \
            "7.74268, 9.4064, 12.6045, 18.787, 30.9504, 55.5158, 105.142", \
            "9.97627, 11.8687, 15.123, 21.3677, 33.6012, 58.1439, 107.699", \
            "12.7793, 15.346, 19.6239, 26.4529, 38.7886, 63.3474, 112.128", \
            "15.9052, 19.3968, 25.2576, 34.5753, 48.9384, 73.5559, 122.195", \
            "18.8706, 23.5754, 31.5397, 44.3528, 64.1159, 93.8202, 143.058", \
            "20.5647, 26.8559, 37.5475, 54.9259, 82.0546, 122.868, 183.203", \
            "18.2712, 26.7006, 41.0316, 64.3546, 101.074, 157, 240.194" \
          );
        }
        fall_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.80337, 11.9716, 18.3849, 31.2206, 56.8806, 108.322, 211.393", \
            "9.45214, 12.4677, 18.6136, 31.1974, 56.8793, 108.332, 211.496", \
            "11.5346, 14.2763, 20.0353, 32.0671, 57.1221, 108.42, 211.28", \
            "15.9878, 18.9915, 24.3274, 35.4803, 59.1845, 109.06, 211.498", \
            "23.2667, 26.9679, 33.4574, 44.6295, 66.5741, 113.72, 212.966", \
            "35.4796, 40.2682, 48.4521, 62.2174, 85.2151, 128.808, 222.662", \
            "56.2602, 62.7121, 73.5144, 91.0216, 119.548, 166.3, 253.471", \
            "92.5991, 101.677, 116.363, 139.489, 175.986, 234.208, 328.538" \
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
        cell_rise (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "6.16071, 8.92435, 14.2931, 24.854, 46.0399, 88.6961, 173.939", \
            "7.62188, 10.377, 15.7842, 26.4236, 47.4807, 89.785, 175.074", \
            "10.375, 13.4012, 18.8033, 29.5052, 50.6786, 92.7152, 177.323", \
            "14.4051, 18.6024, 24.9554, 35.6614, 56.9413, 99.1928, 183.203", \
            "20.4583, 26.2119, 34.9857, 47.9936, 69.3754, 111.813, 196.216", \
            "29.9166, 37.6924, 49.7356, 67.7599, 94.0655, 136.843, 221.581", \
            "45.3143, 55.8107, 72.102, 96.7569, 133.213, 186.201, 271.637", \
            "71.2892, 85.4834, 107.449, 140.787, 190.798, 264.159, 370.178" \
          );
        }
        rise_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "8.1939, 14.0779, 25.8506, 49.4177, 96.5309, 190.83, 379.337", \
            "8.87582, 14.3623, 25.8545, 49.4093, 96.534, 190.803, 379.406", \
            "10.9726, 15.9693, 26.7813, 49.6039, 96.5599, 190.769, 379.365", \
            "15.457, 20.3483, 30.2485, 51.701, 97.0035, 190.834, 379.357", \
            "21.9622, 28.6857, 39.0767, 58.8288, 101.516, 191.966, 379.402", \
            "32.0635, 41.074, 55.1064, 76.4934, 115.91, 201.231, 382.089", \
            "48.488, 60.4015, 79.1343, 107.851, 151.137, 230.253, 400.592", \
            "75.8874, 92.0643, 116.924, 155.302, 213.324, 300.592, 458.851" \
          );
        }
        cell_fall (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "4.99181, 7.09438, 11.188, 19.2887, 35.5714, 68.3367, 133.873", \
            "6.19352, 8.31537, 12.4527, 20.597, 36.7684, 69.2969, 134.8", \
            "7.72618, 10.5789, 14.9568, 23.1658, 39.4019, 71.6946, 136.766", \
            "9.44615, 13.3859, 19.3297, 28.2381, 44.5852, 76.9995, 141.551", \
            "10.9906, 16.404, 24.6423, 36.8145, 54.7923, 87.4437, 152.245", \
            "11.4836, 18.9014, 30.2466, 47.1457, 71.7847, 107.926, 173.142", \
            "8.94016, 19.072, 34.6326, 57.9011, 92.1106, 141.687, 214.084", \
            "-0.969786, 12.8337, 34.0901, 65.9932, 113.193, 182.019, 281.366" \
          );
        }
        fall_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "6.09328, 10.2065, 18.7733, 35.8946, 70.0968, 138.519, 275.397", \
            "7.01558, 10.8496, 19.0078, 35.885, 70.085, 138.542, 275.339", \
            "9.50619, 12.9165, 20.4767, 36.5639, 70.1462, 138.531, 275.394", \
            "13.3597, 17.6776, 24.8203, 39.7422, 71.7657, 138.77, 275.599", \
            "19.6561, 25.1409, 34.0419, 48.6213, 78.3844, 142.33, 276.051", \
            "29.9897, 37.2727, 48.7396, 66.9016, 96.3782, 155.58, 282.929", \
            "47.1789, 57.2446, 72.4996, 95.8941, 132.367, 191.504, 309.941", \
            "76.1961, 90.3247, 111.415, 142.579, 189.972, 263.669, 382.282" \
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
        cell_rise (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.16669, 9.22859, 13.2517, 21.261, 37.3054, 69.344, 133", \
            "8.62128, 10.6927, 14.7563, 22.7907, 38.6916, 70.3634, 133.909", \
            "11.589, 13.7383, 17.8007, 25.8324, 41.7124, 73.215, 136.855", \
            "16.2141, 19.1408, 23.9478, 32.0314, 47.9825, 79.6551, 143.727", \
            "23.3119, 27.2471, 33.7846, 44.1088, 60.5007, 92.3018, 156.094", \
            "34.7054, 39.9371, 48.7255, 62.7942, 84.3052, 117.464, 181.175", \
            "53.9237, 60.873, 72.5152, 91.288, 120.56, 164.609, 231.337" \
          );
        }
        rise_transition (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.41864, 13.8271, 22.6741, 40.3709, 75.7536, 146.457, 287.88", \
            "9.92684, 14.1026, 22.7098, 40.3539, 75.7544, 146.489, 287.814", \
            "11.8111, 15.6505, 23.7735, 40.7331, 75.7261, 146.481, 287.849", \
            "16.2276, 19.8843, 27.3306, 43.225, 76.7775, 146.472, 287.844", \
            "22.9706, 27.9057, 36.0637, 50.7094, 82.1794, 148.976, 287.985", \
            "33.3425, 39.9841, 50.8564, 68.2249, 97.6489, 160.214, 292.936", \
            "50.2355, 58.8832, 73.3667, 96.4382, 132.154, 191.326, 315.606" \
          );
        }
        cell_fall (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.74871, 7.51943, 10.9814, 17.8608, 31.5883, 59.344, 114.699", \
            "6.49012, 8.29457, 11.8068, 18.7303, 32.4588, 59.9432, 115.78", \
            "7.34942, 9.50946, 13.3086, 20.2936, 34.109, 61.5761, 116.836", \
            "8.24295, 10.9687, 15.5198, 23.2776, 37.2315, 64.849, 120.096", \
            "8.43361, 12.1435, 18.081, 27.5322, 43.1871, 71.1793, 126.54", \
            "6.56641, 11.6514, 19.762, 32.2699, 51.5878, 83.0931, 139.031", \
            "-0.0617067, 6.83031, 17.9262, 34.9831, 60.6634, 99.7288, 162.768" \
          );
        }
        fall_transition (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.24183, 10.9826, 18.5081, 33.5932, 63.7156, 124.021, 244.627", \
            "7.80347, 11.3988, 18.7202, 33.5624, 63.6205, 123.954, 244.645", \
            "9.53225, 12.7489, 19.7488, 34.231, 63.7818, 123.848, 244.641", \
            "12.5745, 16.1843, 22.931, 36.553, 65.313, 124.543, 244.66", \
            "18.4213, 22.3779, 29.6727, 43.3721, 70.418, 127.755, 245.669", \
            "28.96, 33.5904, 41.7947, 56.6792, 84.2649, 138.132, 251.801", \
            "46.2809, 52.3978, 62.9548, 80.4595, 110.749, 165.619, 272.67" \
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
        cell_rise (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.39752, 13.3412, 21.0981, 36.5319, 67.3461, 129.419, 253.39", \
            "10.5193, 14.4905, 22.3143, 37.8045, 68.6209, 130.159, 254.252", \
            "12.6513, 16.6411, 24.5016, 40.0735, 70.9949, 132.548, 255.729", \
            "15.8678, 20.6441, 28.845, 44.4462, 75.4768, 137.229, 260.29", \
            "20.6706, 26.6487, 36.5596, 53.2258, 84.2836, 146.213, 269.65", \
            "27.7732, 35.5636, 48.1528, 68.4654, 102.024, 164.007, 287.694", \
            "38.422, 48.8497, 65.4002, 91.2367, 132.257, 199.641, 323.383", \
            "54.2218, 68.3992, 90.6768, 124.884, 177.494, 259.966, 394.65" \
          );
        }
        rise_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "13.7579, 22.1763, 39.0305, 72.7375, 140.145, 274.961, 544.532", \
            "13.9605, 22.208, 39.0359, 72.7352, 140.141, 274.935, 544.53", \
            "15.1335, 23.0774, 39.424, 72.7445, 140.134, 274.9, 544.495", \
            "18.6308, 25.8733, 41.4423, 73.8161, 140.26, 274.923, 544.572", \
            "25.0843, 32.9696, 47.5449, 78.2498, 142.71, 275.347, 544.593", \
            "36.2199, 45.2567, 61.4905, 91.045, 152.048, 280.484, 545.576", \
            "54.5239, 65.6886, 84.877, 118.271, 177.792, 299.582, 556.023", \
            "84.8833, 99.662, 123.874, 163.785, 231.419, 351.389, 594.534" \
          );
        }
        cell_fall (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.26364, 11.4052, 17.5651, 29.787, 54.3008, 103.545, 202.005", \
            "9.45312, 12.6179, 18.8252, 31.0844, 55.4794, 104.462, 202.897", \
            "11.8559, 15.096, 21.3371, 33.665, 58.1282, 106.853, 204.836", \
            "15.2814, 19.5511, 26.4075, 38.7703, 63.3236, 112.171, 209.594", \
            "19.5587, 25.293, 34.54, 48.9581, 73.6086, 122.645, 220.333", \
            "24.6724, 32.3317, 44.8278, 64.3783, 93.953, 143.311, 241.267", \
            "30.4787, 40.6823, 57.3542, 83.5738, 123.699, 183.873, 282.618", \
            "36.0902, 49.7102, 71.8974, 106.887, 160.972, 242.428, 363.064" \
          );
        }
        fall_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.3767, 17.7673, 30.5629, 56.1719, 107.399, 209.786, 414.566", \
            "11.8449, 17.9713, 30.5726, 56.1698, 107.356, 209.8, 414.505", \
            "13.7228, 19.4223, 31.4141, 56.3054, 107.376, 209.791, 414.587", \
            "18.3491, 23.7006, 34.7876, 58.3522, 107.805, 209.783, 414.713", \
            "25.7658, 32.4374, 43.7184, 65.6213, 112.377, 210.903, 414.697", \
            "37.7604, 46.3191, 60.5094, 83.8312, 127.229, 220.224, 416.935", \
            "57.5151, 68.7584, 86.9863, 116.318, 163.497, 250.536, 436.363", \
            "90.7068, 106.017, 130.251, 167.957, 227.7, 323.64, 497.417" \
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
            "9.23527, 13.2504, 21.0654, 36.5064, 67.4006, 129.395, 253.355", \
            "10.4273, 14.4635, 22.3436, 37.8554, 68.6415, 130.376, 254.31", \
            "13.0813, 17.0703, 24.9607, 40.5578, 71.457, 132.925, 256.361", \
            "17.2103, 22.2961, 30.3986, 45.9851, 76.9926, 138.634, 261.496", \
            "23.0935, 29.8678, 40.5338, 57.0777, 88.0373, 149.847, 273.037", \
            "31.7363, 40.7175, 55.0477, 77.085, 110.454, 172.158, 295.551", \
            "44.8861, 56.8308, 75.8688, 105.344, 149.995, 217.205, 340.379", \
            "65.3179, 81.3491, 106.699, 145.874, 205.945, 296.127, 430.577" \
          );
        }
        rise_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "13.7608, 22.1795, 39.0283, 72.7351, 140.149, 274.967, 544.533", \
            "13.9888, 22.1743, 39.0315, 72.7267, 140.135, 274.925, 544.526", \
            "15.7965, 23.3825, 39.4209, 72.719, 140.115, 274.869, 544.482", \
            "20.4931, 27.3696, 42.2431, 73.9259, 140.141, 274.947, 544.544", \
            "27.7935, 36.4257, 50.439, 80.0294, 143.141, 275.115, 544.596", \
            "39.0619, 49.7826, 67.5128, 96.7334, 155.717, 281.384, 544.896", \
            "57.8057, 71.4144, 93.7243, 129.864, 188.883, 307.025, 558.151", \
            "89.2019, 107.177, 135.839, 181.455, 254.179, 373.438, 609.197" \
          );
        }
        cell_fall (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.7602, 10.9652, 17.1727, 29.4315, 53.9698, 103.167, 201.619", \
            "8.87217, 12.1085, 18.3849, 30.7016, 55.1388, 104.154, 202.539", \
            "11.0874, 14.4954, 20.814, 33.222, 57.7406, 106.511, 204.528", \
            "13.93, 18.5784, 25.7794, 38.233, 62.876, 111.784, 209.254", \
            "17.3756, 23.6281, 33.4063, 48.2735, 73.0595, 122.189, 219.939", \
            "21.1782, 29.605, 42.8685, 63.1055, 93.2075, 142.741, 240.799", \
            "24.56, 35.977, 53.9155, 81.2537, 122.266, 183.066, 282.038", \
            "25.4166, 40.9366, 65.2546, 102.295, 158.076, 240.756, 362.201" \
          );
        }
        fall_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.87684, 16.2668, 29.0693, 54.6575, 105.834, 208.168, 412.967", \
            "10.2705, 16.3772, 29.0829, 54.6816, 105.843, 208.233, 412.885", \
            "12.2569, 17.8487, 29.8204, 54.7665, 105.858, 208.271, 412.986", \
            "16.9519, 22.2821, 33.2126, 56.7432, 106.251, 208.187, 413.086", \
            "23.9954, 30.9175, 42.3089, 63.9837, 110.698, 209.233, 413.07", \
            "35.5291, 44.4033, 58.8965, 82.4092, 125.543, 218.508, 415.237", \
            "54.6297, 66.3654, 85.0085, 114.628, 162.027, 248.816, 434.644", \
            "86.4738, 102.722, 127.77, 166.213, 226.282, 322.437, 495.801" \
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
        cell_rise (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "13.8922, 16.2261, 20.4671, 28.5638, 44.6721, 77.0271, 141.186", \
            "15.0648, 17.3969, 21.6668, 29.8154, 45.8767, 77.97, 141.912", \
            "17.3624, 19.6862, 23.9527, 32.1101, 48.0881, 79.6976, 143.349", \
            "20.6469, 23.0372, 27.3884, 35.6001, 51.7025, 83.4826, 147.169", \
            "24.465, 26.9304, 31.3104, 39.5823, 55.8265, 87.9026, 151.768", \
            "28.3038, 30.9676, 35.4878, 43.7584, 59.9187, 92.1478, 156.053", \
            "30.6032, 33.6392, 38.5498, 47.037, 63.233, 95.3865, 159.396" \
          );
        }
        rise_transition (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.95781, 13.119, 21.6472, 38.994, 73.9767, 144.386, 285.356", \
            "8.95636, 13.1378, 21.6659, 38.9722, 73.9673, 144.38, 285.328", \
            "9.09553, 13.2418, 21.7273, 39.0273, 74.0245, 144.383, 285.326", \
            "9.99479, 13.9913, 22.2737, 39.3718, 74.167, 144.433, 285.286", \
            "11.2469, 15.0923, 23.1144, 40.0515, 74.6882, 144.791, 285.376", \
            "13.3212, 17.0135, 24.5624, 40.9828, 75.3907, 145.254, 285.735", \
            "16.7073, 20.4339, 27.6913, 43.3345, 76.859, 146.097, 286.32" \
          );
        }
        cell_fall (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "14.6054, 16.6545, 20.1583, 26.4999, 38.8895, 63.9104, 113.488", \
            "15.9968, 18.0487, 21.5788, 27.971, 40.3307, 65.1864, 114.249", \
            "18.9582, 21.0086, 24.5616, 31.0266, 43.4156, 67.7984, 116.53", \
            "24.3393, 26.4689, 30.0728, 36.5412, 48.892, 73.1636, 121.848", \
            "32.2941, 34.6105, 38.4468, 45.122, 57.6696, 82.3095, 131.369", \
            "44.2939, 46.8847, 51.0396, 57.9672, 70.6055, 95.4139, 144.546", \
            "63.1868, 66.1347, 70.8016, 78.2821, 91.2349, 116.006, 165.206" \
          );
        }
        fall_transition (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.79571, 10.8203, 16.946, 29.3796, 54.5871, 105.544, 207.784", \
            "7.84018, 10.907, 16.9853, 29.3979, 54.6364, 105.582, 207.751", \
            "7.94443, 11.0077, 17.0254, 29.4098, 54.6208, 105.645, 207.789", \
            "8.80576, 11.6891, 17.5685, 29.697, 54.8237, 105.642, 207.845", \
            "10.4269, 13.2667, 18.9789, 30.8208, 55.5873, 106.145, 207.914", \
            "12.9354, 15.7377, 21.2915, 32.6161, 56.9929, 107.135, 208.437", \
            "16.6607, 19.6071, 25.0695, 35.9812, 59.245, 108.744, 209.149" \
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
