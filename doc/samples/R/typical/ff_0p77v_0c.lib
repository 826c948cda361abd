library (racorr_R_typical_ff_0p77v_0c) {
  comment : "typical view written by racorr char from its own ngspice runs";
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
  lu_table_template (delay_template_8x7_1) {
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
            "4.92318, 6.91859, 10.781, 18.3575, 33.5855, 64.3325, 125.812", \
            "6.38085, 8.36625, 12.2708, 19.9162, 35.0126, 65.4477, 126.893", \
            "8.60772, 11.2017, 15.2437, 22.965, 38.1899, 68.3421, 129.161", \
            "11.7408, 15.3786, 20.8018, 29.0009, 44.352, 74.7469, 134.99", \
            "16.051, 21.1908, 28.8586, 39.9875, 56.496, 87.1381, 147.823", \
            "22.0694, 29.1878, 39.9987, 55.7796, 78.3433, 111.467, 172.688", \
            "30.6932, 40.4073, 55.3422, 77.5643, 109.607, 155.056, 221.471" \
          );
        }
        rise_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "6.16057, 10.3308, 18.9428, 36.1641, 70.5715, 139.478, 277.145", \
            "7.03066, 10.8899, 19.124, 36.1464, 70.6022, 139.436, 277.261", \
            "9.3747, 12.802, 20.4358, 36.7541, 70.6027, 139.458, 277.21", \
            "13.2788, 17.464, 24.4097, 39.5213, 71.9806, 139.679, 277.194", \
            "19.0401, 24.693, 33.4443, 47.6748, 77.8195, 142.362, 277.673", \
            "27.8281, 35.6422, 47.4952, 65.3298, 94.1015, 154.259, 283.737", \
            "41.6906, 52.3319, 68.7558, 93.1011, 129.249, 187.174, 307.609" \
          );
        }
        cell_fall (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "4.58981, 6.36591, 9.80361, 16.5617, 30.1643, 57.6367, 112.576", \
            "5.90569, 7.73346, 11.2195, 18.0353, 31.5117, 58.6998, 113.601", \
            "7.73753, 10.2364, 14.0243, 20.9183, 34.5102, 61.4272, 115.764", \
            "10.1629, 13.6587, 18.876, 26.6057, 40.3307, 67.461, 121.25", \
            "13.2053, 18.1023, 25.4441, 36.1445, 51.7675, 79.149, 133.326", \
            "16.799, 23.6, 33.8974, 48.9979, 70.6778, 102.071, 156.758", \
            "20.5897, 29.9794, 44.2797, 65.436, 96.0464, 139.712, 202.692" \
          );
        }
        fall_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "5.19787, 8.6146, 15.7649, 30.1155, 58.8155, 116.097, 230.959", \
            "6.07289, 9.24894, 16.0428, 30.1224, 58.8253, 116.204, 231.048", \
            "8.33617, 11.2323, 17.4586, 30.86, 58.9257, 116.243, 230.935", \
            "11.7059, 15.4443, 21.5465, 33.9577, 60.6078, 116.466, 231.029", \
            "17.1243, 21.9889, 29.7405, 42.2758, 66.8982, 120.124, 231.747", \
            "25.814, 32.3753, 42.5454, 58.2938, 83.6842, 132.832, 238.953", \
            "39.9012, 49.0087, 62.808, 83.6405, 115.528, 166.547, 264.438" \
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
        cell_rise (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.27381, 10.1073, 15.676, 26.7449, 48.799, 93.4302, 182.52", \
            "8.36635, 11.2208, 16.8467, 27.9612, 50.0342, 94.1469, 183.313", \
            "10.2333, 13.3403, 18.9997, 30.1923, 52.3777, 96.4721, 184.782", \
            "12.8769, 16.6936, 23.1423, 34.4979, 56.8208, 101.171, 189.31", \
            "16.3924, 21.4473, 29.5334, 42.6986, 65.4799, 110.031, 198.675", \
            "20.7704, 27.6733, 38.4805, 55.1949, 81.824, 127.42, 216.481", \
            "25.97, 35.3998, 50.1411, 72.5394, 106.538, 160.094, 251.344", \
            "31.1306, 44.1066, 64.3727, 95.0087, 140.68, 209.253, 316.679" \
          );
        }
        rise_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.2416, 16.347, 28.5765, 53.0563, 102.021, 199.954, 395.788", \
            "10.6394, 16.5564, 28.6037, 53.0643, 101.999, 199.949, 395.804", \
            "11.9657, 17.6056, 29.3102, 53.2831, 102.026, 199.941, 395.805", \
            "15.3507, 20.7307, 31.6956, 54.8369, 102.619, 199.887, 395.816", \
            "21.0748, 27.1574, 38.352, 60.0014, 105.969, 201.329, 395.804", \
            "30.7168, 37.9348, 50.6608, 73.3391, 116.646, 208.292, 398.611", \
            "45.9049, 55.3159, 71.0078, 97.4181, 143.216, 229.984, 412.668", \
            "70.271, 83.0138, 103.57, 136.713, 190.778, 283.098, 456.464" \
          );
        }
        cell_fall (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.55244, 10.1878, 15.3346, 25.5148, 45.9345, 87.0984, 169.369", \
            "8.89566, 11.5529, 16.7519, 26.9894, 47.3012, 88.1784, 170.375", \
            "11.59, 14.3371, 19.5643, 29.8815, 50.2989, 90.8642, 172.598", \
            "15.613, 19.2999, 25.2252, 35.5932, 56.1286, 96.8977, 177.98", \
            "21.176, 26.2465, 34.3664, 46.8768, 67.6368, 108.626, 190.117", \
            "28.8798, 35.7929, 46.986, 64.2369, 90.0654, 131.732, 213.606", \
            "39.8232, 49.1406, 64.3388, 88.097, 123.814, 176.389, 259.9", \
            "55.7882, 68.3255, 88.7766, 120.978, 170.102, 242.866, 348.987" \
          );
        }
        fall_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.7296, 15.0545, 25.7392, 47.1414, 89.8916, 175.499, 346.6", \
            "10.1818, 15.2726, 25.76, 47.1356, 89.9184, 175.471, 346.634", \
            "11.9244, 16.6477, 26.5914, 47.3226, 89.9152, 175.419, 346.611", \
            "16.063, 20.6376, 29.8096, 49.3352, 90.4535, 175.515, 346.577", \
            "22.5247, 28.3328, 38.0779, 56.2095, 94.9637, 176.824, 346.597", \
            "32.5696, 40.1903, 52.6809, 72.8837, 109.077, 186.232, 349.673", \
            "48.4076, 58.6511, 75.1553, 101.168, 142.46, 215.048, 368.382", \
            "74.0526, 88.0733, 110.278, 144.764, 197.978, 281.377, 426.887" \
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
            "7.14263, 10.027, 15.6323, 26.6939, 48.8513, 93.4005, 182.478", \
            "8.39796, 11.2992, 16.9602, 28.0881, 50.135, 94.4178, 183.464", \
            "10.8343, 13.9607, 19.6362, 30.841, 52.993, 97.0193, 185.559", \
            "14.0914, 18.4119, 25.0965, 36.3311, 58.6057, 102.823, 190.801", \
            "18.3187, 24.2896, 33.4859, 47.2463, 69.7289, 114.142, 202.479", \
            "23.685, 31.8022, 44.5183, 63.5736, 91.537, 136.517, 225.185", \
            "30.4035, 41.3065, 58.5427, 84.865, 123.712, 180.116, 270.042", \
            "38.375, 53.0741, 76.2367, 111.875, 165.502, 243.966, 357.266" \
          );
        }
        rise_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.2303, 16.3489, 28.5787, 53.0564, 102.02, 199.953, 395.788", \
            "10.763, 16.544, 28.5888, 53.0643, 101.996, 199.946, 395.805", \
            "12.8565, 18.1365, 29.4471, 53.1789, 102.032, 199.925, 395.802", \
            "17.5599, 22.6137, 32.9842, 55.3316, 102.528, 199.945, 395.804", \
            "23.6533, 30.6834, 42.0107, 62.7532, 107.185, 201.147, 395.69", \
            "33.4616, 42.5648, 57.1788, 80.622, 122.272, 210.832, 398.506", \
            "49.1386, 61.1226, 80.2685, 110.204, 157.605, 241.223, 417.972", \
            "74.743, 90.808, 116.198, 155.607, 216.262, 311.249, 479.229" \
          );
        }
        cell_fall (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.91974, 9.63795, 14.8524, 25.0895, 45.5466, 86.6716, 168.944", \
            "8.17395, 10.913, 16.2028, 26.5178, 46.8857, 87.754, 169.977", \
            "10.6215, 13.5938, 18.9172, 29.3313, 49.8241, 90.4497, 172.14", \
            "14.0332, 18.119, 24.4382, 34.9349, 55.5713, 96.4302, 177.575", \
            "18.7345, 24.3539, 33.0277, 46.0158, 66.9667, 108.07, 189.647", \
            "25.1807, 32.8655, 44.8362, 62.7881, 89.1588, 131.058, 213.045", \
            "34.041, 44.5262, 60.9111, 85.7099, 122.266, 175.439, 259.212", \
            "46.1643, 60.5205, 82.8858, 116.837, 167.384, 241.195, 347.994" \
          );
        }
        fall_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.30494, 13.6399, 24.327, 45.7055, 88.4908, 174.048, 345.135", \
            "8.74301, 13.7887, 24.3401, 45.7212, 88.459, 174.039, 345.147", \
            "10.6586, 15.2353, 25.0958, 45.8382, 88.5032, 174.005, 345.143", \
            "14.8112, 19.4298, 28.4023, 47.8674, 88.9779, 174.057, 345.123", \
            "20.9536, 26.9911, 36.9246, 54.8274, 93.399, 175.306, 345.081", \
            "30.6028, 38.5437, 51.3021, 71.7386, 107.721, 184.694, 348.058", \
            "46.0493, 56.7398, 73.585, 99.8312, 141.305, 213.559, 366.839", \
            "71.3194, 85.9338, 108.652, 143.525, 197.031, 280.226, 425.481" \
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
}
