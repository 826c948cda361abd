library (racorr_R_typical_tt_0p70v_25c) {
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
    index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
  }
  lu_table_template (delay_template_9x7_1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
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
            "6.69519, 9.69014, 15.5946, 27.3066, 50.5377, 97.2833, 190.627", \
            "8.26783, 11.2588, 17.1974, 28.9395, 52.2148, 98.6136, 192.088", \
            "11.2809, 14.4483, 20.3896, 32.1541, 55.5089, 101.993, 194.769", \
            "15.6443, 20.1641, 26.7809, 38.5733, 61.9982, 108.632, 201.54", \
            "21.6478, 28.2836, 37.8477, 51.447, 74.9429, 121.677, 214.858", \
            "29.6288, 39.3325, 53.4224, 73.1712, 100.783, 147.678, 241.004", \
            "40.185, 53.971, 74.4903, 103.596, 143.786, 199.446, 293.134", \
            "54.244, 73.372, 102.393, 144.684, 203.898, 284.989, 396.757" \
          );
        }
        rise_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "8.88922, 15.3274, 28.0644, 53.595, 104.706, 206.902, 411.327", \
            "9.56579, 15.5067, 28.0514, 53.5943, 104.715, 206.919, 411.379", \
            "11.5477, 16.9464, 28.7485, 53.6329, 104.695, 206.96, 411.309", \
            "16.486, 21.2441, 31.8759, 55.2753, 104.969, 206.917, 411.408", \
            "24.0432, 30.6495, 40.8094, 61.9713, 108.571, 207.548, 411.476", \
            "35.3585, 44.9987, 59.0889, 80.1317, 122.325, 215.095, 412.76", \
            "52.2953, 66.4346, 86.9678, 116.128, 158.845, 243.016, 428.481", \
            "78.3275, 98.4857, 128.367, 170.807, 230.132, 316.26, 484.324" \
          );
        }
        cell_fall (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "5.95073, 8.48625, 13.438, 23.2751, 42.7777, 82.0843, 160.578", \
            "7.48053, 10.0469, 15.0099, 24.8717, 44.4251, 83.4051, 161.997", \
            "10.222, 13.1281, 18.1402, 28.0248, 47.6486, 86.6787, 164.658", \
            "14.0792, 18.241, 24.3537, 34.3099, 53.9949, 93.1761, 171.235", \
            "19.3321, 25.3735, 34.1734, 46.7333, 66.651, 105.92, 184.212", \
            "26.3034, 35.0742, 47.8731, 66.0013, 91.4737, 131.33, 209.76", \
            "35.2915, 47.8316, 66.3587, 92.7566, 129.594, 180.956, 260.672", \
            "46.4262, 64.1606, 90.6254, 128.812, 182.484, 256.785, 359.857" \
          );
        }
        fall_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "6.92136, 11.9587, 21.8664, 41.7233, 81.5302, 161.144, 320.293", \
            "7.77487, 12.1678, 21.8859, 41.7409, 81.5567, 161.111, 320.422", \
            "9.74525, 13.7483, 22.689, 41.8964, 81.5427, 161.195, 320.3", \
            "13.8421, 17.9961, 26.0459, 43.8532, 81.9735, 161.102, 320.422", \
            "20.421, 25.9085, 34.7841, 50.8769, 86.2862, 162.278, 320.438", \
            "30.7499, 38.53, 50.311, 68.4703, 100.68, 171.254, 322.856", \
            "47.0695, 58.306, 74.8386, 99.1581, 135.939, 200.407, 341.004", \
            "73.4468, 89.6799, 113.506, 147.577, 196.896, 270.76, 399.85" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.61385;
      rise_capacitance : 0.612967;
      fall_capacitance : 0.614733;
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
        cell_rise (delay_template_9x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.3083, 14.6735, 23.3153, 40.5352, 74.7944, 143.622, 281.114", \
            "11.6436, 16.021, 24.6822, 41.9249, 76.3903, 144.682, 282.435", \
            "14.0008, 18.406, 27.0896, 44.3634, 78.7832, 147.628, 284.268", \
            "17.792, 22.9203, 31.7928, 49.1099, 83.5765, 152.33, 289.794", \
            "23.0273, 29.6802, 40.4758, 58.5259, 93.0733, 161.909, 299.373", \
            "29.5389, 38.8495, 53.2022, 75.5234, 111.964, 180.967, 318.536", \
            "36.9577, 50.1237, 70.2317, 100.162, 145.61, 218.839, 356.708", \
            "44.4638, 62.8187, 91.0829, 132.967, 194.104, 285.81, 432.6", \
            "48.9549, 74.4391, 113.947, 172.851, 258.469, 382.065, 566.25" \
          );
        }
        rise_transition (delay_template_9x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "15.0057, 24.1857, 42.5702, 79.3644, 152.978, 300.16, 594.59", \
            "15.0639, 24.1821, 42.5765, 79.3718, 152.986, 300.179, 594.529", \
            "16.133, 24.8742, 42.793, 79.376, 152.973, 300.198, 594.577", \
            "19.3275, 27.3943, 44.5111, 80.097, 152.987, 300.196, 594.609", \
            "26.1245, 34.4837, 50.2589, 84.0289, 154.785, 300.256, 594.635", \
            "37.634, 47.4624, 64.6988, 96.2813, 163.196, 304.174, 594.743", \
            "56.3406, 68.9563, 89.904, 125.208, 188.536, 321.666, 602.978", \
            "84.8643, 102.314, 130.153, 174.151, 246.093, 373.023, 638.721", \
            "129.49, 153.961, 192.519, 251.656, 342.273, 487.607, 741.864" \
          );
        }
        cell_fall (delay_template_9x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.83838, 13.6019, 21.0249, 35.7758, 65.0671, 123.968, 241.636", \
            "11.3667, 15.1526, 22.6042, 37.3744, 66.7188, 125.26, 243.009", \
            "14.4449, 18.251, 25.7231, 40.527, 69.9445, 128.568, 245.662", \
            "20.0412, 24.4562, 31.9858, 46.817, 76.2933, 135.058, 252.269", \
            "28.1304, 34.3972, 44.1424, 59.4524, 88.9647, 147.807, 265.267", \
            "39.6692, 48.601, 62.5085, 83.229, 114.357, 173.248, 290.817", \
            "56.2229, 68.8011, 88.6155, 118.27, 161.194, 224.163, 341.786", \
            "80.6137, 98.0543, 125.83, 168.014, 229.513, 317.013, 443.75", \
            "117.757, 141.743, 180.161, 239.106, 326.44, 451.837, 628.599" \
          );
        }
        fall_transition (delay_template_9x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "13.2444, 20.6182, 35.4484, 65.1937, 124.713, 243.67, 481.622", \
            "13.3843, 20.5901, 35.4447, 65.203, 124.697, 243.703, 481.547", \
            "14.686, 21.458, 35.7169, 65.1915, 124.714, 243.71, 481.637", \
            "18.57, 24.7053, 37.9435, 66.0165, 124.691, 243.7, 481.688", \
            "26.4774, 33.2409, 45.2591, 71.1243, 126.799, 243.723, 481.595", \
            "38.719, 47.7761, 62.2773, 86.559, 137.78, 248.514, 481.803", \
            "57.4749, 70.136, 89.8965, 120.261, 169.328, 271.02, 491.835", \
            "86.7848, 104.759, 132.443, 173.98, 236.191, 334.784, 537.788", \
            "133.339, 159.042, 198.313, 256.684, 342.005, 467.973, 665.734" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_9x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.1828, 14.6196, 23.3039, 40.541, 74.8288, 143.613, 281.092", \
            "11.5024, 15.9642, 24.6883, 41.965, 76.3005, 144.837, 282.35", \
            "14.2431, 18.6982, 27.4502, 44.7838, 79.1939, 147.793, 284.86", \
            "18.8472, 24.2739, 33.0962, 50.4467, 84.9291, 153.642, 290.78", \
            "24.8646, 32.496, 44.0366, 61.909, 96.4252, 165.233, 302.564", \
            "32.3077, 43.1633, 59.5603, 83.5094, 119.558, 188.383, 325.836", \
            "41.0174, 56.1327, 79.3877, 113.535, 162.41, 234.862, 372.279", \
            "50.3407, 71.0335, 103.289, 151.606, 221.39, 320.192, 465.463", \
            "58.1979, 86.342, 130.423, 197.319, 295.929, 437.037, 635.738" \
          );
        }
        rise_transition (delay_template_9x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "15.0213, 24.1903, 42.5712, 79.3647, 152.978, 300.157, 594.592", \
            "15.0745, 24.1703, 42.5766, 79.3727, 152.986, 300.183, 594.526", \
            "16.6842, 25.0797, 42.7381, 79.3805, 152.962, 300.199, 594.588", \
            "21.3079, 28.7885, 45.1513, 80.0817, 152.961, 300.176, 594.62", \
            "29.8074, 38.4528, 53.1895, 85.5256, 154.957, 300.186, 594.613", \
            "42.1396, 53.5514, 71.8171, 102.09, 166.347, 304.668, 594.644", \
            "60.9694, 76.6985, 101.067, 138.542, 199.948, 328.167, 604.098", \
            "90.2113, 112.014, 145.632, 196.064, 272.003, 395.71, 651.71", \
            "136.954, 166.979, 213.466, 283.126, 385.914, 539.022, 787.186" \
          );
        }
        cell_fall (delay_template_9x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.28276, 13.1086, 20.5704, 35.347, 64.6764, 123.551, 241.196", \
            "10.6798, 14.5604, 22.0875, 36.9086, 66.2946, 124.884, 242.624", \
            "13.6217, 17.5111, 25.1026, 39.9969, 69.4783, 128.15, 245.292", \
            "18.6685, 23.5107, 31.2329, 46.178, 75.7586, 134.589, 251.844", \
            "25.8547, 32.7295, 43.0522, 58.6739, 88.319, 147.265, 264.8", \
            "36.0625, 45.854, 60.6033, 82.027, 113.565, 172.591, 290.278", \
            "50.6515, 64.4671, 85.4927, 116.2, 159.932, 223.351, 341.131", \
            "71.8441, 91.1519, 120.775, 164.553, 227.314, 315.699, 442.926", \
            "103.294, 130.124, 171.498, 233.101, 322.538, 449.458, 627.233" \
          );
        }
        fall_transition (delay_template_9x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.4865, 18.9434, 33.7979, 63.5062, 122.974, 241.884, 479.757", \
            "11.6086, 18.9696, 33.8001, 63.4935, 122.986, 241.919, 479.769", \
            "13.0731, 19.733, 33.8951, 63.5066, 122.974, 241.95, 479.805", \
            "17.2552, 23.094, 36.1505, 64.2018, 122.989, 241.907, 479.879", \
            "24.9507, 31.8147, 43.6593, 69.3041, 124.991, 241.959, 479.746", \
            "36.6596, 46.0069, 60.7852, 84.9259, 135.932, 246.653, 479.946", \
            "54.9316, 68.0185, 88.1617, 118.757, 167.657, 269.165, 489.895", \
            "83.6674, 102.281, 130.457, 172.356, 234.682, 333.173, 535.873", \
            "129.801, 156.451, 196.369, 255.131, 340.699, 466.511, 664.06" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.32501;
      rise_capacitance : 0.323821;
      fall_capacitance : 0.326199;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.354366;
      rise_capacitance : 0.354133;
      fall_capacitance : 0.3546;
    }
  }
}
