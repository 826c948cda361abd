library (racorr_L_late_ff_0p77v_0c) {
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
    cell_leakage_power : 122.872;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 367.751;
      when : "(!A * !B * !C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 163.172;
      when : "(A * !B * !C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 155.119;
      when : "(!A * B * !C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 40.8806;
      when : "(A * B * !C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 151.617;
      when : "(!A * !B * C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 40.618;
      when : "(A * !B * C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 40.443;
      when : "(!A * B * C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 23.3729;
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
        racorr_cell_rise_t0 : 6.103112897;
        racorr_cell_rise_a : 28.9186799;
        racorr_cell_rise_mu : 0.1908109862;
        racorr_cell_rise_sigma : 0.01011983325;
        racorr_rise_transition_t0 : 33.35123161;
        racorr_rise_transition_a : 5.670889449;
        racorr_rise_transition_mu : 0.4759976948;
        racorr_rise_transition_sigma : 0.00755912968;
        racorr_cell_fall_t0 : -227.1346503;
        racorr_cell_fall_a : 1125.186766;
        racorr_cell_fall_mu : -3.366251022;
        racorr_cell_fall_sigma : 0.01641682053;
        racorr_fall_transition_t0 : 26.91826006;
        racorr_fall_transition_a : 0.01755898305;
        racorr_fall_transition_mu : 0.7103830278;
        racorr_fall_transition_sigma : 0.01236977427;
        cell_rise (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.63561, 10.2488, 15.2973, 25.1904, 44.7753, 84.0043, 162.539", \
            "8.86886, 11.4064, 16.4113, 26.244, 45.7432, 84.7952, 163.712", \
            "11.296, 14.1136, 18.9512, 28.6258, 48.1527, 87.4714, 165.396", \
            "15.0833, 18.3658, 24.1019, 33.7947, 53.2997, 92.2509, 170.661", \
            "21.9312, 25.8673, 32.795, 44.5682, 64.7873, 103.371, 181.073", \
            "34.1011, 38.9528, 47.3864, 61.7197, 86.1996, 126.306, 202.56", \
            "56.1979, 62.285, 72.8569, 90.4821, 119.791, 168.16, 247.029", \
            "97.523, 105.055, 118.425, 140.696, 175.444, 232.773, 327.332" \
          );
        }
        rise_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.9701, 18.4825, 29.4892, 51.4921, 95.4578, 183.456, 359.63", \
            "13.7226, 18.8354, 29.4327, 51.2499, 95.1826, 183.212, 359.609", \
            "15.7444, 20.5995, 30.6396, 51.533, 94.8773, 182.959, 359.645", \
            "20.1337, 24.7277, 34.2899, 54.252, 96.0808, 182.737, 359.677", \
            "26.1607, 32.392, 43.7961, 62.5924, 102.768, 186.144, 358.199", \
            "38.5508, 44.9752, 57.0632, 79.0058, 118.909, 198.66, 362.9", \
            "61.7897, 68.6384, 81.4661, 104.568, 149.874, 229.582, 385.804", \
            "105.173, 111.829, 125.874, 150.387, 200.324, 288.518, 443.944" \
          );
        }
        cell_fall (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.01556, 6.3297, 8.83555, 13.7521, 23.5118, 43.2326, 82.6636", \
            "6.34281, 7.76013, 10.2816, 15.1823, 24.8721, 44.3296, 83.914", \
            "8.09417, 9.95988, 13.0366, 18.0346, 27.7884, 47.0673, 86.106", \
            "10.5893, 12.9527, 16.8889, 23.174, 33.5607, 52.9349, 91.9019", \
            "13.9715, 17.1393, 22.4211, 30.8149, 44.2928, 65.1947, 104.175", \
            "18.6952, 22.9805, 30.1623, 41.5158, 59.339, 86.4619, 128.293", \
            "25.4443, 31.2721, 41.0397, 56.573, 80.2767, 116.075, 170.182", \
            "35.5183, 43.4801, 56.8488, 78.121, 109.34, 156.799, 227.926" \
          );
        }
        fall_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.27211, 7.73933, 12.8555, 23.2891, 43.8965, 85.2411, 167.492", \
            "6.23519, 8.52053, 13.2262, 23.1028, 43.4318, 84.6749, 167.503", \
            "8.56971, 10.7792, 14.9724, 24.1133, 43.702, 84.208, 167.38", \
            "12.266, 14.8622, 19.5453, 27.6984, 46.1848, 85.6251, 167.509", \
            "19.8454, 22.9414, 28.3802, 37.8562, 55.4366, 91.9927, 168.867", \
            "33.5909, 37.6317, 44.2948, 55.3592, 75.1762, 109.8, 179.709", \
            "58.1542, 63.6658, 72.6942, 86.6691, 109.465, 147.592, 212.803", \
            "103.508, 110.52, 122.776, 141.649, 169.755, 212.478, 282.938" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        racorr_cell_rise_t0 : -14.85169888;
        racorr_cell_rise_a : 51.39295467;
        racorr_cell_rise_mu : 0.03343687487;
        racorr_cell_rise_sigma : 0.009121851355;
        racorr_rise_transition_t0 : 37.16204883;
        racorr_rise_transition_a : 3.299174049;
        racorr_rise_transition_mu : 0.5482394532;
        racorr_rise_transition_sigma : 0.00826405007;
        racorr_cell_fall_t0 : -214.5141846;
        racorr_cell_fall_a : 1023.117509;
        racorr_cell_fall_mu : -3.163986184;
        racorr_cell_fall_sigma : 0.0163637175;
        racorr_fall_transition_t0 : 27.87626763;
        racorr_fall_transition_a : 0.04726077391;
        racorr_fall_transition_mu : 0.6933466998;
        racorr_fall_transition_sigma : 0.01124894281;
        cell_rise (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.50922, 11.076, 16.0647, 25.9186, 45.4257, 84.6585, 163.265", \
            "9.47573, 12.0155, 17.0019, 26.7959, 46.2844, 85.2584, 163.952", \
            "11.2201, 14.0317, 18.9474, 28.6403, 48.1772, 87.4126, 165.21", \
            "14.3127, 17.3156, 22.8059, 32.6146, 52.1347, 91.052, 169.083", \
            "20.2519, 23.706, 29.9161, 40.9555, 61.2072, 99.8776, 177.416", \
            "30.8445, 35.0989, 42.5645, 55.3776, 78.1069, 118.122, 194.537", \
            "49.7551, 55.1557, 64.6311, 80.4312, 106.72, 151.527, 230.157", \
            "84.5403, 91.3816, 103.589, 123.909, 155.354, 207.029, 294.727" \
          );
        }
        rise_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "13.0303, 18.4746, 29.4451, 51.4737, 95.4413, 183.467, 359.629", \
            "13.5682, 18.8007, 29.4478, 51.3555, 95.2708, 183.313, 359.641", \
            "15.1644, 20.1242, 30.4753, 51.7996, 95.1189, 183.132, 359.642", \
            "18.9746, 23.7278, 33.3428, 53.9118, 96.3202, 183.17, 359.676", \
            "26.3447, 31.7123, 42.2119, 61.3787, 102.153, 186.529, 358.286", \
            "40.4218, 45.7268, 56.2812, 76.6708, 116.229, 196.583, 361.491", \
            "66.8919, 71.9326, 82.5469, 102.796, 144.773, 222.624, 378.096", \
            "117.361, 120.634, 130.879, 151.343, 195.156, 275.786, 424.782" \
          );
        }
        cell_fall (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.63094, 6.9171, 9.4032, 14.2852, 24.0774, 43.7955, 83.2604", \
            "7.04698, 8.3502, 10.8492, 15.7079, 25.3926, 44.8725, 84.4657", \
            "9.11663, 10.7944, 13.6706, 18.5747, 28.3156, 47.602, 86.6537", \
            "12.0876, 14.1798, 17.8282, 23.8436, 34.0825, 53.4565, 92.4669", \
            "16.3028, 19.0721, 23.8849, 31.8233, 44.9633, 65.7008, 104.722", \
            "22.5129, 26.1875, 32.6136, 43.2028, 60.4138, 87.1059, 128.804", \
            "32.0192, 36.9363, 45.5678, 59.7693, 82.3331, 117.26, 170.905", \
            "47.3388, 54.0294, 65.6815, 84.8417, 114.103, 159.753, 229.587" \
          );
        }
        fall_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.52255, 9.01654, 14.1069, 24.5517, 45.272, 86.694, 169.391", \
            "7.43558, 9.73559, 14.5166, 24.434, 44.8124, 86.1687, 169.304", \
            "9.84816, 11.9305, 16.1944, 25.3133, 45.037, 85.8555, 169.235", \
            "13.8849, 16.2877, 20.7942, 28.9778, 47.6128, 87.1158, 169.415", \
            "22.1693, 24.9969, 30.1332, 39.439, 57.0634, 93.7141, 171.013", \
            "37.246, 40.8538, 47.0912, 57.7882, 77.3714, 111.855, 182.224", \
            "64.9646, 69.5913, 77.724, 91.0087, 112.933, 150.289, 215.37", \
            "116.509, 122.451, 133.264, 150.678, 176.549, 217.224, 286.309" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        racorr_cell_rise_t0 : -36.22505719;
        racorr_cell_rise_a : 78.1222316;
        racorr_cell_rise_mu : -0.1041450034;
        racorr_cell_rise_sigma : 0.008718657757;
        racorr_rise_transition_t0 : 31.52222854;
        racorr_rise_transition_a : 5.714786779;
        racorr_rise_transition_mu : 0.4808633262;
        racorr_rise_transition_sigma : 0.008613905782;
        racorr_cell_fall_t0 : -183.03041;
        racorr_cell_fall_a : 788.6051314;
        racorr_cell_fall_mu : -2.670666649;
        racorr_cell_fall_sigma : 0.01630434674;
        racorr_fall_transition_t0 : 29.18163665;
        racorr_fall_transition_a : 0.02459520008;
        racorr_fall_transition_mu : 0.7178521216;
        racorr_fall_transition_sigma : 0.009721678822;
        cell_rise (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.74232, 11.3123, 16.3014, 26.1341, 45.596, 84.842, 163.472", \
            "9.53455, 12.0843, 17.0853, 26.8953, 46.3655, 85.2766, 164.087", \
            "10.8286, 13.521, 18.4715, 28.2128, 47.7857, 86.9423, 165.072", \
            "13.1087, 15.8694, 21.1044, 30.9014, 50.4484, 89.4421, 167.46", \
            "17.5498, 20.6377, 26.2938, 36.7377, 56.8035, 95.4438, 172.987", \
            "25.5778, 29.3225, 35.9722, 47.5846, 68.8755, 108.415, 184.689", \
            "39.6431, 44.3944, 52.7845, 66.9162, 90.6305, 132.51, 210.084", \
            "64.9417, 71.0169, 81.8828, 100.045, 128.059, 174.745, 256.638" \
          );
        }
        rise_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "13.0279, 18.4784, 29.4428, 51.4653, 95.424, 183.459, 359.63", \
            "13.4171, 18.7163, 29.4717, 51.3798, 95.2974, 183.336, 359.592", \
            "14.6063, 19.6992, 30.2211, 51.692, 95.1983, 183.154, 359.605", \
            "17.754, 22.6537, 32.4282, 53.2271, 96.1459, 183.341, 359.655", \
            "26.0287, 30.7986, 40.796, 60.4562, 102.01, 187.41, 358.916", \
            "42.3358, 46.6942, 56.1584, 75.6474, 115.37, 196.743, 361.697", \
            "73.8208, 77.3575, 86.1679, 104.517, 143.641, 220.543, 374.911", \
            "139.258, 137.903, 143.703, 160.485, 198.133, 271.921, 415.151" \
          );
        }
        cell_fall (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.00397, 7.33844, 9.87172, 14.8088, 24.6578, 44.4029, 83.9047", \
            "7.4713, 8.78278, 11.3186, 16.2109, 25.9367, 45.4786, 85.0014", \
            "9.81141, 11.4133, 14.1991, 19.0863, 28.8699, 48.1695, 87.2484", \
            "13.1737, 15.142, 18.6257, 24.4762, 34.6525, 54.0612, 93.0777", \
            "18.0916, 20.6149, 25.1274, 32.7592, 45.6352, 66.254, 105.305", \
            "25.6978, 28.944, 34.7928, 44.7287, 61.4311, 87.7809, 129.351", \
            "38.0455, 42.3015, 49.9305, 62.9129, 84.4076, 118.413, 171.65", \
            "59.2739, 64.9282, 75.032, 92.1096, 119.322, 162.897, 231.338" \
          );
        }
        fall_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.8542, 10.3695, 15.3966, 25.8134, 46.5209, 87.8164, 170.621", \
            "8.76497, 11.0569, 15.8427, 25.6639, 46.0193, 87.4626, 170.491", \
            "11.216, 13.2464, 17.5503, 26.6598, 46.3845, 87.1093, 170.421", \
            "15.5727, 17.8579, 22.1648, 30.2518, 48.9098, 88.2927, 170.563", \
            "24.7617, 27.3652, 32.2813, 41.273, 58.6867, 95.4118, 172.399", \
            "41.9038, 44.94, 50.6166, 60.8367, 79.7368, 114.017, 183.879", \
            "74.2756, 77.893, 84.7379, 96.6582, 117.118, 153.575, 217.46", \
            "136.228, 140.364, 148.729, 163.207, 185.655, 223.568, 289.577" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.585031;
      rise_capacitance : 0.585305;
      fall_capacitance : 0.584757;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.532501;
      rise_capacitance : 0.532142;
      fall_capacitance : 0.532861;
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.545392;
      rise_capacitance : 0.544974;
      fall_capacitance : 0.545809;
    }
  }
  cell (INVx1_ASAP7_75t_L) {
    area : 0.04374;
    cell_leakage_power : 174.29;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 186.02;
      when : "(!A)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 162.56;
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
      capacitance : 0.705919;
      rise_capacitance : 0.705855;
      fall_capacitance : 0.705984;
    }
  }
  cell (NAND2xp5_ASAP7_75t_L) {
    area : 0.05832;
    cell_leakage_power : 165.186;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 78.785;
      when : "(!A * !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 185.933;
      when : "(A * !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 179.28;
      when : "(!A * B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 216.746;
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
        racorr_cell_rise_t0 : -141.7842951;
        racorr_cell_rise_a : 548.137734;
        racorr_cell_rise_mu : -2.122984103;
        racorr_cell_rise_sigma : 0.01504015717;
        racorr_rise_transition_t0 : 28.48867476;
        racorr_rise_transition_a : 0.3894436085;
        racorr_rise_transition_mu : 0.6385948147;
        racorr_rise_transition_sigma : 0.01277630794;
        racorr_cell_fall_t0 : -176.0104064;
        racorr_cell_fall_a : 634.6106113;
        racorr_cell_fall_mu : -2.138383119;
        racorr_cell_fall_sigma : 0.01175892843;
        racorr_fall_transition_t0 : 26.27291387;
        racorr_fall_transition_a : 0.6256084012;
        racorr_fall_transition_mu : 0.5664823492;
        racorr_fall_transition_sigma : 0.01343212804;
        cell_rise (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.57887, 7.00724, 9.77229, 15.1894, 26.075, 47.9722, 91.8922", \
            "7.12384, 8.54001, 11.2921, 16.7083, 27.4566, 49.134, 92.808", \
            "9.58696, 11.3563, 14.3892, 19.7454, 30.5721, 52.0592, 95.474", \
            "13.6001, 15.7204, 19.4481, 25.689, 36.7601, 58.3973, 101.834", \
            "20.4324, 23.0845, 27.7537, 35.6693, 49.1173, 71.2293, 114.38", \
            "32.3813, 35.817, 41.7506, 51.7107, 68.5447, 95.4724, 139.261", \
            "53.8719, 58.3875, 66.1813, 79.0115, 99.6267, 133.051, 186.247" \
          );
        }
        rise_transition (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.0673, 10.031, 16.1137, 28.5572, 53.3029, 102.779, 201.748", \
            "7.97123, 10.7358, 16.4891, 28.4256, 52.8746, 102.396, 201.802", \
            "10.3173, 12.7953, 18.0752, 29.3023, 53.0852, 101.962, 201.776", \
            "14.0681, 17.0912, 22.4312, 32.6728, 55.3371, 103.048, 201.753", \
            "21.9886, 25.5332, 31.7706, 42.6463, 63.6531, 108.399, 201.626", \
            "36.4822, 40.4523, 47.6313, 60.0057, 82.9414, 124.242, 210.279", \
            "63.4415, 67.6177, 75.8449, 89.6853, 116.282, 160.378, 238.437" \
          );
        }
        cell_fall (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "4.78523, 6.18439, 8.88528, 14.2129, 24.9257, 46.572, 89.8123", \
            "5.4805, 7.03098, 9.76229, 15.113, 25.8057, 47.2268, 90.5836", \
            "6.5019, 8.24456, 11.3342, 16.8312, 27.5511, 48.8211, 91.4961", \
            "8.04224, 10.1376, 13.7182, 19.8692, 30.9761, 52.1855, 94.4633", \
            "9.93627, 12.6515, 17.2328, 24.7154, 37.345, 59.4713, 101.681", \
            "12.3655, 15.9234, 21.9375, 31.6506, 46.9614, 72.0991, 115.922", \
            "15.2245, 19.9555, 27.9699, 40.9326, 60.3676, 90.9, 140.645" \
          );
        }
        fall_transition (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.97245, 8.8177, 14.6137, 26.5057, 50.143, 97.4797, 192.171", \
            "6.79829, 9.49684, 15.122, 26.5824, 49.9634, 97.2618, 192.095", \
            "8.75629, 11.4007, 16.5048, 27.3743, 50.4397, 97.2428, 192.153", \
            "12.2454, 14.8746, 20.0842, 30.1058, 52.2395, 98.3288, 192.299", \
            "19.9984, 22.5786, 27.7638, 38.0161, 59.0433, 102.875, 193.333", \
            "33.9438, 36.8456, 42.5461, 52.8942, 74.2423, 115.924, 200.224", \
            "59.4055, 62.5611, 69.1109, 80.7611, 102.833, 143.886, 222.963" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        racorr_cell_rise_t0 : -127.0596687;
        racorr_cell_rise_a : 465.6888945;
        racorr_cell_rise_mu : -1.905910383;
        racorr_cell_rise_sigma : 0.01517304157;
        racorr_rise_transition_t0 : 27.43062928;
        racorr_rise_transition_a : 0.4157029287;
        racorr_rise_transition_mu : 0.6201772052;
        racorr_rise_transition_sigma : 0.01422510609;
        racorr_cell_fall_t0 : -180.4165165;
        racorr_cell_fall_a : 741.2552618;
        racorr_cell_fall_mu : -2.512833519;
        racorr_cell_fall_sigma : 0.01268572753;
        racorr_fall_transition_t0 : 29.05595462;
        racorr_fall_transition_a : 0.39469197;
        racorr_fall_transition_mu : 0.5823164679;
        racorr_fall_transition_sigma : 0.0100076277;
        cell_rise (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "4.89011, 6.38594, 9.23335, 14.7463, 25.6535, 47.5836, 91.5068", \
            "6.30493, 7.87205, 10.6975, 16.2116, 27.0364, 48.7442, 92.4873", \
            "8.41004, 10.4087, 13.7079, 19.1719, 30.086, 51.6538, 95.1023", \
            "11.924, 14.3497, 18.4153, 24.982, 36.2266, 57.9124, 101.399", \
            "17.7846, 20.927, 26.1253, 34.5499, 48.3995, 70.7072, 113.882", \
            "27.8283, 32.0129, 38.8667, 49.7645, 67.3122, 94.7359, 138.698", \
            "45.5913, 51.2255, 60.4401, 74.9633, 97.0132, 131.532, 185.337" \
          );
        }
        rise_transition (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.627, 8.56558, 14.6888, 27.1798, 51.887, 101.363, 200.313", \
            "6.64181, 9.31866, 15.0432, 26.9571, 51.4426, 100.898, 200.346", \
            "9.07618, 11.5466, 16.7091, 27.858, 51.5725, 100.438, 200.326", \
            "12.4789, 15.7379, 21.2324, 31.3104, 53.7938, 101.442, 200.27", \
            "19.7697, 23.5251, 30.0687, 41.211, 62.0799, 106.716, 200.021", \
            "33.0851, 37.4465, 45.1103, 57.8924, 81.0671, 122.388, 208.719", \
            "57.4087, 62.6263, 71.4721, 86.1023, 113.404, 158.483, 237.19" \
          );
        }
        cell_fall (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "4.7245, 6.16071, 8.91304, 14.3, 25.0507, 46.6375, 89.9526", \
            "5.83608, 7.46187, 10.2169, 15.5945, 26.265, 47.6923, 90.8231", \
            "7.25262, 9.32944, 12.7495, 18.2253, 28.9218, 50.2088, 93.0538", \
            "9.36305, 11.9204, 16.1815, 23.0292, 34.3094, 55.6446, 98.4066", \
            "12.3765, 15.6551, 21.1599, 30.0073, 44.3228, 66.7582, 109.339", \
            "16.7964, 21.0603, 28.2335, 39.7403, 58.025, 86.4605, 130.98", \
            "23.5829, 29.095, 38.4841, 53.6105, 76.7568, 112.95, 169.007" \
          );
        }
        fall_transition (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.99696, 8.77791, 14.5592, 26.5078, 50.1455, 97.4842, 192.174", \
            "7.25234, 9.76642, 15.1615, 26.4357, 49.8061, 97.1127, 192.107", \
            "9.85393, 12.3276, 17.1915, 27.6457, 50.1407, 96.8097, 192.184", \
            "13.1361, 16.303, 22.0823, 31.5594, 52.8723, 98.1169, 192.189", \
            "20.3173, 23.8314, 30.2105, 41.4779, 62.2317, 104.47, 193.317", \
            "33.525, 37.8613, 45.209, 57.6524, 80.9971, 122.22, 204.111", \
            "58.0388, 63.2421, 72.0556, 86.8085, 112.711, 157.142, 235.757" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.561608;
      rise_capacitance : 0.566239;
      fall_capacitance : 0.556978;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.591522;
      rise_capacitance : 0.591316;
      fall_capacitance : 0.591729;
    }
  }
  cell (NOR2xp33_ASAP7_75t_L) {
    area : 0.05832;
    cell_leakage_power : 90.8654;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 124.393;
      when : "(!A * !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 103.208;
      when : "(A * !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 108.723;
      when : "(!A * B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 27.137;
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
        racorr_cell_rise_t0 : -39.69408638;
        racorr_cell_rise_a : 93.26915422;
        racorr_cell_rise_mu : -0.2361484658;
        racorr_cell_rise_sigma : 0.01219268349;
        racorr_rise_transition_t0 : 32.5051003;
        racorr_rise_transition_a : 4.519018819;
        racorr_rise_transition_mu : 0.4968095001;
        racorr_rise_transition_sigma : 0.01279155735;
        racorr_cell_fall_t0 : -0.5933272755;
        racorr_cell_fall_a : 43.33094059;
        racorr_cell_fall_mu : -0.004324900899;
        racorr_cell_fall_sigma : 0.02351436665;
        racorr_fall_transition_t0 : 39.02276916;
        racorr_fall_transition_a : 1.391774295;
        racorr_fall_transition_mu : 0.5701269332;
        racorr_fall_transition_sigma : 0.02114862443;
        cell_rise (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.64018, 9.24831, 14.3555, 24.512, 44.731, 85.6346, 167.746", \
            "7.73858, 10.334, 15.4356, 25.517, 45.6752, 86.1823, 167.982", \
            "9.41874, 12.3536, 17.5351, 27.5038, 47.7303, 88.7508, 170.113", \
            "12.2162, 15.5184, 21.3188, 31.5023, 51.8161, 92.2489, 173.126", \
            "16.8515, 20.9081, 27.8078, 39.5826, 60.9614, 101.344, 181.855", \
            "24.5037, 29.7033, 38.3802, 52.5875, 77.1721, 119.502, 199.395", \
            "37.3438, 44.1345, 55.4716, 73.6106, 102.897, 151.269, 234.528", \
            "59.8319, 68.6472, 83.6329, 107.569, 143.536, 200.67, 295.053" \
          );
        }
        rise_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.58078, 15.2565, 26.6363, 49.4799, 95.1093, 186.401, 368.938", \
            "10.1447, 15.6154, 26.745, 49.4803, 95.1223, 186.389, 368.965", \
            "11.9781, 16.8133, 27.5358, 49.8092, 94.966, 186.131, 368.831", \
            "15.6559, 20.3151, 30.3072, 51.7501, 96.0893, 186.197, 368.959", \
            "23.8855, 28.693, 38.6663, 57.5502, 99.6481, 187.694, 368.912", \
            "39.1446, 44.271, 53.6233, 71.3651, 111.367, 195.922, 373.444", \
            "71.2435, 75.8629, 86.0859, 104.534, 144.557, 224.269, 387.876", \
            "133.768, 134.775, 145.899, 165.626, 204.703, 285.499, 435.371" \
          );
        }
        cell_fall (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.63893, 10.2798, 15.4355, 25.6659, 46.1166, 87.2652, 169.857", \
            "9.18563, 11.8066, 16.9385, 27.0543, 47.327, 88.1929, 170.591", \
            "12.0232, 14.9326, 20.008, 30.012, 50.3123, 90.8766, 173.014", \
            "16.3338, 19.879, 25.9053, 35.9754, 56.4145, 97.1487, 178.696", \
            "23.2715, 27.7332, 35.3822, 47.9914, 69.4794, 110.132, 191.198", \
            "34.825, 40.5324, 50.2394, 66.2889, 93.2086, 136.073, 216.625", \
            "54.7312, 62.1986, 74.7672, 95.2658, 128.919, 182.5, 267.325", \
            "90.2005, 100.168, 116.756, 143.532, 185.021, 251.372, 356.857" \
          );
        }
        fall_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.91299, 15.2165, 25.8286, 47.0992, 89.6493, 174.639, 344.719", \
            "10.3616, 15.4183, 25.7465, 47.12, 89.6557, 174.729, 344.772", \
            "12.4748, 16.781, 26.5045, 46.997, 89.1183, 174.244, 344.895", \
            "16.6897, 20.752, 29.8477, 49.2244, 90.2048, 173.926, 344.747", \
            "25.7465, 30.4318, 39.8026, 56.6131, 94.0129, 174.146, 343.132", \
            "42.2579, 47.6514, 56.8703, 73.0753, 107.924, 183.959, 347.591", \
            "73.9082, 80.4158, 91.6915, 110.81, 147.805, 218.967, 363.946", \
            "133.982, 141.477, 155.806, 179.293, 217.109, 291.649, 421.174" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        racorr_cell_rise_t0 : 0.740212888;
        racorr_cell_rise_a : 36.65410802;
        racorr_cell_rise_mu : 0.1008033301;
        racorr_cell_rise_sigma : 0.0138901986;
        racorr_rise_transition_t0 : 35.53101752;
        racorr_rise_transition_a : 3.719359665;
        racorr_rise_transition_mu : 0.5125464723;
        racorr_rise_transition_sigma : 0.01140711674;
        racorr_cell_fall_t0 : -1.400156462;
        racorr_cell_fall_a : 44.62110692;
        racorr_cell_fall_mu : -0.02447092144;
        racorr_cell_fall_sigma : 0.0236348627;
        racorr_fall_transition_t0 : 37.87523549;
        racorr_fall_transition_a : 1.434395031;
        racorr_fall_transition_mu : 0.5513263708;
        racorr_fall_transition_sigma : 0.0230258456;
        cell_rise (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.60441, 9.26358, 14.4277, 24.6252, 44.9516, 85.8437, 167.873", \
            "8.02685, 10.651, 15.7908, 25.9031, 46.0664, 86.7053, 168.596", \
            "10.3228, 13.4861, 18.6213, 28.6238, 48.8414, 89.178, 171.609", \
            "13.7803, 17.6351, 23.9698, 34.1507, 54.495, 95.0235, 176.069", \
            "19.6493, 24.4868, 32.5191, 45.4308, 66.8535, 107.19, 187.731", \
            "29.5562, 35.7311, 45.9112, 62.3473, 89.3093, 131.663, 211.258", \
            "46.8692, 54.7712, 67.8508, 88.788, 122.484, 175.437, 258.409", \
            "78.4499, 88.2892, 105.072, 132.073, 173.382, 238.807, 341.696" \
          );
        }
        rise_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.53486, 15.1469, 26.5538, 49.4833, 95.0792, 186.371, 368.936", \
            "10.3882, 15.5984, 26.5012, 49.1388, 94.6085, 185.888, 368.997", \
            "12.7108, 17.4974, 27.7613, 49.385, 94.1903, 185.415, 369.003", \
            "16.6948, 22.2704, 31.7418, 52.1924, 95.2103, 185.087, 368.939", \
            "24.8917, 31.3792, 42.7684, 62.0132, 102.834, 188.426, 365.806", \
            "40.2812, 47.5309, 60.1612, 81.9705, 121.663, 201.934, 369.113", \
            "68.5551, 76.9818, 91.1087, 114.804, 159.724, 237.021, 391.967", \
            "121.223, 130.268, 146.332, 172.162, 223.18, 309.031, 456.676" \
          );
        }
        cell_fall (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.94077, 9.66906, 14.9138, 25.2207, 45.701, 86.8311, 169.452", \
            "8.42621, 11.1237, 16.3487, 26.572, 46.9024, 87.7977, 170.215", \
            "10.9172, 14.107, 19.3343, 29.434, 49.8229, 90.458, 172.882", \
            "14.7174, 18.609, 24.9932, 35.2681, 55.8289, 96.6552, 178.304", \
            "20.8294, 25.815, 33.9897, 47.0621, 68.882, 109.656, 190.793", \
            "30.8387, 37.3929, 48.0206, 64.8867, 92.4368, 135.626, 216.185", \
            "47.7503, 56.4938, 70.6076, 92.7268, 127.591, 181.863, 266.833", \
            "77.3765, 89.2158, 108.218, 137.805, 181.637, 249.683, 355.69" \
          );
        }
        fall_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.26158, 13.5664, 24.1854, 45.4432, 87.9355, 172.943, 342.984", \
            "8.96877, 13.8111, 23.9384, 44.9105, 87.275, 172.276, 343.008", \
            "11.1395, 15.513, 24.9681, 44.9296, 86.6034, 171.641, 343.148", \
            "14.9046, 19.95, 28.7228, 47.4637, 87.3784, 171.137, 343.015", \
            "23.3919, 29.2006, 39.364, 57.0332, 94.4109, 173.46, 337.661", \
            "38.966, 45.7756, 57.2763, 76.9641, 112.813, 185.648, 338.249", \
            "67.1645, 75.5445, 88.9821, 110.774, 150.78, 219.737, 358.016", \
            "119.589, 129.034, 145.04, 169.935, 215.079, 290.679, 419.619" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.373567;
      rise_capacitance : 0.37307;
      fall_capacitance : 0.374064;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.401141;
      rise_capacitance : 0.401222;
      fall_capacitance : 0.40106;
    }
  }
  cell (HB1xp67_ASAP7_75t_L) {
    area : 0.05832;
    cell_leakage_power : 175.078;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 171.926;
      when : "(!A)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 178.229;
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
        racorr_cell_rise_t0 : -96.01823836;
        racorr_cell_rise_a : 217.8833469;
        racorr_cell_rise_mu : -0.726755655;
        racorr_cell_rise_sigma : 0.01503837031;
        racorr_rise_transition_t0 : 15.51724338;
        racorr_rise_transition_a : 3.264367503;
        racorr_rise_transition_mu : 0.4545761663;
        racorr_rise_transition_sigma : 0.01641244883;
        racorr_cell_fall_t0 : -124.7176501;
        racorr_cell_fall_a : 320.9040669;
        racorr_cell_fall_mu : -1.056482215;
        racorr_cell_fall_sigma : 0.01421259361;
        racorr_fall_transition_t0 : 16.2983471;
        racorr_fall_transition_a : 1.647452751;
        racorr_fall_transition_mu : 0.502569956;
        racorr_fall_transition_sigma : 0.01635939786;
        cell_rise (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.1372, 12.7314, 15.6289, 21.0888, 32.0295, 54.0043, 98.0693", \
            "12.663, 14.2279, 17.114, 22.6002, 33.5372, 55.2379, 98.5132", \
            "15.3757, 16.9156, 19.7606, 25.2016, 36.0454, 57.5177, 100.25", \
            "19.3745, 20.857, 23.6598, 29.0763, 39.8489, 61.2727, 103.806", \
            "25.6368, 27.1395, 29.9479, 35.3276, 45.9372, 67.3355, 110.021", \
            "35.5935, 37.1775, 40.1212, 45.5803, 55.7991, 76.7994, 119.312", \
            "51.9508, 53.7098, 56.985, 62.8127, 72.2893, 92.6069, 134.384" \
          );
        }
        rise_transition (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.52358, 9.38821, 15.2687, 27.3701, 51.7536, 100.853, 199.411", \
            "6.49069, 9.35323, 15.2275, 27.3367, 51.6909, 100.814, 199.37", \
            "6.82832, 9.61574, 15.3963, 27.4235, 51.7151, 100.809, 199.351", \
            "7.38076, 10.1372, 15.8822, 27.7807, 51.9174, 100.89, 199.397", \
            "8.54811, 11.2416, 16.6939, 28.2965, 52.216, 101.045, 199.582", \
            "10.5474, 13.2459, 18.4808, 29.5704, 52.9976, 101.503, 199.897", \
            "13.8334, 16.539, 21.7151, 32.3337, 55.2275, 103.049, 201.07" \
          );
        }
        cell_fall (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.4698, 13.0295, 15.7654, 20.7692, 30.6215, 50.3842, 90.0188", \
            "13.0704, 14.6044, 17.3287, 22.3527, 32.2181, 51.7743, 90.8021", \
            "16.1316, 17.6392, 20.3317, 25.3111, 35.0956, 54.4159, 92.9096", \
            "20.9074, 22.428, 25.1583, 30.177, 39.9258, 59.2184, 97.498", \
            "29.048, 30.6167, 33.4247, 38.4902, 48.184, 67.4908, 105.988", \
            "43.0045, 44.6723, 47.6644, 52.9272, 62.375, 81.3437, 119.68", \
            "67.5837, 69.4506, 72.8133, 78.5859, 87.661, 106.103, 143.73" \
          );
        }
        fall_transition (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.02117, 8.44502, 13.3308, 23.3116, 43.5733, 84.5484, 167.012", \
            "5.98197, 8.40712, 13.2734, 23.2739, 43.5149, 84.5173, 167.002", \
            "6.30797, 8.66681, 13.4465, 23.3547, 43.5326, 84.467, 166.99", \
            "7.01773, 9.36424, 14.0898, 23.8433, 43.8082, 84.6235, 167.118", \
            "8.34577, 10.622, 15.1547, 24.531, 44.2538, 84.8526, 167.325", \
            "10.5534, 12.7642, 17.1156, 25.9965, 45.1993, 85.3791, 167.545", \
            "14.2864, 16.3981, 20.5777, 29.008, 47.6558, 87.0066, 168.648" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.344106;
      rise_capacitance : 0.343955;
      fall_capacitance : 0.344258;
    }
  }
}
