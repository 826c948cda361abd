library (racorr_L_mean_tt_0p70v_25c) {
  comment : "mean view (typical plus the second-order mean addition of the local threshold shift) written by racorr char from its own ngspice runs";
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
            "9.90479, 13.4595, 20.3519, 33.8688, 60.7693, 114.579, 222.181", \
            "10.7944, 14.3253, 21.2473, 34.835, 61.7085, 115.445, 223.158", \
            "13.0531, 16.4688, 23.3105, 36.9064, 63.8917, 117.536, 225.828", \
            "16.4095, 20.7024, 27.9192, 41.354, 68.3625, 122.195, 229.538", \
            "21.4825, 26.8022, 35.8863, 50.8644, 77.6038, 131.303, 238.622", \
            "29.3988, 36.0405, 47.3726, 66.2057, 96.7637, 150.075, 257.013", \
            "41.9578, 50.4831, 64.7879, 88.3765, 126.875, 188.386, 294.697", \
            "62.2484, 73.4695, 92.0481, 122.044, 170.222, 247.821, 371.066" \
          );
        }
        rise_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "17.1793, 24.7228, 39.7987, 69.9573, 130.295, 251.044, 492.55", \
            "17.4614, 24.7309, 39.7863, 69.949, 130.299, 251.005, 492.602", \
            "19.3439, 26.2021, 40.4523, 69.9522, 130.307, 251.003, 492.499", \
            "23.7128, 30.1671, 43.7015, 71.9381, 130.648, 251.014, 492.507", \
            "30.1012, 38.4503, 51.7254, 78.7635, 134.97, 251.999, 492.42", \
            "39.897, 49.241, 66.0645, 94.6711, 148.807, 261.054, 494.687", \
            "57.7874, 68.6662, 87.9449, 121.852, 180.26, 288.934, 512.948", \
            "89.244, 102.752, 125.908, 165.381, 233.714, 350.96, 568.677" \
          );
        }
        cell_fall (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.70638, 7.31977, 10.4268, 16.5298, 28.7347, 53.3255, 102.518", \
            "6.90507, 8.53232, 11.6865, 17.8299, 29.9543, 54.3214, 103.471", \
            "8.69766, 10.8058, 14.1725, 20.3832, 32.5899, 56.7626, 105.518", \
            "10.8173, 13.6838, 18.3023, 25.4422, 37.7599, 62.1132, 110.378", \
            "13.2118, 17.1162, 23.4219, 33.187, 47.9568, 72.5572, 121.087", \
            "15.4319, 20.7756, 29.4012, 42.7545, 62.9229, 92.9199, 142.119", \
            "16.2901, 23.5974, 35.4222, 53.7631, 81.3797, 122.335, 182.769", \
            "13.1375, 23.1238, 39.2935, 64.4268, 102.352, 158.491, 240.994" \
          );
        }
        fall_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.44186, 9.63384, 16.051, 28.8686, 54.4936, 105.807, 208.326", \
            "7.14874, 10.0894, 16.2225, 28.8527, 54.503, 105.782, 208.456", \
            "9.40084, 12.0017, 17.6595, 29.6963, 54.6665, 105.79, 208.395", \
            "13.4162, 16.5916, 21.9959, 33.0381, 56.7879, 106.552, 208.416", \
            "20.2562, 24.1631, 30.8462, 42.2052, 63.9462, 110.95, 210.011", \
            "32.0733, 37.2089, 45.6054, 59.4472, 82.5717, 125.896, 219.164", \
            "52.2844, 59.461, 70.8181, 88.4205, 116.778, 163.379, 249.689", \
            "87.1756, 97.4974, 113.66, 137.83, 174.097, 231.313, 324.695" \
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
            "11.0316, 14.513, 21.33, 34.8133, 61.6753, 115.509, 223.12", \
            "11.827, 15.3227, 22.1956, 35.7309, 62.609, 116.279, 224.049", \
            "13.4848, 16.956, 23.8166, 37.4076, 64.4052, 118.118, 226.386", \
            "15.8441, 19.9727, 27.3061, 40.8277, 67.908, 121.847, 229.329", \
            "19.8784, 24.7075, 33.2072, 48.0694, 75.0814, 128.934, 236.517", \
            "26.4998, 32.4124, 42.5882, 59.9326, 89.817, 143.66, 250.97", \
            "36.7113, 44.3373, 57.1633, 78.347, 113.617, 173.364, 280.631", \
            "52.3864, 62.4879, 79.2821, 106.381, 149.798, 220.754, 340.085" \
          );
        }
        rise_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "17.2113, 24.7339, 39.8123, 69.9875, 130.37, 251.061, 492.517", \
            "17.4152, 24.794, 39.8238, 70.0006, 130.375, 251.083, 492.553", \
            "18.891, 25.962, 40.4687, 70.0625, 130.377, 251.093, 492.587", \
            "22.7124, 29.1728, 43.0006, 71.7642, 130.857, 251.106, 492.505", \
            "29.2255, 36.6118, 49.8419, 77.1491, 134.36, 252.3, 492.412", \
            "39.7195, 47.8205, 63.0057, 90.8156, 145.306, 259.316, 494.695", \
            "58.3159, 67.5871, 84.5498, 115.617, 172.312, 281.407, 508.934", \
            "90.9307, 102.277, 122.447, 157.675, 220.649, 334.528, 552.946" \
          );
        }
        cell_fall (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.2637, 7.85062, 10.9415, 17.0348, 29.2655, 53.8682, 103.096", \
            "7.47146, 9.08033, 12.2068, 18.3303, 30.455, 54.8327, 104.026", \
            "9.55271, 11.4841, 14.7306, 20.9077, 33.1012, 57.2763, 106.34", \
            "12.1758, 14.782, 19.1152, 26.0145, 38.3086, 62.6345, 110.925", \
            "15.3624, 18.8819, 24.7592, 34.1216, 48.5829, 73.1119, 121.634", \
            "18.9529, 23.7035, 31.6481, 44.3489, 63.9767, 93.5882, 142.714", \
            "22.3665, 28.7658, 39.5049, 56.7092, 83.3068, 123.516, 183.504", \
            "24.1747, 32.7632, 47.2312, 70.455, 106.459, 160.987, 242.449" \
          );
        }
        fall_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.72945, 10.9218, 17.3355, 30.2111, 55.9582, 107.468, 210.415", \
            "8.39544, 11.3894, 17.5784, 30.2405, 55.9967, 107.378, 210.491", \
            "10.5414, 13.2523, 19.009, 31.1102, 56.1867, 107.496, 210.396", \
            "14.8939, 17.9205, 23.3158, 34.4269, 58.2723, 108.186, 210.392", \
            "22.1734, 25.8872, 32.3734, 43.6326, 65.525, 112.686, 211.827", \
            "34.7181, 39.4987, 47.5767, 61.2046, 84.0802, 127.568, 221.27", \
            "56.3966, 63.008, 73.6639, 90.7734, 118.664, 164.897, 251.707", \
            "94.3087, 103.765, 118.754, 141.705, 176.966, 233.35, 326.541" \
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
            "11.3629, 14.855, 21.684, 35.1715, 61.9884, 115.89, 223.517", \
            "12.0772, 15.5883, 22.481, 36.0407, 62.9169, 116.548, 224.451", \
            "13.3412, 16.8274, 23.7167, 37.3535, 64.4418, 118.238, 226.908", \
            "14.9419, 18.8652, 26.1115, 39.6765, 66.8981, 121.108, 229.061", \
            "17.5568, 21.9688, 29.9565, 44.5054, 71.6959, 125.794, 233.871", \
            "21.9262, 27.1908, 36.3713, 52.5021, 81.7002, 135.751, 243.338", \
            "28.3508, 35.0766, 46.4503, 65.4403, 98.065, 156.17, 263.619", \
            "36.9377, 45.8298, 60.6733, 84.7324, 123.629, 188.94, 304.594" \
          );
        }
        rise_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "17.1957, 24.7187, 39.7999, 69.981, 130.36, 251.044, 492.486", \
            "17.2968, 24.7562, 39.8027, 69.9739, 130.332, 251.029, 492.476", \
            "18.3067, 25.5208, 40.2183, 69.9879, 130.304, 250.995, 492.401", \
            "21.2147, 27.8769, 42.035, 71.2381, 130.667, 250.986, 492.398", \
            "27.1836, 34.1486, 47.6002, 75.3782, 133.425, 252.069, 492.38", \
            "38.4223, 45.5425, 59.6079, 87.1356, 142.166, 257.774, 494.706", \
            "58.3082, 66.2278, 81.2236, 110.008, 165.562, 275.655, 506.07", \
            "94.1348, 103.279, 120.532, 151.927, 210.303, 321.828, 542.144" \
          );
        }
        cell_fall (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.60352, 8.24937, 11.4055, 17.5716, 29.8593, 54.502, 103.767", \
            "7.82868, 9.48649, 12.6789, 18.8572, 31.0202, 55.4436, 104.669", \
            "10.1226, 11.9875, 15.2176, 21.4491, 33.6762, 57.8769, 106.68", \
            "13.1519, 15.6391, 19.8259, 26.5881, 38.9131, 63.2394, 111.54", \
            "17.001, 20.3105, 25.9284, 35.0178, 49.2427, 73.7401, 122.262", \
            "21.8209, 26.1944, 33.6593, 45.8705, 65.0423, 94.3232, 143.364", \
            "27.7721, 33.4962, 43.3628, 59.5854, 85.2622, 124.767, 184.298", \
            "34.8996, 42.427, 55.3722, 76.7697, 110.835, 163.662, 243.99" \
          );
        }
        fall_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.02783, 12.171, 18.6049, 31.4589, 57.1952, 108.622, 211.683", \
            "9.68896, 12.6873, 18.8661, 31.4739, 57.1757, 108.667, 211.726", \
            "11.7869, 14.534, 20.3114, 32.3348, 57.4308, 108.71, 211.7", \
            "16.3885, 19.309, 24.6062, 35.7459, 59.5141, 109.349, 211.589", \
            "24.1204, 27.6532, 33.9158, 44.8794, 66.8271, 113.927, 212.948", \
            "37.5366, 41.9859, 49.6925, 62.8807, 85.4521, 128.786, 222.585", \
            "61.173, 67.0822, 76.9807, 93.2667, 120.449, 166.183, 253.002", \
            "103.372, 111.722, 125.193, 146.296, 180.026, 235.232, 327.906" \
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
            "5.58257, 8.08007, 12.9434, 22.5288, 41.736, 80.4053, 157.718", \
            "6.89576, 9.37639, 14.2719, 23.9086, 43.0086, 81.4071, 158.72", \
            "9.04284, 12.0481, 16.9632, 26.6433, 45.8358, 83.9945, 160.77", \
            "12.0065, 16.0263, 22.243, 32.1221, 51.4111, 89.7261, 165.954", \
            "16.2524, 21.5936, 29.9497, 42.627, 62.4691, 100.935, 177.456", \
            "22.5074, 29.5894, 40.7029, 57.778, 83.4015, 123.152, 199.915", \
            "31.8887, 41.3897, 56.177, 78.904, 113.407, 164.895, 244.383", \
            "46.3652, 59.1448, 79.0188, 109.313, 155.196, 224.542, 327.725" \
          );
        }
        rise_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "7.63924, 12.9647, 23.8123, 45.5032, 88.8808, 175.612, 349.205", \
            "8.51631, 13.4741, 23.9407, 45.4903, 88.8957, 175.651, 349.082", \
            "10.8651, 15.381, 25.1772, 45.9575, 88.8581, 175.678, 349.17", \
            "15.177, 20.1643, 29.1362, 48.6571, 89.9961, 175.664, 349.205", \
            "21.5773, 28.126, 38.6155, 56.727, 95.6328, 178.038, 349.294", \
            "32.0153, 40.3974, 54.0035, 75.3296, 111.868, 189.467, 354.212", \
            "49.5269, 60.5306, 78.0421, 105.635, 148.806, 222.045, 377.3", \
            "79.968, 94.5674, 117.458, 153.067, 209.017, 295.687, 442.544" \
          );
        }
        cell_fall (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "4.98452, 7.09256, 11.1924, 19.3002, 35.5739, 68.34, 133.887", \
            "6.19669, 8.31551, 12.4549, 20.6034, 36.7714, 69.3044, 134.826", \
            "7.8069, 10.6197, 14.9795, 23.1799, 39.4152, 71.7155, 137.041", \
            "9.81489, 13.6155, 19.4498, 28.298, 44.6346, 77.0465, 141.612", \
            "12.1538, 17.2753, 25.1943, 37.1021, 54.9628, 87.5556, 152.309", \
            "14.5244, 21.4339, 32.1318, 48.324, 72.4128, 108.262, 173.352", \
            "16.1272, 25.4459, 39.9087, 61.817, 94.5581, 142.982, 214.77", \
            "15.1187, 27.6416, 47.1474, 76.8073, 121.108, 186.917, 284.002" \
          );
        }
        fall_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "6.09557, 10.2072, 18.7681, 35.893, 70.1386, 138.549, 275.403", \
            "7.03592, 10.8682, 19.0142, 35.9042, 70.1183, 138.567, 275.329", \
            "9.5283, 12.9356, 20.47, 36.5892, 70.1505, 138.559, 275.401", \
            "13.3616, 17.6287, 24.7756, 39.7236, 71.7854, 138.685, 275.424", \
            "19.8026, 25.1344, 33.9189, 48.4742, 78.2645, 142.167, 275.694", \
            "30.6811, 37.6363, 48.6632, 66.5119, 95.905, 155.264, 282.665", \
            "49.1959, 58.6845, 73.1841, 95.7509, 131.586, 190.737, 309.479", \
            "81.3808, 94.6059, 114.509, 144.394, 189.847, 262.058, 380.483" \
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
            "6.48219, 8.35236, 11.999, 19.1856, 33.5972, 62.6108, 120.573", \
            "7.79273, 9.66323, 13.3376, 20.5688, 34.8806, 63.6269, 121.417", \
            "10.2512, 12.3794, 16.0588, 23.3215, 37.708, 66.268, 123.969", \
            "13.794, 16.5922, 21.2658, 28.849, 43.292, 71.9773, 129.689", \
            "19.1071, 22.7489, 28.9168, 38.8742, 54.4699, 83.2516, 140.985", \
            "27.463, 32.1958, 40.2065, 53.3197, 73.9883, 105.66, 163.271", \
            "41.0913, 47.3295, 57.772, 74.8181, 101.955, 144.081, 207.961" \
          );
        }
        rise_transition (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.72181, 12.7376, 20.8589, 37.1464, 69.6829, 134.758, 264.9", \
            "9.45099, 13.2356, 21.0744, 37.1357, 69.6841, 134.728, 264.876", \
            "11.5995, 15.0894, 22.4311, 37.7962, 69.7562, 134.739, 264.908", \
            "16.062, 19.7611, 26.4711, 40.8824, 71.4456, 135.015, 264.915", \
            "22.7698, 27.5533, 35.6431, 49.3147, 77.9421, 138.76, 265.396", \
            "33.6759, 39.8155, 50.1375, 67.1065, 95.0872, 152.046, 272.831", \
            "52.2219, 60.0708, 73.3957, 95.1121, 130.053, 186.365, 299.491" \
          );
        }
        cell_fall (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.74643, 7.52507, 10.9925, 17.8775, 31.6076, 59.3632, 114.722", \
            "6.48898, 8.2949, 11.8116, 18.7386, 32.4794, 59.9659, 115.533", \
            "7.39509, 9.5392, 13.3268, 20.3085, 34.1395, 61.6095, 116.867", \
            "8.50208, 11.1617, 15.6452, 23.3502, 37.3093, 64.8939, 120.109", \
            "9.36759, 12.9106, 18.6464, 27.896, 43.4226, 71.3167, 126.59", \
            "9.23225, 13.9731, 21.6356, 33.617, 52.4633, 83.6026, 139.328", \
            "6.34652, 12.6877, 22.9924, 39.0764, 63.6065, 101.626, 163.899" \
          );
        }
        fall_transition (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.24218, 10.9733, 18.4824, 33.5539, 63.711, 124.011, 244.628", \
            "7.82603, 11.4161, 18.7254, 33.5824, 63.7236, 124.043, 244.625", \
            "9.58514, 12.7974, 19.7873, 34.306, 63.9736, 124.03, 244.579", \
            "12.6922, 16.282, 22.9813, 36.6069, 65.4663, 124.638, 244.576", \
            "18.8929, 22.684, 29.8276, 43.4554, 70.498, 127.807, 245.595", \
            "30.0856, 34.5117, 42.5094, 57.0861, 84.3186, 138.081, 251.679", \
            "48.7308, 54.8392, 64.9278, 81.8822, 111.44, 165.534, 272.39" \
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
            "5.81886, 7.76981, 11.5026, 18.7582, 33.1926, 62.2195, 120.189", \
            "7.08337, 9.00659, 12.7643, 20.0842, 34.4663, 63.2553, 121.112", \
            "9.20387, 11.5768, 15.3944, 22.7455, 37.2254, 65.8626, 123.612", \
            "12.1754, 15.3013, 20.3401, 28.1817, 42.7241, 71.5179, 129.282", \
            "16.6116, 20.7168, 27.3945, 37.841, 53.7885, 82.6768, 140.507", \
            "23.3717, 28.8279, 37.6468, 51.5202, 72.828, 104.94, 162.675", \
            "33.8542, 41.2165, 53.0105, 71.3993, 99.7082, 142.726, 207.176" \
          );
        }
        rise_transition (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.21885, 11.2869, 19.4052, 35.6647, 68.1886, 133.259, 263.355", \
            "8.01109, 11.7218, 19.5357, 35.6607, 68.1717, 133.232, 263.344", \
            "10.3449, 13.6749, 20.9071, 36.3035, 68.203, 133.218, 263.334", \
            "14.6211, 18.5707, 25.0878, 39.405, 69.9247, 133.406, 263.355", \
            "20.9503, 25.9805, 34.3636, 48.0625, 76.4707, 137.222, 263.844", \
            "31.4955, 37.9222, 48.709, 66.0345, 94.0085, 150.661, 271.18", \
            "49.4265, 57.9252, 71.8259, 93.9923, 129.219, 185.579, 297.985" \
          );
        }
        cell_fall (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.56011, 7.37373, 10.8888, 17.7838, 31.5948, 59.2916, 114.667", \
            "6.65105, 8.47179, 12.0131, 18.9605, 32.6764, 60.224, 115.526", \
            "8.08528, 10.5041, 14.3286, 21.3131, 35.1014, 62.4641, 117.636", \
            "9.80586, 12.9821, 18.0964, 26.0415, 39.9027, 67.3634, 122.519", \
            "11.7024, 15.8881, 22.6696, 33.2677, 49.4813, 77.0929, 132.283", \
            "13.3192, 18.8833, 27.8816, 41.9815, 63.6129, 96.2731, 151.55", \
            "13.5449, 20.9753, 32.9783, 51.7674, 80.5454, 124.236, 189.791" \
          );
        }
        fall_transition (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.2342, 10.957, 18.485, 33.5626, 63.7202, 124.015, 244.629", \
            "8.18941, 11.585, 18.747, 33.5501, 63.719, 124.056, 244.685", \
            "10.7627, 13.7571, 20.3731, 34.4446, 63.8655, 124.063, 244.674", \
            "14.4288, 18.4336, 24.8703, 37.9707, 65.8532, 124.575, 244.694", \
            "20.6696, 25.3239, 33.3597, 47.0958, 73.1862, 128.875, 245.463", \
            "31.7059, 37.5042, 47.1699, 63.5058, 91.5104, 143.857, 254.463", \
            "50.7672, 58.4886, 70.9809, 90.9406, 123.997, 179.928, 284.396" \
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
            "8.33556, 11.8102, 18.6491, 32.2544, 59.4519, 114.224, 223.727", \
            "9.24673, 12.7388, 19.6348, 33.2738, 60.4783, 114.907, 224.465", \
            "10.834, 14.4987, 21.4081, 35.1173, 62.4213, 116.852, 226.959", \
            "12.921, 17.3353, 24.9436, 38.6768, 66.0937, 120.691, 229.721", \
            "15.7049, 21.1885, 30.3471, 45.7548, 73.3361, 128.031, 237.077", \
            "19.1827, 26.2445, 37.7387, 56.4301, 87.5408, 142.596, 251.747", \
            "22.7764, 32.1884, 47.217, 70.883, 108.726, 171.029, 280.94", \
            "24.8881, 37.6516, 57.8664, 89.0931, 137.136, 213.062, 337.563" \
          );
        }
        rise_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.5893, 20.2245, 35.529, 66.1419, 127.338, 249.818, 494.709", \
            "12.9836, 20.4075, 35.5397, 66.1301, 127.344, 249.793, 494.751", \
            "14.4281, 21.5313, 36.2271, 66.2852, 127.351, 249.767, 494.734", \
            "18.3099, 24.8549, 38.7434, 67.8728, 127.794, 249.758, 494.71", \
            "25.0148, 32.3343, 45.8913, 73.3184, 131.328, 251.015, 494.635", \
            "36.8145, 45.0912, 60.23, 87.8576, 142.549, 258.084, 496.963", \
            "56.7977, 67.0441, 84.6713, 115.711, 171.528, 280.697, 511.23", \
            "91.0248, 104.547, 126.759, 163.378, 226.342, 338.404, 556.543" \
          );
        }
        cell_fall (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.30182, 11.4465, 17.6099, 29.8392, 54.3536, 103.584, 202.048", \
            "9.50345, 12.664, 18.869, 31.1276, 55.5197, 104.503, 202.942", \
            "11.9817, 15.1854, 21.4001, 33.7119, 58.1627, 106.897, 204.856", \
            "15.6401, 19.7934, 26.5588, 38.867, 63.398, 112.249, 209.714", \
            "20.7265, 26.1833, 35.1496, 49.3034, 73.8482, 122.793, 220.382", \
            "27.9923, 35.106, 46.8663, 65.6448, 94.6819, 143.727, 241.424", \
            "38.6588, 47.9874, 63.345, 87.9628, 126.423, 185.229, 283.212", \
            "54.7844, 67.0906, 87.2945, 119.471, 169.751, 247.585, 365.809" \
          );
        }
        fall_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.5477, 17.9338, 30.7346, 56.3638, 107.559, 210, 414.799", \
            "12.0217, 18.1341, 30.7487, 56.3536, 107.56, 210.002, 414.806", \
            "13.8648, 19.5724, 31.5589, 56.4951, 107.587, 209.978, 414.794", \
            "18.4493, 23.7688, 34.8826, 58.5247, 108, 210.021, 414.848", \
            "26.0652, 32.5746, 43.745, 65.6867, 112.539, 211.088, 414.671", \
            "38.8306, 46.9066, 60.576, 83.5998, 127.204, 220.39, 416.868", \
            "60.6149, 71.0608, 88.1665, 116.407, 163.047, 250.057, 435.933", \
            "98.4588, 112.681, 135.063, 170.393, 227.715, 321.882, 495.605" \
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
            "8.18885, 11.718, 18.5991, 32.2101, 59.451, 114.091, 223.392", \
            "9.27427, 12.8109, 19.7425, 33.3956, 60.526, 114.973, 224.204", \
            "11.5272, 15.1632, 22.0871, 35.799, 63.0054, 117.196, 226.887", \
            "14.4544, 19.2962, 26.957, 40.6417, 67.9215, 122.231, 230.554", \
            "18.3874, 24.6927, 34.8213, 50.5522, 77.7966, 132.169, 240.647", \
            "23.6351, 31.8394, 45.0778, 65.8653, 97.6871, 152.069, 260.616", \
            "30.3996, 41.2616, 58.5888, 85.809, 127.897, 191.859, 300.435", \
            "38.6481, 53.2201, 76.2723, 112.046, 167.093, 251.774, 379.938" \
          );
        }
        rise_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.5934, 20.2434, 35.5436, 66.1428, 127.337, 249.818, 494.708", \
            "13.0607, 20.3495, 35.5072, 66.1234, 127.34, 249.785, 494.764", \
            "15.1598, 21.9223, 36.263, 66.1688, 127.343, 249.746, 494.767", \
            "20.3023, 26.3474, 39.7443, 68.2293, 127.686, 249.789, 494.722", \
            "26.9806, 35.3037, 48.8635, 75.6077, 132.174, 250.736, 494.681", \
            "38.6435, 48.6949, 65.6945, 93.7842, 147.174, 260.029, 496.573", \
            "58.7613, 71.3409, 92.0868, 126.576, 183.222, 290.217, 515.286", \
            "93.5122, 110.071, 136.485, 178.863, 248.092, 361.822, 575.511" \
          );
        }
        cell_fall (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.76033, 10.9843, 17.2115, 29.4823, 54.0254, 103.269, 201.827", \
            "8.87601, 12.1189, 18.4114, 30.7407, 55.1856, 104.226, 202.702", \
            "11.1595, 14.5394, 20.8469, 33.2541, 57.7802, 106.58, 204.569", \
            "14.2479, 18.7738, 25.8885, 38.3007, 62.9399, 111.867, 209.381", \
            "18.5005, 24.464, 33.9527, 48.5696, 73.2679, 122.323, 219.993", \
            "24.3056, 32.2152, 44.7786, 64.2637, 93.8756, 143.122, 240.945", \
            "32.0874, 42.6879, 59.4401, 85.3198, 124.81, 184.331, 282.591", \
            "42.3459, 56.6291, 79.1488, 113.729, 166.146, 245.553, 364.776" \
          );
        }
        fall_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.87689, 16.2722, 29.0698, 54.6683, 105.883, 208.254, 412.988", \
            "10.2737, 16.3689, 29.0691, 54.68, 105.857, 208.26, 412.957", \
            "12.2268, 17.8261, 29.7773, 54.7275, 105.862, 208.236, 412.945", \
            "16.8265, 22.141, 33.1112, 56.6993, 106.243, 208.206, 413.005", \
            "23.9876, 30.7615, 42.1048, 63.8463, 110.636, 209.23, 412.771", \
            "36.1288, 44.5922, 58.6518, 81.9674, 125.322, 218.463, 414.884", \
            "56.7509, 67.9218, 85.673, 114.391, 161.474, 248.253, 434.018", \
            "92.036, 107.35, 131.079, 167.639, 225.726, 320.343, 493.885" \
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
            "13.1047, 15.2464, 19.1137, 26.4805, 41.1445, 70.5674, 128.772", \
            "14.2825, 16.4281, 20.3235, 27.7374, 42.3234, 71.415, 129.308", \
            "16.6103, 18.7398, 22.621, 30.0003, 44.4353, 73.0069, 130.553", \
            "19.9662, 22.1615, 26.1157, 33.5572, 48.1213, 76.8393, 134.468", \
            "24.2747, 26.5623, 30.5601, 38.0418, 52.7248, 81.7604, 139.624", \
            "29.5634, 32.0575, 36.2476, 43.7625, 58.397, 87.5413, 145.428", \
            "35.3985, 38.2281, 42.848, 50.6953, 65.4579, 94.649, 152.613" \
          );
        }
        rise_transition (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.44188, 12.2455, 20.0589, 35.9457, 68.1724, 132.863, 262.479", \
            "8.44396, 12.2776, 20.0648, 35.9657, 68.134, 132.898, 262.496", \
            "8.64941, 12.414, 20.1619, 36.034, 68.2089, 132.923, 262.428", \
            "9.49818, 13.178, 20.7279, 36.384, 68.3963, 132.959, 262.492", \
            "10.8153, 14.3089, 21.6443, 37.1374, 68.9423, 133.406, 262.652", \
            "13.0405, 16.4468, 23.4021, 38.3331, 69.7223, 133.905, 262.852", \
            "16.5559, 20.058, 26.8366, 41.1031, 71.636, 135.168, 263.579" \
          );
        }
        cell_fall (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "13.7416, 15.747, 19.2112, 25.5594, 37.9757, 63.0281, 112.521", \
            "14.9946, 17.0068, 20.5084, 26.9148, 39.3186, 64.1189, 113.284", \
            "17.6149, 19.6251, 23.1337, 29.5605, 41.908, 66.2751, 115.037", \
            "21.9011, 24.0174, 27.6337, 34.1067, 46.4849, 70.8097, 119.657", \
            "27.9162, 30.176, 33.9681, 40.6325, 53.2106, 77.867, 126.96", \
            "36.643, 39.1075, 43.169, 50.0411, 62.6757, 87.4788, 136.62", \
            "49.5852, 52.37, 56.8683, 64.2313, 77.172, 102.028, 151.243" \
          );
        }
        fall_transition (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.64837, 10.7093, 16.7817, 29.1974, 54.4695, 105.414, 207.75", \
            "7.66454, 10.7231, 16.8089, 29.1845, 54.3755, 105.338, 207.736", \
            "7.79771, 10.8066, 16.8719, 29.2161, 54.4308, 105.397, 207.693", \
            "8.79702, 11.72, 17.567, 29.6764, 54.6316, 105.528, 207.753", \
            "10.3257, 13.1884, 18.8775, 30.8096, 55.5432, 106.239, 207.939", \
            "12.6552, 15.4825, 21.0156, 32.4615, 56.7427, 106.959, 208.43", \
            "16.2914, 19.0856, 24.7145, 35.6227, 59.1358, 108.676, 209.259" \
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
