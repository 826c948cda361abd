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
    index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
  }
  lu_table_template (delay_template_7x7_2) {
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
        racorr_cell_rise_t0 : -1618.598058;
        racorr_cell_rise_a : 20490.84117;
        racorr_cell_rise_mu : -11.30515345;
        racorr_cell_rise_sigma : 0.0101071418;
        racorr_rise_transition_t0 : 37.35042505;
        racorr_rise_transition_a : 0.5536412605;
        racorr_rise_transition_mu : 0.6356727286;
        racorr_rise_transition_sigma : 0.008893260598;
        racorr_cell_fall_t0 : -382.1916587;
        racorr_cell_fall_a : 1542.773129;
        racorr_cell_fall_mu : -2.665725283;
        racorr_cell_fall_sigma : 0.01477392076;
        racorr_fall_transition_t0 : 26.17805866;
        racorr_fall_transition_a : 0.03451539956;
        racorr_fall_transition_mu : 0.7163139043;
        racorr_fall_transition_sigma : 0.01052982359;
        cell_rise (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.63523, 10.2484, 15.3049, 25.1911, 44.8139, 84.0847, 162.533", \
            "8.73609, 11.3031, 16.3657, 26.3004, 45.8784, 84.9807, 163.837", \
            "11.1968, 13.8264, 18.7769, 28.6802, 48.3236, 87.6756, 166.059", \
            "15.0835, 18.3423, 24.0092, 33.7843, 53.358, 92.3703, 170.643", \
            "22.0036, 25.8291, 32.6163, 44.218, 63.8682, 102.72, 180.913", \
            "34.3809, 39.0891, 47.2105, 61.1315, 84.6472, 123.963, 201.565", \
            "56.6367, 62.7786, 73.0617, 89.8901, 118.15, 165.526, 244.306", \
            "97.5172, 105.612, 119.081, 140.662, 175.262, 232.179, 327.331" \
          );
        }
        rise_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.966, 18.4763, 29.474, 51.4882, 95.4909, 183.552, 359.644", \
            "13.5952, 18.7403, 29.4458, 51.4735, 95.5028, 183.516, 359.632", \
            "15.6512, 20.4258, 30.5796, 51.7737, 95.5217, 183.539, 359.663", \
            "19.935, 24.5462, 34.1176, 54.2075, 96.3849, 183.53, 359.659", \
            "24.8996, 30.6529, 42.4935, 61.4848, 101.642, 185.638, 359.652", \
            "36.8282, 42.4032, 53.1748, 76.451, 116.176, 196.441, 364.02", \
            "59.8213, 66.499, 78.6302, 98.8893, 145.675, 225.538, 385.68", \
            "104.956, 111.105, 125.001, 149.288, 192.652, 279.369, 443.829" \
          );
        }
        cell_fall (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.0157, 6.33136, 8.84927, 13.7547, 23.5255, 43.2565, 82.6391", \
            "6.29829, 7.62305, 10.1792, 15.1369, 24.8341, 44.3392, 83.9346", \
            "8.09585, 9.91295, 12.8395, 17.862, 27.6578, 46.9611, 86.7449", \
            "10.59, 13.0268, 16.9922, 23.1712, 33.2007, 52.7144, 91.8995", \
            "14.0949, 17.376, 22.7153, 31.0744, 43.7662, 63.8984, 103.22", \
            "18.9864, 23.4489, 30.6914, 41.9882, 59.1771, 84.9448, 125.424", \
            "25.8325, 31.9049, 41.7714, 57.1491, 80.487, 115.403, 167.364", \
            "35.5257, 43.7811, 57.1721, 78.1403, 109.943, 157.463, 227.937" \
          );
        }
        fall_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.27466, 7.79815, 12.9728, 23.2915, 43.8694, 85.2227, 167.476", \
            "6.01355, 8.35344, 13.239, 23.293, 43.9313, 85.1054, 167.424", \
            "8.22084, 10.3857, 14.7562, 24.273, 44.2151, 85.2031, 167.532", \
            "12.1854, 14.6625, 19.0555, 27.657, 46.5235, 85.9982, 167.517", \
            "19.793, 22.735, 27.7401, 36.296, 53.6588, 91.029, 169.275", \
            "33.3505, 37.2989, 43.7424, 54.0566, 70.9707, 105.88, 179.318", \
            "57.7166, 63.3233, 72.1393, 85.6653, 106.877, 140.648, 209.44", \
            "103.507, 110.508, 122.802, 141.506, 169.534, 212.025, 282.777" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        racorr_cell_rise_t0 : -1152.439321;
        racorr_cell_rise_a : 10570.18169;
        racorr_cell_rise_mu : -7.83746261;
        racorr_cell_rise_sigma : 0.01001915289;
        racorr_rise_transition_t0 : 35.91667086;
        racorr_rise_transition_a : 0.5562487128;
        racorr_rise_transition_mu : 0.613291202;
        racorr_rise_transition_sigma : 0.00796832382;
        racorr_cell_fall_t0 : -309.1683097;
        racorr_cell_fall_a : 1081.089907;
        racorr_cell_fall_mu : -2.093720184;
        racorr_cell_fall_sigma : 0.01459029903;
        racorr_fall_transition_t0 : 27.26196007;
        racorr_fall_transition_a : 0.06228083085;
        racorr_fall_transition_mu : 0.7124843377;
        racorr_fall_transition_sigma : 0.009934299684;
        cell_rise (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.5082, 11.0572, 16.0469, 25.9136, 45.4946, 84.7846, 163.258", \
            "9.41162, 11.9277, 16.9151, 26.7718, 46.3494, 85.4194, 164.181", \
            "11.2422, 13.8943, 18.7859, 28.587, 48.1646, 87.4654, 165.816", \
            "14.313, 17.341, 22.8232, 32.6017, 51.9823, 90.8671, 169.041", \
            "20.2849, 23.7246, 29.8893, 40.8469, 60.3791, 98.8253, 176.626", \
            "31.0332, 35.2741, 42.5888, 55.1336, 77.0604, 115.948, 192.547", \
            "50.0846, 55.6151, 64.9398, 80.2268, 105.708, 149.603, 227.172", \
            "84.5395, 91.857, 104.135, 123.892, 155.434, 206.837, 294.726" \
          );
        }
        rise_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "13.0286, 18.4923, 29.4697, 51.4744, 95.5098, 183.53, 359.635", \
            "13.5341, 18.7883, 29.5245, 51.4661, 95.5095, 183.531, 359.647", \
            "15.1236, 20.0898, 30.5451, 51.9373, 95.5251, 183.567, 359.663", \
            "18.974, 23.5667, 33.2382, 53.8951, 96.5926, 183.543, 359.664", \
            "25.2582, 29.8001, 40.1052, 59.4741, 100.592, 185.848, 359.831", \
            "38.401, 43.0344, 51.9791, 72.0397, 111.767, 193.943, 363.846", \
            "63.8613, 69.0743, 79.3161, 97.1159, 136.202, 216.19, 380.029", \
            "116.824, 119.89, 129.777, 150.898, 190.178, 265.101, 424.744" \
          );
        }
        cell_fall (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.63184, 6.91319, 9.39977, 14.281, 24.0546, 43.8137, 83.2419", \
            "6.92039, 8.22282, 10.7505, 15.6698, 25.3577, 44.8689, 84.5902", \
            "9.07899, 10.712, 13.4428, 18.4279, 28.2061, 47.4964, 87.3016", \
            "12.0905, 14.2637, 17.9324, 23.842, 33.7705, 53.2506, 92.4597", \
            "16.4148, 19.3089, 24.2038, 32.1358, 44.4961, 64.4937, 103.822", \
            "22.7655, 26.6193, 33.1623, 43.7652, 60.3712, 85.7217, 126.065", \
            "32.3309, 37.4898, 46.2227, 60.4222, 82.6455, 116.769, 168.226", \
            "47.332, 54.2087, 65.8771, 84.8493, 114.628, 160.354, 229.594" \
          );
        }
        fall_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.5211, 9.04556, 14.2138, 24.5433, 45.3052, 86.7094, 169.363", \
            "7.22522, 9.57289, 14.5248, 24.6142, 45.3141, 86.7342, 169.389", \
            "9.56806, 11.5051, 16.0072, 25.6055, 45.6917, 86.8089, 169.439", \
            "13.8514, 16.1219, 20.3239, 28.9589, 47.9087, 87.7027, 169.389", \
            "22.0851, 24.777, 29.5093, 37.7823, 55.1722, 92.7159, 171.319", \
            "37.0828, 40.5841, 46.4315, 56.1617, 72.7267, 107.269, 181.273", \
            "64.5945, 69.4512, 77.3688, 89.7333, 109.899, 142.695, 211.232", \
            "116.521, 122.923, 133.712, 150.517, 176.334, 216.832, 286.124" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        racorr_cell_rise_t0 : -782.3957162;
        racorr_cell_rise_a : 4988.42917;
        racorr_cell_rise_mu : -5.068762645;
        racorr_cell_rise_sigma : 0.009832197078;
        racorr_rise_transition_t0 : 34.80356718;
        racorr_rise_transition_a : 0.1576691701;
        racorr_rise_transition_mu : 0.7050322278;
        racorr_rise_transition_sigma : 0.007280790864;
        racorr_cell_fall_t0 : -225.4762783;
        racorr_cell_fall_a : 653.360973;
        racorr_cell_fall_mu : -1.444059688;
        racorr_cell_fall_sigma : 0.014386384;
        racorr_fall_transition_t0 : 27.82806379;
        racorr_fall_transition_a : 0.1644550414;
        racorr_fall_transition_mu : 0.6956715903;
        racorr_fall_transition_sigma : 0.009497192972;
        cell_rise (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.7436, 11.2887, 16.2768, 26.1324, 45.6748, 84.9795, 163.465", \
            "9.50198, 12.0119, 16.9951, 26.8498, 46.404, 85.3958, 164.13", \
            "10.8756, 13.4649, 18.3507, 28.1475, 47.7366, 87.0838, 165.319", \
            "13.1096, 15.907, 21.1343, 30.8925, 50.2483, 89.1854, 167.397", \
            "17.5594, 20.6769, 26.3064, 36.6701, 56.0528, 94.4023, 172.128", \
            "25.7219, 29.5172, 36.0899, 47.4528, 68.0094, 106.469, 182.65", \
            "39.9031, 44.8138, 53.1482, 66.9212, 89.9725, 130.888, 207.344", \
            "64.9429, 71.3868, 82.2952, 100.04, 128.478, 175.006, 256.639" \
          );
        }
        rise_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "13.03, 18.4873, 29.4591, 51.4648, 95.5115, 183.523, 359.632", \
            "13.3461, 18.6699, 29.5056, 51.4662, 95.5109, 183.531, 359.667", \
            "14.4369, 19.5712, 30.1958, 51.8119, 95.5217, 183.583, 359.664", \
            "17.7009, 22.3904, 32.1633, 53.1907, 96.3694, 183.66, 359.636", \
            "25.2098, 29.3816, 38.4596, 57.7253, 99.4169, 185.523, 359.946", \
            "40.4989, 44.4984, 52.7279, 70.5454, 108.918, 191.548, 363.298", \
            "71.5643, 74.9518, 83.1324, 99.7882, 135.082, 211.329, 376.033", \
            "138.036, 139.41, 144.448, 160.005, 194.171, 262.844, 415.133" \
          );
        }
        cell_fall (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.00426, 7.33495, 9.87332, 14.8057, 24.6383, 44.4363, 83.8922", \
            "7.3229, 8.66328, 11.2378, 16.197, 25.9244, 45.4615, 85.1234", \
            "9.74069, 11.3001, 13.9639, 18.9795, 28.7914, 48.092, 87.9168", \
            "13.1731, 15.2237, 18.7325, 24.4734, 34.3936, 53.8526, 93.069", \
            "18.1823, 20.8585, 25.4868, 33.134, 45.2349, 65.1359, 104.462", \
            "25.8591, 29.3222, 35.3665, 45.4216, 61.5671, 86.534, 126.738", \
            "38.256, 42.7302, 50.5561, 63.6578, 84.84, 118.155, 169.13", \
            "59.2588, 65.047, 75.1551, 92.1405, 119.73, 163.475, 231.338" \
          );
        }
        fall_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.85631, 10.3471, 15.4881, 25.8207, 46.5159, 87.8615, 170.607", \
            "8.50239, 10.8782, 15.8051, 25.8667, 46.4634, 87.9782, 170.651", \
            "10.9695, 12.8445, 17.2801, 26.797, 46.9059, 87.9954, 170.579", \
            "15.5718, 17.7316, 21.7241, 30.2232, 49.1893, 88.9816, 170.547", \
            "24.5117, 26.9528, 31.4159, 39.2651, 56.3724, 93.9079, 172.561", \
            "41.351, 44.3811, 49.5911, 58.4992, 74.3428, 108.371, 182.417", \
            "73.3053, 77.254, 83.934, 94.8748, 113.286, 144.646, 212.271", \
            "136.206, 140.283, 148.806, 162.959, 185.472, 222.427, 289.352" \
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
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        racorr_cell_rise_t0 : -18.11634506;
        racorr_cell_rise_a : 58.86169459;
        racorr_cell_rise_mu : -0.5770859352;
        racorr_cell_rise_sigma : 0.0128501999;
        racorr_rise_transition_t0 : 15.51788817;
        racorr_rise_transition_a : 0.7958631838;
        racorr_rise_transition_mu : 0.537760823;
        racorr_rise_transition_sigma : 0.01215695228;
        racorr_cell_fall_t0 : -623.2794002;
        racorr_cell_fall_a : 12947.33452;
        racorr_cell_fall_mu : -19.22321868;
        racorr_cell_fall_sigma : 0.01374587889;
        racorr_fall_transition_t0 : 15.84933128;
        racorr_fall_transition_a : 0.08917671489;
        racorr_fall_transition_mu : 0.649110077;
        racorr_fall_transition_sigma : 0.01310527034;
        cell_rise (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "4.61055, 6.47535, 10.1024, 17.2159, 31.4618, 60.2181, 117.696", \
            "5.98631, 7.85966, 11.5068, 18.6772, 32.8342, 61.2717, 118.767", \
            "8.06592, 10.511, 14.3665, 21.5692, 35.8306, 64.0666, 120.878", \
            "11.3454, 14.516, 19.559, 27.3658, 41.6874, 70.1211, 126.508", \
            "16.766, 20.843, 27.3988, 37.6544, 53.3793, 81.9034, 138.636", \
            "26.0056, 31.3311, 39.7986, 53.1427, 73.8406, 105.351, 162.403", \
            "42.1544, 49.2507, 60.3899, 77.674, 104.622, 146.215, 209.382" \
          );
        }
        rise_transition (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "5.92029, 9.80346, 17.8932, 34.1501, 66.6559, 131.654, 261.761", \
            "6.83867, 10.4582, 18.1874, 34.1473, 66.6844, 131.691, 261.704", \
            "9.22141, 12.4195, 19.5832, 34.9219, 66.7943, 131.736, 261.72", \
            "12.439, 16.7967, 23.6255, 37.9076, 68.3482, 132.124, 261.751", \
            "19.256, 23.1265, 32.0501, 45.9805, 74.5318, 135.429, 262.7", \
            "31.2125, 36.7562, 44.5068, 62.3746, 90.7385, 147.773, 269.629", \
            "53.3305, 60.1715, 71.6921, 87.3265, 123.484, 180.004, 294.283" \
          );
        }
        cell_fall (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "4.29657, 5.97359, 9.21818, 15.6008, 28.411, 54.2267, 105.893", \
            "5.46455, 7.24628, 10.5237, 16.9546, 29.6688, 55.2467, 106.874", \
            "7.04068, 9.43985, 13.1454, 19.631, 32.4292, 57.8016, 108.907", \
            "9.25744, 12.4263, 17.3811, 24.9355, 37.8244, 63.3647, 114.051", \
            "12.4182, 16.6008, 23.1731, 33.2641, 48.4929, 74.2236, 125.159", \
            "16.9846, 22.5265, 31.2208, 44.6518, 65.0229, 95.5929, 147.045", \
            "23.7389, 31.0955, 42.639, 60.4428, 87.5952, 128.567, 189.818" \
          );
        }
        fall_transition (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "5.01638, 8.22165, 14.9432, 28.5305, 55.753, 110.185, 219.006", \
            "6.08753, 8.97307, 15.3221, 28.5979, 55.7263, 110.173, 219.038", \
            "8.25068, 11.1909, 16.9425, 29.5457, 56.0093, 110.141, 219.036", \
            "11.6631, 15.1435, 21.2579, 32.8503, 58.026, 110.758, 219.038", \
            "18.9085, 22.8615, 29.516, 41.3917, 64.7921, 114.962, 220.108", \
            "31.2591, 36.306, 44.4881, 57.8849, 81.7015, 128.842, 228.322", \
            "53.8811, 60.4771, 71.1525, 87.703, 114.532, 162.275, 256.572" \
          );
        }
      }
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
        racorr_cell_rise_t0 : -60.82455513;
        racorr_cell_rise_a : 224.0789938;
        racorr_cell_rise_mu : -1.836654332;
        racorr_cell_rise_sigma : 0.01527183257;
        racorr_rise_transition_t0 : 15.15432685;
        racorr_rise_transition_a : 0.2953465379;
        racorr_rise_transition_mu : 0.6274391864;
        racorr_rise_transition_sigma : 0.01197395063;
        racorr_cell_fall_t0 : -87.41613221;
        racorr_cell_fall_a : 310.0606828;
        racorr_cell_fall_mu : -2.053763341;
        racorr_cell_fall_sigma : 0.01174232596;
        racorr_fall_transition_t0 : 13.50064698;
        racorr_fall_transition_a : 0.6994414252;
        racorr_fall_transition_mu : 0.4744671575;
        racorr_fall_transition_sigma : 0.01359934358;
        cell_rise (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.58012, 7.00054, 9.76504, 15.185, 26.0803, 48.0061, 91.8789", \
            "7.01127, 8.43313, 11.2205, 16.699, 27.4915, 49.1789, 92.8109", \
            "9.58057, 11.2909, 14.1776, 19.6865, 30.5687, 52.107, 95.5849", \
            "13.6009, 15.8047, 19.5655, 25.6803, 36.5994, 58.2953, 101.829", \
            "20.3691, 23.1437, 27.9481, 35.9565, 48.6606, 70.4937, 114.153", \
            "32.3175, 35.8169, 41.8563, 52.0246, 68.6028, 94.5128, 138.325", \
            "53.8628, 58.452, 66.184, 79.033, 100.039, 133.861, 186.239" \
          );
        }
        rise_transition (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.06382, 10.0566, 16.2006, 28.5576, 53.3068, 102.821, 201.711", \
            "7.77025, 10.6053, 16.483, 28.6178, 53.3036, 102.799, 201.738", \
            "10.0579, 12.4333, 17.9239, 29.4834, 53.5085, 102.81, 201.673", \
            "14.0318, 16.7583, 21.7286, 32.6009, 55.5559, 103.331, 201.693", \
            "21.8579, 24.8356, 30.2879, 40.4044, 62.0828, 107.826, 203.083", \
            "36.0999, 39.8204, 46.2261, 57.5011, 77.7402, 121.059, 211.556", \
            "63.2153, 67.908, 75.9174, 89.3738, 112.264, 152.164, 238.321" \
          );
        }
        cell_fall (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "4.78292, 6.15302, 8.85151, 14.2137, 24.9468, 46.6681, 89.794", \
            "5.51694, 6.96864, 9.65588, 15.006, 25.6605, 47.1541, 90.6652", \
            "6.56986, 8.27394, 11.2751, 16.6333, 27.2447, 48.5885, 91.6594", \
            "8.0424, 10.1968, 13.7915, 19.8544, 30.6011, 51.7109, 94.4346", \
            "9.95204, 12.7788, 17.4139, 24.8539, 37.1155, 58.5641, 100.805", \
            "12.4191, 16.1086, 22.1957, 31.8512, 47.0124, 71.5916, 114.472", \
            "15.2185, 20.0789, 28.1584, 40.9499, 60.7418, 91.3691, 140.641" \
          );
        }
        fall_transition (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.9764, 8.8444, 14.6801, 26.5137, 50.1875, 97.5461, 192.144", \
            "6.64232, 9.3686, 15.086, 26.6993, 50.2061, 97.5444, 192.188", \
            "8.44927, 11.0641, 16.2464, 27.5349, 50.7043, 97.5269, 192.212", \
            "12.2286, 14.629, 19.631, 30.0607, 52.4658, 98.6084, 192.316", \
            "19.7358, 22.2692, 27.1229, 36.866, 57.8627, 102.284, 194.086", \
            "33.1733, 36.2725, 41.8882, 51.8857, 71.4162, 113.278, 201.18", \
            "59.4016, 62.3341, 68.892, 80.7367, 101.649, 140.305, 222.986" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        racorr_cell_rise_t0 : -579.6885506;
        racorr_cell_rise_a : 11320.90542;
        racorr_cell_rise_mu : -17.96733815;
        racorr_cell_rise_sigma : 0.01537231352;
        racorr_rise_transition_t0 : 14.24210133;
        racorr_rise_transition_a : 0.2747195574;
        racorr_rise_transition_mu : 0.610863015;
        racorr_rise_transition_sigma : 0.0134563529;
        racorr_cell_fall_t0 : -192.389547;
        racorr_cell_fall_a : 1350.535062;
        racorr_cell_fall_mu : -5.477911332;
        racorr_cell_fall_sigma : 0.01281100679;
        racorr_fall_transition_t0 : 14.723574;
        racorr_fall_transition_a : 0.7521685863;
        racorr_fall_transition_mu : 0.3939450396;
        racorr_fall_transition_sigma : 0.01157785626;
        cell_rise (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "4.88839, 6.3862, 9.24318, 14.7483, 25.6705, 47.6473, 91.4892", \
            "6.29183, 7.75121, 10.6134, 16.1888, 27.0664, 48.7879, 92.4916", \
            "8.44866, 10.3856, 13.4918, 19.0746, 30.0542, 51.6852, 95.2193", \
            "11.9266, 14.4273, 18.5269, 24.9749, 36.0017, 57.7835, 101.394", \
            "17.7733, 21.0004, 26.3077, 34.7867, 47.8959, 69.8807, 113.639", \
            "27.8335, 32.0982, 39.019, 50.0352, 67.2879, 93.699, 137.684", \
            "45.607, 51.3364, 60.5452, 74.9834, 97.4353, 132.309, 185.33" \
          );
        }
        rise_transition (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.62739, 8.63623, 14.82, 27.1779, 51.9366, 101.425, 200.251", \
            "6.46522, 9.22383, 15.0745, 27.1946, 51.9448, 101.425, 200.296", \
            "8.90969, 11.2069, 16.5552, 28.0485, 52.0938, 101.437, 200.293", \
            "12.0953, 15.2342, 20.5071, 31.2428, 54.1518, 101.969, 200.227", \
            "19.6638, 22.8299, 28.512, 39.2658, 60.7901, 106.382, 201.598", \
            "32.6994, 36.8279, 43.6818, 55.5361, 76.6193, 119.63, 210.03", \
            "57.2459, 62.2158, 71.2536, 85.8486, 109.66, 151.118, 237.107" \
          );
        }
        cell_fall (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "4.72308, 6.15116, 8.91563, 14.3041, 25.0499, 46.7087, 89.9348", \
            "5.84912, 7.33378, 10.1202, 15.5479, 26.2506, 47.6856, 90.865", \
            "7.28878, 9.32165, 12.6062, 18.0767, 28.8463, 50.1445, 93.1562", \
            "9.36563, 11.9768, 16.266, 23.024, 33.9865, 55.4424, 98.4129", \
            "12.3975, 15.7576, 21.2902, 30.1476, 43.8694, 65.8014, 108.894", \
            "16.8693, 21.2319, 28.4071, 39.881, 57.8891, 85.534, 129.61", \
            "23.5947, 29.335, 38.6916, 53.6189, 77.0086, 113.409, 169.005" \
          );
        }
        fall_transition (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.9954, 8.79073, 14.6666, 26.515, 50.1868, 97.5456, 192.148", \
            "7.13406, 9.64842, 15.0583, 26.5494, 50.1857, 97.517, 192.193", \
            "9.6339, 12.1108, 16.9273, 27.6726, 50.5424, 97.5376, 192.19", \
            "13.0582, 16.0277, 21.7208, 31.5649, 53.0404, 98.424, 192.15", \
            "20.3051, 23.632, 29.4995, 40.3899, 60.83, 103.609, 193.945", \
            "33.4876, 37.5837, 44.5767, 56.2868, 77.9608, 119.281, 204.362", \
            "58.0469, 63.0781, 72.0618, 86.5912, 110.497, 152.971, 235.743" \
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
        racorr_cell_rise_t0 : -643.4114296;
        racorr_cell_rise_a : 3624.147493;
        racorr_cell_rise_mu : -4.294444806;
        racorr_cell_rise_sigma : 0.01330292423;
        racorr_rise_transition_t0 : 34.15704735;
        racorr_rise_transition_a : 0.22069439;
        racorr_rise_transition_mu : 0.6641362741;
        racorr_rise_transition_sigma : 0.01175013119;
        racorr_cell_fall_t0 : -113.0422632;
        racorr_cell_fall_a : 276.6053382;
        racorr_cell_fall_mu : -0.6836955325;
        racorr_cell_fall_sigma : 0.0204458529;
        racorr_fall_transition_t0 : 37.18126457;
        racorr_fall_transition_a : 0.01293317923;
        racorr_fall_transition_mu : 0.7096816761;
        racorr_fall_transition_sigma : 0.01288448417;
        cell_rise (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.64116, 9.22965, 14.3424, 24.5116, 44.8409, 85.8325, 167.743", \
            "7.65829, 10.2171, 15.322, 25.4838, 45.7832, 86.4052, 168.319", \
            "9.42711, 12.2518, 17.3121, 27.431, 47.7187, 88.2032, 170.465", \
            "12.2175, 15.5533, 21.3208, 31.4969, 51.5966, 92.0513, 173.041", \
            "16.8871, 20.9859, 27.8786, 39.5351, 59.8896, 99.9671, 180.831", \
            "24.6731, 29.9309, 38.5353, 52.55, 75.9873, 116.682, 196.676", \
            "37.6371, 44.6089, 55.8599, 73.6158, 101.986, 148.959, 230.373", \
            "59.8338, 69.1425, 84.158, 107.569, 143.744, 200.841, 295.042" \
          );
        }
        rise_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.58281, 15.2553, 26.6508, 49.4749, 95.095, 186.403, 368.888", \
            "10.1243, 15.6041, 26.7663, 49.4898, 95.1074, 186.38, 369.003", \
            "11.7224, 16.7993, 27.6603, 49.8919, 95.1333, 186.383, 368.95", \
            "15.4911, 20.3424, 30.2678, 51.7121, 96.1113, 186.445, 369.007", \
            "23.7895, 28.0068, 37.2824, 57.2712, 100.002, 188.56, 369.318", \
            "39.0075, 43.9045, 52.7556, 71.4099, 111.219, 196.257, 373.442", \
            "68.6288, 73.72, 84.437, 102.686, 139.382, 219.105, 389.317", \
            "132.499, 134.083, 143.092, 164.849, 204.058, 275.769, 435.456" \
          );
        }
        cell_fall (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.64017, 10.2855, 15.4504, 25.6599, 46.1417, 87.3617, 169.791", \
            "9.01052, 11.6723, 16.8865, 27.1517, 47.5169, 88.4195, 170.834", \
            "11.8451, 14.5484, 19.7736, 30.1065, 50.5776, 91.268, 173.319", \
            "16.3294, 19.865, 25.6492, 35.9853, 56.5526, 97.4148, 178.663", \
            "23.296, 27.9287, 35.6174, 47.786, 68.4375, 109.429, 191.059", \
            "34.8078, 40.7442, 50.7216, 66.8705, 91.9421, 133.293, 215.208", \
            "54.6709, 62.3303, 75.1127, 96.0582, 129.312, 180.213, 263.093", \
            "90.2182, 100.171, 116.748, 143.619, 186.543, 254.012, 356.794" \
          );
        }
        fall_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.91027, 15.2019, 25.8336, 47.0818, 89.6323, 174.612, 344.678", \
            "10.1824, 15.3241, 25.8417, 47.1008, 89.6322, 174.658, 344.64", \
            "12.0875, 16.5285, 26.6451, 47.2366, 89.6179, 174.688, 344.768", \
            "16.615, 20.7567, 29.1848, 48.9369, 90.1608, 174.642, 344.71", \
            "25.5961, 29.6923, 37.7782, 54.7694, 94.3864, 175.871, 344.796", \
            "42.085, 47.1924, 55.8551, 72.7344, 104.96, 184.36, 347.392", \
            "73.0246, 79.8289, 91.1972, 109.848, 143.149, 206.61, 365.415", \
            "133.476, 140.963, 155.069, 178.54, 216.447, 273.863, 420.859" \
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
        racorr_cell_rise_t0 : -62.66751083;
        racorr_cell_rise_a : 160.5870138;
        racorr_cell_rise_mu : -0.971678932;
        racorr_cell_rise_sigma : 0.01511799191;
        racorr_rise_transition_t0 : 9.133681929;
        racorr_rise_transition_a : 1.572230967;
        racorr_rise_transition_mu : 0.475271059;
        racorr_rise_transition_sigma : 0.01563634465;
        racorr_cell_fall_t0 : -34.11314961;
        racorr_cell_fall_a : 77.63691864;
        racorr_cell_fall_mu : -0.4369191221;
        racorr_cell_fall_sigma : 0.01435113768;
        racorr_fall_transition_t0 : 9.955387246;
        racorr_fall_transition_a : 0.674020619;
        racorr_fall_transition_mu : 0.527939475;
        racorr_fall_transition_sigma : 0.01637556837;
        cell_rise (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.1384, 12.7246, 15.6104, 21.0874, 31.9644, 53.9147, 98.0641", \
            "12.467, 14.036, 16.8961, 22.3585, 33.2197, 55.0213, 98.7766", \
            "15.1537, 16.6908, 19.5001, 24.8634, 35.527, 57.0309, 100.413", \
            "19.3674, 20.9326, 23.751, 29.0544, 39.5351, 60.7588, 103.754", \
            "25.7411, 27.3779, 30.2237, 35.4582, 45.7914, 66.6068, 108.952", \
            "35.7503, 37.5204, 40.5217, 45.7933, 55.978, 76.4092, 117.97", \
            "51.955, 53.9185, 57.2366, 62.8105, 73.0826, 93.4632, 134.382" \
          );
        }
        rise_transition (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.52605, 9.39279, 15.292, 27.3663, 51.7879, 100.892, 199.397", \
            "6.51685, 9.39935, 15.3075, 27.3659, 51.7746, 100.907, 199.368", \
            "6.83296, 9.65744, 15.4779, 27.451, 51.8341, 100.94, 199.348", \
            "7.35941, 10.1515, 15.9345, 27.7832, 52.0518, 101.047, 199.399", \
            "8.43189, 10.9885, 16.5675, 28.2639, 52.3824, 101.282, 199.568", \
            "10.3448, 12.7065, 18.093, 29.4336, 53.1085, 101.748, 199.891", \
            "13.8248, 16.2759, 21.3753, 32.2607, 55.5682, 103.471, 201.071" \
          );
        }
        cell_fall (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.4707, 13.0383, 15.7704, 20.7689, 30.5263, 50.2561, 90.0129", \
            "12.8978, 14.4529, 17.1739, 22.1771, 31.9499, 51.5715, 91.0842", \
            "15.8686, 17.4003, 20.0929, 25.0394, 34.6827, 54.0439, 92.9931", \
            "20.8972, 22.488, 25.2354, 30.1559, 39.6516, 58.76, 97.4307", \
            "29.0132, 30.6949, 33.5382, 38.5115, 47.9354, 66.717, 104.885", \
            "42.9519, 44.7704, 47.8126, 52.9375, 62.3211, 80.7961, 118.245", \
            "67.586, 69.6102, 72.9994, 78.584, 88.2942, 106.818, 143.728" \
          );
        }
        fall_transition (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.02023, 8.41179, 13.3015, 23.3046, 43.6191, 84.6428, 167.021", \
            "6.00421, 8.41767, 13.3187, 23.2933, 43.6055, 84.633, 167.016", \
            "6.25383, 8.624, 13.4489, 23.3871, 43.6601, 84.6745, 167.045", \
            "6.9883, 9.29193, 14.0523, 23.8348, 43.9428, 84.7593, 167.113", \
            "8.45446, 10.5039, 14.9324, 24.4707, 44.4285, 85.1271, 167.25", \
            "10.6839, 12.5315, 16.261, 25.7355, 45.2622, 85.6654, 167.589", \
            "14.289, 16.0977, 19.9588, 28.7871, 47.9024, 87.4427, 168.648" \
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
