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
  lu_table_template (delay_template_9x7_1) {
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
        cell_rise (delay_template_9x7_1) {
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
        rise_transition (delay_template_9x7_1) {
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
        cell_fall (delay_template_9x7_1) {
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
        fall_transition (delay_template_9x7_1) {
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
        cell_rise (delay_template_9x7_1) {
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
        rise_transition (delay_template_9x7_1) {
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
        cell_fall (delay_template_9x7_1) {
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
        fall_transition (delay_template_9x7_1) {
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
}
