library (racorr_L_typical_ff_0p77v_0c) {
  comment : "typical view written by racorr char from its own ngspice runs";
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
  lu_table_template (delay_template_8x7_0) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
    index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
  }
  cell (NOR3xp33_ASAP7_75t_L) {
    area : 0.0729;
    cell_leakage_power : 122.872;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 367.751;
      when : "(!A * !B * !C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 163.172;
      when : "(A * !B * !C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 155.119;
      when : "(!A * B * !C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 40.8806;
      when : "(A * B * !C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 151.617;
      when : "(!A * !B * C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 40.618;
      when : "(A * !B * C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 40.443;
      when : "(!A * B * C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 23.3729;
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
            "7.07928, 9.50854, 14.2225, 23.4681, 41.7323, 78.2069, 151.081", \
            "8.07967, 10.4502, 15.1478, 24.4094, 42.7237, 79.1461, 152.109", \
            "10.0421, 12.7088, 17.2969, 26.479, 44.7883, 81.2509, 154.051", \
            "12.9652, 16.1576, 21.6934, 31.0345, 49.1871, 85.5584, 158.37", \
            "17.7472, 21.6216, 28.3456, 39.6899, 58.5132, 94.5807, 167.162", \
            "25.5956, 30.4797, 38.7677, 52.6614, 75.7061, 113.493, 185.38", \
            "38.6092, 44.9885, 55.6209, 72.9252, 101.268, 147.737, 223.368", \
            "60.8026, 69.2657, 83.2586, 105.631, 141.159, 198.441, 291.785" \
          );
        }
        rise_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.5193, 17.7925, 28.31, 49.3029, 91.317, 175.33, 343.33", \
            "13.287, 18.1962, 28.3715, 49.2982, 91.3174, 175.341, 343.308", \
            "15.2918, 19.9721, 29.6498, 49.7654, 91.2933, 175.344, 343.293", \
            "19.6268, 24.0535, 33.3091, 52.6131, 92.6784, 175.363, 343.288", \
            "24.1582, 30.2675, 41.4255, 59.9397, 98.4663, 178.408, 343.49", \
            "33.7845, 40.4352, 52.6059, 74.7382, 113.132, 190.24, 349.622", \
            "51.6197, 59.4056, 73.2474, 97.7387, 141.669, 219.536, 373.46", \
            "83.8328, 93.5044, 110.363, 138.863, 188.087, 275.735, 431.806" \
          );
        }
        cell_fall (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "4.51255, 5.71424, 8.03374, 12.5912, 21.5771, 39.5991, 75.5481", \
            "5.47591, 6.779, 9.11574, 13.6906, 22.7182, 40.6143, 76.4872", \
            "6.55341, 8.31173, 11.1983, 15.9057, 24.9535, 42.9301, 78.8126", \
            "7.71251, 10.0414, 13.8603, 19.9016, 29.4539, 47.4347, 83.3808", \
            "8.60659, 11.7437, 16.8633, 24.8927, 37.283, 56.5577, 92.5046", \
            "8.40434, 12.6449, 19.568, 30.3877, 46.9055, 72.0207, 110.72", \
            "5.23171, 10.9726, 20.3454, 35.036, 57.3733, 90.9444, 141.512", \
            "-4.79453, 2.94417, 15.6439, 35.5052, 65.8594, 111.353, 179.034" \
          );
        }
        fall_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.03736, 7.33992, 12.1034, 21.7484, 40.9786, 79.6087, 156.55", \
            "5.95478, 8.11587, 12.5569, 21.8846, 41.0168, 79.5046, 156.629", \
            "8.16368, 10.3022, 14.3738, 23.2203, 41.6323, 79.5436, 156.466", \
            "11.6943, 14.2868, 18.9537, 27.1324, 44.4265, 81.1056, 156.565", \
            "18.1819, 21.3147, 26.7331, 36.1609, 52.7251, 87.136, 159.628", \
            "29.5942, 33.7859, 40.5486, 51.6741, 70.6575, 104.021, 172.046", \
            "49.3876, 55.2705, 64.7339, 79.1046, 101.766, 139.858, 206.135", \
            "84.4997, 93.0065, 106.349, 126.356, 156.045, 201.667, 277.568" \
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
            "7.9846, 10.376, 15.0552, 24.3026, 42.5227, 79.0125, 151.9", \
            "8.70568, 11.0842, 15.7717, 25.0161, 43.389, 79.7805, 152.719", \
            "9.98555, 12.6563, 17.327, 26.5418, 44.8784, 81.4411, 154.271", \
            "12.1517, 15.1013, 20.4288, 29.907, 48.1472, 84.6203, 157.456", \
            "16.0739, 19.5168, 25.5816, 36.2555, 55.1787, 91.4205, 164.094", \
            "22.472, 26.8063, 34.1809, 46.6396, 68.065, 105.786, 177.934", \
            "32.6614, 38.3361, 47.8522, 63.3695, 88.7646, 131.742, 206.981", \
            "49.225, 56.7775, 69.3797, 89.6153, 121.614, 173.008, 259.11" \
          );
        }
        rise_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.6209, 17.8296, 28.3124, 49.3061, 91.3061, 175.339, 343.33", \
            "13.2226, 18.2305, 28.4179, 49.3148, 91.3024, 175.34, 343.29", \
            "14.8692, 19.6086, 29.5052, 49.843, 91.3126, 175.344, 343.298", \
            "18.7195, 23.2261, 32.4016, 51.9971, 92.5586, 175.479, 343.282", \
            "24.0811, 29.3001, 39.4078, 57.9563, 96.9339, 177.907, 343.663", \
            "34.4147, 39.971, 50.6039, 70.9265, 108.929, 186.75, 348.434", \
            "53.236, 59.7338, 71.5653, 93.1722, 134.045, 210.732, 366.317", \
            "87.9988, 95.492, 109.607, 134.422, 178.572, 260.253, 413.7" \
          );
        }
        cell_fall (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.05043, 6.2291, 8.53327, 13.0649, 22.0716, 40.0946, 76.1035", \
            "6.09979, 7.30436, 9.62528, 14.1701, 23.1912, 41.1285, 77.0918", \
            "7.49471, 9.08371, 11.787, 16.4139, 25.4513, 43.4232, 79.3273", \
            "9.1597, 11.2389, 14.7819, 20.5619, 29.9693, 47.9566, 83.9115", \
            "10.927, 13.6815, 18.3507, 25.9558, 38.0107, 57.1107, 93.0572", \
            "12.3194, 15.981, 22.187, 32.2876, 48.1734, 72.831, 111.319", \
            "12.212, 17.0863, 25.3442, 38.7966, 59.9625, 92.5305, 142.462", \
            "8.20099, 14.6881, 25.6345, 43.5666, 71.7386, 115.184, 181.198" \
          );
        }
        fall_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.18054, 8.50146, 13.2497, 22.9328, 42.3163, 81.0343, 158.463", \
            "7.06058, 9.23904, 13.764, 23.1723, 42.3403, 81.0189, 158.455", \
            "9.35845, 11.3913, 15.5464, 24.3964, 42.9391, 81.1099, 158.399", \
            "13.238, 15.6707, 20.1783, 28.4124, 45.889, 82.5878, 158.529", \
            "20.2172, 23.1029, 28.2498, 37.5021, 54.1207, 88.6257, 161.62", \
            "32.5548, 36.3565, 42.7211, 53.4247, 72.2296, 105.404, 174.083", \
            "54.4164, 59.7313, 68.2476, 81.8646, 103.719, 141.463, 208.025", \
            "93.6135, 101.239, 113.395, 131.859, 160.02, 204.263, 279.726" \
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
            "8.21914, 10.616, 15.3042, 24.5657, 42.7509, 79.2722, 152.165", \
            "8.7542, 11.1409, 15.8419, 25.1109, 43.5008, 79.8121, 152.736", \
            "9.5665, 12.1223, 16.8204, 26.0653, 44.4295, 81.2536, 154.182", \
            "10.8793, 13.5964, 18.6717, 28.1132, 46.376, 82.8947, 155.795", \
            "13.3517, 16.4364, 21.9585, 32.0302, 50.7842, 86.9729, 159.663", \
            "17.3003, 21.1148, 27.6745, 38.9309, 58.99, 96.2409, 168.196", \
            "22.9478, 27.9037, 36.2848, 50.078, 72.981, 113.061, 187.131", \
            "30.8181, 37.3582, 48.3914, 66.2631, 94.7601, 141.091, 221.204" \
          );
        }
        rise_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.6127, 17.831, 28.3131, 49.3108, 91.2997, 175.34, 343.328", \
            "12.988, 18.0688, 28.3742, 49.3132, 91.2992, 175.339, 343.254", \
            "14.1336, 19.022, 29.1173, 49.695, 91.3276, 175.344, 343.295", \
            "17.1831, 21.8801, 31.2723, 51.2466, 92.2868, 175.524, 343.317", \
            "22.9822, 27.6389, 37.1562, 56.0118, 95.5196, 177.399, 343.721", \
            "34.3897, 39.1196, 48.5378, 67.5665, 105.457, 184.189, 347.485", \
            "55.5938, 60.739, 70.8349, 90.1108, 128.34, 204.377, 361.4", \
            "97.7412, 102.071, 112.733, 133.837, 173.072, 249.625, 401.591" \
          );
        }
        cell_fall (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.35729, 6.59088, 8.94839, 13.549, 22.5951, 40.6388, 76.6818", \
            "6.454, 7.67823, 10.0467, 14.6443, 23.6963, 41.6874, 77.5329", \
            "8.11442, 9.63942, 12.274, 16.8998, 25.9738, 43.9596, 79.8659", \
            "10.1842, 12.1522, 15.5483, 21.175, 30.5191, 48.5242, 84.4629", \
            "12.7025, 15.2347, 19.6288, 26.9511, 38.7364, 57.6985, 93.6262", \
            "15.6279, 18.8997, 24.5777, 34.0752, 49.4279, 73.6725, 111.941", \
            "18.7927, 22.9973, 30.365, 42.6489, 62.5804, 94.1542, 143.456", \
            "21.6975, 27.173, 36.5894, 52.4987, 78.3528, 119.39, 183.535" \
          );
        }
        fall_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.43502, 9.76908, 14.4353, 24.1089, 43.4552, 82.0495, 159.551", \
            "8.31228, 10.4779, 15.0029, 24.315, 43.4288, 82.1838, 159.575", \
            "10.6394, 12.6356, 16.789, 25.6395, 44.1588, 82.2333, 159.535", \
            "14.8125, 17.1322, 21.4521, 29.576, 47.0515, 83.6533, 159.681", \
            "22.2914, 25.0095, 29.9571, 38.8862, 55.3052, 89.8897, 162.786", \
            "35.7813, 39.2091, 45.1095, 55.4034, 73.6442, 106.702, 175.259", \
            "60.3316, 64.9466, 72.5731, 85.1154, 106.173, 143.079, 209.266", \
            "105.733, 112.152, 122.582, 139.174, 164.953, 207.502, 281.451" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.585317;
      rise_capacitance : 0.585175;
      fall_capacitance : 0.585458;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.532731;
      rise_capacitance : 0.532312;
      fall_capacitance : 0.533149;
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.545097;
      rise_capacitance : 0.544095;
      fall_capacitance : 0.546099;
    }
  }
}
