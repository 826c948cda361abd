library (racorr_R_typical_ss_0p63v_100c) {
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
    index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
  }
  lu_table_template (delay_template_8x7_1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
    index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
  }
  lu_table_template (delay_template_9x7_2) {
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
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "9.95644, 14.8644, 24.4715, 43.5202, 81.7571, 158.526, 312.008", \
            "11.4184, 16.3628, 26.0415, 45.177, 83.2151, 159.669, 313.161", \
            "14.4814, 19.4223, 29.154, 48.3909, 86.5797, 162.615, 315.485", \
            "19.9291, 25.6873, 35.4269, 54.7336, 93.0803, 169.388, 321.435", \
            "27.1279, 35.6991, 47.9808, 67.4359, 105.885, 182.461, 334.995", \
            "36.1586, 48.822, 67.0504, 92.4446, 131.444, 208.197, 361.209", \
            "46.9301, 65.1327, 91.9465, 129.644, 181.336, 259.48, 412.807", \
            "59.0376, 84.433, 122.754, 178.056, 254.777, 359.093, 515.532", \
            "70.9525, 105.744, 159.019, 237.818, 350.192, 504.998, 714.586" \
          );
        }
        rise_transition (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "14.4713, 24.9739, 45.9907, 88.032, 172.113, 340.293, 676.606", \
            "14.5126, 24.9783, 45.998, 88.0359, 172.103, 340.278, 676.633", \
            "16.0188, 25.6743, 46.0635, 88.0313, 172.123, 340.291, 676.615", \
            "20.8791, 29.3733, 48.2039, 88.4678, 172.111, 340.3, 676.569", \
            "31.2244, 39.6773, 56.2909, 93.4064, 173.389, 340.293, 676.636", \
            "46.495, 59.0405, 77.2587, 110.216, 183.944, 343.266, 676.651", \
            "69.2586, 87.7521, 114.423, 152.178, 218.058, 364.938, 682.967", \
            "103.884, 130.621, 169.857, 225.065, 301.956, 433.866, 727.149", \
            "158.62, 196.468, 252.921, 333.889, 446.398, 601.458, 865.585" \
          );
        }
        cell_fall (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "8.39619, 12.2403, 19.7617, 34.6819, 64.6632, 125.022, 245.656", \
            "9.97116, 13.8546, 21.4425, 36.4364, 66.2204, 126.191, 246.873", \
            "13.2094, 17.1116, 24.7545, 39.8456, 69.7864, 129.329, 249.242", \
            "18.6455, 23.6275, 31.401, 46.562, 76.6537, 136.477, 255.533", \
            "26.3675, 33.7198, 44.2811, 59.9882, 90.1746, 150.261, 269.856", \
            "37.2507, 48.0944, 63.7026, 85.522, 117.171, 177.408, 297.483", \
            "52.5235, 68.3235, 91.3241, 123.576, 167.966, 231.528, 351.863", \
            "74.0887, 96.7278, 130.169, 177.651, 243.29, 332.845, 460.224", \
            "105.062, 136.975, 184.733, 253.662, 350.244, 482.654, 662.568" \
          );
        }
        fall_transition (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "10.4115, 17.969, 33.0954, 63.352, 123.906, 244.959, 487.111", \
            "10.5255, 17.9676, 33.0939, 63.3625, 123.889, 244.975, 487.072", \
            "11.9508, 18.7492, 33.253, 63.372, 123.903, 244.938, 487.113", \
            "16.4291, 22.2666, 35.4897, 64.0507, 123.906, 244.982, 487.112", \
            "24.8126, 31.599, 43.179, 69.1071, 125.71, 244.949, 487.132", \
            "38.3019, 47.6447, 61.8298, 85.1405, 136.41, 249.09, 487.095", \
            "59.9947, 73.4989, 93.24, 122.304, 169.13, 271.157, 495.765", \
            "94.9367, 115.037, 143.676, 184.368, 243.277, 337.069, 540.808", \
            "152.131, 182.099, 224.739, 283.891, 366.589, 485.344, 673.14" \
          );
        }
      }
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
        cell_rise (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.2385, 14.918, 22.1357, 36.4058, 65.0686, 122.656, 237.762", \
            "12.7089, 16.4238, 23.7017, 38.0613, 66.5612, 123.826, 238.894", \
            "15.7708, 19.4964, 26.8217, 41.2719, 69.9059, 126.862, 241.338", \
            "21.6508, 25.7838, 33.1192, 47.6234, 76.3913, 133.579, 247.478", \
            "29.9024, 35.9832, 45.477, 60.3695, 89.2181, 146.633, 260.92", \
            "40.8118, 49.6797, 63.6294, 84.3187, 114.845, 172.401, 287.087", \
            "55.0757, 67.6465, 87.813, 118.178, 161.671, 223.803, 338.711", \
            "73.9668, 91.2762, 119.502, 163.092, 226.797, 316.173, 441.635" \
          );
        }
        rise_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "15.7809, 23.6778, 39.4689, 71.0395, 134.142, 260.303, 512.523", \
            "15.7921, 23.6804, 39.472, 71.0428, 134.124, 260.293, 512.543", \
            "17.0269, 24.3829, 39.6265, 71.0316, 134.151, 260.281, 512.526", \
            "21.4682, 28.016, 42.0847, 71.9266, 134.159, 260.265, 512.523", \
            "31.5431, 38.0815, 50.5367, 77.8385, 136.72, 260.391, 512.467", \
            "46.7626, 56.3372, 71.1738, 95.8431, 149.526, 266.332, 512.784", \
            "69.2286, 83.2115, 104.88, 136.724, 186.544, 293.016, 525.42", \
            "103.163, 123.223, 154.632, 201.102, 267.514, 367.93, 580.02" \
          );
        }
        cell_fall (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.3426, 13.8038, 20.6285, 34.1679, 61.4022, 116.147, 225.636", \
            "11.7273, 15.2318, 22.1229, 35.75, 62.8135, 117.164, 226.782", \
            "14.2138, 17.7426, 24.6916, 38.4337, 65.69, 119.883, 230.244", \
            "18.347, 22.4507, 29.6139, 43.4157, 70.8276, 125.384, 233.829", \
            "24.4627, 29.8074, 38.5921, 53.3126, 80.8089, 135.539, 244.538", \
            "32.6705, 40.383, 52.3145, 70.7746, 100.731, 155.595, 264.952", \
            "43.0293, 54.3764, 71.6852, 97.15, 135.128, 195.559, 305.202", \
            "56.4134, 72.5424, 97.5169, 134.23, 186.857, 263.888, 385.247" \
          );
        }
        fall_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.747, 19.7157, 33.6471, 61.5224, 117.244, 228.753, 451.665", \
            "12.762, 19.7172, 33.6504, 61.5164, 117.26, 228.723, 451.738", \
            "13.4675, 20.1652, 33.7926, 61.5108, 117.276, 228.723, 451.752", \
            "16.1571, 22.3196, 35.3379, 62.2855, 117.314, 228.72, 451.664", \
            "22.2808, 28.8132, 40.8035, 66.0876, 119.358, 229.074, 451.72", \
            "33.9744, 41.4079, 54.583, 78.4451, 127.955, 233.57, 452.531", \
            "55.4062, 64.5763, 80.0262, 106.525, 154.019, 251.769, 462.2", \
            "90.4378, 103.427, 124.088, 156.768, 210.444, 305.115, 499.692" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.3834, 14.1801, 21.4868, 35.8316, 64.5438, 122.094, 237.203", \
            "11.7408, 15.5797, 22.9797, 37.4329, 66.0057, 123.334, 238.376", \
            "14.708, 18.5231, 25.9775, 40.552, 69.2765, 126.323, 240.861", \
            "20.0878, 24.6849, 32.1319, 46.7725, 75.6732, 132.954, 246.941", \
            "27.2343, 33.9828, 44.1362, 59.3632, 88.3532, 145.909, 260.296", \
            "36.5312, 46.3504, 61.279, 82.8208, 113.827, 171.528, 286.353", \
            "48.459, 62.3535, 83.924, 115.568, 160.062, 222.763, 337.84", \
            "63.6901, 82.8975, 113.18, 158.669, 223.963, 314.475, 440.583" \
          );
        }
        rise_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "13.7845, 21.661, 37.4148, 68.9357, 131.973, 258.038, 510.193", \
            "13.7808, 21.6611, 37.418, 68.9208, 131.972, 258.048, 510.189", \
            "15.0774, 22.2876, 37.4976, 68.9318, 131.949, 258.045, 510.193", \
            "19.9024, 26.1337, 39.9627, 69.7037, 131.956, 258.045, 510.204", \
            "30.0466, 36.7597, 48.6732, 75.6759, 134.394, 258.031, 510.12", \
            "44.6142, 54.5828, 69.7258, 93.9698, 147.319, 263.919, 510.402", \
            "66.3694, 80.8471, 102.964, 135.18, 184.631, 290.65, 522.958", \
            "99.8428, 120.451, 152.439, 199.386, 265.996, 365.96, 577.591" \
          );
        }
        cell_fall (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.0517, 13.5855, 20.4647, 34.0577, 61.3108, 116.075, 225.566", \
            "11.3737, 14.9631, 21.9243, 35.6027, 62.7231, 117.178, 226.64", \
            "14.2146, 17.8185, 24.8451, 38.6314, 65.8901, 120.079, 228.933", \
            "19.1446, 23.633, 30.7927, 44.6452, 72.0563, 126.487, 234.807", \
            "25.873, 32.2629, 42.049, 56.7871, 84.2622, 138.917, 247.666", \
            "34.9751, 44.0971, 58.1099, 78.7323, 108.796, 163.507, 272.622", \
            "47.0881, 59.9746, 79.9671, 109.554, 152.007, 212.816, 321.995", \
            "62.9945, 81.012, 109.204, 151.356, 212.285, 298.512, 420.857" \
          );
        }
        fall_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.7523, 19.7162, 33.6428, 61.5199, 117.247, 228.754, 451.668", \
            "12.7546, 19.7182, 33.655, 61.5213, 117.257, 228.722, 451.741", \
            "14.0342, 20.4036, 33.7773, 61.514, 117.274, 228.73, 451.68", \
            "18.472, 23.9979, 36.2002, 62.4033, 117.271, 228.756, 451.657", \
            "26.6399, 33.3219, 44.2848, 68.1048, 119.838, 228.902, 451.778", \
            "39.5766, 48.1686, 62.1789, 85.0566, 132.12, 234.728, 452.223", \
            "60.8439, 72.5959, 91.0726, 120.036, 166.587, 260.1, 464.701", \
            "95.4883, 112.363, 138.089, 176.72, 235.787, 329.769, 516.505" \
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
        cell_rise (delay_template_9x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "15.8434, 22.972, 37.1649, 65.6779, 122.826, 236.999, 465.294", \
            "17.2205, 24.4029, 38.5921, 66.8272, 123.782, 238.098, 466.397", \
            "19.5753, 26.8377, 41.1606, 69.5035, 126.577, 241.009, 468.184", \
            "23.8914, 31.2812, 45.7036, 74.2659, 130.917, 244.11, 472.995", \
            "29.7397, 39.038, 54.5044, 83.2145, 140.207, 253.535, 479.864", \
            "36.5847, 49.1279, 68.9774, 100.86, 158.143, 271.992, 498.443", \
            "43.0025, 60.5144, 87.5402, 128.732, 193.464, 307.929, 535.489", \
            "46.3661, 70.6489, 108.177, 164.347, 248.301, 378.697, 607.617", \
            "39.6474, 73.0964, 125.275, 203.491, 318.142, 487.586, 749.228" \
          );
        }
        rise_transition (delay_template_9x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "24.578, 39.9144, 70.5757, 131.955, 254.658, 500.079, 990.918", \
            "24.5886, 39.9207, 70.5906, 131.956, 254.671, 500.018, 990.877", \
            "25.079, 40.0593, 70.6054, 131.957, 254.671, 500.093, 990.729", \
            "27.7351, 42.0284, 71.5805, 131.969, 254.606, 500.084, 990.481", \
            "35.8319, 48.6711, 76.421, 134.798, 255.223, 500.058, 990.926", \
            "50.6569, 65.2432, 91.2579, 145.706, 261.382, 501.538, 990.584", \
            "75.5583, 93.4595, 124.034, 176.746, 284.26, 514.619, 994.216", \
            "114.108, 138.283, 177.443, 240.725, 347.678, 561.875, 1020.92", \
            "174.769, 208.074, 261.369, 343.526, 473.767, 689.13, 1116.14" \
          );
        }
        cell_fall (delay_template_9x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "13.9847, 19.6331, 30.8141, 53.3743, 98.7245, 189.206, 369.947", \
            "15.5761, 21.2926, 32.4958, 54.749, 99.6754, 190.397, 371.331", \
            "18.8055, 24.5889, 35.9158, 58.2244, 102.687, 192.29, 373.769", \
            "25.4101, 31.226, 42.6425, 65.1566, 109.669, 198.534, 379.38", \
            "36.4847, 44.1173, 56.1104, 78.7306, 123.603, 212.52, 390.223", \
            "52.8184, 63.8707, 80.8037, 105.861, 150.923, 240.465, 418.33", \
            "77.1953, 93.0331, 117.575, 153.687, 205.326, 295.262, 474.24", \
            "114.739, 137.061, 172.07, 224.265, 299.073, 404.255, 583.962", \
            "174.826, 205.837, 254.97, 329.197, 437.24, 589.78, 802.149" \
          );
        }
        fall_transition (delay_template_9x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "19.7443, 31.1156, 53.8311, 99.1737, 189.974, 371.392, 733.781", \
            "19.7566, 31.109, 53.8343, 99.1619, 189.959, 371.357, 734.119", \
            "20.3427, 31.2772, 53.8206, 99.1811, 189.925, 371.398, 734.003", \
            "23.4956, 33.5066, 54.8156, 99.2838, 189.921, 371.371, 733.175", \
            "32.3739, 41.1933, 60.4785, 102.179, 190.355, 371.44, 734.135", \
            "48.1718, 59.1571, 77.0755, 114.639, 197.013, 372.584, 734.123", \
            "73.1684, 88.4404, 112.106, 148.927, 222.955, 386.605, 736.522", \
            "112.724, 134.506, 167.876, 217.789, 293.021, 439.818, 766.333", \
            "176.941, 208.5, 256.242, 326.298, 428.493, 580.036, 873.085" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_9x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "15.8784, 23.0763, 37.3003, 65.816, 122.952, 237.108, 465.393", \
            "17.015, 24.3034, 38.5588, 66.8816, 123.801, 238.051, 466.342", \
            "19.4829, 26.8355, 41.2242, 69.5944, 126.751, 239.838, 468.29", \
            "24.7174, 32.076, 46.5268, 75.1008, 131.649, 244.617, 474.202", \
            "31.7844, 41.8732, 57.3115, 85.9636, 142.849, 255.842, 481.646", \
            "40.0927, 54.3823, 75.9709, 107.806, 164.829, 278.326, 504.154", \
            "48.4906, 68.5146, 99.1345, 143.999, 208.781, 322.599, 549.323", \
            "54.5872, 82.037, 124.754, 188.393, 280.001, 410.748, 638.15", \
            "52.6356, 89.8826, 148.386, 236.888, 366.69, 551.867, 814.682" \
          );
        }
        rise_transition (delay_template_9x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "24.5912, 39.9275, 70.5781, 131.955, 254.66, 500.079, 990.919", \
            "24.5928, 39.9272, 70.5967, 131.958, 254.67, 500.016, 990.876", \
            "25.2382, 40.0196, 70.6073, 131.96, 254.573, 500.093, 990.733", \
            "29.3139, 42.8613, 71.6998, 131.913, 254.634, 500.09, 990.487", \
            "40.2245, 51.9921, 78.3808, 135.234, 255.015, 499.98, 990.944", \
            "56.4405, 72.318, 97.4588, 149.531, 262.51, 501.179, 990.804", \
            "81.3779, 102.653, 135.956, 188.184, 291.993, 517.026, 993.189", \
            "120.331, 149.512, 194.553, 263.41, 369.623, 576.466, 1025.86", \
            "182.217, 222.575, 284.859, 378.671, 518.397, 731.89, 1146.66" \
          );
        }
        cell_fall (delay_template_9x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "13.3878, 19.1134, 30.3418, 52.9331, 98.2269, 188.705, 369.636", \
            "14.8575, 20.7025, 32.0025, 54.3317, 99.3008, 189.964, 370.9", \
            "17.9194, 23.8509, 35.3128, 57.7383, 102.337, 191.959, 373.373", \
            "24.3181, 30.2995, 41.8755, 64.5439, 109.179, 198.138, 378.959", \
            "34.4033, 42.7016, 55.1319, 77.9447, 122.973, 212.022, 389.829", \
            "49.2745, 61.2882, 79.1492, 104.85, 150.113, 239.831, 417.832", \
            "71.4999, 88.7252, 114.6, 151.84, 204.29, 294.435, 473.609", \
            "105.519, 129.942, 167.049, 220.961, 297.115, 403.195, 583.123", \
            "159.342, 193.579, 246.01, 323.297, 433.583, 587.638, 801.034" \
          );
        }
        fall_transition (delay_template_9x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "17.3552, 28.688, 51.3197, 96.6897, 187.34, 368.681, 731.362", \
            "17.3481, 28.6765, 51.3142, 96.6722, 187.368, 368.618, 731.318", \
            "17.7942, 28.7124, 51.3573, 96.6715, 187.361, 368.713, 731.174", \
            "21.0834, 30.9226, 52.1655, 96.6355, 187.367, 368.721, 730.412", \
            "30.3532, 38.8267, 57.7538, 99.4576, 187.725, 368.739, 731.41", \
            "45.5731, 56.8309, 74.6769, 111.743, 194.046, 369.843, 731.414", \
            "69.7171, 85.4758, 109.561, 146.632, 220.217, 383.671, 733.693", \
            "108.45, 130.959, 165.046, 215.28, 290.508, 436.906, 763.308", \
            "171.194, 204.128, 252.974, 323.702, 426.077, 577.846, 870.539" \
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
        cell_rise (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "23.7662, 27.8985, 35.4527, 49.9435, 78.721, 136.542, 252.274", \
            "25.2995, 29.4398, 37.0243, 51.5513, 80.1975, 137.745, 253.441", \
            "28.4381, 32.5687, 40.174, 54.7851, 83.606, 140.965, 255.728", \
            "34.7875, 38.9012, 46.5116, 61.1628, 90.0043, 147.192, 261.064", \
            "45.5513, 49.7848, 57.4654, 72.1318, 101.081, 158.596, 272.863", \
            "61.083, 65.5653, 73.4077, 88.1972, 117.239, 174.885, 289.868", \
            "83.0743, 88.1822, 96.4602, 111.311, 140.294, 198.086, 313.178", \
            "113.782, 120.051, 129.504, 144.944, 173.921, 231.594, 346.844" \
          );
        }
        rise_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "15.5923, 23.1025, 38.4011, 69.4527, 132.093, 257.844, 509.603", \
            "15.6064, 23.1015, 38.3974, 69.4445, 132.089, 257.82, 509.62", \
            "15.6263, 23.1296, 38.4119, 69.4489, 132.085, 257.853, 509.588", \
            "15.7889, 23.24, 38.4769, 69.4665, 132.083, 257.832, 509.532", \
            "17.2974, 24.3849, 39.2143, 69.8699, 132.222, 257.898, 509.628", \
            "20.2992, 26.9223, 41.1578, 71.1517, 132.964, 258.212, 509.616", \
            "25.7626, 31.8689, 44.955, 73.7012, 134.466, 259.019, 510.217", \
            "34.4685, 40.6395, 52.6051, 79.2378, 137.924, 261.046, 511.215" \
          );
        }
        cell_fall (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "26.6341, 30.3437, 36.724, 48.3895, 71.0792, 116.295, 207.199", \
            "28.0352, 31.7543, 38.1644, 49.8613, 72.426, 117.527, 208.407", \
            "30.9866, 34.7038, 41.1356, 52.8915, 75.5935, 120.619, 211.092", \
            "37.1104, 40.8278, 47.2899, 59.1282, 81.9932, 127.229, 216.971", \
            "47.9722, 51.8666, 58.4415, 70.3202, 93.2094, 138.476, 228.333", \
            "62.4964, 66.7906, 73.847, 86.1506, 109.326, 154.707, 245.298", \
            "80.7926, 85.7162, 93.4738, 106.303, 129.657, 175.313, 266.016", \
            "102.793, 108.627, 117.537, 131.439, 155.339, 200.987, 291.808" \
          );
        }
        fall_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "13.8487, 19.3232, 30.2302, 52.2651, 96.9611, 187.18, 368.519", \
            "13.8556, 19.3368, 30.2378, 52.2689, 96.9687, 187.213, 368.52", \
            "13.8818, 19.3573, 30.2449, 52.26, 96.9732, 187.155, 368.505", \
            "14.0017, 19.4532, 30.2959, 52.2956, 96.9328, 187.212, 368.401", \
            "15.6601, 20.8219, 31.2919, 52.8784, 97.2215, 187.346, 368.609", \
            "19.1658, 24.1875, 34.2969, 55.245, 98.7498, 188.182, 368.766", \
            "24.7075, 29.5575, 39.1285, 59.1549, 101.681, 189.915, 369.875", \
            "32.8598, 37.8652, 47.1662, 65.8902, 106.617, 193.222, 372.004" \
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
