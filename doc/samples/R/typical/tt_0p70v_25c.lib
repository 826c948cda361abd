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
            "6.75217, 9.77004, 15.6683, 27.3208, 50.5377, 97.2833, 190.627", \
            "8.27111, 11.2969, 17.2335, 28.9451, 52.2148, 98.6136, 192.088", \
            "11.2793, 14.4408, 20.3863, 32.1505, 55.5089, 101.993, 194.769", \
            "15.6587, 20.1652, 26.7766, 38.5733, 61.9982, 108.632, 201.54", \
            "21.6629, 28.2937, 37.8516, 51.447, 74.9429, 121.677, 214.858", \
            "29.6371, 39.3344, 53.425, 73.1712, 100.783, 147.678, 241.004", \
            "40.185, 53.971, 74.4903, 103.596, 143.786, 199.446, 293.134", \
            "54.244, 73.372, 102.393, 144.684, 203.898, 284.989, 396.757" \
          );
        }
        rise_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "8.85886, 15.2444, 28.0286, 53.5898, 104.706, 206.902, 411.327", \
            "9.32285, 15.3871, 28.0289, 53.5924, 104.715, 206.919, 411.379", \
            "11.2914, 16.7779, 28.66, 53.6256, 104.695, 206.96, 411.309", \
            "16.2355, 21.1046, 31.8105, 55.2753, 104.969, 206.917, 411.408", \
            "23.8589, 30.5299, 40.788, 61.9713, 108.571, 207.548, 411.476", \
            "35.2836, 44.9431, 59.071, 80.1317, 122.325, 215.095, 412.76", \
            "52.2953, 66.4346, 86.9678, 116.128, 158.845, 243.016, 428.481", \
            "78.3275, 98.4857, 128.367, 170.807, 230.132, 316.26, 484.324" \
          );
        }
        cell_fall (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "6.02513, 8.55216, 13.497, 23.2855, 42.7777, 82.0843, 160.578", \
            "7.51256, 10.0608, 15.0433, 24.8806, 44.4251, 83.4051, 161.997", \
            "10.249, 13.1362, 18.1425, 28.0256, 47.6486, 86.6787, 164.658", \
            "14.0929, 18.2515, 24.3572, 34.3099, 53.9949, 93.1761, 171.235", \
            "19.35, 25.3942, 34.1836, 46.7333, 66.651, 105.92, 184.212", \
            "26.317, 35.0726, 47.8758, 66.0013, 91.4737, 131.33, 209.76", \
            "35.2915, 47.8316, 66.3587, 92.7566, 129.594, 180.956, 260.672", \
            "46.4262, 64.1606, 90.6254, 128.812, 182.484, 256.785, 359.857" \
          );
        }
        fall_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "6.90147, 11.8701, 21.8183, 41.7302, 81.5302, 161.144, 320.293", \
            "7.45689, 12.0974, 21.8273, 41.7361, 81.5567, 161.111, 320.422", \
            "9.42096, 13.5746, 22.6642, 41.8526, 81.5427, 161.195, 320.3", \
            "13.6458, 17.8822, 25.9693, 43.8532, 81.9735, 161.102, 320.422", \
            "20.2183, 25.869, 34.7753, 50.8769, 86.2862, 162.278, 320.438", \
            "30.6377, 38.4595, 50.292, 68.4703, 100.68, 171.254, 322.856", \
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
      capacitance : 0.615049;
      rise_capacitance : 0.615029;
      fall_capacitance : 0.61507;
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
            "10.3548, 14.7168, 23.3461, 40.5418, 74.7944, 143.622, 281.114", \
            "11.6207, 16.0037, 24.6766, 41.9211, 76.3903, 144.682, 282.435", \
            "13.9916, 18.3886, 27.0867, 44.3595, 78.7832, 147.628, 284.268", \
            "17.7878, 22.9106, 31.7919, 49.1099, 83.5765, 152.33, 289.794", \
            "23.0292, 29.6798, 40.4741, 58.5259, 93.0733, 161.909, 299.373", \
            "29.5449, 38.8506, 53.202, 75.5234, 111.964, 180.967, 318.536", \
            "36.9584, 50.125, 70.2317, 100.162, 145.61, 218.839, 356.708", \
            "44.4638, 62.8187, 91.0829, 132.967, 194.104, 285.81, 432.6", \
            "48.9549, 74.4391, 113.947, 172.851, 258.469, 382.065, 566.25" \
          );
        }
        rise_transition (delay_template_9x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "14.9765, 24.1754, 42.5752, 79.3771, 152.978, 300.16, 594.59", \
            "15.052, 24.1785, 42.5737, 79.3695, 152.986, 300.179, 594.529", \
            "16.0495, 24.8128, 42.7708, 79.3686, 152.973, 300.198, 594.577", \
            "19.1769, 27.2972, 44.4845, 80.097, 152.987, 300.196, 594.609", \
            "25.9868, 34.4251, 50.213, 84.0289, 154.785, 300.256, 594.635", \
            "37.5996, 47.4125, 64.6827, 96.2813, 163.196, 304.174, 594.743", \
            "56.3517, 68.9671, 89.904, 125.208, 188.536, 321.666, 602.978", \
            "84.8643, 102.314, 130.153, 174.151, 246.093, 373.023, 638.721", \
            "129.49, 153.961, 192.519, 251.656, 342.273, 487.607, 741.864" \
          );
        }
        cell_fall (delay_template_9x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.93074, 13.6917, 21.0971, 35.7897, 65.0671, 123.968, 241.636", \
            "11.406, 15.1952, 22.6387, 37.3824, 66.7188, 125.26, 243.009", \
            "14.454, 18.2596, 25.7367, 40.5265, 69.9445, 128.568, 245.662", \
            "20.0496, 24.4609, 31.9927, 46.817, 76.2933, 135.058, 252.269", \
            "28.156, 34.4116, 44.1477, 59.4524, 88.9647, 147.807, 265.267", \
            "39.6836, 48.6073, 62.5124, 83.229, 114.357, 173.248, 290.817", \
            "56.2323, 68.7993, 88.6155, 118.27, 161.194, 224.163, 341.786", \
            "80.6137, 98.0543, 125.83, 168.014, 229.513, 317.013, 443.75", \
            "117.757, 141.743, 180.161, 239.106, 326.44, 451.837, 628.599" \
          );
        }
        fall_transition (delay_template_9x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "13.1109, 20.5525, 35.4361, 65.188, 124.713, 243.67, 481.622", \
            "13.2308, 20.562, 35.4311, 65.1909, 124.697, 243.703, 481.547", \
            "14.4874, 21.3398, 35.6421, 65.2006, 124.714, 243.71, 481.637", \
            "18.4509, 24.6207, 37.8738, 66.0165, 124.691, 243.7, 481.688", \
            "26.3637, 33.1634, 45.2067, 71.1243, 126.799, 243.723, 481.595", \
            "38.6065, 47.7016, 62.2576, 86.559, 137.78, 248.514, 481.803", \
            "57.4645, 70.1688, 89.8965, 120.261, 169.328, 271.02, 491.835", \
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
            "10.263, 14.6888, 23.3619, 40.5532, 74.8288, 143.613, 281.092", \
            "11.5171, 15.9816, 24.7134, 41.9705, 76.3005, 144.837, 282.35", \
            "14.2356, 18.6941, 27.4635, 44.7846, 79.1939, 147.793, 284.86", \
            "18.8552, 24.2733, 33.0939, 50.4467, 84.9291, 153.642, 290.78", \
            "24.8733, 32.5038, 44.0383, 61.909, 96.4252, 165.233, 302.564", \
            "32.3172, 43.1666, 59.5644, 83.5094, 119.558, 188.383, 325.836", \
            "41.0128, 56.1335, 79.3877, 113.535, 162.41, 234.862, 372.279", \
            "50.3407, 71.0335, 103.289, 151.606, 221.39, 320.192, 465.463", \
            "58.1979, 86.342, 130.423, 197.319, 295.929, 437.037, 635.738" \
          );
        }
        rise_transition (delay_template_9x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "14.975, 24.1757, 42.5754, 79.3771, 152.978, 300.157, 594.592", \
            "15.014, 24.1733, 42.573, 79.3707, 152.986, 300.183, 594.526", \
            "16.5494, 24.986, 42.7192, 79.3771, 152.962, 300.199, 594.588", \
            "21.1886, 28.7058, 45.1207, 80.0817, 152.961, 300.176, 594.62", \
            "29.7006, 38.4059, 53.1609, 85.5256, 154.957, 300.186, 594.613", \
            "42.0384, 53.5289, 71.8144, 102.09, 166.347, 304.668, 594.644", \
            "60.9621, 76.708, 101.067, 138.542, 199.948, 328.167, 604.098", \
            "90.2113, 112.014, 145.632, 196.064, 272.003, 395.71, 651.71", \
            "136.954, 166.979, 213.466, 283.126, 385.914, 539.022, 787.186" \
          );
        }
        cell_fall (delay_template_9x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.3256, 13.1642, 20.6227, 35.3511, 64.6764, 123.551, 241.196", \
            "10.6936, 14.5841, 22.1142, 36.9141, 66.2946, 124.884, 242.624", \
            "13.6268, 17.5233, 25.1123, 39.9965, 69.4783, 128.15, 245.292", \
            "18.686, 23.5188, 31.2319, 46.178, 75.7586, 134.589, 251.844", \
            "25.8738, 32.7366, 43.0514, 58.6739, 88.319, 147.265, 264.8", \
            "36.0757, 45.8644, 60.6039, 82.027, 113.565, 172.591, 290.278", \
            "50.6547, 64.4663, 85.4927, 116.2, 159.932, 223.351, 341.131", \
            "71.8441, 91.1519, 120.775, 164.553, 227.314, 315.699, 442.926", \
            "103.294, 130.124, 171.498, 233.101, 322.538, 449.458, 627.233" \
          );
        }
        fall_transition (delay_template_9x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.4625, 18.895, 33.7649, 63.5046, 122.974, 241.884, 479.757", \
            "11.4879, 18.8944, 33.7595, 63.5027, 122.986, 241.919, 479.769", \
            "12.8408, 19.5913, 33.897, 63.4982, 122.974, 241.95, 479.805", \
            "17.0976, 23.0088, 36.0839, 64.2018, 122.989, 241.907, 479.879", \
            "24.8026, 31.7817, 43.5963, 69.3041, 124.991, 241.959, 479.746", \
            "36.5915, 45.9885, 60.7861, 84.9259, 135.932, 246.653, 479.946", \
            "54.8997, 68.0393, 88.1617, 118.757, 167.657, 269.165, 489.895", \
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
      capacitance : 0.326635;
      rise_capacitance : 0.325956;
      fall_capacitance : 0.327314;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.356178;
      rise_capacitance : 0.356177;
      fall_capacitance : 0.356179;
    }
  }
}
