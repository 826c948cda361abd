library (racorr_L_early_ff_0p77v_0c) {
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
            "7.50863, 9.74372, 14.116, 22.7468, 39.8424, 74.0586, 142.223", \
            "8.00021, 10.2462, 14.6792, 23.3955, 40.5413, 74.6715, 143.185", \
            "8.8101, 11.3808, 15.8585, 24.6688, 41.891, 76.3621, 144.322", \
            "10.0151, 12.9591, 18.1902, 27.4228, 44.5883, 78.8113, 147.144", \
            "11.9262, 15.413, 21.4062, 31.8216, 49.6739, 83.8434, 152.346", \
            "14.1469, 18.619, 25.9812, 38.1886, 58.5939, 94.458, 162.898", \
            "15.6309, 21.6384, 31.2714, 46.574, 71.3316, 112.861, 185.168", \
            "14.0101, 22.2705, 35.2493, 55.4142, 88.0621, 139.344, 224.047" \
          );
        }
        rise_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.2648, 17.2671, 27.3273, 47.436, 87.791, 168.447, 329.571", \
            "12.9326, 17.7534, 27.5492, 47.5989, 87.9679, 168.621, 329.566", \
            "14.6368, 19.1997, 28.7396, 48.286, 88.1619, 168.771, 329.552", \
            "18.5464, 22.8718, 31.6963, 50.5433, 89.6151, 169.123, 329.567", \
            "22.9867, 28.0887, 37.9578, 56.0392, 93.6961, 171.881, 331.689", \
            "31.6105, 37.3079, 47.9322, 68.198, 105.114, 180.786, 338.118", \
            "47.0324, 54.1734, 66.6575, 89.1149, 129.111, 204.331, 357.308", \
            "74.374, 84.0088, 100.31, 127.917, 171.654, 252.628, 405.58" \
          );
        }
        cell_fall (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "4.54683, 5.63982, 7.76765, 11.9543, 20.3296, 37.1498, 70.6928", \
            "5.25704, 6.38996, 8.55945, 12.7752, 21.0728, 37.7428, 71.5491", \
            "5.97532, 7.50279, 10.0779, 14.4345, 22.7949, 39.3518, 72.8446", \
            "6.30441, 8.36854, 11.8045, 17.3519, 26.166, 42.8597, 76.4757", \
            "5.64581, 8.39197, 12.9149, 20.1814, 31.5287, 49.4257, 83.0827", \
            "2.23602, 5.88603, 11.8948, 21.4986, 36.5277, 59.7428, 95.951", \
            "-7.48489, -2.65659, 5.31084, 18.0103, 38.2085, 69.0989, 116.267", \
            "-30.9429, -24.6469, -14.2165, 2.48803, 29.9854, 71.6792, 134.5" \
          );
        }
        fall_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.99998, 8.19592, 12.671, 21.7909, 40.2012, 77.0223, 150.569", \
            "6.87203, 8.97203, 13.3398, 22.389, 40.6621, 77.4278, 150.651", \
            "9.14456, 11.147, 15.2252, 23.947, 41.7587, 78.0251, 150.75", \
            "12.9535, 15.4288, 20.0015, 28.3044, 45.1121, 80.072, 151.07", \
            "19.0227, 22.0049, 27.2159, 36.5495, 52.5868, 85.879, 155.839", \
            "29.408, 33.4356, 39.9521, 50.8281, 69.3581, 102.197, 169.695", \
            "47.205, 52.9634, 61.9573, 75.9919, 98.4873, 136.903, 204.958", \
            "77.8993, 86.6646, 99.8271, 119.463, 149.798, 197.288, 278.443" \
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
            "7.73897, 9.9832, 14.3685, 23.0073, 40.076, 74.3142, 142.479", \
            "8.03602, 10.2931, 14.7412, 23.4751, 40.6079, 74.6945, 143.347", \
            "8.37392, 10.8327, 15.331, 24.1625, 41.4235, 75.8512, 144.21", \
            "8.71069, 11.4187, 16.3856, 25.5484, 42.7816, 77.1482, 145.677", \
            "9.21864, 12.3376, 17.7765, 27.5661, 45.2972, 79.4856, 148.08", \
            "9.10264, 13.0238, 19.5412, 30.5205, 49.6541, 85.0694, 153.313", \
            "6.33433, 11.5265, 19.9327, 33.4419, 55.7913, 94.5012, 165.501", \
            "-3.27868, 3.72236, 14.9029, 32.4862, 61.5774, 107.729, 186.236" \
          );
        }
        rise_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.251, 17.2598, 27.3167, 47.4285, 87.7752, 168.439, 329.572", \
            "12.6802, 17.5648, 27.4651, 47.5463, 87.9005, 168.557, 329.53", \
            "13.8729, 18.5744, 28.2885, 48.0338, 88.0513, 168.619, 329.533", \
            "16.9461, 21.4606, 30.489, 49.6657, 89.173, 169.021, 329.571", \
            "21.4533, 25.9711, 35.2034, 53.3957, 91.4219, 170.445, 331.29", \
            "30.2636, 35.1609, 44.5682, 63.3115, 99.9563, 176.538, 336.289", \
            "45.8964, 52.1384, 63.0001, 82.9722, 120.366, 195.266, 351.112", \
            "75.4064, 83.3276, 96.9281, 120.955, 160.647, 237.581, 391.627" \
          );
        }
        cell_fall (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "4.79716, 5.94417, 8.12622, 12.3814, 20.8019, 37.6443, 71.2331", \
            "5.55761, 6.71278, 8.93049, 13.1976, 21.5285, 38.2499, 71.997", \
            "6.53813, 8.01417, 10.5264, 14.8868, 23.2801, 39.8416, 73.3431", \
            "7.2982, 9.25779, 12.5532, 17.9582, 26.703, 43.4057, 76.9864", \
            "7.44578, 9.98068, 14.2485, 21.2573, 32.3347, 50.0749, 83.6764", \
            "5.74074, 9.01083, 14.5218, 23.5743, 38.0463, 60.8239, 96.7248", \
            "-0.325323, 3.88046, 10.9574, 22.6091, 41.5715, 71.3101, 117.67", \
            "-15.8665, -10.6371, -1.66403, 13.1868, 38.1298, 77.1702, 137.752" \
          );
        }
        fall_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.18338, 9.3902, 13.8048, 22.916, 41.3123, 78.0089, 151.614", \
            "8.04768, 10.1433, 14.5213, 23.5031, 41.7392, 78.5647, 151.672", \
            "10.3383, 12.3105, 16.4449, 25.1867, 42.9684, 79.1235, 151.786", \
            "14.4101, 16.8128, 21.2316, 29.4841, 46.2751, 81.0963, 152.087", \
            "20.7607, 23.6105, 28.6634, 37.7175, 53.5472, 86.9196, 156.808", \
            "31.8627, 35.5616, 41.6868, 52.1531, 70.1748, 103.023, 170.601", \
            "51.2444, 56.5572, 64.7572, 77.7553, 99.4355, 137.641, 205.796", \
            "85.2789, 93.5292, 105.485, 123.222, 152.081, 198.75, 279.526" \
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
            "4.5571, 5.75776, 8.10615, 12.717, 21.9977, 40.602, 77.7523", \
            "5.50547, 6.71093, 9.07625, 13.7478, 22.9326, 41.4116, 78.4832", \
            "6.83442, 8.39754, 11.0704, 15.7848, 25.0271, 43.3703, 80.3169", \
            "8.65034, 10.6556, 14.0916, 19.7774, 29.1512, 47.581, 84.5697", \
            "11.2182, 13.759, 18.0841, 25.2937, 36.7947, 55.7712, 92.899", \
            "14.72, 18.0509, 23.5785, 32.6589, 47.4014, 70.9772, 109.31", \
            "19.3465, 23.7609, 31.0398, 42.7323, 61.7028, 92.0514, 140.043" \
          );
        }
        rise_transition (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.38411, 8.95418, 14.2137, 24.8916, 46.4689, 89.6173, 175.942", \
            "7.33634, 9.78768, 14.8911, 25.4284, 46.9095, 90.0949, 176.096", \
            "9.67417, 11.9136, 16.7116, 26.9012, 47.9272, 90.5287, 176.181", \
            "13.439, 16.252, 21.2316, 30.7831, 50.8412, 92.3248, 176.268", \
            "18.8209, 22.3925, 28.5515, 39.2778, 58.1205, 98.1206, 180.92", \
            "28.0468, 32.7738, 40.6804, 54.0446, 75.2695, 113.616, 193.787", \
            "43.8821, 50.6789, 61.6146, 79.0174, 104.888, 148.159, 225.684" \
          );
        }
        cell_fall (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "4.04743, 5.28235, 7.67825, 12.4083, 21.7932, 40.6488, 78.0443", \
            "4.18653, 5.57297, 8.01286, 12.7902, 22.1966, 41.0008, 78.9407", \
            "4.08756, 5.70309, 8.52303, 13.5061, 23.005, 41.852, 79.6622", \
            "3.29988, 5.39087, 8.8173, 14.5752, 24.571, 43.6288, 81.6463", \
            "0.980332, 3.71969, 8.1125, 15.1004, 26.596, 46.6179, 84.7316", \
            "-5.08375, -1.46294, 4.30023, 13.3153, 27.6168, 50.7701, 90.8352", \
            "-19.4529, -14.6529, -7.03446, 4.85569, 23.8826, 52.9605, 99.5577" \
          );
        }
        fall_transition (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.7093, 8.32712, 13.6337, 24.4294, 46.1611, 89.6339, 176.497", \
            "6.37094, 8.88867, 14.1358, 24.8174, 46.3967, 89.8363, 176.482", \
            "8.04609, 10.5763, 15.4586, 25.8874, 47.2471, 90.2231, 176.59", \
            "11.0353, 13.6779, 18.8481, 28.8388, 49.3592, 91.6413, 176.778", \
            "16.5584, 19.373, 24.6963, 35.0723, 54.648, 95.5268, 180.111", \
            "25.864, 29.5343, 35.9, 47.0177, 67.3222, 107.251, 189.033", \
            "41.709, 46.8941, 55.3558, 69.1967, 91.3707, 132.637, 213.326" \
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
            "4.03433, 5.28145, 7.68401, 12.3428, 21.6444, 40.277, 77.4221", \
            "4.85413, 6.17541, 8.58425, 13.3092, 22.5632, 41.0722, 78.2113", \
            "5.81128, 7.56458, 10.4577, 15.2482, 24.5748, 43.0004, 80.0053", \
            "7.01491, 9.30678, 13.0606, 19.0596, 28.6106, 47.1153, 84.2101", \
            "8.52161, 11.5208, 16.3383, 24.024, 35.9332, 55.151, 92.406", \
            "9.88844, 13.9192, 20.2911, 30.2262, 45.7306, 69.9032, 108.61", \
            "10.2208, 15.681, 24.2542, 37.4606, 58.019, 89.7061, 138.71" \
          );
        }
        rise_transition (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.18625, 7.75423, 13.0608, 23.737, 45.2972, 88.4551, 174.738", \
            "6.21777, 8.59939, 13.6839, 24.1704, 45.712, 88.8557, 174.857", \
            "8.62961, 10.8611, 15.5485, 25.644, 46.6462, 89.2605, 174.931", \
            "12.0496, 15.0885, 20.2109, 29.5901, 49.5245, 90.9786, 174.973", \
            "17.2653, 20.9849, 27.4008, 38.3714, 57.1052, 96.9755, 179.554", \
            "26.1824, 31.1181, 39.3804, 53.1171, 74.509, 112.683, 192.507", \
            "41.2248, 48.5335, 59.8088, 77.8622, 104.144, 147.833, 224.776" \
          );
        }
        cell_fall (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "4.00057, 5.23366, 7.62042, 12.2987, 21.6819, 40.4546, 77.9546", \
            "4.56392, 5.98346, 8.39938, 13.1279, 22.4603, 41.1609, 78.677", \
            "4.91898, 6.80251, 9.88699, 14.8157, 24.1813, 42.8157, 80.2476", \
            "4.86542, 7.35515, 11.3895, 17.7933, 27.6749, 46.3953, 83.9059", \
            "3.76484, 7.01283, 12.2535, 20.5148, 33.2328, 53.1551, 90.9449", \
            "-0.160298, 4.16656, 11.0655, 21.8283, 38.5467, 64.3981, 104.796", \
            "-10.4581, -4.67381, 4.4941, 18.7076, 41.0773, 75.3529, 127.945" \
          );
        }
        fall_transition (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.80302, 8.35678, 13.6371, 24.4292, 46.1606, 89.6346, 176.498", \
            "6.94719, 9.29699, 14.3424, 24.8506, 46.4668, 89.919, 176.538", \
            "9.34518, 11.734, 16.4239, 26.5089, 47.4104, 90.2669, 176.71", \
            "12.3347, 15.5164, 21.3049, 30.8689, 50.6684, 92.127, 176.816", \
            "17.5915, 21.2658, 27.7894, 39.3397, 58.8102, 98.3679, 181.363", \
            "26.7858, 31.6979, 39.6711, 53.0417, 75.4897, 115.404, 195.275", \
            "42.8112, 49.7031, 60.3474, 77.4997, 103.611, 148.793, 230.016" \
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
            "8.99178, 10.4359, 13.0209, 17.8606, 27.2433, 46.0657, 83.7247", \
            "9.57204, 11.0189, 13.6111, 18.4719, 27.9089, 46.6401, 84.035", \
            "10.4613, 11.9581, 14.5763, 19.4409, 28.9208, 47.6661, 85.0711", \
            "10.9865, 12.5912, 15.3202, 20.2928, 29.9889, 49.0585, 86.9298", \
            "10.4376, 12.1681, 14.9851, 19.9534, 29.7542, 48.906, 86.7662", \
            "6.74777, 8.6825, 11.7212, 16.8122, 26.9666, 46.3279, 84.3375", \
            "-4.5843, -2.40632, 0.971694, 6.37817, 17.5081, 37.7625, 76.3789" \
          );
        }
        rise_transition (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.89028, 8.38375, 13.4854, 23.9082, 45.1646, 87.9293, 173.694", \
            "5.96011, 8.45454, 13.5496, 23.9451, 45.1944, 87.981, 173.672", \
            "6.37672, 8.79806, 13.8022, 24.0877, 45.3003, 88.0632, 173.669", \
            "7.00994, 9.38861, 14.3444, 24.469, 45.5626, 88.2195, 173.724", \
            "8.04259, 10.3837, 15.1387, 25.1928, 46.1567, 88.6797, 173.903", \
            "9.83124, 12.2025, 16.8267, 26.6102, 47.1857, 89.409, 174.197", \
            "12.7748, 15.1961, 19.8509, 29.4083, 49.525, 91.1034, 175.238" \
          );
        }
        cell_fall (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.18525, 10.5999, 13.0411, 17.4721, 25.9548, 42.9684, 77.082", \
            "9.95977, 11.3808, 13.8367, 18.3034, 26.8639, 43.8366, 77.7569", \
            "11.3938, 12.8544, 15.3418, 19.8225, 28.4282, 45.3822, 79.2164", \
            "13.1056, 14.7003, 17.3401, 21.9696, 30.772, 48.0011, 82.1415", \
            "14.7831, 16.5117, 19.2898, 23.9895, 32.9438, 50.2767, 84.5011", \
            "15.7093, 17.6399, 20.6689, 25.5895, 34.8895, 52.3842, 86.722", \
            "13.7519, 15.9366, 19.3355, 24.6975, 34.9779, 53.2284, 87.9742" \
          );
        }
        fall_transition (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.43816, 7.59023, 11.9234, 20.7492, 38.7437, 75.0994, 148.194", \
            "5.4877, 7.64621, 11.9687, 20.8067, 38.8047, 75.1802, 148.181", \
            "5.87811, 7.97657, 12.2235, 20.9707, 38.9337, 75.244, 148.166", \
            "6.64314, 8.72169, 12.9128, 21.5034, 39.2946, 75.4923, 148.276", \
            "7.68378, 9.76183, 13.9023, 22.4635, 40.1091, 76.116, 148.551", \
            "9.45294, 11.5763, 15.7164, 24.1684, 41.3921, 77.0114, 148.839", \
            "12.4536, 14.6785, 18.9137, 27.376, 44.0932, 78.912, 149.912" \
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
