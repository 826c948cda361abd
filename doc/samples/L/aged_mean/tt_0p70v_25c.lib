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
  lu_table_template (delay_template_7x7_1) {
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
            "10.4873, 13.453, 18.1641, 25.372, 37.6788, 62.1921, 110.793", \
            "12.2143, 16.2992, 22.8443, 32.8317, 47.715, 72.4011, 121.007", \
            "12.8381, 18.4859, 27.5431, 41.4458, 62.1126, 92.4736, 141.815", \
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
            "13.4316, 16.6617, 22.0944, 33.0793, 56.7913, 106.406, 207.895", \
            "20.0151, 24.0349, 30.8713, 42.3336, 64.0294, 110.917, 209.866", \
            "31.1573, 36.4655, 45.2034, 59.5012, 82.8633, 126.173, 219.307", \
            "49.8621, 57.2985, 69.0336, 87.4497, 116.627, 163.92, 250.394", \
            "81.1523, 92.0088, 108.774, 133.956, 171.973, 231.212, 325.824" \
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
            "18.241, 22.6051, 30.5778, 46.1476, 77.1207, 138.284, 259.559", \
            "22.5806, 27.5137, 36.4433, 52.6802, 83.5057, 145.151, 268.06", \
            "29.9496, 35.8607, 46.1966, 64.3968, 96.9402, 158.291, 281.106", \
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
            "21.7987, 29.4497, 45.3517, 77.8331, 143.74, 276.917, 543.427", \
            "27.3448, 35.0777, 49.9042, 81.1461, 145.768, 277.271, 543.354", \
            "37.6083, 45.6399, 61.2663, 91.2624, 153.075, 281.697, 544.453", \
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
            "12.7799, 15.3463, 19.6239, 26.4529, 38.7886, 63.3474, 112.128", \
            "15.9074, 19.398, 25.2576, 34.5753, 48.9384, 73.5559, 122.195", \
            "18.8726, 23.5764, 31.5397, 44.3528, 64.1159, 93.8202, 143.058", \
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
            "15.99, 18.9928, 24.3274, 35.4803, 59.1845, 109.06, 211.498", \
            "23.2733, 26.9717, 33.4574, 44.6295, 66.5741, 113.72, 212.966", \
            "35.4846, 40.271, 48.4521, 62.2174, 85.2151, 128.808, 222.662", \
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
        cell_rise (delay_template_7x7_1) {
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
        rise_transition (delay_template_7x7_1) {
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
        cell_fall (delay_template_7x7_1) {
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
        fall_transition (delay_template_7x7_1) {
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
        cell_rise (delay_template_7x7_1) {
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
        rise_transition (delay_template_7x7_1) {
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
        cell_fall (delay_template_7x7_1) {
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
        fall_transition (delay_template_7x7_1) {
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
