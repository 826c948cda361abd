library (racorr_L_typical_tt_0p70v_25c) {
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
            "9.89167, 13.4456, 20.3486, 33.8933, 60.7637, 114.476, 221.824", \
            "10.7764, 14.3035, 21.227, 34.8433, 61.7811, 115.418, 222.765", \
            "13.026, 16.4382, 23.2742, 36.8758, 63.8675, 117.567, 224.887", \
            "16.3746, 20.6609, 27.8712, 41.301, 68.2094, 121.934, 229.145", \
            "21.4299, 26.7417, 35.813, 50.7683, 77.3794, 130.893, 238.043", \
            "29.3174, 35.9425, 47.2587, 66.0636, 96.4591, 149.57, 256.24", \
            "41.8281, 50.3251, 64.6029, 88.1459, 126.519, 187.826, 293.916", \
            "62.0552, 73.2187, 91.7266, 121.65, 169.824, 247.399, 370.56" \
          );
        }
        rise_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "17.1635, 24.697, 39.7565, 69.8836, 130.129, 250.648, 491.644", \
            "17.443, 24.7066, 39.7487, 69.8764, 130.139, 250.624, 491.714", \
            "19.3189, 26.1706, 40.4067, 69.8816, 130.147, 250.643, 491.622", \
            "23.6771, 30.1178, 43.6485, 71.8552, 130.477, 250.623, 491.64", \
            "30.0162, 38.3539, 51.6098, 78.6214, 134.736, 251.571, 491.677", \
            "39.7244, 49.0739, 65.8618, 94.4205, 148.492, 260.567, 493.911", \
            "57.4718, 68.3476, 87.5793, 121.476, 179.743, 288.348, 512.18", \
            "88.6419, 102.127, 125.268, 164.689, 233.014, 350.13, 567.867" \
          );
        }
        cell_fall (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.70837, 7.33132, 10.4717, 16.6383, 28.8701, 53.4123, 102.48", \
            "6.89891, 8.52836, 11.6963, 17.8976, 30.1679, 54.5652, 103.636", \
            "8.68915, 10.7945, 14.165, 20.402, 32.7109, 57.1652, 105.32", \
            "10.8086, 13.6759, 18.2948, 25.4395, 37.789, 62.3127, 111.136", \
            "13.2013, 17.1055, 23.4113, 33.1795, 47.9141, 72.5745, 121.463", \
            "15.4164, 20.7524, 29.3809, 42.7336, 62.8669, 92.8144, 142.147", \
            "16.2674, 23.5721, 35.3878, 53.7189, 81.3079, 122.221, 182.599", \
            "13.1344, 23.075, 39.2368, 64.3464, 102.261, 158.39, 240.904" \
          );
        }
        fall_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.42448, 9.60769, 16.0134, 28.8028, 54.3596, 105.577, 207.902", \
            "7.12103, 10.0548, 16.1883, 28.7853, 54.3799, 105.508, 207.945", \
            "9.35925, 11.9612, 17.5927, 29.5849, 54.4774, 105.524, 207.936", \
            "13.3662, 16.5249, 21.9267, 32.9142, 56.5455, 106.168, 207.793", \
            "20.167, 24.0663, 30.7268, 42.01, 63.6945, 110.481, 209.269", \
            "31.972, 37.0511, 45.4484, 59.2404, 82.222, 125.427, 218.334", \
            "52.1217, 59.2655, 70.6009, 88.1046, 116.377, 162.773, 248.91", \
            "86.8022, 97.1207, 113.298, 137.384, 173.57, 230.661, 323.649" \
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
            "11.0157, 14.5021, 21.3391, 34.8569, 61.7122, 115.425, 222.783", \
            "11.8002, 15.2938, 22.1685, 35.7434, 62.7372, 116.309, 223.732", \
            "13.4478, 16.916, 23.7725, 37.3644, 64.3469, 118.179, 225.487", \
            "15.7963, 19.9205, 27.2465, 40.7616, 67.7254, 121.505, 228.886", \
            "19.8129, 24.6371, 33.1261, 47.9672, 74.8394, 128.467, 235.788", \
            "26.4027, 32.3067, 42.4687, 59.7878, 89.5065, 143.112, 250.054", \
            "36.5671, 44.1703, 56.9726, 78.1187, 113.24, 172.755, 279.692", \
            "52.1847, 62.2261, 78.9721, 105.997, 149.347, 220.196, 339.326" \
          );
        }
        rise_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "17.1901, 24.7024, 39.7553, 69.8697, 130.145, 250.622, 491.655", \
            "17.3925, 24.758, 39.7639, 69.8828, 130.145, 250.65, 491.692", \
            "18.8662, 25.9195, 40.3942, 69.9298, 130.143, 250.658, 491.723", \
            "22.6798, 29.1229, 42.9142, 71.5945, 130.585, 250.637, 491.648", \
            "29.1361, 36.4962, 49.6805, 76.9036, 133.985, 251.742, 491.664", \
            "39.5464, 47.5803, 62.7377, 90.4347, 144.832, 258.649, 493.867", \
            "57.9503, 67.1783, 84.0925, 115.071, 171.601, 280.637, 508.062", \
            "90.1592, 101.508, 121.667, 156.838, 219.686, 333.49, 552.088" \
          );
        }
        cell_fall (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.26484, 7.86049, 10.9793, 17.1334, 29.3781, 53.9312, 103.042", \
            "7.46387, 9.07387, 12.2129, 18.3908, 30.6577, 55.0663, 104.178", \
            "9.54262, 11.4695, 14.7178, 20.9179, 33.2149, 57.6737, 106.143", \
            "12.1685, 14.7724, 19.1017, 26.0011, 38.3286, 62.8287, 111.688", \
            "15.3519, 18.8666, 24.7395, 34.0971, 48.5281, 73.1226, 122.029", \
            "18.939, 23.6806, 31.619, 44.311, 63.9089, 93.4744, 142.744", \
            "22.3608, 28.7417, 39.4589, 56.6525, 83.2208, 123.395, 183.332", \
            "24.167, 32.7358, 47.1654, 70.3873, 106.368, 160.883, 242.352" \
          );
        }
        fall_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.70097, 10.888, 17.2967, 30.1229, 55.8162, 107.174, 209.848", \
            "8.36794, 11.3456, 17.514, 30.1488, 55.8402, 107.112, 209.935", \
            "10.5095, 13.21, 18.934, 30.9841, 56.001, 107.219, 209.999", \
            "14.8545, 17.8594, 23.2275, 34.269, 58.0204, 107.804, 209.918", \
            "22.1102, 25.7978, 32.2416, 43.4058, 65.2534, 112.235, 211.218", \
            "34.6082, 39.3498, 47.3964, 60.9256, 83.6762, 127.105, 220.557", \
            "56.1896, 62.7598, 73.3423, 90.3791, 118.151, 164.285, 251.031", \
            "93.7495, 103.277, 118.253, 141.09, 176.356, 232.527, 325.603" \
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
            "11.3522, 14.8485, 21.7061, 35.2615, 62.0637, 115.876, 223.26", \
            "12.0553, 15.5602, 22.4511, 36.0515, 63.085, 116.551, 224.016", \
            "13.308, 16.7865, 23.664, 37.2867, 64.3236, 118.208, 225.613", \
            "14.8895, 18.8061, 26.041, 39.5863, 66.5951, 120.45, 228.339", \
            "17.4869, 21.8898, 29.8624, 44.3834, 71.3487, 125.037, 232.42", \
            "21.8244, 27.0759, 36.2371, 52.3332, 81.2917, 134.965, 241.872", \
            "28.1996, 34.899, 46.2403, 65.183, 97.5887, 155.37, 262.297", \
            "36.7203, 45.5509, 60.3345, 84.3083, 123.12, 188.289, 303.69" \
          );
        }
        rise_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "17.1932, 24.705, 39.7588, 69.8774, 130.146, 250.634, 491.663", \
            "17.2859, 24.7334, 39.7607, 69.8843, 130.143, 250.655, 491.683", \
            "18.2873, 25.4932, 40.1742, 69.9117, 130.144, 250.658, 491.642", \
            "21.1805, 27.8344, 41.9822, 71.1544, 130.507, 250.664, 491.664", \
            "27.0667, 34.0209, 47.4477, 75.1947, 133.133, 251.61, 491.734", \
            "38.1464, 45.2627, 59.3203, 86.8179, 141.744, 257.166, 493.923", \
            "57.7526, 65.6922, 80.7343, 109.498, 164.881, 274.908, 505.2", \
            "93.065, 102.285, 119.629, 151.049, 209.424, 320.846, 541.207" \
          );
        }
        cell_fall (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.60631, 8.26234, 11.4508, 17.6766, 29.9676, 54.5552, 103.689", \
            "7.82167, 9.4825, 12.6903, 18.9297, 31.23, 55.69, 104.807", \
            "10.1106, 11.9717, 15.2073, 21.4653, 33.7958, 58.2792, 106.487", \
            "13.141, 15.626, 19.8092, 26.5732, 38.9329, 63.4379, 112.315", \
            "16.9836, 20.2894, 25.9013, 34.9865, 49.1859, 73.7546, 122.682", \
            "21.7947, 26.1551, 33.6166, 45.8185, 64.9655, 94.2103, 143.41", \
            "27.712, 33.4483, 43.297, 59.5061, 85.1649, 124.642, 184.141", \
            "34.8372, 42.3158, 55.2524, 76.6291, 110.704, 163.564, 243.908" \
          );
        }
        fall_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.02834, 12.1669, 18.5906, 31.4124, 57.0819, 108.343, 211.025", \
            "9.67975, 12.6691, 18.8276, 31.4168, 57.041, 108.42, 211.141", \
            "11.7787, 14.5008, 20.2549, 32.233, 57.2741, 108.464, 211.345", \
            "16.3533, 19.2533, 24.5352, 35.6132, 59.3043, 109.002, 211.204", \
            "24.0276, 27.5415, 33.775, 44.6702, 66.5757, 113.51, 212.4", \
            "37.3276, 41.7537, 49.4517, 62.5958, 85.0412, 128.331, 221.903", \
            "60.6528, 66.6242, 76.5408, 92.8221, 120.009, 165.532, 252.322", \
            "102.342, 110.734, 124.342, 145.587, 179.315, 234.511, 326.928" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.528855;
      rise_capacitance : 0.529126;
      fall_capacitance : 0.528584;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.47761;
      rise_capacitance : 0.476796;
      fall_capacitance : 0.478424;
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.490071;
      rise_capacitance : 0.489126;
      fall_capacitance : 0.491016;
    }
  }
}
