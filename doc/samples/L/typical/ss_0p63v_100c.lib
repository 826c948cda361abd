library (racorr_L_typical_ss_0p63v_100c) {
  comment : "typical view written by racorr char from its own ngspice runs";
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
  lu_table_template (delay_template_9x7_0) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
    index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
  }
  cell (NOR3xp33_ASAP7_75t_L) {
    area : 0.0729;
    cell_leakage_power : 3309.8;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 4148.03;
      when : "(!A * !B * !C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 5165.57;
      when : "(A * !B * !C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 5030.85;
      when : "(!A * B * !C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1981.87;
      when : "(A * B * !C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 4966.75;
      when : "(!A * !B * C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1981.66;
      when : "(A * !B * C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1971.06;
      when : "(!A * B * C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1232.63;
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
        cell_rise (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "15.0587, 20.6748, 31.6156, 53.1775, 96.0725, 181.822, 353.223", \
            "15.6846, 21.3124, 32.3199, 53.9791, 96.9416, 182.604, 354.034", \
            "17.5421, 23.0579, 34.0156, 55.7091, 98.7448, 184.481, 355.747", \
            "21.4395, 27.2831, 38.0069, 59.535, 102.534, 188.32, 359.545", \
            "26.7551, 34.0722, 46.6032, 68.0011, 110.626, 196.213, 367.471", \
            "34.7137, 43.7548, 59.2349, 84.9755, 128.043, 212.845, 383.577", \
            "46.6128, 58.032, 77.3638, 109.437, 161.764, 248.125, 417.274", \
            "64.4623, 79.2618, 103.97, 144.304, 209.757, 315.35, 488.326", \
            "91.749, 111.221, 143.478, 195.36, 278, 410.349, 622.526" \
          );
        }
        rise_transition (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "26.745, 38.8161, 62.9616, 111.266, 207.891, 401.14, 787.658", \
            "26.705, 38.8045, 62.9613, 111.26, 207.891, 401.144, 787.643", \
            "28.1475, 39.5107, 62.9707, 111.264, 207.884, 401.145, 787.657", \
            "32.4825, 43.2126, 65.5547, 112.002, 207.891, 401.137, 787.657", \
            "42.3195, 52.0845, 73.3123, 117.63, 210.03, 401.138, 787.646", \
            "53.9141, 67.4412, 91.0296, 133.416, 221.788, 406.097, 787.638", \
            "75.9606, 91.3479, 118.959, 167.712, 253.549, 430.059, 798.145", \
            "115.386, 133.945, 166.315, 222.464, 320.133, 493.691, 846.673", \
            "186.384, 209.127, 248.989, 316, 429.539, 625.365, 973.986" \
          );
        }
        cell_fall (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.63277, 9.94627, 14.4492, 23.3219, 40.9845, 76.4705, 147.217", \
            "8.90611, 11.2397, 15.7756, 24.6944, 42.3807, 77.6467, 148.529", \
            "11.4337, 13.8907, 18.445, 27.3997, 45.1375, 80.4367, 150.913", \
            "14.7596, 18.2586, 23.8011, 32.8489, 50.618, 85.992, 156.512", \
            "18.91, 23.785, 31.5416, 43.338, 61.6492, 97.0364, 167.674", \
            "23.8226, 30.5782, 41.3894, 57.8859, 82.3076, 119.243, 189.845", \
            "29.0205, 38.3259, 53.3013, 76.2964, 110.427, 160.171, 234.405", \
            "33.1987, 45.9049, 66.4899, 98.3444, 145.954, 215.455, 315.885", \
            "33.2694, 50.4896, 78.5518, 122.258, 188.198, 285.172, 425.477" \
          );
        }
        fall_transition (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.09633, 13.6696, 22.8387, 41.1642, 77.7824, 151.031, 297.702", \
            "9.35654, 13.743, 22.8419, 41.1539, 77.8194, 151.05, 297.66", \
            "11.1961, 15.1872, 23.6282, 41.3409, 77.8005, 151.13, 297.588", \
            "16.1229, 19.7976, 27.315, 43.7232, 78.6015, 151.08, 297.748", \
            "24.4659, 29.2192, 37.3745, 52.0554, 84.2705, 153.151, 297.644", \
            "39.1011, 45.2978, 55.5009, 72.3723, 101.794, 165.342, 302.676", \
            "64.4414, 73.0914, 86.7333, 108.1, 142.465, 201.324, 327.744", \
            "108.515, 120.981, 140.379, 169.427, 213.387, 282.731, 400.698", \
            "186.762, 204.755, 232.92, 274.501, 334.649, 423.981, 563.474" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "16.5877, 22.1028, 32.9548, 54.4606, 97.3342, 183.036, 354.425", \
            "17.311, 22.8613, 33.7726, 55.3559, 98.3194, 183.891, 355.364", \
            "18.6972, 24.2221, 35.1527, 56.7872, 99.7756, 185.616, 356.723", \
            "21.3193, 27.2351, 38.05, 59.6302, 102.632, 188.424, 359.758", \
            "25.1219, 31.984, 44.2282, 65.922, 108.691, 194.358, 365.698", \
            "31.4526, 39.5955, 53.8295, 78.5413, 121.958, 206.991, 377.88", \
            "40.7449, 50.9648, 68.401, 97.7354, 147.523, 234.251, 403.738", \
            "53.5656, 66.8341, 89.1534, 125.716, 185.566, 285.657, 459.004", \
            "70.888, 88.39, 117.642, 164.886, 240.118, 361.202, 562.006" \
          );
        }
        rise_transition (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "26.7614, 38.8205, 62.9622, 111.267, 207.881, 401.144, 787.66", \
            "26.7874, 38.8243, 62.9618, 111.267, 207.873, 401.142, 787.656", \
            "27.8423, 39.4159, 63.0293, 111.267, 207.879, 401.141, 787.657", \
            "31.4152, 42.3808, 65.1817, 112.077, 207.894, 401.136, 787.657", \
            "40.4097, 50.3794, 71.6196, 116.631, 209.997, 401.129, 787.66", \
            "53.3387, 65.3516, 87.9582, 129.989, 219.48, 405.666, 787.793", \
            "76.4966, 89.9495, 114.881, 160.873, 246.396, 425.038, 797.005", \
            "117.713, 133.651, 162.338, 213.695, 306.626, 479.111, 836.18", \
            "193.317, 211.768, 246.222, 306.478, 411.154, 598.165, 944.345" \
          );
        }
        cell_fall (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.24356, 10.5283, 15.0143, 23.8874, 41.5774, 76.9869, 147.842", \
            "9.52919, 11.8339, 16.3466, 25.2489, 42.9191, 78.2149, 149.063", \
            "12.1674, 14.5111, 19.0371, 27.9668, 45.6816, 80.9825, 151.509", \
            "16.0163, 19.2317, 24.4827, 33.4508, 51.1877, 86.5537, 157.044", \
            "20.9928, 25.4441, 32.7421, 44.1338, 62.2684, 97.6282, 168.274", \
            "27.2961, 33.4038, 43.4868, 59.3006, 83.1946, 119.903, 190.485", \
            "35.0405, 43.3408, 57.1535, 78.9803, 112.13, 161.17, 235.121", \
            "44.1373, 55.3251, 74.0363, 103.885, 149.605, 217.606, 317.058", \
            "54.0572, 68.969, 94.0743, 134.42, 196.865, 290.61, 428.423" \
          );
        }
        fall_transition (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.7731, 15.3743, 24.5814, 42.9579, 79.7541, 153.211, 300.137", \
            "11.0935, 15.5231, 24.5921, 42.9601, 79.743, 153.249, 300.216", \
            "12.906, 16.9582, 25.473, 43.233, 79.7593, 153.282, 300.186", \
            "17.927, 21.547, 29.2044, 45.6876, 80.6551, 153.285, 300.302", \
            "26.8308, 31.3619, 39.2364, 54.0068, 86.3271, 155.502, 300.268", \
            "42.3088, 48.1169, 57.9522, 74.4691, 103.877, 167.664, 305.19", \
            "69.2261, 77.1947, 90.1243, 110.88, 144.723, 203.65, 330.519", \
            "116.535, 127.992, 146.011, 173.71, 216.604, 285.413, 403.279", \
            "201.618, 218.045, 244.02, 283.06, 340.618, 427.841, 566.394" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "17.1313, 22.6684, 33.5558, 55.1051, 97.9653, 183.713, 355.09", \
            "17.8718, 23.4449, 34.3912, 56.0196, 99.0351, 184.503, 356.036", \
            "19.065, 24.6221, 35.5928, 57.2752, 100.32, 186.194, 357.159", \
            "20.9292, 26.7534, 37.6217, 59.2707, 102.329, 188.18, 359.743", \
            "23.1703, 29.6794, 41.6127, 63.389, 106.228, 191.949, 363.356", \
            "26.8734, 34.3549, 47.7049, 71.6547, 115.122, 200.155, 371.084", \
            "32.1372, 41.3313, 57.1886, 84.4301, 132.365, 218.971, 388.23", \
            "37.6578, 49.5097, 69.5889, 102.808, 158.207, 254.219, 427.061", \
            "41.0498, 56.6036, 82.8222, 125.436, 193.849, 305.845, 498.154" \
          );
        }
        rise_transition (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "26.7624, 38.8193, 62.9589, 111.266, 207.873, 401.143, 787.645", \
            "26.7781, 38.8237, 62.9615, 111.258, 207.883, 401.137, 787.658", \
            "27.3941, 39.136, 62.9991, 111.268, 207.887, 401.134, 787.656", \
            "29.9736, 41.2594, 64.4865, 111.851, 207.892, 401.138, 787.657", \
            "37.456, 47.8507, 69.5879, 115.416, 209.643, 401.23, 787.658", \
            "51.1478, 62.2458, 84.0929, 126.779, 217.488, 405.216, 788.051", \
            "75.8371, 87.8567, 110.896, 155.243, 241.112, 421.71, 796.446", \
            "120.405, 134.034, 159.683, 207.224, 296.941, 469.449, 830.034", \
            "206.698, 219.988, 248.592, 302.39, 399.498, 580.114, 925.874" \
          );
        }
        cell_fall (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.62582, 10.9986, 15.5815, 24.5443, 42.2974, 77.7693, 148.644", \
            "9.91612, 12.2989, 16.9, 25.8877, 43.6249, 78.9695, 149.831", \
            "12.6287, 14.9927, 19.6025, 28.6058, 46.38, 81.7104, 152.284", \
            "16.8936, 19.9905, 25.1057, 34.1078, 51.8901, 87.29, 157.799", \
            "22.5328, 26.7706, 33.8121, 44.9415, 63.001, 98.3797, 169.04", \
            "30.0061, 35.735, 45.3497, 60.6848, 84.1645, 120.705, 191.279", \
            "40.0956, 47.7303, 60.683, 81.5672, 113.868, 162.3, 235.987", \
            "54.1708, 64.2076, 81.3892, 109.436, 153.346, 219.876, 318.385", \
            "74.6852, 87.7632, 110.289, 147.402, 206.205, 296.492, 431.656" \
          );
        }
        fall_transition (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.4379, 17.0597, 26.2607, 44.6448, 81.4175, 154.944, 301.893", \
            "12.777, 17.224, 26.2618, 44.6639, 81.4227, 154.988, 301.88", \
            "14.5731, 18.676, 27.2133, 44.9556, 81.4012, 154.947, 301.99", \
            "19.6349, 23.2481, 30.962, 47.4636, 82.3982, 155.001, 302.029", \
            "29.037, 33.3917, 41.0192, 55.8057, 88.1446, 157.307, 302.049", \
            "45.3616, 50.8536, 60.3045, 76.4303, 105.745, 169.459, 306.885", \
            "74.0632, 81.3918, 93.5806, 113.631, 146.91, 205.576, 332.394", \
            "125.445, 135.655, 152.267, 178.365, 219.931, 287.715, 405.06", \
            "219.722, 234.162, 257.447, 293.337, 347.607, 432.227, 569.06" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.492347;
      rise_capacitance : 0.492349;
      fall_capacitance : 0.492344;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.445202;
      rise_capacitance : 0.444392;
      fall_capacitance : 0.446013;
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.457279;
      rise_capacitance : 0.455895;
      fall_capacitance : 0.458662;
    }
  }
}
