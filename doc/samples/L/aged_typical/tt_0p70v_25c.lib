library (racorr_L_aged_typical_tt_0p70v_25c) {
  comment : "NBTI-aged typical view written by racorr age from its own ngspice runs";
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
  lu_table_template (delay_template_8x7_1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
    index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
  }
  lu_table_template (delay_template_7x7_2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
  }
  cell (NOR3xp33_ASAP7_75t_L) {
    area : 0.0729;
    cell_leakage_power : 114.636;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 578.711;
      when : "(!A * !B * !C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 84.8331;
      when : "(A * !B * !C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 81.0132;
      when : "(!A * B * !C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 26.4208;
      when : "(A * B * !C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 78.785;
      when : "(!A * !B * C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 26.1025;
      when : "(A * !B * C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 25.7046;
      when : "(!A * B * C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 15.5183;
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
            "11.2307, 15.2927, 23.1611, 38.5886, 69.2568, 130.681, 253.442", \
            "12.1847, 16.2342, 24.1587, 39.6779, 70.317, 131.541, 254.282", \
            "14.6348, 18.5745, 26.4335, 41.9986, 72.7674, 133.828, 256.163", \
            "19.1206, 23.7154, 31.5073, 46.9358, 77.7396, 138.998, 260.903", \
            "25.8193, 31.6562, 41.4478, 57.4429, 87.9866, 149.228, 271.44", \
            "36.498, 43.8955, 56.4262, 76.8432, 109.348, 170.114, 292.228", \
            "54.224, 63.6818, 79.6085, 105.763, 147.576, 213.16, 334.351", \
            "84.4799, 96.8411, 117.393, 150.75, 204.325, 288.998, 420.782" \
          );
        }
        rise_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "18.7001, 27.0132, 43.6374, 76.8844, 143.414, 276.456, 542.556", \
            "18.7355, 26.9833, 43.6318, 76.8964, 143.411, 276.464, 542.532", \
            "20.3211, 27.9802, 43.9096, 76.8913, 143.397, 276.461, 542.556", \
            "24.348, 31.5506, 46.5942, 78.043, 143.387, 276.465, 542.56", \
            "31.3652, 39.7541, 53.9794, 83.8329, 146.391, 276.7, 542.546", \
            "40.7264, 50.9281, 68.8661, 98.7511, 158.365, 283.035, 543.197", \
            "57.1913, 69.2436, 90.4234, 126.812, 188.152, 307.366, 556.344", \
            "85.3598, 100.393, 125.959, 169.393, 242.962, 366.765, 605.396" \
          );
        }
        cell_fall (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.68271, 7.28311, 10.3719, 16.4546, 28.6374, 53.1728, 102.268", \
            "6.87634, 8.49774, 11.6384, 17.7615, 29.8566, 54.1848, 103.214", \
            "8.60676, 10.7364, 14.1146, 20.3166, 32.4929, 56.6093, 105.222", \
            "10.4774, 13.4376, 18.1415, 25.3433, 37.6402, 61.9378, 110.086", \
            "12.1834, 16.2725, 22.8217, 32.8147, 47.7051, 72.3066, 120.761", \
            "12.8049, 18.4516, 27.5068, 41.4084, 62.0732, 92.3745, 141.625", \
            "10.1375, 17.9376, 30.4703, 49.7331, 78.4792, 120.556, 181.687", \
            "-0.61066, 10.1561, 27.468, 54.1548, 94.0655, 152.592, 237.492" \
          );
        }
        fall_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.43258, 9.61823, 16.024, 28.8166, 54.4115, 105.652, 208.053", \
            "7.15286, 10.0861, 16.2067, 28.7975, 54.4016, 105.603, 208.079", \
            "9.43838, 12.0199, 17.6659, 29.663, 54.572, 105.559, 207.986", \
            "13.4037, 16.635, 22.0694, 33.0368, 56.7097, 106.321, 207.862", \
            "19.9514, 23.9917, 30.8586, 42.3125, 63.9918, 110.813, 209.597", \
            "31.0099, 36.3459, 45.1209, 59.4172, 82.7805, 126.024, 219.007", \
            "49.5495, 57.026, 68.8102, 87.2464, 116.462, 163.686, 250.032", \
            "80.8191, 91.6662, 108.411, 133.531, 171.456, 230.831, 325.731" \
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
            "12.4265, 16.3976, 24.173, 39.5487, 70.2105, 131.634, 254.415", \
            "13.4219, 17.4114, 25.2569, 40.7025, 71.3369, 132.485, 255.329", \
            "15.4408, 19.3998, 27.2474, 42.7774, 73.5297, 134.648, 256.866", \
            "18.8659, 23.4153, 31.3855, 46.8872, 77.7276, 139.07, 261.098", \
            "24.4101, 29.8183, 39.2253, 55.4933, 86.2345, 147.632, 270.049", \
            "33.8653, 40.5249, 51.9294, 71.1558, 103.889, 165.035, 287.487", \
            "49.7143, 58.2494, 72.5983, 96.255, 135.224, 200.797, 322.708", \
            "76.3788, 87.6241, 106.309, 136.485, 184.91, 263.473, 394.693" \
          );
        }
        rise_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "18.7102, 27.0098, 43.6304, 76.8936, 143.4, 276.463, 542.556", \
            "18.7623, 27.0248, 43.6258, 76.8819, 143.39, 276.459, 542.546", \
            "19.9178, 27.8083, 43.926, 76.8923, 143.41, 276.453, 542.559", \
            "23.1593, 30.5269, 46.002, 77.9774, 143.454, 276.464, 542.56", \
            "29.8782, 37.7789, 51.9599, 82.4401, 146.022, 276.859, 542.56", \
            "39.8609, 48.7044, 65.0768, 94.6911, 155.273, 282.036, 543.388", \
            "56.5494, 66.8606, 85.635, 119.323, 179.797, 300.965, 554.104", \
            "84.9481, 97.6129, 120.067, 159.071, 227.637, 349.821, 592.115" \
          );
        }
        cell_fall (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.20663, 7.78558, 10.864, 16.9409, 29.1468, 53.7079, 102.849", \
            "7.41173, 9.01663, 12.1351, 18.2429, 30.3426, 54.6791, 103.779", \
            "9.43485, 11.3854, 14.6436, 20.8166, 32.988, 57.1151, 105.76", \
            "11.8185, 14.5072, 18.9237, 25.8812, 38.1665, 62.4458, 110.636", \
            "14.3014, 17.9952, 24.111, 33.7063, 48.2974, 72.8431, 121.306", \
            "16.1753, 21.2323, 29.6213, 42.8994, 63.0563, 93.007, 142.208", \
            "15.7466, 22.6293, 34.1061, 52.3304, 80.2056, 121.627, 182.377", \
            "9.23463, 18.59, 34.2491, 59.1537, 97.3972, 154.638, 238.705" \
          );
        }
        fall_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.58622, 10.7641, 17.1659, 30.0216, 55.6924, 107.122, 209.867", \
            "8.25353, 11.2392, 17.4083, 30.0429, 55.7403, 107.02, 209.948", \
            "10.4249, 13.1251, 18.8588, 30.9095, 55.9212, 107.129, 209.785", \
            "14.6574, 17.754, 23.1969, 34.2535, 58.0492, 107.824, 209.859", \
            "21.5855, 25.4617, 32.1342, 43.5001, 65.3623, 112.42, 211.413", \
            "33.1404, 38.2289, 46.6932, 60.7688, 84.0374, 127.56, 221.064", \
            "52.6089, 59.6059, 70.9188, 89.0183, 118.034, 164.968, 252", \
            "85.7425, 95.8497, 111.67, 135.962, 173.376, 232.238, 327.239" \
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
            "12.776, 16.7543, 24.5464, 39.9359, 70.524, 132.05, 254.861", \
            "13.7268, 17.7309, 25.5905, 41.0554, 71.6822, 132.672, 255.616", \
            "15.4591, 19.4317, 27.3028, 42.8701, 73.6549, 134.757, 258.474", \
            "18.1734, 22.5417, 30.5166, 46.053, 76.9616, 138.413, 260.456", \
            "22.4106, 27.3795, 36.3464, 52.5606, 83.3444, 144.85, 267.464", \
            "29.7429, 35.6759, 46.0314, 64.2049, 96.7032, 157.919, 280.469", \
            "42.2953, 49.8027, 62.4782, 83.7425, 120.29, 185.186, 307.152", \
            "63.0316, 72.9466, 89.413, 116.045, 159.387, 232.733, 362.349" \
          );
        }
        rise_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "18.7071, 27.0075, 43.6266, 76.891, 143.392, 276.463, 542.554", \
            "18.7458, 27.0149, 43.6318, 76.8812, 143.399, 276.457, 542.549", \
            "19.4826, 27.5149, 43.8092, 76.8899, 143.412, 276.451, 542.492", \
            "21.8076, 29.435, 45.2881, 77.7133, 143.499, 276.464, 542.559", \
            "27.4036, 35.0998, 49.8599, 81.0384, 145.51, 276.824, 542.56", \
            "37.524, 45.5156, 61.0699, 91.0121, 152.726, 281.163, 543.632", \
            "54.9336, 63.8761, 80.7009, 112.595, 173.116, 296.08, 552.504", \
            "84.579, 95.3151, 114.95, 150.197, 215.189, 337.191, 582.878" \
          );
        }
        cell_fall (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.51157, 8.15703, 11.3101, 17.4651, 29.7286, 54.3396, 103.508", \
            "7.73491, 9.39354, 12.584, 18.7571, 30.9022, 55.2738, 104.415", \
            "9.97435, 11.8599, 15.1054, 21.3395, 33.5536, 57.713, 106.363", \
            "12.7724, 15.3321, 19.6011, 26.426, 38.7545, 63.0438, 111.261", \
            "15.887, 19.374, 25.2289, 34.5576, 48.9347, 73.4621, 121.941", \
            "18.8287, 23.5273, 31.4838, 44.3039, 64.0745, 93.7168, 142.86", \
            "20.4701, 26.7542, 37.4363, 54.8066, 81.9226, 122.769, 183.146", \
            "18.2641, 26.6055, 40.8426, 64.1408, 100.828, 156.782, 240.008" \
          );
        }
        fall_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.77872, 11.9361, 18.3276, 31.1626, 56.8468, 108.168, 210.917", \
            "9.43244, 12.4436, 18.5804, 31.159, 56.8411, 108.176, 211.028", \
            "11.5189, 14.2634, 20.0263, 32.0478, 57.0792, 108.261, 210.82", \
            "15.9715, 18.9778, 24.3171, 35.461, 59.145, 108.901, 211.022", \
            "23.2512, 26.9536, 33.4441, 44.6076, 66.5354, 113.555, 212.47", \
            "35.407, 40.1981, 48.3826, 62.1462, 85.1422, 128.635, 222.254", \
            "56.0676, 62.5274, 73.333, 90.8577, 119.413, 166.094, 253.131", \
            "91.8023, 100.993, 115.801, 138.891, 175.327, 233.625, 328.135" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.521606;
      rise_capacitance : 0.521671;
      fall_capacitance : 0.521541;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.467402;
      rise_capacitance : 0.466703;
      fall_capacitance : 0.468101;
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.479691;
      rise_capacitance : 0.478773;
      fall_capacitance : 0.48061;
    }
  }
  cell (INVx1_ASAP7_75t_L) {
    area : 0.04374;
    cell_leakage_power : 187.333;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 291.345;
      when : "(!A)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 83.3211;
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
        cell_rise (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "6.15534, 8.91375, 14.2726, 24.8118, 45.9498, 88.5319, 173.63", \
            "7.61594, 10.366, 15.7644, 26.3847, 47.4009, 89.6307, 174.76", \
            "10.3687, 13.3896, 18.784, 29.4684, 50.6068, 92.5653, 176.998", \
            "14.3866, 18.5817, 24.9314, 35.6188, 56.8654, 99.0373, 182.874", \
            "20.4118, 26.1737, 34.9566, 47.9417, 69.2898, 111.638, 195.861", \
            "29.8472, 37.6228, 49.6643, 67.6742, 93.9597, 136.649, 221.231", \
            "45.214, 55.6805, 71.9363, 96.6111, 133.089, 185.986, 271.288", \
            "71.1496, 85.2883, 107.191, 140.491, 190.452, 263.906, 370.041" \
          );
        }
        rise_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "8.16483, 14.0428, 25.8133, 49.3487, 96.4003, 190.571, 378.819", \
            "8.85772, 14.3379, 25.8193, 49.342, 96.4027, 190.542, 378.885", \
            "10.9669, 15.9549, 26.747, 49.5381, 96.4279, 190.507, 378.842", \
            "15.4439, 20.327, 30.2108, 51.6393, 96.8928, 190.59, 378.818", \
            "21.9365, 28.6516, 39.0296, 58.7664, 101.423, 191.738, 378.846", \
            "31.9564, 40.9749, 55.0245, 76.4049, 115.814, 201, 381.531", \
            "48.2216, 60.182, 78.9946, 107.716, 151.025, 229.999, 400.008", \
            "75.401, 91.5592, 116.391, 154.873, 213.118, 300.368, 458.609" \
          );
        }
        cell_fall (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "4.98752, 7.08621, 11.1727, 19.2597, 35.5127, 68.2362, 133.695", \
            "6.18829, 8.30654, 12.4379, 20.5699, 36.7155, 69.2042, 134.628", \
            "7.71987, 10.5694, 14.9426, 23.1398, 39.353, 71.6066, 136.595", \
            "9.43151, 13.3703, 19.3126, 28.2102, 44.539, 76.9121, 141.376", \
            "10.9578, 16.3776, 24.6231, 36.7867, 54.7521, 87.3519, 152.052", \
            "11.427, 18.8472, 30.1939, 47.0889, 71.7214, 107.82, 172.965", \
            "8.84071, 18.9596, 34.5035, 57.7846, 92.0074, 141.568, 213.943", \
            "-1.08625, 12.665, 33.8621, 65.7544, 112.937, 181.823, 281.246" \
          );
        }
        fall_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "6.09291, 10.198, 18.7431, 35.856, 70.059, 138.452, 275.28", \
            "7.02979, 10.8559, 18.9917, 35.8584, 70.0405, 138.471, 275.231", \
            "9.54536, 12.9425, 20.475, 36.549, 70.095, 138.456, 275.296", \
            "13.377, 17.6904, 24.8241, 39.7271, 71.7002, 138.631, 275.298", \
            "19.6265, 25.1268, 34.0551, 48.6041, 78.2986, 142.122, 275.546", \
            "29.8972, 37.1821, 48.6529, 66.814, 96.2973, 155.436, 282.644", \
            "46.9594, 56.9987, 72.2141, 95.6771, 132.289, 191.431, 309.886", \
            "75.9119, 89.9961, 111.02, 142.289, 189.871, 263.553, 382.147" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.630336;
      rise_capacitance : 0.630726;
      fall_capacitance : 0.629947;
    }
  }
  cell (NAND2xp5_ASAP7_75t_L) {
    area : 0.05832;
    cell_leakage_power : 200.026;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 114.278;
      when : "(!A * !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 291.266;
      when : "(A * !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 283.785;
      when : "(!A * B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 110.776;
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
        cell_rise (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.15388, 9.21062, 13.2244, 21.1165, 36.8948, 68.882, 132.651", \
            "8.61009, 10.6752, 14.7288, 22.6865, 38.4285, 70.0425, 133.556", \
            "11.5827, 13.7223, 17.7717, 25.785, 41.6302, 73.0444, 136.487", \
            "16.191, 19.113, 23.9135, 31.9786, 47.8987, 79.4876, 143.381", \
            "23.2487, 27.1968, 33.7477, 44.0513, 60.4144, 92.1296, 155.757", \
            "34.6082, 39.843, 48.6331, 62.6864, 84.1756, 117.257, 180.838", \
            "53.776, 60.6925, 72.2965, 91.0802, 120.36, 164.357, 231.009" \
          );
        }
        rise_transition (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.39895, 13.7978, 22.6254, 40.2819, 75.5824, 146.127, 287.233", \
            "9.91116, 14.0769, 22.6628, 40.2689, 75.5919, 146.174, 287.197", \
            "11.7985, 15.6266, 23.7262, 40.6512, 75.5723, 146.183, 287.262", \
            "16.215, 19.8656, 27.3004, 43.1682, 76.6606, 146.202, 287.225", \
            "22.9595, 27.8959, 36.0558, 50.6782, 82.0961, 148.731, 287.332", \
            "33.21, 39.8527, 50.7243, 68.101, 97.5478, 159.97, 292.346", \
            "49.8616, 58.5178, 73.0023, 96.1474, 132.014, 191.057, 315.051" \
          );
        }
        cell_fall (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.74457, 7.51195, 10.9682, 17.8365, 31.5406, 59.2397, 114.467", \
            "6.48421, 8.2853, 11.7922, 18.7066, 32.4165, 59.8516, 115.576", \
            "7.34024, 9.49686, 13.2909, 20.2691, 34.0712, 61.4948, 116.657", \
            "8.22267, 10.9464, 15.4943, 23.2462, 37.1898, 64.7592, 119.903", \
            "8.38934, 12.1021, 18.0417, 27.4893, 43.1379, 71.0699, 126.314", \
            "6.49989, 11.5858, 19.6959, 32.1969, 51.5041, 82.9613, 138.819", \
            "-0.159821, 6.72514, 17.8115, 34.8536, 60.5133, 99.5678, 162.587" \
          );
        }
        fall_transition (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.21948, 10.9516, 18.4604, 33.5369, 63.6662, 123.9, 244.339", \
            "7.79426, 11.3849, 18.6965, 33.5534, 63.6674, 123.925, 244.35", \
            "9.53925, 12.7538, 19.7496, 34.2702, 63.9255, 123.912, 244.341", \
            "12.5544, 16.1679, 22.9214, 36.5623, 65.3737, 124.525, 244.362", \
            "18.349, 22.3241, 29.6467, 43.3446, 70.3903, 127.653, 245.374", \
            "28.8457, 33.5021, 41.7401, 56.5995, 84.1379, 137.949, 251.514", \
            "46.097, 52.2482, 62.8456, 80.2843, 110.459, 165.313, 272.375" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.39496, 8.55439, 12.6717, 20.6559, 36.5189, 68.4653, 132.232", \
            "7.79176, 9.92539, 14.0799, 22.1565, 37.9802, 69.6296, 133.223", \
            "10.5092, 12.8985, 17.0223, 25.1467, 41.0998, 72.6017, 136.103", \
            "14.5125, 17.7931, 22.9723, 31.2292, 47.2654, 78.954, 142.935", \
            "20.6974, 25.1309, 32.2122, 43.0084, 59.6339, 91.4934, 155.227", \
            "30.6487, 36.5933, 46.1602, 60.9503, 83.0516, 116.482, 180.189", \
            "47.223, 55.2427, 68.0905, 88.0835, 118.383, 163.131, 230.193" \
          );
        }
        rise_transition (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.79822, 12.2095, 21.0279, 38.6523, 73.912, 144.464, 285.552", \
            "8.34828, 12.4449, 21.0312, 38.6737, 73.9277, 144.457, 285.515", \
            "10.4218, 14.1154, 22.0754, 38.9633, 73.9613, 144.477, 285.559", \
            "14.888, 18.6365, 25.8116, 41.498, 74.9571, 144.535, 285.544", \
            "21.1532, 26.3901, 34.8739, 49.225, 80.4335, 146.98, 285.553", \
            "31.0722, 37.989, 49.2733, 66.9076, 96.154, 158.238, 290.51", \
            "47.354, 56.5247, 71.348, 94.8818, 130.973, 189.761, 313.389" \
          );
        }
        cell_fall (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.57716, 7.37638, 10.8688, 17.7335, 31.5103, 59.1518, 114.423", \
            "6.65495, 8.47087, 11.998, 18.9197, 32.6024, 60.0961, 115.295", \
            "7.99978, 10.4515, 14.29, 21.2672, 35.0303, 62.3429, 117.42", \
            "9.37692, 12.6799, 17.9199, 25.9392, 39.8025, 67.23, 122.297", \
            "10.358, 14.8053, 21.9144, 32.8248, 49.2128, 76.8631, 132.029", \
            "9.88829, 15.8741, 25.4698, 40.3014, 62.6136, 95.6982, 151.125", \
            "5.6021, 13.6656, 26.5933, 46.6415, 77.0393, 122.176, 188.721" \
          );
        }
        fall_transition (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.2101, 10.9379, 18.462, 33.5397, 63.6673, 123.897, 244.35", \
            "8.16032, 11.5579, 18.7276, 33.5322, 63.6723, 123.932, 244.361", \
            "10.7667, 13.7464, 20.3646, 34.4408, 63.8223, 123.938, 244.319", \
            "14.3885, 18.4559, 24.945, 38.0316, 65.8844, 124.442, 244.307", \
            "20.3539, 25.1767, 33.466, 47.267, 73.2867, 128.812, 245.15", \
            "30.6268, 36.6943, 46.8862, 63.6786, 91.8184, 144.066, 254.329", \
            "48.036, 56.1596, 69.2795, 90.1855, 124.221, 180.605, 285.001" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.499461;
      rise_capacitance : 0.503833;
      fall_capacitance : 0.495089;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.529539;
      rise_capacitance : 0.529526;
      fall_capacitance : 0.529551;
    }
  }
  cell (NOR2xp33_ASAP7_75t_L) {
    area : 0.05832;
    cell_leakage_power : 80.3368;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 194.734;
      when : "(!A * !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 53.4783;
      when : "(A * !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 55.9453;
      when : "(!A * B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 17.1895;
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
        cell_rise (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.3714, 13.303, 21.0361, 36.4217, 67.1348, 129.017, 252.605", \
            "10.4989, 14.4569, 22.2563, 37.6989, 68.4138, 129.766, 253.47", \
            "12.6428, 16.6143, 24.4461, 39.9674, 70.7833, 132.151, 254.94", \
            "15.8264, 20.591, 28.7741, 44.3303, 75.2736, 136.848, 259.525", \
            "20.5514, 26.5407, 36.4616, 53.0895, 84.081, 145.828, 268.879", \
            "27.604, 35.3871, 47.9631, 68.2455, 101.755, 163.574, 286.936", \
            "38.1929, 48.5526, 65.0213, 90.861, 131.874, 199.112, 322.601", \
            "53.9216, 67.985, 90.1332, 124.235, 176.707, 259.188, 393.861" \
          );
        }
        rise_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "13.7277, 22.1258, 38.9382, 72.5591, 139.789, 274.284, 543.233", \
            "13.9353, 22.1598, 38.9368, 72.5537, 139.797, 274.277, 543.26", \
            "15.1121, 23.0298, 39.3171, 72.5598, 139.802, 274.262, 543.254", \
            "18.5887, 25.8165, 41.3539, 73.6499, 139.927, 274.263, 543.25", \
            "25.0066, 32.8929, 47.471, 78.096, 142.371, 274.665, 543.192", \
            "35.9825, 45.033, 61.2861, 90.79, 151.702, 279.808, 544.185", \
            "53.9795, 65.1931, 84.445, 117.841, 177.405, 298.878, 554.617", \
            "83.7086, 98.5313, 122.779, 162.817, 230.733, 350.551, 593.463" \
          );
        }
        cell_fall (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.23671, 11.3647, 17.4987, 29.6694, 54.0746, 103.115, 201.161", \
            "9.43352, 12.5825, 18.7622, 30.9717, 55.2619, 104.048, 202.066", \
            "11.8528, 15.0692, 21.2757, 33.5514, 57.9086, 106.439, 204.005", \
            "15.2552, 19.5097, 26.3453, 38.6559, 63.1136, 111.772, 208.789", \
            "19.4771, 25.226, 34.4888, 48.8467, 73.4053, 122.241, 219.513", \
            "24.522, 32.187, 44.6859, 64.2025, 93.7281, 142.886, 240.471", \
            "30.193, 40.3701, 57.0057, 83.2863, 123.481, 183.432, 281.833", \
            "35.6397, 49.187, 71.2869, 106.251, 160.288, 241.925, 362.801" \
          );
        }
        fall_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.3298, 17.7024, 30.4658, 55.9941, 107.06, 209.134, 413.297", \
            "11.8069, 17.9123, 30.4702, 55.9902, 107.029, 209.156, 413.224", \
            "13.6913, 19.3658, 31.3034, 56.1236, 107.061, 209.156, 413.293", \
            "18.3024, 23.6366, 34.6882, 58.1822, 107.485, 209.122, 413.33", \
            "25.6938, 32.3566, 43.6225, 65.4508, 112.039, 210.211, 413.225", \
            "37.5504, 46.1041, 60.2843, 83.5913, 126.974, 219.649, 415.593", \
            "57.037, 68.2922, 86.5302, 115.955, 163.334, 250.05, 435.104", \
            "89.7991, 105.084, 129.26, 167.111, 227.14, 322.917, 496.416" \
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
            "9.21273, 13.214, 21.0017, 36.3948, 67.189, 128.993, 252.565", \
            "10.4041, 14.4268, 22.2819, 37.7461, 68.4321, 129.98, 253.529", \
            "13.0567, 17.0312, 24.8976, 40.4443, 71.2393, 132.524, 255.577", \
            "17.1589, 22.2383, 30.3306, 45.8688, 76.7836, 138.249, 260.734", \
            "22.9855, 29.7781, 40.4642, 56.956, 87.8296, 149.457, 272.261", \
            "31.5656, 40.5477, 54.8744, 76.8818, 110.206, 171.735, 294.786", \
            "44.6134, 56.4996, 75.4644, 104.99, 149.698, 216.722, 339.587", \
            "64.968, 80.8615, 106.054, 145.173, 205.162, 295.325, 429.738" \
          );
        }
        rise_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "13.7321, 22.1313, 38.9398, 72.5588, 139.788, 274.284, 543.234", \
            "13.9684, 22.1319, 38.9392, 72.5533, 139.798, 274.274, 543.26", \
            "15.7833, 23.344, 39.324, 72.5485, 139.803, 274.252, 543.249", \
            "20.4634, 27.3305, 42.1839, 73.7854, 139.805, 274.287, 543.234", \
            "27.7358, 36.3817, 50.4218, 79.9128, 142.774, 274.412, 543.209", \
            "38.8644, 49.5991, 67.3566, 96.528, 155.416, 280.757, 543.517", \
            "57.342, 70.9749, 93.3232, 129.502, 188.639, 306.441, 556.748", \
            "88.2962, 106.31, 135.022, 180.784, 253.833, 372.968, 608.493" \
          );
        }
        cell_fall (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.73434, 10.9256, 17.1067, 29.3135, 53.7415, 102.733, 200.766", \
            "8.85069, 12.0721, 18.3224, 30.5885, 54.919, 103.734, 201.698", \
            "11.0765, 14.4644, 20.7531, 33.1078, 57.5185, 106.092, 203.685", \
            "13.8982, 18.534, 25.7175, 38.1186, 62.6651, 111.381, 208.438", \
            "17.2966, 23.5626, 33.3558, 48.1633, 72.8581, 121.783, 219.108", \
            "21.0569, 29.4831, 42.7428, 62.9442, 92.9952, 142.323, 240", \
            "24.3739, 35.7431, 53.6226, 81.0125, 122.085, 182.65, 281.263", \
            "25.1482, 40.5728, 64.7805, 101.787, 157.515, 240.329, 361.95" \
          );
        }
        fall_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.84331, 16.2126, 28.9742, 54.4856, 105.514, 207.519, 411.64", \
            "10.2439, 16.3249, 28.9725, 54.4903, 105.504, 207.562, 411.546", \
            "12.2351, 17.7942, 29.6914, 54.5556, 105.5, 207.579, 411.636", \
            "16.9126, 22.2208, 33.1068, 56.5612, 105.908, 207.5, 411.692", \
            "23.9271, 30.8419, 42.2223, 63.8197, 110.357, 208.546, 411.633", \
            "35.3512, 44.2207, 58.707, 82.2142, 125.353, 217.994, 413.91", \
            "54.2386, 65.9821, 84.6356, 114.379, 162.037, 248.461, 433.379", \
            "85.7268, 101.929, 126.901, 165.44, 225.717, 321.708, 494.796" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.333994;
      rise_capacitance : 0.333459;
      fall_capacitance : 0.334529;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.36271;
      rise_capacitance : 0.36274;
      fall_capacitance : 0.36268;
    }
  }
  cell (HB1xp67_ASAP7_75t_L) {
    area : 0.05832;
    cell_leakage_power : 187.89;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 153.75;
      when : "(!A)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 222.03;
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
        cell_rise (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "13.8461, 16.1782, 20.4141, 28.4922, 44.5633, 76.8313, 140.81", \
            "15.023, 17.3528, 21.6174, 29.7462, 45.7688, 77.7768, 141.539", \
            "17.3262, 19.6458, 23.9052, 32.0395, 47.9753, 79.4999, 142.971", \
            "20.5851, 22.9709, 27.3146, 35.5025, 51.5634, 83.2586, 146.77", \
            "24.3537, 26.8146, 31.1872, 39.4354, 55.6399, 87.6289, 151.323", \
            "28.1018, 30.7587, 35.2689, 43.5124, 59.6297, 91.7645, 155.495", \
            "30.2217, 33.2455, 38.1403, 46.5965, 62.7459, 94.7942, 158.62" \
          );
        }
        rise_transition (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.92393, 13.0789, 21.5968, 38.9099, 73.8298, 144.09, 284.753", \
            "8.93441, 13.1041, 21.608, 38.879, 73.8115, 144.076, 284.724", \
            "9.08539, 13.2144, 21.6618, 38.9249, 73.8597, 144.069, 284.721", \
            "9.91323, 13.909, 22.1936, 39.26, 74.0128, 144.14, 284.721", \
            "11.077, 14.9463, 23.0179, 39.9291, 74.5439, 144.518, 284.853", \
            "13.2568, 16.9539, 24.509, 40.9058, 75.2716, 144.983, 285.121", \
            "16.8017, 20.4898, 27.6868, 43.3043, 76.7647, 145.827, 285.615" \
          );
        }
        cell_fall (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "14.5523, 16.591, 20.0786, 26.414, 38.7895, 63.7558, 113.228", \
            "15.9466, 17.9909, 21.5093, 27.8898, 40.226, 65.0307, 113.995", \
            "18.9105, 20.9568, 24.5033, 30.9463, 43.2973, 67.6338, 116.273", \
            "24.266, 26.3904, 29.9865, 36.4378, 48.7595, 72.9858, 121.579", \
            "32.1744, 34.4829, 38.3086, 44.9779, 57.5114, 82.1016, 131.066", \
            "44.0675, 46.6535, 50.801, 57.7133, 70.3267, 95.0729, 144.093", \
            "62.7441, 65.6982, 70.3688, 77.8093, 90.7108, 115.4, 164.461" \
          );
        }
        fall_transition (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.7928, 10.8137, 16.9318, 29.324, 54.4264, 105.308, 207.466", \
            "7.79628, 10.8636, 16.9452, 29.3136, 54.452, 105.321, 207.424", \
            "7.85887, 10.9269, 16.9593, 29.2967, 54.413, 105.358, 207.453", \
            "8.74333, 11.6333, 17.5254, 29.6085, 54.6316, 105.369, 207.501", \
            "10.3916, 13.2375, 18.9596, 30.7558, 55.4092, 105.885, 207.56", \
            "12.8703, 15.6742, 21.2268, 32.491, 56.7293, 106.781, 208.028", \
            "16.5495, 19.4921, 24.9427, 35.7814, 58.887, 108.294, 208.683" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.318719;
      rise_capacitance : 0.318643;
      fall_capacitance : 0.318794;
    }
  }
}
