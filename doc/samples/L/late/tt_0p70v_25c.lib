library (racorr_L_late_tt_0p70v_25c) {
  comment : "late view (3 sigma of the local threshold shift) written by racorr char from its own ngspice runs";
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
  lu_table_template (delay_template_7x7_1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
  }
  cell (NOR3xp33_ASAP7_75t_L) {
    area : 0.0729;
    cell_leakage_power : 265.442;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 576.483;
      when : "(!A * !B * !C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 384.614;
      when : "(A * !B * !C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 369.812;
      when : "(!A * B * !C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 119.928;
      when : "(A * B * !C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 363.445;
      when : "(!A * !B * C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 119.451;
      when : "(A * !B * C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 118.575;
      when : "(!A * B * C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 71.2248;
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
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        racorr_cell_rise_t0 : -243.0467644;
        racorr_cell_rise_a : 632.1482401;
        racorr_cell_rise_mu : -1.238045144;
        racorr_cell_rise_sigma : 0.00999641388;
        racorr_rise_transition_t0 : 37.4851166;
        racorr_rise_transition_a : 2.786641412;
        racorr_rise_transition_mu : 0.4720984906;
        racorr_rise_transition_sigma : 0.007844921242;
        racorr_cell_fall_t0 : -274.3970778;
        racorr_cell_fall_a : 843.9051411;
        racorr_cell_fall_mu : -1.717163037;
        racorr_cell_fall_sigma : 0.0155739335;
        racorr_fall_transition_t0 : 32.19827453;
        racorr_fall_transition_a : 0.00339116112;
        racorr_fall_transition_mu : 0.6687667827;
        racorr_fall_transition_sigma : 0.008639709776;
        cell_rise (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.8635, 15.6436, 23.0604, 37.7444, 67.0333, 125.689, 242.952", \
            "12.8178, 16.5894, 24.0383, 38.7573, 68.0216, 126.399, 243.739", \
            "14.8829, 18.5744, 25.9497, 40.6625, 69.9583, 128.333, 245.953", \
            "18.4218, 22.6698, 30.1476, 44.6639, 73.8315, 132.185, 249.52", \
            "24.4998, 29.4752, 38.2581, 53.4842, 82.2064, 140.215, 256.739", \
            "35.672, 41.5441, 51.8576, 69.6405, 100.298, 157.356, 272.996", \
            "55.4872, 62.892, 75.5151, 96.7426, 132.757, 194.035, 307.824", \
            "90.7139, 100.405, 116.672, 143.149, 186.501, 258.91, 381.741" \
          );
        }
        rise_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "18.0408, 26.0159, 42.0076, 74.0236, 138.054, 266.152, 522.32", \
            "18.1193, 26.0366, 42.0059, 74.012, 138.065, 266.14, 522.364", \
            "19.4781, 27.015, 42.4833, 74.0403, 138.074, 266.135, 522.368", \
            "23.0629, 29.9564, 44.7105, 75.3968, 138.284, 266.177, 522.364", \
            "29.7399, 37.3695, 51.1206, 80.1694, 141.264, 266.86, 522.361", \
            "40.4643, 48.2661, 63.6373, 93.0068, 151.026, 272.737, 523.848", \
            "64.7919, 72.5845, 87.2561, 116.818, 177.009, 292.82, 535.983", \
            "108.923, 117.457, 134.595, 160.753, 225.207, 344.155, 576.256" \
          );
        }
        cell_fall (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.14253, 8.93585, 12.424, 19.3015, 33.1034, 60.9408, 116.621", \
            "8.55881, 10.3822, 13.9265, 20.8542, 34.5256, 62.0638, 117.718", \
            "11.3813, 13.3232, 16.9007, 23.9085, 37.6953, 65.0101, 120.268", \
            "15.6084, 18.3108, 22.7419, 29.9557, 43.8642, 71.3576, 127.026", \
            "21.7595, 25.4722, 31.6148, 41.2574, 56.0836, 83.7894, 138.712", \
            "30.993, 36.0327, 44.4537, 57.8057, 78.0771, 108.327, 163.599", \
            "45.307, 52.1479, 63.5884, 81.8789, 109.932, 151.617, 212.813", \
            "68.4262, 77.6643, 93.1462, 117.988, 156.341, 213.995, 298.567" \
          );
        }
        fall_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.47244, 12.0139, 19.0987, 33.2489, 61.5871, 118.269, 231.566", \
            "8.65088, 12.1649, 19.1456, 33.2558, 61.6167, 118.169, 231.63", \
            "10.7212, 13.4706, 20.1219, 33.6604, 61.6254, 118.295, 231.555", \
            "15.2052, 18.1135, 23.4173, 36.0811, 62.8538, 118.416, 231.587", \
            "23.4258, 26.8083, 32.8364, 43.5742, 68.4706, 121.247, 231.788", \
            "38.1691, 42.508, 49.8343, 62.2486, 84.0378, 133.051, 238.272", \
            "64.5766, 70.6428, 80.4008, 95.9506, 121.414, 165.048, 262.651", \
            "112.763, 121.309, 134.951, 155.93, 188.043, 233.742, 328.66" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.528599;
      rise_capacitance : 0.528643;
      fall_capacitance : 0.528556;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.477126;
      rise_capacitance : 0.476427;
      fall_capacitance : 0.477824;
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.489355;
      rise_capacitance : 0.488389;
      fall_capacitance : 0.490321;
    }
  }
  cell (INVx1_ASAP7_75t_L) {
    area : 0.04374;
    cell_leakage_power : 337.542;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 291.504;
      when : "(!A)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 383.579;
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
      capacitance : 0.637856;
      rise_capacitance : 0.637646;
      fall_capacitance : 0.638067;
    }
  }
  cell (NAND2xp5_ASAP7_75t_L) {
    area : 0.05832;
    cell_leakage_power : 300.139;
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
      value : 291.107;
      when : "(A * !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 283.626;
      when : "(!A * B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 511.545;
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
      capacitance : 0.504206;
      rise_capacitance : 0.508883;
      fall_capacitance : 0.49953;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.534152;
      rise_capacitance : 0.534093;
      fall_capacitance : 0.534211;
    }
  }
  cell (NOR2xp33_ASAP7_75t_L) {
    area : 0.05832;
    cell_leakage_power : 194.177;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 194.655;
      when : "(!A * !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 246.223;
      when : "(A * !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 256.33;
      when : "(!A * B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 79.5012;
      when : "(A * B)";
      related_pg_pin : VDD;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "(!A * !B)";
      max_capacitance : 23.04;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.340663;
      rise_capacitance : 0.339931;
      fall_capacitance : 0.341394;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.367425;
      rise_capacitance : 0.367486;
      fall_capacitance : 0.367364;
    }
  }
  cell (HB1xp67_ASAP7_75t_L) {
    area : 0.05832;
    cell_leakage_power : 338.139;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 353.816;
      when : "(!A)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 322.461;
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
        racorr_cell_rise_t0 : -23.37764565;
        racorr_cell_rise_a : 49.54155397;
        racorr_cell_rise_mu : -0.1477264509;
        racorr_cell_rise_sigma : 0.01476857347;
        racorr_rise_transition_t0 : 9.604103841;
        racorr_rise_transition_a : 3.162864693;
        racorr_rise_transition_mu : 0.3984429681;
        racorr_rise_transition_sigma : 0.01629929132;
        racorr_cell_fall_t0 : -7.313040565;
        racorr_cell_fall_a : 26.05124513;
        racorr_cell_fall_mu : 0.09252114319;
        racorr_cell_fall_sigma : 0.01441941538;
        racorr_fall_transition_t0 : 10.22403635;
        racorr_fall_transition_a : 1.632197703;
        racorr_fall_transition_mu : 0.4530390835;
        racorr_fall_transition_sigma : 0.01524577591;
        cell_rise (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "14.9581, 17.2269, 21.3953, 29.4698, 45.7884, 78.8275, 144.519", \
            "16.4108, 18.6694, 22.8229, 30.8685, 47.043, 79.7815, 145.235", \
            "19.4408, 21.6745, 25.7856, 33.7655, 49.7249, 81.7988, 146.846", \
            "25.0453, 27.2645, 31.2989, 39.0514, 54.6336, 86.2939, 150.911", \
            "33.5901, 35.9058, 39.979, 47.6406, 62.9081, 94.0165, 157.774", \
            "46.761, 49.2704, 53.4896, 61.0544, 75.9932, 106.341, 168.322", \
            "67.8502, 70.6867, 75.3148, 83.1103, 97.8954, 127.61, 187.924" \
          );
        }
        rise_transition (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.12707, 13.3555, 22.0721, 39.8027, 75.5729, 147.409, 291.438", \
            "9.14426, 13.3821, 22.0861, 39.8036, 75.5713, 147.47, 291.417", \
            "9.22819, 13.4754, 22.1224, 39.806, 75.553, 147.49, 291.397", \
            "9.9894, 14.1023, 22.6061, 40.1534, 75.6943, 147.55, 291.399", \
            "11.1437, 15.0742, 23.3903, 40.735, 76.1773, 147.827, 291.504", \
            "13.4602, 16.9134, 24.8518, 41.7551, 76.9703, 148.349, 291.796", \
            "17.1238, 20.4882, 27.9388, 44.295, 78.7844, 149.647, 292.521" \
          );
        }
        cell_fall (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "15.8237, 17.9745, 21.716, 28.6122, 42.3523, 70.3523, 126.199", \
            "17.3056, 19.455, 23.1981, 30.0901, 43.728, 71.5391, 127.08", \
            "20.4758, 22.6152, 26.3591, 33.2723, 46.8633, 74.1507, 129.222", \
            "26.6418, 28.7769, 32.4794, 39.2517, 52.4947, 79.275, 134.021", \
            "36.4289, 38.7308, 42.5999, 49.4429, 62.5067, 88.915, 143.056", \
            "52.1352, 54.6349, 58.7548, 65.7047, 78.6638, 104.49, 157.134", \
            "79.1851, 81.9633, 86.5064, 93.8984, 106.958, 132.352, 183.568" \
          );
        }
        fall_transition (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.25956, 11.5525, 18.2928, 31.985, 59.8826, 116.077, 228.896", \
            "8.26627, 11.576, 18.3099, 31.9985, 59.8417, 116.068, 228.868", \
            "8.31066, 11.6127, 18.3354, 32.0216, 59.9073, 116.109, 228.89", \
            "8.94143, 12.2042, 18.8206, 32.311, 60.0411, 116.221, 228.934", \
            "10.6541, 13.6556, 20.034, 33.3325, 60.7225, 116.719, 228.931", \
            "13.6094, 16.2273, 21.9346, 34.5867, 61.801, 117.44, 229.408", \
            "17.9203, 20.6009, 25.828, 37.1647, 63.8014, 118.763, 230.212" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.321399;
      rise_capacitance : 0.321324;
      fall_capacitance : 0.321474;
    }
  }
}
