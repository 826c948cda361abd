library (racorr_L_late_ss_0p63v_100c) {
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
    index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
  }
  lu_table_template (delay_template_9x7_1) {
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
        racorr_cell_rise_t0 : -191.6950858;
        racorr_cell_rise_a : 480.9990314;
        racorr_cell_rise_mu : -1.099816627;
        racorr_cell_rise_sigma : 0.01437226868;
        racorr_rise_transition_t0 : 43.77799103;
        racorr_rise_transition_a : 0.2252416843;
        racorr_rise_transition_mu : 0.5491206296;
        racorr_rise_transition_sigma : 0.01059741062;
        racorr_cell_fall_t0 : -401.6681806;
        racorr_cell_fall_a : 1316.010158;
        racorr_cell_fall_mu : -2.123571034;
        racorr_cell_fall_sigma : 0.0122121356;
        racorr_fall_transition_t0 : 34.35476651;
        racorr_fall_transition_a : 0.4207075035;
        racorr_fall_transition_mu : 0.5121459627;
        racorr_fall_transition_sigma : 0.01018831769;
        cell_rise (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.4703, 13.861, 20.505, 33.6233, 59.9619, 112.819, 218.508", \
            "11.8891, 15.306, 22.0058, 35.2091, 61.3917, 113.984, 219.621", \
            "14.9354, 18.3313, 25.0459, 38.3205, 64.6244, 116.947, 222.028", \
            "20.7086, 24.6037, 31.2931, 44.5579, 70.9625, 123.469, 228.044", \
            "29.3943, 34.7449, 43.4766, 57.2539, 83.6041, 136.236, 241.131", \
            "43.2663, 50.2889, 62.0861, 80.7956, 109.17, 161.674, 266.792", \
            "66.9804, 75.9916, 91.2842, 116.344, 155.284, 212.991, 317.901", \
            "109.257, 120.865, 140.495, 172.827, 224.566, 303.96, 420.717" \
          );
        }
        rise_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "15.0465, 22.3352, 36.9314, 66.0992, 124.394, 240.905, 473.922", \
            "15.1469, 22.3394, 36.9252, 66.0857, 124.402, 240.919, 473.916", \
            "16.6343, 23.3069, 37.2531, 66.0946, 124.396, 240.934, 473.885", \
            "21.1378, 27.0899, 39.9285, 67.298, 124.463, 240.957, 473.889", \
            "30.3922, 36.96, 48.3666, 73.5092, 127.673, 241.302, 473.961", \
            "43.831, 52.0384, 66.5303, 90.8857, 140.533, 247.909, 474.582", \
            "73.5202, 81.5327, 96.2342, 126.494, 176.493, 274.83, 489.612", \
            "126.111, 137.518, 157.379, 181.992, 250.83, 347.625, 544.606" \
          );
        }
        cell_fall (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.69293, 11.6039, 17.337, 28.7814, 51.6761, 97.8054, 190.014", \
            "9.80001, 12.7029, 18.4578, 29.9013, 52.7615, 98.4994, 190.74", \
            "11.9716, 14.8801, 20.563, 31.9699, 54.8437, 100.491, 191.996", \
            "15.352, 18.8971, 25.0377, 36.2422, 58.8761, 104.468, 195.781", \
            "20.3462, 25.0647, 32.705, 45.2593, 67.6223, 112.723, 203.912", \
            "27.5297, 33.9893, 44.2805, 60.2243, 85.7401, 130.44, 220.394", \
            "38.4331, 47.114, 61.1128, 82.7012, 115.43, 166.77, 256.075", \
            "55.2279, 66.8928, 85.8424, 115.255, 159.581, 225.78, 328.967" \
          );
        }
        fall_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.9923, 16.9678, 28.9399, 52.8685, 100.755, 196.544, 388.011", \
            "11.1963, 17.0331, 28.9441, 52.8928, 100.743, 196.52, 388.106", \
            "12.4177, 17.9875, 29.5163, 53.0138, 100.763, 196.518, 388.079", \
            "16.185, 21.2545, 31.8128, 54.5201, 101.31, 196.539, 388.112", \
            "24.4286, 29.1889, 39.1745, 59.7859, 104.637, 197.869, 388.144", \
            "39.8641, 45.3063, 55.2019, 74.9767, 116.01, 204.956, 391.022", \
            "67.1522, 74.1708, 86.3819, 106.832, 146.558, 228.371, 405.589", \
            "118.458, 126.487, 141.758, 167.619, 210.692, 289.689, 453.297" \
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
        racorr_cell_rise_t0 : -368.7299859;
        racorr_cell_rise_a : 1057.439729;
        racorr_cell_rise_mu : -1.671202504;
        racorr_cell_rise_sigma : 0.01280926741;
        racorr_rise_transition_t0 : 46.456471;
        racorr_rise_transition_a : 3.768346418;
        racorr_rise_transition_mu : 0.4322842974;
        racorr_rise_transition_sigma : 0.01270723021;
        racorr_cell_fall_t0 : -185.6659258;
        racorr_cell_fall_a : 485.430156;
        racorr_cell_fall_mu : -1.099348311;
        racorr_cell_fall_sigma : 0.02302093;
        racorr_fall_transition_t0 : 51.71443061;
        racorr_fall_transition_a : 0.3204213153;
        racorr_fall_transition_mu : 0.5268057063;
        racorr_fall_transition_sigma : 0.02154500893;
        cell_rise (delay_template_9x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "13.8299, 20.0303, 32.3843, 57.2012, 106.875, 206.179, 404.784", \
            "14.9924, 21.214, 33.5329, 58.1435, 108.016, 207.036, 405.64", \
            "17.1714, 23.3486, 35.6904, 60.261, 109.587, 209.32, 407.005", \
            "21.2193, 27.6476, 39.8341, 64.321, 113.394, 211.833, 410.9", \
            "27.145, 35.1204, 48.59, 72.753, 121.517, 219.497, 416.526", \
            "36.5038, 46.3721, 62.903, 90.2706, 138.608, 235.777, 431.567", \
            "51.9878, 64.4311, 85.0066, 118.681, 173.985, 270.325, 464.623", \
            "77.3503, 93.5349, 119.983, 162.283, 230.353, 341.031, 533.976", \
            "120.052, 141.453, 176.243, 230.91, 316.864, 453.799, 676.17" \
          );
        }
        rise_transition (delay_template_9x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "21.7235, 35.2614, 62.3521, 116.49, 224.861, 441.497, 874.773", \
            "21.7562, 35.2805, 62.338, 116.489, 224.887, 441.586, 874.894", \
            "22.7273, 35.7736, 62.3997, 116.542, 224.832, 441.6, 875.063", \
            "26.112, 38.386, 64.0904, 117.039, 224.937, 441.572, 874.816", \
            "34.5905, 46.3137, 70.0686, 120.928, 226.449, 441.677, 874.939", \
            "51.4162, 62.6321, 86.2704, 133.413, 234.71, 445.21, 875.178", \
            "84.5854, 95.9224, 118.069, 165.562, 260.5, 462.253, 882.515", \
            "146.445, 159.214, 183.545, 229.229, 324.14, 513.61, 917.169", \
            "278.588, 284.793, 310.273, 360.445, 452.182, 641.447, 1020.94" \
          );
        }
        cell_fall (delay_template_9x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "14.1001, 19.7679, 30.9573, 53.5416, 98.9538, 189.544, 370.701", \
            "15.6743, 21.4138, 32.6507, 54.9412, 100.382, 190.756, 371.915", \
            "18.9365, 24.7278, 36.0854, 58.4432, 102.979, 192.651, 374.393", \
            "25.7241, 31.4953, 42.9046, 65.4499, 110.03, 199.031, 378.147", \
            "37.6477, 44.9462, 56.7116, 79.2749, 124.178, 213.216, 391.129", \
            "56.6169, 66.7209, 82.7378, 107.129, 152.056, 241.608, 419.647", \
            "88.3502, 102.052, 124.053, 157.948, 208.014, 297.595, 476.526", \
            "143.999, 162.216, 191.866, 238.195, 308.031, 409.689, 588.694", \
            "244.86, 269.127, 308.495, 370.786, 466.261, 608.056, 813.299" \
          );
        }
        fall_transition (delay_template_9x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "19.971, 31.218, 53.6866, 98.5201, 188.33, 367.743, 726.5", \
            "19.9649, 31.2004, 53.6891, 98.524, 188.319, 367.702, 726.461", \
            "20.5628, 31.3586, 53.6801, 98.5302, 188.291, 367.731, 726.32", \
            "22.8652, 33.2958, 54.6187, 98.5939, 188.305, 367.747, 726.531", \
            "33.1951, 40.1807, 60.0243, 101.404, 188.732, 367.782, 726.544", \
            "52.332, 60.8124, 74.7471, 112.615, 194.879, 368.892, 726.594", \
            "87.4397, 98.3908, 116.523, 143.762, 219.325, 381.786, 728.835", \
            "152.438, 166.688, 189.826, 226.43, 281.973, 431.042, 756.321", \
            "278.749, 294.832, 324.722, 372.87, 448.312, 558.572, 857.242" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        racorr_cell_rise_t0 : -680.4782088;
        racorr_cell_rise_a : 3307.273641;
        racorr_cell_rise_mu : -3.634030113;
        racorr_cell_rise_sigma : 0.01355510336;
        racorr_rise_transition_t0 : 46.44714657;
        racorr_rise_transition_a : 4.887142887;
        racorr_rise_transition_mu : 0.4036469064;
        racorr_rise_transition_sigma : 0.0111106839;
        racorr_cell_fall_t0 : -253.8602098;
        racorr_cell_fall_a : 755.5934924;
        racorr_cell_fall_mu : -1.541642243;
        racorr_cell_fall_sigma : 0.02317757384;
        racorr_fall_transition_t0 : 49.33383559;
        racorr_fall_transition_a : 0.3321487362;
        racorr_fall_transition_mu : 0.5191908377;
        racorr_fall_transition_sigma : 0.02249886243;
        cell_rise (delay_template_9x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "13.8545, 20.1626, 32.5598, 57.4018, 107.109, 206.43, 405.041", \
            "14.9426, 21.3289, 33.771, 58.4431, 108.284, 207.382, 405.992", \
            "17.4282, 23.8176, 36.3625, 61.068, 110.236, 209.091, 407.926", \
            "22.5234, 29.1164, 41.6337, 66.4549, 115.657, 213.852, 411.405", \
            "29.8814, 38.6912, 52.6115, 77.3329, 126.697, 224.828, 421.031", \
            "41.4951, 52.6076, 70.9223, 99.5225, 148.727, 247.129, 443.194", \
            "60.9361, 74.8795, 97.9705, 135.397, 193.42, 291.502, 488.082", \
            "94.0345, 112.071, 141.424, 188.613, 264.272, 380.79, 577.094", \
            "152.3, 176.004, 214.134, 274.271, 369.881, 522.019, 756.36" \
          );
        }
        rise_transition (delay_template_9x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "21.7388, 35.2746, 62.362, 116.496, 224.855, 441.49, 874.764", \
            "21.7012, 35.248, 62.3371, 116.486, 224.847, 441.58, 874.886", \
            "23.0045, 35.7055, 62.3357, 116.504, 224.809, 441.403, 875.05", \
            "27.704, 39.2102, 64.1461, 116.644, 224.871, 441.468, 874.808", \
            "38.0365, 49.0794, 71.7664, 121.017, 225.74, 441.579, 874.796", \
            "52.0936, 66.9367, 91.7462, 136.832, 235.12, 443.312, 874.958", \
            "84.2283, 95.3436, 126.269, 176.559, 267.149, 463.215, 879.922", \
            "141.388, 157.509, 182.322, 241.881, 345.623, 527.236, 919.04", \
            "255.129, 271.908, 309.301, 356.377, 479.165, 683.989, 1048.45" \
          );
        }
        cell_fall (delay_template_9x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "13.4088, 19.2123, 30.4999, 53.1372, 98.505, 189.104, 370.265", \
            "14.8131, 20.7366, 32.1291, 54.5359, 99.5688, 190.37, 371.538", \
            "17.8815, 23.8549, 35.4047, 57.9337, 102.59, 192.349, 374.039", \
            "24.4822, 30.4094, 42.0119, 64.7707, 109.527, 198.648, 377.862", \
            "35.4438, 43.3861, 55.5851, 78.3718, 123.489, 212.713, 390.749", \
            "53.0796, 64.0448, 80.9397, 105.975, 151.133, 240.912, 419.142", \
            "82.5614, 97.5845, 120.917, 155.911, 206.823, 296.653, 475.821", \
            "133.762, 154.198, 186.112, 234.503, 305.847, 408.457, 587.729", \
            "225.841, 253.495, 296.776, 363.04, 461.543, 605.52, 811.942" \
          );
        }
        fall_transition (delay_template_9x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "17.1614, 28.3663, 50.7614, 95.6297, 185.279, 364.635, 723.345", \
            "17.1588, 28.3714, 50.757, 95.6198, 185.317, 364.556, 723.288", \
            "17.6229, 28.4179, 50.7672, 95.6295, 185.32, 364.663, 723.11", \
            "20.4159, 30.4693, 51.5778, 95.622, 185.334, 364.704, 723.395", \
            "30.525, 37.813, 57.0025, 98.2411, 185.67, 364.73, 723.451", \
            "48.4926, 57.5681, 72.3499, 109.784, 191.45, 365.723, 723.505", \
            "80.6724, 92.7621, 112.1, 141.245, 216.233, 378.385, 725.606", \
            "139.174, 155.334, 180.95, 220.072, 279.131, 427.793, 752.879", \
            "252.174, 270.374, 303.654, 357.008, 438.223, 555.611, 854.154" \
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
        racorr_cell_rise_t0 : -279.2432798;
        racorr_cell_rise_a : 619.4432473;
        racorr_cell_rise_mu : -1.036269669;
        racorr_cell_rise_sigma : 0.01620268833;
        racorr_rise_transition_t0 : 17.18013852;
        racorr_rise_transition_a : 3.764101931;
        racorr_rise_transition_mu : 0.3862817543;
        racorr_rise_transition_sigma : 0.01617990929;
        racorr_cell_fall_t0 : -247.0451249;
        racorr_cell_fall_a : 514.8602862;
        racorr_cell_fall_mu : -0.8772329751;
        racorr_cell_fall_sigma : 0.01478823253;
        racorr_fall_transition_t0 : 18.87236824;
        racorr_fall_transition_a : 1.340591474;
        racorr_fall_transition_mu : 0.4551469726;
        racorr_fall_transition_sigma : 0.01476638138;
        cell_rise (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "21.5092, 25.029, 31.6195, 44.5576, 70.7576, 123.748, 229.926", \
            "23.0133, 26.526, 33.0941, 45.9846, 72.0143, 124.761, 230.825", \
            "26.1663, 29.6452, 36.1604, 49.0018, 75.0042, 127.293, 232.355", \
            "32.6527, 36.0681, 42.4396, 54.9821, 80.4377, 132.1, 236.418", \
            "43.9061, 47.3858, 53.6818, 65.8155, 90.5186, 141.517, 245.412", \
            "61.4029, 65.1106, 71.4932, 83.3749, 107.366, 156.538, 258.517", \
            "89.5128, 93.6959, 100.544, 112.499, 135.892, 183.53, 281.815", \
            "136.562, 141.381, 149.189, 161.905, 185.366, 232.272, 327.642" \
          );
        }
        rise_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "14.1838, 21.0515, 35.2169, 63.9266, 121.839, 238.059, 470.699", \
            "14.1934, 21.0661, 35.2173, 63.9219, 121.823, 238.06, 470.678", \
            "14.2183, 21.1049, 35.2387, 63.9338, 121.838, 238.047, 470.687", \
            "14.6699, 21.4551, 35.4576, 64.0498, 121.89, 238.053, 470.674", \
            "16.2345, 22.8324, 36.4656, 64.6867, 122.212, 238.146, 470.649", \
            "18.8724, 24.9592, 38.2379, 65.9853, 123.019, 238.678, 470.856", \
            "23.9352, 29.202, 41.9439, 68.8263, 125.096, 239.965, 471.656", \
            "31.7063, 37.3051, 49.0363, 75.2949, 130.862, 244.347, 474.719" \
          );
        }
        cell_fall (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "23.7949, 27.0193, 32.6232, 42.954, 63.4908, 105.122, 189.105", \
            "25.1716, 28.3962, 33.9973, 44.3077, 64.6815, 106.151, 190.162", \
            "28.1853, 31.3917, 36.9782, 47.277, 67.7092, 109.014, 192.464", \
            "34.5486, 37.7268, 43.2615, 53.4627, 73.6089, 114.497, 197.073", \
            "46.0362, 49.3314, 54.9075, 64.9097, 84.5126, 124.741, 206.883", \
            "63.6158, 67.1819, 73.0732, 83.201, 102.457, 141.315, 221.784", \
            "92.6522, 96.6034, 103.006, 113.583, 132.669, 170.401, 247.926", \
            "143.419, 147.911, 155.163, 166.798, 186.703, 224.366, 299.67" \
          );
        }
        fall_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.5724, 17.4657, 27.4617, 47.8369, 89.2855, 172.809, 340.598", \
            "12.5891, 17.4672, 27.4611, 47.8416, 89.2643, 172.777, 340.555", \
            "12.6223, 17.5134, 27.4963, 47.8603, 89.2557, 172.838, 340.667", \
            "12.7026, 17.6311, 27.6519, 47.9647, 89.335, 172.827, 340.675", \
            "14.732, 19.3932, 29.1409, 48.9769, 89.8617, 173.043, 340.675", \
            "18.4843, 22.458, 31.4626, 50.8358, 91.334, 173.978, 341.216", \
            "24.5918, 28.0994, 35.8103, 53.8813, 93.8669, 175.729, 342.252", \
            "33.2158, 37.0862, 44.2017, 59.9792, 99.8859, 180.571, 345.521" \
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
