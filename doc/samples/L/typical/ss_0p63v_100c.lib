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
            "15.0454, 20.6435, 31.5828, 53.1711, 96.0725, 181.822, 353.223", \
            "15.6887, 21.2982, 32.3115, 53.9755, 96.9416, 182.604, 354.034", \
            "17.5434, 23.0649, 34.0168, 55.7077, 98.7448, 184.481, 355.747", \
            "21.456, 27.294, 38.0043, 59.535, 102.534, 188.32, 359.545", \
            "26.7559, 34.0757, 46.6067, 68.0011, 110.626, 196.213, 367.471", \
            "34.7114, 43.7529, 59.2357, 84.9755, 128.043, 212.845, 383.577", \
            "46.6099, 58.03, 77.3648, 109.437, 161.764, 248.125, 417.274", \
            "64.4623, 79.2618, 103.97, 144.304, 209.757, 315.35, 488.326", \
            "91.749, 111.221, 143.478, 195.36, 278, 410.349, 622.526" \
          );
        }
        rise_transition (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "26.7876, 38.8161, 62.9694, 111.269, 207.891, 401.14, 787.658", \
            "26.721, 38.8121, 62.9581, 111.268, 207.891, 401.144, 787.643", \
            "28.2121, 39.5735, 63.0002, 111.261, 207.884, 401.145, 787.657", \
            "32.5567, 43.2704, 65.582, 112.002, 207.891, 401.137, 787.657", \
            "42.3512, 52.153, 73.3357, 117.63, 210.03, 401.138, 787.646", \
            "53.9778, 67.4614, 91.0442, 133.416, 221.788, 406.097, 787.638", \
            "75.9971, 91.3724, 118.961, 167.712, 253.549, 430.059, 798.145", \
            "115.386, 133.945, 166.315, 222.464, 320.133, 493.691, 846.673", \
            "186.384, 209.127, 248.989, 316, 429.539, 625.365, 973.986" \
          );
        }
        cell_fall (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.6153, 9.90697, 14.4136, 23.3195, 40.9845, 76.4705, 147.217", \
            "8.89743, 11.2147, 15.7634, 24.6949, 42.3807, 77.6467, 148.529", \
            "11.4343, 13.884, 18.4477, 27.3967, 45.1375, 80.4367, 150.913", \
            "14.7416, 18.2536, 23.799, 32.8489, 50.618, 85.992, 156.512", \
            "18.9022, 23.7715, 31.5371, 43.338, 61.6492, 97.0364, 167.674", \
            "23.8083, 30.5662, 41.3837, 57.8859, 82.3076, 119.243, 189.845", \
            "29.0235, 38.3216, 53.304, 76.2964, 110.427, 160.171, 234.405", \
            "33.1987, 45.9049, 66.4899, 98.3444, 145.954, 215.455, 315.885", \
            "33.2694, 50.4896, 78.5518, 122.258, 188.198, 285.172, 425.477" \
          );
        }
        fall_transition (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.25471, 13.7037, 22.8499, 41.1533, 77.7824, 151.031, 297.702", \
            "9.54829, 13.8496, 22.8715, 41.1649, 77.8194, 151.05, 297.66", \
            "11.3902, 15.3422, 23.713, 41.3696, 77.8005, 151.13, 297.588", \
            "16.2613, 19.8837, 27.3674, 43.7232, 78.6015, 151.08, 297.748", \
            "24.5457, 29.31, 37.4189, 52.0554, 84.2705, 153.151, 297.644", \
            "39.2003, 45.3679, 55.5407, 72.3723, 101.794, 165.342, 302.676", \
            "64.4694, 73.1093, 86.7277, 108.1, 142.465, 201.324, 327.744", \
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
            "16.5656, 22.0638, 32.9285, 54.451, 97.3342, 183.036, 354.425", \
            "17.3073, 22.862, 33.7712, 55.3481, 98.3194, 183.891, 355.364", \
            "18.7279, 24.2407, 35.1571, 56.7886, 99.7756, 185.616, 356.723", \
            "21.341, 27.2476, 38.0508, 59.6302, 102.632, 188.424, 359.758", \
            "25.1265, 31.9919, 44.235, 65.922, 108.691, 194.358, 365.698", \
            "31.4523, 39.5965, 53.8314, 78.5413, 121.958, 206.991, 377.88", \
            "40.7428, 50.9657, 68.4004, 97.7354, 147.523, 234.251, 403.738", \
            "53.5656, 66.8341, 89.1534, 125.716, 185.566, 285.657, 459.004", \
            "70.888, 88.39, 117.642, 164.886, 240.118, 361.202, 562.006" \
          );
        }
        rise_transition (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "26.7751, 38.8313, 62.9587, 111.264, 207.881, 401.144, 787.66", \
            "26.7906, 38.8464, 62.9671, 111.259, 207.873, 401.142, 787.656", \
            "27.9027, 39.4371, 63.0476, 111.268, 207.879, 401.141, 787.657", \
            "31.4666, 42.4397, 65.1961, 112.077, 207.894, 401.136, 787.657", \
            "40.4566, 50.4473, 71.6565, 116.631, 209.997, 401.129, 787.66", \
            "53.4028, 65.3801, 87.9598, 129.989, 219.48, 405.666, 787.793", \
            "76.5331, 89.9582, 114.873, 160.873, 246.396, 425.038, 797.005", \
            "117.713, 133.651, 162.338, 213.695, 306.626, 479.111, 836.18", \
            "193.317, 211.768, 246.222, 306.478, 411.154, 598.165, 944.345" \
          );
        }
        cell_fall (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.20044, 10.4913, 14.9834, 23.8785, 41.5774, 76.9869, 147.842", \
            "9.51547, 11.8202, 16.3291, 25.2394, 42.9191, 78.2149, 149.063", \
            "12.1587, 14.5135, 19.0341, 27.9651, 45.6816, 80.9825, 151.509", \
            "16.013, 19.2174, 24.4826, 33.4508, 51.1877, 86.5537, 157.044", \
            "20.9895, 25.4338, 32.7393, 44.1338, 62.2684, 97.6282, 168.274", \
            "27.2859, 33.3965, 43.4843, 59.3006, 83.1946, 119.903, 190.485", \
            "35.0391, 43.3404, 57.1572, 78.9803, 112.13, 161.17, 235.121", \
            "44.1373, 55.3251, 74.0363, 103.885, 149.605, 217.606, 317.058", \
            "54.0572, 68.969, 94.0743, 134.42, 196.865, 290.61, 428.423" \
          );
        }
        fall_transition (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.8993, 15.4475, 24.6039, 42.9641, 79.7541, 153.211, 300.137", \
            "11.2488, 15.6246, 24.5986, 42.9513, 79.743, 153.249, 300.216", \
            "13.1557, 17.0295, 25.5185, 43.2175, 79.7593, 153.282, 300.186", \
            "18.0006, 21.6972, 29.2447, 45.6876, 80.6551, 153.285, 300.302", \
            "26.9777, 31.4374, 39.2515, 54.0068, 86.3271, 155.502, 300.268", \
            "42.4211, 48.1453, 57.9738, 74.4691, 103.877, 167.664, 305.19", \
            "69.2546, 77.1818, 90.1111, 110.88, 144.723, 203.65, 330.519", \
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
            "17.1212, 22.6466, 33.5311, 55.0922, 97.9653, 183.713, 355.09", \
            "17.8931, 23.448, 34.3948, 56.0103, 99.0351, 184.503, 356.036", \
            "19.0922, 24.6447, 35.5973, 57.2736, 100.32, 186.194, 357.159", \
            "20.9604, 26.7671, 37.6313, 59.2707, 102.329, 188.18, 359.743", \
            "23.1813, 29.6931, 41.6213, 63.389, 106.228, 191.949, 363.356", \
            "26.8756, 34.3584, 47.7083, 71.6547, 115.122, 200.155, 371.084", \
            "32.137, 41.3317, 57.1885, 84.4301, 132.365, 218.971, 388.23", \
            "37.6578, 49.5097, 69.5889, 102.808, 158.207, 254.219, 427.061", \
            "41.0498, 56.6036, 82.8222, 125.436, 193.849, 305.845, 498.154" \
          );
        }
        rise_transition (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "26.7928, 38.8154, 62.9693, 111.269, 207.873, 401.143, 787.645", \
            "26.8059, 38.8255, 62.9612, 111.268, 207.883, 401.137, 787.658", \
            "27.4526, 39.1704, 63.0104, 111.261, 207.887, 401.134, 787.656", \
            "30.0657, 41.3051, 64.5097, 111.851, 207.892, 401.138, 787.657", \
            "37.5022, 47.9099, 69.6039, 115.416, 209.643, 401.23, 787.658", \
            "51.1872, 62.2627, 84.1216, 126.779, 217.488, 405.216, 788.051", \
            "75.8773, 87.8483, 110.9, 155.243, 241.112, 421.71, 796.446", \
            "120.405, 134.034, 159.683, 207.224, 296.941, 469.449, 830.034", \
            "206.698, 219.988, 248.592, 302.39, 399.498, 580.114, 925.874" \
          );
        }
        cell_fall (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.58062, 10.9543, 15.5435, 24.5384, 42.2974, 77.7693, 148.644", \
            "9.89958, 12.2794, 16.8775, 25.8841, 43.6249, 78.9695, 149.831", \
            "12.6285, 14.99, 19.5929, 28.6075, 46.38, 81.7104, 152.284", \
            "16.8675, 19.9894, 25.104, 34.1078, 51.8901, 87.29, 157.799", \
            "22.5122, 26.7624, 33.8024, 44.9415, 63.001, 98.3797, 169.04", \
            "29.987, 35.7219, 45.3487, 60.6848, 84.1645, 120.705, 191.279", \
            "40.0934, 47.7232, 60.68, 81.5672, 113.868, 162.3, 235.987", \
            "54.1708, 64.2076, 81.3892, 109.436, 153.346, 219.876, 318.385", \
            "74.6852, 87.7632, 110.289, 147.402, 206.205, 296.492, 431.656" \
          );
        }
        fall_transition (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.488, 17.1524, 26.3168, 44.6619, 81.4175, 154.944, 301.893", \
            "12.892, 17.3552, 26.3224, 44.6644, 81.4227, 154.988, 301.88", \
            "14.76, 18.7738, 27.2714, 44.895, 81.4012, 154.947, 301.99", \
            "19.7365, 23.3784, 31.0128, 47.4636, 82.3982, 155.001, 302.029", \
            "29.1923, 33.4849, 41.0514, 55.8057, 88.1446, 157.307, 302.049", \
            "45.4242, 50.9186, 60.3154, 76.4303, 105.745, 169.459, 306.885", \
            "74.0822, 81.4176, 93.5636, 113.631, 146.91, 205.576, 332.394", \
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
      capacitance : 0.490471;
      rise_capacitance : 0.490029;
      fall_capacitance : 0.490913;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.443729;
      rise_capacitance : 0.442719;
      fall_capacitance : 0.444738;
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.456617;
      rise_capacitance : 0.453648;
      fall_capacitance : 0.459586;
    }
  }
}
