library (racorr_L_mean_ss_0p63v_100c) {
  comment : "mean view (typical plus the second-order mean addition of the local threshold shift) written by racorr char from its own ngspice runs";
  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  current_unit : "1mA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ps";
  voltage_unit : "1V";
  voltage_map (VDD, 0.63);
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
  nom_temperature : 100;
  nom_voltage : 0.63;
  operating_conditions (PVT_0P63V_100C) {
    process : 1;
    temperature : 100;
    voltage : 0.63;
  }
  default_operating_conditions : PVT_0P63V_100C;
  lu_table_template (delay_template_9x7_0) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
    index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
  }
  lu_table_template (delay_template_8x7_1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
    index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
  }
  lu_table_template (delay_template_8x7_2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
    index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
  }
  cell (NOR3xp33_ASAP7_75t_L) {
    area : 0.0729;
    cell_leakage_power : 3309.8;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 4148.03;
      when : "(!A * !B * !C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 5165.57;
      when : "(A * !B * !C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 5030.85;
      when : "(!A * B * !C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1981.87;
      when : "(A * B * !C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 4966.75;
      when : "(!A * !B * C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1981.66;
      when : "(A * !B * C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1971.06;
      when : "(!A * B * C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1232.63;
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
        cell_rise (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "15.0875, 20.7089, 31.6504, 53.2149, 96.1656, 182.152, 353.883", \
            "15.7161, 21.3521, 32.3679, 54.0182, 96.9447, 182.736, 354.637", \
            "17.5829, 23.108, 34.0795, 55.7856, 98.8031, 184.46, 355.97", \
            "21.4975, 27.3505, 38.0895, 59.6409, 102.676, 188.442, 359.573", \
            "26.836, 34.1643, 46.7149, 68.1365, 110.835, 196.516, 367.775", \
            "34.8365, 43.8929, 59.3964, 85.1757, 128.332, 213.27, 384.165", \
            "46.8028, 58.25, 77.6155, 109.737, 162.171, 248.687, 418.065", \
            "64.7612, 79.6099, 104.369, 144.776, 210.337, 316.094, 489.314", \
            "92.2074, 111.767, 144.131, 196.13, 278.852, 411.321, 623.703" \
          );
        }
        rise_transition (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "26.7917, 38.8789, 63.0625, 111.443, 208.219, 401.772, 788.883", \
            "26.7207, 38.8438, 63.0474, 111.452, 208.234, 401.792, 788.878", \
            "28.1402, 39.5267, 63.0416, 111.466, 208.244, 401.813, 788.92", \
            "32.4448, 43.2068, 65.6145, 112.224, 208.268, 401.823, 788.937", \
            "42.2309, 52.0473, 73.3642, 117.872, 210.448, 401.85, 788.94", \
            "53.9364, 67.5188, 91.2097, 133.763, 222.288, 406.878, 788.863", \
            "76.2015, 91.6547, 119.324, 168.233, 254.188, 430.943, 799.368", \
            "116.051, 134.626, 166.983, 223.231, 321.04, 494.757, 847.914", \
            "187.924, 210.567, 250.283, 317.222, 430.9, 626.773, 975.402" \
          );
        }
        cell_fall (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.63747, 9.94219, 14.4159, 23.23, 40.9013, 76.4221, 147.482", \
            "8.92133, 11.2548, 15.7798, 24.6438, 42.1953, 77.48, 148.493", \
            "11.4562, 13.9165, 18.4701, 27.4016, 45.0438, 80.0842, 150.578", \
            "14.7843, 18.2864, 23.8346, 32.8741, 50.6197, 85.8145, 155.832", \
            "18.9277, 23.8017, 31.5562, 43.3488, 61.6959, 97.0547, 167.366", \
            "23.8446, 30.6006, 41.4064, 57.9021, 82.4028, 119.401, 189.935", \
            "29.0491, 38.3506, 53.3288, 76.3178, 110.544, 160.411, 234.742", \
            "33.2022, 45.916, 66.5119, 98.372, 146.089, 215.716, 316.304", \
            "33.2024, 50.4481, 78.525, 122.294, 188.291, 285.357, 425.754" \
          );
        }
        fall_transition (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.12215, 13.7133, 22.9019, 41.2761, 78.0016, 151.532, 298.461", \
            "9.38627, 13.7847, 22.9002, 41.2456, 78.0171, 151.461, 298.558", \
            "11.2305, 15.2301, 23.6979, 41.448, 77.9862, 151.524, 298.461", \
            "16.1726, 19.8523, 27.3857, 43.8357, 78.8272, 151.476, 298.638", \
            "24.5218, 29.2719, 37.4652, 52.1704, 84.5138, 153.75, 298.58", \
            "39.2151, 45.4055, 55.6539, 72.576, 102.091, 165.882, 303.685", \
            "64.6663, 73.3004, 86.9738, 108.404, 142.907, 201.931, 328.789", \
            "108.928, 121.448, 140.839, 169.891, 213.995, 283.597, 401.769", \
            "187.643, 205.614, 233.728, 275.355, 335.627, 425.047, 564.687" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "16.6133, 22.1304, 32.98, 54.4849, 97.41, 183.368, 355.121", \
            "17.3467, 22.9041, 33.8206, 55.39, 98.2891, 183.98, 355.988", \
            "18.7459, 24.2793, 35.2259, 56.8803, 99.8678, 185.572, 356.961", \
            "21.3893, 27.3156, 38.144, 59.7509, 102.812, 188.648, 359.949", \
            "25.2282, 32.0979, 44.3581, 66.0754, 108.931, 194.736, 366.191", \
            "31.6088, 39.7604, 54.0116, 78.7561, 122.273, 207.474, 378.624", \
            "40.9772, 51.2139, 68.6744, 98.05, 147.956, 234.871, 404.673", \
            "53.9108, 67.217, 89.5762, 126.203, 186.189, 286.49, 460.17", \
            "71.3616, 88.9465, 118.306, 165.678, 241.056, 362.355, 563.504" \
          );
        }
        rise_transition (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "26.8019, 38.8772, 63.0605, 111.446, 208.214, 401.781, 788.902", \
            "26.8244, 38.8794, 63.054, 111.437, 208.198, 401.771, 788.868", \
            "27.8855, 39.4743, 63.1231, 111.423, 208.193, 401.761, 788.91", \
            "31.4616, 42.4471, 65.283, 112.244, 208.195, 401.744, 788.911", \
            "40.4723, 50.4541, 71.7275, 116.813, 210.326, 401.736, 788.913", \
            "53.5527, 65.5742, 88.2079, 130.284, 219.95, 406.425, 788.992", \
            "76.9471, 90.3884, 115.346, 161.392, 247.046, 425.954, 798.31", \
            "118.655, 134.525, 163.226, 214.544, 307.592, 480.259, 837.516", \
            "195.242, 213.509, 247.893, 307.912, 412.625, 599.719, 945.806" \
          );
        }
        cell_fall (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.24881, 10.5251, 14.9794, 23.7984, 41.4864, 77.0224, 148.135", \
            "9.54538, 11.8479, 16.3471, 25.19, 42.7326, 78.0566, 149.11", \
            "12.1918, 14.5374, 19.0602, 27.9648, 45.585, 80.63, 151.185", \
            "16.0414, 19.2624, 24.5188, 33.4777, 51.1919, 86.3807, 156.423", \
            "21.0139, 25.4676, 32.7665, 44.1561, 62.3289, 97.6641, 167.98", \
            "27.3249, 33.4331, 43.5209, 59.3367, 83.3075, 120.08, 190.595", \
            "35.0651, 43.3812, 57.202, 79.0355, 112.277, 161.439, 235.485", \
            "44.1545, 55.345, 74.079, 103.955, 149.777, 217.914, 317.525", \
            "53.9977, 68.9628, 94.1042, 134.499, 197.01, 290.859, 428.78" \
          );
        }
        fall_transition (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.8123, 15.4267, 24.6567, 43.075, 79.9798, 153.637, 300.933", \
            "11.1335, 15.5752, 24.6589, 43.0748, 79.9524, 153.658, 301.062", \
            "12.9428, 17.0097, 25.5397, 43.3321, 79.9401, 153.683, 301.067", \
            "17.9754, 21.602, 29.2675, 45.7835, 80.8562, 153.667, 301.227", \
            "26.893, 31.413, 39.3116, 54.1022, 86.5259, 155.906, 301.226", \
            "42.4132, 48.2235, 58.0709, 74.6276, 104.126, 168.162, 306.182", \
            "69.4492, 77.3869, 90.3318, 111.173, 145.127, 204.214, 331.494", \
            "117.009, 128.412, 146.476, 174.217, 217.193, 286.177, 404.209", \
            "202.586, 218.938, 244.885, 283.972, 341.605, 428.802, 567.522" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "17.1556, 22.6926, 33.5663, 55.096, 97.9965, 184.029, 355.776", \
            "17.9095, 23.4912, 34.4441, 56.0468, 98.9337, 184.532, 356.775", \
            "19.1167, 24.684, 35.6734, 57.3806, 100.412, 186.077, 357.351", \
            "21.0062, 26.8383, 37.7227, 59.4034, 102.543, 188.462, 359.819", \
            "23.2888, 29.8038, 41.7499, 63.5497, 106.491, 192.399, 364.045", \
            "27.0463, 34.5337, 47.8989, 71.8806, 115.46, 200.696, 371.986", \
            "32.4009, 41.6089, 57.4897, 84.7716, 132.839, 219.666, 389.32", \
            "38.0601, 49.9515, 70.0802, 103.367, 158.924, 255.184, 428.442", \
            "41.6403, 57.305, 83.6359, 126.393, 195.003, 307.275, 500.024" \
          );
        }
        rise_transition (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "26.8021, 38.874, 63.0537, 111.444, 208.205, 401.776, 788.907", \
            "26.8219, 38.8871, 63.0663, 111.453, 208.234, 401.796, 788.862", \
            "27.4474, 39.2113, 63.118, 111.474, 208.26, 401.816, 788.913", \
            "30.0437, 41.348, 64.6239, 112.086, 208.287, 401.836, 788.913", \
            "37.5485, 47.9685, 69.7597, 115.683, 210.086, 401.955, 788.916", \
            "51.4082, 62.5425, 84.4282, 127.215, 218.133, 406.202, 789.532", \
            "76.4387, 88.4289, 111.512, 155.933, 242.022, 422.988, 798.235", \
            "121.652, 135.188, 160.773, 208.356, 298.269, 471.117, 832.156", \
            "209.277, 222.295, 250.716, 304.246, 401.539, 582.438, 928.507" \
          );
        }
        cell_fall (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.6313, 10.9961, 15.5515, 24.4676, 42.2378, 77.8289, 148.968", \
            "9.93222, 12.3135, 16.9004, 25.8301, 43.4366, 78.8242, 149.903", \
            "12.6539, 15.0183, 19.6247, 28.6006, 46.2764, 81.359, 151.964", \
            "16.9218, 20.0182, 25.1376, 34.1265, 51.8874, 87.112, 157.177", \
            "22.5521, 26.7862, 33.8254, 44.9493, 63.0464, 98.4103, 168.743", \
            "30.0316, 35.7559, 45.3682, 60.6999, 84.2619, 120.874, 191.39", \
            "40.1185, 47.7512, 60.7039, 81.5977, 114, 162.566, 236.358", \
            "54.1637, 64.2287, 81.4305, 109.49, 153.515, 220.183, 318.872", \
            "74.5744, 87.7303, 110.325, 147.49, 206.401, 296.775, 432.059" \
          );
        }
        fall_transition (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.462, 17.1001, 26.3285, 44.7613, 81.625, 155.356, 302.755", \
            "12.8017, 17.2664, 26.3347, 44.7902, 81.6391, 155.421, 302.744", \
            "14.6041, 18.7229, 27.2943, 45.1034, 81.6456, 155.418, 302.886", \
            "19.6762, 23.3004, 31.0569, 47.6464, 82.7035, 155.487, 302.967", \
            "29.0951, 33.4607, 41.1591, 56.0213, 88.4978, 157.889, 303.011", \
            "45.4581, 50.9845, 60.5198, 76.7434, 106.139, 170.074, 307.892", \
            "74.2881, 81.6415, 93.8843, 114.095, 147.451, 206.224, 333.325", \
            "125.956, 136.238, 152.847, 179.014, 220.651, 288.518, 405.907", \
            "220.809, 235.2, 258.57, 294.423, 348.598, 433.171, 569.989" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.492767;
      rise_capacitance : 0.492713;
      fall_capacitance : 0.492821;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.445399;
      rise_capacitance : 0.444462;
      fall_capacitance : 0.446337;
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.457247;
      rise_capacitance : 0.455971;
      fall_capacitance : 0.458522;
    }
  }
  cell (INVx1_ASAP7_75t_L) {
    area : 0.04374;
    cell_leakage_power : 3625.43;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 2077.49;
      when : "(!A)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 5173.38;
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
        cell_rise (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "7.89987, 11.7901, 19.3856, 34.4289, 64.5625, 125.071, 246.054", \
            "9.1533, 13.0425, 20.6863, 35.7822, 65.7823, 126.036, 247.021", \
            "11.7586, 15.6782, 23.3149, 38.4667, 68.5604, 128.511, 249.001", \
            "15.3278, 20.6273, 28.7249, 43.8532, 74.0434, 134.147, 254.014", \
            "20.1114, 27.2838, 38.327, 54.8281, 84.9626, 145.193, 265.293", \
            "26.6434, 36.1943, 51.1196, 73.7008, 107.027, 167.137, 287.431", \
            "35.6403, 48.3531, 68.2455, 98.7534, 144.42, 211.391, 331.425", \
            "48.0969, 65.0873, 91.6247, 132.299, 193.939, 285.759, 419.988" \
          );
        }
        rise_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "11.7479, 20.2655, 37.2943, 71.3587, 139.488, 275.761, 548.262", \
            "12.2526, 20.37, 37.2809, 71.3646, 139.479, 275.754, 548.277", \
            "14.4356, 21.9172, 37.9192, 71.3628, 139.507, 275.714, 548.275", \
            "19.9321, 26.5702, 41.3663, 73.1314, 139.682, 275.757, 548.262", \
            "28.3387, 37.026, 50.9492, 80.4027, 143.465, 276.22, 548.123", \
            "41.587, 53.0624, 71.1586, 99.6698, 158.308, 284.142, 549.111", \
            "63.5779, 78.5622, 102.38, 139.324, 196.957, 314.134, 565.576", \
            "101.389, 121.071, 152.257, 200.847, 275.567, 391.345, 625.691" \
          );
        }
        cell_fall (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "6.64968, 9.67633, 15.5901, 27.3196, 50.8644, 98.2017, 192.876", \
            "7.9446, 10.9883, 16.9486, 28.7225, 52.1232, 99.2103, 193.874", \
            "10.34, 13.6812, 19.6601, 31.4946, 54.9791, 101.757, 195.934", \
            "13.4496, 18.1219, 25.1502, 37.0029, 60.5843, 107.504, 201.041", \
            "17.429, 23.8655, 33.6278, 48.0226, 71.7016, 118.774, 212.535", \
            "22.3214, 31.1428, 44.6076, 64.6036, 93.7536, 141.086, 235.093", \
            "27.9703, 39.9676, 58.4262, 86.0346, 126.503, 185.133, 279.737", \
            "33.7534, 49.9734, 75.0688, 112.916, 168.751, 250.139, 367.654" \
          );
        }
        fall_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "8.45019, 14.574, 26.8305, 51.3498, 100.364, 198.425, 394.483", \
            "9.06137, 14.8067, 26.8298, 51.3478, 100.387, 198.38, 394.583", \
            "11.2843, 16.4701, 27.7309, 51.4563, 100.354, 198.47, 394.518", \
            "16.2595, 21.2802, 31.42, 53.6564, 100.844, 198.422, 394.576", \
            "24.2949, 30.7973, 41.3491, 61.4388, 105.57, 199.549, 394.569", \
            "37.8816, 46.3991, 59.8777, 81.4174, 121.527, 209.346, 396.892", \
            "61.0305, 72.735, 90.5129, 118.048, 161.523, 241.601, 416.72", \
            "101.291, 117.691, 142.24, 178.731, 234.236, 321.569, 481.873" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.593038;
      rise_capacitance : 0.592973;
      fall_capacitance : 0.593103;
    }
  }
  cell (NAND2xp5_ASAP7_75t_L) {
    area : 0.05832;
    cell_leakage_power : 2964.11;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 843.142;
      when : "(!A * !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 2076.77;
      when : "(A * !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 2038.96;
      when : "(!A * B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 6897.56;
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
        cell_rise (delay_template_8x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.01252, 11.9232, 17.6291, 28.9056, 51.5182, 96.9238, 187.708", \
            "10.2666, 13.1907, 18.9341, 30.2637, 52.7579, 97.9135, 188.674", \
            "12.9622, 15.8558, 21.5942, 32.9663, 55.534, 100.461, 190.757", \
            "17.1867, 20.9488, 27.0889, 38.4143, 61.0419, 106.103, 195.914", \
            "23.1248, 28.129, 36.4412, 49.5477, 72.0881, 117.198, 207.2", \
            "31.9238, 38.4519, 49.4307, 67.1009, 94.2948, 139.407, 229.38", \
            "45.5312, 54.0635, 68.3844, 91.633, 128.175, 183.602, 273.904", \
            "67.3406, 78.5997, 97.3802, 127.739, 175.667, 249.999, 361.877" \
          );
        }
        rise_transition (delay_template_8x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "13.1922, 19.5903, 32.3864, 57.982, 109.118, 211.411, 415.869", \
            "13.5939, 19.7472, 32.4003, 57.9765, 109.111, 211.379, 415.917", \
            "15.5708, 21.2952, 33.2659, 58.1216, 109.13, 211.355, 415.873", \
            "20.7321, 25.8987, 36.9384, 60.4264, 109.735, 211.377, 415.874", \
            "29.6333, 36.0393, 46.6899, 68.3793, 114.887, 212.952, 415.793", \
            "43.4145, 51.8509, 65.832, 88.1744, 131.318, 223.675, 419.382", \
            "66.403, 77.3737, 95.6157, 125.061, 171.126, 257.114, 441.459", \
            "106.502, 120.809, 144.539, 182.649, 243.166, 336.767, 508.153" \
          );
        }
        cell_fall (delay_template_8x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.87574, 10.4902, 15.6153, 25.8248, 46.1924, 87.2767, 169.415", \
            "8.7637, 11.4041, 16.5986, 26.8422, 47.2136, 87.9337, 170.069", \
            "10.2226, 13.1047, 18.3205, 28.6333, 49.1069, 89.833, 171.339", \
            "12.1143, 15.6027, 21.5975, 32.1122, 52.654, 93.5361, 174.973", \
            "14.288, 18.8676, 26.3265, 38.5997, 59.7443, 100.686, 182.357", \
            "16.1405, 22.3278, 32.2471, 47.7763, 72.6616, 115.021, 196.762", \
            "16.4892, 24.8071, 38.2159, 58.9796, 90.7088, 140.81, 225.535", \
            "12.2484, 23.4388, 41.588, 69.7888, 112.4, 176.558, 277.073" \
          );
        }
        fall_transition (delay_template_8x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.2226, 15.7182, 26.7239, 48.7469, 92.7941, 180.956, 357.241", \
            "10.5428, 15.882, 26.7387, 48.757, 92.8076, 180.92, 357.289", \
            "11.9304, 16.9864, 27.5069, 49.0414, 92.8309, 180.92, 357.22", \
            "15.7407, 20.5779, 30.2068, 50.8347, 93.6729, 180.946, 357.236", \
            "23.0043, 28.1594, 38.0065, 56.9458, 97.6278, 182.949, 357.25", \
            "36.7202, 42.5695, 53.1741, 72.7661, 110.452, 191.266, 361.238", \
            "60.1049, 67.7892, 80.728, 102.767, 142.339, 217.665, 378.641", \
            "100.551, 111.073, 128.501, 156.319, 201.755, 281.283, 432.155" \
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
            "8.24038, 11.2621, 17.0672, 28.4255, 51.0696, 96.4669, 187.264", \
            "9.41501, 12.434, 18.2914, 29.7258, 52.2938, 97.4979, 188.249", \
            "12.0059, 15.008, 20.8384, 32.3261, 55.0013, 100.003, 190.352", \
            "15.5577, 19.7078, 26.2266, 37.6559, 60.4111, 105.581, 195.47", \
            "20.5571, 26.0823, 34.9667, 48.6076, 71.3217, 116.555, 206.674", \
            "27.7749, 35.0879, 46.913, 65.3858, 93.2513, 138.617, 228.734", \
            "38.3491, 48.1007, 63.8174, 88.4356, 126.136, 182.435, 273.069", \
            "54.0963, 67.2214, 88.272, 121.075, 171.272, 247.428, 360.517" \
          );
        }
        rise_transition (delay_template_8x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.1976, 17.5845, 30.3539, 55.8925, 106.991, 209.195, 413.599", \
            "11.5007, 17.6027, 30.3223, 55.8744, 106.98, 209.187, 413.619", \
            "13.6157, 19.17, 31.0579, 55.9444, 106.944, 209.167, 413.598", \
            "19.134, 23.9391, 34.7815, 58.2231, 107.489, 209.12, 413.597", \
            "27.3519, 34.1033, 44.7976, 66.2551, 112.556, 210.666, 413.543", \
            "40.6474, 49.4252, 63.8379, 86.4893, 129.147, 221.327, 416.984", \
            "63.1536, 74.5827, 93.2425, 123.212, 169.619, 254.984, 439.027", \
            "102.289, 117.32, 141.806, 180.712, 241.682, 335.584, 506.281" \
          );
        }
        cell_fall (delay_template_8x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.62611, 10.2953, 15.477, 25.6955, 46.164, 87.2006, 169.338", \
            "8.71977, 11.4049, 16.6388, 26.9086, 47.2695, 88.1366, 170.176", \
            "10.8585, 13.7828, 19.0201, 29.3461, 49.7827, 90.4321, 172.095", \
            "13.4935, 17.4889, 23.8573, 34.2589, 54.7532, 95.5224, 176.763", \
            "16.7588, 22.1021, 30.6472, 43.8301, 64.7755, 105.609, 186.973", \
            "20.4446, 27.6135, 39.1039, 56.8816, 83.7649, 125.776, 207.251", \
            "23.9142, 33.5273, 48.9657, 72.9403, 109.27, 163.572, 247.732", \
            "25.6218, 38.4525, 59.1631, 91.4445, 140.473, 213.92, 323.023" \
          );
        }
        fall_transition (delay_template_8x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.2116, 15.7109, 26.7246, 48.7564, 92.8068, 180.973, 357.242", \
            "10.6735, 15.8793, 26.7175, 48.7554, 92.8087, 180.929, 357.311", \
            "12.8925, 17.62, 27.7266, 48.9516, 92.8205, 180.941, 357.232", \
            "18.0383, 22.5597, 31.6889, 51.5627, 93.6153, 180.981, 357.26", \
            "25.6311, 31.5592, 41.8849, 60.0103, 99.2748, 182.923, 357.235", \
            "39.2929, 46.598, 58.9082, 79.8036, 116.619, 194.781, 361.523", \
            "63.0643, 72.8135, 88.4327, 113.655, 155.63, 229.791, 385.642", \
            "104.972, 118.374, 139.506, 172.058, 223.237, 307.319, 456.25" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.467438;
      rise_capacitance : 0.470549;
      fall_capacitance : 0.464327;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.49662;
      rise_capacitance : 0.4965;
      fall_capacitance : 0.49674;
    }
  }
  cell (NOR2xp33_ASAP7_75t_L) {
    area : 0.05832;
    cell_leakage_power : 2377.37;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 1385.76;
      when : "(!A * !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 3356.31;
      when : "(A * !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 3446.41;
      when : "(!A * B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1321.01;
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
        cell_rise (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.3271, 17.7727, 28.6293, 50.3689, 93.9148, 180.926, 354.916", \
            "13.2953, 18.8019, 29.6376, 51.2649, 94.8424, 181.626, 355.611", \
            "14.9687, 20.5016, 31.4421, 53.0526, 96.3311, 183.599, 356.774", \
            "17.421, 23.711, 34.7493, 56.4896, 99.7151, 186.17, 360.669", \
            "20.2823, 27.9573, 40.9495, 63.2116, 106.566, 192.874, 365.706", \
            "23.4445, 33.1054, 49.0846, 75.5074, 120.281, 206.669, 379.078", \
            "25.7509, 38.3332, 58.7163, 91.4419, 144.735, 234.352, 406.857", \
            "24.0332, 40.8115, 67.7059, 109.845, 176.201, 283.257, 462.477", \
            "11.6556, 34.181, 70.1799, 126.083, 211.93, 345.627, 560.158" \
          );
        }
        rise_transition (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "19.7899, 32.0185, 56.4862, 105.374, 203.191, 398.999, 790.785", \
            "19.8605, 32.0244, 56.4623, 105.328, 203.255, 399.037, 790.743", \
            "21.1252, 32.8049, 56.6665, 105.255, 203.104, 399.03, 791.068", \
            "24.988, 35.833, 58.8364, 106.162, 203.14, 398.837, 790.933", \
            "33.7193, 44.5317, 65.559, 110.959, 205.345, 399.118, 790.941", \
            "48.649, 60.8529, 83.2632, 125.285, 215.629, 404.294, 791.515", \
            "74.1456, 88.6475, 114.461, 160.053, 244.97, 425, 801.38", \
            "118.058, 136.723, 167.929, 220.667, 313.526, 483.734, 842.402", \
            "197.431, 220.807, 260.497, 325.057, 432.945, 619.121, 960.234" \
          );
        }
        cell_fall (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.1233, 15.5862, 24.4169, 42.2188, 77.9289, 149.203, 291.736", \
            "12.4245, 16.9311, 25.7542, 43.3224, 78.7628, 150.148, 292.684", \
            "15.136, 19.6643, 28.5667, 46.1192, 81.1179, 151.922, 294.606", \
            "20.1599, 25.2559, 34.1739, 51.8116, 86.8144, 156.798, 298.378", \
            "27.2971, 34.1662, 45.1987, 63.1487, 98.3801, 168.273, 308.367", \
            "37.7456, 46.8988, 61.7632, 84.8844, 121.288, 191.486, 331.108", \
            "53.5603, 65.6983, 85.4671, 116.543, 164.108, 237.336, 377.433", \
            "78.496, 94.5536, 120.749, 162.119, 225.849, 322.177, 468.922", \
            "119.52, 140.745, 175.471, 230.244, 314.72, 443.585, 637.209" \
          );
        }
        fall_transition (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "16.3908, 25.6081, 44.0171, 80.9425, 154.665, 301.78, 596.261", \
            "16.5187, 25.6115, 44.0183, 80.9588, 154.651, 301.987, 596.218", \
            "18.0154, 26.532, 44.3207, 80.9908, 154.699, 301.938, 596.645", \
            "22.5411, 30.2478, 46.8459, 82.0601, 154.712, 302.039, 596.364", \
            "32.1884, 40.0835, 55.0565, 87.6742, 157.377, 301.997, 596.574", \
            "48.2065, 58.2681, 75.0391, 104.846, 169.508, 307.72, 596.222", \
            "75.7555, 88.7227, 110.007, 144.729, 204.531, 332.404, 608.068", \
            "123.988, 141.424, 169.293, 212.82, 283.348, 402.845, 657.721", \
            "210.398, 234.556, 271.522, 329.192, 418.219, 559.213, 799.063" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.1597, 17.6864, 28.5811, 50.3473, 93.9116, 180.932, 354.926", \
            "13.1039, 18.6848, 29.5876, 51.2001, 94.9155, 181.673, 355.679", \
            "15.2656, 20.8278, 31.7844, 53.3881, 96.5108, 183.246, 357.241", \
            "18.8908, 25.3988, 36.3086, 57.9653, 101.05, 187.148, 360.52", \
            "23.208, 31.7007, 45.271, 67.2524, 110.405, 196.387, 368.497", \
            "28.4326, 39.4612, 57.2358, 84.9947, 129.25, 215.316, 387.045", \
            "34.1664, 48.5857, 71.7554, 108.233, 164.51, 253.128, 425.039", \
            "38.9713, 58.0748, 88.5324, 136.227, 210.228, 323.453, 500.756", \
            "39.379, 64.8813, 105.453, 168.335, 265.085, 413.964, 640.989" \
          );
        }
        rise_transition (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "19.7887, 32.0133, 56.4801, 105.377, 203.191, 398.997, 790.78", \
            "19.8115, 32.0208, 56.483, 105.406, 203.332, 399.115, 790.695", \
            "21.7033, 33.0137, 56.6566, 105.391, 203.303, 399.097, 790.969", \
            "26.815, 37.1661, 59.4804, 106.454, 203.382, 399.125, 790.801", \
            "36.6896, 47.6413, 68.2354, 112.424, 205.944, 399.335, 790.821", \
            "51.1849, 65.2115, 89.0668, 130.389, 218.401, 404.76, 790.709", \
            "76.1697, 93.5672, 122.506, 170.692, 254.493, 430.272, 801.912", \
            "119.63, 141.84, 177.895, 237.138, 333.83, 502.457, 852.922", \
            "196.578, 225.705, 272.209, 346.823, 465.698, 659.57, 996.847" \
          );
        }
        cell_fall (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.6243, 15.1763, 24.0739, 41.9017, 77.5774, 148.859, 291.385", \
            "11.8182, 16.4331, 25.3664, 43.007, 78.5038, 149.824, 292.378", \
            "14.4128, 19.0457, 28.0652, 45.7289, 80.8057, 151.685, 294.362", \
            "18.9501, 24.4587, 33.527, 51.3036, 86.4136, 156.495, 298.15", \
            "25.1967, 32.6388, 44.2274, 62.4711, 97.848, 167.863, 308.066", \
            "34.1699, 44.1629, 59.8619, 83.7416, 120.56, 190.937, 330.709", \
            "47.1401, 60.6236, 81.8553, 114.241, 162.788, 236.543, 376.863", \
            "66.1817, 84.4738, 113.16, 157.017, 222.829, 320.589, 468.047", \
            "95.2451, 119.857, 158.613, 218.037, 306.908, 439.244, 635.124" \
          );
        }
        fall_transition (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "14.1118, 23.3173, 41.7475, 78.5439, 152.143, 299.322, 593.695", \
            "14.1184, 23.3042, 41.7357, 78.538, 152.104, 299.421, 593.834", \
            "15.6064, 24.0605, 41.8877, 78.4995, 152.114, 299.267, 594.075", \
            "20.2897, 27.7663, 44.2722, 79.3901, 152.033, 299.331, 593.763", \
            "29.5792, 37.8416, 52.5123, 84.9626, 154.452, 299.185, 593.994", \
            "44.9553, 55.3323, 72.5288, 101.943, 166.478, 304.715, 593.632", \
            "71.2614, 84.8528, 106.519, 141.641, 201.547, 329.244, 605.321", \
            "116.512, 135.291, 164.147, 208.767, 280.132, 399.803, 655.18", \
            "196.666, 222.523, 261.889, 322.063, 413.008, 556.298, 796.893" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.321856;
      rise_capacitance : 0.320644;
      fall_capacitance : 0.323068;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.34645;
      rise_capacitance : 0.346454;
      fall_capacitance : 0.346446;
    }
  }
  cell (HB1xp67_ASAP7_75t_L) {
    area : 0.05832;
    cell_leakage_power : 3627.12;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 4143.95;
      when : "(!A)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 3110.29;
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
        cell_rise (delay_template_8x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "18.3476, 21.6231, 27.6091, 39.0805, 61.8744, 107.712, 199.136", \
            "19.5822, 22.8628, 28.8707, 40.3701, 63.1078, 108.696, 199.945", \
            "22.1583, 25.4245, 31.4418, 43.0006, 65.7559, 110.88, 201.053", \
            "26.7773, 30.0553, 36.0603, 47.6078, 70.3765, 115.391, 204.755", \
            "33.0786, 36.4985, 42.6243, 54.2818, 77.1081, 122.571, 212.795", \
            "41.433, 45.1198, 51.427, 63.0811, 85.9992, 131.53, 222.312", \
            "52.0545, 56.2306, 63.0671, 75.0145, 98.0276, 143.649, 234.547", \
            "64.9066, 69.7316, 77.5633, 90.4055, 113.995, 160.307, 251.749" \
          );
        }
        rise_transition (delay_template_8x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.8288, 18.8235, 31.1504, 56.2168, 106.934, 208.785, 412.815", \
            "12.857, 18.8491, 31.1561, 56.2133, 106.917, 208.791, 412.844", \
            "12.923, 18.9113, 31.1822, 56.219, 106.9, 208.791, 412.75", \
            "13.6839, 19.4974, 31.5429, 56.3824, 106.985, 208.805, 412.792", \
            "15.4186, 21.0277, 32.7047, 57.1399, 107.369, 208.996, 413.009", \
            "18.3607, 23.686, 34.8502, 58.6467, 108.27, 209.537, 413.482", \
            "23.1297, 28.4246, 39.0636, 61.9042, 110.58, 210.947, 414.378", \
            "30.5939, 36.2937, 46.7699, 68.7229, 116.111, 215.156, 417.416" \
          );
        }
        cell_fall (delay_template_8x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "20.0703, 23.0121, 28.078, 37.2897, 55.1547, 90.9835, 162.729", \
            "21.2395, 24.1853, 29.271, 38.5081, 56.3288, 92.0271, 163.729", \
            "23.8066, 26.7539, 31.8671, 41.1797, 59.1289, 94.6455, 165.556", \
            "28.8596, 31.8194, 36.9471, 46.266, 64.1843, 99.5001, 169.693", \
            "36.0832, 39.2923, 44.7028, 54.2754, 72.2971, 107.924, 178.532", \
            "45.8428, 49.344, 55.1066, 64.9612, 83.2353, 119.066, 190.223", \
            "59.3835, 63.3015, 69.6425, 80.0853, 98.7093, 134.637, 206.061", \
            "78.3188, 82.8143, 90.0536, 101.627, 121.347, 158.095, 229.959" \
          );
        }
        fall_transition (delay_template_8x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.3069, 15.6733, 24.4324, 42.1805, 78.2778, 151.345, 298.192", \
            "11.3227, 15.6992, 24.4357, 42.1939, 78.2879, 151.276, 298.104", \
            "11.3707, 15.7402, 24.475, 42.168, 78.2612, 151.312, 298.241", \
            "12.0886, 16.2938, 24.8205, 42.4135, 78.4251, 151.384, 298.288", \
            "14.2712, 18.3934, 26.6715, 43.8089, 79.3194, 151.953, 298.434", \
            "17.3676, 21.4256, 29.4638, 46.2, 81.1585, 153.226, 299.422", \
            "22.1577, 26.2382, 34.1292, 50.2241, 84.2227, 155.415, 300.576", \
            "29.7964, 33.9808, 41.8609, 57.5769, 90.7617, 160.582, 304.174" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.306605;
      rise_capacitance : 0.306584;
      fall_capacitance : 0.306625;
    }
  }
}
