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
    index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
  }
  lu_table_template (delay_template_7x7_1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
  }
  lu_table_template (delay_template_8x7_2) {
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
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "4.92735, 6.92425, 10.7895, 18.3716, 33.6102, 64.379, 125.903", \
            "6.38631, 8.37276, 12.2793, 19.9285, 35.0346, 65.4903, 126.98", \
            "8.61504, 11.2095, 15.2522, 22.9752, 38.2098, 68.3823, 129.246", \
            "11.7504, 15.3871, 20.809, 29.0065, 44.3695, 74.787, 135.077", \
            "16.0708, 21.2094, 28.8761, 40.004, 56.5245, 87.1863, 147.909", \
            "22.1103, 29.228, 40.0388, 55.8205, 78.3936, 111.531, 172.776", \
            "30.7791, 40.4944, 55.432, 77.659, 109.699, 155.145, 221.558" \
          );
        }
        rise_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "6.17533, 10.3492, 18.9647, 36.1834, 70.6237, 139.61, 277.465", \
            "7.04081, 10.9033, 19.1436, 36.1759, 70.6674, 139.58, 277.578", \
            "9.37931, 12.8108, 20.4541, 36.7944, 70.6809, 139.614, 277.524", \
            "13.2726, 17.4667, 24.4283, 39.5757, 72.0735, 139.848, 277.504", \
            "19.034, 24.6976, 33.4675, 47.7321, 77.9039, 142.5, 277.909", \
            "27.823, 35.6501, 47.5248, 65.3969, 94.1841, 154.372, 283.902", \
            "41.6887, 52.3451, 68.7938, 93.1803, 129.336, 187.266, 307.705" \
          );
        }
        cell_fall (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "4.59113, 6.369, 9.8098, 16.5741, 30.1863, 57.6788, 112.659", \
            "5.90808, 7.73761, 11.2265, 18.0473, 31.5326, 58.7397, 113.682", \
            "7.74203, 10.2425, 14.0327, 20.9303, 34.5312, 61.4668, 115.844", \
            "10.1716, 13.6679, 18.8862, 26.6172, 40.3529, 67.5031, 121.333", \
            "13.2211, 18.1194, 25.4632, 36.1664, 51.7993, 79.1969, 133.404", \
            "16.8284, 23.6325, 33.934, 49.0404, 70.7265, 102.129, 156.832", \
            "20.6457, 30.0425, 44.3517, 65.5197, 96.1227, 139.78, 202.749" \
          );
        }
        fall_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "5.19243, 8.60919, 15.7616, 30.1217, 58.8364, 116.156, 231.11", \
            "6.07074, 9.24579, 16.0376, 30.113, 58.8239, 116.235, 231.176", \
            "8.33898, 11.2317, 17.4508, 30.8343, 58.9019, 116.246, 231.04", \
            "11.7179, 15.4479, 21.5344, 33.9118, 60.5605, 116.442, 231.111", \
            "17.1382, 21.9942, 29.7309, 42.2383, 66.8887, 120.196, 232.06", \
            "25.829, 32.3833, 42.5416, 58.269, 83.7258, 133.021, 239.513", \
            "39.9157, 49.0212, 62.8171, 83.6437, 115.659, 166.919, 265.32" \
          );
        }
      }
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
        cell_rise (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.79529, 7.28661, 10.1834, 15.8639, 27.2755, 50.3001, 96.3207", \
            "7.24584, 8.74686, 11.6837, 17.4256, 28.7373, 51.482, 97.2343", \
            "9.84287, 11.6498, 14.6807, 20.478, 31.9071, 54.4894, 100.2", \
            "13.5714, 16.0664, 20.13, 26.5226, 38.0706, 60.8661, 106.679", \
            "18.9, 22.367, 28.0524, 36.8765, 50.2258, 73.2096, 119.21", \
            "26.6851, 31.4286, 39.3058, 51.683, 70.2072, 97.5333, 143.692", \
            "38.6317, 45.0186, 55.6765, 72.706, 98.6575, 136.716, 192.032" \
          );
        }
        rise_transition (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.06544, 10.2122, 16.6714, 29.5699, 55.4291, 107.132, 210.365", \
            "7.74714, 10.7297, 16.9064, 29.5844, 55.3863, 107.085, 210.368", \
            "9.85679, 12.53, 18.2682, 30.3218, 55.5782, 107.051, 210.291", \
            "13.8643, 16.9589, 22.2714, 33.4834, 57.4573, 107.502, 210.344", \
            "19.8268, 24.042, 30.8411, 41.8895, 64.054, 111.594, 211.238", \
            "28.909, 34.613, 43.8756, 58.4247, 81.3437, 125.126, 219.413", \
            "42.8744, 50.6723, 63.3497, 83.1896, 113.449, 159.579, 246.815" \
          );
        }
        cell_fall (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.37039, 6.90618, 9.89052, 15.7851, 27.5519, 51.6727, 98.9646", \
            "6.28885, 7.86113, 10.8955, 16.8593, 28.614, 53.0001, 99.8478", \
            "7.55468, 9.43431, 12.7602, 18.7849, 30.6776, 54.1896, 101.561", \
            "9.31319, 11.7174, 15.7005, 22.4641, 34.5595, 58.2662, 105.706", \
            "11.246, 14.6005, 19.9091, 28.2396, 41.9188, 66.0891, 113.721", \
            "12.8536, 17.5797, 25.006, 36.2505, 53.3403, 80.8583, 129.216", \
            "13.3417, 19.8383, 30.1542, 45.7845, 68.9221, 103.549, 158.665" \
          );
        }
        fall_transition (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.29174, 9.46048, 15.8331, 28.6173, 54.2126, 105.336, 207.651", \
            "6.7776, 9.84146, 16.0538, 28.6052, 54.2029, 105.296, 207.683", \
            "8.30459, 11.061, 16.9744, 29.3042, 54.4618, 105.397, 207.649", \
            "10.836, 13.9691, 19.826, 31.4129, 55.8605, 106.105, 207.671", \
            "15.8061, 19.3011, 25.6609, 37.4629, 60.3973, 109.016, 208.749", \
            "24.7877, 28.8972, 36.0824, 49.0146, 72.6499, 118.537, 214.471", \
            "39.3293, 44.9143, 54.0302, 69.3161, 95.6517, 142.819, 233.475" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.12153, 6.6814, 9.65422, 15.4123, 26.8488, 49.8579, 95.8645", \
            "6.52935, 8.07196, 11.0803, 16.9146, 28.2865, 51.0888, 96.8543", \
            "8.71915, 10.7769, 13.9969, 19.8832, 31.3902, 54.037, 99.7848", \
            "11.8314, 14.6829, 19.1236, 25.8327, 37.4615, 60.3473, 106.229", \
            "16.2475, 20.2248, 26.4476, 35.7676, 49.5064, 72.6135, 118.681", \
            "22.6764, 28.1173, 36.7754, 49.8736, 69.0092, 96.7831, 143.085", \
            "32.2815, 39.7084, 51.5689, 69.7463, 96.6488, 135.441, 191.267" \
          );
        }
        rise_transition (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.83005, 9.02724, 15.4701, 28.37, 54.1944, 105.84, 209.058", \
            "6.63735, 9.54224, 15.6834, 28.356, 54.2173, 105.87, 209.083", \
            "9.00556, 11.4853, 17.1065, 29.1685, 54.2977, 105.901, 209.018", \
            "12.8034, 16.0938, 21.341, 32.351, 56.2767, 106.249, 209.112", \
            "18.3885, 22.7993, 29.8976, 41.0611, 62.9801, 110.408, 209.986", \
            "27.001, 33.0609, 42.7047, 57.5352, 80.456, 124.051, 218.169", \
            "40.6919, 48.9038, 61.9164, 82.2863, 112.709, 158.758, 245.635" \
          );
        }
        cell_fall (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.16888, 6.73573, 9.75691, 15.6626, 27.4889, 51.3006, 98.8937", \
            "6.41552, 7.99109, 11.0544, 17.0251, 28.7683, 52.3504, 99.8764", \
            "8.11397, 10.2883, 13.684, 19.7101, 31.5622, 54.9842, 102.356", \
            "10.2872, 13.2722, 17.9442, 25.0552, 37.0047, 60.6272, 107.996", \
            "12.8836, 16.968, 23.4345, 33.2295, 47.7696, 71.6577, 119.178", \
            "15.7011, 21.2611, 30.1159, 43.6764, 63.784, 93.1583, 141.109", \
            "18.0969, 25.6615, 37.7111, 56.2987, 84.1269, 124.88, 183.97" \
          );
        }
        fall_transition (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.29942, 9.42932, 15.8153, 28.6215, 54.214, 105.403, 207.654", \
            "7.19347, 10.0458, 16.092, 28.5989, 54.2125, 105.414, 207.711", \
            "9.6551, 12.1118, 17.639, 29.5102, 54.33, 105.428, 207.668", \
            "12.767, 16.3084, 21.9987, 32.9124, 56.3663, 105.935, 207.71", \
            "17.9394, 22.279, 29.5664, 41.6539, 63.5305, 110.304, 208.777", \
            "26.5547, 32.1753, 41.3535, 56.2539, 80.713, 124.808, 217.579", \
            "40.7608, 48.3671, 60.4026, 79.4548, 109.782, 158.705, 246.582" \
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
        cell_rise (delay_template_8x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.2815, 10.1189, 15.695, 26.7791, 48.8626, 93.5562, 182.777", \
            "8.37615, 11.2342, 16.8666, 27.9939, 50.0958, 94.2706, 183.573", \
            "10.247, 13.3572, 19.0221, 30.225, 52.4402, 96.5986, 185.051", \
            "12.8971, 16.7164, 23.1693, 34.532, 56.8889, 101.308, 189.599", \
            "16.427, 21.4872, 29.5808, 42.7573, 65.5717, 110.184, 198.953", \
            "20.8319, 27.746, 38.5678, 55.3022, 81.9616, 127.607, 216.761", \
            "26.0824, 35.5366, 50.3076, 72.7438, 106.759, 160.342, 251.64", \
            "31.34, 44.37, 64.6981, 95.4087, 141.048, 209.59, 316.984" \
          );
        }
        rise_transition (delay_template_8x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.2566, 16.3703, 28.6164, 53.1289, 102.144, 200.162, 396.134", \
            "10.6522, 16.5773, 28.6415, 53.1375, 102.121, 200.152, 396.134", \
            "11.9771, 17.6249, 29.3467, 53.3571, 102.147, 200.139, 396.118", \
            "15.3615, 20.7501, 31.7326, 54.9136, 102.74, 200.08, 396.111", \
            "21.1277, 27.2177, 38.4262, 60.1001, 106.117, 201.562, 396.165", \
            "30.8494, 38.0678, 50.7975, 73.4777, 116.835, 208.573, 399.042", \
            "46.1859, 55.581, 71.2538, 97.6261, 143.479, 230.339, 413.182", \
            "70.8281, 83.5184, 104.008, 137.038, 191.171, 283.589, 457.109" \
          );
        }
        cell_fall (delay_template_8x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.56642, 10.2091, 15.3695, 25.5774, 46.0447, 87.3066, 169.777", \
            "8.91067, 11.5751, 16.7864, 27.0477, 47.4055, 88.3804, 170.787", \
            "11.6062, 14.361, 19.5998, 29.9375, 50.4023, 91.0681, 173.024", \
            "15.6275, 19.3235, 25.2608, 35.647, 56.2377, 97.1176, 178.439", \
            "21.2061, 26.2901, 34.4272, 46.961, 67.7731, 108.856, 190.534", \
            "28.9428, 35.8758, 47.0934, 64.3768, 90.2503, 131.986, 213.987", \
            "39.9565, 49.3021, 64.5347, 88.3372, 124.069, 176.667, 260.218", \
            "56.0717, 68.6471, 89.1438, 121.403, 170.444, 243.113, 349.113" \
          );
        }
        fall_transition (delay_template_8x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.74902, 15.0844, 25.7901, 47.2342, 90.0666, 175.837, 347.26", \
            "10.1944, 15.2953, 25.8047, 47.2291, 90.0941, 175.809, 347.292", \
            "11.9302, 16.6642, 26.6311, 47.417, 90.0916, 175.757, 347.267", \
            "16.0587, 20.6478, 29.8469, 49.4344, 90.6317, 175.853, 347.231", \
            "22.5514, 28.3778, 38.1538, 56.3443, 95.1661, 177.154, 347.151", \
            "32.6556, 40.2983, 52.825, 73.0866, 109.327, 186.568, 350.131", \
            "48.6057, 58.8731, 75.4168, 101.489, 142.81, 215.422, 368.759", \
            "74.4633, 88.5034, 110.743, 145.279, 198.496, 281.849, 427.201" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_8x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.1489, 10.0375, 15.6506, 26.7284, 48.9154, 93.5269, 182.735", \
            "8.40666, 11.3119, 16.98, 28.122, 50.1987, 94.5459, 183.732", \
            "10.8478, 13.9781, 19.6599, 30.8765, 53.0603, 97.1546, 185.845", \
            "14.1132, 18.4374, 25.1275, 36.3709, 58.6829, 102.976, 191.119", \
            "18.3577, 24.3356, 33.5415, 47.3158, 69.8327, 114.309, 202.775", \
            "23.7569, 31.8876, 44.6215, 63.7011, 91.692, 136.715, 225.467", \
            "30.5401, 41.4699, 58.7395, 85.1058, 123.955, 180.366, 270.307", \
            "38.6399, 53.3942, 76.6217, 112.341, 165.894, 244.273, 357.463" \
          );
        }
        rise_transition (delay_template_8x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.2499, 16.3776, 28.6241, 53.1321, 102.147, 200.165, 396.135", \
            "10.7745, 16.5635, 28.6257, 53.139, 102.121, 200.155, 396.147", \
            "12.8592, 18.1475, 29.4765, 53.2526, 102.155, 200.132, 396.141", \
            "17.5488, 22.6145, 33.0072, 55.4072, 102.651, 200.148, 396.139", \
            "23.6754, 30.7175, 42.065, 62.8455, 107.321, 201.358, 396.022", \
            "33.5453, 42.6582, 57.2866, 80.7491, 122.435, 211.061, 398.838", \
            "49.3386, 61.3227, 80.4674, 110.39, 157.826, 241.492, 418.319", \
            "75.1644, 91.2034, 116.555, 155.885, 216.579, 311.605, 479.624" \
          );
        }
        cell_fall (delay_template_8x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.93425, 9.65893, 14.8855, 25.1471, 45.6508, 86.8726, 169.346", \
            "8.19006, 10.9352, 16.2359, 26.5721, 46.9851, 87.9502, 170.383", \
            "10.6398, 13.6186, 18.952, 29.3844, 49.924, 90.6491, 172.559", \
            "14.0513, 18.145, 24.4749, 34.9878, 55.6788, 96.647, 178.028", \
            "18.7674, 24.3986, 33.0878, 46.097, 67.0997, 108.296, 190.059", \
            "25.2424, 32.9451, 44.9381, 62.9198, 89.3365, 131.305, 213.421", \
            "34.16, 44.6721, 61.0897, 85.9306, 122.505, 175.706, 259.525", \
            "46.3979, 60.7942, 83.207, 117.217, 167.694, 241.422, 348.116" \
          );
        }
        fall_transition (delay_template_8x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.32046, 13.6663, 24.3756, 45.7999, 88.6691, 174.39, 345.794", \
            "8.75375, 13.8086, 24.3805, 45.8067, 88.6254, 174.368, 345.804", \
            "10.6649, 15.2498, 25.1287, 45.915, 88.6579, 174.322, 345.797", \
            "14.8105, 19.4388, 28.4298, 47.9382, 89.1215, 174.362, 345.775", \
            "20.9766, 27.0263, 36.9805, 54.922, 93.5564, 175.594, 345.635", \
            "30.6714, 38.6267, 51.4079, 71.8799, 107.91, 184.978, 348.518", \
            "46.2054, 56.9099, 73.7769, 100.052, 141.563, 213.865, 367.221", \
            "71.6429, 86.2641, 108.995, 143.878, 197.404, 280.597, 425.802" \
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
        cell_rise (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.7898, 13.5366, 16.6475, 22.4952, 34.1399, 57.6357, 103.923", \
            "13.1207, 14.8699, 18.0159, 23.9308, 35.5091, 58.6032, 104.57", \
            "15.7217, 17.4655, 20.5959, 26.4857, 37.9316, 60.5628, 106.206", \
            "19.5991, 21.4058, 24.6205, 30.6083, 42.1973, 65.1396, 110.739", \
            "24.8238, 26.725, 30.0004, 36.0222, 47.7555, 70.9009, 116.945", \
            "31.5337, 33.6625, 37.124, 43.2126, 54.8551, 78.0766, 124.165", \
            "39.6939, 42.1989, 46.0897, 52.4661, 64.1826, 87.3236, 133.34" \
          );
        }
        rise_transition (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.86441, 9.89053, 16.0842, 28.7125, 54.2074, 105.496, 208.314", \
            "6.88778, 9.93581, 16.0902, 28.6996, 54.2044, 105.521, 208.315", \
            "7.07229, 10.0474, 16.2001, 28.7341, 54.1914, 105.51, 208.29", \
            "7.80636, 10.7534, 16.7197, 29.1228, 54.4314, 105.537, 208.304", \
            "9.08781, 11.7898, 17.5653, 29.7504, 54.8773, 105.924, 208.53", \
            "11.2011, 13.79, 19.0426, 30.7021, 55.4477, 106.45, 208.694", \
            "14.4597, 17.2671, 22.067, 32.9464, 56.9038, 107.193, 209.192" \
          );
        }
        cell_fall (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.2195, 13.9025, 16.805, 22.1018, 32.5071, 53.5906, 95.1081", \
            "13.6329, 15.3257, 18.2701, 23.643, 34.0403, 54.8187, 95.9818", \
            "16.4973, 18.1941, 21.1496, 26.5344, 36.8482, 57.1341, 97.9404", \
            "21.1141, 22.9041, 25.9633, 31.4317, 41.8502, 62.3117, 103.009", \
            "27.617, 29.5522, 32.7598, 38.3776, 48.9767, 69.7365, 110.928", \
            "36.6315, 38.801, 42.2886, 48.1079, 58.7298, 79.5642, 120.849", \
            "49.2916, 51.8105, 55.7347, 61.9906, 72.8305, 93.605, 134.788" \
          );
        }
        fall_transition (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.36388, 8.95998, 14.0765, 24.4949, 45.642, 88.3897, 174.161", \
            "6.39534, 8.94867, 14.0749, 24.513, 45.6448, 88.4233, 174.047", \
            "6.49283, 9.062, 14.1868, 24.5971, 45.7445, 88.493, 174.127", \
            "7.32448, 9.81646, 14.7859, 25.0227, 45.964, 88.52, 174.127", \
            "8.77149, 11.194, 15.9658, 25.9477, 46.7286, 89.2521, 174.328", \
            "11.0263, 13.368, 17.9179, 27.4014, 47.7261, 89.8221, 174.762", \
            "14.247, 16.823, 21.2586, 30.1555, 49.532, 90.9664, 175.296" \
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
