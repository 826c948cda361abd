library (racorr_L_mean_ss_0p63v_100c) {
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
    index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
  }
  lu_table_template (delay_template_8x7_1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
    index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
  }
  lu_table_template (delay_template_8x7_2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
    index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
  }
  cell (NOR3xp33_ASAP7_75t_L) {
    area : 0.0729;
    cell_leakage_power : 3309.8;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 4148.03;
      when : "(!A * !B * !C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 5165.57;
      when : "(A * !B * !C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 5030.85;
      when : "(!A * B * !C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1981.87;
      when : "(A * B * !C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 4966.75;
      when : "(!A * !B * C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1981.66;
      when : "(A * !B * C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1971.06;
      when : "(!A * B * C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1232.63;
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
        cell_rise (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "15.0875, 20.7089, 31.6507, 53.2149, 96.1782, 181.789, 353.883", \
            "15.7128, 21.349, 32.3659, 54.0205, 96.9506, 182.773, 353.923", \
            "17.5748, 23.1002, 34.0753, 55.7872, 98.8259, 184.506, 356.267", \
            "21.4808, 27.3337, 38.0771, 59.6393, 102.69, 188.448, 359.647", \
            "26.836, 34.1527, 46.6816, 68.1365, 110.828, 196.498, 367.775", \
            "34.8443, 43.9024, 59.3904, 85.1263, 128.275, 213.218, 384.124", \
            "46.8021, 58.256, 77.6323, 109.739, 162.061, 248.597, 418.021", \
            "64.7539, 79.5873, 104.387, 144.815, 210.356, 315.943, 489.206", \
            "92.2074, 111.741, 144.08, 196.13, 279.005, 411.537, 623.703" \
          );
        }
        rise_transition (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "26.7917, 38.8805, 63.0639, 111.443, 208.215, 401.77, 788.883", \
            "26.7443, 38.8638, 63.0626, 111.455, 208.215, 401.77, 788.989", \
            "28.19, 39.5658, 63.1078, 111.451, 208.24, 401.766, 788.9", \
            "32.5152, 43.2775, 65.6447, 112.2, 208.208, 401.798, 788.878", \
            "42.2309, 52.1378, 73.3932, 117.872, 210.411, 401.774, 788.94", \
            "54.0749, 67.5896, 91.1726, 133.571, 222.125, 406.791, 788.944", \
            "76.2509, 91.6782, 119.265, 167.926, 253.867, 430.782, 799.584", \
            "115.94, 134.507, 167.044, 223.033, 320.749, 494.379, 848.138", \
            "187.924, 210.351, 250.263, 317.222, 430.852, 626.529, 975.402" \
          );
        }
        cell_fall (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.63747, 9.94301, 14.412, 23.23, 40.8927, 76.4237, 147.482", \
            "8.91838, 11.2516, 15.7808, 24.6492, 42.2013, 77.5005, 148.504", \
            "11.4383, 13.909, 18.466, 27.409, 45.0547, 79.8726, 150.649", \
            "14.763, 18.2621, 23.8023, 32.8869, 50.6333, 85.8325, 155.844", \
            "18.9277, 23.8052, 31.5593, 43.3488, 61.7191, 97.0715, 167.366", \
            "23.8399, 30.6002, 41.4167, 57.9114, 82.3189, 119.381, 189.93", \
            "29.0268, 38.3483, 53.3356, 76.3662, 110.499, 160.213, 234.686", \
            "33.1716, 45.913, 66.5199, 98.4098, 146.054, 215.592, 315.949", \
            "33.2024, 50.4419, 78.517, 122.294, 188.312, 285.389, 425.754" \
          );
        }
        fall_transition (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.12215, 13.7094, 22.9014, 41.2761, 77.9899, 151.527, 298.461", \
            "9.37174, 13.7987, 22.9043, 41.26, 78.031, 151.459, 298.531", \
            "11.2372, 15.2313, 23.7287, 41.4684, 78.0141, 151.534, 298.387", \
            "16.1811, 19.8591, 27.4118, 43.9128, 78.9067, 151.497, 298.558", \
            "24.5218, 29.2973, 37.4134, 52.1704, 84.513, 153.885, 298.58", \
            "39.2137, 45.4271, 55.6177, 72.4966, 102.002, 165.947, 303.913", \
            "64.6392, 73.3032, 86.9638, 108.43, 142.757, 201.928, 328.919", \
            "108.878, 121.392, 140.791, 169.857, 213.961, 283.378, 401.68", \
            "187.643, 205.597, 233.733, 275.355, 335.565, 424.832, 564.687" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "16.6133, 22.1315, 32.9782, 54.4849, 97.4105, 183.078, 355.121", \
            "17.3363, 22.894, 33.8238, 55.4034, 98.296, 184.025, 355.028", \
            "18.7297, 24.2678, 35.2151, 56.878, 99.8801, 185.584, 357.309", \
            "21.3743, 27.2909, 38.1254, 59.7474, 102.819, 188.643, 360.021", \
            "25.2282, 32.0906, 44.3416, 66.0754, 108.906, 194.694, 366.191", \
            "31.5995, 39.7642, 54.0195, 78.7496, 122.243, 207.411, 378.585", \
            "40.9497, 51.2054, 68.6941, 98.0848, 147.923, 234.811, 404.585", \
            "53.8643, 67.1746, 89.5878, 126.258, 186.238, 286.43, 460.014", \
            "71.3616, 88.9165, 118.279, 165.678, 241.149, 362.52, 563.504" \
          );
        }
        rise_transition (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "26.8019, 38.8797, 63.0595, 111.446, 208.239, 401.785, 788.902", \
            "26.8252, 38.8839, 63.0584, 111.441, 208.253, 401.781, 789.106", \
            "27.8945, 39.4901, 63.149, 111.442, 208.236, 401.786, 788.903", \
            "31.4606, 42.4523, 65.2848, 112.273, 208.22, 401.793, 788.897", \
            "40.4723, 50.4564, 71.7269, 116.813, 210.36, 401.882, 788.913", \
            "53.5181, 65.4932, 87.9745, 130.227, 219.843, 406.474, 789.173", \
            "76.8704, 90.3154, 115.256, 161.206, 246.97, 425.806, 798.522", \
            "118.461, 134.407, 163.009, 214.399, 307.421, 479.858, 837.786", \
            "195.242, 213.387, 247.631, 307.912, 412.654, 599.669, 945.806" \
          );
        }
        cell_fall (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.24881, 10.5259, 14.981, 23.7984, 41.4819, 77.0367, 148.135", \
            "9.5426, 11.846, 16.347, 25.1973, 42.751, 78.0712, 149.121", \
            "12.1624, 14.5295, 19.059, 27.9728, 45.6052, 80.6456, 151.352", \
            "16.0251, 19.2379, 24.4825, 33.4892, 51.2063, 86.3929, 156.423", \
            "21.0139, 25.463, 32.7603, 44.1561, 62.339, 97.6671, 167.98", \
            "27.3136, 33.4343, 43.5244, 59.3391, 83.2123, 120.042, 190.563", \
            "35.0561, 43.3663, 57.1963, 79.0459, 112.193, 161.224, 235.403", \
            "44.1328, 55.3384, 74.1068, 103.972, 149.716, 217.724, 317.152", \
            "53.9977, 68.9202, 94.0752, 134.499, 197.016, 290.853, 428.78" \
          );
        }
        fall_transition (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.8123, 15.4187, 24.6472, 43.075, 79.969, 153.611, 300.933", \
            "11.1338, 15.5765, 24.6693, 43.0818, 79.9557, 153.671, 300.983", \
            "12.9363, 16.9768, 25.5679, 43.3551, 79.9726, 153.692, 301.05", \
            "17.9489, 21.6041, 29.2828, 45.8528, 80.9203, 153.714, 301.107", \
            "26.893, 31.4207, 39.3134, 54.1022, 86.6327, 156.122, 301.226", \
            "42.433, 48.259, 58.0831, 74.5976, 104.177, 168.262, 306.539", \
            "69.4428, 77.4756, 90.3791, 111.11, 145.115, 204.251, 331.523", \
            "117.058, 128.424, 146.415, 174.192, 217.202, 285.82, 404.425", \
            "202.586, 218.976, 245.037, 283.972, 341.619, 429.208, 567.522" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "17.1556, 22.6965, 33.5712, 55.096, 97.9905, 183.648, 355.776", \
            "17.8976, 23.4825, 34.433, 56.0428, 98.9498, 184.555, 354.636", \
            "19.0954, 24.6628, 35.6538, 57.3668, 100.4, 186.071, 357.606", \
            "20.982, 26.8072, 37.7055, 59.3876, 102.549, 188.433, 359.857", \
            "23.2888, 29.801, 41.7422, 63.5497, 106.466, 192.374, 364.045", \
            "27.0567, 34.5612, 47.9378, 71.9121, 115.429, 200.623, 371.875", \
            "32.3834, 41.6171, 57.5351, 84.852, 132.839, 219.627, 389.231", \
            "38.0266, 49.932, 70.0949, 103.447, 159.005, 255.149, 428.239", \
            "41.6403, 57.2595, 83.5952, 126.393, 195.079, 307.403, 500.024" \
          );
        }
        rise_transition (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "26.8021, 38.8827, 63.0686, 111.444, 208.255, 401.804, 788.907", \
            "26.8161, 38.8811, 63.0595, 111.453, 208.238, 401.788, 789.18", \
            "27.4318, 39.1959, 63.101, 111.442, 208.223, 401.793, 788.91", \
            "30.0278, 41.3259, 64.6151, 112.033, 208.229, 401.788, 788.895", \
            "37.5485, 47.9506, 69.7034, 115.683, 210.014, 401.888, 788.916", \
            "51.344, 62.4424, 84.3133, 127.066, 217.888, 406.044, 789.346", \
            "76.2983, 88.3104, 111.327, 155.663, 241.694, 422.483, 797.966", \
            "121.422, 134.956, 160.712, 208.099, 297.921, 470.651, 831.575", \
            "209.277, 222.314, 250.548, 304.246, 401.369, 581.99, 928.507" \
          );
        }
        cell_fall (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.6313, 10.9954, 15.5508, 24.4676, 42.2353, 77.8377, 148.968", \
            "9.92974, 12.3111, 16.9028, 25.8356, 43.4541, 78.8262, 149.916", \
            "12.6268, 15.013, 19.6249, 28.6125, 46.303, 81.385, 151.996", \
            "16.8992, 20.0039, 25.1116, 34.149, 51.9171, 87.1321, 157.175", \
            "22.5521, 26.7907, 33.8279, 44.9493, 63.0795, 98.4237, 168.743", \
            "30.0336, 35.7702, 45.3947, 60.7273, 84.1909, 120.847, 191.353", \
            "40.1143, 47.7709, 60.7404, 81.6567, 113.963, 162.361, 236.265", \
            "54.145, 64.2147, 81.4106, 109.555, 153.537, 220.067, 318.512", \
            "74.5744, 87.6885, 110.273, 147.49, 206.434, 296.876, 432.059" \
          );
        }
        fall_transition (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.462, 17.1023, 26.3326, 44.7613, 81.6209, 155.365, 302.755", \
            "12.8375, 17.2838, 26.3668, 44.7834, 81.6366, 155.398, 302.677", \
            "14.6162, 18.7386, 27.2921, 45.087, 81.6466, 155.356, 302.814", \
            "19.6471, 23.3146, 31.0375, 47.5993, 82.635, 155.437, 302.831", \
            "29.0951, 33.4509, 41.1138, 56.0213, 88.3967, 157.882, 303.011", \
            "45.4754, 50.9932, 60.4312, 76.5594, 105.991, 170.082, 308.335", \
            "74.2981, 81.6689, 93.8735, 113.874, 147.203, 206.089, 333.346", \
            "125.91, 136.23, 152.831, 178.982, 220.396, 288.188, 406.347", \
            "220.809, 235.246, 258.506, 294.423, 348.854, 433.32, 569.989" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.492767;
      rise_capacitance : 0.492713;
      fall_capacitance : 0.492821;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.445399;
      rise_capacitance : 0.444462;
      fall_capacitance : 0.446337;
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.457247;
      rise_capacitance : 0.455971;
      fall_capacitance : 0.458522;
    }
  }
  cell (INVx1_ASAP7_75t_L) {
    area : 0.04374;
    cell_leakage_power : 3625.43;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 2077.49;
      when : "(!A)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 5173.38;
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
            "7.89987, 11.7888, 19.387, 34.4289, 64.5683, 125.075, 246.054", \
            "9.14851, 13.0391, 20.6849, 35.7846, 65.7962, 126.045, 247.03", \
            "11.7472, 15.6725, 23.311, 38.4717, 68.5762, 128.538, 249", \
            "15.3278, 20.6143, 28.7183, 43.8532, 74.043, 134.148, 254.014", \
            "20.1254, 27.2836, 38.2995, 54.8065, 84.9438, 145.182, 265.294", \
            "26.662, 36.2081, 51.1134, 73.6403, 106.973, 167.103, 287.441", \
            "35.6617, 48.3755, 68.2635, 98.7258, 144.303, 211.309, 331.435", \
            "48.0969, 65.0935, 91.6187, 132.299, 193.925, 285.622, 419.988" \
          );
        }
        rise_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "11.7479, 20.2613, 37.2951, 71.3587, 139.491, 275.724, 548.262", \
            "12.2717, 20.3966, 37.2887, 71.3593, 139.497, 275.74, 548.214", \
            "14.4697, 21.9593, 37.9584, 71.3893, 139.47, 275.764, 548.227", \
            "19.9321, 26.6325, 41.4057, 73.1314, 139.646, 275.743, 548.262", \
            "28.3977, 37.0636, 50.9717, 80.3529, 143.51, 276.21, 548.3", \
            "41.6667, 53.101, 71.1364, 99.586, 158.269, 284.267, 549.365", \
            "63.6347, 78.6143, 102.395, 139.264, 196.84, 314.065, 565.692", \
            "101.389, 121.159, 152.34, 200.847, 275.419, 391.431, 625.691" \
          );
        }
        cell_fall (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "6.64968, 9.6781, 15.5938, 27.3196, 50.8783, 98.2032, 192.876", \
            "7.94597, 10.9883, 16.9515, 28.724, 52.1372, 99.2279, 193.863", \
            "10.3332, 13.6778, 19.6585, 31.4963, 54.9888, 101.763, 195.921", \
            "13.4496, 18.1097, 25.1196, 37.0029, 60.5911, 107.517, 201.041", \
            "17.4325, 23.8616, 33.6023, 47.9691, 71.6915, 118.775, 212.562", \
            "22.3305, 31.1392, 44.5951, 64.5498, 93.643, 141.062, 235.12", \
            "27.9745, 39.9779, 58.4229, 86.0001, 126.432, 184.982, 279.816", \
            "33.7534, 49.9508, 75.0792, 112.916, 168.817, 250.175, 367.654" \
          );
        }
        fall_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "8.45019, 14.5721, 26.8277, 51.3498, 100.373, 198.417, 394.483", \
            "9.06836, 14.8145, 26.8368, 51.3516, 100.392, 198.4, 394.561", \
            "11.288, 16.4724, 27.7404, 51.4893, 100.366, 198.474, 394.486", \
            "16.2595, 21.2899, 31.4391, 53.6564, 100.885, 198.415, 394.576", \
            "24.2949, 30.7754, 41.3187, 61.449, 105.549, 199.651, 394.592", \
            "37.9006, 46.399, 59.83, 81.3275, 121.473, 209.406, 397.049", \
            "61.1185, 72.7581, 90.5442, 117.901, 161.287, 241.671, 416.992", \
            "101.291, 117.711, 142.328, 178.731, 234.327, 321.36, 481.873" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.593038;
      rise_capacitance : 0.592973;
      fall_capacitance : 0.593103;
    }
  }
  cell (NAND2xp5_ASAP7_75t_L) {
    area : 0.05832;
    cell_leakage_power : 2964.11;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 843.142;
      when : "(!A * !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 2076.77;
      when : "(A * !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 2038.96;
      when : "(!A * B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 6897.56;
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
        cell_rise (delay_template_8x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.01252, 11.9234, 17.628, 28.9056, 51.5265, 96.9257, 187.708", \
            "10.2651, 13.1885, 18.9327, 30.264, 52.7637, 97.9347, 188.676", \
            "12.9501, 15.852, 21.5905, 32.9675, 55.5435, 100.48, 190.749", \
            "17.1867, 20.9319, 27.0809, 38.4143, 61.0369, 106.084, 195.914", \
            "23.1423, 28.1253, 36.4062, 49.4721, 72.0639, 117.181, 207.199", \
            "31.9432, 38.4662, 49.422, 67.0373, 94.1481, 139.367, 229.445", \
            "45.5326, 54.0583, 68.3888, 91.6163, 128.091, 183.408, 273.992", \
            "67.3406, 78.5569, 97.3751, 127.739, 175.74, 250.097, 361.877" \
          );
        }
        rise_transition (delay_template_8x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "13.1922, 19.5886, 32.3941, 57.982, 109.147, 211.395, 415.869", \
            "13.5873, 19.7477, 32.3953, 57.9877, 109.143, 211.411, 415.83", \
            "15.5636, 21.2805, 33.259, 58.1553, 109.116, 211.413, 415.864", \
            "20.7321, 25.8615, 36.9161, 60.4264, 109.728, 211.396, 415.874", \
            "29.5652, 35.9734, 46.5991, 68.3218, 114.832, 212.936, 415.895", \
            "43.4306, 51.7845, 65.7552, 88.1405, 131.17, 223.713, 418.927", \
            "66.4669, 77.3121, 95.5124, 124.819, 170.904, 256.816, 441.191", \
            "106.502, 120.896, 144.445, 182.649, 242.873, 336.337, 508.153" \
          );
        }
        cell_fall (delay_template_8x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.87574, 10.4864, 15.6081, 25.8248, 46.1837, 87.2959, 169.415", \
            "8.7542, 11.4037, 16.5935, 26.8429, 47.2139, 88.175, 170.114", \
            "10.2154, 13.0914, 18.3087, 28.6308, 49.1069, 89.8223, 171.383", \
            "12.1143, 15.5958, 21.582, 32.1122, 52.636, 93.5625, 174.973", \
            "14.2934, 18.863, 26.3083, 38.5705, 59.7157, 100.699, 182.363", \
            "16.1531, 22.3227, 32.2322, 47.7452, 72.6073, 114.955, 196.727", \
            "16.493, 24.8004, 38.1975, 58.9484, 90.6667, 140.745, 225.511", \
            "12.2484, 23.427, 41.5801, 69.7888, 112.392, 176.563, 277.073" \
          );
        }
        fall_transition (delay_template_8x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.2226, 15.7202, 26.7338, 48.7469, 92.8434, 180.946, 357.241", \
            "10.5302, 15.8731, 26.7507, 48.7351, 92.8264, 180.987, 357.166", \
            "11.9288, 16.9839, 27.4854, 49.0203, 92.7936, 181.001, 357.252", \
            "15.7407, 20.5748, 30.1912, 50.8347, 93.6437, 180.999, 357.236", \
            "23.0002, 28.1819, 37.9497, 56.913, 97.6607, 182.766, 357.356", \
            "36.6681, 42.5254, 53.1286, 72.7919, 110.511, 191.352, 361.484", \
            "60.0364, 67.7607, 80.8188, 102.867, 142.269, 217.633, 378.6", \
            "100.551, 111.105, 128.456, 156.319, 201.747, 281.357, 432.155" \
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
            "8.24038, 11.2642, 17.0712, 28.4255, 51.0841, 96.4723, 187.264", \
            "9.41301, 12.4323, 18.2914, 29.7292, 52.3032, 97.5166, 188.254", \
            "11.9862, 15.0025, 20.8358, 32.334, 55.0186, 100.033, 190.344", \
            "15.5577, 19.6937, 26.2178, 37.6559, 60.4092, 105.561, 195.47", \
            "20.5686, 26.0807, 34.9367, 48.5315, 71.2969, 116.544, 206.679", \
            "27.7856, 35.0921, 46.9061, 65.3346, 93.1184, 138.585, 228.807", \
            "38.3372, 48.1043, 63.8219, 88.4192, 126.072, 182.253, 273.166", \
            "54.0963, 67.2017, 88.2715, 121.075, 171.366, 247.5, 360.517" \
          );
        }
        rise_transition (delay_template_8x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.1976, 17.582, 30.3567, 55.8925, 106.989, 209.158, 413.599", \
            "11.5289, 17.6472, 30.3586, 55.9091, 106.999, 209.195, 413.529", \
            "13.6634, 19.2308, 31.1177, 55.995, 107.012, 209.202, 413.588", \
            "19.134, 24.0188, 34.8656, 58.2231, 107.522, 209.22, 413.597", \
            "27.4467, 34.1514, 44.8757, 66.2354, 112.61, 210.625, 413.639", \
            "40.769, 49.5012, 63.8425, 86.3714, 129.099, 221.412, 416.428", \
            "63.1815, 74.5833, 93.3368, 123.065, 169.307, 254.781, 438.902", \
            "102.289, 117.279, 141.961, 180.712, 241.677, 335.327, 506.281" \
          );
        }
        cell_fall (delay_template_8x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.62611, 10.2939, 15.4723, 25.6955, 46.1467, 87.2151, 169.338", \
            "8.71843, 11.4072, 16.6357, 26.9076, 47.2732, 88.1348, 170.227", \
            "10.8514, 13.7756, 19.0127, 29.3385, 49.7778, 90.4335, 172.123", \
            "13.4935, 17.4772, 23.8334, 34.2589, 54.7669, 95.5207, 176.763", \
            "16.7657, 22.1017, 30.6253, 43.7833, 64.7615, 105.598, 187.076", \
            "20.4572, 27.6151, 39.0892, 56.8379, 83.6753, 125.776, 207.27", \
            "23.9239, 33.5148, 48.9699, 72.9327, 109.23, 163.455, 247.761", \
            "25.6218, 38.4648, 59.1871, 91.4445, 140.511, 213.937, 323.023" \
          );
        }
        fall_transition (delay_template_8x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.2116, 15.7166, 26.7263, 48.7564, 92.8423, 180.937, 357.242", \
            "10.6787, 15.8869, 26.7303, 48.7443, 92.817, 180.981, 357.165", \
            "12.9009, 17.6227, 27.749, 48.9911, 92.7975, 180.952, 357.275", \
            "18.0383, 22.5659, 31.7008, 51.5627, 93.6644, 180.9, 357.26", \
            "25.6527, 31.5508, 41.7965, 59.9886, 99.3235, 183.058, 357.139", \
            "39.3316, 46.6521, 58.8588, 79.6846, 116.549, 194.829, 361.713", \
            "63.2472, 72.887, 88.5156, 113.646, 155.523, 229.719, 385.891", \
            "104.972, 118.333, 139.404, 172.058, 223.124, 307.362, 456.25" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.467438;
      rise_capacitance : 0.470549;
      fall_capacitance : 0.464327;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.49662;
      rise_capacitance : 0.4965;
      fall_capacitance : 0.49674;
    }
  }
  cell (NOR2xp33_ASAP7_75t_L) {
    area : 0.05832;
    cell_leakage_power : 2377.37;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 1385.76;
      when : "(!A * !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 3356.31;
      when : "(A * !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 3446.41;
      when : "(!A * B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1321.01;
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
        cell_rise (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.3271, 17.7658, 28.6083, 50.3689, 93.8782, 180.896, 354.916", \
            "13.2711, 18.7749, 29.6111, 51.2885, 94.9312, 181.653, 355.678", \
            "14.9351, 20.4659, 31.4009, 53.0602, 96.3265, 183.482, 356.974", \
            "17.3846, 23.6706, 34.7211, 56.4641, 99.6803, 186.16, 360.689", \
            "20.2823, 27.9404, 40.8965, 63.2116, 106.494, 192.834, 365.706", \
            "23.4489, 33.1213, 49.0834, 75.4418, 120.152, 206.679, 379.042", \
            "25.7168, 38.3275, 58.7404, 91.4542, 144.657, 234.275, 407.072", \
            "23.908, 40.7319, 67.6424, 109.901, 176.259, 283.14, 462.653", \
            "11.6556, 33.9366, 70.0526, 126.083, 212.186, 345.893, 560.158" \
          );
        }
        rise_transition (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "19.7899, 32.0119, 56.4191, 105.374, 203.388, 399.205, 790.785", \
            "19.8803, 32.0298, 56.4491, 105.377, 203.154, 399.129, 790.936", \
            "21.1593, 32.8405, 56.7465, 105.453, 203.353, 399.095, 790.592", \
            "25.0294, 35.8825, 58.823, 106.384, 203.185, 399.262, 790.807", \
            "33.7193, 44.6041, 65.73, 110.959, 205.872, 398.989, 790.941", \
            "48.5815, 60.8605, 83.1125, 125.411, 215.714, 404.44, 790.479", \
            "73.8701, 88.6196, 114.109, 159.757, 244.808, 424.8, 801.894", \
            "117.959, 136.157, 167.493, 220.759, 312.907, 483.161, 843.325", \
            "197.431, 219.684, 259.794, 325.057, 433.925, 620.382, 960.234" \
          );
        }
        cell_fall (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.1233, 15.5844, 24.4161, 42.2188, 77.8979, 149.19, 291.736", \
            "12.42, 16.9267, 25.7617, 43.3256, 80.1078, 150.11, 292.706", \
            "15.1203, 19.6494, 28.559, 46.1266, 81.1982, 152.287, 294.818", \
            "20.1066, 25.1751, 34.152, 51.8215, 86.8584, 156.923, 298.383", \
            "27.2971, 34.1223, 45.0862, 63.1487, 98.3547, 168.325, 308.367", \
            "37.7829, 46.8808, 61.6337, 84.6639, 121.164, 191.415, 331.262", \
            "53.5791, 65.7015, 85.4072, 116.379, 163.644, 237.142, 377.491", \
            "78.4693, 94.5172, 120.74, 162.043, 225.633, 321.538, 469.129", \
            "119.52, 140.676, 175.449, 230.244, 315.192, 444.043, 637.209" \
          );
        }
        fall_transition (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "16.3908, 25.6159, 44.0545, 80.9425, 154.167, 301.819, 596.261", \
            "16.5738, 25.6543, 44.0678, 80.9356, 154.599, 301.344, 596.23", \
            "18.025, 26.6101, 44.3976, 80.9531, 154.659, 301.842, 595.771", \
            "22.549, 30.3001, 46.9163, 82.0132, 154.755, 301.985, 596.408", \
            "32.1884, 40.0045, 54.9626, 87.6742, 157.173, 302.285, 596.574", \
            "48.3825, 58.089, 74.7582, 104.676, 169.137, 307.615, 597.195", \
            "75.8281, 88.7529, 109.351, 143.991, 203.939, 332.282, 608.063", \
            "123.787, 141.257, 168.659, 212.646, 282.168, 402.223, 658.337", \
            "210.398, 233.614, 271.767, 329.192, 417.044, 558.356, 799.063" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.321856;
      rise_capacitance : 0.320644;
      fall_capacitance : 0.323068;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.34645;
      rise_capacitance : 0.346454;
      fall_capacitance : 0.346446;
    }
  }
  cell (HB1xp67_ASAP7_75t_L) {
    area : 0.05832;
    cell_leakage_power : 3627.12;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 4143.95;
      when : "(!A)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 3110.29;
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
        cell_rise (delay_template_8x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "18.3476, 21.6267, 27.6109, 39.0805, 61.8868, 107.689, 199.136", \
            "19.5906, 22.8694, 28.8793, 40.3839, 63.1094, 108.702, 199.948", \
            "22.1632, 25.4288, 31.4524, 43.012, 65.7609, 110.881, 201.088", \
            "26.7773, 30.0591, 36.0689, 47.6078, 70.3634, 115.375, 204.755", \
            "33.1166, 36.528, 42.6376, 54.279, 77.1239, 122.551, 212.81", \
            "41.505, 45.1763, 51.4745, 63.1228, 86.0201, 131.557, 222.212", \
            "52.1336, 56.285, 63.116, 75.0706, 98.07, 143.757, 234.627", \
            "64.9066, 69.7424, 77.5475, 90.4055, 113.991, 160.37, 251.749" \
          );
        }
        rise_transition (delay_template_8x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.8288, 18.8338, 31.1204, 56.2168, 106.869, 208.784, 412.815", \
            "12.8285, 18.8303, 31.1339, 56.1937, 106.878, 208.757, 412.801", \
            "12.8972, 18.8776, 31.1579, 56.1764, 106.868, 208.711, 412.84", \
            "13.6839, 19.4503, 31.5084, 56.3824, 106.934, 208.803, 412.792", \
            "15.421, 20.9551, 32.7903, 57.1507, 107.413, 208.846, 412.715", \
            "18.3129, 23.6952, 34.8828, 58.7809, 108.417, 209.53, 413.091", \
            "23.2406, 28.5799, 39.2246, 62.1033, 110.643, 211.116, 414.036", \
            "30.5939, 36.2119, 46.853, 68.7229, 116.407, 215.534, 417.416" \
          );
        }
        cell_fall (delay_template_8x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "20.0703, 23.0128, 28.0798, 37.2897, 55.1738, 90.9841, 162.729", \
            "21.2449, 24.1916, 29.2771, 38.5136, 56.332, 92.0279, 163.735", \
            "23.8148, 26.7608, 31.8714, 41.183, 59.1247, 94.627, 165.569", \
            "28.8596, 31.8176, 36.942, 46.266, 64.1953, 99.6765, 169.693", \
            "36.1259, 39.3175, 44.7152, 54.258, 72.2863, 107.885, 178.579", \
            "45.9445, 49.4341, 55.1761, 65.0196, 83.3031, 119.09, 190.266", \
            "59.4708, 63.3808, 69.7249, 80.1749, 98.7899, 134.721, 206.171", \
            "78.3188, 82.7456, 89.9733, 101.627, 121.34, 158.089, 229.959" \
          );
        }
        fall_transition (delay_template_8x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.3069, 15.7019, 24.4515, 42.1805, 78.3191, 151.357, 298.192", \
            "11.3262, 15.7062, 24.478, 42.1714, 78.3182, 151.372, 298.23", \
            "11.3907, 15.7587, 24.4819, 42.2228, 78.3417, 151.347, 298.258", \
            "12.0886, 16.2887, 24.8386, 42.4135, 78.4047, 151.418, 298.288", \
            "14.2113, 18.3319, 26.6157, 43.7157, 79.2598, 151.727, 298.469", \
            "17.3694, 21.3746, 29.357, 45.9597, 80.8899, 152.839, 298.887", \
            "22.1844, 26.1737, 33.836, 49.9472, 83.8629, 155.112, 300.46", \
            "29.7964, 33.8821, 41.867, 57.5769, 90.1182, 159.859, 304.174" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.306605;
      rise_capacitance : 0.306584;
      fall_capacitance : 0.306625;
    }
  }
}
