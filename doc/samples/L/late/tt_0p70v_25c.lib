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
    index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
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
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        racorr_cell_rise_t0 : 8.962886415;
        racorr_cell_rise_a : 27.30414866;
        racorr_cell_rise_mu : 0.1326093941;
        racorr_cell_rise_sigma : 0.0132011669;
        racorr_rise_transition_t0 : 31.54456146;
        racorr_rise_transition_a : 4.408938662;
        racorr_rise_transition_mu : 0.4416341069;
        racorr_rise_transition_sigma : 0.01323338244;
        racorr_cell_fall_t0 : -2.268712984;
        racorr_cell_fall_a : 40.28743451;
        racorr_cell_fall_mu : -0.02536199916;
        racorr_cell_fall_sigma : 0.01406072435;
        racorr_fall_transition_t0 : 32.8145857;
        racorr_fall_transition_a : 1.332576201;
        racorr_fall_transition_mu : 0.5060549117;
        racorr_fall_transition_sigma : 0.01395534491;
        cell_rise (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "6.16798, 8.92257, 14.2793, 24.8658, 45.9758, 88.5849, 174.018", \
            "7.77629, 10.4992, 15.8464, 26.3692, 47.2939, 89.5068, 174.855", \
            "10.4805, 13.7301, 19.0344, 29.4647, 50.4724, 92.3778, 177.105", \
            "14.4669, 18.7003, 25.2606, 35.6961, 56.91, 99.0598, 183.281", \
            "20.8119, 26.4089, 35.2023, 48.5679, 70.3874, 112.507, 196.319", \
            "31.2245, 38.5751, 50.2037, 68.1452, 96.0275, 139.214, 222.443", \
            "48.9308, 58.6299, 73.9426, 97.6681, 134.494, 189.448, 274.287", \
            "80.2128, 92.8927, 113.113, 144.378, 191.684, 263.635, 371" \
          );
        }
        rise_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "8.18177, 13.9515, 25.746, 49.4306, 96.5662, 190.825, 379.512", \
            "8.99931, 14.3358, 25.6451, 49.0583, 96.1162, 190.408, 379.384", \
            "11.3258, 16.1775, 26.7173, 49.2004, 95.6096, 189.978, 379.484", \
            "15.6032, 20.9631, 30.6266, 51.7075, 96.3622, 189.503, 379.526", \
            "22.8633, 29.7406, 40.7474, 59.7341, 101.386, 190.02, 375.3", \
            "34.9296, 43.4334, 57.2036, 78.5942, 117.414, 200.044, 376.199", \
            "55.5876, 66.1518, 82.9822, 109.192, 154.61, 231.893, 396.05", \
            "92.2532, 105.021, 125.367, 156.743, 214.962, 305.408, 459.057" \
          );
        }
        cell_fall (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "5.53509, 7.86371, 12.3815, 21.3326, 39.2228, 75.3399, 147.809", \
            "7.08157, 9.40258, 13.917, 22.7976, 40.5185, 76.2921, 148.633", \
            "9.3156, 12.3257, 16.9935, 25.777, 43.5635, 79.044, 151.118", \
            "12.5129, 16.4326, 22.4905, 31.7018, 49.6978, 85.369, 156.674", \
            "17.1076, 22.3821, 30.6169, 43.0528, 62.7117, 98.4678, 169.471", \
            "23.9049, 31.0106, 42.1501, 59.1185, 85.3333, 124.32, 195.019", \
            "34.3064, 43.8919, 58.9879, 82.0383, 116.96, 168.662, 245.335", \
            "50.9517, 63.8958, 84.3656, 115.759, 161.321, 229.553, 330.595" \
          );
        }
        fall_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "6.45377, 10.8775, 20.1302, 38.7454, 75.7324, 149.638, 297.524", \
            "7.32163, 11.4108, 20.1404, 38.3649, 75.1991, 149.152, 297.442", \
            "9.74248, 13.3778, 21.4093, 38.6966, 74.7217, 148.637, 297.518", \
            "13.42, 17.9541, 25.5821, 41.577, 75.9394, 148.266, 297.54", \
            "20.629, 26.2291, 35.4581, 50.7624, 82.4062, 150.503, 293.438", \
            "33.1077, 40.2198, 51.4954, 69.688, 100.506, 162.747, 296.351", \
            "54.9248, 64.1852, 78.3814, 100.376, 137.248, 197.938, 319.529", \
            "93.8984, 105.847, 124.108, 151.447, 197.078, 269.217, 386.772" \
          );
        }
      }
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
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        racorr_cell_rise_t0 : 3.970314417;
        racorr_cell_rise_a : 31.61702625;
        racorr_cell_rise_mu : 0.06576343215;
        racorr_cell_rise_sigma : 0.01579278555;
        racorr_rise_transition_t0 : 29.36729856;
        racorr_rise_transition_a : 2.405391774;
        racorr_rise_transition_mu : 0.490429504;
        racorr_rise_transition_sigma : 0.0145324683;
        racorr_cell_fall_t0 : -411.2646504;
        racorr_cell_fall_a : 2302.047723;
        racorr_cell_fall_mu : -4.308900451;
        racorr_cell_fall_sigma : 0.01130276279;
        racorr_fall_transition_t0 : 29.40661739;
        racorr_fall_transition_a : 1.3104445;
        racorr_fall_transition_mu : 0.5166369997;
        racorr_fall_transition_sigma : 0.01211321736;
        cell_rise (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.34752, 9.47297, 13.59, 21.7013, 37.9164, 70.6619, 136.324", \
            "9.00286, 11.1075, 15.205, 23.2485, 39.2939, 71.6402, 136.999", \
            "12.1231, 14.4661, 18.4998, 26.4406, 42.577, 74.6863, 139.904", \
            "16.8346, 19.7944, 24.7636, 32.8454, 49.2092, 81.5847, 146.935", \
            "24.5477, 28.3949, 34.9534, 45.5731, 63.1407, 95.3265, 159.746", \
            "37.5423, 42.5374, 51.056, 65.0541, 87.7942, 122.558, 185.643", \
            "60.2403, 66.8313, 77.9485, 96.1703, 124.813, 169.442, 237.217" \
          );
        }
        rise_transition (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.63398, 14.0905, 23.1082, 41.2124, 77.3157, 149.53, 293.959", \
            "10.1904, 14.355, 22.9903, 40.7473, 76.7495, 148.945, 293.923", \
            "12.2019, 16.0394, 24.0909, 41.0107, 76.2606, 148.407, 293.951", \
            "16.4744, 20.5785, 27.9821, 43.86, 77.5252, 148.159, 293.95", \
            "24.3778, 29.3798, 37.8512, 52.1554, 83.4269, 150.296, 290.848", \
            "37.5667, 43.4466, 53.4875, 69.9512, 100.379, 162.526, 295.256", \
            "60.5994, 67.0441, 78.6564, 97.6988, 135.379, 196.562, 320.002" \
          );
        }
        cell_fall (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.26406, 8.21924, 12.0091, 19.5335, 34.5379, 64.9799, 125.964", \
            "7.3415, 9.30259, 13.1055, 20.5878, 35.5547, 65.5814, 126.518", \
            "8.89715, 11.1565, 15.1675, 22.5773, 37.6113, 67.5178, 127.864", \
            "11.319, 13.9638, 18.5267, 26.4592, 41.638, 71.6035, 131.689", \
            "14.5543, 18.0803, 23.9311, 33.4883, 50.2393, 80.3112, 139.889", \
            "19.1345, 23.8731, 31.7402, 44.2105, 64.121, 97.1234, 156.278", \
            "25.7309, 32.1595, 42.8749, 59.8217, 84.6838, 123.687, 188.036" \
          );
        }
        fall_transition (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.60304, 11.569, 19.5683, 35.6754, 67.7825, 132.02, 260.593", \
            "8.17478, 11.9749, 19.7243, 35.5216, 67.563, 131.828, 260.59", \
            "9.96186, 13.3555, 20.7358, 36.099, 67.5943, 131.587, 260.541", \
            "13.1243, 16.9054, 23.9588, 38.3198, 68.9325, 132.004, 260.538", \
            "20.2644, 24.1648, 31.5561, 45.6553, 74.2509, 134.944, 259.953", \
            "33.4304, 37.6955, 45.6273, 60.1943, 88.8314, 145.343, 264.682", \
            "56.0302, 61.3773, 70.6878, 86.6527, 117.436, 173.702, 284.611" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        racorr_cell_rise_t0 : 3.789443859;
        racorr_cell_rise_a : 31.98758247;
        racorr_cell_rise_mu : 0.05185022389;
        racorr_cell_rise_sigma : 0.015883511;
        racorr_rise_transition_t0 : 28.14411629;
        racorr_rise_transition_a : 2.606122729;
        racorr_rise_transition_mu : 0.4675815641;
        racorr_rise_transition_sigma : 0.01554523117;
        racorr_cell_fall_t0 : -48.1288809;
        racorr_cell_fall_a : 124.1454725;
        racorr_cell_fall_mu : -0.5521781163;
        racorr_cell_fall_sigma : 0.01271783357;
        racorr_fall_transition_t0 : 31.42286786;
        racorr_fall_transition_a : 1.265270579;
        racorr_fall_transition_mu : 0.5067770629;
        racorr_fall_transition_sigma : 0.009750800305;
        cell_rise (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.56451, 8.78343, 13.0049, 21.2172, 37.4556, 70.2169, 135.899", \
            "8.17974, 10.3475, 14.5431, 22.6968, 38.8164, 71.211, 136.661", \
            "10.9637, 13.5689, 17.7485, 25.7785, 42.0137, 74.2109, 139.506", \
            "15.1473, 18.4283, 23.7513, 32.0578, 48.5312, 81.0348, 146.477", \
            "22.015, 26.3165, 33.3734, 44.4572, 62.3983, 94.6955, 159.217", \
            "33.5242, 39.2346, 48.5578, 63.302, 86.6822, 121.861, 184.994", \
            "53.3735, 61.087, 73.5764, 93.1638, 122.896, 168.274, 236.377" \
          );
        }
        rise_transition (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.99766, 12.511, 21.5209, 39.5734, 75.6612, 147.861, 292.211", \
            "8.67255, 12.7439, 21.3298, 39.101, 75.0459, 147.248, 292.197", \
            "10.9366, 14.5763, 22.4675, 39.3292, 74.4835, 146.649, 292.185", \
            "15.0858, 19.399, 26.5282, 42.1719, 75.7516, 146.273, 292.206", \
            "22.386, 27.6499, 36.4247, 50.7402, 81.7482, 148.519, 289.081", \
            "34.8077, 41.1017, 51.7553, 68.7587, 99.1531, 160.94, 293.349", \
            "56.4298, 63.9131, 76.5011, 96.5155, 134.448, 195.626, 318.203" \
          );
        }
        cell_fall (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.13864, 8.13831, 11.9963, 19.566, 34.6862, 65.0862, 126.05", \
            "7.55304, 9.53589, 13.3764, 20.9018, 35.8837, 66.0592, 126.872", \
            "9.59254, 12.1543, 16.2133, 23.6383, 38.7071, 68.6654, 129.309", \
            "12.4694, 15.6861, 20.9346, 29.1306, 44.387, 74.5365, 135.239", \
            "16.6632, 20.8892, 27.8587, 38.8392, 56.5035, 86.5314, 146.491", \
            "22.8689, 28.4671, 37.7231, 52.3889, 75.4067, 110.182, 169.071", \
            "32.3681, 39.8308, 52.2014, 71.8312, 101.188, 146.112, 213.706" \
          );
        }
        fall_transition (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.56838, 11.5246, 19.5464, 35.6785, 67.7843, 132.016, 260.593", \
            "8.48658, 12.0671, 19.6272, 35.3045, 67.3255, 131.612, 260.641", \
            "11.0467, 14.1894, 21.1163, 35.8753, 67.0216, 131.171, 260.618", \
            "14.6666, 18.8251, 25.517, 39.1393, 68.6345, 131.262, 260.628", \
            "21.8612, 26.5839, 34.7556, 48.6934, 76.1453, 134.924, 258.58", \
            "34.8383, 40.4387, 49.89, 65.8596, 95.0454, 149.64, 265.089", \
            "57.8699, 64.73, 76.1963, 94.5967, 128.563, 185.946, 292.948" \
          );
        }
      }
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
        racorr_cell_rise_t0 : -117.0373918;
        racorr_cell_rise_a : 251.5893888;
        racorr_cell_rise_mu : -0.7333625571;
        racorr_cell_rise_sigma : 0.01470700652;
        racorr_rise_transition_t0 : 18.33301997;
        racorr_rise_transition_a : 4.913693485;
        racorr_rise_transition_mu : 0.4258763702;
        racorr_rise_transition_sigma : 0.01636819829;
        racorr_cell_fall_t0 : -76.32783579;
        racorr_cell_fall_a : 153.8839566;
        racorr_cell_fall_mu : -0.4370705256;
        racorr_cell_fall_sigma : 0.01418083527;
        racorr_fall_transition_t0 : 17.57153834;
        racorr_fall_transition_a : 3.400276596;
        racorr_fall_transition_mu : 0.4186671425;
        racorr_fall_transition_sigma : 0.01723830703;
        cell_rise (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "14.956, 17.2618, 21.4564, 29.4701, 45.8867, 78.9142, 144.522", \
            "16.6189, 18.8942, 23.0791, 31.0904, 47.3694, 79.8894, 144.809", \
            "19.9148, 22.107, 26.2052, 34.094, 50.1653, 81.9819, 146.186", \
            "25.0583, 27.1995, 31.2481, 39.061, 55.2431, 87.1052, 151.087", \
            "33.2941, 35.4596, 39.5013, 47.3537, 63.4896, 95.4398, 159.126", \
            "46.3576, 48.6432, 52.811, 60.6606, 76.1673, 107.577, 170.335", \
            "67.8388, 70.3837, 74.9397, 83.1142, 97.2018, 127.016, 187.916" \
          );
        }
        rise_transition (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.12817, 13.3479, 22.0399, 39.8097, 75.5648, 147.395, 291.436", \
            "9.04394, 13.2944, 21.9625, 39.7905, 75.4698, 147.382, 291.452", \
            "9.17545, 13.3526, 21.9845, 39.8248, 75.5002, 147.358, 291.373", \
            "9.97865, 14.0794, 22.5151, 40.1698, 75.655, 147.346, 291.441", \
            "11.3027, 15.1957, 23.3516, 40.6941, 75.8743, 147.457, 291.573", \
            "13.5561, 17.3603, 25.0759, 41.6868, 76.3436, 147.624, 291.751", \
            "17.1186, 21.0426, 28.5584, 44.3584, 78.039, 148.627, 292.513" \
          );
        }
        cell_fall (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "15.8223, 17.9691, 21.7155, 28.6141, 42.5154, 70.5967, 126.21", \
            "17.4608, 19.5826, 23.3294, 30.2344, 44.0653, 71.7356, 126.709", \
            "20.8915, 22.9586, 26.6518, 33.5012, 47.2333, 74.3153, 128.588", \
            "26.6621, 28.7607, 32.4774, 39.2661, 53.0321, 79.9968, 134.15", \
            "36.2701, 38.4623, 42.3216, 49.2988, 63.1429, 90.2504, 144.206", \
            "52.0729, 54.3998, 58.4799, 65.6385, 79.0864, 105.815, 159.035", \
            "79.1921, 81.7744, 86.2543, 93.9019, 106.421, 131.857, 183.557" \
          );
        }
        fall_transition (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.26518, 11.6284, 18.3091, 32.0069, 59.8141, 115.958, 228.922", \
            "8.14211, 11.506, 18.2167, 31.943, 59.6495, 115.816, 228.913", \
            "8.1404, 11.4571, 18.1623, 31.9276, 59.6487, 115.823, 228.87", \
            "9.0219, 12.275, 18.7827, 32.3799, 59.807, 115.908, 228.942", \
            "10.8639, 13.9841, 20.1719, 33.1769, 60.2664, 116.144, 229.032", \
            "13.6487, 16.6164, 22.4434, 34.4941, 61.0188, 116.383, 229.457", \
            "17.9974, 20.7282, 26.378, 37.3483, 63.0212, 117.696, 230.253" \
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
