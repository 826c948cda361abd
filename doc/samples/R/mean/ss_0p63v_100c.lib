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
            "9.96887, 14.8842, 24.5063, 43.6021, 81.8798, 158.768, 312.485", \
            "11.4304, 16.382, 26.0759, 45.2408, 83.3393, 159.909, 313.65", \
            "14.493, 19.441, 29.1875, 48.4543, 86.7013, 162.856, 315.961", \
            "19.9354, 25.701, 35.4594, 54.7953, 93.1996, 169.625, 321.905", \
            "27.1498, 35.7128, 47.9886, 67.4962, 106.002, 182.695, 335.463", \
            "36.2189, 48.8649, 67.0793, 92.461, 131.559, 208.428, 361.674", \
            "47.0602, 65.2534, 92.0464, 129.704, 181.363, 259.707, 413.266", \
            "59.2633, 84.6798, 122.998, 178.245, 254.899, 359.154, 515.981", \
            "71.3019, 106.171, 159.504, 238.3, 350.582, 505.243, 714.722" \
          );
        }
        rise_transition (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "14.4878, 25.0066, 46.0519, 88.1421, 172.327, 340.692, 677.432", \
            "14.5402, 25.0071, 46.0528, 88.1427, 172.328, 340.692, 677.431", \
            "16.0368, 25.7049, 46.1183, 88.1431, 172.326, 340.701, 677.424", \
            "20.8855, 29.4073, 48.2664, 88.5994, 172.33, 340.7, 677.44", \
            "31.1992, 39.6959, 56.3328, 93.5277, 173.62, 340.691, 677.446", \
            "46.4974, 58.9969, 77.2407, 110.285, 184.143, 343.7, 677.455", \
            "69.2928, 87.7486, 114.422, 152.134, 218.267, 365.382, 683.79", \
            "104.061, 130.787, 169.943, 225.11, 301.82, 434.174, 727.959", \
            "159.046, 196.835, 253.244, 334.094, 446.222, 601.215, 866.079" \
          );
        }
        cell_fall (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "8.40938, 12.2595, 19.7953, 34.7434, 64.7811, 125.253, 246.111", \
            "9.98378, 13.8734, 21.4756, 36.4974, 66.3387, 126.421, 247.33", \
            "13.2207, 17.1298, 24.7872, 39.9059, 69.9037, 129.558, 249.697", \
            "18.6505, 23.6296, 31.4327, 46.622, 76.7697, 136.712, 256.004", \
            "26.383, 33.7301, 44.2878, 60.0463, 90.2883, 150.489, 270.325", \
            "37.294, 48.1288, 63.7246, 85.5362, 117.281, 177.631, 297.911", \
            "52.5994, 68.4117, 91.3931, 123.622, 167.998, 231.745, 352.305", \
            "74.2302, 96.8967, 130.314, 177.792, 243.362, 332.882, 460.653", \
            "105.31, 137.25, 185.059, 253.996, 350.509, 482.835, 662.655" \
          );
        }
        fall_transition (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "10.4274, 17.9936, 33.1523, 63.4682, 124.078, 245.328, 487.799", \
            "10.5395, 17.9972, 33.1547, 63.4681, 124.097, 245.319, 487.837", \
            "11.9652, 18.7945, 33.3307, 63.4581, 124.088, 245.347, 487.8", \
            "16.438, 22.3003, 35.5312, 64.1635, 124.083, 245.317, 487.845", \
            "24.8124, 31.592, 43.2183, 69.2003, 125.921, 245.362, 487.806", \
            "38.2984, 47.6479, 61.8177, 85.1923, 136.652, 249.478, 487.861", \
            "60.0519, 73.515, 93.2457, 122.281, 169.235, 271.576, 496.654", \
            "95.1737, 115.151, 143.828, 184.405, 243.268, 337.387, 541.484", \
            "152.48, 182.397, 224.963, 284.301, 366.721, 485.265, 673.746" \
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
            "11.2588, 14.9471, 22.1809, 36.4841, 65.2148, 122.934, 238.304", \
            "12.7286, 16.4518, 23.7462, 38.1388, 66.7061, 124.101, 239.439", \
            "15.7898, 19.5237, 26.8655, 41.3484, 70.0497, 127.143, 241.878", \
            "21.6567, 25.8016, 33.1618, 47.6981, 76.5329, 133.852, 248.011", \
            "29.9266, 36.0003, 45.4852, 60.4427, 89.3572, 146.901, 261.451", \
            "40.8872, 49.738, 63.672, 84.3455, 114.985, 172.666, 287.625", \
            "55.2385, 67.8016, 87.9436, 118.274, 161.726, 224.058, 339.233", \
            "74.2282, 91.5717, 119.862, 163.351, 227.001, 316.29, 442.137" \
          );
        }
        rise_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "15.8068, 23.7206, 39.5429, 71.1709, 134.388, 260.772, 513.435", \
            "15.838, 23.723, 39.5432, 71.1692, 134.39, 260.755, 513.465", \
            "17.0612, 24.4279, 39.7288, 71.1742, 134.395, 260.767, 513.44", \
            "21.488, 28.0594, 42.1683, 72.089, 134.407, 260.769, 513.433", \
            "31.5289, 38.0904, 50.6038, 77.9709, 136.955, 260.932, 513.446", \
            "46.7551, 56.3126, 71.1415, 95.9147, 149.73, 266.734, 514.2", \
            "69.3308, 83.3103, 104.832, 136.637, 186.674, 293.461, 526.308", \
            "103.344, 123.436, 154.623, 201.198, 267.36, 368.175, 580.653" \
          );
        }
        cell_fall (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.3619, 13.8306, 20.6664, 34.2377, 61.5368, 116.396, 226.12", \
            "11.7395, 15.2552, 22.1587, 35.8065, 63.015, 117.409, 227.276", \
            "14.2279, 17.764, 24.7255, 38.5037, 65.8302, 120.355, 228.968", \
            "18.3605, 22.4683, 29.648, 43.4807, 70.9438, 125.627, 234.31", \
            "24.4856, 29.8313, 38.623, 53.38, 80.9406, 135.794, 245.002", \
            "32.7255, 40.4358, 52.3633, 70.8305, 100.82, 155.845, 265.4", \
            "43.1485, 54.4867, 71.7905, 97.2492, 135.233, 195.725, 305.651", \
            "56.5883, 72.741, 97.6951, 134.455, 187.053, 264.121, 385.59" \
          );
        }
        fall_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.7729, 19.7453, 33.7123, 61.6325, 117.485, 229.161, 452.56", \
            "12.7825, 19.7477, 33.7072, 61.6329, 117.483, 229.169, 452.531", \
            "13.4884, 20.2036, 33.8594, 61.6396, 117.462, 229.197, 452.576", \
            "16.1876, 22.3527, 35.4101, 62.3867, 117.519, 229.195, 452.561", \
            "22.2994, 28.8482, 40.8335, 66.2039, 119.524, 229.475, 452.58", \
            "33.9965, 41.4506, 54.6005, 78.4703, 128.115, 234.003, 453.327", \
            "55.4382, 64.5751, 80.1071, 106.602, 154.123, 252.203, 462.983", \
            "90.6184, 103.62, 124.374, 156.776, 210.532, 305.516, 500.482" \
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
            "10.4035, 14.2108, 21.5325, 35.9101, 64.6877, 122.372, 237.746", \
            "11.7596, 15.6073, 23.0244, 37.5108, 66.1511, 123.61, 238.921", \
            "14.7259, 18.5494, 26.0205, 40.6288, 69.422, 126.599, 241.401", \
            "20.0966, 24.6701, 32.1737, 46.8473, 75.8129, 133.227, 247.474", \
            "27.2636, 34.0038, 44.1482, 59.4347, 88.4892, 146.176, 260.828", \
            "36.6058, 46.4184, 61.3248, 82.8477, 113.962, 171.793, 286.892", \
            "48.6082, 62.5076, 84.056, 115.659, 160.124, 223.017, 338.35", \
            "63.9342, 83.1655, 113.434, 158.921, 224.147, 314.602, 441.075" \
          );
        }
        rise_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "13.8037, 21.6985, 37.4845, 69.0599, 132.211, 258.51, 511.108", \
            "13.8096, 21.6993, 37.4849, 69.0588, 132.208, 258.512, 511.119", \
            "15.1067, 22.3302, 37.5678, 69.058, 132.207, 258.504, 511.11", \
            "19.9221, 26.1669, 40.0289, 69.8602, 132.209, 258.495, 511.102", \
            "30.0257, 36.7376, 48.7321, 75.7982, 134.62, 258.62, 511.109", \
            "44.6415, 54.5504, 69.6884, 94.0437, 147.436, 264.361, 511.884", \
            "66.4738, 80.9609, 103.035, 135.131, 184.76, 291.12, 523.825", \
            "100.158, 120.632, 152.489, 199.437, 265.903, 366.239, 578.323" \
          );
        }
        cell_fall (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.0683, 13.6101, 20.5059, 34.1272, 61.4457, 116.324, 226.05", \
            "11.3897, 14.9869, 21.9637, 35.6713, 62.8574, 117.425, 227.142", \
            "14.2296, 17.841, 24.8825, 38.6986, 66.0305, 120.346, 229.415", \
            "19.1565, 23.6431, 30.8284, 44.7102, 72.1814, 126.729, 235.304", \
            "25.9007, 32.286, 42.0689, 56.848, 84.385, 139.154, 248.137", \
            "35.025, 44.1452, 58.1578, 78.7698, 108.906, 163.741, 273.096", \
            "47.1875, 60.1073, 80.0859, 109.648, 152.076, 213.023, 322.461", \
            "63.1839, 81.2307, 109.447, 151.591, 212.475, 298.615, 421.273" \
          );
        }
        fall_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.7745, 19.7527, 33.7154, 61.6353, 117.483, 229.16, 452.561", \
            "12.7742, 19.7519, 33.7046, 61.6324, 117.485, 229.174, 452.529", \
            "14.0559, 20.4338, 33.8629, 61.6412, 117.468, 229.188, 452.55", \
            "18.4788, 24.0186, 36.2721, 62.5538, 117.479, 229.176, 452.598", \
            "26.6394, 33.354, 44.3376, 68.1957, 120.053, 229.316, 452.485", \
            "39.5899, 48.1634, 62.1744, 85.0973, 132.268, 235.223, 452.994", \
            "60.8998, 72.6391, 91.1475, 120.036, 166.781, 260.592, 465.471", \
            "95.7558, 112.546, 138.229, 177.157, 235.815, 329.938, 517.089" \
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
            "15.8709, 23.0186, 37.2496, 65.8578, 123.11, 237.54, 466.352", \
            "17.25, 24.4548, 38.6828, 66.9854, 124.1, 238.627, 467.44", \
            "19.6115, 26.8829, 41.2551, 69.6492, 127.185, 240.41, 469.278", \
            "23.9164, 31.3413, 45.7752, 74.3984, 131.259, 244.71, 474.113", \
            "29.7845, 39.0833, 54.5957, 83.3621, 140.542, 254.043, 481", \
            "36.728, 49.2428, 69.0777, 100.974, 158.438, 272.539, 499.521", \
            "43.3187, 60.8253, 87.7691, 128.944, 193.688, 308.592, 536.518", \
            "46.894, 71.2124, 108.774, 164.862, 248.731, 379.149, 608.847", \
            "40.3761, 74.0795, 126.327, 204.465, 319.054, 488.418, 750.144" \
          );
        }
        rise_transition (delay_template_9x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "24.6162, 39.9838, 70.7398, 132.177, 255.135, 500.975, 992.652", \
            "24.6257, 39.9848, 70.7263, 132.181, 255.076, 501.057, 992.745", \
            "25.1482, 40.1208, 70.7199, 132.183, 255.012, 500.89, 992.891", \
            "27.7979, 42.1304, 71.7101, 132.319, 255.19, 500.964, 992.513", \
            "35.8435, 48.7222, 76.5691, 135.012, 255.626, 501.016, 992.692", \
            "50.6568, 65.2593, 91.3434, 145.817, 261.859, 502.343, 993.156", \
            "75.6173, 93.5255, 123.856, 177.019, 284.783, 515.539, 995.8", \
            "114.747, 138.63, 177.452, 240.933, 348.005, 562.36, 1023.21", \
            "175.984, 210.275, 262.148, 344.481, 473.467, 689.105, 1118.23" \
          );
        }
        cell_fall (delay_template_9x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "14.053, 19.7344, 30.9795, 53.6644, 99.2849, 190.271, 372.786", \
            "15.6429, 21.3924, 32.6591, 55.0369, 100.221, 191.446, 373.387", \
            "18.8704, 24.6854, 36.0783, 58.5193, 103.228, 193.374, 375.833", \
            "25.4368, 31.3202, 42.8001, 65.4416, 110.206, 199.585, 381.471", \
            "36.5139, 44.1435, 56.2587, 79.0081, 124.142, 213.568, 392.292", \
            "52.8998, 63.939, 80.8586, 106.117, 151.447, 241.523, 420.62", \
            "77.4367, 93.2603, 117.735, 153.765, 205.718, 296.281, 476.315", \
            "115.192, 137.525, 172.524, 224.625, 299.309, 404.875, 585.967", \
            "175.549, 206.688, 255.869, 330.126, 437.981, 590.18, 803.129" \
          );
        }
        fall_transition (delay_template_9x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "19.8368, 31.2421, 54.0598, 99.7017, 190.768, 372.903, 738.259", \
            "19.8559, 31.2713, 54.0748, 99.6957, 190.845, 372.937, 737.146", \
            "20.4316, 31.4901, 54.1078, 99.6952, 190.88, 372.999, 737.357", \
            "23.5879, 33.711, 55.1594, 99.7682, 190.894, 373.126, 736.684", \
            "32.3567, 41.3209, 60.6992, 102.678, 191.371, 372.959, 737.546", \
            "48.3239, 59.1388, 77.2457, 115.027, 197.959, 374.412, 737.637", \
            "73.3172, 88.4598, 112.133, 149.187, 223.892, 388.401, 740.507", \
            "113.354, 135.137, 168.212, 217.678, 293.042, 441.289, 769.056", \
            "177.9, 209.241, 256.961, 327.107, 428.649, 580.999, 877.586" \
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
            "15.9087, 23.1276, 37.3897, 65.9942, 123.241, 237.655, 466.457", \
            "17.054, 24.3596, 38.6523, 67.0389, 124.122, 238.591, 467.394", \
            "19.5175, 26.8837, 41.3172, 69.7462, 126.059, 241.265, 469.391", \
            "24.7039, 32.1219, 46.6271, 75.2393, 132.001, 245.245, 475.362", \
            "31.8375, 41.9144, 57.3959, 86.1123, 143.147, 256.394, 482.837", \
            "40.2339, 54.4996, 76.0533, 107.959, 165.136, 278.985, 505.373", \
            "48.8098, 68.8223, 99.3714, 144.17, 209.067, 323.132, 550.643", \
            "55.1011, 82.6484, 125.36, 188.8, 280.305, 411.276, 639.185", \
            "53.3614, 90.967, 149.523, 238.07, 367.693, 552.555, 815.705" \
          );
        }
        rise_transition (delay_template_9x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "24.6308, 39.9934, 70.7508, 132.184, 255.13, 500.972, 992.65", \
            "24.6301, 39.9959, 70.7347, 132.187, 255.077, 501.061, 992.749", \
            "25.3109, 40.1006, 70.7186, 132.187, 255.348, 500.872, 992.893", \
            "29.3459, 42.9019, 71.9126, 132.26, 255.173, 500.949, 992.472", \
            "40.1907, 52.0509, 78.4544, 135.536, 255.519, 501.093, 992.627", \
            "56.3781, 72.2207, 97.4774, 149.745, 262.852, 502.115, 992.908", \
            "81.5256, 102.733, 136.128, 188.309, 292.395, 517.629, 995.233", \
            "120.714, 149.769, 195.179, 263.46, 369.733, 577.913, 1027.42", \
            "183.559, 222.746, 285.556, 378.631, 517.793, 732.977, 1148.09" \
          );
        }
        cell_fall (delay_template_9x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "13.454, 19.2135, 30.5078, 53.2219, 98.7814, 189.765, 371.704", \
            "14.9204, 20.798, 32.1645, 54.6183, 99.8497, 191.012, 372.956", \
            "17.98, 23.9447, 35.4734, 58.0266, 102.666, 193.907, 375.436", \
            "24.3077, 30.3891, 42.0299, 64.8273, 109.715, 199.189, 381.049", \
            "34.4387, 42.7192, 55.2798, 78.2192, 123.51, 213.069, 391.897", \
            "49.3756, 61.3633, 79.1853, 105.092, 150.635, 240.888, 419.878", \
            "71.687, 88.9427, 114.761, 151.93, 204.64, 295.452, 475.673", \
            "105.855, 130.356, 167.383, 221.296, 297.326, 403.769, 585.124", \
            "159.862, 194.269, 246.825, 323.957, 434.205, 588.057, 802.036" \
          );
        }
        fall_transition (delay_template_9x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "17.4316, 28.7983, 51.5979, 97.1232, 188.138, 370.201, 734.379", \
            "17.4356, 28.8276, 51.5976, 97.1454, 188.157, 370.318, 734.442", \
            "17.8993, 28.9234, 51.5752, 97.1553, 188.224, 370.198, 734.656", \
            "21.1777, 31.1024, 52.3901, 97.2245, 188.238, 370.371, 733.84", \
            "30.268, 38.9048, 57.9967, 99.8976, 188.669, 370.21, 734.717", \
            "45.5086, 56.8069, 74.8581, 112.305, 195.033, 371.611, 734.819", \
            "69.9239, 85.6415, 109.658, 146.781, 220.979, 385.462, 737.658", \
            "108.696, 131.387, 165.212, 215.185, 290.539, 438.216, 765.882", \
            "171.988, 203.984, 253.466, 324.278, 426.439, 578.626, 873.544" \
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
            "23.8549, 27.9963, 35.5697, 50.0912, 78.9378, 136.883, 252.868", \
            "25.3845, 29.5349, 37.1387, 51.6974, 80.4139, 138.094, 254.036", \
            "28.5202, 32.6612, 40.2874, 54.9302, 83.8119, 141.294, 256.346", \
            "34.8476, 38.9722, 46.6035, 61.2907, 90.2032, 147.563, 261.154", \
            "45.6018, 49.8406, 57.5377, 72.2455, 101.252, 158.886, 273.209", \
            "61.2027, 65.6986, 73.5584, 88.3817, 117.502, 175.258, 290.593", \
            "83.3542, 88.4653, 96.7576, 111.634, 140.711, 198.644, 313.982", \
            "114.315, 120.561, 130.065, 145.552, 174.617, 232.42, 347.951" \
          );
        }
        rise_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "15.6438, 23.1567, 38.4775, 69.567, 132.328, 258.302, 510.526", \
            "15.6401, 23.1743, 38.4866, 69.5836, 132.322, 258.333, 510.55", \
            "15.6733, 23.1882, 38.4924, 69.5843, 132.323, 258.33, 510.5", \
            "15.8412, 23.2964, 38.5348, 69.6, 132.327, 258.322, 510.541", \
            "17.3241, 24.4419, 39.3032, 70.0169, 132.485, 258.378, 510.551", \
            "20.3, 27.0292, 41.2749, 71.2383, 133.192, 258.72, 510.649", \
            "25.7283, 31.8539, 45.019, 73.7245, 134.941, 259.481, 511.141", \
            "34.3747, 40.5967, 52.5066, 79.4494, 138.188, 261.339, 512.292" \
          );
        }
        cell_fall (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "26.7268, 30.4537, 36.8597, 48.5296, 71.3093, 116.944, 207.826", \
            "28.1261, 31.8555, 38.2844, 50.015, 72.6435, 117.874, 209.014", \
            "31.0765, 34.8038, 41.2552, 53.0459, 75.8139, 120.978, 211.689", \
            "37.1916, 40.9193, 47.3996, 59.2665, 82.1973, 127.55, 217.577", \
            "48.0361, 51.9213, 58.5289, 70.4525, 93.3965, 138.786, 228.805", \
            "62.6514, 66.9515, 74.0229, 86.3674, 109.596, 155.107, 245.939", \
            "81.1849, 86.109, 93.8759, 106.742, 130.155, 175.968, 266.892", \
            "103.577, 109.427, 118.362, 132.295, 156.29, 202.085, 293.155" \
          );
        }
        fall_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "13.8969, 19.3891, 30.3162, 52.4104, 97.1559, 187.71, 369.305", \
            "13.9023, 19.3875, 30.3157, 52.3969, 97.1857, 187.634, 369.261", \
            "13.937, 19.4219, 30.3492, 52.4323, 97.1152, 187.704, 369.389", \
            "14.0492, 19.5202, 30.4089, 52.4269, 97.2264, 187.612, 369.497", \
            "15.6831, 20.8505, 31.3545, 52.9647, 97.4665, 187.819, 369.364", \
            "19.1788, 24.204, 34.3038, 55.3546, 99.0519, 188.576, 369.699", \
            "24.6561, 29.6222, 39.1969, 59.1575, 101.811, 190.463, 370.829", \
            "33.2414, 38.131, 47.2687, 66.1723, 106.843, 193.873, 372.646" \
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
