library (racorr_R_mean_ss_0p63v_100c) {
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
  cell (INVx1_ASAP7_75t_R) {
    area : 0.04374;
    cell_leakage_power : 536.74;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 268.084;
      when : "(!A)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 805.397;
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
        cell_rise (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "9.96887, 14.8863, 24.5125, 43.6021, 81.8993, 158.784, 312.485", \
            "11.4323, 16.3856, 26.081, 45.2513, 83.3442, 159.908, 313.621", \
            "14.4981, 19.4475, 29.194, 48.4599, 86.6997, 162.841, 315.933", \
            "19.9494, 25.7164, 35.4692, 54.7993, 93.1959, 169.609, 321.882", \
            "27.1498, 35.7299, 48.0236, 67.4962, 106.001, 182.689, 335.463", \
            "36.2012, 48.8779, 67.1236, 92.541, 131.593, 208.441, 361.64", \
            "47.0147, 65.2364, 92.0749, 129.805, 181.543, 259.755, 413.207", \
            "59.2083, 84.6301, 122.985, 178.331, 255.066, 359.401, 515.872", \
            "71.3019, 106.127, 159.444, 238.3, 350.582, 505.278, 714.722" \
          );
        }
        rise_transition (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "14.4878, 25.0033, 46.0466, 88.1421, 172.327, 340.712, 677.432", \
            "14.5221, 24.9997, 46.0468, 88.1471, 172.318, 340.697, 677.455", \
            "16.0214, 25.6881, 46.1052, 88.1436, 172.338, 340.71, 677.433", \
            "20.8724, 29.3797, 48.2401, 88.5817, 172.327, 340.719, 677.383", \
            "31.1992, 39.6731, 56.3245, 93.5277, 173.609, 340.712, 677.446", \
            "46.4981, 59.0653, 77.3185, 110.341, 184.147, 343.634, 677.356", \
            "69.3237, 87.835, 114.532, 152.323, 218.261, 365.269, 683.571", \
            "104.073, 130.813, 170.048, 225.242, 302.187, 434.19, 727.678", \
            "159.046, 196.86, 253.251, 334.094, 446.665, 601.81, 866.079" \
          );
        }
        cell_fall (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "8.40938, 12.2604, 19.7952, 34.7434, 64.7781, 125.248, 246.111", \
            "9.98591, 13.8758, 21.4759, 36.4941, 66.3278, 126.404, 247.313", \
            "13.2267, 17.1356, 24.7896, 39.9021, 69.8908, 129.536, 249.674", \
            "18.6646, 23.6547, 31.4395, 46.6195, 76.761, 136.688, 255.97", \
            "26.383, 33.7458, 44.3207, 60.0463, 90.2925, 150.492, 270.325", \
            "37.2809, 48.1397, 63.7666, 85.6103, 117.32, 177.658, 297.926", \
            "52.5836, 68.4039, 91.4293, 123.713, 168.163, 231.809, 352.284", \
            "74.2101, 96.8738, 130.345, 177.865, 243.537, 333.136, 460.578", \
            "105.31, 137.245, 185.031, 253.996, 350.509, 482.84, 662.655" \
          );
        }
        fall_transition (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "10.4274, 17.9983, 33.1527, 63.4682, 124.115, 245.339, 487.799", \
            "10.5375, 17.9916, 33.1443, 63.471, 124.088, 245.345, 487.757", \
            "11.9599, 18.7686, 33.2967, 63.4728, 124.093, 245.296, 487.794", \
            "16.4353, 22.283, 35.529, 64.1449, 124.085, 245.329, 487.789", \
            "24.8124, 31.613, 43.2176, 69.2003, 125.881, 245.285, 487.806", \
            "38.3236, 47.6845, 61.8981, 85.2574, 136.592, 249.414, 487.71", \
            "60.0632, 73.5891, 93.3624, 122.475, 169.352, 271.49, 496.331", \
            "95.1, 115.223, 143.894, 184.63, 243.59, 337.458, 541.36", \
            "152.48, 182.466, 225.128, 284.301, 367.053, 485.869, 673.746" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.574036;
      rise_capacitance : 0.573994;
      fall_capacitance : 0.574078;
    }
  }
  cell (NAND2xp5_ASAP7_75t_R) {
    area : 0.05832;
    cell_leakage_power : 428.984;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 112.161;
      when : "(!A * !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 267.869;
      when : "(A * !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 261.853;
      when : "(!A * B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1074.05;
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
            "11.2588, 14.9469, 22.181, 36.4841, 65.2098, 122.928, 238.304", \
            "12.7276, 16.4513, 23.7448, 38.135, 66.6942, 124.085, 239.422", \
            "15.7866, 19.5227, 26.8642, 41.3443, 70.0363, 127.116, 241.859", \
            "21.6567, 25.8055, 33.1615, 47.6981, 76.527, 133.841, 248.011", \
            "29.921, 36.0219, 45.5408, 60.4673, 89.3754, 146.903, 261.423", \
            "40.8595, 49.7507, 63.7291, 84.4558, 115.043, 172.701, 287.582", \
            "55.1893, 67.7797, 87.9712, 118.369, 161.93, 224.153, 339.216", \
            "74.2282, 91.5321, 119.757, 163.351, 227.114, 316.568, 442.137" \
          );
        }
        rise_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "15.8068, 23.7184, 39.5392, 71.1709, 134.387, 260.773, 513.435", \
            "15.8143, 23.7183, 39.5427, 71.1839, 134.381, 260.774, 513.454", \
            "17.0467, 24.4191, 39.6979, 71.1823, 134.421, 260.773, 513.437", \
            "21.488, 28.0543, 42.161, 72.089, 134.441, 260.769, 513.433", \
            "31.5788, 38.1333, 50.6168, 77.9795, 136.959, 260.827, 513.29", \
            "46.8252, 56.4131, 71.2704, 95.974, 149.734, 266.707, 513.52", \
            "69.3356, 83.3228, 104.998, 136.85, 186.737, 293.353, 526.084", \
            "103.344, 123.386, 154.771, 201.198, 267.696, 368.256, 580.653" \
          );
        }
        cell_fall (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.3619, 13.8306, 20.6695, 34.2377, 61.5282, 116.389, 226.12", \
            "11.7463, 15.2582, 22.1625, 35.8157, 62.9323, 117.396, 227.255", \
            "14.2321, 17.7691, 24.7313, 38.4978, 65.8062, 120.11, 230.716", \
            "18.3605, 22.4756, 29.6542, 43.4807, 70.9477, 125.618, 234.31", \
            "24.4873, 29.8467, 38.6502, 53.3972, 80.9458, 135.776, 244.98", \
            "32.7166, 40.4476, 52.4018, 70.8918, 100.9, 155.849, 265.37", \
            "43.1181, 54.4853, 71.8186, 97.3145, 135.341, 195.841, 305.602", \
            "56.5883, 72.7295, 97.7202, 134.455, 187.108, 264.175, 385.59" \
          );
        }
        fall_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.7729, 19.7541, 33.71, 61.6325, 117.462, 229.191, 452.56", \
            "12.7873, 19.7547, 33.7115, 61.6231, 117.473, 229.157, 452.634", \
            "13.4936, 20.2025, 33.8522, 61.6141, 117.485, 229.154, 452.649", \
            "16.1876, 22.3597, 35.3984, 62.3867, 117.519, 229.147, 452.561", \
            "22.3234, 28.8617, 40.863, 66.1691, 119.531, 229.456, 452.572", \
            "34.0403, 41.4731, 54.6489, 78.511, 128.103, 233.913, 453.339", \
            "55.5153, 64.6707, 80.1026, 106.572, 154.151, 252.089, 462.977", \
            "90.6184, 103.567, 124.175, 156.776, 210.562, 305.442, 500.482" \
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
            "10.4035, 14.2089, 21.532, 35.9101, 64.6857, 122.367, 237.746", \
            "11.7597, 15.6074, 23.0229, 37.5068, 66.1392, 123.594, 238.904", \
            "14.7249, 18.5501, 26.0205, 40.6245, 69.4072, 126.577, 241.384", \
            "20.0966, 24.7086, 32.1753, 46.8473, 75.809, 133.216, 247.474", \
            "27.2557, 34.0234, 44.2009, 59.4609, 88.5102, 146.179, 260.799", \
            "36.5804, 46.4219, 61.3786, 82.9571, 114.024, 171.826, 286.845", \
            "48.5692, 62.4834, 84.0792, 115.757, 160.317, 223.109, 338.34", \
            "63.9342, 83.1394, 113.424, 158.921, 224.272, 314.862, 441.075" \
          );
        }
        rise_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "13.8037, 21.6941, 37.4771, 69.0599, 132.21, 258.502, 511.108", \
            "13.7982, 21.6933, 37.4823, 69.0552, 132.222, 258.522, 511.098", \
            "15.0944, 22.3199, 37.564, 69.0764, 132.211, 258.53, 511.097", \
            "19.9221, 26.1705, 40.0357, 69.8602, 132.231, 258.541, 511.102", \
            "30.0926, 36.8186, 48.7547, 75.8082, 134.624, 258.463, 510.955", \
            "44.7067, 54.681, 69.8321, 94.0872, 147.516, 264.295, 511.175", \
            "66.5431, 81.0084, 103.106, 135.282, 184.809, 290.992, 523.684", \
            "100.158, 120.715, 152.625, 199.437, 266.153, 366.3, 578.323" \
          );
        }
        cell_fall (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.0683, 13.6099, 20.5039, 34.1272, 61.4366, 116.317, 226.05", \
            "11.39, 14.9872, 21.9622, 35.6678, 62.8418, 117.411, 227.118", \
            "14.2305, 17.8432, 24.8836, 38.6951, 66.007, 120.31, 229.412", \
            "19.1565, 23.6569, 30.8325, 44.7102, 72.1787, 126.728, 235.304", \
            "25.8961, 32.3018, 42.1079, 56.8733, 84.4044, 139.165, 248.131", \
            "35.0209, 44.1624, 58.1996, 78.854, 108.975, 163.779, 273.073", \
            "47.1806, 60.0875, 80.1055, 109.725, 152.238, 213.129, 322.444", \
            "63.1839, 81.2117, 109.419, 151.591, 212.563, 298.847, 421.273" \
          );
        }
        fall_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.7745, 19.7515, 33.7044, 61.6353, 117.471, 229.199, 452.561", \
            "12.7711, 19.7486, 33.7155, 61.6477, 117.496, 229.186, 452.65", \
            "14.0459, 20.43, 33.8369, 61.6513, 117.529, 229.213, 452.605", \
            "18.4788, 24.0232, 36.2629, 62.5538, 117.541, 229.257, 452.598", \
            "26.666, 33.3706, 44.3709, 68.2701, 120.105, 229.369, 452.612", \
            "39.6394, 48.2588, 62.313, 85.2643, 132.406, 235.171, 452.949", \
            "60.9774, 72.7615, 91.2884, 120.331, 166.936, 260.551, 465.337", \
            "95.7558, 112.665, 138.446, 177.157, 236.265, 330.29, 517.089" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.448253;
      rise_capacitance : 0.453654;
      fall_capacitance : 0.442852;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.479956;
      rise_capacitance : 0.479924;
      fall_capacitance : 0.479989;
    }
  }
  cell (NOR2xp33_ASAP7_75t_R) {
    area : 0.05832;
    cell_leakage_power : 361.372;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 179.272;
      when : "(!A * !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 522.774;
      when : "(A * !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 537.457;
      when : "(!A * B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 205.987;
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
            "15.8709, 23.02, 37.2546, 65.8578, 123.141, 237.569, 466.352", \
            "17.2493, 24.4509, 38.6774, 66.9907, 124.072, 238.643, 467.451", \
            "19.6075, 26.8885, 41.2452, 69.6561, 126.851, 241.538, 469.242", \
            "23.9297, 31.3385, 45.7921, 74.4133, 131.185, 244.633, 474.077", \
            "29.7845, 39.1042, 54.6012, 83.3621, 140.484, 254.081, 481", \
            "36.672, 49.2448, 69.1343, 101.076, 158.478, 272.56, 499.494", \
            "43.1762, 60.7289, 87.808, 129.074, 193.916, 308.568, 536.495", \
            "46.7194, 71.0549, 108.651, 164.914, 248.947, 379.467, 608.604", \
            "40.3761, 73.8841, 126.142, 204.465, 319.086, 488.51, 750.144" \
          );
        }
        rise_transition (delay_template_9x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "24.6162, 39.9781, 70.6914, 132.177, 255.092, 500.942, 992.652", \
            "24.6193, 39.976, 70.6979, 132.175, 255.102, 500.881, 992.619", \
            "25.1026, 40.1062, 70.7044, 132.173, 255.098, 500.955, 992.479", \
            "27.7526, 42.0687, 71.6725, 132.182, 255.03, 500.944, 992.238", \
            "35.8435, 48.7074, 76.5102, 135.012, 255.645, 500.917, 992.692", \
            "50.7572, 65.3703, 91.4329, 145.981, 261.868, 502.457, 992.372", \
            "75.833, 93.7541, 124.365, 177.132, 284.847, 515.62, 996.032", \
            "114.712, 138.886, 178.05, 241.323, 348.468, 563.032, 1022.81", \
            "175.984, 209.231, 262.459, 344.481, 474.941, 690.628, 1118.23" \
          );
        }
        cell_fall (delay_template_9x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "14.053, 19.7326, 30.9755, 53.6644, 99.3315, 190.51, 372.786", \
            "15.6433, 21.3894, 32.649, 55.0168, 100.228, 191.588, 373.929", \
            "18.8732, 24.6875, 36.0684, 58.4822, 103.203, 193.379, 376.146", \
            "25.4732, 31.3273, 42.8015, 65.4181, 110.173, 199.559, 381.575", \
            "36.5139, 44.2061, 56.2748, 79.0081, 124.124, 213.531, 392.292", \
            "52.8854, 64.0182, 81.0498, 106.236, 151.535, 241.507, 420.236", \
            "77.3449, 93.284, 117.947, 154.213, 206.087, 296.385, 476.031", \
            "115.068, 137.497, 172.633, 224.987, 299.992, 405.441, 585.569", \
            "175.549, 206.61, 255.81, 330.126, 438.171, 590.728, 803.129" \
          );
        }
        fall_transition (delay_template_9x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "19.8368, 31.2681, 54.1063, 99.7017, 191.035, 373.562, 738.259", \
            "19.8234, 31.2332, 54.0821, 99.6791, 190.983, 373.424, 738.331", \
            "20.385, 31.3737, 54.0411, 99.6876, 190.912, 373.361, 737.948", \
            "23.5138, 33.5797, 55.0124, 99.7799, 190.871, 373.23, 736.849", \
            "32.3567, 41.2459, 60.6649, 102.678, 191.27, 373.196, 737.546", \
            "48.2179, 59.2793, 77.3203, 115.131, 197.889, 374.302, 737.628", \
            "73.3471, 88.6931, 112.472, 149.475, 223.867, 388.343, 740.131", \
            "113.167, 134.997, 168.441, 218.461, 294.115, 441.744, 770.186", \
            "177.9, 209.425, 257.128, 327.107, 429.938, 582.509, 877.586" \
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
            "15.9087, 23.1267, 37.3914, 65.9942, 123.265, 237.679, 466.457", \
            "17.0466, 24.3536, 38.6451, 67.0433, 124.091, 238.599, 467.412", \
            "19.5188, 26.889, 41.3102, 69.7454, 127.026, 240.372, 469.374", \
            "24.7614, 32.1375, 46.6178, 75.2476, 131.919, 245.153, 475.324", \
            "31.8375, 41.9465, 57.413, 86.1123, 143.134, 256.411, 482.837", \
            "40.1908, 54.5112, 76.1416, 108.035, 165.186, 278.93, 505.265", \
            "48.6771, 68.7489, 99.432, 144.384, 209.281, 323.294, 550.4", \
            "54.9512, 82.4758, 125.288, 189.057, 280.748, 411.613, 639.225", \
            "53.3614, 90.7259, 149.376, 238.07, 367.823, 552.952, 815.705" \
          );
        }
        rise_transition (delay_template_9x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "24.6308, 39.9935, 70.6979, 132.184, 255.103, 500.952, 992.65", \
            "24.6173, 39.9786, 70.7079, 132.204, 255.134, 500.906, 992.595", \
            "25.2479, 40.0564, 70.71, 132.222, 255.057, 500.999, 992.44", \
            "29.3072, 42.885, 71.7954, 132.192, 255.138, 501.012, 992.181", \
            "40.1907, 52.0018, 78.4758, 135.536, 255.54, 500.919, 992.627", \
            "56.5088, 72.4162, 97.6055, 149.778, 262.938, 501.985, 992.376", \
            "81.6435, 102.913, 136.201, 188.385, 292.344, 517.718, 994.654", \
            "120.97, 150.066, 194.96, 263.536, 369.91, 577.083, 1027.26", \
            "183.559, 223.66, 285.539, 378.631, 518.576, 732.475, 1148.09" \
          );
        }
        cell_fall (delay_template_9x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "13.454, 19.2111, 30.5015, 53.2219, 98.7624, 189.744, 371.704", \
            "14.9232, 20.798, 32.1544, 54.5983, 99.7982, 190.95, 372.913", \
            "17.9868, 23.9488, 35.4644, 57.9945, 102.812, 192.907, 375.35", \
            "24.3831, 30.4015, 42.034, 64.8034, 109.658, 199.085, 380.944", \
            "34.4387, 42.7938, 55.297, 78.2192, 123.491, 213.031, 391.897", \
            "49.3416, 61.4309, 79.3858, 105.21, 150.713, 240.865, 419.739", \
            "71.6304, 88.9492, 114.937, 152.32, 205.017, 295.539, 475.403", \
            "105.777, 130.295, 167.515, 221.568, 297.951, 404.337, 584.74", \
            "159.862, 194.132, 246.608, 323.957, 434.323, 588.488, 802.036" \
          );
        }
        fall_transition (delay_template_9x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "17.4316, 28.8151, 51.5484, 97.1232, 188.157, 370.246, 734.379", \
            "17.3933, 28.7689, 51.5115, 97.1042, 188.19, 370.205, 734.408", \
            "17.8084, 28.7703, 51.5234, 97.102, 188.187, 370.323, 734.335", \
            "21.0622, 30.9477, 52.3023, 97.0644, 188.197, 370.354, 733.642", \
            "30.268, 38.8113, 57.8701, 99.8976, 188.562, 370.394, 734.717", \
            "45.53, 56.8663, 74.8406, 112.163, 194.808, 371.355, 734.526", \
            "69.7808, 85.6162, 109.821, 147.086, 220.965, 385.087, 736.619", \
            "108.75, 131.308, 165.467, 215.805, 291.34, 438.345, 766.147", \
            "171.988, 204.879, 253.665, 324.278, 427.072, 579.518, 873.544" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.31007;
      rise_capacitance : 0.309384;
      fall_capacitance : 0.310756;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.336666;
      rise_capacitance : 0.336627;
      fall_capacitance : 0.336705;
    }
  }
  cell (HB1xp67_ASAP7_75t_R) {
    area : 0.05832;
    cell_leakage_power : 537.242;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 627.128;
      when : "(!A)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 447.355;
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
        cell_rise (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "23.8549, 27.9954, 35.5667, 50.0912, 78.9363, 136.888, 252.868", \
            "25.3794, 29.528, 37.1286, 51.6871, 80.3806, 138.017, 253.871", \
            "28.5105, 32.6506, 40.2724, 54.9141, 83.7603, 141.164, 255.992", \
            "34.8476, 38.9756, 46.6063, 61.2907, 90.1301, 147.313, 261.154", \
            "45.6481, 49.8985, 57.6014, 72.3019, 101.251, 158.777, 273.059", \
            "61.2474, 65.7497, 73.617, 88.4419, 117.493, 175.169, 290.218", \
            "83.3655, 88.4959, 96.8005, 111.687, 140.703, 198.562, 313.788", \
            "114.315, 120.603, 130.081, 145.552, 174.631, 232.453, 347.951" \
          );
        }
        rise_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "15.6438, 23.166, 38.4854, 69.567, 132.318, 258.296, 510.526", \
            "15.658, 23.1658, 38.4841, 69.5652, 132.324, 258.29, 510.571", \
            "15.678, 23.1947, 38.5012, 69.576, 132.331, 258.341, 510.568", \
            "15.8412, 23.3062, 38.5687, 69.6, 132.339, 258.337, 510.541", \
            "17.3286, 24.4313, 39.2931, 70.0173, 132.497, 258.425, 510.654", \
            "20.3052, 26.9482, 41.2249, 71.3151, 133.258, 258.762, 510.658", \
            "25.7313, 31.8695, 45.0112, 73.8842, 134.782, 259.592, 511.276", \
            "34.3747, 40.6019, 52.651, 79.4494, 138.266, 261.645, 512.292" \
          );
        }
        cell_fall (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "26.7268, 30.4435, 36.8376, 48.5296, 71.2874, 116.64, 207.826", \
            "28.1213, 31.8479, 38.2715, 49.9937, 72.6238, 117.857, 209.013", \
            "31.0697, 34.7954, 41.2413, 53.0224, 75.7893, 120.944, 211.687", \
            "37.1916, 40.9213, 47.4006, 59.2665, 82.1997, 127.566, 217.577", \
            "48.1065, 52.0152, 58.6093, 70.517, 93.4784, 138.876, 228.991", \
            "62.7293, 67.0405, 74.1186, 86.4535, 109.708, 155.223, 246.066", \
            "81.2127, 86.1553, 93.9369, 106.798, 130.242, 176.038, 266.988", \
            "103.577, 109.428, 118.362, 132.295, 156.296, 202.09, 293.155" \
          );
        }
        fall_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "13.8969, 19.3859, 30.3213, 52.4104, 97.2096, 187.619, 369.305", \
            "13.9033, 19.3986, 30.3268, 52.4094, 97.2205, 187.682, 369.409", \
            "13.9293, 19.4182, 30.3318, 52.3958, 97.2283, 187.654, 369.498", \
            "14.0492, 19.5135, 30.3808, 52.4269, 97.1911, 187.74, 369.497", \
            "15.7454, 20.918, 31.4103, 53.0345, 97.4992, 187.863, 369.591", \
            "19.3096, 24.3358, 34.4603, 55.4326, 99.0507, 188.69, 369.633", \
            "24.9437, 29.7836, 39.3532, 59.382, 102.01, 190.416, 370.629", \
            "33.2414, 38.2124, 47.4834, 66.1723, 106.983, 193.72, 372.646" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.299898;
      rise_capacitance : 0.300078;
      fall_capacitance : 0.299719;
    }
  }
}
