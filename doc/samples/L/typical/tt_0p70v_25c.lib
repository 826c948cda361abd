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
            "9.86041, 13.417, 20.306, 33.8767, 60.7637, 114.476, 221.824", \
            "10.7905, 14.3114, 21.2115, 34.8377, 61.7811, 115.418, 222.765", \
            "13.037, 16.4615, 23.2761, 36.8777, 63.8675, 117.567, 224.887", \
            "16.3843, 20.6762, 27.8723, 41.301, 68.2094, 121.934, 229.145", \
            "21.4264, 26.7409, 35.8145, 50.7683, 77.3794, 130.893, 238.043", \
            "29.3142, 35.9381, 47.2599, 66.0636, 96.4591, 149.57, 256.24", \
            "41.824, 50.3252, 64.6029, 88.1459, 126.519, 187.826, 293.916", \
            "62.0552, 73.2187, 91.7266, 121.65, 169.824, 247.399, 370.56" \
          );
        }
        rise_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "17.2107, 24.7124, 39.7571, 69.8856, 130.129, 250.648, 491.644", \
            "17.5243, 24.7607, 39.7396, 69.8855, 130.139, 250.624, 491.714", \
            "19.4753, 26.227, 40.4313, 69.8944, 130.147, 250.643, 491.622", \
            "23.802, 30.2188, 43.6643, 71.8552, 130.477, 250.623, 491.64", \
            "30.1458, 38.4334, 51.6651, 78.6214, 134.736, 251.571, 491.677", \
            "39.7915, 49.1085, 65.8654, 94.4205, 148.492, 260.567, 493.911", \
            "57.4864, 68.3482, 87.5793, 121.476, 179.743, 288.348, 512.18", \
            "88.6419, 102.127, 125.268, 164.689, 233.014, 350.13, 567.867" \
          );
        }
        cell_fall (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.6964, 7.32501, 10.448, 16.6304, 28.8701, 53.4123, 102.48", \
            "6.89012, 8.5309, 11.6891, 17.8878, 30.1679, 54.5652, 103.636", \
            "8.6938, 10.8021, 14.1712, 20.4043, 32.7109, 57.1652, 105.32", \
            "10.7817, 13.6648, 18.2942, 25.4395, 37.789, 62.3127, 111.136", \
            "13.1844, 17.0866, 23.4079, 33.1795, 47.9141, 72.5745, 121.463", \
            "15.4006, 20.7489, 29.3779, 42.7336, 62.8669, 92.8144, 142.147", \
            "16.2643, 23.571, 35.3878, 53.7189, 81.3079, 122.221, 182.599", \
            "13.1344, 23.075, 39.2368, 64.3464, 102.261, 158.39, 240.904" \
          );
        }
        fall_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.56252, 9.75624, 16.0181, 28.7815, 54.3596, 105.577, 207.902", \
            "7.37647, 10.2769, 16.2374, 28.7988, 54.3799, 105.508, 207.945", \
            "9.60307, 12.1433, 17.6665, 29.5558, 54.4774, 105.524, 207.936", \
            "13.6808, 16.7353, 22.0568, 32.9142, 56.5455, 106.168, 207.793", \
            "20.2853, 24.2364, 30.7631, 42.01, 63.6945, 110.481, 209.269", \
            "31.9885, 37.1256, 45.4882, 59.2404, 82.222, 125.427, 218.334", \
            "52.1501, 59.2835, 70.6009, 88.1046, 116.377, 162.773, 248.91", \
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
            "11.0278, 14.4854, 21.3242, 34.8437, 61.7122, 115.425, 222.783", \
            "11.8389, 15.2957, 22.1783, 35.74, 62.7372, 116.309, 223.732", \
            "13.4653, 16.9415, 23.7792, 37.3608, 64.3469, 118.179, 225.487", \
            "15.8089, 19.9317, 27.2542, 40.7616, 67.7254, 121.505, 228.886", \
            "19.8161, 24.6403, 33.1283, 47.9672, 74.8394, 128.467, 235.788", \
            "26.3984, 32.3045, 42.4687, 59.7878, 89.5065, 143.112, 250.054", \
            "36.5659, 44.1692, 56.9726, 78.1187, 113.24, 172.755, 279.692", \
            "52.1847, 62.2261, 78.9721, 105.997, 149.347, 220.196, 339.326" \
          );
        }
        rise_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "17.2319, 24.7356, 39.7757, 69.8688, 130.145, 250.622, 491.655", \
            "17.4129, 24.7837, 39.7856, 69.8764, 130.145, 250.65, 491.692", \
            "18.9593, 25.9839, 40.4308, 69.9442, 130.143, 250.658, 491.723", \
            "22.8095, 29.2005, 42.9477, 71.5945, 130.585, 250.637, 491.648", \
            "29.2365, 36.5948, 49.6814, 76.9036, 133.985, 251.742, 491.664", \
            "39.584, 47.6208, 62.7554, 90.4347, 144.832, 258.649, 493.867", \
            "57.9285, 67.1844, 84.0925, 115.071, 171.601, 280.637, 508.062", \
            "90.1592, 101.508, 121.667, 156.838, 219.686, 333.49, 552.088" \
          );
        }
        cell_fall (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.23393, 7.82998, 10.9589, 17.1292, 29.3781, 53.9312, 103.042", \
            "7.45003, 9.05722, 12.2082, 18.3941, 30.6577, 55.0663, 104.178", \
            "9.5195, 11.4618, 14.7202, 20.9228, 33.2149, 57.6737, 106.143", \
            "12.1549, 14.7526, 19.0945, 26.0011, 38.3286, 62.8287, 111.688", \
            "15.334, 18.8623, 24.7375, 34.0971, 48.5281, 73.1226, 122.029", \
            "18.9391, 23.6689, 31.6167, 44.311, 63.9089, 93.4744, 142.744", \
            "22.3489, 28.741, 39.4589, 56.6525, 83.2208, 123.395, 183.332", \
            "24.167, 32.7358, 47.1654, 70.3873, 106.368, 160.883, 242.352" \
          );
        }
        fall_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.92608, 10.9276, 17.3648, 30.1495, 55.8162, 107.174, 209.848", \
            "8.70594, 11.5324, 17.5923, 30.1547, 55.8402, 107.112, 209.935", \
            "10.8198, 13.3781, 19.0116, 30.9593, 56.001, 107.219, 209.999", \
            "15.0994, 18.0871, 23.277, 34.269, 58.0204, 107.804, 209.918", \
            "22.2979, 25.8517, 32.3126, 43.4058, 65.2534, 112.235, 211.218", \
            "34.7153, 39.452, 47.4457, 60.9256, 83.6762, 127.105, 220.557", \
            "56.1476, 62.7371, 73.3423, 90.3791, 118.151, 164.285, 251.031", \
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
            "11.3508, 14.8305, 21.6725, 35.2147, 62.0637, 115.876, 223.26", \
            "12.1093, 15.5841, 22.4693, 36.0516, 63.085, 116.551, 224.016", \
            "13.3343, 16.823, 23.6752, 37.2849, 64.3236, 118.208, 225.613", \
            "14.9311, 18.8345, 26.048, 39.5863, 66.5951, 120.45, 228.339", \
            "17.5015, 21.9036, 29.8731, 44.3834, 71.3487, 125.037, 232.42", \
            "21.8277, 27.0774, 36.2389, 52.3332, 81.2917, 134.965, 241.872", \
            "28.1991, 34.8999, 46.2403, 65.183, 97.5887, 155.37, 262.297", \
            "36.7203, 45.5509, 60.3345, 84.3083, 123.12, 188.289, 303.69" \
          );
        }
        rise_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "17.2492, 24.7349, 39.7694, 69.8778, 130.146, 250.634, 491.663", \
            "17.3114, 24.7726, 39.7806, 69.8703, 130.143, 250.655, 491.683", \
            "18.3434, 25.5512, 40.1929, 69.9291, 130.144, 250.658, 491.642", \
            "21.2824, 27.871, 41.9776, 71.1544, 130.507, 250.664, 491.664", \
            "27.1683, 34.055, 47.5064, 75.1947, 133.133, 251.61, 491.734", \
            "38.2077, 45.3203, 59.3508, 86.8179, 141.744, 257.166, 493.923", \
            "57.7526, 65.6925, 80.7343, 109.498, 164.881, 274.908, 505.2", \
            "93.065, 102.285, 119.629, 151.049, 209.424, 320.846, 541.207" \
          );
        }
        cell_fall (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.56926, 8.21556, 11.4194, 17.6602, 29.9676, 54.5552, 103.689", \
            "7.80484, 9.46633, 12.6748, 18.9231, 31.23, 55.69, 104.807", \
            "10.0887, 11.9615, 15.2059, 21.4617, 33.7958, 58.2792, 106.487", \
            "13.1036, 15.6093, 19.8042, 26.5732, 38.9329, 63.4379, 112.315", \
            "16.9655, 20.2679, 25.8903, 34.9865, 49.1859, 73.7546, 122.682", \
            "21.7679, 26.1385, 33.6134, 45.8185, 64.9655, 94.2103, 143.41", \
            "27.7042, 33.4488, 43.297, 59.5061, 85.1649, 124.642, 184.141", \
            "34.8372, 42.3158, 55.2524, 76.6291, 110.704, 163.564, 243.908" \
          );
        }
        fall_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.19087, 12.2989, 18.6168, 31.3977, 57.0819, 108.343, 211.025", \
            "9.8651, 12.9096, 18.8624, 31.4189, 57.041, 108.42, 211.141", \
            "11.9329, 14.6167, 20.3671, 32.2857, 57.2741, 108.464, 211.345", \
            "16.5144, 19.349, 24.6334, 35.6132, 59.3043, 109.002, 211.204", \
            "24.2331, 27.5991, 33.8667, 44.6702, 66.5757, 113.51, 212.4", \
            "37.431, 41.8437, 49.4745, 62.5958, 85.0412, 128.331, 221.903", \
            "60.6842, 66.584, 76.5408, 92.8221, 120.009, 165.532, 252.322", \
            "102.342, 110.734, 124.342, 145.587, 179.315, 234.511, 326.928" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.52715;
      rise_capacitance : 0.52799;
      fall_capacitance : 0.52631;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.476989;
      rise_capacitance : 0.475663;
      fall_capacitance : 0.478314;
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.490361;
      rise_capacitance : 0.488049;
      fall_capacitance : 0.492673;
    }
  }
}
