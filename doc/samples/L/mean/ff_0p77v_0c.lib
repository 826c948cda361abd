library (racorr_L_mean_ff_0p77v_0c) {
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
            "7.08556, 9.50869, 14.211, 23.4058, 41.6643, 78.1961, 151.144", \
            "8.08981, 10.4583, 15.1491, 24.3728, 42.5855, 79.1781, 152.161", \
            "10.0573, 12.7182, 17.3123, 26.4948, 44.741, 80.9848, 154.084", \
            "12.9934, 16.1867, 21.7204, 31.0606, 49.2012, 85.4639, 158.212", \
            "17.7872, 21.6709, 28.4034, 39.7469, 58.5847, 94.638, 167.238", \
            "25.6472, 30.5447, 38.853, 52.7714, 75.8147, 113.627, 185.577", \
            "38.6863, 45.0744, 55.7205, 73.0671, 101.509, 147.948, 223.632", \
            "60.9003, 69.3593, 83.4137, 105.853, 141.469, 198.857, 292.186" \
          );
        }
        rise_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.5365, 17.806, 28.3221, 49.3436, 91.361, 175.449, 343.568", \
            "13.295, 18.2266, 28.3985, 49.3477, 91.36, 175.425, 343.794", \
            "15.3084, 19.9863, 29.7231, 49.8655, 91.3772, 175.413, 343.716", \
            "19.7033, 24.093, 33.3669, 52.6529, 92.746, 175.459, 343.715", \
            "24.2501, 30.356, 41.4278, 60.0442, 98.5974, 178.624, 343.929", \
            "33.9538, 40.5996, 52.804, 74.851, 113.302, 190.623, 350.01", \
            "51.9413, 59.8021, 73.5624, 98.1823, 142.089, 219.903, 373.726", \
            "84.5498, 94.3156, 110.898, 139.405, 188.909, 276.405, 432.248" \
          );
        }
        cell_fall (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "4.51239, 5.70474, 8.0016, 12.4937, 21.4525, 39.4961, 75.5094", \
            "5.47995, 6.7877, 9.1111, 13.6316, 22.5307, 40.5049, 76.2577", \
            "6.55734, 8.31382, 11.2027, 15.8894, 24.8586, 42.567, 78.4362", \
            "7.72603, 10.0419, 13.8637, 19.9026, 29.4599, 47.3364, 83.0924", \
            "8.60698, 11.7519, 16.8733, 24.9018, 37.2775, 56.5157, 92.4616", \
            "8.39869, 12.6478, 19.534, 30.3951, 46.9218, 72.0139, 110.751", \
            "5.19645, 10.9699, 20.3443, 35.0339, 57.4245, 90.9781, 141.564", \
            "-4.85372, 2.92814, 15.5961, 35.5514, 65.9015, 111.433, 179.173" \
          );
        }
        fall_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.06203, 7.36364, 12.1391, 21.7889, 41.1108, 79.7063, 156.743", \
            "6.00747, 8.10144, 12.6573, 22.0057, 41.1092, 79.7928, 156.645", \
            "8.20834, 10.3559, 14.4301, 23.253, 41.7859, 79.7985, 156.761", \
            "11.7684, 14.2778, 19.0259, 27.2634, 44.6598, 81.678, 156.944", \
            "18.3017, 21.4566, 26.8263, 36.32, 53.0259, 87.5625, 160.077", \
            "29.6834, 33.9199, 40.8368, 51.9515, 70.9812, 104.668, 173.041", \
            "50.0996, 55.6232, 64.9167, 79.3679, 102.038, 140.433, 206.573", \
            "85.1187, 93.4434, 106.862, 126.785, 156.576, 202.257, 278.057" \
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
            "7.99332, 10.3775, 15.0309, 24.223, 42.436, 79.0207, 151.958", \
            "8.7289, 11.1021, 15.7868, 24.9998, 43.2364, 79.7477, 152.742", \
            "10.0123, 12.6752, 17.3559, 26.5865, 44.8841, 81.3973, 154.295", \
            "12.1896, 15.141, 20.4722, 29.9799, 48.2191, 84.6019, 157.453", \
            "16.1178, 19.5719, 25.6463, 36.3358, 55.2995, 91.5372, 164.269", \
            "22.5235, 26.8692, 34.2706, 46.762, 68.22, 106.021, 178.197", \
            "32.7251, 38.4224, 47.9512, 63.5372, 88.9898, 132.071, 207.32", \
            "49.3154, 56.8819, 69.5283, 89.8214, 121.912, 173.458, 259.647" \
          );
        }
        rise_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.6241, 17.8489, 28.3154, 49.3306, 91.3657, 175.421, 343.565", \
            "13.246, 18.2449, 28.4392, 49.3317, 91.3682, 175.399, 343.637", \
            "14.877, 19.6409, 29.5675, 49.937, 91.423, 175.552, 343.699", \
            "18.7703, 23.264, 32.4739, 52.0968, 92.703, 175.603, 343.697", \
            "24.1832, 29.4143, 39.4387, 58.0563, 97.1841, 178.219, 343.966", \
            "34.625, 40.1512, 50.8159, 71.1369, 109.047, 187.233, 348.86", \
            "53.6593, 60.1552, 72.0123, 93.7698, 134.428, 211.051, 366.716", \
            "88.9745, 96.3656, 110.406, 135.144, 179.334, 260.987, 414.407" \
          );
        }
        cell_fall (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.04798, 6.22037, 8.49305, 12.9766, 21.949, 40.0065, 76.0691", \
            "6.09822, 7.30877, 9.61273, 14.1111, 23.0057, 41.0046, 77.1117", \
            "7.49582, 9.0853, 11.7912, 16.397, 25.3458, 43.2022, 79.0132", \
            "9.15075, 11.2459, 14.7798, 20.5631, 29.9691, 47.7925, 83.6314", \
            "10.9306, 13.6688, 18.3448, 25.9688, 38.0076, 57.0598, 93.0234", \
            "12.3181, 15.9765, 22.1954, 32.2925, 48.1681, 72.8601, 111.396", \
            "12.1994, 17.0766, 25.3204, 38.8526, 60.0787, 92.5708, 142.524", \
            "8.16344, 14.6124, 25.624, 43.5544, 71.7814, 115.254, 181.368" \
          );
        }
        fall_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.21658, 8.54759, 13.3032, 22.986, 42.3859, 81.2206, 158.56", \
            "7.09678, 9.28301, 13.8391, 23.2207, 42.3863, 81.2639, 158.839", \
            "9.40433, 11.4529, 15.646, 24.5394, 43.1551, 81.2332, 158.675", \
            "13.2431, 15.7468, 20.1614, 28.4759, 45.9678, 82.9844, 158.843", \
            "20.2949, 23.2312, 28.644, 37.6728, 54.3294, 89.1112, 161.979", \
            "32.7386, 36.5296, 42.9329, 53.7769, 72.5298, 105.596, 174.321", \
            "54.6522, 60.0267, 68.655, 82.0861, 103.724, 142.069, 208.447", \
            "94.0975, 101.686, 113.901, 132.431, 160.591, 205.21, 280.231" \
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
            "8.22472, 10.6168, 15.2799, 24.4607, 42.6394, 79.2295, 152.188", \
            "8.77436, 11.1595, 15.8609, 25.0924, 43.3155, 79.7547, 152.508", \
            "9.5943, 12.1595, 16.8591, 26.1144, 44.4827, 80.6161, 154.109", \
            "10.9249, 13.6523, 18.7338, 28.2011, 46.4806, 82.9769, 155.859", \
            "13.4071, 16.5041, 22.0539, 32.1344, 50.9277, 87.2335, 159.93", \
            "17.3655, 21.1962, 27.7839, 39.0804, 59.185, 96.6003, 168.582", \
            "23.0411, 28.013, 36.423, 50.275, 73.2915, 113.444, 187.583", \
            "30.9575, 37.5214, 48.5848, 66.5066, 95.1272, 141.628, 221.888" \
          );
        }
        rise_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.6199, 17.8318, 28.3116, 49.3158, 91.3713, 175.422, 343.564", \
            "13.0078, 18.0847, 28.3854, 49.3315, 91.367, 175.41, 343.704", \
            "14.1566, 19.0401, 29.1504, 49.7746, 91.3935, 175.576, 343.713", \
            "17.233, 21.9267, 31.3193, 51.3059, 92.4279, 175.701, 343.595", \
            "23.0708, 27.7739, 37.173, 56.1321, 95.7864, 177.864, 344.166", \
            "34.5982, 39.3565, 48.7259, 67.8696, 105.854, 184.481, 348.017", \
            "56.1288, 61.2191, 71.2465, 90.5073, 128.961, 204.95, 361.941", \
            "98.8161, 103.288, 113.722, 134.729, 173.891, 250.547, 402.686" \
          );
        }
        cell_fall (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.35218, 6.57457, 8.90991, 13.4489, 22.4815, 40.5638, 76.6504", \
            "6.45563, 7.67618, 10.0378, 14.5847, 23.51, 41.536, 77.6131", \
            "8.12895, 9.64138, 12.279, 16.8894, 25.8672, 43.5985, 79.4915", \
            "10.1952, 12.1614, 15.5539, 21.182, 30.5137, 48.3408, 84.1902", \
            "12.7176, 15.2581, 19.6546, 26.9652, 38.7435, 57.6502, 93.6011", \
            "15.597, 18.8912, 24.6136, 34.1183, 49.4896, 73.6832, 112.031", \
            "18.8263, 22.9929, 30.3752, 42.723, 62.5083, 94.2272, 143.527", \
            "21.5615, 27.1623, 36.5916, 52.5311, 78.4233, 119.574, 183.76" \
          );
        }
        fall_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.47533, 9.77607, 14.5129, 24.1368, 43.5078, 82.3395, 159.685", \
            "8.32303, 10.5414, 15.063, 24.4444, 43.5317, 82.3121, 159.87", \
            "10.6462, 12.6665, 16.7909, 25.7028, 44.2686, 82.3727, 159.758", \
            "14.8479, 17.2106, 21.5428, 29.758, 47.1992, 84.1531, 159.928", \
            "22.3399, 25.0912, 30.0437, 39.043, 55.5955, 90.2369, 163.073", \
            "35.8758, 39.4008, 45.2424, 55.5955, 74.0981, 106.757, 175.505", \
            "60.4826, 65.26, 72.9103, 85.3895, 107.168, 143.727, 209.692", \
            "107.114, 112.501, 123.163, 139.801, 165.743, 208.123, 282.038" \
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
            "4.23929, 5.96387, 9.33404, 15.9566, 29.2249, 55.9495, 109.411", \
            "5.36367, 7.19168, 10.5689, 17.2267, 30.4048, 56.9065, 110.318", \
            "6.93339, 9.30604, 13.0884, 19.7742, 33.0253, 59.3114, 112.271", \
            "9.2807, 12.322, 17.1989, 24.8556, 38.1732, 64.6116, 117.115", \
            "12.8305, 16.7826, 23.0782, 32.9856, 48.3942, 74.9827, 127.775", \
            "18.253, 23.5054, 31.7426, 44.5752, 64.5579, 95.4568, 148.58", \
            "26.747, 33.7789, 44.7658, 61.6366, 87.5657, 127.701, 189.595" \
          );
        }
        rise_transition (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "5.70564, 9.33721, 16.8625, 32.1861, 62.8143, 124.043, 246.647", \
            "6.73605, 10.12, 17.3223, 32.2492, 62.832, 124.091, 246.59", \
            "9.07926, 12.2434, 18.9694, 33.294, 63.0845, 124.118, 246.65", \
            "12.4551, 16.5158, 23.2683, 36.6498, 65.1699, 124.755, 246.638", \
            "18.2145, 23.1543, 31.4742, 45.2532, 72.0015, 129.135, 247.776", \
            "28.3077, 34.4615, 44.5901, 61.3807, 89.1334, 142.982, 256.868", \
            "46.0242, 53.9945, 66.8218, 87.3252, 121.307, 176.988, 284.811" \
          );
        }
        cell_fall (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "3.92827, 5.47826, 8.49827, 14.4505, 26.4055, 50.4368, 98.5724", \
            "4.79332, 6.5726, 9.61586, 15.5946, 27.4543, 51.3403, 99.3736", \
            "5.80991, 8.13658, 11.809, 17.8909, 29.8015, 53.4607, 101.206", \
            "6.99272, 10.0317, 14.8279, 22.2576, 34.423, 58.2063, 105.481", \
            "8.14352, 12.1466, 18.4532, 28.2066, 43.1615, 67.4995, 114.903", \
            "8.74654, 14.057, 22.4194, 35.2827, 54.9637, 84.977, 133.633", \
            "7.63959, 14.7233, 25.8168, 42.9021, 68.9309, 108.462, 168.609" \
          );
        }
        fall_transition (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "4.89861, 7.90559, 14.1795, 27.075, 52.8744, 104.494, 207.71", \
            "6.0187, 8.79415, 14.7699, 27.2347, 52.8872, 104.487, 207.721", \
            "8.19427, 11.1083, 16.6205, 28.502, 53.3449, 104.497, 207.729", \
            "11.6324, 15.1423, 21.1975, 32.2255, 55.8632, 105.562, 207.727", \
            "17.6438, 21.9683, 29.0859, 41.3468, 63.5465, 110.797, 210.098", \
            "28.1518, 33.6603, 42.5341, 56.9887, 81.5726, 126.317, 220.391", \
            "46.6126, 54.09, 65.6379, 83.8191, 112.824, 162.153, 251.72" \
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
            "5.02794, 6.32153, 8.84494, 13.8078, 23.7694, 43.8031, 83.8527", \
            "6.25853, 7.56014, 10.0956, 15.0912, 24.956, 44.8179, 84.7159", \
            "8.16432, 9.81315, 12.6339, 17.6541, 27.5801, 47.2818, 87.0145", \
            "11.0971, 13.1619, 16.742, 22.6974, 32.7864, 52.5848, 92.3062", \
            "15.7981, 18.4005, 22.9032, 30.4588, 42.7394, 63.0298, 102.816", \
            "23.5277, 26.8833, 32.6401, 42.1928, 57.7975, 82.79, 123.548", \
            "36.646, 41.0958, 48.5793, 60.8528, 80.6391, 112.417, 162.8" \
          );
        }
        rise_transition (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.67886, 9.4224, 15.0417, 26.5036, 49.4679, 95.4207, 187.206", \
            "7.56567, 10.1517, 15.551, 26.6842, 49.4724, 95.4038, 187.183", \
            "9.8871, 12.2145, 17.274, 27.8878, 50.0131, 95.4332, 187.201", \
            "13.6201, 16.5547, 21.624, 31.5233, 52.5941, 96.7689, 187.274", \
            "19.9785, 23.4444, 29.649, 40.3, 60.0605, 102.093, 189.703", \
            "31.1207, 35.3774, 42.9243, 55.7932, 77.5614, 117.057, 200.255", \
            "50.922, 56.7687, 66.1292, 81.743, 108.033, 151.867, 230.427" \
          );
        }
        cell_fall (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "4.40928, 5.71126, 8.24525, 13.2455, 23.2312, 43.3649, 83.3668", \
            "4.8203, 6.27642, 8.85734, 13.9101, 23.8863, 43.8758, 84.2351", \
            "5.2839, 6.95116, 9.89906, 15.1379, 25.1528, 45.351, 85.1157", \
            "5.66134, 7.75442, 11.2584, 17.2079, 27.6951, 47.7077, 87.648", \
            "5.44734, 8.17901, 12.6747, 19.8972, 31.8848, 52.8419, 92.8375", \
            "3.64919, 7.20879, 13.1212, 22.4865, 37.212, 61.2924, 103.068", \
            "-2.05679, 2.63118, 10.4962, 22.8998, 42.1175, 71.892, 119.995" \
          );
        }
        fall_transition (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.82526, 8.54768, 14.1013, 25.3705, 47.973, 93.2003, 183.611", \
            "6.56204, 9.13842, 14.5293, 25.6134, 47.9854, 93.202, 183.672", \
            "8.28484, 10.8906, 15.8401, 26.5581, 48.4775, 93.1001, 183.579", \
            "11.4648, 14.0948, 19.3129, 29.3402, 50.529, 94.5496, 183.786", \
            "17.7495, 20.5296, 25.7422, 36.2218, 56.5257, 98.6151, 185.941", \
            "28.7491, 32.2172, 38.254, 49.1609, 70.0798, 110.398, 193.801", \
            "47.8758, 52.379, 60.2803, 73.2643, 95.8655, 137.343, 217.504" \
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
            "4.43201, 5.78067, 8.37788, 13.404, 23.3983, 43.4693, 83.5018", \
            "5.54262, 6.96577, 9.55817, 14.6346, 24.5726, 44.4635, 84.4242", \
            "7.07529, 8.93479, 11.997, 17.1226, 27.1263, 46.901, 86.6722", \
            "9.45206, 11.8083, 15.7111, 21.985, 32.2302, 52.1295, 91.9146", \
            "13.118, 16.1942, 21.2118, 29.2542, 41.9521, 62.4615, 102.349", \
            "18.8311, 22.935, 29.5511, 39.9732, 56.3296, 81.8931, 122.951", \
            "27.8889, 33.4461, 42.3522, 56.1468, 77.4661, 110.483, 161.714" \
          );
        }
        rise_transition (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.36447, 8.08841, 13.765, 25.2329, 48.2059, 94.1394, 185.914", \
            "6.34737, 8.8867, 14.2371, 25.3937, 48.2144, 94.137, 185.904", \
            "8.74733, 11.0655, 15.964, 26.564, 48.7337, 94.1488, 185.869", \
            "12.1092, 15.2298, 20.4953, 30.2626, 51.2774, 95.4498, 185.933", \
            "18.0509, 21.8114, 28.2644, 39.1998, 58.7788, 100.701, 188.348", \
            "28.5055, 33.3374, 41.1037, 54.4003, 76.5137, 115.892, 198.875", \
            "47.0054, 53.3184, 63.6394, 79.8168, 106.773, 151.033, 229.395" \
          );
        }
        cell_fall (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "4.33911, 5.66005, 8.21553, 13.2198, 23.2206, 43.2892, 83.3838", \
            "5.16814, 6.68733, 9.2573, 14.2901, 24.2311, 44.1618, 84.1909", \
            "6.06519, 8.03659, 11.2704, 16.4634, 26.4501, 46.2561, 86.1072", \
            "7.11521, 9.63125, 13.7838, 20.3914, 30.8793, 50.7633, 90.5858", \
            "8.07317, 11.3543, 16.7025, 25.2675, 38.6558, 59.7372, 99.6265", \
            "8.34713, 12.6595, 19.6721, 30.7993, 48.2254, 75.1941, 117.458", \
            "6.62328, 12.3213, 21.6016, 36.2267, 58.9675, 94.1601, 148.331" \
          );
        }
        fall_transition (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.89724, 8.55071, 14.0761, 25.3716, 47.9795, 93.2016, 183.613", \
            "7.06086, 9.50778, 14.7102, 25.5985, 47.9813, 93.2146, 183.667", \
            "9.52361, 11.9832, 16.7261, 27.0218, 48.6703, 93.2085, 183.567", \
            "12.5569, 15.7493, 21.5037, 31.1914, 51.6589, 94.7843, 183.618", \
            "18.6023, 22.2762, 28.6471, 40.1062, 60.0586, 101.009, 186.557", \
            "29.3869, 34.0012, 41.698, 54.6654, 77.4041, 117.772, 198.993", \
            "48.7912, 54.9236, 64.8028, 80.6242, 106.744, 151.95, 232.51" \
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
            "6.06511, 8.44379, 13.1134, 22.3353, 40.8505, 78.0642, 152.466", \
            "6.83869, 9.22803, 13.9409, 23.2413, 41.7279, 78.9295, 153.035", \
            "7.89895, 10.6507, 15.5051, 24.859, 43.3995, 80.3353, 155.072", \
            "9.44228, 12.6826, 18.2768, 28.072, 46.6515, 83.704, 157.494", \
            "11.514, 15.5581, 22.2763, 33.5846, 53.1799, 90.2651, 164.322", \
            "13.9176, 19.198, 27.7415, 41.4937, 64.2452, 103.435, 177.573", \
            "15.9744, 23.0479, 34.3632, 52.0635, 79.9419, 125.592, 203.955", \
            "16.1813, 25.7033, 40.9354, 64.5155, 100.662, 156.86, 248.323" \
          );
        }
        rise_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.12315, 14.3996, 25.0613, 46.4273, 89.1781, 174.594, 345.644", \
            "9.74981, 14.848, 25.267, 46.3994, 89.1931, 174.61, 345.466", \
            "11.4698, 16.1937, 26.2552, 47.0185, 89.245, 174.67, 345.663", \
            "14.9437, 19.872, 29.1909, 49.1141, 90.4204, 174.944, 345.459", \
            "21.3329, 26.4243, 36.3038, 55.2548, 94.7985, 177.33, 346.007", \
            "32.7379, 38.6186, 49.2972, 69.3138, 107.339, 186.235, 351.266", \
            "52.7439, 60.1012, 72.8022, 94.7656, 135.205, 211.296, 369.607", \
            "89.3632, 98.2822, 114.313, 141.115, 185.691, 266.458, 419.575" \
          );
        }
        cell_fall (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.55938, 8.87108, 13.3937, 22.3599, 40.3157, 76.3928, 148.543", \
            "7.6432, 9.95815, 14.5089, 23.4956, 41.3649, 77.2463, 149.362", \
            "9.58367, 12.187, 16.7782, 25.7955, 43.6975, 79.4345, 151.723", \
            "12.2676, 15.5652, 21.1211, 30.4216, 48.3707, 84.1257, 155.407", \
            "16.0731, 20.2436, 27.2988, 38.8634, 57.7085, 93.5026, 164.968", \
            "21.5839, 26.9203, 35.8973, 50.6162, 74.2963, 112.257, 183.771", \
            "29.7295, 36.655, 48.2081, 66.9935, 97.1424, 145.099, 221.385", \
            "42.0974, 51.2342, 66.2507, 90.4863, 129.031, 190.141, 286.678" \
          );
        }
        fall_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.03788, 13.7601, 23.3635, 42.6132, 81.1271, 158.112, 312.067", \
            "9.79482, 14.2791, 23.5609, 42.628, 81.1293, 158.117, 312.091", \
            "11.92, 16.0661, 24.8573, 43.252, 81.1577, 158.135, 312.112", \
            "16.0982, 20.5224, 28.7227, 46.0668, 82.5882, 158.297, 312.066", \
            "23.132, 28.2902, 37.4652, 54.137, 88.5606, 161.4, 312.584", \
            "35.4983, 41.7915, 52.5648, 71.2817, 104.716, 173.468, 318.699", \
            "57.3563, 65.5658, 78.8521, 101.049, 138.878, 206.555, 343.523", \
            "97.0595, 108.246, 125.319, 152.971, 197.696, 274.118, 408.874" \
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
            "5.98246, 8.39682, 13.091, 22.341, 40.8863, 78.0686, 152.462", \
            "7.08395, 9.47996, 14.2037, 23.5064, 41.9542, 78.9557, 153.3", \
            "8.77128, 11.7108, 16.5054, 25.826, 44.3235, 81.1338, 155.774", \
            "11.0782, 14.7877, 20.8353, 30.5566, 49.0851, 85.9656, 159.501", \
            "14.3414, 19.0753, 26.8015, 39.1162, 58.6612, 95.6008, 169.252", \
            "18.8411, 25.0317, 34.9847, 50.811, 75.689, 114.849, 188.606", \
            "24.913, 33.1474, 46.2562, 66.7527, 98.8108, 148.842, 227.281", \
            "32.9354, 43.9938, 61.503, 88.5651, 130.259, 194.787, 295.143" \
          );
        }
        rise_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.09882, 14.379, 25.0602, 46.4304, 89.179, 174.595, 345.642", \
            "10.019, 14.9323, 25.2231, 46.4067, 89.1941, 174.652, 345.48", \
            "12.3858, 16.9163, 26.6238, 47.009, 89.1333, 174.679, 345.457", \
            "16.4667, 21.7438, 30.7272, 50.0024, 90.6019, 174.726, 345.557", \
            "22.7038, 28.8625, 39.7377, 58.3028, 96.7602, 177.5, 346.023", \
            "34.0467, 41.3809, 53.9967, 75.6607, 113.407, 190.28, 352.125", \
            "54.123, 63.41, 78.7789, 104.157, 147.477, 223.727, 377.675", \
            "89.761, 102.177, 122.062, 153.116, 204.682, 291.495, 444.174" \
          );
        }
        cell_fall (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.98611, 8.3717, 12.965, 21.9562, 39.9604, 76.0289, 148.185", \
            "7.00441, 9.38141, 14.0165, 23.0778, 41.0008, 76.9148, 149.019", \
            "8.60349, 11.4675, 16.1905, 25.3003, 43.2846, 79.01, 150.245", \
            "10.7345, 14.3714, 20.2857, 29.8186, 47.8704, 83.7149, 155.036", \
            "13.6129, 18.2964, 25.8827, 37.9325, 57.0817, 92.9852, 164.553", \
            "17.308, 23.476, 33.3362, 48.9005, 73.226, 111.598, 183.247", \
            "21.7055, 29.9781, 43.0406, 63.3983, 94.8879, 143.821, 220.65", \
            "26.5221, 37.5202, 55.0183, 81.9858, 123.458, 186.888, 284.998" \
          );
        }
        fall_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.49097, 12.2719, 21.8899, 41.138, 79.6162, 156.6, 310.536", \
            "8.28485, 12.7319, 22.0101, 41.1324, 79.6273, 156.591, 310.547", \
            "10.521, 14.5602, 23.3037, 41.6739, 79.6462, 156.593, 310.546", \
            "14.4296, 19.0881, 27.2091, 44.5026, 81.0538, 156.772, 310.535", \
            "21.0581, 26.4445, 35.9218, 52.5733, 86.9459, 159.524, 310.978", \
            "32.6685, 39.3894, 50.5789, 69.7227, 103.277, 171.917, 317.074", \
            "52.9877, 61.7548, 75.9857, 98.7831, 137.296, 204.771, 341.93", \
            "88.7532, 100.714, 119.783, 148.959, 195.536, 272.568, 407.767" \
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
