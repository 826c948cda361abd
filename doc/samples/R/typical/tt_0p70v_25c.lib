library (racorr_R_typical_tt_0p70v_25c) {
  comment : "typical view written by racorr char from its own ngspice runs";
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
  lu_table_template (delay_template_7x7_3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
  }
  cell (INVx1_ASAP7_75t_R) {
    area : 0.04374;
    cell_leakage_power : 36.6072;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 35.493;
      when : "(!A)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 37.7213;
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
        cell_rise (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "6.73726, 9.74902, 15.5997, 27.136, 50.3274, 97.0472, 190.413", \
            "8.26551, 11.2871, 17.1978, 28.8204, 51.8561, 98.1887, 191.612", \
            "11.2785, 14.4377, 20.3703, 32.086, 55.2673, 101.288, 193.933", \
            "15.6574, 20.164, 26.7724, 38.5443, 61.8727, 108.146, 200.131", \
            "21.6605, 28.2904, 37.8477, 51.4417, 74.8763, 121.425, 213.871", \
            "29.6352, 39.3293, 53.4197, 73.1632, 100.775, 147.57, 240.49", \
            "40.1729, 53.9686, 74.475, 103.585, 143.771, 199.432, 292.9", \
            "54.2271, 73.3669, 102.379, 144.654, 203.873, 284.95, 396.723" \
          );
        }
        rise_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "8.861, 15.2466, 28.0305, 53.5933, 104.705, 206.915, 411.35", \
            "9.33191, 15.3944, 28.0289, 53.5929, 104.719, 206.914, 411.403", \
            "11.3033, 16.7902, 28.6748, 53.6399, 104.691, 206.961, 411.34", \
            "16.2524, 21.1229, 31.8345, 55.3071, 104.996, 206.94, 411.393", \
            "23.8801, 30.5657, 40.8255, 62.0144, 108.647, 207.599, 411.503", \
            "35.3444, 44.977, 59.1222, 80.223, 122.414, 215.231, 412.874", \
            "52.4212, 66.5252, 87.0515, 116.242, 159.027, 243.213, 428.796", \
            "78.5769, 98.7556, 128.636, 171.086, 230.453, 316.709, 484.779" \
          );
        }
        cell_fall (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "6.01014, 8.53123, 13.429, 23.1028, 42.5705, 81.8629, 160.403", \
            "7.50618, 10.0509, 15.0083, 24.7577, 44.0763, 82.991, 161.544", \
            "10.2457, 13.1323, 18.1261, 27.9623, 47.412, 86.0032, 163.828", \
            "14.0898, 18.2469, 24.351, 34.2794, 53.8722, 92.7082, 169.848", \
            "19.3454, 25.3861, 34.1754, 46.7203, 66.5881, 105.675, 183.272", \
            "26.3101, 35.0639, 47.8644, 65.985, 91.4464, 131.215, 209.27", \
            "35.2821, 47.8108, 66.3339, 92.7356, 129.557, 180.899, 260.423", \
            "46.3991, 64.1265, 90.5801, 128.777, 182.436, 256.708, 359.743" \
          );
        }
        fall_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "6.91068, 11.875, 21.8302, 41.7498, 81.5541, 161.211, 320.434", \
            "7.47294, 12.1082, 21.8374, 41.7523, 81.5884, 161.156, 320.545", \
            "9.43751, 13.5925, 22.69, 41.8788, 81.5686, 161.244, 320.452", \
            "13.6707, 17.9153, 26.0029, 43.9089, 82.0418, 161.171, 320.499", \
            "20.2572, 25.8968, 34.8361, 50.9375, 86.4296, 162.453, 320.59", \
            "30.6954, 38.5173, 50.372, 68.5996, 100.803, 171.479, 323.178", \
            "47.2199, 58.4267, 74.9789, 99.3251, 136.195, 200.676, 341.512", \
            "73.5588, 89.8979, 113.638, 147.863, 197.261, 271.33, 400.373" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.614929;
      rise_capacitance : 0.614851;
      fall_capacitance : 0.615007;
    }
  }
  cell (NAND2xp5_ASAP7_75t_R) {
    area : 0.05832;
    cell_leakage_power : 35.0155;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 21.8051;
      when : "(!A * !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 35.1747;
      when : "(A * !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 32.7873;
      when : "(!A * B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 50.2951;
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
            "7.74441, 9.99326, 14.3833, 23.0198, 40.4, 75.4387, 145.46", \
            "9.27358, 11.5452, 15.9854, 24.7054, 41.9589, 76.6383, 146.655", \
            "12.421, 14.7081, 19.1763, 27.974, 45.3461, 79.8084, 149.133", \
            "17.3797, 20.5449, 25.5951, 34.4421, 51.9459, 86.6144, 155.469", \
            "24.3844, 28.9852, 36.252, 47.221, 64.9757, 99.864, 169.138", \
            "34.0858, 40.7291, 51.3248, 67.2359, 90.2782, 125.989, 195.721", \
            "47.714, 57.0534, 72.2221, 95.3769, 128.918, 176.294, 248.087", \
            "67.6346, 80.4304, 101.516, 134.376, 183.074, 252.091, 348.197" \
          );
        }
        rise_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.8833, 14.666, 24.2403, 43.4185, 81.7268, 158.429, 311.666", \
            "10.2045, 14.8029, 24.2505, 43.4096, 81.7605, 158.378, 311.741", \
            "11.9333, 16.1329, 25.0463, 43.6194, 81.7765, 158.396, 311.689", \
            "16.6343, 20.3398, 28.3774, 45.7232, 82.4438, 158.466, 311.671", \
            "24.2951, 29.3926, 37.5011, 53.047, 87.2014, 160.202, 311.723", \
            "35.7687, 43.0423, 54.4603, 71.7366, 102.546, 170.277, 315.569", \
            "52.5985, 63.2269, 79.7128, 104.258, 140.094, 201.761, 336.628", \
            "78.2386, 93.1856, 116.876, 152.478, 203.462, 276.994, 400.162" \
          );
        }
        cell_fall (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.20849, 9.4074, 13.7066, 22.256, 39.4103, 74.15, 143.276", \
            "8.38615, 10.6171, 14.9982, 23.6107, 40.755, 74.9287, 144.274", \
            "10.4029, 12.8533, 17.2737, 25.9912, 43.2527, 77.3956, 147.577", \
            "13.4169, 16.4221, 21.5595, 30.5244, 47.8811, 82.3378, 150.667", \
            "17.5394, 21.6827, 28.2811, 38.9274, 57.023, 91.6694, 160.469", \
            "22.3874, 28.4796, 37.8342, 51.8771, 73.6623, 110.009, 179.233", \
            "27.5138, 36.3633, 49.9687, 69.9779, 99.0499, 143.16, 216.033", \
            "32.3069, 44.7354, 64.1554, 92.9733, 134.311, 193.414, 282.18" \
          );
        }
        fall_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.4242, 12.8971, 21.8515, 39.7792, 75.6209, 147.314, 290.686", \
            "8.66293, 13.0206, 21.8677, 39.756, 75.6297, 147.305, 290.6", \
            "9.74755, 13.9044, 22.4772, 39.9945, 75.6322, 147.315, 290.705", \
            "12.6022, 16.7658, 24.6819, 41.5389, 76.3713, 147.343, 290.619", \
            "17.7708, 22.4098, 30.8692, 46.5553, 79.72, 149.021, 290.732", \
            "27.3611, 32.8955, 42.4104, 59.3258, 90.6152, 156.245, 294.668", \
            "44.0434, 51.1436, 62.8888, 82.5418, 116.368, 178.845, 309.416", \
            "70.408, 80.6357, 96.828, 122.287, 162.427, 230.438, 355.038" \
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
            "7.00419, 9.34738, 13.8234, 22.5407, 39.9568, 74.9831, 145.014", \
            "8.45467, 10.8066, 15.3472, 24.1629, 41.4845, 76.2237, 146.223", \
            "11.4225, 13.8839, 18.4329, 27.3405, 44.8029, 79.3337, 148.725", \
            "15.7219, 19.2889, 24.7415, 33.6898, 51.2981, 86.0612, 154.992", \
            "21.7182, 26.9149, 34.7836, 46.2689, 64.2134, 99.2275, 168.599", \
            "29.9564, 37.4482, 48.9306, 65.6205, 89.2623, 125.234, 195.076", \
            "41.4607, 51.9693, 68.3996, 92.7315, 127.186, 175.229, 247.32", \
            "57.9519, 72.4644, 95.3683, 130.005, 180.185, 250.27, 347.109" \
          );
        }
        rise_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.46593, 13.2533, 22.8317, 41.9927, 80.3094, 156.965, 310.182", \
            "8.80005, 13.346, 22.8347, 41.9984, 80.2925, 156.927, 310.237", \
            "10.7341, 14.782, 23.5726, 42.1419, 80.2923, 156.904, 310.194", \
            "15.6933, 19.2883, 27.0456, 44.1923, 80.9441, 156.967, 310.185", \
            "23.0296, 28.2942, 36.523, 51.7569, 85.7274, 158.616, 310.148", \
            "33.978, 41.6271, 53.2865, 70.8353, 101.271, 168.674, 314.021", \
            "50.2885, 61.3569, 78.304, 103.076, 139.166, 200.314, 335.006", \
            "75.6263, 91.1225, 115.382, 151.301, 202.671, 275.964, 398.762" \
          );
        }
        cell_fall (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.91892, 9.17664, 13.538, 22.1098, 39.2958, 73.9127, 143.136", \
            "8.24392, 10.5277, 14.9527, 23.6036, 40.6859, 75.0109, 144.198", \
            "10.795, 13.3344, 17.791, 26.5248, 43.7482, 77.845, 146.446", \
            "14.2542, 17.8602, 23.4443, 32.3442, 49.6868, 84.0248, 152.176", \
            "18.7976, 23.9191, 31.8058, 43.5091, 61.4707, 96.0005, 164.577", \
            "24.4836, 31.7192, 42.9366, 59.5767, 83.6066, 119.704, 188.585", \
            "31.1819, 41.2901, 57.1189, 80.7819, 115.008, 163.757, 236.17", \
            "38.2076, 52.2495, 74.3168, 107.602, 156.344, 225.835, 324.046" \
          );
        }
        fall_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.42281, 12.8967, 21.8487, 39.7816, 75.6185, 147.265, 290.682", \
            "8.81867, 13.0561, 21.8612, 39.7581, 75.6301, 147.307, 290.596", \
            "10.787, 14.5719, 22.756, 39.996, 75.6339, 147.324, 290.666", \
            "15.0772, 19.0025, 26.2859, 42.3093, 76.3926, 147.318, 290.679", \
            "21.2324, 26.4399, 35.1831, 49.9092, 81.5018, 149.325, 290.746", \
            "31.3472, 38.2058, 49.2612, 67.1318, 97.105, 159.991, 294.883", \
            "47.4803, 57.0592, 71.9431, 94.943, 131.154, 191.603, 316.891", \
            "73.9017, 87.2383, 108.015, 139.198, 186.391, 259.066, 380.841" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.482258;
      rise_capacitance : 0.488466;
      fall_capacitance : 0.47605;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.514579;
      rise_capacitance : 0.514366;
      fall_capacitance : 0.514791;
    }
  }
  cell (NOR2xp33_ASAP7_75t_R) {
    area : 0.05832;
    cell_leakage_power : 20.3926;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 23.9538;
      when : "(!A * !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 24.113;
      when : "(A * !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 25.4659;
      when : "(!A * B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 8.03766;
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
            "10.3441, 14.695, 23.281, 40.3832, 74.571, 143.414, 280.924", \
            "11.6207, 16.0011, 24.6562, 41.8143, 75.9822, 144.237, 281.93", \
            "13.994, 18.389, 27.0831, 44.3308, 78.6042, 146.878, 283.453", \
            "17.7887, 22.9124, 31.7923, 49.1018, 83.5221, 152.017, 288.505", \
            "23.0281, 29.6792, 40.4759, 58.5266, 93.0568, 161.794, 298.765", \
            "29.5397, 38.8476, 53.2002, 75.5249, 111.966, 180.935, 318.303", \
            "36.9464, 50.115, 70.2229, 100.154, 145.612, 218.839, 356.641", \
            "44.4419, 62.8058, 91.0683, 132.956, 194.09, 285.813, 432.614", \
            "48.9172, 74.41, 113.89, 172.822, 258.443, 382.039, 566.254" \
          );
        }
        rise_transition (delay_template_9x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "14.9717, 24.1735, 42.5742, 79.3793, 152.98, 300.169, 594.616", \
            "15.0522, 24.1763, 42.5727, 79.3685, 152.989, 300.185, 594.552", \
            "16.0548, 24.8196, 42.7761, 79.3685, 152.976, 300.201, 594.589", \
            "19.1858, 27.3109, 44.5023, 80.1185, 152.99, 300.202, 594.614", \
            "25.9948, 34.4329, 50.2412, 84.0674, 154.838, 300.276, 594.648", \
            "37.6346, 47.459, 64.7176, 96.3298, 163.278, 304.297, 594.813", \
            "56.3973, 68.9997, 89.9437, 125.305, 188.651, 321.846, 603.219", \
            "85.0514, 102.467, 130.326, 174.317, 246.226, 373.253, 639.04", \
            "129.824, 154.235, 192.796, 251.851, 342.547, 487.935, 742.275" \
          );
        }
        cell_fall (delay_template_9x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.9129, 13.6636, 21.0196, 35.6005, 64.8564, 123.749, 241.43", \
            "11.3982, 15.1812, 22.5965, 37.2464, 66.3471, 124.831, 242.55", \
            "14.4515, 18.2532, 25.7165, 40.456, 69.6987, 127.863, 244.808", \
            "20.0457, 24.4587, 31.9839, 46.7835, 76.1664, 134.588, 250.886", \
            "28.1558, 34.4087, 44.1434, 59.4381, 88.9043, 147.564, 264.347", \
            "39.6835, 48.6021, 62.5046, 83.2212, 114.332, 173.133, 290.343", \
            "56.2192, 68.791, 88.5999, 118.259, 161.176, 224.12, 341.558", \
            "80.5894, 98.0337, 125.824, 167.987, 229.493, 316.975, 443.654", \
            "117.702, 141.736, 180.121, 239.082, 326.389, 451.785, 628.504" \
          );
        }
        fall_transition (delay_template_9x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "13.1144, 20.5544, 35.4408, 65.1929, 124.732, 243.713, 481.711", \
            "13.2389, 20.5673, 35.4347, 65.204, 124.724, 243.74, 481.636", \
            "14.4975, 21.3501, 35.6551, 65.2116, 124.734, 243.753, 481.71", \
            "18.4616, 24.6393, 37.8947, 66.0485, 124.714, 243.738, 481.763", \
            "26.3952, 33.1901, 45.2367, 71.1689, 126.858, 243.777, 481.669", \
            "38.6617, 47.7447, 62.2989, 86.6171, 137.861, 248.634, 481.922", \
            "57.5269, 70.2334, 90.0141, 120.364, 169.442, 271.206, 492.091", \
            "86.8979, 104.925, 132.661, 174.193, 236.375, 335.017, 538.099", \
            "133.537, 159.234, 198.621, 256.869, 342.385, 468.411, 666.249" \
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
            "10.2506, 14.6667, 23.2977, 40.3968, 74.6477, 143.421, 280.915", \
            "11.5118, 15.9712, 24.6787, 41.8528, 75.976, 144.449, 281.94", \
            "14.234, 18.6897, 27.4473, 44.7246, 78.9741, 147.163, 284.072", \
            "18.8538, 24.2728, 33.0877, 50.4192, 84.819, 153.222, 289.537", \
            "24.8697, 32.5012, 44.0364, 61.8987, 96.3749, 165.02, 301.733", \
            "32.3151, 43.1601, 59.5572, 83.5049, 119.539, 188.286, 325.417", \
            "41.0074, 56.1287, 79.3766, 113.523, 162.4, 234.823, 372.086", \
            "50.3225, 71.0152, 103.284, 151.603, 221.371, 320.17, 465.395", \
            "58.1666, 86.3333, 130.418, 197.305, 295.909, 437.002, 635.694" \
          );
        }
        rise_transition (delay_template_9x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "14.9762, 24.1759, 42.5755, 79.3792, 152.981, 300.169, 594.616", \
            "15.0162, 24.172, 42.575, 79.37, 152.989, 300.189, 594.552", \
            "16.5544, 24.9907, 42.7263, 79.3783, 152.968, 300.203, 594.604", \
            "21.1993, 28.7173, 45.1313, 80.0987, 152.964, 300.183, 594.629", \
            "29.7211, 38.4288, 53.1738, 85.5515, 154.991, 300.191, 594.626", \
            "42.0776, 53.5519, 71.8543, 102.125, 166.395, 304.744, 594.655", \
            "61.039, 76.7718, 101.142, 138.604, 200.028, 328.293, 604.242", \
            "90.425, 112.151, 145.734, 196.179, 272.117, 395.87, 651.899", \
            "137.154, 167.252, 213.766, 283.485, 386.208, 539.329, 787.524" \
          );
        }
        cell_fall (delay_template_9x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.31203, 13.1404, 20.5521, 35.1745, 64.4615, 123.311, 240.993", \
            "10.6877, 14.5726, 22.0772, 36.7892, 65.9441, 124.473, 242.153", \
            "13.6248, 17.5181, 25.094, 39.9313, 69.2433, 127.467, 244.465", \
            "18.6846, 23.5173, 31.2241, 46.1464, 75.6358, 134.13, 250.491", \
            "25.8718, 32.7343, 43.0467, 58.6603, 88.2605, 147.026, 263.887", \
            "36.0705, 45.8568, 60.5973, 82.0172, 113.54, 172.478, 289.808", \
            "50.646, 64.4644, 85.4847, 116.183, 159.915, 223.312, 340.905", \
            "71.8186, 91.129, 120.759, 164.532, 227.28, 315.661, 442.832", \
            "103.24, 130.098, 171.459, 233.095, 322.514, 449.409, 627.147" \
          );
        }
        fall_transition (delay_template_9x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.4677, 18.8994, 33.7706, 63.5163, 122.993, 241.92, 479.875", \
            "11.4943, 18.8997, 33.7639, 63.512, 123.006, 241.956, 479.832", \
            "12.8502, 19.6045, 33.9103, 63.511, 122.991, 241.988, 479.878", \
            "17.1166, 23.0206, 36.1058, 64.2263, 123.011, 241.943, 479.952", \
            "24.8371, 31.8148, 43.6268, 69.3404, 125.048, 242.001, 479.818", \
            "36.6446, 46.0498, 60.8188, 84.9842, 136.012, 246.773, 480.066", \
            "54.9722, 68.1015, 88.2654, 118.884, 167.773, 269.262, 490.151", \
            "83.8306, 102.409, 130.649, 172.489, 234.933, 333.409, 536.196", \
            "130.011, 156.785, 196.784, 255.463, 340.942, 466.868, 664.476" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.326943;
      rise_capacitance : 0.326384;
      fall_capacitance : 0.327501;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.356496;
      rise_capacitance : 0.356509;
      fall_capacitance : 0.356484;
    }
  }
  cell (HB1xp67_ASAP7_75t_R) {
    area : 0.05832;
    cell_leakage_power : 37.0846;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 37.8805;
      when : "(!A)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 36.2888;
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
        cell_rise (delay_template_7x7_3) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "16.1564, 18.7192, 23.3542, 32.1579, 49.679, 85.0753, 155.585", \
            "17.6185, 20.185, 24.841, 33.7002, 51.1701, 86.254, 156.657", \
            "20.613, 23.1757, 27.8622, 36.8155, 54.3697, 89.0047, 158.198", \
            "26.0721, 28.6583, 33.3469, 42.2812, 59.7981, 94.3893, 163.596", \
            "33.939, 36.6395, 41.4431, 50.5006, 68.1765, 103.184, 172.748", \
            "44.8418, 47.7783, 52.7211, 61.7682, 79.4715, 114.675, 184.673", \
            "59.3402, 62.7778, 68.1578, 77.361, 94.9629, 130.088, 200.206" \
          );
        }
        rise_transition (delay_template_7x7_3) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.7693, 14.3138, 23.5488, 42.3856, 80.3491, 156.65, 309.528", \
            "9.77515, 14.3168, 23.5691, 42.3777, 80.2942, 156.653, 309.503", \
            "9.81645, 14.3461, 23.5951, 42.3489, 80.3206, 156.633, 309.533", \
            "10.3703, 14.7772, 23.8707, 42.5141, 80.4053, 156.681, 309.538", \
            "11.7202, 15.932, 24.8237, 43.1392, 80.8099, 156.875, 309.536", \
            "14.199, 18.1058, 26.3585, 44.2913, 81.5163, 157.385, 309.943", \
            "18.4308, 22.1021, 29.6752, 46.4769, 82.8638, 158.258, 310.429" \
          );
        }
        cell_fall (delay_template_7x7_3) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "17.2587, 19.6397, 23.7496, 31.2656, 45.995, 75.7707, 135.299", \
            "18.7351, 21.1216, 25.2595, 32.8227, 47.4948, 77.0589, 136.536", \
            "21.818, 24.2096, 28.3839, 36.0573, 50.9269, 80.266, 138.913", \
            "27.7878, 30.1982, 34.3895, 42.0552, 56.8378, 86.0257, 143.998", \
            "36.6781, 39.3022, 43.7179, 51.6021, 66.5476, 96.0341, 154.683", \
            "48.8473, 51.7842, 56.5202, 64.6061, 79.7015, 109.41, 168.399", \
            "65.0147, 68.4502, 73.7646, 82.3177, 97.5478, 127.175, 186.358" \
          );
        }
        fall_transition (delay_template_7x7_3) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.81373, 12.4001, 19.5591, 34.0644, 63.4679, 122.841, 242.012", \
            "8.83394, 12.4065, 19.5719, 34.0693, 63.4299, 122.76, 241.994", \
            "8.87484, 12.4247, 19.5887, 34.0632, 63.4376, 122.805, 242.088", \
            "9.36552, 12.8294, 19.7981, 34.1728, 63.5723, 122.884, 242.119", \
            "10.9825, 14.3977, 21.1662, 35.2105, 64.1289, 123.133, 242.097", \
            "13.7326, 16.9862, 23.4255, 36.9712, 65.4053, 124.053, 242.899", \
            "17.9199, 21.2932, 27.4522, 40.1525, 67.567, 125.342, 243.636" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.313458;
      rise_capacitance : 0.313664;
      fall_capacitance : 0.313251;
    }
  }
}
