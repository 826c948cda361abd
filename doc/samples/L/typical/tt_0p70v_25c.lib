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
  cell (INVx1_ASAP7_75t_L) {
    area : 0.04374;
    cell_leakage_power : 337.542;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 291.504;
      when : "(!A)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 383.579;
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
            "5.57911, 8.07344, 12.9307, 22.5036, 41.6891, 80.3129, 157.53", \
            "6.88971, 9.36706, 14.2569, 23.8823, 42.9597, 81.3092, 158.516", \
            "9.03155, 12.0334, 16.9431, 26.6136, 45.7808, 83.8857, 160.543", \
            "11.9848, 16.0014, 22.2134, 32.0852, 51.343, 89.5956, 165.69", \
            "16.2202, 21.5558, 29.9043, 42.5706, 62.3822, 100.794, 177.206", \
            "22.4603, 29.5315, 40.6312, 57.6876, 83.2818, 122.988, 199.671", \
            "31.8233, 41.3012, 56.0613, 78.7545, 113.24, 164.702, 244.149", \
            "46.2847, 59.0132, 78.8306, 109.058, 154.966, 224.337, 327.548" \
          );
        }
        rise_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "7.62451, 12.9439, 23.7817, 45.4595, 88.7943, 175.439, 348.857", \
            "8.50231, 13.455, 23.9121, 45.4462, 88.8083, 175.476, 348.729", \
            "10.8504, 15.362, 25.1494, 45.9126, 88.7698, 175.5, 348.811", \
            "15.1607, 20.1432, 29.1067, 48.6093, 89.9058, 175.484, 348.84", \
            "21.524, 28.0667, 38.5482, 56.6487, 95.5121, 177.833, 348.934", \
            "31.8916, 40.2694, 53.87, 75.1959, 111.698, 189.227, 353.852", \
            "49.2668, 60.2747, 77.7925, 105.406, 148.541, 221.736, 376.922", \
            "79.4373, 94.0678, 116.997, 152.674, 208.591, 295.239, 442.106" \
          );
        }
        cell_fall (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "4.97992, 7.08539, 11.1804, 19.2785, 35.5335, 68.2602, 133.724", \
            "6.1899, 8.3063, 12.4414, 20.5817, 36.7311, 69.2237, 134.657", \
            "7.79625, 10.6066, 14.9629, 23.157, 39.372, 71.6297, 136.861", \
            "9.79739, 13.5964, 19.4281, 28.2724, 44.5841, 76.9475, 141.41", \
            "12.1291, 17.2474, 25.1618, 37.0629, 54.8982, 87.4483, 152.118", \
            "14.4907, 21.3931, 32.0819, 48.2617, 72.3257, 108.139, 173.168", \
            "16.0861, 25.388, 39.8312, 61.715, 94.4419, 142.845, 214.602", \
            "15.0831, 27.566, 47.0276, 76.6361, 120.96, 186.795, 283.91" \
          );
        }
        fall_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "6.0974, 10.2045, 18.7526, 35.8434, 70.0638, 138.445, 275.284", \
            "7.03293, 10.8606, 18.9957, 35.8596, 70.0506, 138.471, 275.215", \
            "9.51734, 12.9209, 20.4471, 36.5489, 70.0896, 138.471, 275.292", \
            "13.3366, 17.601, 24.7443, 39.6855, 71.7303, 138.606, 275.318", \
            "19.7662, 25.0931, 33.8699, 48.4139, 78.1908, 142.076, 275.602", \
            "30.6258, 37.5718, 48.5843, 66.4101, 95.798, 155.155, 282.584", \
            "49.1089, 58.5798, 73.0525, 95.5772, 131.416, 190.591, 309.405", \
            "81.2397, 94.4303, 114.283, 144.091, 189.57, 261.842, 380.41" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.637856;
      rise_capacitance : 0.637646;
      fall_capacitance : 0.638067;
    }
  }
  cell (NAND2xp5_ASAP7_75t_L) {
    area : 0.05832;
    cell_leakage_power : 300.139;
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
      value : 291.107;
      when : "(A * !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 283.626;
      when : "(!A * B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 511.545;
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
            "6.4724, 8.33807, 11.9767, 19.1478, 33.5315, 62.487, 120.328", \
            "7.78001, 9.6467, 13.3146, 20.5338, 34.82, 63.5124, 121.186", \
            "10.2331, 12.3586, 16.0338, 23.2888, 37.6501, 66.1581, 123.746", \
            "13.7677, 16.5661, 21.2392, 28.8208, 43.2349, 71.8659, 129.463", \
            "19.0649, 22.7046, 28.8689, 38.8203, 54.3871, 83.121, 140.762", \
            "27.394, 32.1177, 40.1168, 53.2142, 73.8579, 105.494, 163.041", \
            "40.9773, 47.1879, 57.5989, 74.6062, 101.742, 143.859, 207.725" \
          );
        }
        rise_transition (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.7095, 12.7189, 20.8271, 37.0876, 69.5729, 134.545, 264.483", \
            "9.43002, 13.21, 21.0397, 37.0852, 69.5845, 134.526, 264.459", \
            "11.5644, 15.0533, 22.3915, 37.7533, 69.6669, 134.547, 264.492", \
            "16.0006, 19.7046, 26.4211, 40.845, 71.3647, 134.833, 264.499", \
            "22.6739, 27.4625, 35.5584, 49.2428, 77.8284, 138.557, 265.008", \
            "33.5212, 39.667, 49.9937, 66.9722, 94.9173, 151.808, 272.461", \
            "51.9622, 59.8206, 73.1494, 94.8701, 129.779, 186.052, 299.117" \
          );
        }
        cell_fall (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.73415, 7.51147, 10.976, 17.8552, 31.5602, 59.2589, 114.49", \
            "6.4745, 8.27966, 11.7942, 18.7169, 32.4348, 59.8711, 115.324", \
            "7.3774, 9.52116, 13.3075, 20.2863, 34.0958, 61.5208, 116.678", \
            "8.48059, 11.1404, 15.6233, 23.3268, 37.2642, 64.8074, 119.934", \
            "9.33507, 12.8781, 18.6132, 27.8607, 43.3635, 71.2183, 126.415", \
            "9.18265, 13.9226, 21.583, 33.5607, 52.3809, 83.4813, 139.142", \
            "6.27217, 12.609, 22.9077, 38.9832, 63.4879, 101.472, 163.691" \
          );
        }
        fall_transition (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.22097, 10.95, 18.4581, 33.5367, 63.6645, 123.893, 244.342", \
            "7.80023, 11.3878, 18.6945, 33.5546, 63.6657, 123.92, 244.364", \
            "9.55001, 12.7612, 19.748, 34.2666, 63.9041, 123.903, 244.342", \
            "12.641, 16.2303, 22.928, 36.5533, 65.3835, 124.505, 244.364", \
            "18.8244, 22.6077, 29.7351, 43.3322, 70.3431, 127.608, 245.369", \
            "29.9886, 34.3892, 42.3447, 56.8463, 84.055, 137.798, 251.435", \
            "48.5935, 54.6343, 64.6258, 81.4266, 110.988, 165.114, 272.112" \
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
            "5.8079, 7.75598, 11.4834, 18.7285, 33.1362, 62.1051, 119.949", \
            "7.06973, 8.99031, 12.7431, 20.0538, 34.4107, 63.1457, 120.885", \
            "9.18605, 11.5559, 15.369, 22.7119, 37.1668, 65.7527, 123.391", \
            "12.1524, 15.2746, 20.308, 28.1416, 42.657, 71.3994, 129.056", \
            "16.58, 20.6773, 27.3448, 37.7771, 53.698, 82.5417, 140.285", \
            "23.3309, 28.7695, 37.5675, 51.4143, 72.6977, 104.774, 162.448", \
            "33.8107, 41.1325, 52.8814, 71.2169, 99.5178, 142.521, 206.947" \
          );
        }
        rise_transition (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.19463, 11.2564, 19.3656, 35.6153, 68.0896, 133.056, 262.937", \
            "7.99215, 11.6981, 19.503, 35.6134, 68.0753, 133.032, 262.926", \
            "10.3307, 13.6566, 20.8799, 36.2574, 68.1092, 133.021, 262.917", \
            "14.6156, 18.5585, 25.0643, 39.3572, 69.8312, 133.212, 262.937", \
            "20.9116, 25.9236, 34.2765, 47.9241, 76.2862, 136.955, 263.454", \
            "31.391, 37.7809, 48.5077, 65.7348, 93.6809, 150.295, 270.808", \
            "49.19, 57.6209, 71.4148, 93.4102, 128.63, 185.039, 297.608" \
          );
        }
        cell_fall (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.55575, 7.3637, 10.869, 17.7448, 31.529, 59.1713, 114.436", \
            "6.64433, 8.45972, 11.9927, 18.9248, 32.6172, 60.1158, 115.315", \
            "8.07416, 10.4884, 14.3064, 21.2802, 35.0468, 62.3647, 117.441", \
            "9.78639, 12.9613, 18.0733, 26.0147, 39.8524, 67.2688, 122.331", \
            "11.6697, 15.8538, 22.6324, 33.2259, 49.4169, 76.9923, 132.113", \
            "13.2623, 18.8245, 27.8193, 41.9134, 63.528, 96.1636, 151.4", \
            "13.4439, 20.872, 32.8706, 51.6523, 80.4357, 124.131, 189.691" \
          );
        }
        fall_transition (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.22056, 10.9407, 18.4647, 33.5392, 63.6654, 123.889, 244.34", \
            "8.17254, 11.5673, 18.7283, 33.5346, 63.6714, 123.928, 244.364", \
            "10.7387, 13.7355, 20.3548, 34.4368, 63.8251, 123.934, 244.321", \
            "14.394, 18.404, 24.8505, 37.9711, 65.819, 124.444, 244.308", \
            "20.6131, 25.2731, 33.317, 47.0697, 73.1264, 128.736, 245.132", \
            "31.6091, 37.4138, 47.0866, 63.4348, 91.4082, 143.697, 254.18", \
            "50.5956, 58.324, 70.8213, 90.7876, 123.821, 179.721, 284.145" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.504206;
      rise_capacitance : 0.508883;
      fall_capacitance : 0.49953;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.534152;
      rise_capacitance : 0.534093;
      fall_capacitance : 0.534211;
    }
  }
  cell (NOR2xp33_ASAP7_75t_L) {
    area : 0.05832;
    cell_leakage_power : 194.177;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 194.655;
      when : "(!A * !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 246.223;
      when : "(A * !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 256.33;
      when : "(!A * B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 79.5012;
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
            "8.31717, 11.7839, 18.6074, 32.1813, 59.2824, 113.831, 222.821", \
            "9.22274, 12.7079, 19.5906, 33.2034, 60.3046, 114.493, 223.487", \
            "10.7991, 14.4583, 21.3574, 35.046, 62.2343, 116.4, 225.884", \
            "12.8665, 17.2776, 24.8792, 38.5995, 65.876, 120.172, 228.515", \
            "15.6266, 21.1039, 30.2517, 45.6414, 73.0823, 127.509, 235.986", \
            "19.0699, 26.1163, 37.5893, 56.2496, 87.2171, 142.039, 250.739", \
            "22.6203, 31.9929, 46.974, 70.5784, 108.296, 170.412, 280.011", \
            "24.6947, 37.3591, 57.4627, 88.5577, 136.566, 212.432, 336.83" \
          );
        }
        rise_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.5721, 20.1943, 35.4717, 66.0274, 127.108, 249.35, 493.744", \
            "12.9613, 20.3729, 35.4803, 66.0211, 127.122, 249.334, 493.797", \
            "14.3982, 21.4904, 36.1643, 66.1813, 127.137, 249.319, 493.79", \
            "18.2657, 24.8026, 38.6738, 67.772, 127.587, 249.321, 493.777", \
            "24.8763, 32.1844, 45.7198, 73.1104, 131.002, 250.481, 493.76", \
            "36.4967, 44.7685, 59.8884, 87.4899, 142.072, 257.439, 496.141", \
            "56.1323, 66.3964, 84.0279, 115.071, 170.807, 279.891, 510.444", \
            "89.6798, 103.276, 125.552, 162.256, 225.197, 337.306, 555.752" \
          );
        }
        cell_fall (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.27434, 11.4053, 17.5425, 29.7182, 54.1342, 103.161, 201.204", \
            "9.47364, 12.621, 18.8023, 31.0143, 55.3136, 104.1, 202.117", \
            "11.948, 15.1378, 21.3304, 33.6013, 57.9609, 106.501, 204.034", \
            "15.605, 19.7414, 26.4836, 38.7551, 63.1881, 111.838, 208.865", \
            "20.6674, 26.1001, 35.035, 49.1445, 73.5996, 122.376, 219.619", \
            "27.8889, 34.968, 46.6852, 65.4052, 94.3625, 143.28, 240.731", \
            "38.4728, 47.7516, 63.0496, 87.5906, 126.008, 184.746, 282.616", \
            "54.4427, 66.6793, 86.8025, 118.879, 169.235, 247.15, 365.473" \
          );
        }
        fall_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.5115, 17.8777, 30.6386, 56.1883, 107.225, 209.347, 413.511", \
            "11.9936, 18.087, 30.6607, 56.1776, 107.223, 209.343, 413.5", \
            "13.8436, 19.5319, 31.4769, 56.3181, 107.248, 209.312, 413.469", \
            "18.4359, 23.7324, 34.801, 58.3407, 107.657, 209.348, 413.504", \
            "25.9724, 32.4543, 43.5778, 65.4271, 112.13, 210.386, 413.422", \
            "38.5828, 46.6326, 60.2549, 83.2019, 126.682, 219.631, 415.708", \
            "60.058, 70.4935, 87.5691, 115.759, 162.303, 249.166, 434.819", \
            "97.2796, 111.541, 133.949, 169.307, 226.57, 320.698, 494.451" \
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
            "8.17363, 11.6939, 18.558, 32.1337, 59.3032, 113.791, 222.768", \
            "9.25413, 12.7828, 19.6993, 33.3225, 60.3875, 114.693, 223.619", \
            "11.4972, 15.1261, 22.0376, 35.7254, 62.8704, 116.93, 226.332", \
            "14.407, 19.2429, 26.8945, 40.5627, 67.782, 121.966, 230.018", \
            "18.3161, 24.6109, 34.724, 50.4315, 77.621, 131.887, 240.147", \
            "23.5258, 31.7091, 44.9193, 65.6668, 97.4406, 151.742, 260.13", \
            "30.2324, 41.0489, 58.3205, 85.4678, 127.53, 191.449, 299.95", \
            "38.3995, 52.8689, 75.8042, 111.437, 166.53, 251.257, 379.474" \
          );
        }
        rise_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.564, 20.2003, 35.475, 66.0284, 127.107, 249.35, 493.746", \
            "13.067, 20.3455, 35.4759, 66.0201, 127.125, 249.329, 493.796", \
            "15.2101, 21.9605, 36.2692, 66.0763, 127.141, 249.302, 493.794", \
            "20.4275, 26.4446, 39.7928, 68.1452, 127.497, 249.358, 493.744", \
            "27.0425, 35.3306, 48.8262, 75.4349, 131.889, 250.229, 493.745", \
            "38.5837, 48.5904, 65.5144, 93.4712, 146.758, 259.427, 495.676", \
            "58.4462, 70.9816, 91.6529, 126.02, 182.581, 289.459, 514.4", \
            "92.657, 109.2, 135.574, 177.891, 247.057, 360.771, 574.57" \
          );
        }
        cell_fall (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.734, 10.9446, 17.1463, 29.3649, 53.7957, 102.796, 200.831", \
            "8.84692, 12.0771, 18.3466, 30.6305, 54.972, 103.787, 201.768", \
            "11.1257, 14.4924, 20.7786, 33.146, 57.574, 106.162, 203.685", \
            "14.2114, 18.7213, 25.8136, 38.1904, 62.7298, 111.451, 208.519", \
            "18.445, 24.3859, 33.8446, 48.419, 73.0247, 121.907, 219.221", \
            "24.2201, 32.0966, 44.6187, 64.0482, 93.5741, 142.685, 240.25", \
            "31.9558, 42.5073, 59.2013, 85.0067, 124.44, 183.878, 282.003", \
            "42.1486, 56.359, 78.7958, 113.275, 165.738, 245.193, 364.473" \
          );
        }
        fall_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.84316, 16.2156, 28.9666, 54.4705, 105.517, 207.567, 411.692", \
            "10.2464, 16.321, 28.9762, 54.4908, 105.502, 207.583, 411.658", \
            "12.2034, 17.7838, 29.6927, 54.5467, 105.517, 207.569, 411.643", \
            "16.8071, 22.1007, 33.029, 56.5209, 105.908, 207.549, 411.7", \
            "23.9128, 30.6601, 41.9584, 63.6129, 110.258, 208.563, 411.552", \
            "35.9455, 44.3795, 58.3897, 81.6259, 124.859, 217.759, 413.743", \
            "56.3526, 67.4981, 85.2054, 113.857, 160.833, 247.445, 432.914", \
            "91.2117, 106.523, 130.235, 166.77, 224.77, 319.289, 492.73" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.340663;
      rise_capacitance : 0.339931;
      fall_capacitance : 0.341394;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.367425;
      rise_capacitance : 0.367486;
      fall_capacitance : 0.367364;
    }
  }
  cell (HB1xp67_ASAP7_75t_L) {
    area : 0.05832;
    cell_leakage_power : 338.139;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 353.816;
      when : "(!A)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 322.461;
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
            "13.0667, 15.2011, 19.0562, 26.4004, 41.034, 70.3991, 128.499", \
            "14.2425, 16.382, 20.2672, 27.6624, 42.2228, 71.2646, 129.064", \
            "16.5652, 18.6897, 22.5629, 29.9277, 44.3414, 72.8711, 130.334", \
            "19.9144, 22.1063, 26.055, 33.4865, 48.0318, 76.713, 134.268", \
            "24.1858, 26.4692, 30.4606, 37.9315, 52.5919, 81.5847, 139.363", \
            "29.4026, 31.8911, 36.0733, 43.5757, 58.1812, 87.2738, 145.063", \
            "35.096, 37.9172, 42.5263, 50.3581, 65.0777, 94.2013, 152.046" \
          );
        }
        rise_transition (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.41277, 12.206, 19.9987, 35.8459, 68.0097, 132.597, 262.057", \
            "8.41312, 12.2354, 20.0002, 35.8577, 67.9589, 132.614, 262.049", \
            "8.61607, 12.3688, 20.0925, 35.9176, 68.0209, 132.62, 261.956", \
            "9.45965, 13.1272, 20.6521, 36.2581, 68.1952, 132.638, 261.993", \
            "10.7873, 14.2689, 21.5793, 37.0182, 68.7538, 133.105, 262.183", \
            "13.026, 16.4184, 23.3472, 38.2196, 69.546, 133.624, 262.414", \
            "16.5619, 20.0447, 26.7913, 40.9917, 71.4695, 134.906, 263.169" \
          );
        }
        cell_fall (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "13.7007, 15.7037, 19.1628, 25.501, 37.8914, 62.8915, 112.28", \
            "14.9515, 16.9604, 20.4559, 26.851, 39.2313, 63.9848, 113.058", \
            "17.5657, 19.5707, 23.0712, 29.4841, 41.8111, 66.1375, 114.818", \
            "21.843, 23.949, 27.552, 34.0059, 46.3672, 70.6576, 119.436", \
            "27.8158, 30.0637, 33.8411, 40.4853, 53.044, 77.6619, 126.678", \
            "36.46, 38.9118, 42.9579, 49.8098, 62.4186, 87.1751, 136.227", \
            "49.2384, 52.0135, 56.4995, 63.8459, 76.7432, 101.534, 150.637" \
          );
        }
        fall_transition (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.60192, 10.6592, 16.7266, 29.1426, 54.3729, 105.238, 207.424", \
            "7.62287, 10.679, 16.762, 29.1419, 54.2937, 105.175, 207.406", \
            "7.76029, 10.7682, 16.8332, 29.1856, 54.3637, 105.247, 207.357", \
            "8.76043, 11.685, 17.5353, 29.6578, 54.5789, 105.39, 207.412", \
            "10.2492, 13.1137, 18.8039, 30.744, 55.4305, 106.034, 207.558", \
            "12.5204, 15.3537, 20.8899, 32.3437, 56.5672, 106.685, 208.009", \
            "16.0654, 18.8762, 24.5154, 35.4403, 58.8902, 108.33, 208.796" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.321399;
      rise_capacitance : 0.321324;
      fall_capacitance : 0.321474;
    }
  }
}
