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
            "7.08556, 9.5116, 14.2087, 23.4058, 41.664, 78.1777, 151.144", \
            "8.09088, 10.4617, 15.1525, 24.3729, 42.5837, 78.9747, 152.313", \
            "10.0634, 12.7326, 17.3163, 26.4841, 44.7232, 81.3763, 153.77", \
            "12.9934, 16.1859, 21.7259, 31.0606, 49.2062, 85.4519, 158.212", \
            "17.7882, 21.6623, 28.3867, 39.7404, 58.5886, 94.6395, 167.245", \
            "25.6534, 30.5421, 38.8307, 52.7351, 75.8252, 113.661, 185.605", \
            "38.6913, 45.0849, 55.7195, 73.0472, 101.426, 147.979, 223.696", \
            "60.9003, 69.4114, 83.4218, 105.853, 141.419, 198.758, 292.186" \
          );
        }
        rise_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.5365, 17.8133, 28.3399, 49.3436, 91.3811, 175.442, 343.568", \
            "13.3185, 18.2289, 28.4041, 49.3189, 91.3766, 175.465, 343.582", \
            "15.3441, 20.0194, 29.6934, 49.8018, 91.3432, 175.481, 343.651", \
            "19.7033, 24.1321, 33.3715, 52.6529, 92.7663, 175.526, 343.715", \
            "24.2789, 30.3905, 41.5449, 60.0414, 98.6073, 178.659, 343.893", \
            "34.023, 40.6287, 52.7963, 74.9159, 113.393, 190.524, 350.035", \
            "51.9874, 59.7876, 73.5641, 98.0301, 142.047, 220.01, 373.875", \
            "84.5498, 94.0503, 111.001, 139.405, 188.709, 276.275, 432.248" \
          );
        }
        cell_fall (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "4.51239, 5.70472, 7.99407, 12.4937, 21.4466, 39.5022, 75.5094", \
            "5.48513, 6.78601, 9.1087, 13.6314, 22.5327, 40.3864, 76.6349", \
            "6.56356, 8.32182, 11.2098, 15.8929, 24.8556, 42.574, 78.4095", \
            "7.72603, 10.0565, 13.8675, 19.9026, 29.4377, 47.2543, 83.0924", \
            "8.62703, 11.7581, 16.8643, 24.8927, 37.2995, 56.5495, 92.4683", \
            "8.4144, 12.6554, 19.5823, 30.3936, 46.9271, 72.0673, 110.829", \
            "5.22954, 10.9818, 20.3602, 35.0609, 57.4069, 90.9977, 141.652", \
            "-4.85372, 2.91029, 15.6139, 35.5514, 65.9092, 111.436, 179.173" \
          );
        }
        fall_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.06203, 7.36649, 12.1309, 21.7889, 41.0723, 79.7637, 156.743", \
            "5.98524, 8.15433, 12.6198, 21.9774, 41.0951, 79.6934, 156.815", \
            "8.22412, 10.3726, 14.4467, 23.3299, 41.8216, 79.716, 156.761", \
            "11.7684, 14.3803, 19.0736, 27.2634, 44.7062, 81.5325, 156.944", \
            "18.2784, 21.4222, 26.8729, 36.3561, 53.0087, 87.5835, 160.081", \
            "29.7483, 33.9538, 40.7325, 51.9037, 71.0191, 104.522, 172.391", \
            "49.5939, 55.5679, 64.9735, 79.3744, 102.182, 140.478, 206.604", \
            "85.1187, 93.4125, 106.742, 126.785, 156.599, 202.209, 278.057" \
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
            "7.99332, 10.3792, 15.0333, 24.223, 42.4353, 78.9716, 151.958", \
            "8.72742, 11.1059, 15.7926, 25.0048, 43.2413, 79.6193, 152.839", \
            "10.0149, 12.691, 17.3669, 26.5839, 44.8864, 81.5733, 154.083", \
            "12.1896, 15.1464, 20.4871, 29.9799, 48.2385, 84.641, 157.453", \
            "16.1249, 19.5742, 25.6522, 36.3498, 55.3171, 91.5921, 164.32", \
            "22.5437, 26.884, 34.2733, 46.7551, 68.2384, 106.055, 178.268", \
            "32.749, 38.4406, 47.9823, 63.5205, 88.9802, 132.066, 207.414", \
            "49.3154, 56.903, 69.5354, 89.8214, 121.89, 173.399, 259.647" \
          );
        }
        rise_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.6241, 17.8338, 28.3211, 49.3306, 91.371, 175.457, 343.565", \
            "13.2363, 18.2488, 28.4407, 49.3531, 91.3777, 175.48, 343.605", \
            "14.8966, 19.642, 29.5553, 49.9175, 91.4021, 175.478, 343.636", \
            "18.7703, 23.2885, 32.4709, 52.0968, 92.7294, 175.685, 343.697", \
            "24.2029, 29.4253, 39.5636, 58.1165, 97.1834, 178.304, 344.132", \
            "34.6753, 40.2396, 50.8447, 71.1628, 109.286, 187.284, 349.009", \
            "53.8336, 60.2053, 71.9792, 93.5661, 134.557, 211.384, 366.941", \
            "88.9745, 96.2764, 110.297, 135.144, 179.323, 260.991, 414.407" \
          );
        }
        cell_fall (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.04798, 6.21958, 8.49715, 12.9766, 21.959, 40.0153, 76.0691", \
            "6.10532, 7.30797, 9.61893, 14.1156, 23.0125, 40.8894, 77.1553", \
            "7.49493, 9.08687, 11.7973, 16.4042, 25.3544, 43.08, 78.9286", \
            "9.15075, 11.233, 14.7786, 20.5631, 29.9547, 47.7645, 83.6314", \
            "10.9125, 13.6755, 18.3479, 25.9543, 38.0301, 57.1057, 93.0314", \
            "12.2953, 15.9627, 22.1844, 32.2839, 48.2011, 72.8825, 111.437", \
            "12.1834, 17.0555, 25.353, 38.7998, 59.9623, 92.5955, 142.625", \
            "8.16344, 14.6335, 25.6499, 43.5544, 71.7829, 115.274, 181.368" \
          );
        }
        fall_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.21658, 8.54234, 13.2857, 22.986, 42.3823, 81.1557, 158.56", \
            "7.08848, 9.27424, 13.8185, 23.2416, 42.4048, 81.1191, 158.565", \
            "9.3907, 11.428, 15.5832, 24.4697, 43.0824, 81.2828, 158.588", \
            "13.2431, 15.6889, 20.23, 28.4759, 46.0492, 82.9464, 158.843", \
            "20.2271, 23.1475, 28.3261, 37.6427, 54.3326, 89.014, 162.046", \
            "32.5722, 36.4258, 42.8235, 53.6178, 72.5432, 105.99, 174.523", \
            "54.552, 59.8296, 68.4511, 82.1526, 104.293, 142.067, 208.508", \
            "94.0975, 101.646, 113.782, 132.431, 160.629, 204.849, 280.231" \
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
            "8.22472, 10.6166, 15.2774, 24.4607, 42.6369, 79.1904, 152.188", \
            "8.77335, 11.1632, 15.866, 25.0971, 43.3165, 79.6368, 152.971", \
            "9.59717, 12.1604, 16.8676, 26.1247, 44.461, 81.0774, 153.924", \
            "10.9249, 13.6492, 18.7381, 28.2011, 46.5001, 82.9967, 155.859", \
            "13.4089, 16.5003, 22.0346, 32.1349, 50.9435, 87.2027, 159.954", \
            "17.3822, 21.2034, 27.7748, 39.0574, 59.1836, 96.5351, 168.572", \
            "23.0612, 28.0307, 36.4276, 50.248, 73.2213, 113.443, 187.623", \
            "30.9575, 37.5303, 48.5911, 66.5066, 95.1086, 141.592, 221.888" \
          );
        }
        rise_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.6199, 17.8349, 28.315, 49.3158, 91.3458, 175.44, 343.564", \
            "13.0058, 18.0846, 28.3864, 49.3306, 91.3441, 175.439, 343.531", \
            "14.1681, 19.0554, 29.1531, 49.728, 91.3689, 175.379, 343.545", \
            "17.233, 21.9377, 31.3304, 51.3059, 92.3996, 175.674, 343.595", \
            "23.1214, 27.7662, 37.3368, 56.1833, 95.7869, 177.829, 344.188", \
            "34.6802, 39.3897, 48.8318, 67.8732, 105.908, 184.89, 348.173", \
            "56.1267, 61.3303, 71.3775, 90.655, 128.982, 205.288, 362.269", \
            "98.8161, 103.154, 113.674, 134.729, 174.12, 250.733, 402.686" \
          );
        }
        cell_fall (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.35218, 6.57586, 8.90532, 13.4489, 22.4809, 40.5598, 76.6504", \
            "6.46119, 7.68036, 10.0352, 14.5764, 23.5092, 41.441, 77.6397", \
            "8.11963, 9.64878, 12.2837, 16.8851, 25.8719, 43.6052, 79.4701", \
            "10.1952, 12.1618, 15.5532, 21.182, 30.5068, 48.3378, 84.1902", \
            "12.709, 15.2425, 19.6363, 26.9593, 38.7662, 57.7021, 93.6119", \
            "15.6329, 18.898, 24.5838, 34.0831, 49.4622, 73.7482, 112.077", \
            "18.7414, 22.9817, 30.3433, 42.6677, 62.665, 94.2478, 143.651", \
            "21.5615, 27.0127, 36.5596, 52.5311, 78.4291, 119.523, 183.76" \
          );
        }
        fall_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.47533, 9.81097, 14.4815, 24.1368, 43.5125, 82.1625, 159.685", \
            "8.34709, 10.5239, 15.0708, 24.4, 43.5319, 82.3191, 159.661", \
            "10.6876, 12.6839, 16.8874, 25.7787, 44.3802, 82.4776, 159.696", \
            "14.8479, 17.2034, 21.5757, 29.758, 47.3381, 84.1013, 159.928", \
            "22.4071, 25.1485, 30.1354, 39.1478, 55.6251, 90.3694, 163.171", \
            "36.0928, 39.4891, 45.3947, 55.7119, 74.044, 107.385, 175.69", \
            "61.0531, 65.5814, 73.1274, 85.5608, 106.594, 143.835, 209.768", \
            "107.114, 113.451, 123.69, 139.801, 165.678, 208.226, 282.038" \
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
            "4.23929, 5.96509, 9.33219, 15.9566, 29.2297, 55.9374, 109.411", \
            "5.36398, 7.18928, 10.5687, 17.2305, 30.4064, 56.9054, 110.306", \
            "6.93257, 9.30745, 13.0882, 19.7674, 33.0257, 59.308, 112.263", \
            "9.2807, 12.3184, 17.1943, 24.8556, 38.1588, 64.611, 117.115", \
            "12.8326, 16.7776, 23.0646, 32.9728, 48.406, 74.9356, 127.696", \
            "18.2591, 23.5017, 31.7285, 44.5599, 64.5535, 95.4864, 148.545", \
            "26.747, 33.8132, 44.7974, 61.6366, 87.5403, 127.678, 189.595" \
          );
        }
        rise_transition (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "5.70564, 9.32706, 16.8621, 32.1861, 62.8343, 124.143, 246.647", \
            "6.73119, 10.112, 17.3077, 32.2681, 62.796, 124.088, 246.674", \
            "9.09245, 12.237, 18.9548, 33.2528, 63.0978, 124.043, 246.601", \
            "12.4551, 16.5245, 23.2211, 36.6498, 65.2096, 124.702, 246.638", \
            "18.2514, 23.173, 31.4344, 45.1597, 72.105, 129.058, 248.292", \
            "28.2868, 34.4498, 44.5676, 61.3306, 89.2267, 142.874, 257.315", \
            "46.0242, 54.0068, 66.7561, 87.3252, 121.228, 177.336, 284.811" \
          );
        }
        cell_fall (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "3.92827, 5.48173, 8.49848, 14.4505, 26.4126, 50.4428, 98.5724", \
            "4.79492, 6.57565, 9.61693, 15.5998, 27.4508, 51.342, 99.3707", \
            "5.81002, 8.14079, 11.8164, 17.8855, 29.8043, 53.459, 101.203", \
            "6.99272, 10.0247, 14.8216, 22.2576, 34.4105, 58.2081, 105.481", \
            "8.14464, 12.1463, 18.4434, 28.1936, 43.1752, 67.4701, 114.981", \
            "8.7473, 14.0673, 22.4005, 35.2592, 54.9533, 84.9981, 133.619", \
            "7.63959, 14.7126, 25.8333, 42.9021, 68.8841, 108.441, 168.609" \
          );
        }
        fall_transition (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "4.89861, 7.89225, 14.17, 27.075, 52.8905, 104.509, 207.71", \
            "6.02272, 8.77089, 14.7657, 27.2049, 52.8523, 104.479, 207.718", \
            "8.20345, 11.11, 16.5859, 28.4222, 53.2633, 104.44, 207.721", \
            "11.6324, 15.1433, 21.21, 32.2255, 55.8398, 105.379, 207.727", \
            "17.6802, 21.9085, 29.0936, 41.2829, 63.6141, 110.724, 210.076", \
            "28.1683, 33.7292, 42.5373, 57.0609, 81.7069, 126.311, 220.792", \
            "46.6126, 54.1417, 65.8294, 83.8191, 113.071, 162.46, 251.72" \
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
            "5.02794, 6.3245, 8.85103, 13.8078, 23.7823, 43.804, 83.8527", \
            "6.27041, 7.56539, 10.0998, 15.1004, 24.9664, 44.8313, 84.7378", \
            "8.16614, 9.8198, 12.6553, 17.6636, 27.592, 47.2966, 87.0192", \
            "11.0971, 13.1587, 16.7381, 22.6974, 32.7796, 52.5748, 92.3062", \
            "15.7946, 18.3885, 22.882, 30.4392, 42.7563, 63.0727, 102.813", \
            "23.5314, 26.9081, 32.6312, 42.1423, 57.7743, 82.819, 123.575", \
            "36.646, 41.0933, 48.6113, 60.8528, 80.5621, 112.345, 162.8" \
          );
        }
        rise_transition (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.67886, 9.42236, 15.0449, 26.5036, 49.4668, 95.3768, 187.206", \
            "7.59348, 10.1817, 15.5688, 26.7208, 49.4901, 95.4318, 187.277", \
            "9.90785, 12.253, 17.2606, 27.9035, 50.1168, 95.4402, 187.275", \
            "13.6201, 16.5278, 21.6668, 31.5233, 52.6981, 96.8781, 187.274", \
            "19.9169, 23.4626, 29.6236, 40.3581, 60.1157, 102.168, 189.653", \
            "31.0486, 35.4117, 42.9246, 55.7193, 77.6889, 117.4, 200.466", \
            "50.922, 56.5192, 66.1361, 81.743, 108.031, 151.934, 230.427" \
          );
        }
        cell_fall (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "4.40928, 5.71615, 8.2481, 13.2455, 23.2326, 43.3477, 83.3668", \
            "4.82544, 6.28434, 8.85609, 13.896, 23.89, 43.8827, 84.2615", \
            "5.28542, 6.95698, 9.90157, 15.1258, 25.1817, 45.1311, 85.1328", \
            "5.66134, 7.75363, 11.2557, 17.2079, 27.6982, 47.7238, 87.648", \
            "5.45195, 8.17696, 12.6612, 19.8927, 31.8899, 52.8644, 92.8463", \
            "3.64998, 7.23307, 13.1149, 22.4712, 37.2151, 61.2762, 103.089", \
            "-2.05679, 2.69223, 10.4917, 22.8998, 42.1024, 71.8725, 119.995" \
          );
        }
        fall_transition (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.82526, 8.54625, 14.0753, 25.3705, 47.9669, 93.1935, 183.611", \
            "6.53949, 9.13837, 14.5561, 25.5963, 47.9867, 93.1756, 183.557", \
            "8.30887, 10.8922, 15.8776, 26.5175, 48.6393, 93.3484, 183.629", \
            "11.4648, 14.1109, 19.3095, 29.3402, 50.5785, 94.585, 183.786", \
            "17.7652, 20.5067, 25.7955, 36.1535, 56.3699, 98.6017, 186.032", \
            "28.6861, 32.0979, 38.245, 49.1158, 69.9075, 110.711, 193.983", \
            "47.8758, 52.3627, 60.1698, 73.2643, 95.5176, 136.925, 217.504" \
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
            "4.43201, 5.7847, 8.37815, 13.404, 23.4003, 43.4532, 83.5018", \
            "5.54611, 6.97265, 9.5635, 14.6367, 24.5758, 44.4717, 84.4472", \
            "7.07798, 8.93889, 12.0145, 17.1111, 27.1261, 46.9131, 86.6831", \
            "9.45206, 11.8065, 15.7104, 21.985, 32.2442, 52.1029, 91.9146", \
            "13.1303, 16.1949, 21.1951, 29.24, 41.9656, 62.5047, 102.327", \
            "18.8324, 22.9307, 29.5329, 39.9361, 56.3152, 81.9168, 122.961", \
            "27.8889, 33.4217, 42.3, 56.1468, 77.39, 110.416, 161.714" \
          );
        }
        rise_transition (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.36447, 8.0934, 13.7568, 25.2329, 48.166, 94.0849, 185.914", \
            "6.36924, 8.879, 14.2422, 25.3603, 48.1781, 94.0727, 185.963", \
            "8.75524, 11.095, 15.9935, 26.5621, 48.733, 94.0651, 185.965", \
            "12.1092, 15.2515, 20.549, 30.2626, 51.2918, 95.4352, 185.933", \
            "18.0668, 21.7967, 28.2515, 39.2738, 58.9109, 100.841, 188.213", \
            "28.5744, 33.2372, 41.1827, 54.4084, 76.5643, 116.163, 199.091", \
            "47.0054, 53.3476, 63.4515, 79.8168, 106.6, 151.094, 229.395" \
          );
        }
        cell_fall (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "4.33911, 5.66455, 8.21809, 13.2198, 23.223, 43.2671, 83.3838", \
            "5.17621, 6.69009, 9.26232, 14.2916, 24.2324, 44.1667, 84.204", \
            "6.06674, 8.03883, 11.2798, 16.4651, 26.4307, 46.2598, 86.1097", \
            "7.11521, 9.63342, 13.7746, 20.3914, 30.8839, 50.7596, 90.5858", \
            "8.07756, 11.3348, 16.7006, 25.2462, 38.6648, 59.6986, 99.6287", \
            "8.34042, 12.6306, 19.6613, 30.7902, 48.1952, 75.2072, 117.47", \
            "6.62328, 12.2726, 21.5531, 36.2267, 58.9304, 94.0977, 148.331" \
          );
        }
        fall_transition (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.89724, 8.55379, 14.0601, 25.3716, 47.968, 93.1961, 183.613", \
            "7.0641, 9.49093, 14.6999, 25.5718, 47.9795, 93.1665, 183.546", \
            "9.50796, 11.9471, 16.7344, 27.0298, 48.6451, 93.2025, 183.616", \
            "12.5569, 15.7566, 21.5809, 31.1914, 51.6622, 94.7944, 183.618", \
            "18.5709, 22.1926, 28.6723, 40.1352, 60.1722, 100.937, 186.64", \
            "29.3604, 34.0191, 41.7049, 54.6422, 77.5072, 118.092, 199.158", \
            "48.7912, 54.8995, 64.6614, 80.6242, 106.752, 151.842, 232.51" \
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
            "6.06511, 8.43658, 13.093, 22.3353, 40.7902, 78.01, 152.466", \
            "6.84099, 9.22182, 13.9187, 23.204, 41.6648, 78.6387, 153.008", \
            "7.89799, 10.6506, 15.5029, 24.8316, 43.3894, 80.9258, 155.06", \
            "9.44228, 12.6832, 18.2912, 28.072, 46.6808, 83.6998, 157.494", \
            "11.5224, 15.5569, 22.2695, 33.5937, 53.2024, 90.2994, 164.231", \
            "13.9409, 19.2103, 27.7351, 41.4611, 64.2421, 103.469, 177.508", \
            "16.0042, 23.0726, 34.3686, 52.0206, 79.8722, 125.59, 204.034", \
            "16.1813, 25.7269, 40.969, 64.5155, 100.579, 156.72, 248.323" \
          );
        }
        rise_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.12315, 14.3752, 25.0452, 46.4273, 89.1673, 174.694, 345.644", \
            "9.74955, 14.8399, 25.2586, 46.4418, 89.1468, 174.64, 345.628", \
            "11.4722, 16.2064, 26.2622, 47.0099, 89.2108, 174.584, 345.421", \
            "14.9437, 19.8651, 29.1934, 49.1141, 90.48, 174.831, 345.459", \
            "21.3264, 26.4853, 36.3969, 55.2679, 94.9724, 177.492, 346.157", \
            "32.8469, 38.7101, 49.3578, 69.3562, 107.445, 186.599, 351.162", \
            "52.9712, 60.3779, 73.0052, 94.9046, 135.24, 211.628, 369.213", \
            "89.3632, 98.4821, 114.749, 141.115, 185.892, 266.948, 419.575" \
          );
        }
        cell_fall (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.55938, 8.86967, 13.3931, 22.3599, 40.3237, 76.3788, 148.543", \
            "7.64739, 9.96232, 14.5128, 23.4887, 41.3526, 77.2456, 149.322", \
            "9.59503, 12.2152, 16.7864, 25.7971, 43.6989, 79.3664, 151.251", \
            "12.2676, 15.5726, 21.1443, 30.4216, 48.3567, 84.113, 155.407", \
            "16.068, 20.2354, 27.3058, 38.9057, 57.7434, 93.5322, 164.9", \
            "21.5782, 26.9071, 35.8684, 50.5996, 74.3751, 112.328, 183.802", \
            "29.719, 36.6465, 48.1932, 66.9277, 97.1033, 145.214, 221.42", \
            "42.0974, 51.1759, 66.2316, 90.4863, 128.873, 189.913, 286.678" \
          );
        }
        fall_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.03788, 13.758, 23.3608, 42.6132, 81.1315, 158.072, 312.067", \
            "9.79909, 14.2831, 23.5659, 42.6196, 81.1281, 158.112, 311.988", \
            "11.9139, 16.062, 24.8655, 43.2327, 81.092, 158.124, 312.15", \
            "16.0982, 20.5457, 28.7193, 46.0668, 82.5415, 158.289, 312.066", \
            "23.1305, 28.305, 37.5267, 54.1166, 88.6406, 161.362, 312.546", \
            "35.539, 41.8008, 52.5633, 71.379, 104.942, 173.599, 318.6", \
            "57.517, 65.6351, 78.9281, 100.92, 139.013, 206.204, 343.169", \
            "97.0595, 107.992, 125.525, 152.971, 197.724, 274.077, 408.874" \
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
            "5.98246, 8.3947, 13.0891, 22.341, 40.8682, 78.0556, 152.462", \
            "7.08672, 9.48484, 14.201, 23.4838, 41.9131, 78.9439, 153.285", \
            "8.7762, 11.7225, 16.5062, 25.825, 44.316, 81.1029, 155.962", \
            "11.0782, 14.7903, 20.8478, 30.5566, 49.0821, 85.9852, 159.501", \
            "14.3441, 19.0613, 26.7854, 39.1226, 58.6785, 95.5922, 169.289", \
            "18.8582, 25.0254, 34.9468, 50.7583, 75.7131, 114.924, 188.632", \
            "24.9241, 33.158, 46.225, 66.665, 98.7249, 148.885, 227.349", \
            "32.9354, 43.9921, 61.5008, 88.5651, 130.079, 194.61, 295.143" \
          );
        }
        rise_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.09882, 14.3726, 25.0552, 46.4304, 89.1674, 174.694, 345.642", \
            "10.0218, 14.9431, 25.2118, 46.4257, 89.1309, 174.629, 345.67", \
            "12.3984, 16.9248, 26.6302, 46.9831, 89.144, 174.575, 345.646", \
            "16.4667, 21.7522, 30.7038, 50.0024, 90.5249, 174.657, 345.557", \
            "22.659, 28.8666, 39.7652, 58.2841, 96.838, 177.785, 345.821", \
            "34.0539, 41.3291, 53.8523, 75.6087, 113.485, 190.505, 352.238", \
            "54.1143, 63.4699, 78.6306, 103.963, 147.591, 223.578, 377.607", \
            "89.761, 102.129, 121.929, 153.116, 204.313, 291.466, 444.174" \
          );
        }
        cell_fall (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.98611, 8.36766, 12.9568, 21.9562, 39.9458, 75.986, 148.185", \
            "7.00759, 9.38357, 14.0069, 23.0577, 40.974, 76.8926, 148.982", \
            "8.61116, 11.4837, 16.192, 25.2899, 43.2723, 78.9991, 151.119", \
            "10.7345, 14.3781, 20.3072, 29.8186, 47.8608, 83.6883, 155.036", \
            "13.6153, 18.2955, 25.8848, 37.9578, 57.1084, 93.0188, 164.469", \
            "17.3079, 23.4698, 33.3295, 48.8674, 73.291, 111.636, 183.261", \
            "21.7428, 29.9512, 43.0096, 63.3125, 94.8497, 143.902, 220.677", \
            "26.5221, 37.5459, 55.0052, 81.9858, 123.24, 186.672, 284.998" \
          );
        }
        fall_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.49097, 12.2944, 21.9059, 41.138, 79.6086, 156.575, 310.536", \
            "8.30763, 12.7444, 22.0058, 41.1286, 79.62, 156.567, 310.549", \
            "10.5461, 14.5811, 23.3004, 41.6305, 79.6216, 156.589, 310.666", \
            "14.4296, 19.1071, 27.2171, 44.5026, 80.9637, 156.731, 310.535", \
            "21.0358, 26.4722, 35.9781, 52.5585, 86.988, 159.793, 311.001", \
            "32.7228, 39.399, 50.5607, 69.7317, 103.362, 172.033, 317.055", \
            "52.9162, 61.899, 75.9587, 98.7048, 137.381, 204.834, 341.631", \
            "88.7532, 100.896, 119.867, 148.959, 194.885, 272.587, 407.767" \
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
            "9.97281, 11.4882, 14.2196, 19.3487, 29.4077, 49.5893, 89.9771", \
            "11.0252, 12.5304, 15.2644, 20.4247, 30.5166, 50.5381, 90.452", \
            "12.8252, 14.3464, 17.0781, 22.2262, 32.2949, 52.2255, 91.9166", \
            "15.0992, 16.6497, 19.4214, 24.6198, 34.7525, 54.8252, 94.6804", \
            "17.9487, 19.575, 22.3967, 27.5789, 37.6928, 57.8304, 97.8553", \
            "21.1007, 22.8711, 25.8733, 31.1592, 41.2838, 61.3829, 101.515", \
            "23.7162, 25.6911, 29.0245, 34.6491, 44.9822, 65.3049, 105.554" \
          );
        }
        rise_transition (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.17231, 8.82703, 14.2665, 25.415, 48.033, 93.5559, 184.892", \
            "6.19921, 8.85256, 14.2832, 25.4134, 48.0133, 93.5613, 184.871", \
            "6.58381, 9.16185, 14.4978, 25.5238, 48.0744, 93.5992, 184.869", \
            "7.18486, 9.72363, 15.0139, 25.8864, 48.3013, 93.7157, 184.929", \
            "8.2621, 10.7462, 15.7846, 26.4666, 48.7017, 93.9792, 185.106", \
            "10.1227, 12.6192, 17.478, 27.7627, 49.5555, 94.5261, 185.405", \
            "13.1836, 15.7034, 20.5412, 30.4722, 51.7713, 96.0884, 186.499" \
          );
        }
        cell_fall (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.2283, 11.711, 14.2892, 18.9856, 28.0586, 46.2511, 82.7038", \
            "11.4214, 12.8974, 15.4818, 20.2139, 29.338, 47.4247, 83.5181", \
            "13.6796, 15.165, 17.7539, 22.4786, 31.5834, 49.5532, 85.3681", \
            "16.9625, 18.5232, 21.2107, 26.0362, 35.2049, 53.2922, 89.1668", \
            "21.8806, 23.5343, 26.3322, 31.2197, 40.4428, 58.6201, 94.7356", \
            "29.3665, 31.1728, 34.1907, 39.2905, 48.5901, 66.7309, 102.935", \
            "40.821, 42.8542, 46.2433, 51.8207, 61.5211, 79.8983, 116.134" \
          );
        }
        fall_transition (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.68693, 7.95665, 12.5292, 21.8565, 40.8231, 79.1531, 156.239", \
            "5.71273, 7.98358, 12.5343, 21.8556, 40.81, 79.1607, 156.215", \
            "6.0916, 8.29569, 12.758, 21.9662, 40.8683, 79.1504, 156.189", \
            "6.85366, 9.03507, 13.4321, 22.4614, 41.1693, 79.3339, 156.295", \
            "7.97168, 10.118, 14.396, 23.2392, 41.75, 79.7216, 156.561", \
            "9.86263, 12.0051, 16.2012, 24.7662, 42.8082, 80.3907, 156.839", \
            "13.0677, 15.2305, 19.4098, 27.7912, 45.3109, 82.1016, 157.946" \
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
