library (racorr_R_mean_tt_0p70v_25c) {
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
            "6.74285, 9.7567, 15.6144, 27.1705, 50.392, 97.1676, 190.66", \
            "8.26855, 11.2967, 17.2109, 28.8545, 51.9089, 98.3297, 191.834", \
            "11.2802, 14.4452, 20.3899, 32.1203, 55.3175, 101.389, 194.195", \
            "15.6645, 20.1683, 26.7901, 38.5722, 61.9201, 108.251, 200.355", \
            "21.6843, 28.3084, 37.8593, 51.4695, 74.9435, 121.532, 214.114", \
            "29.6943, 39.3805, 53.4467, 73.1821, 100.806, 147.656, 240.756", \
            "40.2988, 54.0864, 74.5782, 103.652, 143.809, 199.467, 293.104", \
            "54.4315, 73.6024, 102.633, 144.861, 204.015, 285.027, 396.79" \
          );
        }
        rise_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "8.87523, 15.2609, 28.0574, 53.6448, 104.81, 207.124, 411.78", \
            "9.3448, 15.4107, 28.0571, 53.6453, 104.821, 207.125, 411.788", \
            "11.3133, 16.7993, 28.7015, 53.69, 104.798, 207.167, 411.784", \
            "16.2388, 21.1287, 31.8608, 55.3442, 105.095, 207.135, 411.809", \
            "23.8638, 30.5532, 40.8372, 62.057, 108.71, 207.801, 411.897", \
            "35.3327, 45.0002, 59.1345, 80.2289, 122.516, 215.492, 413.349", \
            "52.4684, 66.5477, 87.024, 116.205, 159.034, 243.303, 429.037", \
            "78.761, 98.8859, 128.717, 171.005, 230.328, 316.725, 485.237" \
          );
        }
        cell_fall (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "6.01467, 8.53921, 13.4446, 23.1278, 42.6299, 81.9561, 160.588", \
            "7.51359, 10.0604, 15.0219, 24.7827, 44.1139, 83.0966, 161.727", \
            "10.2464, 13.1391, 18.1414, 27.9881, 47.4589, 86.1085, 164.023", \
            "14.0965, 18.2505, 24.3508, 34.3071, 53.9168, 92.8154, 170.076", \
            "19.3641, 25.4016, 34.1829, 46.7238, 66.641, 105.782, 183.509", \
            "26.3601, 35.1037, 47.8848, 65.9964, 91.4515, 131.285, 209.496", \
            "35.3643, 47.9145, 66.4123, 92.7913, 129.589, 180.893, 260.602", \
            "46.5566, 64.2845, 90.7727, 128.927, 182.564, 256.771, 359.777" \
          );
        }
        fall_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "6.91329, 11.8852, 21.8512, 41.7816, 81.6576, 161.402, 320.903", \
            "7.46647, 12.1252, 21.8647, 41.7862, 81.6517, 161.408, 320.866", \
            "9.44946, 13.6023, 22.6995, 41.9552, 81.6576, 161.374, 320.903", \
            "13.6617, 17.9166, 26.0305, 43.9485, 82.1716, 161.419, 320.892", \
            "20.2536, 25.9075, 34.8208, 50.9615, 86.5001, 162.641, 320.869", \
            "30.6908, 38.5295, 50.3735, 68.5581, 100.845, 171.555, 323.639", \
            "47.2359, 58.4576, 74.9499, 99.2963, 136.152, 200.745, 341.978", \
            "73.8443, 90.2081, 113.953, 147.853, 197.108, 271.257, 400.441" \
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
            "7.7537, 10.0085, 14.404, 23.0624, 40.6303, 75.7044, 145.706", \
            "9.28282, 11.5588, 16.0073, 24.7464, 42.0198, 76.7916, 146.883", \
            "12.4134, 14.7201, 19.195, 28.0135, 45.4245, 79.9408, 150.073", \
            "17.3875, 20.5495, 25.6064, 34.4776, 52.0124, 86.7705, 155.763", \
            "24.3975, 28.9981, 36.2652, 47.24, 65.0308, 100.006, 169.418", \
            "34.1519, 40.7902, 51.3767, 67.2687, 90.2959, 126.141, 195.925", \
            "47.8857, 57.2156, 72.3735, 95.4926, 128.987, 176.316, 248.295", \
            "67.8894, 80.7425, 101.825, 134.699, 183.315, 252.236, 348.279" \
          );
        }
        rise_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.89811, 14.6875, 24.2787, 43.4852, 81.875, 158.664, 312.117", \
            "10.2206, 14.8272, 24.2867, 43.471, 81.8843, 158.621, 312.187", \
            "11.9449, 16.1588, 25.0725, 43.6827, 81.9, 158.643, 312.127", \
            "16.6023, 20.3634, 28.4095, 45.7918, 82.5433, 158.7, 312.117", \
            "24.3564, 29.35, 37.4964, 53.1932, 87.307, 160.4, 312.204", \
            "35.7652, 43.0611, 54.3987, 71.7487, 102.662, 170.531, 315.938", \
            "52.8223, 63.2941, 79.8028, 104.201, 140.056, 201.897, 336.87", \
            "78.0482, 93.4523, 117.164, 152.527, 203.733, 276.786, 400.498" \
          );
        }
        cell_fall (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.21439, 9.41915, 13.729, 22.3099, 39.9175, 74.033, 143.478", \
            "8.3923, 10.6299, 15.0153, 23.6409, 40.5969, 75.0347, 144.478", \
            "10.4081, 12.8592, 17.2894, 26.0198, 43.3018, 77.5942, 144.965", \
            "13.4253, 16.4316, 21.5712, 30.5495, 47.9449, 82.4349, 150.87", \
            "17.5602, 21.7027, 28.2995, 38.9504, 57.064, 91.7608, 160.681", \
            "22.4502, 28.5248, 37.8736, 51.9151, 73.7105, 110.117, 179.408", \
            "27.6399, 36.4788, 50.0828, 70.079, 99.1063, 143.249, 216.187", \
            "32.4694, 44.9424, 64.3477, 93.1382, 134.503, 193.568, 282.365" \
          );
        }
        fall_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.42397, 12.899, 21.8736, 39.7953, 75.6912, 147.377, 290.954", \
            "8.67026, 13.0267, 21.8887, 39.852, 75.6667, 147.447, 291.11", \
            "9.74942, 13.9032, 22.5247, 40.1009, 75.6672, 147.438, 290.902", \
            "12.6044, 16.7641, 24.6845, 41.5286, 76.3857, 147.403, 291.113", \
            "17.8026, 22.4474, 30.8775, 46.5991, 79.7987, 149.35, 291.257", \
            "27.3763, 32.8889, 42.4882, 59.3337, 90.6236, 156.595, 294.659", \
            "44.1544, 51.1399, 62.9557, 82.5808, 116.627, 178.808, 310.005", \
            "70.5764, 80.8527, 97.0905, 122.239, 162.721, 230.502, 355.536" \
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
            "7.01314, 9.36378, 13.8499, 22.5763, 40.1465, 75.2418, 145.252", \
            "8.46539, 10.8212, 15.3704, 24.1954, 41.5485, 76.3715, 146.45", \
            "11.4255, 13.8938, 18.4543, 27.3701, 44.8812, 79.4739, 149.621", \
            "15.7314, 19.2958, 24.7343, 33.7282, 51.3761, 86.2297, 155.296", \
            "21.755, 26.9374, 34.7991, 46.2675, 64.2752, 99.3591, 168.871", \
            "30.0328, 37.5162, 48.9792, 65.6511, 89.2805, 125.374, 195.273", \
            "41.6022, 52.1288, 68.5456, 92.8163, 127.256, 175.263, 247.511", \
            "58.1616, 72.7069, 95.6545, 130.286, 180.362, 250.407, 347.188" \
          );
        }
        rise_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.48229, 13.2723, 22.8668, 42.0522, 80.4179, 157.184, 310.619", \
            "8.81756, 13.3737, 22.8661, 42.0614, 80.4061, 157.148, 310.685", \
            "10.743, 14.809, 23.6182, 42.1975, 80.4175, 157.136, 310.654", \
            "15.6739, 19.296, 27.0779, 44.2875, 81.0439, 157.204, 310.623", \
            "22.9861, 28.3061, 36.5121, 51.8895, 85.8109, 158.814, 310.63", \
            "33.9647, 41.5948, 53.3002, 70.734, 101.366, 168.906, 314.391", \
            "50.4468, 61.3965, 78.253, 103.043, 139.13, 200.466, 335.275", \
            "76.3172, 91.4202, 115.557, 151.431, 202.505, 275.881, 399.099" \
          );
        }
        cell_fall (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.92816, 9.18837, 13.5563, 22.1382, 39.3551, 74.0478, 143.34", \
            "8.24833, 10.5384, 14.9708, 23.6338, 40.7477, 75.1153, 144.407", \
            "10.7987, 13.3429, 17.8076, 26.5597, 43.7993, 77.9747, 146.647", \
            "14.2648, 17.8684, 23.4512, 32.374, 49.7359, 84.129, 152.403", \
            "18.8302, 23.9442, 31.8224, 43.5235, 61.5108, 96.0988, 164.766", \
            "24.552, 31.7713, 42.9887, 59.6087, 83.6299, 119.812, 188.841", \
            "31.3081, 41.4196, 57.2064, 80.8575, 115.077, 163.82, 236.391", \
            "38.3999, 52.4499, 74.5144, 107.856, 156.477, 225.972, 324.172" \
          );
        }
        fall_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.43237, 12.9132, 21.8913, 39.8046, 75.6769, 147.547, 290.96", \
            "8.8347, 13.0593, 21.8788, 39.8481, 75.6725, 147.448, 291.111", \
            "10.7879, 14.5856, 22.7691, 40.0341, 75.6772, 147.426, 291.006", \
            "15.0762, 19.0117, 26.3283, 42.3296, 76.5399, 147.467, 290.987", \
            "21.2297, 26.4435, 35.1778, 49.911, 81.5653, 149.399, 290.916", \
            "31.3485, 38.1999, 49.2769, 67.121, 97.1822, 160.052, 295.482", \
            "47.781, 57.1148, 71.8952, 94.9402, 131.132, 191.723, 317.272", \
            "74.0761, 87.4329, 108.105, 139.335, 186.209, 259.086, 380.858" \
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
            "10.3635, 14.719, 23.3273, 40.4624, 74.7396, 143.711, 281.51", \
            "11.636, 16.0286, 24.698, 41.8901, 76.1317, 144.546, 282.515", \
            "14.0068, 18.4124, 27.1288, 44.4144, 78.7688, 147.198, 284.907", \
            "17.8041, 22.9298, 31.8317, 49.1728, 83.661, 152.322, 289.144", \
            "23.0718, 29.7164, 40.5143, 58.5972, 93.2039, 162.099, 299.322", \
            "29.6845, 38.9585, 53.2837, 75.6055, 112.106, 181.215, 318.926", \
            "37.2489, 50.4103, 70.4573, 100.335, 145.774, 219.127, 357.271", \
            "44.8927, 63.3019, 91.6027, 133.401, 194.454, 286.137, 433.147", \
            "49.5463, 75.1784, 114.857, 173.844, 259.349, 382.721, 566.899" \
          );
        }
        rise_transition (delay_template_9x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "15.001, 24.2123, 42.6433, 79.5045, 153.233, 300.718, 595.596", \
            "15.0809, 24.219, 42.6404, 79.5103, 153.231, 300.696, 595.677", \
            "16.0759, 24.8608, 42.8516, 79.5081, 153.236, 300.681, 595.629", \
            "19.2005, 27.3671, 44.5752, 80.2493, 153.242, 300.678, 595.596", \
            "26.0047, 34.4517, 50.2892, 84.187, 155.075, 300.775, 595.602", \
            "37.6179, 47.4154, 64.7424, 96.4492, 163.52, 304.79, 595.871", \
            "56.5664, 69.1152, 89.9752, 125.243, 188.743, 322.325, 604.232", \
            "85.4461, 102.778, 130.527, 174.385, 246.193, 373.514, 639.97", \
            "130.678, 155.171, 193.839, 252.523, 342.644, 487.855, 743.15" \
          );
        }
        cell_fall (delay_template_9x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.94322, 13.7082, 21.0928, 35.7313, 65.1028, 124.222, 242.357", \
            "11.4274, 15.2245, 22.6685, 37.376, 66.5899, 125.302, 243.48", \
            "14.478, 18.2957, 25.7863, 40.5831, 69.9394, 128.334, 245.733", \
            "20.0553, 24.4616, 32.0493, 46.9063, 76.4029, 135.053, 251.813", \
            "28.1858, 34.4251, 44.1574, 59.5568, 89.1329, 148.021, 265.262", \
            "39.7806, 48.6901, 62.562, 83.2528, 114.555, 173.575, 291.247", \
            "56.4705, 69.0279, 88.7959, 118.386, 161.246, 224.517, 342.45", \
            "81.1045, 98.5356, 126.308, 168.405, 229.756, 317.12, 444.482", \
            "118.492, 142.564, 181.11, 240.091, 327.251, 452.332, 628.841" \
          );
        }
        fall_transition (delay_template_9x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "13.1655, 20.6205, 35.5525, 65.4054, 125.117, 244.487, 483.225", \
            "13.2848, 20.6381, 35.5506, 65.4041, 125.106, 244.501, 483.201", \
            "14.5381, 21.4195, 35.788, 65.4184, 125.121, 244.493, 483.225", \
            "18.4903, 24.6899, 38.0101, 66.259, 125.119, 244.507, 483.239", \
            "26.3711, 33.1549, 45.3302, 71.3767, 127.315, 244.585, 483.208", \
            "38.6605, 47.7669, 62.2642, 86.7457, 138.205, 249.416, 483.495", \
            "57.7768, 70.3596, 90.0176, 120.312, 169.601, 271.882, 493.726", \
            "87.5744, 105.366, 132.895, 174.26, 236.307, 335.441, 539.45", \
            "134.919, 160.513, 199.545, 257.688, 342.497, 468.027, 666.597" \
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
            "10.2679, 14.6932, 23.3437, 40.4775, 74.8173, 143.72, 281.503", \
            "11.5317, 15.9983, 24.7237, 41.9332, 76.1295, 144.758, 282.529", \
            "14.2525, 18.7151, 27.4908, 44.8039, 79.1327, 147.478, 284.659", \
            "18.872, 24.281, 33.1305, 50.4981, 84.9774, 153.542, 290.182", \
            "24.9228, 32.5398, 44.0655, 61.9793, 96.5219, 165.31, 302.333", \
            "32.4544, 43.2773, 59.6386, 83.5621, 119.686, 188.573, 325.989", \
            "41.3042, 56.4225, 79.6154, 113.687, 162.521, 235.104, 372.694", \
            "50.8248, 71.5792, 103.855, 152.058, 221.69, 320.408, 465.95", \
            "58.9166, 87.2275, 131.497, 198.448, 296.896, 437.684, 636.175" \
          );
        }
        rise_transition (delay_template_9x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "15.0035, 24.2127, 42.6418, 79.5019, 153.231, 300.719, 595.595", \
            "15.0559, 24.2189, 42.6428, 79.5143, 153.226, 300.691, 595.681", \
            "16.5827, 25.0267, 42.7959, 79.5038, 153.258, 300.672, 595.611", \
            "21.1924, 28.7343, 45.2045, 80.292, 153.267, 300.712, 595.572", \
            "29.6866, 38.3598, 53.2102, 85.6799, 155.231, 300.717, 595.577", \
            "42.0812, 53.5512, 71.8055, 102.214, 166.72, 305.287, 595.624", \
            "61.1833, 76.8129, 101.111, 138.515, 200.196, 328.608, 605.416", \
            "90.8781, 112.494, 146.001, 196.224, 272.038, 396.065, 652.945", \
            "138.348, 168.328, 214.527, 283.971, 386.448, 538.955, 787.733" \
          );
        }
        cell_fall (delay_template_9x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.34045, 13.184, 20.6244, 35.3031, 64.7073, 123.784, 241.92", \
            "10.715, 14.6144, 22.1466, 36.9169, 66.1866, 124.943, 243.083", \
            "13.65, 17.5593, 25.1637, 40.0572, 69.4834, 127.938, 245.39", \
            "18.6972, 23.5249, 31.2901, 46.2703, 75.8716, 134.595, 251.418", \
            "25.9119, 32.7627, 43.0635, 58.7712, 88.4878, 147.483, 264.802", \
            "36.1832, 45.9476, 60.6574, 82.0519, 113.755, 172.921, 290.708", \
            "50.8677, 64.6679, 85.6714, 116.309, 159.978, 223.715, 341.792", \
            "72.1878, 91.5526, 121.207, 164.907, 227.524, 315.801, 443.658", \
            "103.775, 130.746, 172.271, 233.948, 323.274, 449.924, 627.427" \
          );
        }
        fall_transition (delay_template_9x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.5033, 18.957, 33.8753, 63.7095, 123.378, 242.716, 481.393", \
            "11.5583, 18.9567, 33.8722, 63.7117, 123.384, 242.719, 481.4", \
            "12.8879, 19.6675, 34.0176, 63.7039, 123.382, 242.733, 481.396", \
            "17.1308, 23.082, 36.2242, 64.468, 123.386, 242.718, 481.43", \
            "24.8069, 31.7849, 43.7053, 69.5506, 125.435, 242.818, 481.389", \
            "36.655, 46.0309, 60.7936, 85.1042, 136.367, 247.547, 481.669", \
            "55.1595, 68.1867, 88.2529, 118.8, 167.982, 270.033, 491.756", \
            "84.3512, 102.901, 130.917, 172.666, 234.823, 333.751, 537.508", \
            "131.248, 157.555, 197.576, 256.054, 341.253, 466.981, 665.309" \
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
            "16.2006, 18.7664, 23.4087, 32.2316, 49.7994, 85.2405, 155.915", \
            "17.6623, 20.2293, 24.9033, 33.7753, 51.2622, 86.4518, 156.981", \
            "20.646, 23.2122, 27.9147, 36.8756, 54.4481, 89.1648, 158.513", \
            "26.0885, 28.6817, 33.3822, 42.3375, 59.8953, 94.6078, 163.743", \
            "33.989, 36.6992, 41.4962, 50.5769, 68.2751, 103.408, 173.013", \
            "44.9628, 47.9021, 52.8531, 61.9268, 79.6757, 114.922, 184.901", \
            "59.6387, 63.0763, 68.4635, 77.6939, 95.331, 130.483, 200.785" \
          );
        }
        rise_transition (delay_template_7x7_3) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.79148, 14.3297, 23.6322, 42.4335, 80.4574, 156.887, 310.004", \
            "9.80595, 14.355, 23.6155, 42.4335, 80.459, 156.885, 309.981", \
            "9.83689, 14.3797, 23.6097, 42.4438, 80.4372, 156.854, 310", \
            "10.4073, 14.7974, 23.8885, 42.5756, 80.5448, 156.913, 309.992", \
            "11.7411, 15.9637, 24.8134, 43.2479, 80.9554, 157.113, 309.98", \
            "14.1759, 17.9498, 26.4718, 44.3225, 81.7184, 157.581, 310.498", \
            "18.1819, 22.0003, 29.5801, 46.5849, 83.0471, 158.398, 310.974" \
          );
        }
        cell_fall (delay_template_7x7_3) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "17.3039, 19.6881, 23.8107, 31.3388, 46.1079, 75.9367, 135.558", \
            "18.7789, 21.1707, 25.3119, 32.8954, 47.5919, 77.1995, 136.794", \
            "21.8589, 24.2543, 28.4344, 36.1264, 51.0067, 80.4083, 139.26", \
            "27.8096, 30.2307, 34.4298, 42.1269, 56.9554, 86.1811, 144.281", \
            "36.7392, 39.3595, 43.7857, 51.6771, 66.6527, 96.2217, 154.801", \
            "48.9927, 51.9355, 56.679, 64.7903, 79.9044, 109.684, 168.722", \
            "65.3806, 68.8115, 74.1505, 82.7259, 97.9633, 127.662, 186.899" \
          );
        }
        fall_transition (delay_template_7x7_3) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.81753, 12.403, 19.5841, 34.1135, 63.5491, 122.997, 242.402", \
            "8.83972, 12.419, 19.5811, 34.1048, 63.6003, 122.978, 242.414", \
            "8.87058, 12.4729, 19.5913, 34.0971, 63.5613, 122.971, 242.427", \
            "9.37327, 12.8186, 19.8748, 34.3323, 63.626, 123.04, 242.438", \
            "11.1497, 14.378, 21.2187, 35.1685, 64.3334, 123.394, 242.614", \
            "13.8298, 17.0074, 23.4785, 37.0399, 65.629, 124.22, 243.129", \
            "18.1729, 21.2104, 27.246, 40.0985, 67.845, 125.922, 244.146" \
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
