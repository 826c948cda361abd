library (racorr_R_late_ff_0p77v_0c) {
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
  lu_table_template (delay_template_7x7_0) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
  }
  lu_table_template (delay_template_7x7_1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
  }
  cell (INVx1_ASAP7_75t_R) {
    area : 0.04374;
    cell_leakage_power : 25.0799;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 37.2916;
      when : "(!A)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 12.8682;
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
        racorr_cell_rise_t0 : 2.661005319;
        racorr_cell_rise_a : 36.8416035;
        racorr_cell_rise_mu : 0.05239758895;
        racorr_cell_rise_sigma : 0.01045064266;
        racorr_rise_transition_t0 : 31.26619433;
        racorr_rise_transition_a : 1.569887555;
        racorr_rise_transition_mu : 0.5798282908;
        racorr_rise_transition_sigma : 0.01038220334;
        racorr_cell_fall_t0 : -8.747605935;
        racorr_cell_fall_a : 54.5221699;
        racorr_cell_fall_mu : -0.1333834699;
        racorr_cell_fall_sigma : 0.01112297579;
        racorr_fall_transition_t0 : 28.48227878;
        racorr_fall_transition_a : 1.207945918;
        racorr_fall_transition_mu : 0.5493875816;
        racorr_fall_transition_sigma : 0.01092098723;
        cell_rise (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "5.30085, 7.45263, 11.6073, 19.7682, 36.1124, 69.1893, 135.504", \
            "6.99295, 9.12229, 13.2893, 21.4405, 37.6047, 70.2791, 136.472", \
            "9.66302, 12.3934, 16.6464, 24.7682, 41.0695, 73.4168, 138.899", \
            "13.6341, 17.3504, 22.9148, 31.3464, 47.8749, 80.5483, 145.473", \
            "19.4911, 24.761, 32.6608, 44.1523, 61.8425, 94.5608, 159.306", \
            "28.4942, 35.8365, 47.0403, 63.4331, 87.1911, 122.06, 186.478", \
            "42.9622, 53.0965, 68.7171, 91.9918, 124.783, 171.408, 239.634" \
          );
        }
        rise_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "6.4648, 10.8872, 20.0475, 38.4347, 75.0238, 148.32, 294.798", \
            "7.31142, 11.3813, 20.0861, 38.1524, 74.7125, 147.934, 294.913", \
            "9.66048, 13.2678, 21.3002, 38.5258, 74.3692, 147.615, 294.851", \
            "13.5581, 17.9471, 25.2466, 41.1381, 75.4699, 147.507, 294.824", \
            "19.6105, 25.5113, 34.659, 49.5582, 81.3104, 149.511, 293.103", \
            "28.9101, 37.0188, 49.3171, 67.8188, 97.9825, 161.106, 297.223", \
            "43.6836, 54.6398, 71.5333, 96.5171, 134.113, 194.391, 319.757" \
          );
        }
        cell_fall (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "4.95329, 6.86963, 10.5668, 17.8411, 32.436, 61.9807, 121.223", \
            "6.52304, 8.47856, 12.194, 19.4506, 33.8777, 63.0537, 122.16", \
            "8.83966, 11.4527, 15.4177, 22.6415, 37.1931, 66.0534, 124.497", \
            "12.207, 15.7349, 21.0383, 28.9205, 43.6944, 72.8348, 130.72", \
            "16.9403, 21.9121, 29.427, 40.4208, 57.1022, 86.2779, 143.955", \
            "23.8131, 30.7908, 41.4361, 57.1075, 79.784, 112.635, 169.906", \
            "34.0487, 43.8733, 58.8909, 81.1533, 112.118, 156.48, 220.584" \
          );
        }
        fall_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "5.39276, 8.99446, 16.5641, 31.8409, 62.1971, 122.796, 244.331", \
            "6.24949, 9.57489, 16.7071, 31.5553, 61.8253, 122.528, 244.415", \
            "8.50841, 11.5287, 18.0193, 32.0279, 61.5478, 122.189, 244.284", \
            "11.8492, 15.7151, 22.0384, 34.9127, 62.911, 122.043, 244.373", \
            "17.3927, 22.4034, 30.3958, 43.3418, 69.1103, 125.039, 243.049", \
            "26.307, 33.0282, 43.449, 59.5942, 86.0384, 137.343, 248.459", \
            "40.8, 50.0616, 64.0919, 85.2632, 118.208, 171.043, 272.581" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.677795;
      rise_capacitance : 0.677587;
      fall_capacitance : 0.678003;
    }
  }
  cell (NAND2xp5_ASAP7_75t_R) {
    area : 0.05832;
    cell_leakage_power : 29.238;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 30.4635;
      when : "(!A * !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 37.1165;
      when : "(A * !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 32.2143;
      when : "(!A * B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 17.1576;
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
        racorr_cell_rise_t0 : -6.35373813;
        racorr_cell_rise_a : 49.33921015;
        racorr_cell_rise_mu : -0.08274013684;
        racorr_cell_rise_sigma : 0.01252779626;
        racorr_rise_transition_t0 : 25.89762263;
        racorr_rise_transition_a : 1.590053886;
        racorr_rise_transition_mu : 0.5607104365;
        racorr_rise_transition_sigma : 0.01117789829;
        racorr_cell_fall_t0 : -383.2789484;
        racorr_cell_fall_a : 2230.703554;
        racorr_cell_fall_mu : -4.408859852;
        racorr_cell_fall_sigma : 0.009035400933;
        racorr_fall_transition_t0 : 23.82122995;
        racorr_fall_transition_a : 1.834875857;
        racorr_fall_transition_mu : 0.5290119419;
        racorr_fall_transition_sigma : 0.009652366311;
        cell_rise (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.355, 7.99958, 11.171, 17.3818, 29.8503, 55.0798, 105.692", \
            "8.08329, 9.71943, 12.8969, 19.0935, 31.4177, 56.261, 106.439", \
            "11.2138, 13.1283, 16.3411, 22.4881, 34.95, 59.5869, 109.63", \
            "15.9114, 18.4316, 22.5907, 29.1735, 41.8823, 66.8264, 117.001", \
            "23.051, 26.5946, 32.4694, 41.634, 56.1944, 81.137, 130.908", \
            "34.2646, 39.2149, 47.477, 60.4913, 80.1931, 109.24, 158.28", \
            "52.8093, 59.7362, 71.202, 89.4444, 115.915, 154.963, 211.867" \
          );
        }
        rise_transition (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.54529, 10.9415, 17.9206, 31.8894, 59.775, 115.527, 226.843", \
            "8.15694, 11.3471, 17.958, 31.5623, 59.3011, 115.064, 226.847", \
            "10.2299, 13.077, 19.1716, 31.9972, 59.077, 114.614, 226.765", \
            "14.1801, 17.4631, 23.0884, 34.9446, 60.6299, 114.681, 226.822", \
            "20.4022, 24.8662, 32.0608, 43.7674, 67.3707, 118.148, 225.111", \
            "29.9273, 35.9562, 45.7361, 61.1133, 85.2765, 131.467, 231.043", \
            "44.6488, 52.8671, 66.2164, 87.1166, 118.544, 166.381, 256.769" \
          );
        }
        cell_fall (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.72862, 7.38278, 10.5785, 16.8856, 29.4906, 55.4096, 106.437", \
            "6.89988, 8.5766, 11.7986, 18.1221, 30.68, 56.7844, 107.113", \
            "8.66367, 10.6164, 14.0861, 20.3831, 33.066, 58.1604, 108.835", \
            "11.4361, 13.8135, 17.8295, 24.7199, 37.6191, 62.8635, 113.424", \
            "15.1084, 18.4505, 23.8331, 32.36, 46.8504, 72.4324, 122.829", \
            "20.1054, 24.8819, 32.5003, 44.1256, 61.9172, 90.6373, 141.183", \
            "27.3056, 34.0427, 44.8317, 61.2524, 84.5777, 119.788, 176.161" \
          );
        }
        fall_transition (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.51295, 9.83321, 16.5241, 29.9878, 56.8386, 110.496, 217.937", \
            "6.96189, 10.1616, 16.6617, 29.841, 56.6596, 110.292, 217.977", \
            "8.46396, 11.3446, 17.519, 30.4326, 56.7604, 110.235, 217.947", \
            "10.9568, 14.2307, 20.3471, 32.475, 58.0441, 110.812, 217.976", \
            "16.0999, 19.7086, 26.2674, 38.443, 62.3385, 113.171, 217.952", \
            "25.4307, 29.5756, 36.8402, 49.9221, 74.4802, 122.315, 222.739", \
            "40.6352, 46.074, 55.0232, 70.0698, 97.3973, 146.479, 241.181" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        racorr_cell_rise_t0 : -29.31656505;
        racorr_cell_rise_a : 97.66618619;
        racorr_cell_rise_mu : -0.4487798526;
        racorr_cell_rise_sigma : 0.01267555777;
        racorr_rise_transition_t0 : 26.64443367;
        racorr_rise_transition_a : 1.05625242;
        racorr_rise_transition_mu : 0.5830307068;
        racorr_rise_transition_sigma : 0.01216433568;
        racorr_cell_fall_t0 : -640.0081922;
        racorr_cell_fall_a : 6784.737201;
        racorr_cell_fall_mu : -9.062012978;
        racorr_cell_fall_sigma : 0.01026489047;
        racorr_fall_transition_t0 : 29.44406388;
        racorr_fall_transition_a : 0.506048907;
        racorr_fall_transition_mu : 0.6239956915;
        racorr_fall_transition_sigma : 0.007734668586;
        cell_rise (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.59542, 7.31746, 10.5776, 16.8887, 29.387, 54.6119, 105.246", \
            "7.28304, 8.9689, 12.2289, 18.5344, 30.9245, 55.8389, 106.062", \
            "10.0027, 12.1827, 15.5946, 21.8327, 34.3784, 59.0915, 109.2", \
            "14.115, 16.9908, 21.5204, 28.3986, 41.1959, 66.2443, 116.517", \
            "20.3405, 24.3918, 30.797, 40.4374, 55.4121, 80.4915, 130.346", \
            "30.2295, 35.8708, 44.9092, 58.6289, 78.966, 108.473, 157.646", \
            "46.5329, 54.4981, 67.1771, 86.5754, 113.995, 153.743, 211.083" \
          );
        }
        rise_transition (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.23469, 9.67978, 16.633, 30.5846, 58.4373, 114.151, 225.522", \
            "7.00454, 10.1027, 16.658, 30.2149, 58.0082, 113.734, 225.527", \
            "9.37672, 12.0041, 17.9467, 30.7162, 57.6399, 113.319, 225.436", \
            "13.1501, 16.6021, 22.1112, 33.6638, 59.2704, 113.242, 225.517", \
            "18.9878, 23.617, 31.0677, 42.8024, 66.1391, 116.802, 223.776", \
            "28.0297, 34.3882, 44.5064, 60.0802, 84.2471, 130.255, 229.71", \
            "42.4662, 51.0762, 64.7176, 86.0764, 117.678, 165.442, 255.489" \
          );
        }
        cell_fall (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.56593, 7.26012, 10.5103, 16.861, 29.5481, 55.1507, 106.465", \
            "7.06141, 8.74575, 12.006, 18.3514, 30.9248, 56.2284, 107.387", \
            "9.22957, 11.4917, 15.0323, 21.3263, 34.0251, 59.142, 110.089", \
            "12.3071, 15.286, 20.0052, 27.2259, 40.1178, 65.5119, 116.492", \
            "16.5805, 20.674, 27.2449, 37.2607, 52.8, 78.284, 128.903", \
            "22.6823, 28.3016, 37.3742, 51.3639, 72.4149, 103.181, 153.425", \
            "31.5939, 39.3776, 51.8971, 71.311, 99.4532, 140.9, 201.125" \
          );
        }
        fall_transition (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.47315, 9.7532, 16.4655, 29.992, 56.8396, 110.565, 217.937", \
            "7.3567, 10.3268, 16.6271, 29.7009, 56.4991, 110.245, 217.985", \
            "9.827, 12.3733, 18.0869, 30.3713, 56.2819, 109.927, 217.929", \
            "12.932, 16.5567, 22.3842, 33.565, 58.0392, 110.121, 217.962", \
            "18.381, 22.7952, 30.2084, 42.498, 65.2219, 113.941, 216.988", \
            "27.5191, 33.1763, 42.4248, 57.4184, 82.6153, 128.107, 223.954", \
            "42.7184, 50.2564, 62.2206, 81.1343, 112.034, 161.862, 251.333" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.534691;
      rise_capacitance : 0.54047;
      fall_capacitance : 0.528912;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.568058;
      rise_capacitance : 0.567945;
      fall_capacitance : 0.56817;
    }
  }
  cell (NOR2xp33_ASAP7_75t_R) {
    area : 0.05832;
    cell_leakage_power : 11.1612;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 25.3863;
      when : "(!A * !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 8.22865;
      when : "(A * !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 9.10404;
      when : "(!A * B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1.92585;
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
      capacitance : 0.357109;
      rise_capacitance : 0.356623;
      fall_capacitance : 0.357595;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.387193;
      rise_capacitance : 0.387303;
      fall_capacitance : 0.387083;
    }
  }
  cell (HB1xp67_ASAP7_75t_R) {
    area : 0.05832;
    cell_leakage_power : 25.5613;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 22.0598;
      when : "(!A)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 29.0629;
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
        racorr_cell_rise_t0 : -185.1104186;
        racorr_cell_rise_a : 540.931846;
        racorr_cell_rise_mu : -1.47736964;
        racorr_cell_rise_sigma : 0.01214450917;
        racorr_rise_transition_t0 : 13.76550758;
        racorr_rise_transition_a : 4.738667949;
        racorr_rise_transition_mu : 0.4614634928;
        racorr_rise_transition_sigma : 0.01265921578;
        racorr_cell_fall_t0 : -137.2235384;
        racorr_cell_fall_a : 360.318002;
        racorr_cell_fall_mu : -1.090904879;
        racorr_cell_fall_sigma : 0.01176932039;
        racorr_fall_transition_t0 : 15.53503055;
        racorr_fall_transition_a : 2.482572854;
        racorr_fall_transition_mu : 0.506102554;
        racorr_fall_transition_sigma : 0.01319812226;
        cell_rise (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "13.0098, 14.8464, 18.1388, 24.3457, 37.0049, 62.59, 113.15", \
            "14.7222, 16.5392, 19.8459, 26.0975, 38.6448, 63.6871, 113.623", \
            "18.0794, 19.8471, 23.0917, 29.2673, 41.628, 66.06, 115.369", \
            "23.3638, 25.1141, 28.3624, 34.5515, 47.0019, 71.6375, 120.604", \
            "31.5734, 33.3749, 36.6516, 42.8701, 55.3642, 80.0971, 129.348", \
            "44.1606, 46.1506, 49.5834, 55.8576, 67.8887, 92.3294, 141.181", \
            "64.0918, 66.4636, 70.35, 76.9506, 88.0898, 111.461, 159.182" \
          );
        }
        rise_transition (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.2834, 10.5501, 17.2475, 30.9507, 58.4556, 113.807, 224.812", \
            "7.24299, 10.5313, 17.1891, 30.8997, 58.405, 113.786, 224.808", \
            "7.3704, 10.5819, 17.2413, 30.8996, 58.3438, 113.727, 224.774", \
            "8.06226, 11.2533, 17.7271, 31.2799, 58.5546, 113.709, 224.784", \
            "9.42716, 12.3473, 18.572, 31.7562, 58.7874, 113.876, 224.981", \
            "11.6701, 14.4531, 20.0781, 32.5672, 59.1483, 114.19, 225.11", \
            "15.1299, 18.111, 23.2022, 34.727, 60.444, 114.734, 225.601" \
          );
        }
        cell_fall (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "13.5506, 15.315, 18.3824, 24.0026, 35.3063, 58.2283, 103.456", \
            "15.2922, 17.0451, 20.132, 25.8006, 37.0548, 59.5493, 104.171", \
            "18.8213, 20.5402, 23.5965, 29.2278, 40.3558, 62.2282, 106.249", \
            "24.6577, 26.4093, 29.5053, 35.1464, 46.3517, 68.3227, 112.015", \
            "33.8677, 35.7335, 38.9561, 44.7443, 56.0501, 78.2249, 122.244", \
            "48.1384, 50.2143, 53.7056, 59.6971, 70.7287, 92.6615, 136.371", \
            "71.2049, 73.6559, 77.6266, 84.117, 94.5807, 115.621, 158.308" \
          );
        }
        fall_transition (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.7016, 9.48374, 14.9756, 26.1929, 48.8521, 94.6955, 186.762", \
            "6.66892, 9.40421, 14.9063, 26.1618, 48.7959, 94.6845, 186.68", \
            "6.70361, 9.45482, 14.9566, 26.2009, 48.8432, 94.7121, 186.807", \
            "7.48652, 10.1677, 15.5172, 26.603, 49.0182, 94.694, 186.847", \
            "9.14013, 11.7165, 16.7857, 27.4026, 49.6065, 95.2419, 186.992", \
            "11.7059, 14.1362, 18.872, 28.7433, 50.4332, 95.6133, 187.386", \
            "15.4002, 17.9696, 22.4306, 31.4177, 52.1, 96.5913, 187.886" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.334399;
      rise_capacitance : 0.334775;
      fall_capacitance : 0.334022;
    }
  }
}
