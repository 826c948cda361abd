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
            "7.07513, 9.49825, 14.1898, 23.3759, 41.6109, 78.0763, 150.942", \
            "8.07754, 10.4462, 15.1328, 24.3448, 42.5329, 78.8755, 152.109", \
            "10.0445, 12.7125, 17.2939, 26.4566, 44.672, 81.2748, 153.56", \
            "12.965, 16.1585, 21.6988, 31.0327, 49.1506, 85.3416, 157.983", \
            "17.7451, 21.6203, 28.3444, 39.6963, 58.514, 94.5119, 167.011", \
            "25.5877, 30.4755, 38.7616, 52.6609, 75.7152, 113.498, 185.347", \
            "38.5932, 44.9785, 55.6027, 72.9162, 101.256, 147.753, 223.386", \
            "60.7623, 69.2436, 83.2209, 105.613, 141.146, 198.439, 291.798" \
          );
        }
        rise_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.5154, 17.7884, 28.3084, 49.303, 91.308, 175.305, 343.307", \
            "13.2905, 18.1995, 28.3722, 49.2877, 91.3092, 175.317, 343.255", \
            "15.3055, 19.9828, 29.6597, 49.7799, 91.2815, 175.321, 343.257", \
            "19.6454, 24.0828, 33.3332, 52.6398, 92.7095, 175.354, 343.255", \
            "24.186, 30.3056, 41.472, 59.9984, 98.5211, 178.475, 343.485", \
            "33.8627, 40.485, 52.6716, 74.8272, 113.264, 190.317, 349.672", \
            "51.6965, 59.5314, 73.3457, 97.8682, 141.849, 219.759, 373.543", \
            "84.002, 93.5773, 110.605, 139.11, 188.396, 275.944, 431.929" \
          );
        }
        cell_fall (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "4.50766, 5.69833, 7.98486, 12.4791, 21.4185, 39.4442, 75.3858", \
            "5.47773, 6.77761, 9.0986, 13.6181, 22.5066, 40.3334, 76.5214", \
            "6.55133, 8.31006, 11.1982, 15.8813, 24.8309, 42.5236, 78.3035", \
            "7.70465, 10.0395, 13.8551, 19.8959, 29.4148, 47.2043, 82.9882", \
            "8.60045, 11.7361, 16.8469, 24.8805, 37.2669, 56.4874, 92.3554", \
            "8.38691, 12.6297, 19.558, 30.3704, 46.8793, 71.9859, 110.698", \
            "5.21854, 10.9607, 20.3281, 35.0158, 57.3355, 90.8922, 141.499", \
            "-4.79586, 2.92186, 15.577, 35.4614, 65.8022, 111.307, 179.013" \
          );
        }
        fall_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.05251, 7.35444, 12.1141, 21.764, 41.0276, 79.681, 156.589", \
            "5.97292, 8.13938, 12.5995, 21.947, 41.041, 79.5933, 156.628", \
            "8.20573, 10.3515, 14.4203, 23.2921, 41.7569, 79.5984, 156.541", \
            "11.74, 14.3483, 19.0346, 27.2128, 44.6268, 81.3945, 156.691", \
            "18.2332, 21.3751, 26.821, 36.2957, 52.9248, 87.4516, 159.852", \
            "29.6729, 33.8799, 40.6584, 51.8277, 70.9203, 104.384, 172.177", \
            "49.4653, 55.4483, 64.8624, 79.2738, 102.059, 140.319, 206.384", \
            "84.8928, 93.2139, 106.571, 126.649, 156.441, 202.018, 277.812" \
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
            "7.98151, 10.3645, 15.0133, 24.1923, 42.381, 78.8681, 151.752", \
            "8.7118, 11.0875, 15.7688, 24.9704, 43.1826, 79.5101, 152.623", \
            "9.99193, 12.6648, 17.3353, 26.5419, 44.8189, 81.4528, 153.852", \
            "12.1524, 15.1056, 20.4402, 29.9223, 48.1529, 84.4994, 157.195", \
            "16.0706, 19.5152, 25.586, 36.2718, 55.2098, 91.4314, 164.052", \
            "22.4652, 26.7977, 34.1767, 46.6438, 68.0923, 105.853, 177.965", \
            "32.6419, 38.3187, 47.8427, 63.3585, 88.7725, 131.793, 207.036", \
            "49.19, 56.7463, 69.3444, 89.591, 121.593, 173.017, 259.143" \
          );
        }
        rise_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.6165, 17.8212, 28.298, 49.2849, 91.2918, 175.316, 343.309", \
            "13.2242, 18.2317, 28.4133, 49.3044, 91.2898, 175.316, 343.292", \
            "14.8782, 19.6189, 29.5225, 49.8652, 91.3055, 175.29, 343.265", \
            "18.7411, 23.2557, 32.4302, 52.0392, 92.6226, 175.474, 343.269", \
            "24.1056, 29.3299, 39.4662, 58.019, 97.0333, 178.053, 343.693", \
            "34.4507, 40.0355, 50.6584, 71.0026, 109.075, 186.98, 348.553", \
            "53.3533, 59.7901, 71.6291, 93.302, 134.244, 210.996, 366.451", \
            "87.9646, 95.4375, 109.628, 134.686, 178.835, 260.457, 413.84" \
          );
        }
        cell_fall (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.0433, 6.2116, 8.48396, 12.9538, 21.9235, 39.9541, 75.9567", \
            "6.10113, 7.30044, 9.60669, 14.0955, 22.9805, 40.8332, 77.0472", \
            "7.49283, 9.08133, 11.7874, 16.3881, 25.3255, 43.0262, 78.8214", \
            "9.15514, 11.2345, 14.7769, 20.5573, 29.9307, 47.7104, 83.5174", \
            "10.9182, 13.6767, 18.3441, 25.9443, 37.9968, 57.0389, 92.9071", \
            "12.302, 15.9622, 22.1759, 32.2662, 48.1538, 72.7954, 111.291", \
            "12.1889, 17.0493, 25.3344, 38.767, 59.8945, 92.4831, 142.451", \
            "8.16006, 14.6118, 25.6089, 43.4923, 71.6874, 115.138, 181.178" \
          );
        }
        fall_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.19956, 8.52385, 13.2645, 22.9626, 42.3486, 81.1089, 158.504", \
            "7.08248, 9.26751, 13.8101, 23.2305, 42.3809, 81.0666, 158.45", \
            "9.40057, 11.4363, 15.5893, 24.4711, 43.0682, 81.2245, 158.413", \
            "13.2823, 15.7229, 20.258, 28.4928, 46.0447, 82.881, 158.609", \
            "20.2681, 23.1786, 28.3448, 37.6418, 54.3072, 88.9329, 161.826", \
            "32.6081, 36.4448, 42.821, 53.5837, 72.4827, 105.88, 174.309", \
            "54.5616, 59.8117, 68.3981, 82.0499, 104.168, 141.903, 208.277", \
            "94.0272, 101.532, 113.612, 132.184, 160.376, 204.588, 279.956" \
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
            "8.21855, 10.6067, 15.2609, 24.4311, 42.5837, 79.0868, 151.978", \
            "8.76252, 11.1486, 15.845, 25.0637, 43.2595, 79.531, 152.762", \
            "9.57733, 12.1369, 16.838, 26.0837, 44.3965, 80.9646, 153.712", \
            "10.8863, 13.6079, 18.6916, 28.1448, 46.4202, 82.8694, 155.635", \
            "13.3519, 16.4399, 21.9684, 32.0586, 50.8411, 87.0519, 159.705", \
            "17.2974, 21.1127, 27.6758, 38.9459, 59.0387, 96.3347, 168.268", \
            "22.9394, 27.8966, 36.2785, 50.0795, 73.0009, 113.149, 187.207", \
            "30.7983, 37.343, 48.3728, 66.2523, 94.7607, 141.126, 221.255" \
          );
        }
        rise_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.6084, 17.8203, 28.2946, 49.2853, 91.2854, 175.317, 343.308", \
            "12.9885, 18.0654, 28.3637, 49.3042, 91.2877, 175.316, 343.261", \
            "14.1435, 19.0305, 29.1274, 49.7057, 91.3163, 175.257, 343.261", \
            "17.1959, 21.9036, 31.3003, 51.2872, 92.3504, 175.551, 343.298", \
            "23.0108, 27.6602, 37.2304, 56.0778, 95.6274, 177.57, 343.761", \
            "34.4234, 39.1507, 48.6008, 67.6433, 105.612, 184.482, 347.611", \
            "55.5647, 60.8206, 70.9062, 90.2117, 128.475, 204.68, 361.548", \
            "97.5704, 102.066, 112.711, 133.868, 173.24, 249.803, 401.734" \
          );
        }
        cell_fall (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.3463, 6.56854, 8.89551, 13.4343, 22.4551, 40.51, 76.5488", \
            "6.4535, 7.67166, 10.0247, 14.5626, 23.4839, 41.3914, 77.5368", \
            "8.109, 9.63782, 12.272, 16.8718, 25.8452, 43.5526, 79.3617", \
            "10.1802, 12.1482, 15.5409, 21.1708, 30.477, 48.2766, 84.0667", \
            "12.6938, 15.227, 19.6201, 26.9416, 38.7244, 57.6255, 93.4751", \
            "15.6261, 18.8848, 24.5634, 34.054, 49.402, 73.646, 111.913", \
            "18.769, 22.9853, 30.3215, 42.618, 62.577, 94.111, 143.446", \
            "21.6924, 27.0737, 36.5486, 52.4439, 78.3012, 119.346, 183.517" \
          );
        }
        fall_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.45211, 9.79008, 14.4649, 24.1327, 43.4994, 82.1268, 159.594", \
            "8.33087, 10.5058, 15.0481, 24.3685, 43.4842, 82.2448, 159.548", \
            "10.6793, 12.6671, 16.8559, 25.7167, 44.2964, 82.3646, 159.56", \
            "14.8536, 17.1876, 21.5278, 29.6533, 47.2113, 83.9468, 159.769", \
            "22.3467, 25.0751, 30.0406, 39.016, 55.4803, 90.2033, 162.996", \
            "35.8846, 39.2949, 45.2101, 55.5328, 73.8569, 107.187, 175.488", \
            "60.5147, 65.1284, 72.7626, 85.2987, 106.333, 143.57, 209.51", \
            "105.845, 112.443, 122.959, 139.394, 165.284, 207.843, 281.67" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.585031;
      rise_capacitance : 0.585305;
      fall_capacitance : 0.584757;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.532501;
      rise_capacitance : 0.532142;
      fall_capacitance : 0.532861;
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.545392;
      rise_capacitance : 0.544974;
      fall_capacitance : 0.545809;
    }
  }
}
