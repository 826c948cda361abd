library (racorr_L_early_ss_0p63v_100c) {
  comment : "early view (3 sigma of the local threshold shift) written by racorr char from its own ngspice runs";
  delay_model : table_lookup;
  define (racorr_cell_rise_t0, timing, float);
  define (racorr_cell_rise_a, timing, float);
  define (racorr_cell_rise_mu, timing, float);
  define (racorr_cell_rise_sigma, timing, float);
  define (racorr_rise_transition_t0, timing, float);
  define (racorr_rise_transition_a, timing, float);
  define (racorr_rise_transition_mu, timing, float);
  define (racorr_rise_transition_sigma, timing, float);
  define (racorr_cell_fall_t0, timing, float);
  define (racorr_cell_fall_a, timing, float);
  define (racorr_cell_fall_mu, timing, float);
  define (racorr_cell_fall_sigma, timing, float);
  define (racorr_fall_transition_t0, timing, float);
  define (racorr_fall_transition_a, timing, float);
  define (racorr_fall_transition_mu, timing, float);
  define (racorr_fall_transition_sigma, timing, float);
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
        racorr_cell_rise_t0 : -266.6806286;
        racorr_cell_rise_a : 793.604956;
        racorr_cell_rise_mu : -1.605828383;
        racorr_cell_rise_sigma : 0.0122985714;
        racorr_rise_transition_t0 : 43.69190322;
        racorr_rise_transition_a : 1.083717367;
        racorr_rise_transition_mu : 0.4800492794;
        racorr_rise_transition_sigma : 0.01056091852;
        racorr_cell_fall_t0 : -366.0894705;
        racorr_cell_fall_a : 1272.366045;
        racorr_cell_fall_mu : -2.199555292;
        racorr_cell_fall_sigma : 0.01334146929;
        racorr_fall_transition_t0 : 41.00477949;
        racorr_fall_transition_a : 0.03162701143;
        racorr_fall_transition_mu : 0.5219623013;
        racorr_fall_transition_sigma : 0.01293947681;
        cell_rise (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "7.08076, 10.5635, 17.3841, 30.911, 57.9887, 112.351, 221.041", \
            "8.18311, 11.6539, 18.509, 32.0691, 59.0539, 113.195, 221.885", \
            "10.2137, 13.9654, 20.7949, 34.3847, 61.4152, 115.34, 223.601", \
            "12.533, 17.6544, 25.5198, 39.0684, 66.1507, 120.13, 227.879", \
            "14.997, 21.8596, 32.506, 48.5689, 75.6047, 129.662, 237.552", \
            "16.9272, 26.1431, 40.432, 62.1683, 94.6304, 148.688, 256.662", \
            "16.6052, 29.0516, 48.2839, 77.5355, 121.508, 186.752, 294.876", \
            "10.2455, 27.084, 53.1051, 92.5296, 151.72, 240.123, 371.025" \
          );
        }
        rise_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "10.7297, 18.4913, 34.0179, 65.0809, 127.179, 251.433, 499.868", \
            "11.5457, 18.8369, 34.0227, 65.0764, 127.181, 251.424, 499.917", \
            "14.0566, 20.7562, 35.1519, 65.2712, 127.204, 251.41, 499.906", \
            "19.63, 25.928, 39.2621, 67.817, 127.816, 251.45, 499.871", \
            "28.038, 36.3176, 49.6584, 76.2107, 133.072, 252.857, 499.894", \
            "41.5592, 52.6279, 69.6962, 96.9984, 150.189, 263.793, 502.834", \
            "62.9499, 78.3922, 101.816, 136.432, 191.675, 297.964, 524.77", \
            "97.1868, 119.909, 151.854, 200.423, 269.853, 380.93, 593.838" \
          );
        }
        cell_fall (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "5.90831, 8.60387, 13.8829, 24.3607, 45.415, 87.6534, 172.184", \
            "7.02808, 9.7297, 15.0414, 25.5481, 46.4796, 88.5553, 173.024", \
            "8.68582, 11.9993, 17.361, 27.9166, 48.8863, 90.703, 174.83", \
            "10.3891, 14.9088, 21.8016, 32.6274, 53.6626, 95.5531, 179.168", \
            "11.7114, 17.8789, 27.3086, 41.3942, 63.1523, 105.137, 188.875", \
            "11.4784, 19.8837, 32.7704, 52.0659, 80.5693, 124.213, 208.122", \
            "7.09403, 18.5, 36.0886, 62.5104, 101.576, 158.916, 246.335", \
            "-6.90084, 8.49984, 32.3653, 68.4352, 121.964, 200.565, 315.615" \
          );
        }
        fall_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "7.79632, 13.3311, 24.5342, 46.946, 91.7853, 181.399, 360.733", \
            "8.69059, 13.8352, 24.6493, 46.958, 91.789, 181.433, 360.637", \
            "11.2617, 15.9071, 26.014, 47.384, 91.775, 181.45, 360.716", \
            "16.2516, 21.2626, 30.6873, 50.5138, 92.9036, 181.378, 360.783", \
            "24.1668, 30.764, 41.2201, 60.0182, 99.2628, 183.96, 360.687", \
            "37.1434, 46.1213, 59.7867, 81.247, 118.052, 197.077, 365.992", \
            "58.5379, 71.101, 89.9667, 117.86, 161.062, 234.981, 392.307", \
            "94.39, 112.306, 138.812, 177.581, 233.881, 320.985, 468.04" \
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
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        racorr_cell_rise_t0 : -207.0745937;
        racorr_cell_rise_a : 535.5734835;
        racorr_cell_rise_mu : -1.204324726;
        racorr_cell_rise_sigma : 0.01452156006;
        racorr_rise_transition_t0 : 42.53219724;
        racorr_rise_transition_a : 0.1830496977;
        racorr_rise_transition_mu : 0.5481466471;
        racorr_rise_transition_sigma : 0.01125842711;
        racorr_cell_fall_t0 : -346.0817566;
        racorr_cell_fall_a : 1079.552996;
        racorr_cell_fall_mu : -1.900196584;
        racorr_cell_fall_sigma : 0.01229582334;
        racorr_fall_transition_t0 : 22.3500269;
        racorr_fall_transition_a : 14.76750971;
        racorr_fall_transition_mu : -0.1281610983;
        racorr_fall_transition_sigma : 0.01004559178;
        cell_rise (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.22868, 9.86583, 14.9533, 24.9416, 44.8409, 84.7162, 164.472", \
            "8.24707, 10.8646, 15.9839, 26.0145, 45.8587, 85.5765, 165.303", \
            "10.1365, 13.0765, 18.1479, 28.1973, 48.0933, 87.6591, 167.041", \
            "12.2234, 16.1685, 22.516, 32.7055, 52.6179, 92.2547, 171.234", \
            "14.5355, 19.725, 28.1251, 41.2562, 61.8228, 101.423, 180.571", \
            "16.4953, 23.4097, 34.5202, 51.9452, 78.7079, 120.029, 199.07", \
            "16.5696, 25.8983, 40.7913, 63.9897, 99.571, 153.602, 236.432", \
            "11.4167, 24.0325, 44.1904, 75.3922, 122.821, 194.765, 303.432" \
          );
        }
        rise_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.0325, 15.7425, 27.1549, 50.0111, 95.704, 187.103, 369.816", \
            "10.7126, 16.0517, 27.1631, 49.9958, 95.699, 187.076, 369.897", \
            "13.2392, 18.0997, 28.5195, 50.4378, 95.6864, 187.076, 369.836", \
            "18.9087, 23.5572, 33.0393, 53.6232, 97.0521, 187.051, 369.846", \
            "27.3139, 33.7046, 44.1153, 63.006, 103.743, 190.32, 369.884", \
            "40.5305, 49.323, 63.176, 85.0575, 122.996, 204.295, 376.79", \
            "61.6491, 73.8728, 92.8451, 122.062, 166.6, 242.985, 405.049", \
            "94.9939, 112.563, 140.787, 179.657, 240.064, 329.856, 482.764" \
          );
        }
        cell_fall (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.8461, 9.24298, 13.905, 23.1261, 41.5675, 78.5488, 152.528", \
            "7.77913, 10.1843, 14.8867, 24.1372, 42.5058, 79.3428, 153.289", \
            "9.18267, 12.1394, 16.8945, 26.1837, 44.592, 81.2669, 154.915", \
            "10.4427, 14.303, 20.5138, 30.316, 48.7865, 85.5279, 158.785", \
            "11.0535, 16.2042, 24.4549, 37.2843, 57.169, 93.9772, 167.394", \
            "9.50063, 16.4296, 27.509, 44.6705, 70.8219, 110.845, 184.398", \
            "2.53615, 11.8633, 26.8109, 49.9596, 85.0692, 137.892, 218.263", \
            "-16.5679, -4.01753, 16.0845, 47.3644, 94.795, 165.825, 272.066" \
          );
        }
        fall_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.57371, 14.6853, 24.9171, 45.3701, 86.3101, 168.194, 331.901", \
            "10.293, 15.0829, 24.9584, 45.3707, 86.3057, 168.176, 331.944", \
            "12.6087, 17.1024, 26.4183, 45.9188, 86.301, 168.172, 331.914", \
            "17.761, 22.1292, 30.9033, 49.2328, 87.8227, 168.146, 331.901", \
            "25.1848, 31.1364, 41.0834, 58.5755, 94.8141, 171.692, 332.095", \
            "37.9121, 45.6223, 58.1807, 78.6435, 113.848, 186.092, 339.434", \
            "59.3363, 69.7969, 86.4451, 112.136, 153.382, 224.491, 368.841", \
            "95.3393, 110.255, 133.057, 167.85, 220.841, 303.485, 445.537" \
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
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        racorr_cell_rise_t0 : -688.8626118;
        racorr_cell_rise_a : 3373.498023;
        racorr_cell_rise_mu : -3.672898486;
        racorr_cell_rise_sigma : 0.01355510336;
        racorr_rise_transition_t0 : 46.58610492;
        racorr_rise_transition_a : 4.819836061;
        racorr_rise_transition_mu : 0.40531824;
        racorr_rise_transition_sigma : 0.0111106839;
        racorr_cell_fall_t0 : -255.8506502;
        racorr_cell_fall_a : 763.704566;
        racorr_cell_fall_mu : -1.552468931;
        racorr_cell_fall_sigma : 0.02317757384;
        racorr_fall_transition_t0 : 49.33573101;
        racorr_fall_transition_a : 0.3316009575;
        racorr_fall_transition_mu : 0.5193035866;
        racorr_fall_transition_sigma : 0.02249886243;
        cell_rise (delay_template_9x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.7794, 15.679, 25.3458, 44.6588, 83.2648, 160.454, 314.808", \
            "11.5628, 16.4873, 26.1567, 45.379, 84.0757, 161.062, 315.421", \
            "13.3538, 18.2485, 27.9576, 47.1549, 85.4786, 162.505, 316.654", \
            "15.2149, 21.5519, 31.6584, 50.9006, 89.1668, 165.696, 319.646", \
            "16.3736, 24.6278, 37.8033, 58.4399, 96.8012, 173.157, 326.075", \
            "15.0228, 25.9822, 43.3383, 70.308, 112.032, 188.538, 341.12", \
            "6.9998, 21.7282, 44.9294, 80.692, 135.353, 219.143, 372.021", \
            "-16.5484, 3.42795, 34.7356, 82.696, 155.34, 265.377, 433.383", \
            "-73.8539, -46.7755, -4.26467, 60.498, 158.128, 304.627, 525.525" \
          );
        }
        rise_transition (delay_template_9x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "18.157, 29.3086, 51.6113, 96.1722, 185.462, 363.881, 720.719", \
            "18.453, 29.3163, 51.5773, 96.1649, 185.399, 363.957, 720.815", \
            "20.6417, 30.8635, 52.2334, 96.2289, 185.413, 363.859, 720.936", \
            "26.0418, 35.5168, 55.7175, 98.0497, 185.648, 363.878, 720.765", \
            "35.8121, 46.4984, 65.2666, 105.227, 189.584, 364.717, 720.793", \
            "50.3703, 63.7166, 86.2662, 124.756, 204.685, 372.733, 722.552", \
            "75.6395, 91.9675, 120.968, 165.71, 243.456, 403.404, 738.81", \
            "113.231, 138.379, 175.141, 232.577, 324.275, 481.318, 800.844", \
            "175.55, 211.096, 266.513, 341.095, 461.204, 641.947, 955.948" \
          );
        }
        cell_fall (delay_template_9x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.73705, 12.498, 19.891, 34.6978, 64.2187, 123.311, 241.476", \
            "9.65796, 13.4453, 20.8347, 35.5257, 65.0388, 124.031, 242.186", \
            "11.5593, 15.4488, 22.8762, 37.5161, 66.7539, 125.665, 243.711", \
            "13.6129, 18.8171, 27.0231, 41.7017, 70.8669, 129.181, 246.885", \
            "15.47, 22.3499, 33.2719, 50.1958, 79.4189, 137.533, 254.025", \
            "16.017, 25.1968, 39.6838, 62.1106, 96.4199, 154.778, 270.839", \
            "12.6865, 24.9543, 44.3695, 74.2941, 119.775, 188.861, 305.515", \
            "0.00742539, 16.4853, 42.5006, 82.6275, 143.43, 235.039, 373.745", \
            "-33.5174, -11.3589, 23.4695, 77.3395, 159.059, 281.701, 465.772" \
          );
        }
        fall_transition (delay_template_9x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.1708, 20.0967, 35.9921, 67.7667, 131.233, 258.258, 512.293", \
            "12.5959, 20.2201, 36.0072, 67.7645, 131.283, 258.157, 512.231", \
            "14.8069, 21.8479, 36.864, 67.8865, 131.289, 258.307, 512.006", \
            "20.173, 26.9018, 40.5843, 70.1734, 131.993, 258.326, 512.356", \
            "29.4124, 37.4896, 51.1966, 78.4129, 136.791, 260.087, 512.401", \
            "44.2495, 54.8448, 72.1286, 100.072, 153.83, 270.063, 516.213", \
            "67.7316, 82.8118, 105.412, 141.137, 197.831, 304.596, 536.861", \
            "105.979, 127.09, 159.636, 206.702, 278.957, 392.497, 605.918", \
            "169.822, 200.048, 245.409, 312.968, 408.676, 554.474, 783.093" \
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
        racorr_cell_rise_t0 : -280.478565;
        racorr_cell_rise_a : 622.0467783;
        racorr_cell_rise_mu : -1.037731405;
        racorr_cell_rise_sigma : 0.01620268833;
        racorr_rise_transition_t0 : 17.18013852;
        racorr_rise_transition_a : 3.764101931;
        racorr_rise_transition_mu : 0.3862817543;
        racorr_rise_transition_sigma : 0.01617990929;
        racorr_cell_fall_t0 : -249.0169493;
        racorr_cell_fall_a : 518.6023435;
        racorr_cell_fall_mu : -0.8794743526;
        racorr_cell_fall_sigma : 0.01478823253;
        racorr_fall_transition_t0 : 18.76780826;
        racorr_fall_transition_a : 1.366514332;
        racorr_fall_transition_mu : 0.4541638667;
        racorr_fall_transition_sigma : 0.01476638138;
        cell_rise (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "15.9315, 18.9251, 24.3592, 34.6507, 54.9233, 95.4389, 175.983", \
            "16.9156, 19.9296, 25.4242, 35.7956, 56.0573, 96.3221, 176.635", \
            "18.7908, 21.8327, 27.389, 37.89, 58.209, 98.0387, 177.374", \
            "21.0509, 24.2407, 29.9916, 40.7593, 61.5219, 101.79, 180.402", \
            "22.7007, 26.0337, 31.9479, 43.078, 64.4816, 105.968, 186.825", \
            "22.0974, 25.734, 31.9421, 43.3332, 65.2146, 107.942, 190.65", \
            "15.1847, 19.3178, 26.1235, 37.9913, 60.5002, 104.379, 189.458", \
            "-6.48571, -1.67043, 6.1518, 19.0294, 42.5229, 88.0447, 175.863" \
          );
        }
        rise_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.7364, 17.0901, 28.0315, 50.3812, 95.6092, 186.552, 368.897", \
            "11.753, 17.1147, 28.0443, 50.3664, 95.5869, 186.583, 368.95", \
            "11.8948, 17.2101, 28.0762, 50.391, 95.5911, 186.594, 368.833", \
            "12.9929, 18.0276, 28.6289, 50.6359, 95.7265, 186.615, 368.874", \
            "14.8986, 19.7738, 30.0595, 51.632, 96.2961, 186.905, 369.019", \
            "17.9617, 22.8552, 32.6307, 53.4675, 97.3919, 187.546, 369.487", \
            "22.7533, 27.9504, 37.5539, 57.403, 100.036, 189.213, 370.282", \
            "29.9398, 35.5848, 45.8977, 64.9611, 106.088, 193.401, 373.209" \
          );
        }
        cell_fall (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "17.2036, 19.8649, 24.4506, 32.7221, 48.6053, 80.2106, 143.144", \
            "18.1739, 20.8497, 25.477, 33.8146, 49.7219, 81.2045, 144.057", \
            "20.2374, 22.9329, 27.6068, 36.0579, 52.0852, 83.3546, 145.342", \
            "23.4126, 26.2757, 31.1094, 39.7265, 55.9877, 87.4425, 148.709", \
            "26.4578, 29.5504, 34.7386, 43.8476, 60.7197, 93.1303, 156.082", \
            "28.2367, 31.6447, 37.2451, 46.7984, 64.1751, 97.7136, 162.446", \
            "25.6669, 29.5072, 35.7425, 45.9899, 64.0581, 98.4631, 165.175", \
            "11.9961, 16.4103, 23.5728, 35.0243, 54.3444, 90.0737, 158.769" \
          );
        }
        fall_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.3071, 14.3153, 22.207, 38.1136, 70.3819, 135.818, 267.538", \
            "10.3352, 14.3363, 22.2199, 38.1151, 70.4242, 135.758, 267.493", \
            "10.452, 14.4362, 22.262, 38.112, 70.405, 135.848, 267.549", \
            "11.7096, 15.4506, 22.9123, 38.4649, 70.5785, 135.899, 267.615", \
            "13.5975, 17.479, 24.9754, 40.0425, 71.5201, 136.419, 267.6", \
            "16.5651, 20.5058, 27.8116, 42.5895, 73.4942, 137.719, 268.613", \
            "21.207, 25.5514, 33.0989, 47.308, 76.8491, 139.987, 270.035", \
            "28.3057, 33.5047, 41.1687, 55.9053, 83.9828, 145.288, 273.53" \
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
