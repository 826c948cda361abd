library (racorr_R_mean_ff_0p77v_0c) {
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
  lu_table_template (delay_template_7x7_0) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
  }
  lu_table_template (delay_template_7x7_1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
  }
  lu_table_template (delay_template_8x7_2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
    index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
  }
  cell (INVx1_ASAP7_75t_R) {
    area : 0.04374;
    cell_leakage_power : 25.0799;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 37.2916;
      when : "(!A)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 12.8682;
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
        cell_rise (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "4.92735, 6.92165, 10.7871, 18.3716, 33.6091, 64.3799, 125.903", \
            "6.3806, 8.37256, 12.2759, 19.9321, 35.0517, 65.4936, 127.007", \
            "8.61118, 11.2038, 15.2541, 22.9815, 38.224, 68.4006, 129.255", \
            "11.7504, 15.3852, 20.8048, 29.0065, 44.3818, 74.7793, 135.077", \
            "16.0747, 21.2126, 28.8733, 39.9932, 56.5255, 87.1725, 147.903", \
            "22.1208, 29.2326, 40.0445, 55.8092, 78.3649, 111.542, 172.753", \
            "30.7791, 40.5052, 55.4308, 77.659, 109.669, 155.09, 221.558" \
          );
        }
        rise_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "6.17533, 10.348, 18.9554, 36.1834, 70.6658, 139.574, 277.465", \
            "7.01705, 10.9053, 19.1448, 36.1966, 70.6519, 139.604, 277.403", \
            "9.3795, 12.8036, 20.4371, 36.7423, 70.6941, 139.605, 277.469", \
            "13.2726, 17.454, 24.4205, 39.5757, 72.0277, 139.544, 277.504", \
            "19.0922, 24.7049, 33.4272, 47.6386, 77.8094, 142.622, 277.853", \
            "27.9268, 35.6977, 47.5429, 65.3616, 94.1785, 154.446, 283.91", \
            "41.6887, 52.3823, 68.719, 93.1803, 129.242, 187.2, 307.705" \
          );
        }
        cell_fall (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "4.59113, 6.36858, 9.80941, 16.5741, 30.1861, 57.6476, 112.659", \
            "5.90668, 7.74001, 11.2244, 18.0509, 31.5433, 58.7423, 113.658", \
            "7.73866, 10.2373, 14.0339, 20.9366, 34.5365, 61.4749, 115.848", \
            "10.1716, 13.6642, 18.8816, 26.6172, 40.3496, 67.5005, 121.333", \
            "13.2279, 18.1207, 25.4547, 36.1525, 51.7877, 79.181, 133.402", \
            "16.8433, 23.6508, 33.937, 49.0195, 70.681, 102.103, 156.817", \
            "20.6457, 30.0564, 44.3582, 65.5197, 96.0976, 139.728, 202.749" \
          );
        }
        fall_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "5.19243, 8.62143, 15.7725, 30.1217, 58.8254, 116.318, 231.11", \
            "6.09377, 9.26139, 16.0457, 30.1209, 58.8262, 116.256, 230.91", \
            "8.3409, 11.2149, 17.4804, 30.907, 58.9588, 116.245, 231.149", \
            "11.7179, 15.4412, 21.5842, 33.9118, 60.6051, 116.657, 231.111", \
            "17.1599, 22.0124, 29.7389, 42.2556, 66.9376, 120.099, 231.822", \
            "25.8217, 32.4028, 42.5574, 58.3083, 83.664, 132.945, 239.132", \
            "39.9157, 49.002, 62.7519, 83.6437, 115.522, 166.503, 265.32" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.677795;
      rise_capacitance : 0.677587;
      fall_capacitance : 0.678003;
    }
  }
  cell (NAND2xp5_ASAP7_75t_R) {
    area : 0.05832;
    cell_leakage_power : 29.238;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 30.4635;
      when : "(!A * !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 37.1165;
      when : "(A * !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 32.2143;
      when : "(!A * B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 17.1576;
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
        cell_rise (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.79529, 7.28477, 10.1847, 15.8639, 27.2844, 50.3754, 96.3207", \
            "7.24446, 8.74583, 11.6773, 17.425, 28.8752, 51.6017, 97.3814", \
            "9.83522, 11.6407, 14.6677, 20.477, 31.9073, 54.3761, 100.697", \
            "13.5714, 16.061, 20.1218, 26.5226, 38.059, 60.8574, 106.679", \
            "18.9046, 22.3705, 28.044, 36.8581, 50.1887, 73.2347, 119.238", \
            "26.7304, 31.4391, 39.3113, 51.6599, 70.1713, 97.4756, 143.746", \
            "38.6317, 44.9446, 55.6518, 72.706, 98.644, 136.703, 192.032" \
          );
        }
        rise_transition (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.06544, 10.2194, 16.6466, 29.5699, 55.3998, 107.024, 210.365", \
            "7.75484, 10.7194, 16.8825, 29.5691, 55.4207, 107.077, 210.331", \
            "9.83784, 12.5194, 18.248, 30.4029, 55.5689, 107.107, 210.39", \
            "13.8643, 16.9861, 22.2968, 33.4834, 57.4295, 107.628, 210.344", \
            "19.845, 23.984, 30.8177, 41.9551, 64.0811, 111.705, 211.321", \
            "28.7268, 34.4841, 43.8024, 58.3905, 81.2141, 125.377, 219.504", \
            "42.8744, 50.6241, 63.361, 83.1896, 113.506, 159.521, 246.815" \
          );
        }
        cell_fall (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.37039, 6.89891, 9.88191, 15.7851, 27.5431, 50.7472, 98.9646", \
            "6.2791, 7.85374, 10.893, 16.8518, 28.6523, 51.3092, 99.843", \
            "7.54671, 9.42479, 12.7547, 18.7894, 30.6722, 54.1846, 101.937", \
            "9.31319, 11.7169, 15.7028, 22.4641, 34.555, 58.2682, 105.706", \
            "11.2563, 14.6065, 19.9098, 28.2387, 41.9087, 66.1016, 113.719", \
            "12.8763, 17.5871, 25.0021, 36.2453, 53.3178, 80.8287, 129.231", \
            "13.3417, 19.8284, 30.1258, 45.7845, 68.913, 103.536, 158.665" \
          );
        }
        fall_transition (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.29174, 9.44958, 15.8278, 28.6173, 54.2071, 105.582, 207.651", \
            "6.80869, 9.84253, 16.0585, 28.6835, 54.1957, 105.58, 207.604", \
            "8.31696, 11.07, 16.9369, 29.3339, 54.4726, 105.388, 207.673", \
            "10.836, 14.0123, 19.8988, 31.4129, 55.8577, 106.091, 207.671", \
            "15.7903, 19.298, 25.6599, 37.4814, 60.3984, 108.984, 208.736", \
            "24.5548, 28.7294, 36.1076, 49.0244, 72.7002, 118.419, 214.372", \
            "39.3293, 44.6702, 53.9683, 69.3161, 95.8082, 142.715, 233.475" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.12153, 6.68452, 9.67032, 15.4123, 26.8733, 49.9575, 95.8645", \
            "6.5289, 8.07525, 11.0839, 16.9127, 28.4335, 51.2504, 97.046", \
            "8.71592, 10.7705, 13.9923, 19.8782, 31.3984, 53.9644, 100.306", \
            "11.8314, 14.6798, 19.1173, 25.8327, 37.4682, 60.3559, 106.229", \
            "16.2614, 20.232, 26.446, 35.7517, 49.4704, 72.6316, 118.725", \
            "22.6701, 28.1524, 36.7905, 49.8714, 68.988, 96.7359, 143.135", \
            "32.2815, 39.7588, 51.5786, 69.7463, 96.6703, 135.447, 191.267" \
          );
        }
        rise_transition (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.83005, 9.00768, 15.4734, 28.37, 54.1774, 105.823, 209.058", \
            "6.64209, 9.53153, 15.657, 28.399, 54.185, 105.833, 209.103", \
            "9.01075, 11.5015, 17.0949, 29.1339, 54.365, 105.867, 209.184", \
            "12.8034, 16.0729, 21.3211, 32.351, 56.2206, 106.384, 209.112", \
            "18.4115, 22.8257, 29.8511, 41.0038, 62.8821, 110.441, 210.077", \
            "26.9711, 33.0251, 42.6387, 57.4347, 80.2909, 124.198, 218.211", \
            "40.6919, 48.8546, 62.2874, 82.2863, 112.551, 158.706, 245.635" \
          );
        }
        cell_fall (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.16888, 6.7388, 9.75807, 15.6626, 27.4817, 51.2983, 98.8937", \
            "6.41378, 7.99476, 11.0566, 17.0231, 28.7639, 52.341, 99.857", \
            "8.11075, 10.2853, 13.6799, 19.7109, 31.5609, 54.9792, 102.285", \
            "10.2872, 13.2691, 17.9509, 25.0552, 37.03, 60.6217, 107.996", \
            "12.8887, 16.9756, 23.4437, 33.233, 47.7523, 71.6457, 119.181", \
            "15.7107, 21.2634, 30.136, 43.6941, 63.7752, 93.1223, 141.103", \
            "18.0969, 25.6205, 37.7077, 56.2987, 84.1511, 124.86, 183.97" \
          );
        }
        fall_transition (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.29942, 9.44248, 15.8377, 28.6215, 54.2085, 105.378, 207.654", \
            "7.18735, 10.0474, 16.0885, 28.6371, 54.2037, 105.379, 207.605", \
            "9.64187, 12.1141, 17.6441, 29.5179, 54.4234, 105.38, 207.715", \
            "12.767, 16.3049, 21.9759, 32.9124, 56.4844, 105.938, 207.71", \
            "17.9537, 22.2735, 29.5462, 41.6037, 63.5311, 110.28, 208.647", \
            "26.5404, 32.1473, 41.3464, 56.2351, 80.7536, 124.792, 217.54", \
            "40.7608, 48.1826, 60.4228, 79.4548, 109.713, 158.582, 246.582" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.534691;
      rise_capacitance : 0.54047;
      fall_capacitance : 0.528912;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.568058;
      rise_capacitance : 0.567945;
      fall_capacitance : 0.56817;
    }
  }
  cell (NOR2xp33_ASAP7_75t_R) {
    area : 0.05832;
    cell_leakage_power : 11.1612;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 25.3863;
      when : "(!A * !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 8.22865;
      when : "(A * !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 9.10404;
      when : "(!A * B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1.92585;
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
        cell_rise (delay_template_8x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.2815, 10.1227, 15.7019, 26.7791, 48.8785, 93.5601, 182.777", \
            "8.37284, 11.2294, 16.8687, 27.995, 50.1066, 94.2837, 183.57", \
            "10.2425, 13.3506, 19.0144, 30.2336, 52.4589, 96.6448, 188.57", \
            "12.8971, 16.7113, 23.165, 34.532, 56.8834, 101.293, 189.599", \
            "16.4521, 21.4964, 29.5723, 42.7355, 65.5344, 110.199, 198.916", \
            "20.8872, 27.7907, 38.5815, 55.2745, 81.9, 127.59, 216.715", \
            "26.1295, 35.5949, 50.3523, 72.7339, 106.697, 160.261, 251.636", \
            "31.34, 44.3897, 64.7031, 95.4087, 141.035, 209.572, 316.984" \
          );
        }
        rise_transition (delay_template_8x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.2566, 16.3535, 28.6209, 53.1289, 102.135, 200.113, 396.134", \
            "10.6601, 16.5808, 28.6192, 53.1094, 102.17, 200.114, 396.125", \
            "11.9779, 17.612, 29.3262, 53.3267, 102.117, 200.163, 396.1", \
            "15.3615, 20.7365, 31.7081, 54.9136, 102.763, 200.26, 396.111", \
            "21.0778, 27.1546, 38.3454, 60.0115, 106.05, 201.499, 396.175", \
            "30.7736, 37.9983, 50.6416, 73.3245, 116.677, 208.333, 399.171", \
            "46.2977, 55.5505, 71.1871, 97.4035, 143.306, 230.036, 413.484", \
            "70.8281, 83.4918, 104.158, 137.038, 190.726, 283.096, 457.109" \
          );
        }
        cell_fall (delay_template_8x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.56642, 10.2087, 15.3679, 25.5774, 46.0576, 87.3065, 169.777", \
            "8.90885, 11.5732, 16.7841, 27.0501, 47.4069, 88.1662, 170.79", \
            "11.594, 14.3551, 19.5974, 29.9379, 50.408, 91.0888, 172.61", \
            "15.6275, 19.3065, 25.2332, 35.647, 56.2411, 97.1293, 178.439", \
            "21.2244, 26.2861, 34.3898, 46.891, 67.7416, 108.83, 190.539", \
            "28.992, 35.9041, 47.0787, 64.2929, 90.0958, 131.922, 213.991", \
            "40.0215, 49.357, 64.5627, 88.2889, 123.932, 176.451, 260.259", \
            "56.0717, 68.6753, 89.2048, 121.403, 170.464, 243.111, 349.113" \
          );
        }
        fall_transition (delay_template_8x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.74902, 15.0835, 25.7882, 47.2342, 90.0769, 175.838, 347.26", \
            "10.2017, 15.2996, 25.8263, 47.2327, 90.1023, 175.809, 347.309", \
            "11.9524, 16.6779, 26.641, 47.4363, 90.0848, 175.785, 347.282", \
            "16.0587, 20.6454, 29.84, 49.4344, 90.7156, 175.859, 347.231", \
            "22.5419, 28.3423, 38.1196, 56.3031, 95.1023, 177.286, 347.303", \
            "32.6496, 40.2719, 52.6752, 72.8856, 109.257, 186.483, 350.413", \
            "48.6389, 58.8716, 75.3118, 101.265, 142.388, 215.244, 369.569", \
            "74.4633, 88.6173, 110.837, 145.279, 198.44, 281.517, 427.201" \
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
            "7.1489, 10.0422, 15.6577, 26.7284, 48.9313, 93.5307, 182.735", \
            "8.40721, 11.3089, 16.985, 28.1222, 50.2077, 94.5571, 183.718", \
            "10.8417, 13.9726, 19.6608, 30.8798, 53.0787, 97.1852, 186.653", \
            "14.1132, 18.4279, 25.0969, 36.3709, 58.6788, 102.971, 191.119", \
            "18.3789, 24.3388, 33.5191, 47.27, 69.7926, 114.257, 202.738", \
            "23.8026, 31.9223, 44.6115, 63.6423, 91.5848, 136.649, 225.45", \
            "30.5898, 41.5276, 58.7772, 85.0713, 123.852, 180.213, 270.4", \
            "38.6399, 53.3934, 76.6479, 112.341, 165.935, 244.248, 357.463" \
          );
        }
        rise_transition (delay_template_8x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.2499, 16.3616, 28.6256, 53.1321, 102.136, 200.117, 396.135", \
            "10.773, 16.5631, 28.6122, 53.1167, 102.171, 200.123, 396.133", \
            "12.8666, 18.1453, 29.4956, 53.2856, 102.118, 200.188, 396.12", \
            "17.5488, 22.6103, 33.0139, 55.4072, 102.637, 200.138, 396.139", \
            "23.703, 30.7257, 42.012, 62.7696, 107.227, 201.411, 396.368", \
            "33.5629, 42.6222, 57.1838, 80.6023, 122.294, 210.968, 398.986", \
            "49.4193, 61.3427, 80.414, 110.251, 157.483, 241.348, 418.728", \
            "75.1644, 91.2501, 116.578, 155.885, 216.437, 311.286, 479.624" \
          );
        }
        cell_fall (delay_template_8x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.93425, 9.65739, 14.8872, 25.1471, 45.6672, 86.8766, 169.346", \
            "8.18558, 10.9329, 16.2387, 26.5733, 46.9947, 87.9727, 170.394", \
            "10.6276, 13.6111, 18.9473, 29.3861, 49.9381, 90.6787, 173.6", \
            "14.0513, 18.133, 24.4355, 34.9878, 55.686, 96.6559, 178.028", \
            "18.7811, 24.3948, 33.0523, 46.031, 67.0704, 108.266, 190.061", \
            "25.2798, 32.9671, 44.921, 62.834, 89.189, 131.245, 213.428", \
            "34.1921, 44.7053, 61.0905, 85.8643, 122.371, 175.5, 259.581", \
            "46.3979, 60.7811, 83.235, 117.217, 167.724, 241.418, 348.116" \
          );
        }
        fall_transition (delay_template_8x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.32046, 13.6683, 24.3736, 45.7999, 88.6578, 174.387, 345.794", \
            "8.7638, 13.8244, 24.3871, 45.8072, 88.6388, 174.37, 345.824", \
            "10.6648, 15.2752, 25.1598, 45.9475, 88.6746, 174.327, 345.793", \
            "14.8105, 19.4325, 28.4295, 47.9382, 89.1903, 174.402, 345.775", \
            "20.9727, 26.9909, 36.903, 54.8683, 93.5622, 175.789, 345.787", \
            "30.7326, 38.6122, 51.2795, 71.6757, 107.806, 184.947, 348.846", \
            "46.3307, 56.9564, 73.7063, 99.9278, 141.242, 213.855, 367.723", \
            "71.6429, 86.4484, 109.274, 143.878, 197.055, 280.468, 425.802" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.357109;
      rise_capacitance : 0.356623;
      fall_capacitance : 0.357595;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.387193;
      rise_capacitance : 0.387303;
      fall_capacitance : 0.387083;
    }
  }
  cell (HB1xp67_ASAP7_75t_R) {
    area : 0.05832;
    cell_leakage_power : 25.5613;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 22.0598;
      when : "(!A)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 29.0629;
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
        cell_rise (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.7898, 13.5284, 16.6403, 22.4952, 34.1221, 57.6173, 103.923", \
            "13.1243, 14.8697, 18.0133, 23.9363, 35.4948, 58.5986, 104.602", \
            "15.7134, 17.4546, 20.598, 26.4867, 37.934, 60.5889, 106.252", \
            "19.5991, 21.4091, 24.6286, 30.6083, 42.2157, 65.1028, 110.739", \
            "24.8373, 26.7394, 30.0181, 36.0345, 47.7526, 70.927, 116.863", \
            "31.583, 33.6838, 37.1407, 43.2098, 54.9168, 78.0765, 124.121", \
            "39.6939, 42.2051, 46.0929, 52.4661, 64.1449, 87.2741, 133.34" \
          );
        }
        rise_transition (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.86441, 9.92542, 16.1361, 28.7125, 54.1921, 105.57, 208.314", \
            "6.90147, 9.91175, 16.1232, 28.6811, 54.1881, 105.496, 208.28", \
            "7.06004, 10.0741, 16.1876, 28.7681, 54.2379, 105.459, 208.267", \
            "7.80636, 10.7149, 16.7, 29.1228, 54.508, 105.59, 208.304", \
            "8.94953, 11.7803, 17.4612, 29.7724, 54.9477, 106.273, 208.497", \
            "11.0104, 13.6545, 19.2431, 30.6533, 55.7874, 106.464, 208.969", \
            "14.4597, 17.0087, 22.2645, 32.9464, 57.0164, 107.601, 209.192" \
          );
        }
        cell_fall (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.2195, 13.9139, 16.8122, 22.1018, 32.5139, 53.5856, 95.1081", \
            "13.6345, 15.3265, 18.266, 23.6459, 34.0323, 54.8413, 95.9789", \
            "16.4929, 18.1876, 21.1415, 26.5403, 36.8638, 57.1434, 97.9643", \
            "21.1141, 22.9071, 25.9654, 31.4317, 41.8307, 62.2949, 103.009", \
            "27.6253, 29.5523, 32.771, 38.3888, 49.0087, 69.7227, 110.905", \
            "36.655, 38.8378, 42.3035, 48.1143, 58.7857, 79.5752, 120.865", \
            "49.2916, 51.7723, 55.7467, 61.9906, 72.8211, 93.5832, 134.788" \
          );
        }
        fall_transition (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.36388, 8.86222, 14.0594, 24.4949, 45.6496, 88.467, 174.161", \
            "6.35077, 8.94394, 14.1022, 24.4676, 45.6854, 88.3516, 174.203", \
            "6.51493, 9.01311, 14.1129, 24.4869, 45.6968, 88.3853, 174.076", \
            "7.32448, 9.76691, 14.7366, 25.0227, 46.0144, 88.5971, 174.127", \
            "8.63629, 10.98, 15.8409, 25.9158, 46.582, 89.1632, 174.372", \
            "10.6764, 13.1044, 17.8148, 27.2916, 47.6185, 89.9396, 174.706", \
            "14.247, 16.3621, 20.9499, 30.1555, 49.9048, 91.2544, 175.296" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.334399;
      rise_capacitance : 0.334775;
      fall_capacitance : 0.334022;
    }
  }
}
