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
            "6.74285, 9.75878, 15.6175, 27.1705, 50.3907, 97.1704, 190.66", \
            "8.27184, 11.2975, 17.2154, 28.8523, 51.9141, 98.3025, 191.846", \
            "11.2858, 14.4492, 20.3884, 32.116, 55.3223, 101.396, 194.158", \
            "15.6645, 20.1759, 26.7906, 38.5722, 61.927, 108.254, 200.355", \
            "21.678, 28.3143, 37.8797, 51.4848, 74.9436, 121.537, 214.073", \
            "29.6758, 39.3774, 53.4776, 73.2342, 100.866, 147.693, 240.673", \
            "40.2646, 54.0666, 74.5823, 103.705, 143.897, 199.567, 293.054", \
            "54.4315, 73.569, 102.582, 144.861, 204.043, 285.076, 396.79" \
          );
        }
        rise_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "8.87523, 15.2678, 28.0634, 53.6448, 104.808, 207.125, 411.78", \
            "9.3393, 15.407, 28.0524, 53.6392, 104.815, 207.117, 411.828", \
            "11.303, 16.7943, 28.6893, 53.6811, 104.78, 207.155, 411.761", \
            "16.2388, 21.1159, 31.8398, 55.3442, 105.079, 207.126, 411.809", \
            "23.8792, 30.5688, 40.8354, 62.0383, 108.711, 207.763, 411.913", \
            "35.371, 45.0011, 59.141, 80.2309, 122.462, 215.379, 413.278", \
            "52.5023, 66.5897, 87.0855, 116.22, 159.058, 243.353, 429.208", \
            "78.761, 98.8942, 128.695, 171.005, 230.453, 316.859, 485.237" \
          );
        }
        cell_fall (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "6.01467, 8.53878, 13.4422, 23.1278, 42.6168, 81.954, 160.588", \
            "7.51151, 10.0594, 15.0223, 24.7822, 44.1221, 83.0825, 161.736", \
            "10.252, 13.1425, 18.1418, 27.9878, 47.4602, 86.0998, 164.032", \
            "14.0965, 18.2586, 24.3692, 34.3071, 53.9275, 92.8183, 170.076", \
            "19.3605, 25.4076, 34.2051, 46.761, 66.6554, 105.789, 183.48", \
            "26.3432, 35.1044, 47.9143, 66.0472, 91.5329, 131.337, 209.457", \
            "35.3545, 47.8888, 66.4196, 92.8318, 129.665, 181.023, 260.573", \
            "46.5566, 64.2794, 90.7301, 128.927, 182.554, 256.789, 359.777" \
          );
        }
        fall_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "6.91329, 11.881, 21.8441, 41.7816, 81.6353, 161.409, 320.903", \
            "7.47318, 12.1117, 21.8494, 41.786, 81.67, 161.348, 320.989", \
            "9.43455, 13.5935, 22.7005, 41.9146, 81.6507, 161.431, 320.87", \
            "13.6617, 17.9128, 26.0128, 43.9485, 82.1247, 161.351, 320.892", \
            "20.2668, 25.9107, 34.857, 50.9711, 86.4954, 162.593, 320.898", \
            "30.7448, 38.5641, 50.4131, 68.6283, 100.854, 171.583, 323.403", \
            "47.3496, 58.5371, 75.0563, 99.3426, 136.23, 200.746, 341.66", \
            "73.8443, 90.1285, 113.78, 147.853, 197.263, 271.355, 400.441" \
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
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.7537, 10.0079, 14.4073, 23.0624, 40.4712, 75.5679, 145.706", \
            "9.28337, 11.5603, 16.0091, 24.7452, 42.0267, 76.7647, 146.906", \
            "12.4311, 14.724, 19.2005, 28.0121, 45.414, 79.9383, 149.398", \
            "17.3875, 20.5595, 25.6183, 34.4776, 52.0184, 86.758, 155.763", \
            "24.4048, 29.0154, 36.2943, 47.2792, 65.0695, 100.019, 169.412", \
            "34.1346, 40.7915, 51.4038, 67.3364, 90.4096, 126.165, 195.978", \
            "47.8266, 57.1829, 72.3727, 95.5549, 129.104, 176.492, 248.307", \
            "67.8894, 80.7017, 101.81, 134.699, 183.331, 252.27, 348.279" \
          );
        }
        rise_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.89811, 14.6882, 24.2773, 43.4852, 81.8499, 158.663, 312.117", \
            "10.2082, 14.8139, 24.2781, 43.4758, 81.8829, 158.61, 312.19", \
            "11.924, 16.1326, 25.065, 43.6854, 81.8981, 158.628, 312.136", \
            "16.6023, 20.324, 28.3877, 45.7918, 82.5656, 158.696, 312.117", \
            "24.2453, 29.3643, 37.5057, 53.111, 87.3088, 160.404, 312.123", \
            "35.6908, 42.9929, 54.4539, 71.802, 102.647, 170.458, 315.927", \
            "52.4772, 63.1427, 79.6843, 104.322, 140.197, 201.935, 336.96", \
            "78.0482, 93.0444, 116.806, 152.527, 203.562, 277.179, 400.498" \
          );
        }
        cell_fall (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.21439, 9.42104, 13.7337, 22.3099, 39.4901, 74.2756, 143.478", \
            "8.39278, 10.631, 15.0236, 23.6575, 40.8245, 75.0417, 144.47", \
            "10.4105, 12.8675, 17.2971, 26.03, 43.3131, 77.4997, 147.774", \
            "13.4253, 16.4343, 21.5768, 30.5495, 47.9312, 82.4371, 150.87", \
            "17.5567, 21.705, 28.3098, 38.9649, 57.0866, 91.778, 160.666", \
            "22.4237, 28.5219, 37.8839, 51.9368, 73.7492, 110.137, 179.433", \
            "27.5903, 36.4449, 50.0573, 70.076, 99.1715, 143.314, 216.239", \
            "32.4694, 44.8964, 64.317, 93.1382, 134.479, 193.587, 282.365" \
          );
        }
        fall_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.42397, 12.8986, 21.8572, 39.7953, 75.6645, 147.424, 290.954", \
            "8.66329, 13.0217, 21.8707, 39.7634, 75.6689, 147.43, 290.943", \
            "9.74861, 13.9052, 22.4775, 39.9932, 75.6669, 147.455, 291.124", \
            "12.6044, 16.7663, 24.6792, 41.5286, 76.4019, 147.497, 291.113", \
            "17.7838, 22.4186, 30.8709, 46.542, 79.7481, 149.168, 291.205", \
            "27.3963, 32.9201, 42.4196, 59.3069, 90.6428, 156.39, 295.125", \
            "44.1244, 51.2003, 62.9125, 82.5126, 116.398, 179, 309.873", \
            "70.5764, 80.7538, 96.8802, 122.239, 162.461, 230.623, 355.536" \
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
            "7.01314, 9.3605, 13.8441, 22.5763, 40.0198, 75.103, 145.252", \
            "8.46447, 10.8207, 15.3685, 24.1977, 41.547, 76.345, 146.472", \
            "11.4332, 13.8997, 18.4561, 27.3763, 44.869, 79.4629, 148.993", \
            "15.7314, 19.3054, 24.767, 33.7282, 51.3744, 86.2105, 155.296", \
            "21.7389, 26.9457, 34.827, 46.3289, 64.3101, 99.3871, 168.881", \
            "30.0013, 37.507, 49.0066, 65.7187, 89.3937, 125.413, 195.341", \
            "41.5577, 52.084, 68.5361, 92.8961, 127.364, 175.424, 247.544", \
            "58.1616, 72.6924, 95.6194, 130.286, 180.411, 250.431, 347.188" \
          );
        }
        rise_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.48229, 13.2767, 22.868, 42.0522, 80.423, 157.187, 310.619", \
            "8.80775, 13.3612, 22.8667, 42.0682, 80.4192, 157.161, 310.675", \
            "10.7321, 14.7896, 23.6011, 42.2223, 80.4322, 157.151, 310.631", \
            "15.6739, 19.2861, 27.0733, 44.2875, 81.0983, 157.228, 310.623", \
            "23.0608, 28.337, 36.584, 51.8515, 85.8682, 158.847, 310.542", \
            "34.1121, 41.7575, 53.4102, 70.942, 101.411, 168.885, 314.376", \
            "50.6175, 61.6487, 78.5364, 103.198, 139.322, 200.525, 335.337", \
            "76.3172, 91.7036, 115.799, 151.431, 202.845, 276.199, 399.099" \
          );
        }
        cell_fall (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.92816, 9.1888, 13.5556, 22.1382, 39.3474, 74.0132, 143.34", \
            "8.25412, 10.5408, 14.9707, 23.6312, 40.736, 75.1094, 144.402", \
            "10.8064, 13.349, 17.8105, 26.553, 43.8001, 77.9463, 146.655", \
            "14.2648, 17.8753, 23.4654, 32.374, 49.7447, 84.137, 152.403", \
            "18.8191, 23.9472, 31.8424, 43.5573, 61.5463, 96.1235, 164.793", \
            "24.5277, 31.7727, 43.0021, 59.6581, 83.7136, 119.848, 188.795", \
            "31.2736, 41.3945, 57.2393, 80.9236, 115.161, 163.928, 236.366", \
            "38.3999, 52.457, 74.544, 107.856, 156.561, 226.011, 324.172" \
          );
        }
        fall_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.43237, 12.909, 21.8654, 39.8046, 75.6717, 147.387, 290.96", \
            "8.82516, 13.0649, 21.8745, 39.7798, 75.6826, 147.431, 290.884", \
            "10.7907, 14.5777, 22.7663, 40.0165, 75.6856, 147.45, 290.964", \
            "15.0762, 19.0048, 26.2938, 42.3296, 76.444, 147.445, 290.987", \
            "21.2439, 26.4548, 35.2037, 49.9394, 81.5565, 149.435, 290.98", \
            "31.3832, 38.2443, 49.3041, 67.1809, 97.1702, 160.089, 295.046", \
            "47.5635, 57.1422, 72.0262, 95.0243, 131.242, 191.696, 316.985", \
            "74.0761, 87.4041, 108.171, 139.335, 186.515, 259.158, 380.858" \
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
            "10.3635, 14.7229, 23.3257, 40.4624, 74.7187, 143.705, 281.51", \
            "11.6427, 16.0307, 24.7004, 41.8878, 76.1193, 144.509, 282.49", \
            "14.021, 18.4227, 27.1292, 44.401, 78.7348, 147.138, 283.995", \
            "17.8234, 22.9534, 31.8434, 49.1717, 83.6523, 152.274, 289.042", \
            "23.0718, 29.7282, 40.5332, 58.5972, 93.195, 162.065, 299.322", \
            "29.6218, 38.941, 53.3093, 75.6566, 112.165, 181.252, 318.854", \
            "37.105, 50.2975, 70.4364, 100.409, 145.927, 219.246, 357.217", \
            "44.7553, 63.1701, 91.4949, 133.462, 194.615, 286.374, 433.241", \
            "49.5463, 75.1481, 114.756, 173.844, 259.351, 382.825, 566.899" \
          );
        }
        rise_transition (delay_template_9x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "15.001, 24.2177, 42.6468, 79.5045, 153.225, 300.656, 595.596", \
            "15.0757, 24.2139, 42.6385, 79.4906, 153.23, 300.667, 595.525", \
            "16.0736, 24.8514, 42.8355, 79.4875, 153.212, 300.676, 595.556", \
            "19.2007, 27.3383, 44.5571, 80.2355, 153.222, 300.671, 595.575", \
            "26.0047, 34.4579, 50.2952, 84.187, 155.068, 300.739, 595.602", \
            "37.7071, 47.5475, 64.834, 96.4968, 163.549, 304.777, 595.704", \
            "56.5934, 69.2067, 90.1706, 125.561, 188.996, 322.365, 604.059", \
            "85.4789, 102.891, 130.749, 174.728, 246.718, 373.866, 639.861", \
            "130.678, 155.048, 193.561, 252.523, 343.291, 488.752, 743.15" \
          );
        }
        cell_fall (delay_template_9x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.94322, 13.7085, 21.0926, 35.7313, 65.0953, 124.212, 242.357", \
            "11.4307, 15.2275, 22.6681, 37.3684, 66.5691, 125.266, 243.438", \
            "14.488, 18.3038, 25.7906, 40.5741, 69.9127, 128.281, 245.67", \
            "20.0848, 24.5147, 32.0634, 46.9024, 76.3838, 135.009, 251.749", \
            "28.1858, 34.4608, 44.2236, 59.5568, 89.1396, 148.019, 265.262", \
            "39.7538, 48.7043, 62.6463, 83.4147, 114.643, 173.638, 291.219", \
            "56.3788, 68.9947, 88.8576, 118.586, 161.613, 224.71, 342.41", \
            "80.9461, 98.4461, 126.304, 168.554, 230.102, 317.647, 444.417", \
            "118.492, 142.582, 181.037, 240.091, 327.207, 452.387, 628.841" \
          );
        }
        fall_transition (delay_template_9x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "13.1655, 20.63, 35.5637, 65.4054, 125.134, 244.488, 483.225", \
            "13.2745, 20.6259, 35.5414, 65.4109, 125.119, 244.511, 483.156", \
            "14.5191, 21.3933, 35.7463, 65.413, 125.122, 244.519, 483.237", \
            "18.467, 24.6687, 37.9743, 66.2469, 125.096, 244.499, 483.296", \
            "26.3711, 33.2022, 45.311, 71.3767, 127.24, 244.534, 483.208", \
            "38.7353, 47.8529, 62.4626, 86.8758, 138.252, 249.3, 483.14", \
            "57.7986, 70.526, 90.339, 120.732, 169.892, 271.818, 493.006", \
            "87.553, 105.562, 133.27, 174.737, 236.961, 335.631, 538.739", \
            "134.919, 160.502, 199.728, 257.688, 343.173, 469.072, 666.597" \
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
            "10.2679, 14.693, 23.3418, 40.4775, 74.7975, 143.713, 281.503", \
            "11.5321, 15.9998, 24.7229, 41.9284, 76.1164, 144.727, 282.51", \
            "14.2608, 18.7239, 27.4949, 44.7983, 79.1102, 147.432, 284.632", \
            "18.8913, 24.3174, 33.1431, 50.4949, 84.9583, 153.495, 290.102", \
            "24.9228, 32.5601, 44.1038, 61.9793, 96.5284, 165.316, 302.333", \
            "32.4145, 43.2713, 59.685, 83.6566, 119.76, 188.628, 325.997", \
            "41.1983, 56.3436, 79.6242, 113.815, 162.748, 235.254, 372.67", \
            "50.6976, 71.44, 103.773, 152.176, 221.943, 320.745, 465.982", \
            "58.9166, 87.1883, 131.4, 198.448, 296.869, 437.751, 636.175" \
          );
        }
        rise_transition (delay_template_9x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "15.0035, 24.2177, 42.6452, 79.5019, 153.223, 300.653, 595.595", \
            "15.0324, 24.2017, 42.6338, 79.4918, 153.229, 300.67, 595.524", \
            "16.5599, 25.0089, 42.7744, 79.4992, 153.206, 300.681, 595.569", \
            "21.1905, 28.7238, 45.1705, 80.2198, 153.2, 300.657, 595.587", \
            "29.6866, 38.4183, 53.2064, 85.6799, 155.229, 300.661, 595.577", \
            "42.1325, 53.6262, 71.96, 102.283, 166.638, 305.159, 595.409", \
            "61.2692, 77.006, 101.378, 138.827, 200.305, 328.673, 604.806", \
            "90.989, 112.679, 146.198, 196.505, 272.472, 396.247, 652.29", \
            "138.348, 168.318, 214.631, 283.971, 386.684, 539.733, 787.733" \
          );
        }
        cell_fall (delay_template_9x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.34045, 13.1833, 20.6231, 35.3031, 64.6983, 123.773, 241.92", \
            "10.719, 14.6174, 22.147, 36.9085, 66.1637, 124.906, 243.042", \
            "13.6615, 17.5681, 25.1665, 40.0461, 69.454, 127.882, 245.328", \
            "18.7269, 23.5745, 31.3024, 46.2605, 75.8486, 134.548, 251.355", \
            "25.9119, 32.7916, 43.1264, 58.7712, 88.4889, 147.476, 264.802", \
            "36.1445, 45.9569, 60.7304, 82.1941, 113.838, 172.972, 290.68", \
            "50.7864, 64.6445, 85.7137, 116.475, 160.323, 223.881, 341.747", \
            "72.0904, 91.4607, 121.163, 165.026, 227.829, 316.287, 443.571", \
            "103.775, 130.721, 172.186, 233.948, 323.206, 449.916, 627.427" \
          );
        }
        fall_transition (delay_template_9x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.5033, 18.9576, 33.874, 63.7095, 123.372, 242.676, 481.393", \
            "11.5176, 18.9444, 33.8551, 63.705, 123.386, 242.715, 481.364", \
            "12.8623, 19.6367, 33.9896, 63.7038, 123.372, 242.753, 481.423", \
            "17.1143, 23.0419, 36.1772, 64.4211, 123.393, 242.711, 481.511", \
            "24.8069, 31.8212, 43.6973, 69.5506, 125.437, 242.774, 481.389", \
            "36.6983, 46.1386, 60.9641, 85.2266, 136.397, 247.463, 481.396", \
            "55.2002, 68.3505, 88.5447, 119.202, 168.199, 269.908, 491.261", \
            "84.403, 102.961, 131.164, 172.919, 235.461, 334.077, 537.139", \
            "131.248, 157.9, 197.711, 256.054, 341.61, 467.618, 665.309" \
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
            "16.2006, 18.7678, 23.4114, 32.2316, 49.789, 85.2587, 155.915", \
            "17.6576, 20.2286, 24.8926, 33.767, 51.2655, 86.407, 156.925", \
            "20.6454, 23.2139, 27.9092, 36.8773, 54.4527, 89.1293, 158.405", \
            "26.0885, 28.6849, 33.3857, 42.3375, 59.8676, 94.4849, 163.743", \
            "33.9893, 36.7017, 41.5198, 50.5969, 68.2916, 103.335, 172.972", \
            "44.9685, 47.9177, 52.8755, 61.9428, 79.6739, 114.927, 185.022", \
            "59.6387, 63.0846, 68.4753, 77.6939, 95.3411, 130.539, 200.785" \
          );
        }
        rise_transition (delay_template_7x7_3) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.79148, 14.3409, 23.5843, 42.4335, 80.4509, 156.869, 310.004", \
            "9.8016, 14.3485, 23.6098, 42.4301, 80.4009, 156.876, 309.971", \
            "9.84727, 14.3825, 23.6409, 42.4057, 80.4324, 156.858, 309.994", \
            "10.4073, 14.8195, 23.9222, 42.5756, 80.5221, 156.91, 309.992", \
            "11.6954, 15.9187, 24.835, 43.2143, 80.9457, 157.129, 310.019", \
            "14.0882, 18.0238, 26.3256, 44.3813, 81.6718, 157.665, 310.458", \
            "18.1819, 21.9202, 29.5876, 46.5849, 83.0408, 158.566, 310.974" \
          );
        }
        cell_fall (delay_template_7x7_3) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "17.3039, 19.6895, 23.8075, 31.3388, 46.0954, 75.9252, 135.558", \
            "18.7754, 21.1673, 25.3138, 32.8921, 47.5908, 77.2086, 136.794", \
            "21.8527, 24.2518, 28.4365, 36.1264, 51.0238, 80.4177, 139.176", \
            "27.8096, 30.2331, 34.44, 42.1269, 56.9418, 86.1893, 144.281", \
            "36.7419, 39.3815, 43.8155, 51.7235, 66.702, 96.2465, 155.008", \
            "49.0048, 51.9581, 56.7132, 64.8235, 79.9491, 109.71, 168.8", \
            "65.3806, 68.8267, 74.1545, 82.7259, 97.9736, 127.638, 186.899" \
          );
        }
        fall_transition (delay_template_7x7_3) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.81753, 12.4096, 19.5807, 34.1135, 63.563, 123.032, 242.402", \
            "8.83891, 12.4216, 19.6084, 34.1551, 63.5683, 122.987, 242.36", \
            "8.88101, 12.4454, 19.6402, 34.1855, 63.6195, 123.068, 242.431", \
            "9.37327, 12.8565, 19.8651, 34.3323, 63.7981, 123.183, 242.438", \
            "11.0402, 14.461, 21.2409, 35.3043, 64.2765, 123.372, 242.479", \
            "13.8656, 17.0997, 23.5114, 36.9956, 65.474, 124.232, 243.344", \
            "18.1729, 21.4841, 27.5567, 40.0985, 67.5536, 125.461, 244.146" \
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
