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
  lu_table_template (delay_template_7x7_1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
  }
  lu_table_template (delay_template_7x7_2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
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
  cell (INVx1_ASAP7_75t_L) {
    area : 0.04374;
    cell_leakage_power : 174.29;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 186.02;
      when : "(!A)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 162.56;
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
        cell_rise (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "4.23761, 5.96101, 9.32383, 15.9395, 29.2017, 55.8881, 109.32", \
            "5.36041, 7.18379, 10.5601, 17.2161, 30.3825, 56.8614, 110.22", \
            "6.92506, 9.29943, 13.0792, 19.7567, 33.0055, 59.2681, 112.18", \
            "9.26473, 12.3062, 17.1864, 24.8531, 38.1441, 64.5737, 117.03", \
            "12.8091, 16.7572, 23.0472, 32.9587, 48.3799, 74.8903, 127.614", \
            "18.2255, 23.4664, 31.6906, 44.5179, 64.5043, 95.4262, 148.466", \
            "26.7033, 33.7512, 44.7147, 61.5291, 87.4449, 127.595, 189.527" \
          );
        }
        rise_transition (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "5.70766, 9.32588, 16.8519, 32.1511, 62.7697, 124.022, 246.422", \
            "6.7289, 10.1074, 17.298, 32.2462, 62.7509, 123.994, 246.478", \
            "9.08305, 12.2275, 18.9448, 33.2437, 63.072, 123.975, 246.433", \
            "12.4336, 16.5062, 23.2098, 36.6548, 65.2031, 124.661, 246.498", \
            "18.1958, 23.1264, 31.404, 45.1629, 72.0813, 128.964, 248.012", \
            "28.1634, 34.3495, 44.5029, 61.3311, 89.1769, 142.714, 256.88", \
            "45.763, 53.8012, 66.6269, 87.3204, 121.133, 177.066, 284.17" \
          );
        }
        cell_fall (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "3.92434, 5.47555, 8.48826, 14.4322, 26.3837, 50.3935, 98.485", \
            "4.78996, 6.56869, 9.60684, 15.5839, 27.4256, 51.298, 99.2881", \
            "5.80375, 8.1332, 11.8069, 17.8729, 29.7826, 53.4189, 101.123", \
            "6.98519, 10.018, 14.8157, 22.2526, 34.394, 58.1705, 105.4", \
            "8.13108, 12.1335, 18.4311, 28.1817, 43.1508, 67.4265, 114.902", \
            "8.72217, 14.0421, 22.3748, 35.2322, 54.9153, 84.9444, 133.54", \
            "7.59206, 14.6622, 25.7789, 42.8422, 68.8228, 108.377, 168.538" \
          );
        }
        fall_transition (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "4.90063, 7.89274, 14.1659, 27.0577, 52.8637, 104.47, 207.659", \
            "6.02035, 8.76869, 14.7641, 27.2057, 52.8497, 104.465, 207.675", \
            "8.19362, 11.1038, 16.587, 28.4422, 53.2852, 104.453, 207.685", \
            "11.6091, 15.13, 21.2153, 32.2699, 55.8884, 105.418, 207.698", \
            "17.6345, 21.868, 29.0613, 41.2675, 63.5829, 110.657, 209.924", \
            "28.0791, 33.6342, 42.4324, 56.94, 81.556, 126.112, 220.504", \
            "46.4378, 53.9368, 65.5779, 83.4959, 112.709, 162.046, 251.245" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.705919;
      rise_capacitance : 0.705855;
      fall_capacitance : 0.705984;
    }
  }
  cell (NAND2xp5_ASAP7_75t_L) {
    area : 0.05832;
    cell_leakage_power : 165.186;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 78.785;
      when : "(!A * !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 185.933;
      when : "(A * !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 179.28;
      when : "(!A * B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 216.746;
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
        cell_rise (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.02422, 6.31692, 8.83729, 13.7825, 23.7424, 43.7348, 83.7254", \
            "6.26393, 7.5557, 10.0853, 15.0776, 24.93, 44.7668, 84.6141", \
            "8.15414, 9.80639, 12.6397, 17.6442, 27.558, 47.2337, 86.894", \
            "11.0739, 13.1396, 16.7232, 22.6871, 32.7491, 52.5095, 92.1707", \
            "15.7607, 18.3596, 22.8578, 30.4199, 42.7145, 62.998, 102.68", \
            "23.4836, 26.8642, 32.5907, 42.1047, 57.7156, 82.7314, 123.444", \
            "36.5846, 41.0284, 48.5419, 60.7775, 80.4799, 112.252, 162.69" \
          );
        }
        rise_transition (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.65857, 9.39908, 15.0163, 26.4682, 49.4002, 95.2472, 186.949", \
            "7.57393, 10.1586, 15.5384, 26.6769, 49.4119, 95.2866, 187.003", \
            "9.88693, 12.2278, 17.2261, 27.8492, 50.0259, 95.2796, 186.984", \
            "13.5976, 16.4973, 21.6225, 31.4524, 52.5902, 96.6994, 186.967", \
            "19.8651, 23.4043, 29.5535, 40.2674, 59.9966, 101.993, 189.378", \
            "30.938, 35.3011, 42.8094, 55.5941, 77.54, 117.214, 200.215", \
            "50.6922, 56.3068, 65.9375, 81.5595, 107.831, 151.713, 230.183" \
          );
        }
        cell_fall (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "4.40117, 5.70747, 8.23801, 13.2326, 23.2069, 43.2938, 83.2507", \
            "4.8154, 6.27397, 8.84479, 13.8825, 23.8644, 43.8309, 84.1513", \
            "5.27234, 6.9439, 9.88793, 15.1107, 25.1543, 45.0786, 85.0261", \
            "5.644, 7.73667, 11.2387, 17.1901, 27.6664, 47.6666, 87.5389", \
            "5.42372, 8.14953, 12.634, 19.865, 31.8462, 52.7954, 92.7308", \
            "3.60306, 7.18746, 13.0699, 22.4258, 37.1516, 61.1865, 102.957", \
            "-2.13525, 2.61537, 10.4155, 22.823, 42.0074, 71.7526, 119.839" \
          );
        }
        fall_transition (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.828, 8.54772, 14.0735, 25.3598, 47.9396, 93.1271, 183.454", \
            "6.53464, 9.13323, 14.5505, 25.591, 47.9665, 93.1164, 183.401", \
            "8.29266, 10.8781, 15.8674, 26.5178, 48.6259, 93.2962, 183.474", \
            "11.4286, 14.0822, 19.292, 29.3469, 50.572, 94.5393, 183.633", \
            "17.7035, 20.4587, 25.7644, 36.1512, 56.3528, 98.548, 185.886", \
            "28.5773, 32.0129, 38.1875, 49.0984, 69.8739, 110.643, 193.841", \
            "47.679, 52.2078, 60.0613, 73.217, 95.4548, 136.833, 217.356" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "4.42507, 5.77667, 8.36797, 13.3896, 23.3711, 43.3909, 83.3657", \
            "5.53686, 6.96273, 9.55217, 14.6224, 24.5473, 44.4124, 84.3191", \
            "7.06527, 8.92606, 12.0011, 17.0964, 27.0964, 46.8536, 86.5587", \
            "9.43432, 11.7901, 15.695, 21.9704, 32.2114, 52.0386, 91.7866", \
            "13.1105, 16.1754, 21.1755, 29.2197, 41.9248, 62.4337, 102.203", \
            "18.8192, 22.9134, 29.5107, 39.9079, 56.266, 81.8389, 122.84", \
            "27.9096, 33.4244, 42.2835, 56.1091, 77.3382, 110.346, 161.618" \
          );
        }
        rise_transition (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.36009, 8.08758, 13.7483, 25.2197, 48.1222, 93.9633, 185.602", \
            "6.36081, 8.86826, 14.2266, 25.3354, 48.1219, 93.9453, 185.677", \
            "8.73922, 11.0762, 15.9684, 26.5239, 48.6634, 93.9318, 185.703", \
            "12.081, 15.2181, 20.507, 30.2053, 51.2053, 95.2942, 185.697", \
            "18.0054, 21.7348, 28.1873, 39.2065, 58.8199, 100.702, 187.986", \
            "28.4471, 33.1214, 41.0794, 54.3251, 76.457, 116.015, 198.864", \
            "46.7462, 53.1273, 63.2776, 79.7092, 106.466, 150.917, 229.147" \
          );
        }
        cell_fall (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "4.33199, 5.65669, 8.20863, 13.2072, 23.1976, 43.2135, 83.2672", \
            "5.1672, 6.68073, 9.25211, 14.2795, 24.2087, 44.118, 84.0998", \
            "6.0552, 8.0275, 11.2683, 16.4532, 26.4076, 46.2143, 86.0154", \
            "7.10059, 9.62024, 13.7627, 20.3809, 30.8611, 50.7154, 90.4978", \
            "8.05804, 11.3158, 16.6817, 25.2269, 38.6318, 59.6452, 99.5385", \
            "8.31694, 12.6037, 19.6301, 30.7533, 48.1454, 75.1388, 117.373", \
            "6.60313, 12.237, 21.5004, 36.1538, 58.8525, 94.0113, 148.231" \
          );
        }
        fall_transition (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.89549, 8.55114, 14.0556, 25.363, 47.9432, 93.1315, 183.453", \
            "7.06201, 9.48725, 14.6928, 25.5572, 47.9488, 93.1005, 183.404", \
            "9.50518, 11.9415, 16.7237, 27.008, 48.608, 93.1352, 183.491", \
            "12.5532, 15.748, 21.5638, 31.1589, 51.6163, 94.7246, 183.51", \
            "18.5432, 22.1594, 28.6292, 40.0747, 60.1003, 100.848, 186.534", \
            "29.2815, 33.9359, 41.6128, 54.5345, 77.391, 117.971, 199.048", \
            "48.6019, 54.7129, 64.4728, 80.4279, 106.56, 151.664, 232.384" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.561608;
      rise_capacitance : 0.566239;
      fall_capacitance : 0.556978;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.591522;
      rise_capacitance : 0.591316;
      fall_capacitance : 0.591729;
    }
  }
  cell (NOR2xp33_ASAP7_75t_L) {
    area : 0.05832;
    cell_leakage_power : 90.8654;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 124.393;
      when : "(!A * !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 103.208;
      when : "(A * !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 108.723;
      when : "(!A * B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 27.137;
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
            "6.05946, 8.43365, 13.0948, 22.3473, 40.7798, 77.9336, 152.21", \
            "6.83016, 9.21273, 13.9117, 23.2008, 41.6364, 78.5473, 152.759", \
            "7.8768, 10.6292, 15.4804, 24.8061, 43.3364, 80.8125, 154.812", \
            "9.3992, 12.6359, 18.2367, 28.0051, 46.5873, 83.5532, 157.24", \
            "11.4618, 15.4906, 22.1946, 33.5051, 53.085, 90.129, 163.955", \
            "13.8588, 19.1189, 27.6312, 41.3394, 64.0828, 103.249, 177.178", \
            "15.9058, 22.9559, 34.23, 51.8545, 79.6476, 125.282, 203.594", \
            "16.1024, 25.608, 40.8064, 64.3026, 100.261, 156.268, 247.681" \
          );
        }
        rise_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.12386, 14.3681, 25.0185, 46.3515, 89.0203, 174.403, 345.064", \
            "9.74251, 14.8251, 25.2265, 46.37, 89.0125, 174.384, 345.135", \
            "11.4548, 16.1821, 26.2233, 46.9412, 89.0891, 174.363, 345.016", \
            "14.9091, 19.8254, 29.1441, 49.0467, 90.3695, 174.644, 345.142", \
            "21.1878, 26.3427, 36.2417, 55.0943, 94.7383, 177.175, 345.773", \
            "32.4972, 38.3717, 49.0209, 69.0161, 107.047, 186.133, 350.708", \
            "52.1894, 59.6489, 72.3207, 94.2724, 134.572, 210.948, 368.666", \
            "87.6797, 96.9667, 113.382, 139.928, 184.745, 265.9, 418.876" \
          );
        }
        cell_fall (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.54587, 8.84892, 13.359, 22.2987, 40.2101, 76.154, 148.082", \
            "7.62984, 9.93822, 14.4773, 23.4313, 41.2471, 77.0368, 148.888", \
            "9.57001, 12.1845, 16.7467, 25.741, 43.5967, 79.1668, 150.837", \
            "12.2303, 15.532, 21.0982, 30.3663, 48.2524, 83.9117, 154.998", \
            "16.01, 20.1724, 27.2351, 38.8227, 57.6099, 93.3107, 164.503", \
            "21.4867, 26.8066, 35.7554, 50.4684, 74.1908, 112.065, 183.396", \
            "29.5746, 36.4837, 48.0076, 66.7123, 96.8436, 144.889, 220.995", \
            "41.8745, 50.9124, 65.9221, 90.1217, 128.507, 189.535, 286.275" \
          );
        }
        fall_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.01831, 13.7282, 23.3102, 42.5209, 80.9568, 157.733, 311.403", \
            "9.77737, 14.2523, 23.5166, 42.5332, 80.9604, 157.779, 311.319", \
            "11.8869, 16.0276, 24.8154, 43.151, 80.9313, 157.797, 311.474", \
            "16.0609, 20.5019, 28.6636, 45.9861, 82.385, 157.966, 311.386", \
            "23.0164, 28.1857, 37.3957, 53.9668, 88.4202, 161.006, 311.945", \
            "35.2711, 41.5379, 52.2985, 71.1089, 104.619, 173.188, 318.07", \
            "56.9344, 65.0866, 78.4087, 100.436, 138.503, 205.681, 342.687", \
            "95.8263, 106.867, 124.506, 152.083, 196.883, 273.336, 408.407" \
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
            "5.97286, 8.38278, 13.0726, 22.3156, 40.8149, 77.9398, 152.206", \
            "7.07232, 9.46867, 14.181, 23.4563, 41.8578, 78.827, 153.03", \
            "8.75267, 11.6978, 16.4791, 25.7924, 44.2544, 80.9796, 155.7", \
            "11.0374, 14.75, 20.8068, 30.5135, 49.0066, 85.8452, 159.223", \
            "14.2851, 19.0025, 26.7251, 39.0583, 58.5792, 95.4312, 169.004", \
            "18.7746, 24.9391, 34.8553, 50.6579, 75.5712, 114.72, 188.317", \
            "24.8142, 33.0346, 46.0847, 66.5022, 98.5152, 148.608, 226.971", \
            "32.8169, 43.8289, 61.2879, 88.2939, 129.763, 194.231, 294.672" \
          );
        }
        rise_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.09238, 14.358, 25.0218, 46.3539, 89.0198, 174.403, 345.064", \
            "10.0096, 14.9246, 25.1803, 46.367, 89.0096, 174.375, 345.132", \
            "12.3768, 16.9002, 26.5992, 46.9418, 89.049, 174.356, 345.147", \
            "16.4296, 21.7159, 30.6706, 49.9777, 90.4551, 174.474, 345.098", \
            "22.5616, 28.7735, 39.6796, 58.2214, 96.7273, 177.569, 345.378", \
            "33.8384, 41.1317, 53.679, 75.4835, 113.312, 190.243, 351.801", \
            "53.6622, 63.0686, 78.2938, 103.731, 147.312, 223.233, 377.156", \
            "88.8301, 101.326, 121.277, 152.685, 203.851, 290.969, 443.663" \
          );
        }
        cell_fall (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.97247, 8.35037, 12.9324, 21.9182, 39.8577, 75.7826, 147.717", \
            "6.99054, 9.36317, 13.9801, 23.0184, 40.8878, 76.7007, 148.549", \
            "8.58848, 11.4573, 16.1594, 25.2458, 43.1828, 78.812, 150.713", \
            "10.7036, 14.3425, 20.2643, 29.7644, 47.7599, 83.4947, 154.644", \
            "13.5709, 18.2449, 25.8253, 37.885, 56.9861, 92.8105, 164.089", \
            "17.2454, 23.3985, 33.2466, 48.7683, 73.1353, 111.397, 182.875", \
            "21.6611, 29.856, 42.898, 63.1796, 94.6566, 143.625, 220.275", \
            "26.4353, 37.4365, 54.8702, 81.8205, 123.024, 186.391, 284.623" \
          );
        }
        fall_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.45539, 12.2468, 21.8405, 41.0515, 79.4361, 156.226, 309.824", \
            "8.27306, 12.7009, 21.9472, 41.0501, 79.457, 156.225, 309.828", \
            "10.5084, 14.538, 23.2459, 41.559, 79.4681, 156.255, 309.936", \
            "14.3866, 19.0594, 27.1624, 44.4348, 80.8173, 156.404, 309.798", \
            "20.9322, 26.3667, 35.8686, 52.4481, 86.8044, 159.454, 310.338", \
            "32.4983, 39.1835, 50.3547, 69.5453, 103.112, 171.663, 316.456", \
            "52.451, 61.4688, 75.5712, 98.3845, 137.008, 204.387, 341.069", \
            "87.8025, 100.046, 119.133, 148.391, 194.297, 271.984, 407.195" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.373567;
      rise_capacitance : 0.37307;
      fall_capacitance : 0.374064;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.401141;
      rise_capacitance : 0.401222;
      fall_capacitance : 0.40106;
    }
  }
  cell (HB1xp67_ASAP7_75t_L) {
    area : 0.05832;
    cell_leakage_power : 175.078;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 171.926;
      when : "(!A)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 178.229;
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
        cell_rise (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.95064, 11.4633, 14.19, 19.3102, 29.3569, 49.5151, 89.8602", \
            "10.9983, 12.5009, 15.2303, 20.3821, 30.461, 50.457, 90.322", \
            "12.7893, 14.3077, 17.0349, 22.1748, 32.2293, 52.1317, 91.767", \
            "15.0479, 16.5953, 19.362, 24.5522, 34.6679, 54.7079, 94.4984", \
            "17.8699, 19.4926, 22.3093, 27.4834, 37.579, 57.6833, 97.6438", \
            "20.9747, 22.7409, 25.7374, 31.0151, 41.1171, 61.1796, 101.245", \
            "23.5102, 25.4798, 28.8066, 34.4222, 44.7223, 64.9984, 105.172" \
          );
        }
        rise_transition (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.15232, 8.80407, 14.2385, 25.3814, 47.9738, 93.4494, 184.699", \
            "6.17611, 8.8272, 14.2546, 25.3844, 47.9592, 93.4572, 184.667", \
            "6.55608, 9.13319, 14.4682, 25.4994, 48.0253, 93.4973, 184.656", \
            "7.15111, 9.69065, 14.9826, 25.8664, 48.257, 93.616, 184.706", \
            "8.21768, 10.7018, 15.739, 26.4231, 48.6299, 93.8564, 184.895", \
            "10.0613, 12.5577, 17.4134, 27.693, 49.4549, 94.3796, 185.207", \
            "13.0948, 15.6151, 20.4488, 30.3692, 51.6374, 95.9163, 186.313" \
          );
        }
        cell_fall (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.2053, 11.6867, 14.2622, 18.9534, 28.0122, 46.176, 82.5705", \
            "11.3928, 12.868, 15.4504, 20.178, 29.2865, 47.3422, 83.3719", \
            "13.64, 15.1256, 17.7134, 22.4348, 31.5216, 49.4568, 85.2014", \
            "16.9035, 18.4657, 21.1536, 25.9775, 35.123, 53.1694, 88.9638", \
            "21.7964, 23.452, 26.2508, 31.1372, 40.334, 58.469, 94.507", \
            "29.2455, 31.0524, 34.0701, 39.1679, 48.4345, 66.5286, 102.655", \
            "40.6524, 42.6804, 46.0633, 51.6328, 61.2882, 79.6086, 115.761" \
          );
        }
        fall_transition (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.68687, 7.95144, 12.513, 21.814, 40.7586, 79.0567, 156.105", \
            "5.70473, 7.97258, 12.5173, 21.8264, 40.7619, 79.0799, 156.08", \
            "6.07464, 8.27827, 12.7399, 21.9502, 40.8366, 79.0851, 156.053", \
            "6.82511, 9.00957, 13.4123, 22.4587, 41.1539, 79.2841, 156.157", \
            "7.95874, 10.1005, 14.3694, 23.1936, 41.683, 79.6221, 156.421", \
            "9.87183, 11.9974, 16.1652, 24.6723, 42.687, 80.2406, 156.698", \
            "13.1135, 15.2372, 19.3593, 27.635, 45.1272, 81.8975, 157.802" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.344106;
      rise_capacitance : 0.343955;
      fall_capacitance : 0.344258;
    }
  }
}
