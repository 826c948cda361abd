library (racorr_L_typical_tt_0p70v_25c) {
  comment : "typical view written by racorr char from its own ngspice runs";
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
  cell (NOR3xp33_ASAP7_75t_L) {
    area : 0.0729;
    cell_leakage_power : 265.442;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 576.483;
      when : "(!A * !B * !C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 384.614;
      when : "(A * !B * !C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 369.812;
      when : "(!A * B * !C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 119.928;
      when : "(A * B * !C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 363.445;
      when : "(!A * !B * C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 119.451;
      when : "(A * !B * C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 118.575;
      when : "(!A * B * C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 71.2248;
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
            "9.88726, 13.4335, 20.3098, 33.7942, 60.6382, 114.333, 221.704", \
            "10.7744, 14.2979, 21.2063, 34.7671, 61.5649, 115.132, 222.462", \
            "13.0275, 16.437, 23.2678, 36.8429, 63.7257, 117.138, 224.888", \
            "16.3751, 20.663, 27.8721, 41.2929, 68.1539, 121.673, 228.303", \
            "21.4295, 26.7417, 35.8145, 50.7753, 77.3672, 130.791, 237.527", \
            "29.3146, 35.9432, 47.2577, 66.0653, 96.4738, 149.549, 256.039", \
            "41.8222, 50.3221, 64.5959, 88.1438, 126.518, 187.852, 293.875", \
            "62.031, 73.1996, 91.7186, 121.642, 169.817, 247.399, 370.61" \
          );
        }
        rise_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "17.1632, 24.6987, 39.7582, 69.8833, 130.122, 250.642, 491.625", \
            "17.4448, 24.7069, 39.7468, 69.8779, 130.131, 250.613, 491.698", \
            "19.3252, 26.1767, 40.413, 69.884, 130.144, 250.621, 491.616", \
            "23.6894, 30.1379, 43.66, 71.871, 130.49, 250.642, 491.643", \
            "30.0367, 38.3768, 51.6383, 78.6489, 134.768, 251.613, 491.646", \
            "39.7655, 49.1004, 65.9048, 94.4839, 148.542, 260.64, 493.998", \
            "57.5304, 68.4053, 87.6679, 121.547, 179.887, 288.46, 512.326", \
            "88.7445, 102.265, 125.42, 164.881, 233.163, 350.365, 568.091" \
          );
        }
        cell_fall (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.69982, 7.30923, 10.4095, 16.4995, 28.6823, 53.2268, 102.323", \
            "6.89705, 8.52091, 11.6698, 17.8035, 29.9066, 54.2279, 103.277", \
            "8.68759, 10.7933, 14.1566, 20.3616, 32.545, 56.67, 105.32", \
            "10.8051, 13.6723, 18.2913, 25.4315, 37.7177, 62.0147, 110.163", \
            "13.1944, 17.099, 23.4045, 33.1689, 47.9013, 72.4451, 120.871", \
            "15.4077, 20.7497, 29.373, 42.7227, 62.8478, 92.785, 141.892", \
            "16.2589, 23.5589, 35.3752, 53.7053, 81.2797, 122.179, 182.535", \
            "13.105, 23.0689, 39.2139, 64.3187, 102.226, 158.342, 240.812" \
          );
        }
        fall_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.43236, 9.61888, 16.0249, 28.8193, 54.4068, 105.651, 208.042", \
            "7.13842, 10.0737, 16.1954, 28.8012, 54.406, 105.594, 208.087", \
            "9.38757, 11.983, 17.6294, 29.6412, 54.5591, 105.571, 207.94", \
            "13.3977, 16.5656, 21.9575, 32.9743, 56.6658, 106.3, 207.876", \
            "20.225, 24.1231, 30.7917, 42.1258, 63.8222, 110.729, 209.58", \
            "32.0188, 37.144, 45.5238, 59.3382, 82.4291, 125.693, 218.833", \
            "52.1871, 59.3519, 70.6899, 88.2627, 116.601, 163.176, 249.446", \
            "86.9994, 97.3096, 113.452, 137.591, 173.87, 231.113, 324.554" \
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
            "11.0091, 14.4854, 21.2921, 34.7554, 61.5669, 115.293, 222.675", \
            "11.8011, 15.2926, 22.1569, 35.6753, 62.4824, 115.991, 223.389", \
            "13.4519, 16.92, 23.7741, 37.3516, 64.251, 117.742, 225.487", \
            "15.799, 19.9257, 27.2548, 40.767, 67.7064, 121.346, 228.144", \
            "19.812, 24.638, 33.1315, 47.9823, 74.8519, 128.437, 235.451", \
            "26.3992, 32.3044, 42.469, 59.7956, 89.5326, 143.138, 249.995", \
            "36.5597, 44.1659, 56.9671, 78.1176, 113.253, 172.804, 279.748", \
            "52.1668, 62.2163, 78.9516, 105.981, 149.344, 220.221, 339.425" \
          );
        }
        rise_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "17.183, 24.6924, 39.7438, 69.8643, 130.139, 250.615, 491.637", \
            "17.3913, 24.7562, 39.7568, 69.8719, 130.138, 250.633, 491.681", \
            "18.8701, 25.9264, 40.4021, 69.9281, 130.134, 250.638, 491.722", \
            "22.6935, 29.1372, 42.9314, 71.621, 130.607, 250.647, 491.648", \
            "29.1561, 36.5209, 49.7125, 76.9403, 134.049, 251.812, 491.65", \
            "39.5641, 47.6414, 62.78, 90.5053, 144.909, 258.786, 494.026", \
            "57.9984, 67.2488, 84.1638, 115.14, 171.771, 280.802, 508.345", \
            "90.2966, 101.637, 121.768, 156.912, 219.866, 333.773, 552.414" \
          );
        }
        cell_fall (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.25441, 7.83627, 10.9187, 16.9956, 29.2037, 53.7613, 102.901", \
            "7.46108, 9.06519, 12.1843, 18.2947, 30.3981, 54.732, 103.834", \
            "9.54116, 11.4681, 14.7085, 20.8758, 33.047, 57.1772, 106.144", \
            "12.165, 14.7682, 19.0973, 25.9909, 38.2561, 62.5298, 110.713", \
            "15.3473, 18.862, 24.7333, 34.0876, 48.5155, 72.9933, 121.421", \
            "18.9327, 23.6753, 31.6103, 44.2991, 63.8883, 93.4464, 142.49", \
            "22.3423, 28.7274, 39.4504, 56.6356, 83.1953, 123.354, 183.271", \
            "24.1541, 32.7163, 47.1561, 70.3478, 106.333, 160.835, 242.262" \
          );
        }
        fall_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.71331, 10.8994, 17.3007, 30.1517, 55.8466, 107.251, 209.984", \
            "8.38257, 11.3697, 17.5445, 30.1763, 55.8809, 107.162, 210.079", \
            "10.5311, 13.2336, 18.9739, 31.0394, 56.0665, 107.28, 210.002", \
            "14.8876, 17.901, 23.2747, 34.3432, 58.1433, 107.97, 210.017", \
            "22.1502, 25.847, 32.3069, 43.5209, 65.3831, 112.486, 211.535", \
            "34.6601, 39.4192, 47.465, 61.0401, 83.9021, 127.371, 221.055", \
            "56.267, 62.8523, 73.4691, 90.5178, 118.419, 164.679, 251.563", \
            "94.0331, 103.462, 118.406, 141.288, 176.608, 233.095, 326.486" \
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
            "11.3491, 14.8339, 21.6495, 35.1099, 61.8771, 115.675, 223.084", \
            "12.0584, 15.5629, 22.4435, 35.9795, 62.7656, 116.189, 223.606", \
            "13.313, 16.7935, 23.6725, 37.2893, 64.2367, 117.71, 225.613", \
            "14.8957, 18.8148, 26.0533, 39.6036, 66.6094, 120.356, 227.245", \
            "17.4892, 21.8952, 29.8731, 44.4048, 71.3801, 125.07, 232.27", \
            "21.8236, 27.0769, 36.2419, 52.3492, 81.3284, 135.023, 241.922", \
            "28.1951, 34.896, 46.2397, 65.1904, 97.6187, 155.439, 262.41", \
            "36.7092, 45.5436, 60.323, 84.3061, 123.133, 188.342, 303.83" \
          );
        }
        rise_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "17.1839, 24.6936, 39.7462, 69.8635, 130.14, 250.62, 491.649", \
            "17.2827, 24.731, 39.7542, 69.8744, 130.138, 250.638, 491.675", \
            "18.2894, 25.4948, 40.1744, 69.9065, 130.136, 250.638, 491.637", \
            "21.1919, 27.8485, 41.9945, 71.1735, 130.523, 250.663, 491.67", \
            "27.0833, 34.0427, 47.4805, 75.2331, 133.194, 251.68, 491.715", \
            "38.1806, 45.3068, 59.3658, 86.8793, 141.829, 257.311, 494.101", \
            "57.7905, 65.7481, 80.7685, 109.572, 165.065, 275.09, 505.515", \
            "93.0569, 102.318, 119.671, 151.172, 209.537, 321.086, 541.62" \
          );
        }
        cell_fall (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.59279, 8.23529, 11.3856, 17.5404, 29.805, 54.3993, 103.562", \
            "7.81663, 9.47132, 12.6586, 18.8275, 30.9689, 55.3467, 104.473", \
            "10.1089, 11.9706, 15.1962, 21.4201, 33.625, 57.781, 106.487", \
            "13.1382, 15.6222, 19.8047, 26.5609, 38.8594, 63.1377, 111.34", \
            "16.9789, 20.2838, 25.8958, 34.977, 49.1724, 73.6243, 122.062", \
            "21.7844, 26.151, 33.6073, 45.8072, 64.9472, 94.1835, 143.154", \
            "27.7106, 33.4241, 43.2781, 59.485, 85.1354, 124.604, 184.082", \
            "34.7953, 42.3061, 55.2325, 76.6075, 110.675, 163.501, 243.824" \
          );
        }
        fall_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.03827, 12.1775, 18.6032, 31.4364, 57.1208, 108.418, 211.16", \
            "9.69552, 12.6887, 18.8575, 31.442, 57.0975, 108.48, 211.288", \
            "11.7892, 14.5296, 20.2949, 32.2923, 57.3485, 108.541, 211.346", \
            "16.3839, 19.295, 24.5775, 35.6882, 59.4249, 109.198, 211.32", \
            "24.0609, 27.5878, 33.8389, 44.782, 66.7073, 113.765, 212.727", \
            "37.3624, 41.8178, 49.5252, 62.7092, 85.2738, 128.599, 222.406", \
            "60.7568, 66.7043, 76.6373, 92.9605, 120.163, 165.938, 252.858", \
            "102.446, 110.911, 124.498, 145.734, 179.544, 234.878, 327.796" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.528599;
      rise_capacitance : 0.528643;
      fall_capacitance : 0.528556;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.477126;
      rise_capacitance : 0.476427;
      fall_capacitance : 0.477824;
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.489355;
      rise_capacitance : 0.488389;
      fall_capacitance : 0.490321;
    }
  }
}
