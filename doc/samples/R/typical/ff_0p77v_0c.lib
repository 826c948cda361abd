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
            "5.79048, 7.27852, 10.1699, 15.8401, 27.2563, 50.2997, 96.382", \
            "7.23973, 8.73762, 11.6697, 17.4033, 28.7168, 51.4691, 97.2483", \
            "9.8347, 11.6388, 14.6659, 20.4571, 31.8832, 54.4597, 100.161", \
            "13.5607, 16.0543, 20.1161, 26.5059, 38.0396, 60.8094, 106.57", \
            "18.8773, 22.3418, 28.0236, 36.8429, 50.1806, 73.1463, 119.113", \
            "26.637, 31.3756, 39.2463, 51.6146, 70.1376, 97.4606, 143.612", \
            "38.5292, 44.9064, 55.5522, 72.5657, 98.5475, 136.641, 192.002" \
          );
        }
        rise_transition (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.04597, 10.1879, 16.638, 29.5219, 55.3507, 107.002, 210.154", \
            "7.73353, 10.7136, 16.8857, 29.5559, 55.333, 106.983, 210.167", \
            "9.84936, 12.5224, 18.2599, 30.3124, 55.55, 106.975, 210.101", \
            "13.8678, 16.9637, 22.2784, 33.495, 57.4543, 107.453, 210.164", \
            "19.7651, 23.9925, 30.8099, 41.8912, 64.0399, 111.54, 211.083", \
            "28.7226, 34.4608, 43.773, 58.409, 81.3124, 125.064, 219.277", \
            "42.4559, 50.3318, 63.118, 83.1416, 113.386, 159.495, 246.69" \
          );
        }
        cell_fall (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.36149, 6.89547, 9.87635, 15.7641, 27.5165, 51.607, 98.8377", \
            "6.27897, 7.8499, 10.8817, 16.8405, 28.5828, 52.9422, 99.7353", \
            "7.54407, 9.42279, 12.747, 18.7687, 30.6501, 54.1392, 101.462", \
            "9.30392, 11.708, 15.6909, 22.4536, 34.537, 58.2216, 105.615", \
            "11.2282, 14.5819, 19.8891, 28.2174, 41.8848, 66.0362, 113.632", \
            "12.8186, 17.5417, 24.9641, 36.2032, 53.2848, 80.7903, 129.127", \
            "13.2713, 19.7599, 30.0659, 45.6836, 68.8271, 103.459, 158.579" \
          );
        }
        fall_transition (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.27994, 9.44773, 15.8201, 28.609, 54.1902, 105.279, 207.514", \
            "6.77993, 9.84386, 16.0562, 28.6064, 54.1916, 105.248, 207.535", \
            "8.32596, 11.0814, 16.9932, 29.3152, 54.4616, 105.357, 207.491", \
            "10.8882, 14.0172, 19.8672, 31.4352, 55.8719, 106.073, 207.502", \
            "15.7891, 19.2899, 25.6586, 37.478, 60.4021, 108.99, 208.63", \
            "24.6168, 28.765, 36.0014, 49.0192, 72.6466, 118.516, 214.402", \
            "38.832, 44.5309, 53.7929, 69.3013, 95.6356, 142.801, 233.457" \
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
            "5.11906, 6.67677, 9.64599, 15.3971, 26.8456, 49.8899, 95.9948", \
            "6.52532, 8.06588, 11.0711, 16.8997, 28.2788, 51.1002, 96.9182", \
            "8.71212, 10.7682, 13.9857, 19.868, 31.3754, 54.0233, 99.7763", \
            "11.8187, 14.6698, 19.1099, 25.8178, 37.4333, 60.2951, 106.128", \
            "16.2284, 20.2043, 26.425, 35.7418, 49.4686, 72.5573, 118.59", \
            "22.6483, 28.0846, 36.7369, 49.8275, 68.9574, 96.7229, 143.011", \
            "32.242, 39.6561, 51.5018, 69.6614, 96.5794, 135.39, 191.239" \
          );
        }
        rise_transition (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.8162, 9.01241, 15.4561, 28.3652, 54.178, 105.794, 208.94", \
            "6.62762, 9.53068, 15.6684, 28.3361, 54.1796, 105.797, 208.94", \
            "9.00058, 11.4764, 17.0892, 29.1324, 54.2385, 105.801, 208.852", \
            "12.808, 16.0882, 21.3184, 32.2938, 56.1933, 106.122, 208.923", \
            "18.3885, 22.7865, 29.8641, 40.9922, 62.8922, 110.285, 209.811", \
            "26.9913, 33.0355, 42.6544, 57.444, 80.3505, 123.923, 218.003", \
            "40.6626, 48.856, 61.8399, 82.1634, 112.571, 158.606, 245.464" \
          );
        }
        cell_fall (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.16655, 6.73069, 9.74738, 15.6444, 27.4562, 51.2372, 98.7649", \
            "6.4116, 7.98515, 11.0454, 17.0104, 28.7404, 52.2939, 99.7565", \
            "8.107, 10.281, 13.676, 19.7008, 31.539, 54.9328, 102.241", \
            "10.2743, 13.2635, 17.9404, 25.0577, 36.9889, 60.5794, 107.881", \
            "12.8582, 16.9484, 23.4212, 33.2235, 47.7449, 71.6048, 119.074", \
            "15.6503, 21.2177, 30.08, 43.6486, 63.7428, 93.0987, 141.021", \
            "17.993, 25.5661, 37.6233, 56.2178, 84.056, 124.82, 183.925" \
          );
        }
        fall_transition (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.29945, 9.42856, 15.8126, 28.6143, 54.1925, 105.346, 207.512", \
            "7.1917, 10.0435, 16.0886, 28.5935, 54.1902, 105.348, 207.535", \
            "9.65029, 12.1072, 17.6346, 29.5063, 54.307, 105.353, 207.459", \
            "12.7575, 16.2999, 21.9922, 32.9101, 56.3418, 105.85, 207.469", \
            "17.9305, 22.2706, 29.5586, 41.6479, 63.5035, 110.226, 208.571", \
            "26.5484, 32.1679, 41.3442, 56.2417, 80.6794, 124.731, 217.403", \
            "40.7617, 48.3631, 60.3913, 79.4317, 109.737, 158.623, 246.425" \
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
        rise_transition (delay_template_8x7_2) {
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
        cell_fall (delay_template_8x7_2) {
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
        fall_transition (delay_template_8x7_2) {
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
        cell_rise (delay_template_8x7_2) {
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
        rise_transition (delay_template_8x7_2) {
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
        cell_fall (delay_template_8x7_2) {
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
        fall_transition (delay_template_8x7_2) {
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
            "11.7711, 13.512, 16.6139, 22.4459, 34.0784, 57.552, 103.805", \
            "13.1018, 14.8461, 17.985, 23.8879, 35.4571, 58.5338, 104.471", \
            "15.702, 17.4424, 20.5679, 26.4499, 37.8892, 60.507, 106.125", \
            "19.5802, 21.3862, 24.5997, 30.5851, 42.168, 65.0985, 110.674", \
            "24.7816, 26.6794, 29.9504, 35.9658, 47.6888, 70.8153, 116.822", \
            "31.441, 33.5598, 37.0098, 43.0842, 54.7113, 77.9056, 123.942", \
            "39.4914, 41.9707, 45.8339, 52.1791, 63.8723, 86.9752, 132.923" \
          );
        }
        rise_transition (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.87905, 9.90124, 16.0847, 28.6835, 54.1502, 105.379, 208.075", \
            "6.88433, 9.9303, 16.0804, 28.6807, 54.1619, 105.425, 208.1", \
            "7.05021, 10.0254, 16.1798, 28.7252, 54.1636, 105.434, 208.099", \
            "7.76162, 10.7124, 16.6881, 29.124, 54.4183, 105.482, 208.137", \
            "8.99825, 11.7203, 17.5318, 29.8135, 54.9412, 105.946, 208.376", \
            "11.0449, 13.6801, 19.0061, 30.8312, 55.5904, 106.551, 208.552", \
            "14.1994, 17.0939, 22.0244, 33.1539, 57.1305, 107.373, 209.064" \
          );
        }
        cell_fall (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.2007, 13.881, 16.7791, 22.0681, 32.4615, 53.5211, 94.9932", \
            "13.6136, 15.3041, 18.2447, 23.6111, 33.9962, 54.7502, 95.8643", \
            "16.4765, 18.1713, 21.1236, 26.5031, 36.8033, 57.0631, 97.8157", \
            "21.0928, 22.8808, 25.9374, 31.4016, 41.8018, 62.2316, 102.867", \
            "27.5616, 29.4941, 32.698, 38.3101, 48.8888, 69.6154, 110.745", \
            "36.4996, 38.6656, 42.1484, 47.9605, 58.563, 79.3657, 120.592", \
            "48.9881, 51.5033, 55.4219, 61.6694, 72.4996, 93.2526, 134.391" \
          );
        }
        fall_transition (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.30768, 8.90619, 14.032, 24.4875, 45.6133, 88.3049, 173.937", \
            "6.34698, 8.89968, 14.0274, 24.4818, 45.5914, 88.329, 173.879", \
            "6.45199, 9.01719, 14.1358, 24.5419, 45.6664, 88.3892, 174.016", \
            "7.28776, 9.77314, 14.7296, 24.9424, 45.8608, 88.4068, 174.072", \
            "8.66128, 11.0922, 15.8763, 25.8937, 46.6611, 89.1801, 174.299", \
            "10.8058, 13.1844, 17.7857, 27.3754, 47.6955, 89.7921, 174.758", \
            "13.8577, 16.5147, 21.0639, 30.1611, 49.54, 90.9792, 175.316" \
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
