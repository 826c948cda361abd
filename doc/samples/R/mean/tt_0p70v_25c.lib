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
            "6.74285, 9.7577, 15.6144, 27.1661, 50.392, 97.1716, 190.66", \
            "8.27013, 11.2959, 17.214, 28.8496, 51.9128, 98.306, 191.864", \
            "11.2802, 14.4467, 20.3899, 32.1158, 55.3175, 101.402, 194.195", \
            "15.6656, 20.1768, 26.7912, 38.5761, 61.9283, 108.262, 200.377", \
            "21.6843, 28.3086, 37.8593, 51.4757, 74.9435, 121.55, 214.114", \
            "29.6908, 39.3768, 53.4586, 73.2133, 100.84, 147.693, 240.716", \
            "40.2988, 54.0828, 74.5782, 103.659, 143.809, 199.536, 293.104", \
            "54.4315, 73.5927, 102.633, 144.855, 204.015, 285.06, 396.79" \
          );
        }
        rise_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "8.87523, 15.2662, 28.0574, 53.646, 104.81, 207.127, 411.78", \
            "9.34356, 15.4113, 28.0554, 53.6455, 104.825, 207.129, 411.84", \
            "11.3133, 16.8056, 28.7015, 53.6923, 104.798, 207.178, 411.784", \
            "16.254, 21.1305, 31.8538, 55.3461, 105.08, 207.129, 411.812", \
            "23.8638, 30.5597, 40.8372, 62.0412, 108.71, 207.758, 411.897", \
            "35.3482, 44.9792, 59.1214, 80.2349, 122.452, 215.346, 413.188", \
            "52.4684, 66.5447, 87.024, 116.226, 159.034, 243.286, 429.037", \
            "78.761, 98.9025, 128.717, 171.094, 230.328, 316.773, 485.237" \
          );
        }
        cell_fall (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "6.01467, 8.53963, 13.4446, 23.1322, 42.6299, 81.9661, 160.588", \
            "7.50981, 10.0589, 15.0237, 24.7851, 44.1287, 83.0873, 161.732", \
            "10.2464, 13.1392, 18.1414, 27.9883, 47.4589, 86.0963, 164.023", \
            "14.0956, 18.2565, 24.3656, 34.3065, 53.921, 92.807, 170.055", \
            "19.3641, 25.3996, 34.1829, 46.7465, 66.641, 105.789, 183.509", \
            "26.3491, 35.0977, 47.8928, 66.0238, 91.4993, 131.328, 209.487", \
            "35.3643, 47.8905, 66.4123, 92.7932, 129.589, 180.992, 260.602", \
            "46.5566, 64.2995, 90.7727, 128.939, 182.564, 256.795, 359.777" \
          );
        }
        fall_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "6.91329, 11.8829, 21.8512, 41.7963, 81.6576, 161.431, 320.903", \
            "7.47908, 12.1173, 21.8525, 41.7913, 81.6846, 161.366, 321.005", \
            "9.44946, 13.604, 22.6995, 41.9104, 81.6576, 161.446, 320.903", \
            "13.6781, 17.92, 26.0026, 43.9296, 82.12, 161.34, 320.864", \
            "20.2536, 25.8888, 34.8208, 50.9471, 86.5001, 162.59, 320.869", \
            "30.6979, 38.5109, 50.3512, 68.594, 100.828, 171.597, 323.539", \
            "47.2359, 58.4253, 74.9499, 99.2904, 136.152, 200.782, 341.978", \
            "73.8443, 90.1967, 113.953, 148.011, 197.108, 271.248, 400.441" \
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
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.01314, 9.36262, 13.8499, 22.6172, 40.1465, 75.2178, 145.252", \
            "8.46209, 10.8205, 15.3715, 24.2238, 41.6223, 76.4903, 146.769", \
            "11.4255, 13.8947, 18.4543, 27.3815, 44.8812, 79.6515, 149.621", \
            "15.7349, 19.3056, 24.7632, 33.7306, 51.3709, 86.303, 155.604", \
            "21.755, 26.9417, 34.7991, 46.3037, 64.2752, 99.3607, 168.871", \
            "30.0279, 37.511, 48.9847, 65.6817, 89.3335, 125.371, 195.323", \
            "41.6022, 52.1117, 68.5456, 92.842, 127.256, 175.348, 247.511", \
            "58.1616, 72.7091, 95.6545, 130.239, 180.362, 250.404, 347.188" \
          );
        }
        rise_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.48229, 13.2763, 22.8668, 42.0534, 80.4179, 157.182, 310.619", \
            "8.81221, 13.3668, 22.8744, 42.0654, 80.4093, 157.154, 310.686", \
            "10.743, 14.8024, 23.6182, 42.2155, 80.4175, 157.143, 310.654", \
            "15.6851, 19.2911, 27.0678, 44.2384, 81.0466, 157.186, 310.657", \
            "22.9861, 28.2633, 36.5121, 51.7744, 85.8109, 158.816, 310.63", \
            "33.9994, 41.6303, 53.2613, 70.8312, 101.307, 168.803, 314.391", \
            "50.4468, 61.4335, 78.253, 103.029, 139.13, 200.368, 335.275", \
            "76.3172, 91.6079, 115.557, 151.354, 202.505, 275.968, 399.099" \
          );
        }
        cell_fall (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.92816, 9.18903, 13.5563, 22.1412, 39.3551, 74.0203, 143.34", \
            "8.25173, 10.5391, 14.9701, 23.6331, 40.74, 75.1117, 144.398", \
            "10.7987, 13.3435, 17.8076, 26.5533, 43.7993, 77.9432, 146.647", \
            "14.2666, 17.875, 23.4625, 32.3731, 49.7342, 84.118, 152.366", \
            "18.8302, 23.9441, 31.8224, 43.5354, 61.5108, 96.0913, 164.766", \
            "24.5471, 31.7707, 42.9754, 59.6214, 83.6597, 119.812, 188.786", \
            "31.3081, 41.397, 57.2064, 80.8603, 115.077, 163.889, 236.391", \
            "38.3999, 52.4429, 74.5144, 107.769, 156.477, 225.964, 324.172" \
          );
        }
        fall_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.43237, 12.9167, 21.8913, 39.8358, 75.6769, 147.392, 290.96", \
            "8.82405, 13.0683, 21.8888, 39.7966, 75.681, 147.435, 290.905", \
            "10.7879, 14.5767, 22.7691, 40.0189, 75.6772, 147.452, 291.006", \
            "15.0768, 19.0043, 26.2915, 42.3281, 76.4442, 147.432, 290.934", \
            "21.2297, 26.4362, 35.1778, 49.9249, 81.5653, 149.427, 290.916", \
            "31.4445, 38.2572, 49.2411, 67.1284, 97.1347, 160.087, 295.147", \
            "47.781, 57.221, 71.8952, 94.9035, 131.132, 191.703, 317.272", \
            "74.0761, 87.3776, 108.105, 139.188, 186.209, 258.945, 380.858" \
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
            "10.3635, 14.7234, 23.3273, 40.4685, 74.7396, 143.724, 281.51", \
            "11.6379, 16.028, 24.7011, 41.897, 76.1457, 144.649, 282.935", \
            "14.0068, 18.4143, 27.1288, 44.4149, 78.7688, 147.413, 284.907", \
            "17.8119, 22.9443, 31.8371, 49.1836, 83.6759, 152.43, 289.526", \
            "23.0718, 29.7199, 40.5143, 58.6054, 93.2039, 162.072, 299.322", \
            "29.6612, 38.9574, 53.2991, 75.6473, 112.124, 181.232, 318.874", \
            "37.2489, 50.3831, 70.4573, 100.355, 145.774, 219.174, 357.271", \
            "44.8902, 63.262, 91.541, 133.389, 194.484, 286.315, 433.281", \
            "49.5463, 75.1965, 114.857, 173.753, 259.349, 382.824, 566.899" \
          );
        }
        rise_transition (delay_template_9x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "15.001, 24.2167, 42.6433, 79.5095, 153.233, 300.665, 595.596", \
            "15.0768, 24.2166, 42.6448, 79.5023, 153.246, 300.692, 595.561", \
            "16.0759, 24.8579, 42.8516, 79.5059, 153.236, 300.718, 595.629", \
            "19.2021, 27.341, 44.5628, 80.2377, 153.237, 300.696, 595.611", \
            "26.0047, 34.4558, 50.2892, 84.172, 155.075, 300.747, 595.602", \
            "37.6981, 47.5146, 64.7598, 96.4098, 163.443, 304.7, 595.789", \
            "56.5664, 69.1152, 89.9752, 125.357, 188.743, 322.195, 604.232", \
            "85.4585, 102.86, 130.701, 174.602, 246.32, 373.591, 639.953", \
            "130.678, 155.159, 193.839, 252.568, 342.644, 488.291, 743.15" \
          );
        }
        cell_fall (delay_template_9x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.94322, 13.7085, 21.0928, 35.7294, 65.1028, 124.219, 242.357", \
            "11.4274, 15.225, 22.6666, 37.3705, 66.5849, 125.288, 243.469", \
            "14.478, 18.2963, 25.7863, 40.5818, 69.9394, 128.321, 245.733", \
            "20.0764, 24.5, 32.0401, 46.901, 76.3978, 135.03, 251.783", \
            "28.1858, 34.4312, 44.1574, 59.5363, 89.1329, 148.014, 265.262", \
            "39.7788, 48.6835, 62.5719, 83.3434, 114.529, 173.57, 291.233", \
            "56.4705, 69.0141, 88.7959, 118.398, 161.246, 224.511, 342.45", \
            "81.0321, 98.4734, 126.268, 168.362, 229.794, 317.485, 444.448", \
            "118.492, 142.617, 181.11, 240.004, 327.251, 452.412, 628.841" \
          );
        }
        fall_transition (delay_template_9x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "13.1655, 20.6268, 35.5525, 65.3961, 125.117, 244.471, 483.225", \
            "13.2831, 20.637, 35.5566, 65.4169, 125.109, 244.5, 483.15", \
            "14.5381, 21.4198, 35.788, 65.4343, 125.121, 244.515, 483.225", \
            "18.4791, 24.6866, 38.0045, 66.2548, 125.132, 244.532, 483.29", \
            "26.3711, 33.2092, 45.3302, 71.3706, 127.315, 244.606, 483.208", \
            "38.728, 47.8108, 62.3646, 86.761, 138.174, 249.321, 483.493", \
            "57.7768, 70.3873, 90.0176, 120.423, 169.601, 271.784, 493.726", \
            "87.5365, 105.434, 132.972, 174.453, 236.525, 335.445, 539.133", \
            "134.919, 160.429, 199.545, 257.509, 342.497, 468.61, 666.597" \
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
            "16.2006, 18.7667, 23.4087, 32.2344, 49.7994, 85.2673, 155.915", \
            "17.6578, 20.229, 24.8932, 33.7682, 51.2692, 86.4244, 156.976", \
            "20.646, 23.2167, 27.9147, 36.8764, 54.4481, 89.1576, 158.513", \
            "26.1127, 28.7049, 33.4017, 42.3465, 59.8831, 94.5396, 163.882", \
            "33.989, 36.6904, 41.4962, 50.5717, 68.2751, 103.339, 173.013", \
            "44.9683, 47.9064, 52.8524, 61.922, 79.6583, 114.928, 185.049", \
            "59.6387, 63.0788, 68.4635, 77.6921, 95.331, 130.533, 200.785" \
          );
        }
        rise_transition (delay_template_7x7_3) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.79148, 14.3554, 23.6322, 42.4892, 80.4574, 156.876, 310.004", \
            "9.79642, 14.3473, 23.6182, 42.4515, 80.4065, 156.882, 309.975", \
            "9.83689, 14.3655, 23.6097, 42.3927, 80.4372, 156.865, 310", \
            "10.3903, 14.7922, 23.8731, 42.5509, 80.536, 156.924, 309.994", \
            "11.7411, 15.9429, 24.8134, 43.1691, 80.9554, 157.128, 309.98", \
            "14.1158, 18.0364, 26.3107, 44.2956, 81.6798, 157.668, 310.438", \
            "18.1819, 21.9174, 29.5801, 46.4537, 83.0471, 158.572, 310.974" \
          );
        }
        cell_fall (delay_template_7x7_3) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "17.3039, 19.6908, 23.8107, 31.3443, 46.1079, 75.9353, 135.558", \
            "18.7777, 21.169, 25.3148, 32.8918, 47.5904, 77.2198, 136.834", \
            "21.8589, 24.2541, 28.4344, 36.1178, 51.0067, 80.4308, 139.26", \
            "27.8379, 30.2515, 34.4476, 42.1242, 56.9261, 86.1654, 144.241", \
            "36.7392, 39.3659, 43.7857, 51.6847, 66.6527, 96.142, 154.801", \
            "49.0024, 51.9443, 56.6872, 64.7885, 79.908, 109.633, 168.665", \
            "65.3806, 68.8248, 74.1505, 82.7138, 97.9633, 127.633, 186.899" \
          );
        }
        fall_transition (delay_template_7x7_3) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.81753, 12.4107, 19.5841, 34.108, 63.5491, 123.018, 242.402", \
            "8.83372, 12.4107, 19.5857, 34.1088, 63.5322, 122.952, 242.358", \
            "8.87058, 12.4226, 19.5913, 34.0986, 63.5613, 123.011, 242.427", \
            "9.43457, 12.8851, 19.8239, 34.239, 63.7356, 123.15, 242.546", \
            "11.1497, 14.5252, 21.2187, 35.3103, 64.3334, 123.461, 242.614", \
            "13.934, 17.0895, 23.3666, 36.9922, 65.6441, 124.411, 243.412", \
            "18.1729, 21.3635, 27.246, 40.0843, 67.845, 125.731, 244.146" \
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
