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
        racorr_cell_rise_t0 : 11.68576978;
        racorr_cell_rise_a : 45.098827;
        racorr_cell_rise_mu : 0.2058046315;
        racorr_cell_rise_sigma : 0.009454319524;
        racorr_rise_transition_t0 : 55.07660469;
        racorr_rise_transition_a : 15.45283452;
        racorr_rise_transition_mu : 0.3829830704;
        racorr_rise_transition_sigma : 0.007636930532;
        racorr_cell_fall_t0 : -651.1361204;
        racorr_cell_fall_a : 3452.070281;
        racorr_cell_fall_mu : -4.006967591;
        racorr_cell_fall_sigma : 0.01668455418;
        racorr_fall_transition_t0 : 49.25037462;
        racorr_fall_transition_a : 0.291815701;
        racorr_fall_transition_mu : 0.5276751406;
        racorr_fall_transition_sigma : 0.01631644467;
        cell_rise (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "16.592, 22.7621, 34.7693, 58.4671, 105.568, 199.971, 388.746", \
            "17.4456, 23.5899, 35.5893, 59.1868, 106.131, 200.177, 389.12", \
            "19.8348, 25.8142, 37.6729, 61.1317, 108.08, 201.871, 390.403", \
            "24.7978, 31.0635, 42.5608, 65.6352, 112.591, 206.48, 394.702", \
            "31.9915, 39.7062, 52.9623, 75.6199, 122.412, 216.389, 405.059", \
            "45.0098, 54.4262, 70.7067, 97.8993, 145.052, 237.623, 423.988", \
            "67.4854, 79.0547, 99.0803, 132.681, 189.141, 282.276, 464.577", \
            "107.593, 121.777, 146.575, 188.056, 256.548, 367.641, 550.011", \
            "181.888, 198.64, 229.146, 280.614, 361.877, 495.026, 710.901" \
          );
        }
        rise_transition (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "28.4152, 41.336, 67.2122, 119.067, 222.632, 429.912, 844.777", \
            "28.1957, 41.1068, 66.913, 118.626, 222.085, 429.384, 844.751", \
            "29.5416, 41.634, 66.6237, 118.19, 221.533, 428.858, 844.774", \
            "33.8849, 45.2963, 69.0478, 118.54, 220.995, 428.32, 844.771", \
            "43.8763, 54.3062, 76.8731, 124.03, 222.74, 427.799, 844.752", \
            "58.4229, 72.3906, 96.7869, 140.472, 234.415, 430.865, 838.844", \
            "85.8922, 100.894, 128.206, 176.32, 267.076, 453.928, 844.111", \
            "135.889, 152.039, 181.627, 233.495, 336.081, 518.365, 889.109", \
            "228.231, 243.792, 275.543, 331.147, 449.428, 653.159, 1015.58" \
          );
        }
        cell_fall (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.93948, 11.6687, 16.9326, 27.3103, 48.0816, 89.7891, 173.535", \
            "10.4733, 13.176, 18.5036, 28.8922, 49.4888, 90.8176, 174.494", \
            "13.4592, 16.2245, 21.6843, 32.1974, 52.9847, 94.0218, 177.172", \
            "18.5537, 22.3864, 28.6751, 38.8655, 59.4688, 100.581, 182.861", \
            "26.2266, 31.3348, 39.2596, 51.4549, 72.4213, 114.106, 196.896", \
            "37.6027, 44.7348, 55.8823, 73.1423, 100.165, 142.686, 223.241", \
            "55.6858, 65.6126, 81.2678, 105.662, 141.207, 195.12, 275.554", \
            "84.5316, 98.1529, 119.779, 153.801, 203.796, 278.042, 385.626", \
            "133.757, 152.428, 182.259, 229.504, 299.582, 400.562, 547.939" \
          );
        }
        fall_transition (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.395, 15.6338, 26.1211, 47.0992, 89.03, 173.004, 340.846", \
            "10.4603, 15.3786, 25.5756, 46.1139, 87.8481, 171.754, 340.942", \
            "12.2334, 16.6189, 25.9038, 45.3845, 86.6136, 170.658, 340.815", \
            "17.2101, 21.1772, 29.2842, 46.9877, 86.3349, 169.435, 341.003", \
            "25.4778, 30.5091, 39.1715, 54.7176, 91.2624, 170.792, 340.922", \
            "42.2545, 48.6731, 59.3509, 76.995, 109.979, 181.411, 337.08", \
            "72.1653, 80.7499, 94.5656, 116.311, 153.576, 217.355, 354.469", \
            "125.742, 137.388, 156.067, 184.329, 229.417, 300.369, 420.336", \
            "223.803, 238.686, 263.867, 302.072, 358.944, 442.857, 572.761" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        racorr_cell_rise_t0 : -31.37973296;
        racorr_cell_rise_a : 80.43181125;
        racorr_cell_rise_mu : 0.0839955646;
        racorr_cell_rise_sigma : 0.008722656188;
        racorr_rise_transition_t0 : 55.09588451;
        racorr_rise_transition_a : 14.82023354;
        racorr_rise_transition_mu : 0.3892590457;
        racorr_rise_transition_sigma : 0.008034207432;
        racorr_cell_fall_t0 : -555.9416065;
        racorr_cell_fall_a : 2622.314583;
        racorr_cell_fall_mu : -3.403923406;
        racorr_cell_fall_sigma : 0.01664146138;
        racorr_fall_transition_t0 : 50.77412158;
        racorr_fall_transition_a : 0.325412324;
        racorr_fall_transition_mu : 0.5314859851;
        racorr_fall_transition_sigma : 0.01521287045;
        cell_rise (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "18.0105, 24.0684, 35.9653, 59.5908, 106.596, 200.917, 389.814", \
            "19.0123, 25.0742, 36.9575, 60.4527, 107.292, 201.122, 390.074", \
            "20.945, 26.9322, 38.752, 62.1279, 108.956, 202.629, 390.714", \
            "24.6448, 30.9687, 42.5314, 65.6101, 112.478, 206.193, 394.061", \
            "30.4922, 37.6417, 50.4989, 73.3455, 120.117, 213.857, 401.93", \
            "41.798, 50.1659, 65.0209, 91.0036, 138.379, 230.968, 417.085", \
            "61.429, 71.6577, 89.6013, 120.225, 173.895, 267.352, 449.927", \
            "95.8175, 108.477, 130.846, 168.449, 231.108, 336.586, 519.798", \
            "158.306, 173.612, 201.603, 248.892, 323, 445.178, 650.494" \
          );
        }
        rise_transition (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "28.4226, 41.3464, 67.2195, 119.068, 222.731, 430.014, 844.771", \
            "28.2723, 41.1971, 67.0924, 119.069, 222.725, 430.014, 844.733", \
            "29.2097, 41.6733, 67.0458, 119.064, 222.733, 430.016, 844.777", \
            "32.592, 44.2412, 68.717, 119.308, 222.336, 429.612, 844.773", \
            "41.4585, 51.9084, 74.816, 123.506, 224.209, 429.218, 844.772", \
            "56.3795, 68.1044, 91.8169, 135.918, 231.834, 431.386, 843.277", \
            "83.1858, 94.7556, 119.819, 166.108, 257.439, 449.138, 851.637", \
            "140.041, 151.769, 178.263, 226.551, 317.611, 501.271, 883.534", \
            "249.706, 257.872, 283.923, 333.368, 422.15, 619.556, 986.561" \
          );
        }
        cell_fall (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.69811, 12.3918, 17.6243, 27.9828, 48.6787, 90.4086, 174.275", \
            "11.4658, 14.1482, 19.3438, 29.5329, 49.9142, 91.1319, 174.521", \
            "15.0494, 17.7125, 22.82, 32.8542, 53.2521, 93.9622, 176.443", \
            "20.551, 24.032, 29.7497, 39.5309, 60.1345, 100.995, 182.737", \
            "28.4008, 32.8689, 40.3912, 52.27, 73.8681, 115.275, 197.576", \
            "40.9304, 47.062, 57.5032, 74.1083, 102.37, 145.449, 227.365", \
            "60.8501, 69.2302, 83.6227, 106.727, 145.147, 201.658, 286.561", \
            "94.135, 105.559, 125.291, 157.259, 208.341, 284.201, 395.038", \
            "152.521, 168.326, 195.43, 239.449, 304.48, 403.521, 550.139" \
          );
        }
        fall_transition (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.3374, 17.6072, 28.1488, 49.1879, 91.3324, 175.449, 343.666", \
            "12.4282, 17.4033, 27.5798, 48.2235, 90.1022, 174.304, 343.745", \
            "14.1272, 18.5981, 27.9724, 47.5407, 88.8888, 173.162, 343.682", \
            "19.1744, 23.1004, 31.3756, 49.2032, 88.6934, 171.975, 343.795", \
            "28.0191, 32.8369, 41.2293, 56.9284, 93.6127, 173.293, 343.726", \
            "46.0265, 52.056, 62.3539, 79.7046, 112.673, 184.327, 339.909", \
            "78.37, 86.1762, 99.247, 120.49, 157.066, 220.7, 357.745", \
            "137.093, 147.37, 164.581, 191.561, 235.099, 304.872, 423.69", \
            "246.101, 258.708, 281.247, 316.712, 369.831, 450.207, 577.266" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        racorr_cell_rise_t0 : -63.93842852;
        racorr_cell_rise_a : 110.6702108;
        racorr_cell_rise_mu : 0.005946134879;
        racorr_cell_rise_sigma : 0.008505291797;
        racorr_rise_transition_t0 : 50.86475019;
        racorr_rise_transition_a : 16.0256593;
        racorr_rise_transition_mu : 0.3817747284;
        racorr_rise_transition_sigma : 0.008239873784;
        racorr_cell_fall_t0 : -462.0048359;
        racorr_cell_fall_a : 1912.119255;
        racorr_cell_fall_mu : -2.803257278;
        racorr_cell_fall_sigma : 0.0166048451;
        racorr_fall_transition_t0 : 52.34613614;
        racorr_fall_transition_a : 0.3225876906;
        racorr_fall_transition_mu : 0.5380090752;
        racorr_fall_transition_sigma : 0.01422822278;
        cell_rise (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "18.517, 24.5948, 36.5101, 60.1485, 107.099, 201.48, 390.403", \
            "19.5769, 25.6666, 37.5888, 61.1183, 107.932, 201.644, 390.837", \
            "21.3584, 27.3841, 39.2538, 62.6939, 109.568, 203.181, 391.073", \
            "24.355, 30.5748, 42.1992, 65.3673, 112.315, 206.087, 393.885", \
            "28.7618, 35.5134, 48.0269, 70.9625, 117.782, 211.552, 399.599", \
            "37.3467, 44.9954, 58.9098, 84.1073, 131.498, 224.071, 410.231", \
            "52.7307, 61.8994, 78.2137, 106.696, 158.375, 251.751, 434.219", \
            "79.1854, 90.5376, 110.752, 145.068, 203.084, 304.437, 487.545", \
            "126.046, 139.969, 165.426, 208.562, 275.893, 389.097, 586.472" \
          );
        }
        rise_transition (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "28.4232, 41.3473, 67.2165, 119.068, 222.732, 430.016, 844.766", \
            "28.3213, 41.2555, 67.1392, 119.061, 222.735, 430.01, 844.715", \
            "28.8559, 41.4929, 67.1035, 119.065, 222.736, 430.005, 844.768", \
            "31.2824, 43.2483, 68.1704, 119.237, 222.439, 429.714, 844.775", \
            "38.718, 49.5867, 73.0118, 122.566, 224.032, 429.529, 844.784", \
            "55.5824, 66.6237, 89.1029, 133, 230.231, 431.459, 843.932", \
            "86.4515, 96.9752, 118.659, 160.84, 252.806, 446.576, 851.706", \
            "151.605, 162.009, 183.681, 226.358, 316.449, 498.721, 878.95", \
            "284.799, 288.925, 306.037, 347.212, 432.586, 618.212, 970.738" \
          );
        }
        cell_fall (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.2312, 13.0157, 18.352, 28.7961, 49.5966, 91.3939, 175.266", \
            "12.0022, 14.7582, 20.0365, 30.2969, 50.7599, 92.0563, 175.461", \
            "15.6661, 18.3305, 23.5109, 33.5978, 54.0669, 94.8274, 177.364", \
            "21.5993, 24.9261, 30.4754, 40.2703, 60.9358, 101.849, 183.628", \
            "30.0535, 34.2857, 41.5324, 53.1353, 74.6688, 116.129, 198.481", \
            "43.6847, 49.406, 59.3379, 75.428, 103.286, 146.238, 228.225", \
            "65.7159, 73.3761, 86.8414, 108.936, 146.557, 202.548, 287.354", \
            "103.308, 113.582, 131.7, 161.723, 211.146, 285.747, 396.018", \
            "170.616, 184.666, 209.163, 249.776, 311.625, 407.719, 552.501" \
          );
        }
        fall_transition (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "14.2309, 19.5133, 30.0506, 51.1002, 93.1964, 177.367, 345.625", \
            "14.0849, 19.2373, 29.6493, 50.9521, 93.209, 177.41, 345.5", \
            "15.4587, 20.3551, 30.3065, 51.1261, 93.213, 177.373, 345.551", \
            "20.6959, 24.6557, 33.3945, 52.0465, 92.5509, 175.7, 345.664", \
            "30.4081, 34.4364, 42.8129, 58.8887, 97.0349, 176.635, 345.735", \
            "49.4189, 54.4646, 64.0437, 80.4429, 112.162, 184.852, 343.929", \
            "83.8755, 90.4024, 101.044, 119.255, 149.96, 217.57, 364.345", \
            "150.176, 158.352, 172.27, 195.455, 233.308, 305.035, 429.097", \
            "277.206, 286.298, 304.56, 335.187, 382.663, 458.934, 582.052" \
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
        racorr_cell_rise_t0 : 14.0170702;
        racorr_cell_rise_a : 23.3343273;
        racorr_cell_rise_mu : 0.2040254581;
        racorr_cell_rise_sigma : 0.01339624749;
        racorr_rise_transition_t0 : 33.7778559;
        racorr_rise_transition_a : 10.36589615;
        racorr_rise_transition_mu : 0.3658522401;
        racorr_rise_transition_sigma : 0.0135423561;
        racorr_cell_fall_t0 : 9.923283256;
        racorr_cell_fall_a : 24.47459854;
        racorr_cell_fall_mu : 0.1596161207;
        racorr_cell_fall_sigma : 0.01421249936;
        racorr_fall_transition_t0 : 34.21577323;
        racorr_fall_transition_a : 4.229279639;
        racorr_fall_transition_mu : 0.4115686789;
        racorr_fall_transition_sigma : 0.01437119537;
        cell_rise (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "8.8942, 13.276, 21.8407, 38.879, 72.8036, 141.096, 278.012", \
            "10.4435, 14.8038, 23.3483, 40.2524, 73.8883, 141.74, 278.651", \
            "13.6347, 18.0158, 26.4874, 43.2679, 76.9348, 144.363, 280.777", \
            "18.1872, 24.0319, 32.9332, 49.5023, 83.3618, 151.036, 286.978", \
            "25.3106, 33.1697, 45.231, 63.2318, 96.899, 164.071, 298.394", \
            "36.4466, 46.7768, 62.9062, 87.2995, 124.168, 190.46, 323.004", \
            "54.6474, 68.0336, 89.1221, 121.581, 170.994, 243.438, 373.218", \
            "85.6989, 102.66, 129.803, 171.971, 236.41, 332.724, 473.667" \
          );
        }
        rise_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "13.0339, 22.4907, 41.4018, 79.2422, 154.91, 306.27, 608.964", \
            "13.2223, 22.1622, 40.8907, 78.9048, 154.452, 305.822, 608.986", \
            "15.1389, 23.3665, 41.0854, 78.559, 154.035, 305.336, 608.989", \
            "20.295, 27.7453, 44.2687, 80.1534, 153.78, 304.943, 608.981", \
            "29.5438, 39.0732, 54.4154, 86.8953, 155.985, 302.127, 603.104", \
            "44.3632, 56.5822, 75.8485, 106.196, 169.961, 307.367, 598.459", \
            "69.357, 84.6386, 108.91, 146.32, 208.764, 336.024, 610.497", \
            "113.044, 131.765, 161.645, 207.866, 288.322, 413.899, 668.851" \
          );
        }
        cell_fall (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "7.55231, 10.9957, 17.7195, 31.1097, 57.8158, 111.68, 219.783", \
            "9.20423, 12.6438, 19.3458, 32.5913, 59.012, 112.435, 220.448", \
            "12.2845, 16.0115, 22.6471, 35.751, 62.2175, 115.215, 222.675", \
            "16.5844, 21.6568, 29.2836, 42.1408, 68.8451, 122.102, 229.026", \
            "23.134, 30.103, 40.676, 56.2679, 82.9963, 135.903, 241.459", \
            "33.047, 42.5407, 57.0641, 78.6554, 111.015, 163.461, 267.439", \
            "48.6612, 61.4159, 81.1675, 110.811, 154.376, 217.531, 319.495", \
            "74.4563, 91.3031, 117.758, 157.986, 215.19, 299.178, 420.781" \
          );
        }
        fall_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "9.38902, 16.1934, 29.8123, 57.0574, 111.548, 220.592, 438.662", \
            "9.75532, 16.072, 29.3606, 56.6465, 111.037, 220, 438.728", \
            "11.7586, 17.4546, 29.8802, 56.3567, 110.465, 219.559, 438.611", \
            "16.3807, 22.0054, 33.3268, 58.3393, 110.465, 218.964, 438.63", \
            "25.1595, 32.2844, 43.8707, 65.965, 114.126, 217.192, 432.364", \
            "40.2949, 49.2986, 63.5469, 86.3077, 129.631, 224.692, 428.612", \
            "66.6329, 78.3127, 96.086, 123.533, 169.974, 255.658, 443.41", \
            "113.432, 128.386, 151.04, 184.603, 243.127, 335.416, 505.084" \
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
        racorr_cell_rise_t0 : 12.62781685;
        racorr_cell_rise_a : 22.3957765;
        racorr_cell_rise_mu : 0.1884175845;
        racorr_cell_rise_sigma : 0.0160562433;
        racorr_rise_transition_t0 : 30.39525534;
        racorr_rise_transition_a : 7.369972975;
        racorr_rise_transition_mu : 0.3837540349;
        racorr_rise_transition_sigma : 0.0156247423;
        racorr_cell_fall_t0 : -29.63084565;
        racorr_cell_fall_a : 59.17034948;
        racorr_cell_fall_mu : -0.05267242401;
        racorr_cell_fall_sigma : 0.01050703557;
        racorr_fall_transition_t0 : 30.84581681;
        racorr_fall_transition_a : 4.196709917;
        racorr_fall_transition_mu : 0.4190069243;
        racorr_fall_transition_sigma : 0.01123416778;
        cell_rise (delay_template_8x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.4696, 13.8668, 20.4985, 33.6257, 59.828, 112.61, 218.528", \
            "12.0491, 15.4354, 22.0317, 35.0298, 60.9648, 113.291, 219.116", \
            "15.4014, 18.7414, 25.2671, 38.1351, 64.1117, 116.102, 221.418", \
            "20.7162, 24.9948, 31.9041, 44.5546, 70.7709, 123.055, 228.062", \
            "29.3529, 35.0124, 44.3103, 58.9016, 84.9637, 136.753, 240.235", \
            "43.3587, 50.6567, 62.8234, 82.3234, 113.306, 164.448, 266.053", \
            "67.1835, 76.4721, 92.0602, 117.364, 157.787, 218.98, 318.557", \
            "109.257, 120.836, 140.556, 172.79, 223.222, 301.901, 420.611" \
          );
        }
        rise_transition (delay_template_8x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "15.0481, 22.3424, 36.9294, 66.1038, 124.388, 240.968, 473.956", \
            "14.9487, 21.9256, 36.3201, 65.6085, 123.765, 240.332, 473.994", \
            "16.4843, 23.0024, 36.6483, 65.2824, 123.172, 239.705, 473.927", \
            "21.0991, 27.1944, 39.9816, 67.3612, 123.235, 239.13, 473.911", \
            "31.4281, 38.651, 50.6298, 74.965, 126.963, 237.21, 466.818", \
            "47.9019, 56.7703, 71.5187, 95.0411, 142.77, 245.269, 463.787", \
            "76.1033, 86.4458, 104.066, 132.497, 182.988, 277.471, 480.769", \
            "126.603, 137.672, 157.601, 190.149, 255.673, 357.583, 544.845" \
          );
        }
        cell_fall (delay_template_8x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.6926, 11.6291, 17.3588, 28.79, 51.5241, 97.5637, 190.029", \
            "9.94418, 12.8732, 18.6046, 29.8992, 52.5462, 98.0214, 190.251", \
            "12.1086, 15.2242, 20.8648, 32.0196, 54.7361, 100.109, 191.462", \
            "15.3574, 18.9459, 25.1996, 36.2395, 59.0992, 104.646, 195.86", \
            "20.1769, 24.8727, 32.6457, 45.545, 69.0467, 114.419, 205.014", \
            "27.2698, 33.5885, 43.9223, 60.2653, 87.602, 134.06, 223.637", \
            "38.1487, 46.5936, 60.5547, 82.4534, 116.377, 170.104, 261.114", \
            "55.2349, 66.5327, 85.4242, 115.249, 158.548, 224.62, 328.976" \
          );
        }
        fall_transition (delay_template_8x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.9931, 16.9502, 28.8996, 52.863, 100.684, 196.447, 388.034", \
            "11.1752, 16.943, 28.7072, 52.6789, 100.454, 196.181, 388.125", \
            "12.4626, 17.9243, 29.3176, 52.7901, 100.236, 195.953, 388.089", \
            "16.2005, 21.4756, 31.9598, 54.5172, 100.898, 195.753, 388.146", \
            "24.5434, 30.0991, 40.6995, 61.0934, 104.879, 196.799, 384.808", \
            "40.5588, 46.5756, 57.6233, 78.0947, 118.338, 204.573, 385.711", \
            "68.6461, 75.8766, 88.5164, 110.333, 152.095, 231.475, 400.736", \
            "118.611, 127.119, 142.543, 167.889, 215.004, 297.405, 453.312" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        racorr_cell_rise_t0 : 12.42949927;
        racorr_cell_rise_a : 22.57075836;
        racorr_cell_rise_mu : 0.1800234146;
        racorr_cell_rise_sigma : 0.0161526924;
        racorr_rise_transition_t0 : 29.93034265;
        racorr_rise_transition_a : 7.20168584;
        racorr_rise_transition_mu : 0.374651289;
        racorr_rise_transition_sigma : 0.01636722259;
        racorr_cell_fall_t0 : 7.348004653;
        racorr_cell_fall_a : 23.46761758;
        racorr_cell_fall_mu : 0.1774150636;
        racorr_cell_fall_sigma : 0.01219013148;
        racorr_fall_transition_t0 : 35.12321463;
        racorr_fall_transition_a : 3.108968014;
        racorr_fall_transition_mu : 0.4401099655;
        racorr_fall_transition_sigma : 0.01027780967;
        cell_rise (delay_template_8x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.53557, 13.0606, 19.8143, 33.0661, 59.3009, 112.071, 218.008", \
            "11.0511, 14.5441, 21.2715, 34.3998, 60.412, 112.792, 218.622", \
            "14.3319, 17.7825, 24.3991, 37.38, 63.4691, 115.545, 220.948", \
            "19.0209, 23.6769, 30.948, 43.643, 69.9957, 122.408, 227.548", \
            "26.7295, 32.8969, 42.7543, 57.8511, 84.1013, 136.03, 239.66", \
            "39.2205, 47.2943, 60.3029, 80.5887, 112.277, 163.667, 265.39", \
            "60.1988, 70.7149, 87.7267, 114.426, 155.998, 218.011, 317.767", \
            "96.675, 110.178, 132.273, 167.08, 219.645, 299.909, 419.415" \
          );
        }
        rise_transition (delay_template_8x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.7412, 20.0186, 34.5733, 63.6943, 121.922, 238.386, 471.303", \
            "12.6449, 19.5389, 33.976, 63.1932, 121.298, 237.778, 471.326", \
            "14.4455, 20.7319, 34.2245, 62.7913, 120.644, 237.156, 471.302", \
            "19.5591, 25.2047, 37.6818, 64.8481, 120.642, 236.502, 471.3", \
            "29.0093, 36.5251, 48.4445, 72.3356, 124.036, 234.306, 464.173", \
            "44.662, 53.8287, 68.9087, 92.5243, 139.69, 242.018, 460.912", \
            "71.7885, 82.5709, 100.465, 129.101, 180.013, 274.048, 477.775", \
            "120.137, 131.99, 152.512, 185.38, 251.575, 354.393, 542.313" \
          );
        }
        cell_fall (delay_template_8x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.56108, 11.5626, 17.3724, 28.8469, 51.7386, 97.7559, 190.14", \
            "9.98968, 12.9814, 18.7848, 30.1654, 52.8582, 98.5784, 190.789", \
            "12.7902, 15.9947, 21.7188, 32.99, 55.7456, 101.178, 192.963", \
            "16.5946, 20.8463, 27.6425, 38.7586, 61.6955, 107.352, 198.807", \
            "22.4362, 28.0967, 37.1987, 51.274, 74.6637, 120.076, 210.619", \
            "31.2273, 38.7492, 50.9275, 69.8614, 99.4324, 145.594, 234.996", \
            "44.9634, 54.8678, 71.0642, 96.4513, 135.361, 193.598, 283.913", \
            "67.5401, 80.3273, 101.647, 135.45, 185.585, 261.432, 374.584" \
          );
        }
        fall_transition (delay_template_8x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.993, 16.9538, 28.908, 52.8658, 100.688, 196.457, 388.035", \
            "11.2973, 16.9018, 28.5967, 52.4744, 100.195, 195.924, 388.105", \
            "13.4128, 18.4952, 29.3616, 52.2933, 99.7114, 195.454, 388.016", \
            "18.44, 23.3478, 33.1972, 54.6695, 100.065, 195.012, 388.042", \
            "27.0721, 33.3747, 44.3491, 63.6192, 105.638, 195.372, 382.958", \
            "42.8347, 50.3305, 63.0354, 84.5938, 123.534, 206.189, 382.435", \
            "70.8852, 80.2881, 95.621, 120.464, 164.111, 241.07, 402.482", \
            "121.542, 133.193, 152.411, 182.346, 234.332, 319.488, 469.703" \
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
        racorr_cell_rise_t0 : -40.93931328;
        racorr_cell_rise_a : 93.23137061;
        racorr_cell_rise_mu : 0.02439909807;
        racorr_cell_rise_sigma : 0.01201345386;
        racorr_rise_transition_t0 : 47.42104112;
        racorr_rise_transition_a : 17.3066748;
        racorr_rise_transition_mu : 0.3575048297;
        racorr_rise_transition_sigma : 0.01232779175;
        racorr_cell_fall_t0 : 17.85250481;
        racorr_cell_fall_a : 46.64975702;
        racorr_cell_fall_mu : 0.1392630947;
        racorr_cell_fall_sigma : 0.02395968633;
        racorr_fall_transition_t0 : 62.50057524;
        racorr_fall_transition_a : 4.764532537;
        racorr_fall_transition_mu : 0.4370881283;
        racorr_fall_transition_sigma : 0.02360887624;
        cell_rise (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "13.8298, 20.0187, 32.3669, 57.2124, 106.699, 205.875, 404.814", \
            "15.1979, 21.4049, 33.6019, 57.9955, 107.282, 205.876, 404.501", \
            "17.6454, 23.8128, 35.9779, 60.0082, 108.776, 207.641, 405.092", \
            "21.559, 28.4242, 40.4836, 64.2464, 112.892, 210.691, 409.49", \
            "27.145, 35.2217, 49.0187, 72.7507, 121.745, 219.504, 416.559", \
            "36.6064, 46.6257, 63.4757, 91.5635, 142.019, 239.139, 433.25", \
            "51.8483, 64.543, 85.7108, 120.21, 179.351, 278.706, 469.86", \
            "76.8623, 92.9904, 120.161, 163.857, 235.056, 350.457, 544.032", \
            "120.074, 139.932, 174.575, 230.888, 317.046, 453.987, 676.171" \
          );
        }
        rise_transition (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "21.7269, 35.2675, 62.3272, 116.474, 224.893, 441.503, 874.802", \
            "21.5875, 35.1045, 62.1793, 116.528, 224.984, 441.571, 874.783", \
            "22.7314, 35.7863, 62.2821, 116.552, 224.837, 441.589, 875.171", \
            "26.2639, 38.1689, 63.6512, 116.618, 224.483, 440.995, 875.038", \
            "34.598, 46.2893, 69.7908, 120.906, 226.522, 440.924, 875.065", \
            "52.8424, 65.0203, 88.7677, 133.269, 233.587, 442.148, 873.812", \
            "84.9567, 97.273, 122.205, 166.116, 260.516, 460.072, 882.792", \
            "151.8, 163.793, 191.422, 238.634, 330.695, 516.93, 911.911", \
            "281.259, 286.607, 315.665, 365.634, 452.894, 653.009, 1021.13" \
          );
        }
        cell_fall (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "14.1, 19.7531, 30.9293, 53.5637, 98.6945, 189.142, 370.815", \
            "15.9766, 21.5959, 32.5469, 54.3891, 98.754, 188.788, 370.098", \
            "19.8749, 25.4455, 36.2869, 57.6226, 101.161, 190.056, 371.303", \
            "27.0563, 33.2068, 43.8607, 64.8073, 108.394, 196.207, 376.154", \
            "37.6488, 45.6672, 58.4665, 79.2262, 123.883, 212.278, 391.249", \
            "56.2644, 66.9506, 84.1767, 110.882, 157.1, 244.837, 419.138", \
            "87.7818, 101.928, 124.789, 160.585, 219.374, 309.243, 479.666", \
            "143.325, 161.916, 192.056, 239.497, 314.543, 427.456, 599.122", \
            "244.582, 268.745, 308.25, 370.536, 461.462, 601.653, 813.371" \
          );
        }
        fall_transition (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "19.9756, 31.1981, 53.6072, 98.5437, 188.388, 367.759, 726.974", \
            "19.3621, 30.2801, 52.489, 97.3596, 186.825, 366.463, 726.769", \
            "20.2762, 30.4126, 51.7224, 96.194, 185.336, 364.855, 727.136", \
            "24.3175, 33.5814, 53.4775, 96.2447, 183.806, 363.428, 726.64", \
            "33.2205, 43.0552, 61.4495, 101.527, 185.4, 361.83, 726.744", \
            "53.3916, 65.4172, 85.3804, 120.879, 197.088, 360.803, 704.923", \
            "89.595, 103.901, 127.548, 166.124, 234.669, 381.226, 697.088", \
            "155.907, 172.434, 199.941, 243.201, 320.754, 451.686, 730.361", \
            "280.215, 297.25, 326.524, 374.517, 467.016, 612.673, 858.549" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        racorr_cell_rise_t0 : 5.436932105;
        racorr_cell_rise_a : 53.27704597;
        racorr_cell_rise_mu : 0.1528983261;
        racorr_cell_rise_sigma : 0.01332951788;
        racorr_rise_transition_t0 : 59.53166314;
        racorr_rise_transition_a : 12.41494033;
        racorr_rise_transition_mu : 0.3937235841;
        racorr_rise_transition_sigma : 0.01162414903;
        racorr_cell_fall_t0 : 16.94017926;
        racorr_cell_fall_a : 47.57116526;
        racorr_cell_fall_mu : 0.1308908111;
        racorr_cell_fall_sigma : 0.02400337456;
        racorr_fall_transition_t0 : 60.53827163;
        racorr_fall_transition_a : 4.879384197;
        racorr_fall_transition_mu : 0.4279025384;
        racorr_fall_transition_sigma : 0.02430893547;
        cell_rise (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "13.854, 20.1399, 32.5424, 57.4044, 106.979, 206.213, 405.068", \
            "15.154, 21.447, 33.7311, 58.1209, 107.641, 206.31, 405.054", \
            "18.07, 24.2823, 36.4917, 60.5662, 109.254, 207.684, 406.343", \
            "23.1078, 30.2635, 42.2535, 66.0472, 114.664, 212.307, 410.32", \
            "29.8813, 39.0043, 53.6198, 77.3208, 126.302, 224.066, 421.042", \
            "41.5331, 53.2116, 72.2029, 101.974, 152.005, 248.969, 442.663", \
            "60.5933, 75.3836, 99.6777, 138.346, 200.745, 298.947, 489.312", \
            "93.2764, 111.674, 142.421, 191.784, 270.98, 392.547, 583.136", \
            "152.333, 174.045, 212.178, 274.387, 371.28, 523.087, 756.375" \
          );
        }
        rise_transition (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "21.7421, 35.2443, 62.3053, 116.479, 224.658, 441.269, 874.794", \
            "21.4642, 34.8525, 61.7612, 115.785, 223.881, 440.486, 874.705", \
            "23.1818, 35.5208, 61.4022, 115.043, 222.916, 439.552, 875.013", \
            "28.2314, 39.5243, 63.8866, 115.471, 222.07, 438.668, 874.832", \
            "38.0663, 50.0692, 72.6295, 121.174, 223.925, 437.986, 874.859", \
            "56.5283, 71.3999, 96.6731, 140.285, 236.198, 440.007, 863.989", \
            "89.2005, 106.548, 135.537, 183.319, 273.75, 463.562, 865.321", \
            "148.05, 167.724, 200.542, 254.224, 357.149, 536.451, 908.747", \
            "256.313, 276.744, 312.555, 371.145, 495.52, 697.783, 1048.5" \
          );
        }
        cell_fall (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "13.4092, 19.1735, 30.4455, 53.1626, 98.2479, 188.705, 370.377", \
            "15.179, 20.9314, 32.0249, 53.9855, 98.414, 188.367, 369.717", \
            "18.973, 24.6663, 35.6469, 57.1195, 100.743, 189.729, 370.997", \
            "25.6681, 32.2735, 43.076, 64.1456, 107.85, 195.783, 375.866", \
            "35.4414, 44.0268, 57.3599, 78.3222, 123.145, 211.698, 390.868", \
            "52.7649, 64.2712, 82.3019, 109.697, 156.361, 244.279, 418.72", \
            "81.9745, 97.4136, 121.702, 158.733, 218.485, 308.771, 479.18", \
            "132.989, 153.677, 186.222, 236.064, 312.965, 426.896, 598.546", \
            "225.653, 252.797, 296.058, 362.839, 457.343, 599.818, 811.994" \
          );
        }
        fall_transition (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "17.1661, 28.3757, 50.8249, 95.6615, 185.366, 364.814, 723.854", \
            "16.5264, 27.529, 49.7499, 94.4619, 183.769, 363.378, 723.897", \
            "17.5518, 27.5643, 48.8658, 93.2228, 182.231, 361.635, 724.066", \
            "21.8872, 30.8188, 50.5208, 93.0731, 180.582, 360.155, 723.561", \
            "30.5487, 40.6501, 58.5863, 98.313, 181.879, 358.422, 723.718", \
            "49.3087, 61.5925, 81.9189, 116.809, 192.774, 356.543, 701.797", \
            "82.7077, 97.7459, 121.777, 160.693, 229.429, 376.052, 693.693", \
            "142.627, 161.083, 189.917, 234.489, 313.388, 445.473, 727.08", \
            "253.187, 273.531, 306.601, 358.104, 453.935, 604.294, 855.428" \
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
        racorr_cell_rise_t0 : -61.74421329;
        racorr_cell_rise_a : 106.4229012;
        racorr_cell_rise_mu : -0.1627472868;
        racorr_cell_rise_sigma : 0.01393042481;
        racorr_rise_transition_t0 : 15.29873781;
        racorr_rise_transition_a : 12.69680675;
        racorr_rise_transition_mu : 0.3200669777;
        racorr_rise_transition_sigma : 0.01650022458;
        racorr_cell_fall_t0 : -26.12492873;
        racorr_cell_fall_a : 57.29418534;
        racorr_cell_fall_mu : 0.04088413991;
        racorr_cell_fall_sigma : 0.01377246991;
        racorr_fall_transition_t0 : 18.14320184;
        racorr_fall_transition_a : 6.348644382;
        racorr_fall_transition_mu : 0.3673972429;
        racorr_fall_transition_sigma : 0.01660612668;
        cell_rise (delay_template_8x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "21.5071, 25.1217, 31.7764, 44.5593, 70.8005, 123.766, 229.952", \
            "23.0934, 26.6689, 33.2801, 45.9813, 72.0872, 124.624, 230.394", \
            "26.4799, 29.9789, 36.5168, 49.1556, 75.2717, 127.203, 231.588", \
            "32.6506, 36.08, 42.4979, 54.9723, 81.2233, 133.083, 236.529", \
            "43.3469, 46.8699, 53.3881, 66.0154, 92.2712, 144.326, 247.702", \
            "60.3509, 64.0397, 70.6569, 83.2393, 109.223, 160.728, 263.362", \
            "88.3302, 92.3198, 99.3107, 112.059, 136.899, 187.004, 287.514", \
            "136.54, 140.811, 148.508, 161.904, 183.898, 231.021, 327.623" \
          );
        }
        rise_transition (delay_template_8x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "14.1857, 21.0124, 35.1004, 63.9373, 121.728, 237.878, 470.752", \
            "14.0998, 20.9235, 35.0029, 63.9087, 121.676, 237.852, 470.781", \
            "14.0545, 20.8749, 34.9281, 63.8905, 121.626, 237.82, 470.67", \
            "14.7576, 21.4005, 35.227, 64.0515, 121.691, 237.805, 470.715", \
            "16.4721, 22.8734, 36.2123, 64.3831, 121.438, 237.275, 470.655", \
            "19.4287, 25.5315, 38.2548, 65.5374, 121.762, 237.139, 470.887", \
            "24.2396, 30.3587, 42.5059, 68.6034, 123.65, 237.98, 471.601", \
            "31.75, 38.4044, 50.4431, 75.522, 129.089, 241.959, 474.75" \
          );
        }
        cell_fall (delay_template_8x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "23.7939, 27.0312, 32.665, 42.9577, 63.6971, 105.373, 189.139", \
            "25.1484, 28.3608, 33.9664, 44.2004, 64.8306, 106.231, 189.771", \
            "28.3027, 31.4876, 37.0735, 47.3048, 68.0919, 109.234, 191.762", \
            "34.5391, 37.7269, 43.2962, 53.465, 74.3867, 115.408, 197.172", \
            "45.8207, 49.2477, 55.1075, 65.5626, 86.5655, 127.68, 209.045", \
            "63.4583, 67.1179, 73.2917, 84.0097, 105.03, 145.883, 226.758", \
            "92.7016, 96.6183, 103.245, 114.453, 134.919, 174.705, 254.08", \
            "143.427, 147.539, 154.739, 166.807, 185.731, 223.425, 299.647" \
          );
        }
        fall_transition (delay_template_8x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.5758, 17.5493, 27.5395, 47.8602, 89.0225, 172.514, 340.679", \
            "12.3931, 17.3872, 27.3806, 47.8272, 88.9706, 172.364, 340.535", \
            "12.2445, 17.241, 27.2616, 47.7497, 88.8769, 172.332, 340.649", \
            "12.804, 17.6491, 27.4813, 47.9792, 88.9996, 172.342, 340.66", \
            "15.3245, 19.9892, 29.3307, 48.7437, 88.9935, 171.904, 340.409", \
            "18.9027, 23.3607, 32.1817, 50.5508, 90.0169, 172.253, 341.116", \
            "24.4381, 28.7009, 37.0243, 54.0316, 92.3409, 173.609, 342.01", \
            "33.2946, 37.2902, 45.1028, 60.8908, 98.357, 178.243, 345.678" \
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
