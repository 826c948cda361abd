library (racorr_R_mean_ff_0p77v_0c) {
  comment : "mean view (typical plus the second-order mean addition of the local threshold shift) written by racorr char from its own ngspice runs";
  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  current_unit : "1mA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ps";
  voltage_unit : "1V";
  voltage_map (VDD, 0.77);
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
  nom_temperature : 0;
  nom_voltage : 0.77;
  operating_conditions (PVT_0P77V_0C) {
    process : 1;
    temperature : 0;
    voltage : 0.77;
  }
  default_operating_conditions : PVT_0P77V_0C;
  lu_table_template (delay_template_7x7_0) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
  }
  lu_table_template (delay_template_8x7_1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
    index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
  }
  cell (INVx1_ASAP7_75t_R) {
    area : 0.04374;
    cell_leakage_power : 25.0799;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 37.2916;
      when : "(!A)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 12.8682;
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
      capacitance : 0.677795;
      rise_capacitance : 0.677587;
      fall_capacitance : 0.678003;
    }
  }
  cell (NAND2xp5_ASAP7_75t_R) {
    area : 0.05832;
    cell_leakage_power : 29.238;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 30.4635;
      when : "(!A * !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 37.1165;
      when : "(A * !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 32.2143;
      when : "(!A * B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 17.1576;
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
        cell_rise (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.79529, 7.28709, 10.1847, 15.8594, 27.2844, 50.308, 96.3207", \
            "7.24353, 8.74413, 11.6803, 17.4189, 28.7425, 51.55, 97.4627", \
            "9.83522, 11.6399, 14.6677, 20.4671, 31.9073, 54.6372, 100.697", \
            "13.5688, 16.062, 20.1235, 26.5181, 38.0593, 60.9408, 106.932", \
            "18.9046, 22.3655, 28.044, 36.8577, 50.1887, 73.1969, 119.238", \
            "26.6893, 31.4241, 39.2916, 51.6546, 70.1719, 97.5209, 143.712", \
            "38.6317, 45.0067, 55.6518, 72.6629, 98.644, 136.708, 192.032" \
          );
        }
        rise_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.06544, 10.2046, 16.6466, 29.5426, 55.3998, 107.103, 210.365", \
            "7.7397, 10.7176, 16.8845, 29.5639, 55.367, 107.079, 210.417", \
            "9.83784, 12.511, 18.248, 30.3077, 55.5689, 107.067, 210.39", \
            "13.8877, 16.9742, 22.274, 33.4999, 57.4825, 107.546, 210.427", \
            "19.845, 24.0439, 30.8177, 41.9099, 64.0811, 111.639, 211.321", \
            "28.9222, 34.6159, 43.8628, 58.4938, 81.3816, 125.168, 219.456", \
            "42.8744, 50.6768, 63.361, 83.3458, 113.506, 159.62, 246.815" \
          );
        }
        cell_fall (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.37039, 6.90286, 9.88191, 15.7763, 27.5431, 51.6648, 98.9646", \
            "6.28636, 7.85663, 10.888, 16.8527, 28.6068, 53.0427, 100.022", \
            "7.54671, 9.42757, 12.7547, 18.7815, 30.6722, 54.2952, 101.937", \
            "9.31405, 11.719, 15.7031, 22.4699, 34.5599, 58.3355, 105.922", \
            "11.2563, 14.6063, 19.9098, 28.2392, 41.9087, 66.0821, 113.719", \
            "12.8631, 17.5813, 24.999, 36.242, 53.3293, 80.8513, 129.215", \
            "13.3417, 19.8248, 30.1258, 45.7549, 68.913, 103.544, 158.665" \
          );
        }
        fall_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.29174, 9.45889, 15.8278, 28.6204, 54.2071, 105.331, 207.651", \
            "6.78263, 9.83885, 16.0334, 28.5898, 54.2055, 105.302, 207.695", \
            "8.31696, 11.057, 16.9369, 29.2696, 54.4726, 105.414, 207.673", \
            "10.8827, 14.0022, 19.8347, 31.4106, 55.8758, 106.113, 207.646", \
            "15.7903, 19.2911, 25.6599, 37.4777, 60.3984, 109.014, 208.736", \
            "24.7754, 28.8815, 36.061, 49.0812, 72.71, 118.585, 214.465", \
            "39.3293, 44.8887, 53.9683, 69.4768, 95.8082, 142.936, 233.475" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.12153, 6.68758, 9.67032, 15.4233, 26.8733, 49.8796, 95.8645", \
            "6.52838, 8.0753, 11.0897, 16.9205, 28.3038, 51.1698, 97.0939", \
            "8.71592, 10.7731, 13.9923, 19.8805, 31.3984, 54.1978, 100.306", \
            "11.8311, 14.6817, 19.1215, 25.8313, 37.4502, 60.4244, 106.49", \
            "16.2614, 20.2314, 26.446, 35.7544, 49.4704, 72.6073, 118.725", \
            "22.6893, 28.1245, 36.7766, 49.8613, 68.9848, 96.7817, 143.116", \
            "32.2815, 39.713, 51.5786, 69.7439, 96.6703, 135.453, 191.267" \
          );
        }
        rise_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.83005, 9.02818, 15.4734, 28.3809, 54.1774, 105.824, 209.058", \
            "6.63926, 9.54249, 15.6797, 28.3627, 54.2425, 105.915, 209.166", \
            "9.01075, 11.4847, 17.0949, 29.1712, 54.365, 106.008, 209.184", \
            "12.8232, 16.0973, 21.3173, 32.3104, 56.2544, 106.256, 209.221", \
            "18.4115, 22.7958, 29.8511, 40.98, 62.8821, 110.346, 210.077", \
            "27.0179, 33.108, 42.7994, 57.5368, 80.337, 123.973, 218.217", \
            "40.6919, 49.0504, 62.2874, 82.4535, 112.551, 158.647, 245.635" \
          );
        }
        cell_fall (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.16888, 6.73618, 9.75807, 15.66, 27.4817, 51.2943, 98.8937", \
            "6.41454, 7.99029, 11.0538, 17.0239, 28.7637, 52.3375, 99.8436", \
            "8.11075, 10.2848, 13.6799, 19.7111, 31.5609, 54.9623, 102.285", \
            "10.286, 13.2742, 17.9502, 25.0706, 37.0066, 60.6133, 107.949", \
            "12.8887, 16.9749, 23.4437, 33.2394, 47.7523, 71.6479, 119.181", \
            "15.7058, 21.2669, 30.1231, 43.6871, 63.7765, 93.1547, 141.111", \
            "18.0969, 25.6599, 37.7077, 56.3062, 84.1511, 124.894, 183.97" \
          );
        }
        fall_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.29942, 9.436, 15.8377, 28.6412, 54.2085, 105.397, 207.654", \
            "7.18854, 10.0467, 16.1058, 28.6261, 54.2563, 105.463, 207.735", \
            "9.64187, 12.1052, 17.6441, 29.5459, 54.4234, 105.531, 207.715", \
            "12.7601, 16.3021, 21.9935, 32.9323, 56.4145, 105.961, 207.634", \
            "17.9537, 22.2803, 29.5462, 41.6482, 63.5311, 110.27, 208.647", \
            "26.5652, 32.1789, 41.3463, 56.246, 80.6879, 124.769, 217.512", \
            "40.7608, 48.3752, 60.4228, 79.4434, 109.713, 158.655, 246.582" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.534691;
      rise_capacitance : 0.54047;
      fall_capacitance : 0.528912;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.568058;
      rise_capacitance : 0.567945;
      fall_capacitance : 0.56817;
    }
  }
  cell (NOR2xp33_ASAP7_75t_R) {
    area : 0.05832;
    cell_leakage_power : 11.1612;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 25.3863;
      when : "(!A * !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 8.22865;
      when : "(A * !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 9.10404;
      when : "(!A * B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1.92585;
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
        cell_rise (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.2815, 10.1213, 15.7019, 26.7884, 48.8785, 93.571, 182.777", \
            "8.37471, 11.2339, 16.868, 28.0008, 50.1125, 94.7334, 185.264", \
            "10.2425, 13.3515, 19.0144, 30.229, 52.4589, 97.5864, 188.57", \
            "12.9016, 16.7172, 23.1653, 34.5377, 56.8913, 101.861, 191.471", \
            "16.4521, 21.4969, 29.5723, 42.7431, 65.5344, 110.147, 198.916", \
            "20.8674, 27.7671, 38.5727, 55.285, 81.914, 127.568, 216.736", \
            "26.1295, 35.5823, 50.3523, 72.7251, 106.697, 160.304, 251.636", \
            "31.34, 44.3724, 64.7031, 95.347, 141.035, 209.582, 316.984" \
          );
        }
        rise_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.2566, 16.3716, 28.6209, 53.1271, 102.135, 200.153, 396.134", \
            "10.6525, 16.5753, 28.6337, 53.1188, 102.102, 200.131, 396.125", \
            "11.9779, 17.6193, 29.3262, 53.3215, 102.117, 200.105, 396.1", \
            "15.3596, 20.7386, 31.7015, 54.8648, 102.704, 200.054, 396.148", \
            "21.0778, 27.157, 38.3454, 60.0192, 106.05, 201.5, 396.175", \
            "30.8504, 38.0396, 50.7204, 73.4078, 116.728, 208.517, 399.193", \
            "46.2977, 55.6224, 71.1871, 97.5718, 143.306, 230.284, 413.484", \
            "70.8281, 83.5785, 104.158, 137.082, 190.726, 283.259, 457.109" \
          );
        }
        cell_fall (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.56642, 10.2085, 15.3679, 25.5766, 46.0576, 87.3184, 169.777", \
            "8.90682, 11.5721, 16.7845, 27.0482, 47.415, 88.3361, 170.59", \
            "11.594, 14.3532, 19.5974, 29.9402, 50.408, 90.9574, 172.61", \
            "15.6302, 19.3238, 25.258, 35.6529, 56.2352, 97.0334, 178.165", \
            "21.2244, 26.2829, 34.3898, 46.9334, 67.7416, 108.836, 190.539", \
            "28.9768, 35.8822, 47.0685, 64.3345, 90.1845, 131.952, 214.005", \
            "40.0215, 49.3491, 64.5627, 88.2712, 123.932, 176.604, 260.259", \
            "56.0717, 68.6763, 89.2048, 121.372, 170.464, 243.124, 349.113" \
          );
        }
        fall_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.74902, 15.0838, 25.7882, 47.2348, 90.0769, 175.847, 347.26", \
            "10.2039, 15.3035, 25.8085, 47.2265, 90.0959, 175.812, 347.299", \
            "11.9524, 16.6828, 26.641, 47.4113, 90.0848, 175.754, 347.282", \
            "16.0879, 20.6689, 29.8537, 49.413, 90.6049, 175.836, 347.266", \
            "22.5419, 28.3591, 38.1196, 56.2814, 95.1023, 177.134, 347.303", \
            "32.6598, 40.2779, 52.7646, 72.9589, 109.129, 186.522, 350.592", \
            "48.6389, 58.8522, 75.3118, 101.248, 142.388, 215.339, 369.569", \
            "74.4633, 88.541, 110.837, 145.3, 198.44, 281.809, 427.201" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.357109;
      rise_capacitance : 0.356623;
      fall_capacitance : 0.357595;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.387193;
      rise_capacitance : 0.387303;
      fall_capacitance : 0.387083;
    }
  }
  cell (HB1xp67_ASAP7_75t_R) {
    area : 0.05832;
    cell_leakage_power : 25.5613;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 22.0598;
      when : "(!A)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 29.0629;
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
        cell_rise (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.7898, 13.5336, 16.6403, 22.478, 34.1221, 57.6212, 103.923", \
            "13.1179, 14.8667, 18.0122, 23.9204, 35.5001, 58.6024, 104.591", \
            "15.7134, 17.4621, 20.598, 26.4849, 37.934, 60.5785, 106.252", \
            "19.6058, 21.42, 24.6433, 30.631, 42.2198, 65.1628, 110.763", \
            "24.8373, 26.7404, 30.0181, 36.0303, 47.7526, 70.8694, 116.863", \
            "31.5455, 33.6764, 37.14, 43.2125, 54.8418, 78.0471, 124.11", \
            "39.6939, 42.2004, 46.0929, 52.4422, 64.1449, 87.3031, 133.34" \
          );
        }
        rise_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.86441, 9.9065, 16.1361, 28.7404, 54.1921, 105.481, 208.314", \
            "6.8818, 9.93759, 16.1099, 28.7224, 54.22, 105.533, 208.304", \
            "7.06004, 10.0348, 16.1876, 28.7518, 54.2379, 105.549, 208.267", \
            "7.74602, 10.6921, 16.6584, 29.109, 54.4589, 105.558, 208.282", \
            "8.94953, 11.665, 17.4612, 29.7552, 54.9477, 105.983, 208.497", \
            "11.1163, 13.7478, 19.0714, 30.8697, 55.5382, 106.533, 208.677", \
            "14.4597, 17.3437, 22.2645, 33.3015, 57.0164, 107.299, 209.192" \
          );
        }
        cell_fall (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.2195, 13.9056, 16.8122, 22.1077, 32.5139, 53.596, 95.1081", \
            "13.6314, 15.3256, 18.2716, 23.6477, 34.0505, 54.8298, 95.9928", \
            "16.4929, 18.1882, 21.1415, 26.5375, 36.8638, 57.1527, 97.9643", \
            "21.1248, 22.9144, 25.9735, 31.456, 41.8832, 62.336, 103.017", \
            "27.6253, 29.5618, 32.771, 38.4026, 49.0087, 69.7475, 110.905", \
            "36.6388, 38.811, 42.3015, 48.1287, 58.7527, 79.5709, 120.834", \
            "49.2916, 51.8164, 55.7467, 61.9901, 72.8211, 93.5999, 134.788" \
          );
        }
        fall_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.36388, 8.95458, 14.0594, 24.5212, 45.6496, 88.3969, 174.161", \
            "6.40621, 8.94196, 14.0297, 24.4928, 45.6247, 88.3974, 174.021", \
            "6.51493, 9.05386, 14.1129, 24.5302, 45.6968, 88.4338, 174.076", \
            "7.31279, 9.7805, 14.7012, 24.9119, 45.8372, 88.4009, 174.139", \
            "8.63629, 11.0638, 15.8409, 25.8428, 46.582, 89.1232, 174.372", \
            "10.942, 13.2423, 17.7176, 27.3618, 47.8307, 89.9261, 174.784", \
            "14.247, 16.702, 20.9499, 30.1904, 49.9048, 91.3088, 175.296" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.334399;
      rise_capacitance : 0.334775;
      fall_capacitance : 0.334022;
    }
  }
}
