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
            "9.90479, 13.4569, 20.3447, 33.8523, 60.744, 114.555, 222.181", \
            "10.7919, 14.3219, 21.2423, 34.8256, 61.6695, 115.346, 222.919", \
            "13.0457, 16.4638, 23.3084, 36.9061, 63.8343, 117.352, 225.333", \
            "16.4089, 20.7031, 27.9216, 41.3637, 68.2657, 121.888, 228.74", \
            "21.4955, 26.8054, 35.8777, 50.8616, 77.4916, 131.021, 237.98", \
            "29.4124, 36.0474, 47.3722, 66.2031, 96.6472, 149.819, 256.494", \
            "41.9643, 50.4981, 64.8126, 88.3754, 126.776, 188.195, 294.36", \
            "62.2484, 73.4585, 92.0252, 122.029, 170.307, 247.869, 371.066" \
          );
        }
        rise_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "17.1793, 24.7247, 39.8047, 69.9834, 130.342, 251.09, 492.55", \
            "17.4583, 24.7311, 39.7939, 69.968, 130.312, 251.015, 492.591", \
            "19.337, 26.2005, 40.4616, 69.9642, 130.286, 250.978, 492.477", \
            "23.7147, 30.1733, 43.7159, 71.9596, 130.645, 251.009, 492.498", \
            "30.0825, 38.4321, 51.7084, 78.7526, 134.941, 251.991, 492.493", \
            "39.886, 49.2272, 66.0454, 94.6326, 148.692, 260.955, 494.693", \
            "57.7914, 68.6601, 87.923, 121.769, 180.02, 288.725, 512.885", \
            "89.244, 102.739, 125.876, 165.336, 233.601, 350.874, 568.677" \
          );
        }
        cell_fall (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.70638, 7.32049, 10.4286, 16.5351, 28.7526, 53.3413, 102.518", \
            "6.90377, 8.53285, 11.6896, 17.8367, 29.9665, 54.3347, 103.482", \
            "8.69348, 10.8058, 14.1778, 20.3929, 32.595, 56.7737, 105.543", \
            "10.816, 13.6897, 18.317, 25.4618, 37.7558, 62.1139, 110.389", \
            "13.2154, 17.1233, 23.4333, 33.1896, 47.9117, 72.5407, 121.12", \
            "15.433, 20.782, 29.4138, 42.7603, 62.8823, 92.8825, 142.086", \
            "16.2818, 23.5974, 35.4312, 53.7757, 81.3688, 122.253, 182.59", \
            "13.1375, 23.109, 39.2628, 64.3962, 102.338, 158.483, 240.994" \
          );
        }
        fall_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.44186, 9.63259, 16.0469, 28.8697, 54.5223, 105.835, 208.326", \
            "7.14939, 10.0929, 16.2322, 28.8666, 54.5294, 105.806, 208.448", \
            "9.40256, 12.0116, 17.6853, 29.724, 54.6907, 105.809, 208.379", \
            "13.407, 16.592, 22.0121, 33.0303, 56.7172, 106.438, 208.226", \
            "20.2209, 24.1423, 30.8471, 42.1511, 63.7841, 110.766, 209.845", \
            "32.065, 37.204, 45.6051, 59.3997, 82.4527, 125.793, 219.122", \
            "52.3484, 59.4962, 70.8152, 88.3925, 116.738, 163.383, 249.789", \
            "87.1756, 97.5389, 113.757, 137.936, 174.276, 231.432, 324.695" \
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
            "11.0316, 14.5125, 21.3284, 34.8165, 61.6793, 115.512, 223.12", \
            "11.8214, 15.3177, 22.1913, 35.733, 62.5882, 116.202, 223.829", \
            "13.4686, 16.9433, 23.808, 37.4083, 64.3538, 117.95, 225.93", \
            "15.8361, 19.9677, 27.3049, 40.8377, 67.8166, 121.553, 228.562", \
            "19.8939, 24.7185, 33.2133, 48.0813, 74.9816, 128.658, 235.861", \
            "26.512, 32.424, 42.5994, 59.9482, 89.7211, 143.413, 250.438", \
            "36.7044, 44.344, 57.1848, 78.3675, 113.551, 173.186, 280.273", \
            "52.3864, 62.4733, 79.2518, 106.381, 149.869, 220.794, 340.085" \
          );
        }
        rise_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "17.2113, 24.7311, 39.803, 69.9538, 130.279, 250.974, 492.517", \
            "17.4121, 24.7913, 39.822, 69.9676, 130.281, 250.952, 492.39", \
            "18.8842, 25.9593, 40.4744, 70.0301, 130.281, 250.917, 492.262", \
            "22.7317, 29.1795, 42.9839, 71.7001, 130.735, 250.95, 492.35", \
            "29.2325, 36.5807, 49.7452, 76.9981, 134.162, 252.14, 492.515", \
            "39.7164, 47.7868, 62.9216, 90.6403, 145.014, 259.061, 494.714", \
            "58.2929, 67.5491, 84.4882, 115.397, 171.876, 281.032, 508.865", \
            "90.9307, 102.24, 122.358, 157.473, 220.371, 334.317, 552.946" \
          );
        }
        cell_fall (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.2637, 7.84543, 10.9282, 17.0209, 29.2628, 53.8658, 103.096", \
            "7.4695, 9.07445, 12.1953, 18.3193, 30.45, 54.8232, 104.007", \
            "9.54641, 11.4771, 14.7224, 20.901, 33.0927, 57.2575, 106.298", \
            "12.1777, 14.7842, 19.1177, 26.0159, 38.2891, 62.6145, 110.905", \
            "15.3764, 18.8916, 24.7643, 34.1067, 48.5193, 73.0894, 121.682", \
            "18.9711, 23.7148, 31.652, 44.3356, 63.9195, 93.546, 142.693", \
            "22.3867, 28.7753, 39.503, 56.7075, 83.2918, 123.434, 183.33", \
            "24.1747, 32.758, 47.2205, 70.4781, 106.541, 161.032, 242.449" \
          );
        }
        fall_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.72945, 10.9363, 17.3814, 30.251, 55.9538, 107.464, 210.415", \
            "8.39539, 11.3954, 17.5968, 30.2459, 55.972, 107.361, 210.519", \
            "10.5412, 13.2486, 18.9985, 31.0802, 56.1415, 107.467, 210.452", \
            "14.9096, 17.9255, 23.3041, 34.3817, 58.2002, 108.134, 210.45", \
            "22.1941, 25.8886, 32.3466, 43.5612, 65.4236, 112.632, 211.953", \
            "34.7484, 39.5143, 47.5728, 61.1043, 83.8878, 127.464, 221.417", \
            "56.4422, 63.0543, 73.7125, 90.6242, 118.305, 164.707, 251.891", \
            "94.3087, 103.779, 118.786, 141.62, 176.87, 233.288, 326.541" \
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
            "8.33556, 11.8111, 18.6519, 32.2578, 59.425, 114.199, 223.727", \
            "9.2428, 12.7356, 19.6328, 33.2751, 60.4379, 114.751, 224.009", \
            "10.8221, 14.4881, 21.3987, 35.1159, 62.3628, 116.545, 226.013", \
            "12.9144, 17.33, 24.9398, 38.6845, 66.0084, 120.378, 228.866", \
            "15.7281, 21.2017, 30.3485, 45.7562, 73.2292, 127.813, 236.623", \
            "19.2035, 26.261, 37.7506, 56.4365, 87.4456, 142.4, 251.355", \
            "22.7757, 32.2059, 47.2552, 70.9013, 108.68, 170.882, 280.628", \
            "24.8881, 37.6372, 57.8363, 89.0738, 137.262, 213.134, 337.563" \
          );
        }
        rise_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.5893, 20.226, 35.5343, 66.1576, 127.385, 249.865, 494.709", \
            "12.9836, 20.4077, 35.5403, 66.1424, 127.374, 249.791, 494.628", \
            "14.4281, 21.5301, 36.2229, 66.2941, 127.365, 249.718, 494.486", \
            "18.3249, 24.8631, 38.7374, 67.8803, 127.785, 249.723, 494.605", \
            "24.9859, 32.2821, 45.796, 73.2195, 131.175, 250.889, 494.718", \
            "36.7408, 45.0163, 60.1506, 87.7435, 142.273, 257.851, 497.029", \
            "56.6361, 66.9297, 84.6237, 115.566, 171.066, 280.332, 511.28", \
            "91.0248, 104.446, 126.513, 163.271, 226.291, 338.365, 556.543" \
          );
        }
        cell_fall (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.30182, 11.4462, 17.6092, 29.8353, 54.3577, 103.588, 202.048", \
            "9.49413, 12.6574, 18.8663, 31.1273, 55.53, 104.517, 202.963", \
            "11.9528, 15.1665, 21.394, 33.7166, 58.1811, 106.925, 204.898", \
            "15.6324, 19.7849, 26.5488, 38.8721, 63.4001, 112.243, 209.688", \
            "20.7489, 26.1689, 35.0906, 49.2604, 73.8076, 122.783, 220.44", \
            "28.0203, 35.0983, 46.8175, 65.5849, 94.6094, 143.722, 241.535", \
            "38.6878, 48.0058, 63.3521, 87.8793, 126.287, 185.233, 283.425", \
            "54.7844, 67.0738, 87.2596, 119.408, 169.86, 247.647, 365.809" \
          );
        }
        fall_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.5477, 17.9399, 30.7553, 56.3943, 107.603, 210.042, 414.799", \
            "12.0299, 18.1462, 30.7685, 56.3713, 107.585, 210.036, 414.844", \
            "13.8838, 19.5918, 31.5784, 56.5, 107.595, 210.004, 414.868", \
            "18.5069, 23.8091, 34.8924, 58.5079, 107.991, 210.032, 414.924", \
            "26.0968, 32.5648, 43.6659, 65.5907, 112.464, 211.066, 414.862", \
            "38.8414, 46.8851, 60.5037, 83.4834, 127.016, 220.27, 417.03", \
            "60.5755, 71.017, 88.1153, 116.253, 162.676, 249.811, 436.071", \
            "98.4588, 112.64, 134.964, 170.254, 227.389, 321.651, 495.605" \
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
            "8.18885, 11.7189, 18.6019, 32.2098, 59.4466, 114.087, 223.392", \
            "9.2704, 12.8083, 19.7417, 33.3961, 60.5266, 114.998, 224.299", \
            "11.5152, 15.1536, 22.0805, 35.8007, 63.0119, 117.255, 227.085", \
            "14.4485, 19.2901, 26.9505, 40.6484, 67.9244, 122.264, 230.659", \
            "18.4085, 24.6955, 34.8015, 50.5374, 77.7733, 132.166, 240.691", \
            "23.6585, 31.8515, 45.0768, 65.8463, 97.6539, 152.074, 260.69", \
            "30.4159, 41.2967, 58.6458, 85.7855, 127.847, 191.88, 300.567", \
            "38.6481, 53.2205, 76.2732, 112.023, 167.271, 251.876, 379.938" \
          );
        }
        rise_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.5934, 20.2415, 35.5369, 66.1586, 127.387, 249.868, 494.708", \
            "13.0862, 20.3761, 35.5308, 66.1357, 127.373, 249.804, 494.711", \
            "15.2191, 21.9818, 36.3181, 66.1776, 127.359, 249.735, 494.66", \
            "20.4736, 26.495, 39.8548, 68.2494, 127.688, 249.782, 494.685", \
            "27.1486, 35.431, 48.9123, 75.5501, 132.059, 250.647, 494.76", \
            "38.8206, 48.8375, 65.7782, 93.7383, 147.006, 259.889, 496.605", \
            "58.9348, 71.5015, 92.2294, 126.548, 182.962, 290.006, 515.269", \
            "93.5122, 110.118, 136.604, 178.798, 247.703, 361.538, 575.511" \
          );
        }
        cell_fall (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.76033, 10.985, 17.2136, 29.4839, 54.0236, 103.267, 201.827", \
            "8.86929, 12.1144, 18.4101, 30.7443, 55.1915, 104.338, 203.105", \
            "11.1385, 14.5246, 20.8401, 33.2606, 57.7961, 106.823, 205.408", \
            "14.2416, 18.7658, 25.8779, 38.3072, 62.9432, 111.995, 209.81", \
            "18.5139, 24.4486, 33.9015, 48.536, 73.2336, 122.318, 220.052", \
            "24.3212, 32.2016, 44.7309, 64.2107, 93.8073, 143.119, 241.055", \
            "32.0999, 42.6885, 59.4275, 85.2326, 124.672, 184.332, 282.798", \
            "42.3459, 56.6041, 79.0964, 113.698, 166.314, 245.649, 364.776" \
          );
        }
        fall_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.87689, 16.2726, 29.0713, 54.6556, 105.853, 208.224, 412.988", \
            "10.275, 16.37, 29.0693, 54.6628, 105.829, 208.233, 412.961", \
            "12.2298, 17.8279, 29.7761, 54.7057, 105.836, 208.212, 412.952", \
            "16.856, 22.159, 33.107, 56.6682, 106.21, 208.2, 413.112", \
            "24.0005, 30.7457, 42.0389, 63.7591, 110.553, 209.226, 413.066", \
            "36.1435, 44.5755, 58.584, 81.8468, 125.119, 218.345, 415.106", \
            "56.7667, 67.9059, 85.609, 114.211, 161.073, 247.99, 434.175", \
            "92.036, 107.443, 131.307, 167.722, 225.485, 320.171, 493.885" \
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
