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
            "15.0875, 20.7089, 31.6507, 53.2157, 96.1782, 182.164, 353.883", \
            "15.7132, 21.3497, 32.3663, 54.0214, 96.9618, 182.79, 354.783", \
            "17.5748, 23.1016, 34.0753, 55.7918, 98.8259, 184.56, 356.267", \
            "21.4913, 27.3414, 38.0758, 59.6416, 102.686, 188.494, 359.728", \
            "26.836, 34.1498, 46.6816, 68.1276, 110.828, 196.51, 367.775", \
            "34.8363, 43.8826, 59.3738, 85.1611, 128.292, 213.237, 384.148", \
            "46.8021, 58.2575, 77.6323, 109.711, 162.061, 248.603, 418.021", \
            "64.7605, 79.6104, 104.371, 144.755, 210.287, 316.053, 489.282", \
            "92.2074, 111.742, 144.08, 196.134, 279.005, 411.407, 623.703" \
          );
        }
        rise_transition (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "26.7917, 38.8793, 63.0639, 111.443, 208.215, 401.769, 788.883", \
            "26.7443, 38.8714, 63.0812, 111.459, 208.23, 401.786, 788.868", \
            "28.19, 39.5824, 63.1078, 111.479, 208.24, 401.804, 788.9", \
            "32.4736, 43.2415, 65.6619, 112.192, 208.247, 401.801, 788.927", \
            "42.2309, 52.0576, 73.3932, 117.792, 210.411, 401.814, 788.94", \
            "53.954, 67.528, 91.205, 133.644, 222.128, 406.759, 788.969", \
            "76.2509, 91.6616, 119.265, 168.048, 253.867, 430.729, 799.584", \
            "116.089, 134.628, 166.936, 223.135, 320.82, 494.62, 848.028", \
            "187.924, 210.559, 250.263, 317.301, 430.852, 626.738, 975.402" \
          );
        }
        cell_fall (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.63747, 9.94073, 14.412, 23.2217, 40.8927, 76.4143, 147.482", \
            "8.91566, 11.25, 15.7759, 24.6407, 42.1951, 77.4889, 148.526", \
            "11.4383, 13.9049, 18.466, 27.4064, 45.0547, 80.113, 150.649", \
            "14.7694, 18.2773, 23.8323, 32.8897, 50.6347, 85.8375, 155.872", \
            "18.9277, 23.8031, 31.5593, 43.3879, 61.7191, 97.07, 167.366", \
            "23.8386, 30.5996, 41.411, 57.943, 82.4084, 119.398, 189.916", \
            "29.0268, 38.3422, 53.3356, 76.3452, 110.499, 160.361, 234.686", \
            "33.1811, 45.9071, 66.516, 98.4036, 146.055, 215.677, 316.258", \
            "33.2024, 50.4442, 78.517, 122.319, 188.312, 285.368, 425.754" \
          );
        }
        fall_transition (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.12215, 13.7131, 22.9014, 41.2715, 77.9899, 151.52, 298.461", \
            "9.38908, 13.7912, 22.9148, 41.2622, 78.0253, 151.459, 298.522", \
            "11.2372, 15.2445, 23.7287, 41.4861, 78.0141, 151.533, 298.387", \
            "16.1774, 19.8548, 27.3846, 43.8451, 78.841, 151.48, 298.601", \
            "24.5218, 29.2517, 37.4134, 52.1449, 84.513, 153.749, 298.58", \
            "39.2069, 45.3837, 55.6123, 72.5409, 102.037, 165.854, 303.745", \
            "64.6392, 73.2808, 86.9638, 108.352, 142.757, 201.865, 328.919", \
            "108.905, 121.432, 140.832, 169.843, 213.863, 283.537, 401.848", \
            "187.643, 205.617, 233.733, 275.333, 335.565, 425.009, 564.687" \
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
            "16.6133, 22.1297, 32.9782, 54.4833, 97.4105, 183.368, 355.121", \
            "17.3406, 22.8983, 33.8151, 55.3896, 98.2951, 184.031, 356.159", \
            "18.7297, 24.2656, 35.2151, 56.8812, 99.8801, 185.676, 357.309", \
            "21.3773, 27.3035, 38.1314, 59.7505, 102.809, 188.696, 360.131", \
            "25.2282, 32.0907, 44.3416, 66.0729, 108.906, 194.717, 366.191", \
            "31.6013, 39.7529, 54.0038, 78.7593, 122.245, 207.443, 378.589", \
            "40.9497, 51.2088, 68.6941, 98.0673, 147.923, 234.818, 404.585", \
            "53.885, 67.2088, 89.5869, 126.225, 186.187, 286.464, 460.108", \
            "71.3616, 88.9332, 118.279, 165.701, 241.149, 362.407, 563.504" \
          );
        }
        rise_transition (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "26.8019, 38.8768, 63.0595, 111.451, 208.239, 401.805, 788.902", \
            "26.8287, 38.8864, 63.0663, 111.458, 208.232, 401.803, 788.865", \
            "27.8945, 39.4887, 63.149, 111.459, 208.236, 401.801, 788.903", \
            "31.4667, 42.4548, 65.2961, 112.269, 208.234, 401.781, 788.907", \
            "40.4723, 50.4539, 71.7269, 116.827, 210.36, 401.77, 788.913", \
            "53.526, 65.5448, 88.173, 130.271, 219.934, 406.437, 789.097", \
            "76.8704, 90.3079, 115.256, 161.341, 246.97, 425.945, 798.522", \
            "118.596, 134.43, 163.076, 214.502, 307.555, 480.262, 837.627", \
            "195.242, 213.396, 247.631, 307.89, 412.654, 599.741, 945.806" \
          );
        }
        cell_fall (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.24881, 10.5257, 14.981, 23.7988, 41.4819, 77.0184, 148.135", \
            "9.536, 11.8428, 16.3477, 25.1949, 42.7387, 78.0834, 149.19", \
            "12.1624, 14.5209, 19.059, 27.9767, 45.6052, 80.6938, 151.352", \
            "16.0171, 19.2481, 24.516, 33.4942, 51.2086, 86.4215, 156.515", \
            "21.0139, 25.4648, 32.7603, 44.1814, 62.339, 97.6708, 167.98", \
            "27.3224, 33.4286, 43.514, 59.3574, 83.2912, 120.06, 190.567", \
            "35.0561, 43.3738, 57.1963, 79.033, 112.193, 161.357, 235.403", \
            "44.1459, 55.3344, 74.0661, 103.952, 149.704, 217.844, 317.458", \
            "53.9977, 68.9487, 94.0752, 134.498, 197.016, 290.862, 428.78" \
          );
        }
        fall_transition (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.8123, 15.4238, 24.6472, 43.0642, 79.969, 153.626, 300.933", \
            "11.1307, 15.576, 24.6678, 43.0912, 79.9633, 153.666, 301.054", \
            "12.9363, 17.0149, 25.5679, 43.3763, 79.9726, 153.71, 301.05", \
            "17.9709, 21.6055, 29.2844, 45.8333, 80.9225, 153.728, 301.218", \
            "26.893, 31.4137, 39.3134, 54.1647, 86.6327, 156.002, 301.226", \
            "42.4113, 48.2292, 58.0875, 74.6856, 104.185, 168.214, 306.195", \
            "69.4428, 77.4036, 90.3791, 111.217, 145.115, 204.214, 331.523", \
            "117.003, 128.445, 146.56, 174.267, 217.187, 286.18, 404.227", \
            "202.586, 219.005, 245.037, 284.022, 341.619, 428.811, 567.522" \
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
            "17.1556, 22.6943, 33.5712, 55.097, 97.9905, 184.023, 355.776", \
            "17.9014, 23.4841, 34.4385, 56.0417, 98.925, 184.557, 356.9", \
            "19.0954, 24.6639, 35.6538, 57.368, 100.4, 186.135, 357.606", \
            "20.9907, 26.8232, 37.7073, 59.3981, 102.526, 188.484, 359.952", \
            "23.2888, 29.8004, 41.7422, 63.5558, 106.466, 192.38, 364.045", \
            "27.0415, 34.5343, 47.9057, 71.9005, 115.443, 200.673, 371.95", \
            "32.3834, 41.6211, 57.5351, 84.8221, 132.839, 219.634, 389.231", \
            "38.0435, 49.9577, 70.1108, 103.416, 158.946, 255.171, 428.379", \
            "41.6403, 57.2853, 83.5952, 126.409, 195.079, 307.317, 500.024" \
          );
        }
        rise_transition (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "26.8021, 38.8786, 63.0686, 111.471, 208.255, 401.824, 788.907", \
            "26.8143, 38.8812, 63.0652, 111.452, 208.24, 401.801, 788.86", \
            "27.4318, 39.1949, 63.101, 111.445, 208.223, 401.779, 788.91", \
            "30.0352, 41.331, 64.5891, 112.034, 208.232, 401.783, 788.912", \
            "37.5485, 47.9492, 69.7034, 115.607, 210.014, 401.886, 788.916", \
            "51.3609, 62.4752, 84.3241, 127.091, 217.947, 405.996, 789.4", \
            "76.2983, 88.2744, 111.327, 155.73, 241.694, 422.631, 797.966", \
            "121.54, 135.048, 160.586, 208.215, 298.004, 470.868, 832.016", \
            "209.277, 222.221, 250.548, 304.228, 401.369, 582.315, 928.507" \
          );
        }
        cell_fall (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.6313, 10.9958, 15.5508, 24.4669, 42.2353, 77.8267, 148.968", \
            "9.92351, 12.3083, 16.9, 25.8361, 43.4465, 78.8367, 149.918", \
            "12.6268, 15.0036, 19.6249, 28.6171, 46.303, 81.3893, 151.996", \
            "16.8993, 20.0065, 25.1385, 34.1527, 51.916, 87.1383, 157.194", \
            "22.5521, 26.7874, 33.8279, 44.9953, 63.0795, 98.432, 168.743", \
            "30.0305, 35.761, 45.3805, 60.7527, 84.2779, 120.872, 191.359", \
            "40.1143, 47.7663, 60.7404, 81.6463, 113.963, 162.505, 236.265", \
            "54.1598, 64.2363, 81.4504, 109.531, 153.491, 220.137, 318.795", \
            "74.5744, 87.7047, 110.273, 147.48, 206.434, 296.793, 432.059" \
          );
        }
        fall_transition (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.462, 17.1014, 26.3326, 44.7626, 81.6209, 155.352, 302.755", \
            "12.807, 17.2702, 26.3357, 44.7854, 81.6375, 155.411, 302.708", \
            "14.6162, 18.7299, 27.2921, 45.0923, 81.6466, 155.4, 302.814", \
            "19.6843, 23.2983, 31.0386, 47.6042, 82.6567, 155.434, 302.931", \
            "29.0951, 33.4423, 41.1138, 55.9358, 88.3967, 157.799, 303.011", \
            "45.4612, 50.9707, 60.483, 76.6371, 105.99, 169.957, 307.902", \
            "74.2981, 81.6423, 93.8735, 113.953, 147.203, 206.057, 333.346", \
            "125.965, 136.231, 152.819, 178.898, 220.547, 288.455, 405.92", \
            "220.809, 235.172, 258.506, 294.409, 348.854, 433.331, 569.989" \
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
            "12.3271, 17.7658, 28.6083, 50.3339, 93.8782, 180.892, 354.916", \
            "13.2833, 18.7842, 29.6089, 51.2311, 94.8212, 181.631, 355.709", \
            "14.9351, 20.466, 31.4009, 53.0184, 96.3265, 183.648, 356.974", \
            "17.3951, 23.6776, 34.7039, 56.4502, 99.684, 186.172, 360.773", \
            "20.2823, 27.9346, 40.8965, 63.161, 106.494, 192.819, 365.706", \
            "23.4352, 33.0841, 49.0481, 75.4635, 120.205, 206.643, 379.163", \
            "25.7168, 38.3263, 58.7404, 91.4262, 144.657, 234.379, 407.072", \
            "24.0012, 40.789, 67.6935, 109.833, 176.208, 283.322, 462.63", \
            "11.6556, 34.12, 70.0526, 126.088, 212.186, 345.772, 560.158" \
          );
        }
        rise_transition (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "19.7899, 31.9995, 56.4191, 105.41, 203.388, 399.192, 790.785", \
            "19.8765, 32.0391, 56.4686, 105.447, 203.478, 399.195, 790.505", \
            "21.1593, 32.8545, 56.7465, 105.457, 203.353, 399.153, 790.592", \
            "25.0082, 35.8835, 58.9547, 106.441, 203.525, 399.154, 790.695", \
            "33.7193, 44.5898, 65.73, 111.329, 205.872, 399.631, 790.941", \
            "48.5582, 60.7888, 83.2433, 125.444, 215.835, 404.551, 791.768", \
            "73.8701, 88.3465, 114.109, 159.925, 244.808, 424.995, 801.894", \
            "117.84, 136.399, 167.444, 220.71, 313.777, 484.006, 842.672", \
            "197.431, 220.51, 259.794, 325.441, 433.925, 619.823, 960.234" \
          );
        }
        cell_fall (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.1233, 15.5859, 24.4161, 42.1967, 77.8979, 149.174, 291.736", \
            "12.4192, 16.9265, 25.7507, 43.3189, 78.783, 150.194, 292.787", \
            "15.1203, 19.6522, 28.559, 46.1394, 81.1982, 152.05, 294.818", \
            "20.1471, 25.2316, 34.1334, 51.8105, 86.8527, 156.861, 298.49", \
            "27.2971, 34.1165, 45.0862, 63.1063, 98.3547, 168.254, 308.367", \
            "37.7507, 46.8504, 61.6507, 84.7904, 121.128, 191.388, 331.13", \
            "53.5791, 65.6803, 85.4072, 116.34, 163.644, 237.079, 377.491", \
            "78.5137, 94.5341, 120.688, 161.967, 225.583, 322.042, 468.966", \
            "119.52, 140.734, 175.449, 230.348, 315.192, 443.849, 637.209" \
          );
        }
        fall_transition (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "16.3908, 25.619, 44.0545, 80.8487, 154.167, 301.295, 596.261", \
            "16.5231, 25.6314, 44.0751, 80.9292, 154.383, 301.614, 595.781", \
            "18.025, 26.562, 44.3976, 81.0252, 154.659, 301.678, 595.771", \
            "22.5471, 30.252, 46.8466, 81.9892, 154.592, 301.811, 595.927", \
            "32.1884, 40.0493, 54.9626, 87.4854, 157.173, 301.801, 596.574", \
            "48.2296, 58.1703, 74.7513, 104.478, 169.153, 307.397, 596.22", \
            "75.8281, 88.5008, 109.351, 144.026, 203.939, 331.921, 608.063", \
            "124.047, 141.279, 168.865, 212.179, 282.54, 402.269, 657.719", \
            "210.398, 234.662, 271.767, 328.809, 417.044, 558.427, 799.063" \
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
        cell_rise (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "18.3476, 21.6238, 27.6109, 39.0893, 61.8868, 107.722, 199.136", \
            "19.584, 22.866, 28.8759, 40.3802, 63.1166, 108.708, 199.962", \
            "22.1632, 25.4318, 31.4524, 43.0131, 65.7609, 110.894, 201.088", \
            "26.8163, 30.0891, 36.0894, 47.6377, 70.3967, 115.411, 204.77", \
            "33.1166, 36.5245, 42.6376, 54.3025, 77.1239, 122.586, 212.81", \
            "41.4875, 45.1597, 51.452, 63.1155, 86.0239, 131.559, 222.351", \
            "52.1336, 56.2946, 63.116, 75.076, 98.07, 143.705, 234.627", \
            "64.9066, 69.7239, 77.5475, 90.4233, 113.991, 160.304, 251.749" \
          );
        }
        rise_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.8288, 18.8145, 31.1204, 56.1865, 106.869, 208.721, 412.815", \
            "12.8442, 18.8315, 31.129, 56.1953, 106.868, 208.755, 412.889", \
            "12.8972, 18.8851, 31.1579, 56.2132, 106.868, 208.782, 412.84", \
            "13.6623, 19.4876, 31.5612, 56.4286, 106.984, 208.794, 412.755", \
            "15.421, 21.0568, 32.7903, 57.2596, 107.413, 208.966, 412.715", \
            "18.4061, 23.7552, 34.9676, 58.7966, 108.323, 209.508, 413.164", \
            "23.2406, 28.5514, 39.2246, 62.0909, 110.643, 210.919, 414.036", \
            "30.5939, 36.3259, 46.853, 68.9208, 116.407, 215.43, 417.416" \
          );
        }
        cell_fall (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "20.0703, 23.0129, 28.0798, 37.3008, 55.1738, 90.9989, 162.729", \
            "21.2426, 24.1882, 29.2738, 38.5152, 56.3372, 92.0354, 163.735", \
            "23.8148, 26.7602, 31.8714, 41.182, 59.1247, 94.6461, 165.569", \
            "28.8995, 31.8501, 36.9682, 46.2793, 64.1884, 99.515, 169.73", \
            "36.1259, 39.3203, 44.7152, 54.2787, 72.2863, 107.933, 178.579", \
            "45.9035, 49.3914, 55.1405, 64.9911, 83.2519, 119.102, 190.292", \
            "59.4708, 63.3861, 69.7249, 80.1779, 98.7899, 134.727, 206.171", \
            "78.3188, 82.7747, 89.9733, 101.612, 121.34, 158.091, 229.959" \
          );
        }
        fall_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.3069, 15.6795, 24.4515, 42.2183, 78.3191, 151.385, 298.192", \
            "11.3327, 15.7103, 24.4488, 42.2299, 78.3489, 151.338, 298.112", \
            "11.3907, 15.7563, 24.4819, 42.2021, 78.3417, 151.394, 298.258", \
            "12.0824, 16.2917, 24.8268, 42.4482, 78.5161, 151.501, 298.402", \
            "14.2113, 18.3356, 26.6157, 43.7238, 79.2598, 151.904, 298.469", \
            "17.3418, 21.3523, 29.3061, 45.9655, 80.9544, 153.023, 299.381", \
            "22.1844, 26.1412, 33.836, 49.8127, 83.8629, 155.052, 300.46", \
            "29.7964, 33.9833, 41.867, 57.24, 90.1182, 160.011, 304.174" \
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
