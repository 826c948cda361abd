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
            "7.10016, 9.52323, 14.1895, 23.4465, 41.7323, 78.2069, 151.081", \
            "8.0999, 10.473, 15.1342, 24.4063, 42.7237, 79.1461, 152.109", \
            "10.0739, 12.7253, 17.2999, 26.4878, 44.7883, 81.2509, 154.051", \
            "12.9675, 16.166, 21.6989, 31.0345, 49.1871, 85.5584, 158.37", \
            "17.736, 21.6182, 28.3437, 39.6899, 58.5132, 94.5807, 167.162", \
            "25.5875, 30.4763, 38.7671, 52.6614, 75.7061, 113.493, 185.38", \
            "38.6092, 44.9885, 55.6209, 72.9252, 101.268, 147.737, 223.368", \
            "60.8026, 69.2657, 83.2586, 105.631, 141.159, 198.441, 291.785" \
          );
        }
        rise_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.5534, 17.8312, 28.3345, 49.2977, 91.317, 175.33, 343.33", \
            "13.4523, 18.3334, 28.4252, 49.3022, 91.3174, 175.341, 343.308", \
            "15.5119, 20.074, 29.6911, 49.8112, 91.2933, 175.344, 343.293", \
            "19.7248, 24.189, 33.3851, 52.6131, 92.6784, 175.363, 343.288", \
            "24.1906, 30.3636, 41.4369, 59.9397, 98.4663, 178.408, 343.49", \
            "33.858, 40.4631, 52.6078, 74.7382, 113.132, 190.24, 349.622", \
            "51.6197, 59.4056, 73.2474, 97.7387, 141.669, 219.536, 373.46", \
            "83.8328, 93.5044, 110.363, 138.863, 188.087, 275.735, 431.806" \
          );
        }
        cell_fall (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "4.4854, 5.70552, 8.01285, 12.5751, 21.5771, 39.5991, 75.5481", \
            "5.49142, 6.7776, 9.10603, 13.6838, 22.7182, 40.6143, 76.4872", \
            "6.55853, 8.31043, 11.2095, 15.9058, 24.9535, 42.9301, 78.8126", \
            "7.67314, 10.0412, 13.8602, 19.9016, 29.4539, 47.4347, 83.3808", \
            "8.58412, 11.7248, 16.8584, 24.8927, 37.283, 56.5577, 92.5046", \
            "8.39356, 12.6388, 19.5622, 30.3877, 46.9055, 72.0207, 110.72", \
            "5.23171, 10.9726, 20.3454, 35.036, 57.3733, 90.9444, 141.512", \
            "-4.79453, 2.94417, 15.6439, 35.5052, 65.8594, 111.353, 179.034" \
          );
        }
        fall_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.2981, 7.4041, 12.1758, 21.7136, 40.9786, 79.6087, 156.55", \
            "6.22107, 8.194, 12.7526, 21.8832, 41.0168, 79.5046, 156.629", \
            "8.38378, 10.5015, 14.4792, 23.1492, 41.6323, 79.5436, 156.466", \
            "11.9365, 14.4792, 19.0342, 27.1324, 44.4265, 81.1056, 156.565", \
            "18.407, 21.4435, 26.8054, 36.1609, 52.7251, 87.136, 159.628", \
            "29.694, 33.7783, 40.5558, 51.6741, 70.6575, 104.021, 172.046", \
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
            "7.98554, 10.4183, 15.0497, 24.2399, 42.5227, 79.0125, 151.9", \
            "8.74916, 11.0989, 15.787, 25.0126, 43.389, 79.7805, 152.719", \
            "10.0363, 12.6769, 17.3355, 26.5532, 44.8784, 81.4411, 154.271", \
            "12.1643, 15.1226, 20.4417, 29.907, 48.1472, 84.6203, 157.456", \
            "16.0731, 19.5202, 25.5869, 36.2555, 55.1787, 91.4205, 164.094", \
            "22.4679, 26.8036, 34.1807, 46.6396, 68.065, 105.786, 177.934", \
            "32.6614, 38.3361, 47.8522, 63.3695, 88.7646, 131.742, 206.981", \
            "49.225, 56.7775, 69.3797, 89.6153, 121.614, 173.008, 259.11" \
          );
        }
        rise_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.6778, 17.85, 28.3145, 49.3087, 91.3061, 175.339, 343.33", \
            "13.3195, 18.227, 28.4416, 49.3027, 91.3024, 175.34, 343.29", \
            "15.0054, 19.746, 29.553, 49.8713, 91.3126, 175.344, 343.298", \
            "18.8793, 23.3794, 32.4752, 51.9971, 92.5586, 175.479, 343.282", \
            "24.2468, 29.3726, 39.4573, 57.9563, 96.9339, 177.907, 343.663", \
            "34.4774, 39.9579, 50.6303, 70.9265, 108.929, 186.75, 348.434", \
            "53.236, 59.7338, 71.5653, 93.1722, 134.045, 210.732, 366.317", \
            "87.9988, 95.492, 109.607, 134.422, 178.572, 260.253, 413.7" \
          );
        }
        cell_fall (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.04553, 6.22291, 8.51915, 13.0586, 22.0716, 40.0946, 76.1035", \
            "6.09562, 7.30002, 9.62108, 14.1733, 23.1912, 41.1285, 77.0918", \
            "7.46376, 9.07925, 11.7902, 16.4176, 25.4513, 43.4232, 79.3273", \
            "9.11186, 11.2129, 14.7706, 20.5619, 29.9693, 47.9566, 83.9115", \
            "10.9187, 13.6565, 18.3404, 25.9558, 38.0107, 57.1107, 93.0572", \
            "12.2949, 15.9584, 22.1824, 32.2876, 48.1734, 72.831, 111.319", \
            "12.212, 17.0863, 25.3442, 38.7966, 59.9625, 92.5305, 142.462", \
            "8.20099, 14.6881, 25.6345, 43.5666, 71.7386, 115.184, 181.198" \
          );
        }
        fall_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.47254, 8.74987, 13.3206, 22.9647, 42.3163, 81.0343, 158.463", \
            "7.35984, 9.48251, 13.9277, 23.16, 42.3403, 81.0189, 158.455", \
            "9.66868, 11.6584, 15.6552, 24.4587, 42.9391, 81.1099, 158.399", \
            "13.5368, 15.7493, 20.1601, 28.4124, 45.889, 82.5878, 158.529", \
            "20.4383, 23.2477, 28.3823, 37.5021, 54.1207, 88.6257, 161.62", \
            "32.668, 36.4459, 42.7354, 53.4247, 72.2296, 105.404, 174.083", \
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
            "8.21441, 10.6568, 15.2958, 24.5011, 42.7509, 79.2722, 152.165", \
            "8.81678, 11.1705, 15.8758, 25.1113, 43.5008, 79.8121, 152.736", \
            "9.64815, 12.1689, 16.8496, 26.0684, 44.4295, 81.2536, 154.182", \
            "10.9274, 13.6255, 18.694, 28.1132, 46.376, 82.8947, 155.795", \
            "13.362, 16.4454, 21.968, 32.0302, 50.7842, 86.9729, 159.663", \
            "17.3017, 21.1153, 27.6756, 38.9309, 58.99, 96.2409, 168.196", \
            "22.9478, 27.9037, 36.2848, 50.078, 72.981, 113.061, 187.131", \
            "30.8181, 37.3582, 48.3914, 66.2631, 94.7601, 141.091, 221.204" \
          );
        }
        rise_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.6907, 17.8682, 28.2954, 49.3133, 91.2997, 175.34, 343.328", \
            "13.0398, 18.042, 28.3945, 49.3052, 91.2992, 175.339, 343.254", \
            "14.2498, 19.1397, 29.1197, 49.7083, 91.3276, 175.344, 343.295", \
            "17.2891, 22.0165, 31.3083, 51.2466, 92.2868, 175.524, 343.317", \
            "23.1015, 27.7458, 37.2208, 56.0118, 95.5196, 177.399, 343.721", \
            "34.4564, 39.1388, 48.5554, 67.5665, 105.457, 184.189, 347.485", \
            "55.5938, 60.739, 70.8349, 90.1108, 128.34, 204.377, 361.4", \
            "97.7412, 102.071, 112.733, 133.837, 173.072, 249.625, 401.591" \
          );
        }
        cell_fall (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.33215, 6.58505, 8.93311, 13.5262, 22.5951, 40.6388, 76.6818", \
            "6.45275, 7.66372, 10.0479, 14.6462, 23.6963, 41.6874, 77.5329", \
            "8.08559, 9.62328, 12.276, 16.9053, 25.9738, 43.9596, 79.8659", \
            "10.1698, 12.1471, 15.5391, 21.175, 30.5191, 48.5242, 84.4629", \
            "12.672, 15.2272, 19.6216, 26.9511, 38.7364, 57.6985, 93.6262", \
            "15.608, 18.8994, 24.5817, 34.0752, 49.4279, 73.6725, 111.941", \
            "18.7927, 22.9973, 30.365, 42.6489, 62.5804, 94.1542, 143.456", \
            "21.6975, 27.173, 36.5894, 52.4987, 78.3528, 119.39, 183.535" \
          );
        }
        fall_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.64464, 9.88475, 14.5396, 24.0695, 43.4552, 82.0495, 159.551", \
            "8.61092, 10.5393, 15.164, 24.2735, 43.4288, 82.1838, 159.575", \
            "10.8183, 12.7554, 16.9347, 25.6124, 44.1588, 82.2333, 159.535", \
            "14.9662, 17.3086, 21.4916, 29.576, 47.0515, 83.6533, 159.681", \
            "22.3971, 25.137, 30.0075, 38.8862, 55.3052, 89.8897, 162.786", \
            "35.9262, 39.1975, 45.1149, 55.4034, 73.6442, 106.702, 175.259", \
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
      capacitance : 0.584568;
      rise_capacitance : 0.584121;
      fall_capacitance : 0.585016;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.533647;
      rise_capacitance : 0.535087;
      fall_capacitance : 0.532206;
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.543587;
      rise_capacitance : 0.542138;
      fall_capacitance : 0.545036;
    }
  }
}
