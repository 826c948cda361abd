library (racorr_R_late_ss_0p63v_100c) {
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
  cell (INVx1_ASAP7_75t_R) {
    area : 0.04374;
    cell_leakage_power : 536.74;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 268.084;
      when : "(!A)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 805.397;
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
      capacitance : 0.574036;
      rise_capacitance : 0.573994;
      fall_capacitance : 0.574078;
    }
  }
  cell (NAND2xp5_ASAP7_75t_R) {
    area : 0.05832;
    cell_leakage_power : 428.984;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 112.161;
      when : "(!A * !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 267.869;
      when : "(A * !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 261.853;
      when : "(!A * B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1074.05;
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
        racorr_cell_rise_t0 : 17.9290088;
        racorr_cell_rise_a : 18.63264016;
        racorr_cell_rise_mu : 0.2893316688;
        racorr_cell_rise_sigma : 0.01267636933;
        racorr_rise_transition_t0 : 26.2640582;
        racorr_rise_transition_a : 10.18134118;
        racorr_rise_transition_mu : 0.4070309299;
        racorr_rise_transition_sigma : 0.01248346479;
        racorr_cell_fall_t0 : 2.462287089;
        racorr_cell_fall_a : 23.67796491;
        racorr_cell_fall_mu : 0.2709895429;
        racorr_cell_fall_sigma : 0.007960778246;
        racorr_fall_transition_t0 : 23.68971341;
        racorr_fall_transition_a : 7.939892745;
        racorr_fall_transition_mu : 0.4242807347;
        racorr_fall_transition_sigma : 0.008539269585;
        cell_rise (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.9632, 17.2471, 25.6245, 42.2219, 75.3987, 142.258, 276.35", \
            "14.6458, 18.9478, 27.3101, 43.8054, 76.6188, 142.899, 276.925", \
            "18.1528, 22.4896, 30.8655, 47.3016, 80.1888, 146.015, 279.434", \
            "24.7458, 29.632, 38.0713, 54.4962, 87.6898, 153.914, 286.995", \
            "35.3842, 42.4928, 53.3834, 70.293, 103.414, 169.054, 300.122", \
            "50.7905, 61.0015, 76.7874, 100.02, 134.719, 199.593, 328.559", \
            "73.7284, 87.8731, 110.267, 143.779, 191.705, 260.087, 386.222", \
            "109.697, 128.369, 158.788, 205.74, 272.914, 367.316, 499.915" \
          );
        }
        rise_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "17.9713, 26.9632, 44.9434, 80.8896, 152.73, 296.348, 583.447", \
            "17.4325, 26.3872, 44.3954, 80.6447, 152.396, 296.032, 583.468", \
            "18.2009, 26.5739, 44.0153, 80.3834, 152.114, 295.714, 583.448", \
            "22.1987, 29.8483, 46.1576, 81.1445, 151.809, 295.393, 583.442", \
            "33.0007, 40.6295, 54.9639, 86.2685, 152.327, 291.636, 576.954", \
            "49.4934, 60.1914, 76.756, 104.32, 163.99, 294.3, 570.882", \
            "74.1149, 89.0296, 112.143, 146.102, 201.34, 319.399, 578.362", \
            "111.702, 132.024, 163.923, 210.903, 284.073, 395.547, 631.191" \
          );
        }
        cell_fall (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.3703, 15.272, 22.936, 38.1793, 68.6639, 130.162, 253.655", \
            "13.0244, 16.9426, 24.5948, 39.7235, 69.888, 130.772, 254.3", \
            "16.0302, 19.9367, 27.5591, 42.5926, 72.9096, 133.521, 257.843", \
            "21.1143, 25.5568, 33.2773, 48.1158, 78.7078, 139.786, 262.12", \
            "29.4588, 35.2357, 44.6996, 60.5302, 91.1051, 151.785, 272.935", \
            "42.0037, 50.2904, 63.0982, 82.9038, 115.824, 175.878, 295.433", \
            "60.9169, 72.9792, 91.4255, 118.6, 159.147, 223.703, 340.886", \
            "91.4918, 108.308, 134.591, 173.415, 226.85, 305.677, 430.59" \
          );
        }
        fall_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "13.8492, 21.4671, 36.7157, 67.2787, 128.291, 250.457, 494.816", \
            "13.6649, 21.2502, 36.5023, 67.1609, 128.167, 250.287, 494.901", \
            "14.2085, 21.5095, 36.4387, 67.0436, 128.044, 250.152, 494.921", \
            "16.792, 23.56, 37.8772, 67.7754, 127.945, 250.012, 494.828", \
            "23.0507, 30.1529, 43.1881, 70.7391, 128.519, 248.112, 492.137", \
            "34.9874, 42.9575, 57.0406, 82.5735, 136.001, 250.651, 490.264", \
            "56.7958, 66.4066, 82.5556, 110.239, 161.568, 267.668, 497.923", \
            "92.2773, 105.42, 126.345, 159.451, 217.839, 321.338, 535.268" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        racorr_cell_rise_t0 : 18.16278504;
        racorr_cell_rise_a : 18.59526793;
        racorr_cell_rise_mu : 0.283136487;
        racorr_cell_rise_sigma : 0.0128768975;
        racorr_rise_transition_t0 : 26.28478223;
        racorr_rise_transition_a : 9.871396169;
        racorr_rise_transition_mu : 0.4026474721;
        racorr_rise_transition_sigma : 0.01291426241;
        racorr_cell_fall_t0 : 14.7402769;
        racorr_cell_fall_a : 17.58354837;
        racorr_cell_fall_mu : 0.3097452726;
        racorr_cell_fall_sigma : 0.009236568365;
        racorr_fall_transition_t0 : 31.41289975;
        racorr_fall_transition_a : 5.308174335;
        racorr_fall_transition_mu : 0.4587158047;
        racorr_fall_transition_sigma : 0.008241259871;
        cell_rise (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.9453, 16.3614, 24.8455, 41.5541, 74.7844, 141.6, 275.707", \
            "13.5389, 17.974, 26.4699, 43.0738, 75.9629, 142.315, 276.329", \
            "17.0011, 21.4179, 29.9154, 46.4606, 79.4394, 145.367, 278.886", \
            "23.1814, 28.508, 37.0041, 53.4914, 86.8225, 153.154, 286.376", \
            "32.6883, 40.4366, 51.9566, 69.1298, 102.403, 168.202, 299.405", \
            "46.4463, 57.5823, 74.3219, 98.3599, 133.574, 198.601, 327.716", \
            "67.0004, 82.4619, 106.259, 141.03, 190.002, 258.959, 385.214", \
            "99.2226, 119.861, 152.419, 201.34, 270.108, 365.581, 498.671" \
          );
        }
        rise_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "15.6632, 24.6258, 42.5578, 78.4519, 150.204, 293.71, 580.774", \
            "15.1146, 24.0311, 41.9848, 78.2031, 149.907, 293.429, 580.763", \
            "15.941, 24.1142, 41.4962, 77.9838, 149.583, 293.134, 580.76", \
            "20.2561, 27.558, 43.6083, 78.6225, 149.296, 292.843, 580.765", \
            "31.0115, 38.8692, 52.6964, 83.8438, 149.695, 288.938, 574.244", \
            "46.6869, 57.8729, 74.8921, 102.231, 161.507, 291.554, 568.132", \
            "70.4049, 85.9539, 109.711, 144.357, 199.173, 316.703, 575.52", \
            "107.346, 128.408, 161.122, 208.93, 282.28, 393.248, 628.369" \
          );
        }
        cell_fall (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.2305, 15.2098, 22.9405, 38.248, 68.8021, 130.357, 253.783", \
            "12.7861, 16.8037, 24.5557, 39.7888, 70.0716, 131.133, 254.49", \
            "16.1066, 20.1328, 27.9014, 43.0976, 73.4801, 134.172, 256.885", \
            "21.8598, 26.8377, 34.714, 49.8457, 80.5104, 141.566, 263.897", \
            "30.7714, 37.8157, 48.533, 64.6231, 95.2313, 155.923, 276.937", \
            "44.1011, 54.0549, 69.272, 91.6169, 124.725, 184.718, 304.182", \
            "64.5489, 78.3574, 99.7757, 131.469, 176.959, 242.116, 359.09", \
            "97.1261, 115.796, 145.312, 189.678, 252.377, 341.438, 467.997" \
          );
        }
        fall_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "13.8557, 21.4689, 36.713, 67.2796, 128.299, 250.461, 494.814", \
            "13.6211, 21.2049, 36.4439, 67.0792, 128.053, 250.176, 494.896", \
            "14.7265, 21.6666, 36.293, 66.8693, 127.815, 249.935, 494.831", \
            "19.0396, 25.1597, 38.5928, 67.6312, 127.555, 249.713, 494.807", \
            "27.3648, 34.6951, 46.7298, 72.8184, 128.764, 247.16, 490.197", \
            "40.5143, 49.8069, 64.9351, 89.7046, 140.216, 250.669, 485.934", \
            "62.0716, 74.5423, 94.1186, 124.847, 174.595, 274.682, 494.465", \
            "97.0792, 114.566, 141.205, 181.229, 244.007, 344.348, 544.166" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.448253;
      rise_capacitance : 0.453654;
      fall_capacitance : 0.442852;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.479956;
      rise_capacitance : 0.479924;
      fall_capacitance : 0.479989;
    }
  }
  cell (NOR2xp33_ASAP7_75t_R) {
    area : 0.05832;
    cell_leakage_power : 361.372;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 179.272;
      when : "(!A * !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 522.774;
      when : "(A * !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 537.457;
      when : "(!A * B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 205.987;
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
      capacitance : 0.31007;
      rise_capacitance : 0.309384;
      fall_capacitance : 0.310756;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.336666;
      rise_capacitance : 0.336627;
      fall_capacitance : 0.336705;
    }
  }
  cell (HB1xp67_ASAP7_75t_R) {
    area : 0.05832;
    cell_leakage_power : 537.242;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 627.128;
      when : "(!A)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 447.355;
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
        racorr_cell_rise_t0 : -5.937682404;
        racorr_cell_rise_a : 37.46960183;
        racorr_cell_rise_mu : 0.2231660191;
        racorr_cell_rise_sigma : 0.01074639182;
        racorr_rise_transition_t0 : 11.23710161;
        racorr_rise_transition_a : 15.84227494;
        racorr_rise_transition_mu : 0.3579332046;
        racorr_rise_transition_sigma : 0.01267512155;
        racorr_cell_fall_t0 : 2.055490822;
        racorr_cell_fall_a : 29.71902552;
        racorr_cell_fall_mu : 0.2678939379;
        racorr_cell_fall_sigma : 0.0108412438;
        racorr_fall_transition_t0 : 13.86781337;
        racorr_fall_transition_a : 8.924254417;
        racorr_fall_transition_mu : 0.3977655884;
        racorr_fall_transition_sigma : 0.01280823081;
        cell_rise (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "27.8106, 32.3476, 40.7156, 56.8125, 89.9067, 156.64, 290.873", \
            "29.451, 33.9621, 42.2966, 58.3115, 91.1557, 157.411, 291.454", \
            "33.0551, 37.5268, 45.823, 61.8147, 94.8366, 160.799, 293.715", \
            "40.4059, 44.8641, 53.1375, 69.0893, 102.304, 168.184, 300.216", \
            "55.1898, 59.752, 68.0939, 84.0906, 117.335, 183.055, 313.844", \
            "78.4431, 83.1915, 91.6415, 107.739, 140.75, 205.839, 335.479", \
            "115.535, 120.757, 129.485, 145.48, 177.338, 241.062, 368.115", \
            "176.243, 182.253, 191.798, 207.985, 236.762, 296.841, 419.375" \
          );
        }
        rise_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "17.3387, 25.8789, 43.3297, 78.9342, 150.226, 293.434, 580.329", \
            "17.3152, 25.8381, 43.2905, 78.9173, 150.214, 293.408, 580.38", \
            "17.2979, 25.8299, 43.2719, 78.9148, 150.203, 293.447, 580.375", \
            "17.4381, 25.9134, 43.3101, 78.9271, 150.194, 293.424, 580.343", \
            "18.9814, 26.9948, 43.7909, 78.7002, 149.48, 292.625, 580.361", \
            "22.1312, 29.5883, 45.5946, 79.4462, 149.441, 292.107, 580.255", \
            "27.9047, 34.7697, 49.4007, 81.5701, 150.242, 292.142, 580.847", \
            "37.0897, 44.0132, 57.3389, 86.9206, 153.195, 293.542, 581.891" \
          );
        }
        cell_fall (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "31.3392, 35.4369, 42.5518, 55.6179, 82.1172, 135.066, 242.033", \
            "32.7427, 36.8247, 43.9172, 56.9108, 83.1935, 135.856, 242.603", \
            "36.053, 40.1159, 47.1858, 60.1468, 86.6021, 139.119, 245.298", \
            "43.0544, 47.1401, 54.2356, 67.2273, 94.091, 146.999, 252.461", \
            "57.7202, 61.9778, 69.1794, 82.2058, 109.022, 161.479, 265.539", \
            "79.2812, 83.9078, 91.5725, 105.007, 131.882, 183.799, 286.969", \
            "110.862, 116.001, 124.259, 138.099, 164.304, 215.244, 316.2", \
            "158.545, 164.251, 173.348, 187.941, 212.23, 260.225, 357.317" \
          );
        }
        fall_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "15.5562, 21.8551, 34.4249, 59.9215, 111.378, 215.424, 424.937", \
            "15.5389, 21.8455, 34.41, 59.9117, 111.378, 215.478, 425.037", \
            "15.5434, 21.8437, 34.3945, 59.8875, 111.375, 215.429, 425.118", \
            "15.6525, 21.9269, 34.4289, 59.9143, 111.32, 215.511, 425.097", \
            "17.4875, 23.3527, 35.2471, 59.8185, 110.689, 214.662, 425.038", \
            "21.3793, 26.9915, 38.288, 61.6982, 111.452, 214.612, 424.918", \
            "27.5313, 32.8181, 43.2895, 65.2107, 113.754, 215.571, 425.895", \
            "36.5757, 41.8297, 51.7091, 71.6842, 118.221, 218.291, 428.044" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.299898;
      rise_capacitance : 0.300078;
      fall_capacitance : 0.299719;
    }
  }
}
