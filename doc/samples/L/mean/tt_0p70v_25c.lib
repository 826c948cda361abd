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
            "9.90479, 13.459, 20.3447, 33.8688, 60.744, 114.593, 222.181", \
            "10.7949, 14.3204, 21.2499, 34.8273, 61.6753, 115.346, 222.917", \
            "13.0457, 16.4611, 23.3084, 36.9054, 63.8343, 117.461, 225.333", \
            "16.4095, 20.695, 27.914, 41.354, 68.2629, 121.876, 229.538", \
            "21.4955, 26.8101, 35.8777, 50.8303, 77.4916, 130.995, 237.98", \
            "29.4148, 36.0485, 47.3929, 66.19, 96.5881, 149.764, 256.488", \
            "41.9643, 50.4899, 64.8126, 88.393, 126.776, 188.073, 294.36", \
            "62.2484, 73.4532, 92.0252, 122.044, 170.307, 247.916, 371.066" \
          );
        }
        rise_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "17.1793, 24.723, 39.8047, 69.9573, 130.342, 251.023, 492.55", \
            "17.4752, 24.729, 39.7889, 69.9782, 130.315, 251.09, 492.337", \
            "19.337, 26.1969, 40.4616, 69.99, 130.286, 251.076, 492.477", \
            "23.7128, 30.1616, 43.7218, 71.9381, 130.634, 251.024, 492.507", \
            "30.0825, 38.4326, 51.7084, 78.6895, 134.941, 252.019, 492.493", \
            "39.8967, 49.2464, 66.0003, 94.5528, 148.743, 260.885, 494.495", \
            "57.7914, 68.645, 87.923, 121.822, 180.02, 288.61, 512.885", \
            "89.244, 102.705, 125.876, 165.381, 233.601, 351.046, 568.677" \
          );
        }
        cell_fall (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.70638, 7.31835, 10.4286, 16.5298, 28.7526, 53.3247, 102.518", \
            "6.90485, 8.53099, 11.6834, 17.8312, 29.9563, 54.3527, 103.464", \
            "8.69348, 10.7968, 14.1778, 20.3857, 32.595, 56.7704, 105.543", \
            "10.8173, 13.687, 18.2952, 25.4422, 37.7818, 62.1052, 110.378", \
            "13.2154, 17.1234, 23.4333, 33.1898, 47.9117, 72.553, 121.12", \
            "15.424, 20.7728, 29.4023, 42.7758, 62.8772, 92.8119, 142.054", \
            "16.2818, 23.5867, 35.4312, 53.7497, 81.3688, 122.267, 182.59", \
            "13.1375, 23.0726, 39.2628, 64.4268, 102.338, 158.513, 240.994" \
          );
        }
        fall_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.44186, 9.6453, 16.0469, 28.8686, 54.5223, 105.718, 208.326", \
            "7.13813, 10.0984, 16.2399, 28.879, 54.5174, 105.812, 208.189", \
            "9.40256, 11.9907, 17.6853, 29.6776, 54.6907, 105.814, 208.379", \
            "13.4162, 16.5891, 22.104, 33.0381, 56.6766, 106.377, 208.416", \
            "20.2209, 24.1502, 30.8471, 42.1492, 63.7841, 110.818, 209.845", \
            "32.1016, 37.2011, 45.6243, 59.4578, 82.6003, 125.902, 219.219", \
            "52.3484, 59.4391, 70.8152, 88.5799, 116.738, 163.27, 249.789", \
            "87.1756, 97.594, 113.757, 137.83, 174.276, 231.393, 324.695" \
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
            "11.0316, 14.5112, 21.3284, 34.8133, 61.6793, 115.519, 223.12", \
            "11.8241, 15.3214, 22.1972, 35.7392, 62.6134, 116.194, 223.875", \
            "13.4686, 16.9441, 23.808, 37.4064, 64.3538, 118.158, 225.93", \
            "15.8441, 19.9715, 27.2968, 40.8277, 67.8082, 121.541, 229.329", \
            "19.8939, 24.7236, 33.2133, 48.0619, 74.9816, 128.708, 235.861", \
            "26.5053, 32.4284, 42.6173, 59.9501, 89.6884, 143.354, 250.392", \
            "36.7044, 44.3327, 57.1848, 78.3902, 113.551, 173.108, 280.273", \
            "52.3864, 62.4527, 79.2518, 106.381, 149.869, 220.81, 340.085" \
          );
        }
        rise_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "17.2113, 24.7351, 39.803, 69.9875, 130.279, 251.091, 492.517", \
            "17.4242, 24.7928, 39.7944, 69.9531, 130.271, 251.041, 492.413", \
            "18.8842, 25.957, 40.4744, 70.0769, 130.281, 251.034, 492.262", \
            "22.7124, 29.1561, 42.9607, 71.7642, 130.794, 251.008, 492.505", \
            "29.2325, 36.5702, 49.7452, 76.9999, 134.162, 252.042, 492.515", \
            "39.7521, 47.67, 62.8821, 90.7474, 145.029, 259.169, 494.853", \
            "58.2929, 67.5501, 84.4882, 115.442, 171.876, 280.994, 508.865", \
            "90.9307, 102.222, 122.358, 157.675, 220.371, 334.038, 552.946" \
          );
        }
        cell_fall (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.2637, 7.84896, 10.9282, 17.0348, 29.2628, 53.862, 103.096", \
            "7.46924, 9.07536, 12.207, 18.332, 30.4481, 54.863, 104.026", \
            "9.54641, 11.4707, 14.7224, 20.9107, 33.0927, 57.3998, 106.298", \
            "12.1758, 14.7831, 19.1081, 26.0145, 38.3091, 62.6309, 110.925", \
            "15.3764, 18.8894, 24.7643, 34.1089, 48.5193, 73.1123, 121.682", \
            "18.9662, 23.707, 31.6648, 44.3577, 63.933, 93.4755, 142.664", \
            "22.3867, 28.7721, 39.503, 56.6969, 83.2918, 123.451, 183.33", \
            "24.1747, 32.8232, 47.2205, 70.455, 106.541, 161.065, 242.449" \
          );
        }
        fall_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.72945, 10.9104, 17.3814, 30.2111, 55.9538, 107.439, 210.415", \
            "8.41131, 11.397, 17.5525, 30.2161, 55.9174, 107.462, 210.335", \
            "10.5412, 13.2487, 18.9985, 31.0708, 56.1415, 107.4, 210.452", \
            "14.8939, 17.9312, 23.2896, 34.4269, 58.2038, 108.047, 210.392", \
            "22.1941, 25.8806, 32.3466, 43.5442, 65.4236, 112.535, 211.953", \
            "34.7269, 39.536, 47.614, 61.1011, 84.0026, 127.56, 221.233", \
            "56.4422, 62.987, 73.7125, 90.7969, 118.305, 164.904, 251.891", \
            "94.3087, 103.73, 118.786, 141.705, 176.87, 233.405, 326.541" \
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
            "11.3629, 14.8587, 21.6831, 35.1715, 61.994, 115.892, 223.517", \
            "12.0695, 15.5806, 22.4809, 36.036, 62.9002, 116.394, 224.103", \
            "13.3321, 16.8203, 23.708, 37.3428, 64.3381, 118.958, 225.906", \
            "14.9419, 18.8591, 26.0984, 39.6765, 66.7248, 120.555, 229.061", \
            "17.5816, 21.9893, 29.9767, 44.5074, 71.5149, 125.277, 232.664", \
            "21.9445, 27.2179, 36.4132, 52.5355, 81.5247, 135.272, 242.447", \
            "28.3537, 35.0842, 46.4746, 65.496, 97.9765, 155.822, 262.996", \
            "36.9377, 45.8017, 60.6589, 84.7324, 123.71, 189.04, 304.594" \
          );
        }
        rise_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "17.1957, 24.7162, 39.7818, 69.981, 130.276, 251.081, 492.486", \
            "17.3059, 24.7709, 39.7963, 69.9408, 130.27, 251.026, 492.432", \
            "18.306, 25.5266, 40.2453, 70.0592, 130.278, 251.036, 492.465", \
            "21.2147, 27.8784, 42.0377, 71.2381, 130.745, 250.931, 492.398", \
            "27.1585, 34.0954, 47.5787, 75.3581, 133.393, 252.131, 492.272", \
            "38.3492, 45.4192, 59.5213, 86.9855, 142.067, 257.654, 494.479", \
            "58.2266, 66.145, 81.2243, 109.913, 165.234, 275.444, 506.406", \
            "94.1348, 103.265, 120.491, 151.927, 210.365, 322.077, 542.144" \
          );
        }
        cell_fall (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.60352, 8.24952, 11.4074, 17.5716, 29.8567, 54.5107, 103.767", \
            "7.82617, 9.48737, 12.6769, 18.8603, 31.0257, 55.475, 104.668", \
            "10.1128, 11.9692, 15.2164, 21.4536, 33.674, 58.0134, 106.899", \
            "13.1519, 15.634, 19.8127, 26.5881, 38.9026, 63.2509, 111.54", \
            "17.0114, 20.3153, 25.9234, 34.999, 49.1815, 73.7544, 122.318", \
            "21.8238, 26.1878, 33.676, 45.8542, 64.9965, 94.2159, 143.345", \
            "27.6981, 33.4963, 43.3666, 59.5811, 85.3018, 124.711, 184.148", \
            "34.8996, 42.385, 55.3516, 76.7697, 110.894, 163.786, 243.99" \
          );
        }
        fall_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.02783, 12.2213, 18.6289, 31.4589, 57.1551, 108.697, 211.683", \
            "9.69772, 12.7152, 18.8749, 31.5061, 57.2113, 108.671, 211.639", \
            "11.81, 14.545, 20.2995, 32.3872, 57.3914, 108.614, 211.452", \
            "16.3885, 19.2871, 24.6054, 35.7459, 59.4911, 109.352, 211.589", \
            "24.1132, 27.6177, 33.8713, 44.8486, 66.7471, 113.799, 213.237", \
            "37.5059, 41.9333, 49.5759, 62.7742, 85.3533, 128.819, 222.498", \
            "60.887, 66.9472, 76.8927, 93.2031, 120.448, 166.22, 253.186", \
            "103.372, 111.258, 124.892, 146.296, 180.237, 235.513, 327.906" \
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
            "5.58257, 8.08111, 12.944, 22.5288, 41.7456, 80.4072, 157.718", \
            "6.8959, 9.37665, 14.2719, 23.9119, 43.0218, 81.4058, 158.708", \
            "9.03919, 12.0379, 16.9579, 26.6499, 45.8472, 83.9795, 160.728", \
            "12.0065, 16.0178, 22.2241, 32.1221, 51.3987, 89.7055, 165.954", \
            "16.2587, 21.5925, 29.9383, 42.5925, 62.4468, 100.87, 177.383", \
            "22.5106, 29.5997, 40.7143, 57.7567, 83.3263, 123.068, 199.869", \
            "31.897, 41.3851, 56.191, 78.902, 113.38, 164.792, 244.371", \
            "46.3652, 59.1481, 78.9936, 109.313, 155.291, 224.629, 327.725" \
          );
        }
        rise_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "7.63924, 12.9597, 23.8057, 45.5032, 88.8827, 175.674, 349.205", \
            "8.49571, 13.4688, 23.9233, 45.5002, 88.895, 175.656, 349.235", \
            "10.8529, 15.3669, 25.1883, 45.9528, 88.8936, 175.673, 349.233", \
            "15.177, 20.1602, 29.1402, 48.6571, 89.9564, 175.679, 349.205", \
            "21.5708, 28.0955, 38.5454, 56.6724, 95.5965, 178.066, 349.353", \
            "31.9928, 40.3968, 53.905, 75.2166, 111.739, 189.545, 354.334", \
            "49.5345, 60.504, 78.001, 105.589, 148.539, 221.912, 377.184", \
            "79.968, 94.4215, 117.404, 153.067, 208.89, 295.281, 442.544" \
          );
        }
        cell_fall (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "4.98452, 7.09134, 11.195, 19.3002, 35.5876, 68.3692, 133.887", \
            "6.1837, 8.31655, 12.457, 20.5997, 36.7698, 69.3243, 134.816", \
            "7.80244, 10.6102, 14.9775, 23.1838, 39.4245, 71.7179, 136.539", \
            "9.81489, 13.6101, 19.4368, 28.298, 44.6364, 77.0593, 141.612", \
            "12.1583, 17.2807, 25.1829, 37.0807, 54.939, 87.5261, 152.306", \
            "14.5377, 21.4493, 32.143, 48.3129, 72.3618, 108.211, 173.295", \
            "16.1399, 25.4658, 39.9173, 61.833, 94.5643, 142.918, 214.747", \
            "15.1187, 27.679, 47.1951, 76.8073, 121.176, 187.031, 284.002" \
          );
        }
        fall_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "6.09557, 10.2278, 18.769, 35.893, 70.0884, 138.564, 275.403", \
            "7.03373, 10.8589, 19.0039, 35.8775, 70.1213, 138.528, 275.526", \
            "9.49792, 12.9272, 20.4765, 36.593, 70.1681, 138.563, 275.442", \
            "13.3616, 17.62, 24.7613, 39.7236, 71.7446, 138.791, 275.424", \
            "19.8068, 25.1187, 33.8684, 48.4447, 78.2497, 142.108, 276.028", \
            "30.6834, 37.5959, 48.6492, 66.4034, 95.8841, 155.388, 282.972", \
            "49.2154, 58.6603, 73.2412, 95.692, 131.603, 190.685, 309.483", \
            "81.3808, 94.5528, 114.618, 144.394, 189.824, 261.833, 380.483" \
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
            "6.48219, 8.34906, 11.9939, 19.1856, 33.6021, 62.6064, 120.573", \
            "7.78842, 9.65758, 13.3344, 20.5649, 34.8745, 63.6621, 121.445", \
            "10.241, 12.356, 16.052, 23.3185, 37.7179, 66.7568, 123.974", \
            "13.794, 16.5854, 21.254, 28.849, 43.2918, 72.0067, 129.689", \
            "19.1185, 22.7559, 28.9168, 38.8536, 54.4492, 83.2137, 141.005", \
            "27.4703, 32.1956, 40.212, 53.3161, 73.9279, 105.622, 163.274", \
            "41.0913, 47.2955, 57.7645, 74.8181, 101.929, 144.004, 207.961" \
          );
        }
        rise_transition (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.72181, 12.7394, 20.8617, 37.1464, 69.6955, 134.783, 264.9", \
            "9.44353, 13.2287, 21.067, 37.144, 69.6967, 134.792, 264.892", \
            "11.5816, 15.0658, 22.4047, 37.8615, 69.8051, 134.793, 264.917", \
            "16.062, 19.718, 26.4485, 40.8824, 71.4592, 135.118, 264.915", \
            "22.7957, 27.5394, 35.5752, 49.3097, 77.9773, 138.717, 265.493", \
            "33.6822, 39.8023, 50.2019, 67.106, 95.0179, 152.134, 272.807", \
            "52.2219, 60.1918, 73.4604, 95.1121, 130.026, 186.298, 299.491" \
          );
        }
        cell_fall (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.74643, 7.50771, 10.9892, 17.8775, 31.608, 59.363, 114.722", \
            "6.47845, 8.2853, 11.8101, 18.7412, 32.4792, 59.9625, 115.781", \
            "7.38858, 9.5313, 13.3258, 20.3107, 34.1431, 61.698, 116.858", \
            "8.50208, 11.1628, 15.6453, 23.3502, 37.3047, 64.8952, 120.109", \
            "9.37185, 12.9147, 18.6559, 27.905, 43.4167, 71.2988, 126.639", \
            "9.2398, 13.9846, 21.656, 33.6422, 52.4668, 83.6105, 139.309", \
            "6.34652, 12.6974, 23.0224, 39.0764, 63.6458, 101.639, 163.899" \
          );
        }
        fall_transition (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.24218, 10.9759, 18.5112, 33.5539, 63.721, 124.079, 244.628", \
            "7.80421, 11.391, 18.7421, 33.5802, 63.7175, 124.048, 244.618", \
            "9.54955, 12.7698, 19.7477, 34.2851, 64.0013, 124.045, 244.646", \
            "12.6922, 16.2478, 22.9718, 36.6069, 65.433, 124.763, 244.576", \
            "18.9113, 22.666, 29.7923, 43.3657, 70.3504, 127.745, 245.651", \
            "30.0338, 34.6207, 42.5357, 56.8883, 84.0737, 138.075, 251.681", \
            "48.7308, 54.7841, 64.9063, 81.8822, 111.077, 165.269, 272.39" \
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
            "5.81886, 7.76705, 11.5024, 18.7582, 33.2161, 62.2174, 120.189", \
            "7.0801, 8.99831, 12.7624, 20.0843, 34.4693, 63.2897, 121.139", \
            "9.19568, 11.5633, 15.3942, 22.7544, 37.2457, 66.3453, 123.621", \
            "12.1754, 15.296, 20.3228, 28.1817, 42.7261, 71.5309, 129.282", \
            "16.6147, 20.7284, 27.3893, 37.8087, 53.7531, 82.6451, 140.521", \
            "23.3751, 28.8283, 37.638, 51.5074, 72.7619, 104.902, 162.679", \
            "33.8542, 41.208, 52.9885, 71.3993, 99.6968, 142.65, 207.176" \
          );
        }
        rise_transition (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.21885, 11.2714, 19.4034, 35.6647, 68.1939, 133.25, 263.355", \
            "8.00753, 11.729, 19.5361, 35.6702, 68.1981, 133.265, 263.339", \
            "10.3472, 13.6625, 20.9108, 36.3092, 68.2547, 133.252, 263.344", \
            "14.6211, 18.5239, 25.082, 39.405, 69.9004, 133.501, 263.355", \
            "20.933, 26.0166, 34.3336, 47.9869, 76.3999, 137.112, 263.861", \
            "31.5207, 37.9416, 48.5317, 65.908, 93.762, 150.602, 271.187", \
            "49.4265, 57.8952, 71.6685, 93.9923, 129.369, 185.199, 297.985" \
          );
        }
        cell_fall (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.56011, 7.37847, 10.8854, 17.7838, 31.5762, 59.279, 114.667", \
            "6.65153, 8.46917, 12.0164, 18.9504, 32.6684, 60.2053, 115.522", \
            "8.08443, 10.4964, 14.325, 21.3051, 35.0891, 62.6151, 117.626", \
            "9.80586, 12.9797, 18.0898, 26.0415, 39.8934, 67.3713, 122.519", \
            "11.7015, 15.9028, 22.6752, 33.2603, 49.4326, 77.065, 132.306", \
            "13.3226, 18.9014, 27.9159, 42.0007, 63.5903, 96.2131, 151.606", \
            "13.5449, 20.9786, 33.006, 51.7674, 80.6115, 124.248, 189.791" \
          );
        }
        fall_transition (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.2342, 10.963, 18.5025, 33.5626, 63.7269, 124.084, 244.629", \
            "8.17692, 11.5935, 18.7421, 33.5769, 63.717, 124.044, 244.603", \
            "10.7448, 13.7339, 20.3624, 34.4717, 63.8711, 124.033, 244.678", \
            "14.4288, 18.4127, 24.8983, 37.9707, 66.0186, 124.465, 244.694", \
            "20.6917, 25.2648, 33.3947, 47.0959, 73.3324, 128.988, 245.61", \
            "31.689, 37.495, 47.217, 63.5692, 91.4119, 143.85, 254.408", \
            "50.7672, 58.5708, 71.0553, 90.9406, 123.879, 179.793, 284.396" \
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
            "8.33556, 11.8122, 18.6519, 32.2544, 59.425, 114.117, 223.727", \
            "9.23611, 12.7354, 19.6274, 33.2925, 60.4672, 114.763, 224.096", \
            "10.8221, 14.4849, 21.3987, 35.1126, 62.3628, 116.976, 226.013", \
            "12.921, 17.3272, 24.9157, 38.6768, 66.0191, 120.465, 229.721", \
            "15.7281, 21.21, 30.3485, 45.7359, 73.2292, 127.779, 236.623", \
            "19.198, 26.2811, 37.7837, 56.4409, 87.4009, 142.386, 251.37", \
            "22.7757, 32.1996, 47.2552, 70.9451, 108.68, 170.776, 280.628", \
            "24.8881, 37.608, 57.8363, 89.0931, 137.262, 213.182, 337.563" \
          );
        }
        rise_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.5893, 20.2338, 35.5343, 66.1419, 127.385, 249.818, 494.709", \
            "12.9959, 20.4071, 35.548, 66.1471, 127.383, 249.823, 494.686", \
            "14.4281, 21.5321, 36.2229, 66.2527, 127.365, 249.825, 494.486", \
            "18.3099, 24.8315, 38.741, 67.8728, 127.849, 249.841, 494.71", \
            "24.9859, 32.2805, 45.796, 73.2538, 131.175, 250.895, 494.718", \
            "36.7383, 45.0521, 60.1045, 87.5915, 142.297, 257.852, 497.025", \
            "56.6361, 66.9051, 84.6237, 115.49, 171.066, 280.537, 511.28", \
            "91.0248, 104.278, 126.513, 163.378, 226.291, 337.96, 556.543" \
          );
        }
        cell_fall (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.30182, 11.4461, 17.6092, 29.8392, 54.3577, 103.591, 202.048", \
            "9.50091, 12.6604, 18.8669, 31.1312, 55.534, 104.532, 202.963", \
            "11.9528, 15.1749, 21.394, 33.7155, 58.1811, 106.928, 204.898", \
            "15.6401, 19.7675, 26.5376, 38.867, 63.4024, 112.265, 209.714", \
            "20.7489, 26.1745, 35.0906, 49.1878, 73.8076, 122.789, 220.44", \
            "28.0205, 35.1229, 46.8444, 65.5286, 94.4385, 143.683, 241.546", \
            "38.6878, 47.9877, 63.3521, 87.9024, 126.287, 184.903, 283.425", \
            "54.7844, 67.0647, 87.2596, 119.471, 169.86, 247.691, 365.809" \
          );
        }
        fall_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.5477, 17.9439, 30.7553, 56.3638, 107.603, 209.987, 414.799", \
            "12.0298, 18.1602, 30.7668, 56.368, 107.595, 210.02, 414.747", \
            "13.8838, 19.5883, 31.5784, 56.4947, 107.595, 210.038, 414.868", \
            "18.4493, 23.7826, 34.8854, 58.5247, 108.109, 209.978, 414.848", \
            "26.0968, 32.5122, 43.6659, 65.5641, 112.464, 211.191, 414.862", \
            "38.8117, 46.8554, 60.4829, 83.3537, 127.034, 220.351, 417.464", \
            "60.5755, 71.0445, 88.1153, 116.064, 162.676, 249.802, 436.071", \
            "98.4588, 112.531, 134.964, 170.393, 227.389, 321.063, 495.605" \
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
            "8.18885, 11.7203, 18.6019, 32.2101, 59.4466, 114.08, 223.392", \
            "9.27103, 12.8058, 19.7405, 33.4074, 60.5508, 114.964, 224.222", \
            "11.5152, 15.1543, 22.0805, 35.7975, 63.0119, 117.216, 227.085", \
            "14.4544, 19.2809, 26.9429, 40.6417, 67.9268, 122.237, 230.554", \
            "18.4085, 24.7068, 34.8015, 50.487, 77.7733, 132.196, 240.691", \
            "23.6629, 31.8847, 45.1068, 65.8156, 97.5489, 152.034, 260.677", \
            "30.4159, 41.2897, 58.6458, 85.8399, 127.847, 191.682, 300.567", \
            "38.6481, 53.1975, 76.2732, 112.046, 167.271, 251.88, 379.938" \
          );
        }
        rise_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.5934, 20.2365, 35.5369, 66.1428, 127.387, 249.818, 494.708", \
            "13.098, 20.3923, 35.5376, 66.1516, 127.383, 249.825, 494.69", \
            "15.2191, 21.9994, 36.3181, 66.2261, 127.359, 249.841, 494.66", \
            "20.3023, 26.4799, 39.8295, 68.2293, 127.703, 249.809, 494.722", \
            "27.1486, 35.3959, 48.9123, 75.57, 132.059, 250.758, 494.76", \
            "38.8396, 48.7777, 65.651, 93.5925, 146.981, 259.75, 496.797", \
            "58.9348, 71.4903, 92.2294, 126.323, 182.962, 289.7, 515.269", \
            "93.5122, 110.052, 136.604, 178.863, 247.703, 361.38, 575.511" \
          );
        }
        cell_fall (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.76033, 10.985, 17.2136, 29.4823, 54.0236, 103.228, 201.827", \
            "8.87171, 12.1153, 18.4122, 30.7483, 55.1954, 104.22, 202.615", \
            "11.1385, 14.5275, 20.8401, 33.2574, 57.7961, 106.591, 205.408", \
            "14.2479, 18.748, 25.8513, 38.3007, 62.9428, 111.881, 209.381", \
            "18.5139, 24.4572, 33.9015, 48.4482, 73.2336, 122.324, 220.052", \
            "24.322, 32.2199, 44.7522, 64.1708, 93.6437, 143.084, 241.063", \
            "32.0999, 42.6946, 59.4275, 85.2795, 124.672, 184.02, 282.798", \
            "42.3459, 56.6193, 79.0964, 113.729, 166.314, 245.692, 364.776" \
          );
        }
        fall_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.87689, 16.2697, 29.0713, 54.6683, 105.853, 208.196, 412.988", \
            "10.2832, 16.3802, 29.0638, 54.6615, 105.865, 208.215, 412.947", \
            "12.2298, 17.8342, 29.7761, 54.7621, 105.836, 208.248, 412.952", \
            "16.8265, 22.1476, 33.116, 56.6993, 106.268, 208.245, 413.005", \
            "24.0005, 30.7148, 42.0389, 63.7717, 110.553, 209.351, 413.066", \
            "36.1677, 44.5781, 58.5127, 81.6988, 125.249, 218.459, 415.603", \
            "56.7667, 67.8752, 85.609, 114.144, 161.073, 248.088, 434.175", \
            "92.036, 107.304, 131.307, 167.639, 225.485, 319.669, 493.885" \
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
