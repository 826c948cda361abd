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
            "11.2523, 15.3289, 23.2197, 38.6728, 69.4344, 130.975, 254.017", \
            "12.2081, 16.265, 24.2078, 39.762, 70.4758, 131.847, 254.86", \
            "14.6599, 18.6072, 26.4823, 42.0893, 72.9364, 134.165, 259.438", \
            "19.1556, 23.7474, 31.56, 47.0213, 77.8918, 139.29, 261.529", \
            "25.8952, 31.7242, 41.5112, 57.5429, 88.1438, 149.553, 272.003", \
            "36.6279, 44.0356, 56.5714, 76.972, 109.52, 170.418, 292.831", \
            "54.4195, 63.9193, 79.879, 106.05, 147.823, 213.489, 335.027", \
            "84.7814, 97.1793, 117.816, 151.268, 204.889, 289.496, 421.434" \
          );
        }
        rise_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "18.7376, 27.0647, 43.7162, 77.042, 143.634, 276.893, 543.354", \
            "18.7578, 27.0343, 43.7201, 77.0153, 143.651, 276.868, 543.466", \
            "20.3442, 28.0163, 43.9883, 77.0078, 143.688, 276.884, 543.197", \
            "24.3683, 31.5761, 46.6395, 78.2021, 143.715, 276.882, 543.354", \
            "31.426, 39.7831, 54.0551, 83.9477, 146.64, 277.111, 543.452", \
            "40.871, 51.0135, 68.9261, 98.793, 158.539, 283.552, 544.03", \
            "57.405, 69.529, 90.6178, 126.951, 188.192, 307.711, 557.507", \
            "86.0854, 100.829, 126.499, 170.056, 243.214, 367.005, 606.11" \
          );
        }
        cell_fall (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.68766, 7.2919, 10.3912, 16.4837, 28.709, 53.2722, 102.464", \
            "6.88395, 8.50676, 11.6524, 17.7883, 29.9034, 54.3074, 103.41", \
            "8.60803, 10.7398, 14.1343, 20.3471, 32.5439, 56.7122, 106.284", \
            "10.4934, 13.4503, 18.1517, 25.3499, 37.7055, 62.0421, 110.312", \
            "12.2143, 16.3026, 22.8443, 32.8333, 47.715, 72.4109, 121.007", \
            "12.8423, 18.4931, 27.5533, 41.4623, 62.1818, 92.3966, 141.781", \
            "10.1569, 17.9935, 30.5305, 49.8337, 78.5864, 120.634, 181.736", \
            "-0.56083, 10.1558, 27.5453, 54.2816, 94.2196, 152.801, 237.648" \
          );
        }
        fall_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.44309, 9.64507, 16.0474, 28.8702, 54.5197, 105.705, 208.305", \
            "7.15362, 10.1072, 16.2415, 28.8796, 54.5186, 105.807, 208.189", \
            "9.44755, 12.0308, 17.6987, 29.6963, 54.6971, 105.818, 207.783", \
            "13.4219, 16.6091, 22.0893, 33.1134, 56.7213, 106.395, 208.418", \
            "20.0151, 24.0338, 30.8713, 42.3185, 64.0294, 110.893, 209.866", \
            "31.0791, 36.4254, 45.157, 59.4564, 82.5837, 126.186, 219.368", \
            "49.8621, 57.1898, 69.0336, 87.4372, 116.627, 163.819, 250.394", \
            "81.1523, 91.8465, 108.774, 133.949, 171.973, 231.053, 325.824" \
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
            "12.4541, 16.4279, 24.2316, 39.6435, 70.3717, 131.936, 254.999", \
            "13.4462, 17.4487, 25.3067, 40.7948, 71.4861, 132.813, 255.899", \
            "15.464, 19.4297, 27.2931, 42.8612, 73.6965, 134.963, 259.655", \
            "18.909, 23.4589, 31.4406, 46.9682, 77.8759, 139.358, 261.732", \
            "24.5298, 29.9103, 39.3109, 55.6083, 86.3985, 147.947, 270.6", \
            "34.0067, 40.6841, 52.0966, 71.32, 104.076, 165.333, 288.025", \
            "49.9048, 58.464, 72.8748, 96.5673, 135.539, 201.133, 323.348", \
            "76.6378, 87.9524, 106.725, 137.005, 185.506, 264.085, 395.351" \
          );
        }
        rise_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "18.7349, 27.0522, 43.7042, 77.0044, 143.678, 276.869, 543.376", \
            "18.8003, 27.0652, 43.7168, 77.0358, 143.702, 276.892, 543.407", \
            "19.9413, 27.8569, 44.0053, 77.0239, 143.643, 276.911, 543.187", \
            "23.1745, 30.5642, 46.0538, 78.1328, 143.776, 276.877, 543.368", \
            "29.8666, 37.7582, 51.9952, 82.526, 146.229, 277.276, 543.385", \
            "39.964, 48.8062, 65.1283, 94.7449, 155.502, 282.482, 544.529", \
            "56.9262, 67.3742, 85.8876, 119.548, 180.133, 301.321, 554.818", \
            "85.3625, 98.3186, 120.585, 159.568, 228.238, 350.128, 593.143" \
          );
        }
        cell_fall (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.21517, 7.79885, 10.8817, 16.9787, 29.2071, 53.8083, 103.044", \
            "7.41978, 9.02722, 12.155, 18.2788, 30.3923, 54.8078, 103.972", \
            "9.43939, 11.3871, 14.6571, 20.8499, 33.0332, 57.2085, 107.151", \
            "11.8329, 14.5247, 18.9309, 25.9017, 38.2204, 62.5593, 110.851", \
            "14.3246, 18.028, 24.1332, 33.7238, 48.3005, 72.9578, 121.565", \
            "16.2223, 21.2719, 29.6983, 42.9587, 63.097, 93.0306, 142.377", \
            "15.791, 22.6969, 34.2132, 52.4623, 80.3248, 121.711, 182.43", \
            "9.28116, 18.6991, 34.3794, 59.3397, 97.6536, 154.879, 238.875" \
          );
        }
        fall_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.5982, 10.7776, 17.2065, 30.0667, 55.8205, 107.285, 210.258", \
            "8.2728, 11.2714, 17.4389, 30.0767, 55.7766, 107.323, 210.165", \
            "10.431, 13.14, 18.8799, 30.9464, 56.0154, 107.272, 210.068", \
            "14.6933, 17.8019, 23.2197, 34.3483, 58.0903, 107.932, 210.259", \
            "21.6351, 25.4732, 32.1585, 43.5083, 65.4032, 112.458, 211.825", \
            "33.2474, 38.2863, 46.964, 60.8222, 84.077, 127.702, 221.235", \
            "52.8275, 59.8912, 71.1746, 89.1614, 118.16, 165.265, 252.342", \
            "86.2652, 96.2101, 112.068, 136.511, 173.771, 232.565, 327.494" \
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
            "12.7957, 16.792, 24.5961, 40.0196, 70.6824, 132.353, 255.445", \
            "13.7478, 17.7568, 25.6482, 41.1517, 71.8349, 133.008, 256.19", \
            "15.481, 19.4603, 27.3459, 42.9497, 73.8195, 135.071, 256.263", \
            "18.2141, 22.5868, 30.5835, 46.1566, 77.1306, 138.71, 261.087", \
            "22.5806, 27.4793, 36.4433, 52.6717, 83.5057, 145.138, 268.06", \
            "29.9049, 35.8576, 46.2275, 64.4018, 96.9295, 158.243, 281.164", \
            "42.4981, 50.0469, 62.7777, 84.1026, 120.674, 185.611, 307.898", \
            "63.3142, 73.277, 89.8251, 116.574, 160.072, 233.506, 363.202" \
          );
        }
        rise_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "18.7444, 27.0543, 43.7153, 77.0131, 143.699, 276.877, 543.385", \
            "18.7728, 27.0757, 43.6949, 77.0369, 143.679, 276.902, 543.392", \
            "19.5085, 27.5618, 43.8934, 77.0329, 143.64, 276.919, 543.432", \
            "21.8351, 29.4756, 45.3644, 77.8148, 143.729, 276.844, 543.346", \
            "27.3448, 35.1534, 49.9042, 81.1759, 145.768, 277.473, 543.354", \
            "37.709, 45.645, 61.2098, 91.1136, 153.014, 281.65, 544.376", \
            "55.2984, 64.2001, 81.1484, 112.996, 173.6, 296.71, 553.364", \
            "85.3819, 96.2051, 115.743, 150.999, 215.798, 337.619, 583.985" \
          );
        }
        cell_fall (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.52144, 8.17054, 11.3324, 17.4971, 29.7801, 54.4484, 103.709", \
            "7.74414, 9.40669, 12.6024, 18.7903, 30.9572, 55.404, 104.609", \
            "9.97627, 11.8626, 15.123, 21.3731, 33.6012, 57.8053, 107.699", \
            "12.7806, 15.3452, 19.6057, 26.4535, 38.7988, 63.1674, 111.463", \
            "15.9074, 19.406, 25.2576, 34.5747, 48.9384, 73.5871, 122.195", \
            "18.8989, 23.5931, 31.5666, 44.3657, 64.1015, 93.7429, 143.044", \
            "20.5647, 26.7777, 37.5475, 54.9604, 82.0546, 122.86, 183.203", \
            "18.2712, 26.6682, 41.0316, 64.3972, 101.074, 157.062, 240.194" \
          );
        }
        fall_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.80337, 11.9594, 18.3849, 31.2065, 56.8806, 108.414, 211.393", \
            "9.43856, 12.4525, 18.6206, 31.2498, 56.9278, 108.408, 211.331", \
            "11.5346, 14.2828, 20.0353, 32.12, 57.1221, 108.334, 211.28", \
            "15.9919, 18.9776, 24.3357, 35.5077, 59.2436, 109.094, 211.327", \
            "23.2733, 26.9852, 33.4574, 44.6253, 66.5741, 113.58, 212.966", \
            "35.4702, 40.3182, 48.5237, 62.2002, 85.2668, 128.771, 222.362", \
            "56.2602, 62.9812, 73.5144, 91.0313, 119.548, 166.319, 253.471", \
            "92.5991, 101.515, 116.363, 139.588, 175.986, 233.997, 328.538" \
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
            "6.16071, 8.92855, 14.2931, 24.8535, 46.0399, 88.6819, 173.939", \
            "7.624, 10.377, 15.7885, 26.4225, 47.4689, 89.8041, 175.04", \
            "10.375, 13.403, 18.8033, 29.5033, 50.6786, 92.7103, 177.323", \
            "14.4043, 18.5957, 24.9312, 35.6603, 56.9421, 99.1975, 183.159", \
            "20.4583, 26.2121, 34.9857, 47.9604, 69.3754, 111.816, 196.216", \
            "29.9212, 37.7103, 49.7513, 67.7335, 93.9927, 136.785, 221.541", \
            "45.3143, 55.8138, 72.102, 96.7575, 133.213, 186.056, 271.637", \
            "71.2892, 85.4779, 107.449, 140.819, 190.798, 264.153, 370.178" \
          );
        }
        rise_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "8.1939, 14.0637, 25.8506, 49.4147, 96.5309, 190.836, 379.337", \
            "8.87247, 14.3556, 25.8728, 49.4093, 96.5453, 190.802, 379.409", \
            "10.9726, 15.9687, 26.7813, 49.5778, 96.5599, 190.78, 379.365", \
            "15.4496, 20.3454, 30.2389, 51.6847, 97.075, 190.86, 379.336", \
            "21.9622, 28.6686, 39.0767, 58.7878, 101.516, 192.118, 379.402", \
            "32.076, 41.052, 55.0542, 76.4148, 115.889, 201.162, 382.025", \
            "48.488, 60.4175, 79.1343, 107.793, 151.137, 230.216, 400.592", \
            "75.8874, 91.8328, 116.924, 155.246, 213.324, 300.505, 458.851" \
          );
        }
        cell_fall (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "4.99181, 7.09318, 11.188, 19.2878, 35.5714, 68.3229, 133.873", \
            "6.18154, 8.31638, 12.451, 20.59, 36.7523, 69.3035, 135.138", \
            "7.72618, 10.5726, 14.9568, 23.1639, 39.4019, 71.6955, 136.766", \
            "9.44568, 13.3827, 19.3193, 28.2359, 44.5929, 77.0231, 141.581", \
            "10.9906, 16.4106, 24.6423, 36.7973, 54.7923, 87.4288, 152.245", \
            "11.4897, 18.9047, 30.2598, 47.1387, 71.7465, 107.886, 173.09", \
            "8.94016, 19.0705, 34.6326, 57.9143, 92.1106, 141.626, 214.084", \
            "-0.969786, 12.8226, 34.0901, 66.0093, 113.193, 182.037, 281.366" \
          );
        }
        fall_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "6.09328, 10.2293, 18.7733, 35.8721, 70.0968, 138.559, 275.397", \
            "7.0304, 10.8638, 19.0067, 35.8766, 70.1265, 138.525, 275.48", \
            "9.50619, 12.9474, 20.4767, 36.599, 70.1462, 138.58, 275.394", \
            "13.3728, 17.684, 24.8363, 39.7777, 71.807, 138.785, 275.429", \
            "19.6561, 25.1771, 34.0419, 48.639, 78.3844, 142.154, 276.051", \
            "29.9979, 37.2958, 48.7206, 66.779, 96.3301, 155.687, 283.065", \
            "47.1789, 57.1513, 72.4996, 95.8076, 132.367, 191.507, 309.941", \
            "76.1961, 90.28, 111.415, 142.723, 189.972, 263.427, 382.282" \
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
            "7.16669, 9.23111, 13.2517, 21.1742, 37.3054, 69.0666, 133", \
            "8.62393, 10.6956, 14.756, 22.7405, 38.5157, 70.2425, 135.21", \
            "11.589, 13.7406, 17.8007, 25.8339, 41.7124, 73.2083, 136.855", \
            "16.2138, 19.1309, 23.9251, 32.03, 47.9963, 79.6769, 143.717", \
            "23.3119, 27.2529, 33.7846, 44.0732, 60.5007, 92.3064, 156.094", \
            "34.711, 39.9514, 48.7298, 62.779, 84.2336, 117.434, 181.176", \
            "53.9237, 60.8694, 72.5152, 91.3035, 120.56, 164.472, 231.337" \
          );
        }
        rise_transition (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.41864, 13.8262, 22.6741, 40.3673, 75.7536, 146.455, 287.88", \
            "9.93156, 14.1151, 22.7226, 40.359, 75.7543, 146.494, 287.94", \
            "11.8111, 15.657, 23.7735, 40.7568, 75.7261, 146.501, 287.849", \
            "16.2707, 19.8967, 27.3316, 43.1348, 76.8458, 146.543, 287.888", \
            "22.9706, 27.9043, 36.0637, 50.7289, 82.1794, 149.048, 287.985", \
            "33.4602, 39.9887, 50.9047, 68.1736, 97.6604, 160.149, 292.845", \
            "50.2355, 58.8554, 73.3667, 96.4167, 132.154, 191.432, 315.606" \
          );
        }
        cell_fall (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.74871, 7.51867, 10.9814, 17.8694, 31.5883, 59.3421, 114.699", \
            "6.48771, 8.29041, 11.808, 18.7307, 32.4607, 59.9425, 114.8", \
            "7.34942, 9.50567, 13.3086, 20.2926, 34.109, 61.5815, 116.836", \
            "8.24358, 10.9659, 15.5135, 23.2662, 37.2804, 64.8469, 120.048", \
            "8.43361, 12.1395, 18.081, 27.5279, 43.1871, 71.1468, 126.54", \
            "6.57663, 11.659, 19.7818, 32.2629, 51.5789, 83.0699, 138.983", \
            "-0.0617067, 6.8409, 17.9262, 35.0262, 60.6634, 99.717, 162.768" \
          );
        }
        fall_transition (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.24183, 10.9722, 18.5081, 33.5533, 63.7156, 124.059, 244.627", \
            "7.79584, 11.3895, 18.74, 33.5829, 63.7121, 124.037, 244.614", \
            "9.53225, 12.7658, 19.7488, 34.2872, 63.7818, 124.059, 244.641", \
            "12.555, 16.196, 22.9773, 36.6284, 65.514, 124.741, 244.572", \
            "18.4213, 22.3209, 29.6727, 43.3736, 70.418, 127.746, 245.669", \
            "28.903, 33.514, 41.8272, 56.7092, 84.1543, 138.174, 251.763", \
            "46.2809, 52.579, 62.9548, 80.3802, 110.749, 165.494, 272.67" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.41057, 8.5748, 12.706, 20.7063, 36.72, 68.6436, 132.584", \
            "7.8019, 9.94468, 14.1137, 22.2005, 38.0612, 69.8362, 134.764", \
            "10.5177, 12.909, 17.0469, 25.1899, 41.1907, 72.7728, 136.467", \
            "14.5341, 17.8115, 22.9848, 31.2663, 47.3505, 79.1538, 143.258", \
            "20.7421, 25.1849, 32.2502, 43.0363, 59.7355, 91.657, 155.564", \
            "30.7214, 36.6882, 46.2549, 61.0382, 83.1065, 116.639, 180.525", \
            "47.3108, 55.3641, 68.2618, 88.2612, 118.543, 163.244, 230.516" \
          );
        }
        rise_transition (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.81772, 12.2324, 21.0744, 38.7297, 74.0643, 144.756, 286.157", \
            "8.35941, 12.4771, 21.0912, 38.7567, 74.0918, 144.781, 286.222", \
            "10.4335, 14.1337, 22.1422, 39.0751, 74.1177, 144.798, 286.105", \
            "14.8733, 18.643, 25.8396, 41.4946, 75.1082, 144.866, 286.08", \
            "21.2362, 26.4433, 34.8139, 49.2543, 80.5227, 147.261, 286.274", \
            "31.2146, 38.135, 49.2661, 66.908, 96.2417, 158.427, 291.036", \
            "47.6289, 56.8091, 71.6895, 94.965, 131.071, 190.013, 313.909" \
          );
        }
        cell_fall (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.58139, 7.38957, 10.8848, 17.772, 31.5576, 59.258, 114.618", \
            "6.66151, 8.48048, 12.0213, 18.9455, 32.6543, 60.1856, 115.785", \
            "8.00852, 10.4581, 14.3084, 21.2917, 35.0722, 62.4312, 117.605", \
            "9.39534, 12.6989, 17.9322, 25.9632, 39.8394, 67.3301, 122.484", \
            "10.3982, 14.8506, 21.9555, 32.8533, 49.2248, 76.9332, 132.219", \
            "9.96624, 15.9506, 25.5368, 40.3874, 62.6691, 95.7414, 151.318", \
            "5.7186, 13.8013, 26.7623, 46.8384, 77.1691, 122.294, 188.807" \
          );
        }
        fall_transition (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.23087, 10.9662, 18.5055, 33.5591, 63.7216, 124.065, 244.589", \
            "8.16276, 11.5849, 18.739, 33.5778, 63.7107, 124.033, 244.591", \
            "10.7639, 13.7478, 20.3687, 34.4778, 63.8747, 124.032, 244.675", \
            "14.4124, 18.4608, 24.9605, 38.0165, 65.9952, 124.478, 244.69", \
            "20.4164, 25.2422, 33.4729, 47.2868, 73.4822, 129.042, 245.623", \
            "30.7221, 36.8867, 46.8721, 63.7105, 91.8289, 144.2, 254.598", \
            "48.2079, 56.4061, 69.5381, 90.501, 124.344, 180.702, 285.182" \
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
            "9.39752, 13.3359, 21.0981, 36.5261, 67.3461, 129.414, 253.39", \
            "10.5247, 14.4891, 22.3188, 37.8027, 68.615, 130.165, 254.276", \
            "12.6513, 16.6492, 24.5016, 40.0784, 70.9949, 132.57, 255.729", \
            "15.8762, 20.6378, 28.8393, 44.4416, 75.48, 137.226, 261.05", \
            "20.6706, 26.6494, 36.5596, 53.2159, 84.2836, 146.239, 269.65", \
            "27.7926, 35.6001, 48.1773, 68.4383, 101.979, 164.006, 287.686", \
            "38.422, 48.854, 65.4002, 91.2741, 132.257, 199.525, 323.383", \
            "54.2218, 68.3752, 90.6768, 124.937, 177.494, 259.943, 394.65" \
          );
        }
        rise_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "13.7579, 22.1783, 39.0305, 72.7291, 140.145, 274.91, 544.532", \
            "13.9678, 22.2259, 39.0292, 72.7306, 140.128, 274.921, 544.508", \
            "15.1335, 23.0905, 39.424, 72.7365, 140.134, 274.958, 544.495", \
            "18.5982, 25.8688, 41.4421, 73.8307, 140.262, 274.933, 544.515", \
            "25.0843, 32.9694, 47.5449, 78.2864, 142.71, 275.302, 544.593", \
            "36.2455, 45.218, 61.4015, 91.0048, 152.049, 280.479, 545.502", \
            "54.5239, 65.7151, 84.877, 118.119, 177.792, 299.544, 556.023", \
            "84.8833, 99.536, 123.874, 163.751, 231.419, 351.206, 594.534" \
          );
        }
        cell_fall (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.26364, 11.405, 17.5651, 29.7882, 54.3008, 103.545, 202.005", \
            "9.45961, 12.6211, 18.827, 31.0881, 55.4811, 104.472, 202.914", \
            "11.8559, 15.1065, 21.3371, 33.6657, 58.1282, 106.867, 204.836", \
            "15.2846, 19.5307, 26.393, 38.7654, 63.3253, 112.194, 209.64", \
            "19.5587, 25.2939, 34.54, 48.8753, 73.6086, 122.652, 220.333", \
            "24.6922, 32.3609, 44.8484, 64.3141, 93.7907, 143.279, 241.281", \
            "30.4787, 40.6784, 57.3542, 83.6209, 123.699, 183.561, 282.618", \
            "36.0902, 49.6926, 71.8974, 106.931, 160.972, 242.401, 363.064" \
          );
        }
        fall_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.3767, 17.7582, 30.5629, 56.1761, 107.399, 209.804, 414.566", \
            "11.8567, 17.9755, 30.5856, 56.1863, 107.408, 209.783, 414.644", \
            "13.7228, 19.417, 31.4141, 56.3378, 107.376, 209.822, 414.587", \
            "18.3074, 23.6887, 34.7674, 58.3693, 107.921, 209.83, 414.56", \
            "25.7658, 32.4312, 43.7184, 65.5699, 112.377, 211.019, 414.697", \
            "37.7889, 46.2964, 60.3988, 83.6281, 127.266, 220.395, 417.336", \
            "57.5151, 68.7763, 86.9863, 116.175, 163.497, 250.586, 436.363", \
            "90.7068, 106.145, 130.251, 168.104, 227.7, 323.055, 497.417" \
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
            "9.23527, 13.2503, 21.0654, 36.5035, 67.4006, 129.395, 253.355", \
            "10.4281, 14.4622, 22.3452, 37.8544, 68.6375, 130.378, 254.334", \
            "13.0813, 17.0657, 24.9607, 40.5559, 71.457, 132.947, 256.361", \
            "17.2027, 22.2735, 30.3974, 45.9819, 76.9861, 138.644, 261.532", \
            "23.0935, 29.8682, 40.5338, 57.072, 88.0373, 149.852, 273.037", \
            "31.7547, 40.7568, 55.0691, 77.0296, 110.431, 172.158, 295.593", \
            "44.8861, 56.8444, 75.8688, 105.367, 149.995, 217.146, 340.379", \
            "65.3179, 81.3316, 106.699, 145.964, 205.945, 295.9, 430.577" \
          );
        }
        rise_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "13.7608, 22.1822, 39.0283, 72.7253, 140.149, 274.906, 544.533", \
            "13.9947, 22.1949, 39.0304, 72.7407, 140.12, 274.936, 544.499", \
            "15.7965, 23.3612, 39.4209, 72.7486, 140.115, 274.982, 544.482", \
            "20.4857, 27.3561, 42.2633, 73.9964, 140.184, 274.907, 544.565", \
            "27.7935, 36.4334, 50.439, 80.0715, 143.141, 275.094, 544.596", \
            "39.0756, 49.7678, 67.5047, 96.5784, 155.749, 281.491, 545.322", \
            "57.8057, 71.456, 93.7243, 129.66, 188.883, 306.992, 558.151", \
            "89.2019, 107.166, 135.839, 181.55, 254.179, 373.19, 609.197" \
          );
        }
        cell_fall (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.7602, 10.9659, 17.1727, 29.4324, 53.9698, 103.171, 201.619", \
            "8.87533, 12.1099, 18.3879, 30.7056, 55.1393, 104.162, 202.564", \
            "11.0874, 14.5017, 20.814, 33.2216, 57.7406, 106.528, 204.528", \
            "13.931, 18.5579, 25.7482, 38.229, 62.8782, 111.804, 209.297", \
            "17.3756, 23.6352, 33.4063, 48.185, 73.0595, 122.194, 219.939", \
            "21.191, 29.6279, 42.8906, 63.04, 93.0556, 142.719, 240.813", \
            "24.56, 35.9879, 53.9155, 81.3097, 122.266, 182.772, 282.038", \
            "25.4166, 40.9288, 65.2546, 102.342, 158.076, 240.757, 362.201" \
          );
        }
        fall_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.87684, 16.2719, 29.0693, 54.6679, 105.834, 208.244, 412.967", \
            "10.282, 16.3825, 29.0669, 54.6503, 105.865, 208.215, 413.03", \
            "12.2569, 17.8471, 29.8204, 54.7666, 105.858, 208.208, 412.986", \
            "16.9133, 22.2499, 33.1897, 56.738, 106.289, 208.267, 412.929", \
            "23.9954, 30.8763, 42.3089, 63.9635, 110.698, 209.403, 413.07", \
            "35.5562, 44.3631, 58.7761, 82.2291, 125.685, 218.684, 415.701", \
            "54.6297, 66.37, 85.0085, 114.602, 162.027, 249.015, 434.644", \
            "86.4738, 102.708, 127.77, 166.231, 226.282, 321.787, 495.801" \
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
            "13.8922, 16.2212, 20.4671, 28.5704, 44.6721, 77.042, 141.186", \
            "15.0607, 17.3956, 21.6726, 29.8348, 45.8833, 77.9574, 141.906", \
            "17.3624, 19.6796, 23.9527, 32.119, 48.0881, 79.7023, 143.349", \
            "20.6345, 23.0304, 27.3703, 35.584, 51.6589, 83.4921, 147.055", \
            "24.465, 26.9402, 31.3104, 39.5723, 55.8265, 87.8933, 151.768", \
            "28.3307, 30.9935, 35.5084, 43.773, 59.9597, 92.151, 156.089", \
            "30.6032, 33.6177, 38.5498, 47.0539, 63.233, 95.4803, 159.396" \
          );
        }
        rise_transition (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.95781, 13.1402, 21.6472, 38.9838, 73.9767, 144.399, 285.356", \
            "8.97781, 13.1303, 21.6364, 38.9838, 73.9897, 144.373, 285.365", \
            "9.09553, 13.2394, 21.7273, 39.0193, 74.0245, 144.354, 285.326", \
            "9.89405, 13.9397, 22.1927, 39.3327, 74.1988, 144.49, 285.368", \
            "11.2469, 15.0495, 23.1144, 39.9897, 74.6882, 144.874, 285.376", \
            "13.3017, 16.8808, 24.7163, 41.1777, 75.3769, 145.295, 285.794", \
            "16.7073, 20.2156, 27.6913, 43.3913, 76.859, 146.664, 286.32" \
          );
        }
        cell_fall (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "14.6054, 16.6496, 20.1583, 26.5007, 38.8895, 64.0146, 113.488", \
            "16.0002, 18.0472, 21.5748, 27.9796, 40.3487, 65.1627, 114.276", \
            "18.9582, 21.0114, 24.5616, 31.0233, 43.4156, 67.7849, 116.53", \
            "24.3198, 26.4415, 30.0443, 36.5116, 48.8479, 73.1244, 121.86", \
            "32.2941, 34.6204, 38.4468, 45.1286, 57.6696, 82.2869, 131.369", \
            "44.363, 46.9239, 51.0851, 58.0219, 70.7032, 95.448, 144.629", \
            "63.1868, 66.103, 70.8016, 78.3002, 91.2349, 116.054, 165.206" \
          );
        }
        fall_transition (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.79571, 10.8866, 16.946, 29.3077, 54.5871, 105.442, 207.784", \
            "7.82995, 10.8617, 16.9266, 29.3019, 54.5261, 105.517, 207.74", \
            "7.94443, 10.9316, 17.0254, 29.3911, 54.6208, 105.44, 207.789", \
            "8.7762, 11.7415, 17.5389, 29.7358, 54.6479, 105.686, 207.821", \
            "10.4269, 13.3514, 18.9789, 30.8664, 55.5873, 106.249, 207.914", \
            "12.6849, 15.8242, 21.1577, 32.7524, 56.8132, 106.865, 208.451", \
            "16.6607, 19.5577, 25.0695, 35.8174, 59.245, 108.313, 209.149" \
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
