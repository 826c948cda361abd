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
            "13.7973, 18.9453, 28.9676, 48.6908, 88.0671, 166.806, 323.861", \
            "14.1711, 19.3713, 29.5415, 49.5214, 88.9761, 167.65, 324.89", \
            "15.4821, 20.6321, 30.8549, 51.079, 90.6922, 169.33, 326.211", \
            "18.2738, 23.8274, 33.9719, 54.2887, 93.9266, 172.688, 329.154", \
            "21.5475, 28.6881, 40.786, 61.3388, 100.513, 179.061, 335.425", \
            "24.4973, 33.441, 48.4629, 73.2225, 112.91, 191.173, 348.568", \
            "25.9396, 37.5359, 56.5485, 87.5713, 136.489, 217.162, 375.041", \
            "21.822, 37.5078, 62.4159, 101.971, 165.001, 265.976, 430.889", \
            "2.76564, 24.8202, 58.7118, 110.873, 195.077, 326.873, 535.748" \
          );
        }
        rise_transition (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "25.3134, 36.6607, 59.3463, 104.667, 195.436, 376.87, 739.522", \
            "25.432, 36.852, 59.6225, 105.058, 195.926, 377.345, 739.505", \
            "26.9791, 37.7286, 59.9076, 105.454, 196.411, 377.82, 739.532", \
            "31.3326, 41.4916, 62.6551, 106.557, 196.909, 378.286, 739.535", \
            "41.0787, 50.2831, 70.3938, 112.325, 199.452, 378.766, 739.525", \
            "51.4587, 64.5887, 87.483, 128.637, 212.453, 386.466, 744.614", \
            "71.2868, 86.8096, 114.405, 163.254, 244.977, 412.46, 759.762", \
            "106.424, 126.24, 160.037, 218.571, 311.975, 477.136, 811.453", \
            "168.883, 195.472, 239.78, 313.366, 422.178, 609.009, 939.845" \
          );
        }
        cell_fall (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.62381, 8.62156, 12.524, 20.2086, 35.6287, 66.6586, 128.548", \
            "7.55903, 9.69713, 13.6491, 21.4169, 36.7518, 67.6552, 129.566", \
            "9.41032, 11.8852, 15.8199, 23.6409, 39.004, 69.7207, 131.187", \
            "11.0178, 14.4629, 19.485, 27.6767, 43.6075, 74.5049, 135.691", \
            "11.7627, 16.438, 24.0067, 35.3808, 52.706, 83.5002, 144.793", \
            "10.2351, 16.6749, 27.17, 42.9446, 66.2232, 99.5896, 163.292", \
            "2.5171, 11.3024, 25.7696, 47.5542, 80.4451, 128.542, 199.994", \
            "-18.0661, -6.12518, 13.6587, 43.6095, 89.1873, 156.313, 252.724", \
            "-67.4979, -51.548, -24.9662, 15.6121, 78.1201, 171.895, 306.119" \
          );
        }
        fall_transition (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.1973, 12.3181, 20.5638, 37.0474, 70.0003, 135.968, 267.768", \
            "8.6398, 12.6789, 21.0473, 37.8798, 71.1175, 137.031, 268.074", \
            "10.583, 14.3363, 22.2827, 38.9302, 72.1923, 138.215, 268.205", \
            "15.5942, 19.1151, 26.3312, 42.0876, 74.0861, 139.297, 268.583", \
            "24.182, 28.8161, 36.8177, 51.1794, 80.6268, 142.532, 268.75", \
            "37.5446, 43.6716, 53.7742, 70.4449, 97.5116, 155.871, 280.657", \
            "60.0559, 68.8455, 82.6032, 104.098, 136.658, 192.293, 311.781", \
            "98.0404, 111.327, 131.443, 161.383, 204.88, 273.641, 390.674", \
            "163.52, 183.846, 214.292, 258.717, 321.711, 415.492, 562.721" \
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
            "15.3498, 20.4015, 30.3482, 50.0297, 89.4256, 168.168, 325.176", \
            "15.7913, 20.9153, 30.9947, 50.901, 90.371, 169.017, 326.439", \
            "16.6269, 21.7789, 31.9733, 52.1405, 91.7699, 170.555, 327.567", \
            "18.1551, 23.7713, 33.9906, 54.3433, 94.0712, 173.059, 330.099", \
            "19.8403, 26.5553, 38.3756, 59.193, 98.6472, 177.576, 334.757", \
            "21.2511, 29.3388, 43.1639, 66.9043, 107.05, 185.744, 343.753", \
            "20.3053, 30.7084, 47.8606, 76.1995, 122.81, 203.897, 362.236", \
            "11.7565, 25.7812, 48.2048, 83.9374, 141.61, 237.216, 402.104", \
            "-15.738, 3.8301, 34.2423, 81.3399, 157.946, 278.282, 475.111" \
          );
        }
        rise_transition (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "25.329, 36.6529, 59.3382, 104.665, 195.356, 376.801, 739.525", \
            "25.5286, 36.8165, 59.4654, 104.665, 195.348, 376.795, 739.479", \
            "26.7238, 37.5438, 59.6642, 104.661, 195.351, 376.79, 739.504", \
            "30.4684, 40.8612, 62.2684, 106.071, 195.801, 377.209, 739.514", \
            "39.6031, 49.1516, 69.0335, 111.054, 198.258, 377.637, 739.525", \
            "52.256, 64.2589, 85.6623, 125.376, 209.503, 384.533, 741.469", \
            "74.8743, 89.0943, 113.018, 157.186, 237.749, 405.618, 752.119", \
            "109.415, 127.244, 156.661, 208.908, 299.687, 462.733, 797.898", \
            "170.136, 193.482, 232.97, 299.76, 406.94, 584.577, 911.053" \
          );
        }
        cell_fall (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.12757, 9.1056, 12.9989, 20.7077, 36.2049, 67.246, 129.142", \
            "7.97535, 10.0014, 13.982, 21.8167, 37.267, 68.2883, 130.444", \
            "9.7173, 11.8318, 15.9065, 23.927, 39.4995, 70.4091, 132.406", \
            "11.8949, 14.9198, 19.8052, 28.0821, 43.7289, 74.8388, 136.593", \
            "13.7811, 18.2115, 25.2806, 36.177, 52.0929, 83.2669, 145.339", \
            "13.9247, 20.0025, 29.7337, 44.7615, 65.8953, 98.4023, 160.951", \
            "9.52795, 17.787, 31.0488, 51.6325, 81.4071, 125.476, 191.871", \
            "-5.6059, 5.40792, 23.2086, 51.0704, 93.3033, 155.811, 247.002", \
            "-44.579, -30.2528, -6.86206, 30.1414, 90.7405, 180.131, 310.296" \
          );
        }
        fall_transition (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.71159, 13.8528, 22.1355, 38.6607, 71.7939, 137.932, 270.211", \
            "10.2277, 14.3055, 22.6448, 39.5495, 72.8866, 139.074, 270.523", \
            "12.1547, 15.9723, 23.9796, 40.6811, 73.9931, 140.221, 270.723", \
            "17.249, 20.7284, 28.0831, 43.9294, 75.9724, 141.33, 271.061", \
            "26.3574, 30.7887, 38.5319, 53.0315, 82.5111, 144.53, 271.256", \
            "40.2526, 46.056, 55.8091, 72.1687, 99.2127, 157.836, 283.03", \
            "63.7596, 71.9708, 85.0886, 106.049, 138.166, 194.036, 314.351", \
            "103.802, 116.213, 135.181, 163.9, 206.605, 275.225, 392.977", \
            "173.461, 192.671, 221.337, 263.431, 324.685, 417.353, 565.344" \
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
            "15.9184, 20.9902, 30.9659, 50.6826, 90.0766, 168.9, 325.861", \
            "16.3476, 21.4904, 31.5998, 51.5293, 90.994, 169.565, 327.219", \
            "16.9574, 22.133, 32.3534, 52.5429, 92.2094, 170.972, 327.954", \
            "17.6964, 23.2127, 33.4614, 53.8381, 93.6391, 172.734, 329.978", \
            "17.7491, 24.1158, 35.6062, 56.4362, 96.0108, 175.118, 332.738", \
            "16.6352, 24.0628, 36.9965, 59.9179, 100.164, 178.931, 337.165", \
            "11.8777, 21.2194, 36.7692, 62.9717, 107.872, 188.831, 346.925", \
            "-3.41335, 9.02759, 29.0755, 61.3326, 114.749, 206.328, 370.368", \
            "-43.4018, -26.2954, 0.584581, 42.5898, 112.358, 223.498, 411.283" \
          );
        }
        rise_transition (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "25.3292, 36.6517, 59.3339, 104.665, 195.357, 376.805, 739.524", \
            "25.4607, 36.7562, 59.4161, 104.659, 195.356, 376.789, 739.455", \
            "26.1698, 37.1555, 59.5353, 104.664, 195.353, 376.774, 739.476", \
            "28.9778, 39.6405, 61.4501, 105.705, 195.693, 377.102, 739.496", \
            "36.6319, 46.5216, 66.8672, 109.579, 197.701, 377.524, 739.518", \
            "49.3829, 60.4362, 81.2572, 121.943, 207.176, 383.607, 741.349", \
            "72.2878, 85.1414, 107.758, 151.232, 231.974, 401.639, 750.786", \
            "106.99, 122.922, 149.845, 198.952, 287.525, 450.87, 790.594", \
            "170.268, 190.267, 225.099, 285.962, 389.28, 561.77, 890.947" \
          );
        }
        cell_fall (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.40276, 9.4665, 13.4572, 21.2681, 36.8316, 67.9203, 129.862", \
            "8.25545, 10.3629, 14.4341, 22.3658, 37.8684, 68.9433, 131.13", \
            "10.0698, 12.2162, 16.3827, 24.49, 40.1077, 71.0453, 133.081", \
            "12.6521, 15.5805, 20.3593, 28.6851, 44.3656, 75.4947, 137.245", \
            "15.2269, 19.4668, 26.308, 36.9701, 52.7932, 83.962, 145.994", \
            "16.6112, 22.3491, 31.6595, 46.2611, 66.9734, 99.2735, 161.737", \
            "14.797, 22.4332, 34.9131, 54.6589, 83.5572, 126.947, 192.928", \
            "5.25039, 15.1942, 31.5775, 57.7878, 98.1182, 158.981, 248.934", \
            "-21.5813, -9.08657, 11.849, 45.8315, 102.53, 188.053, 314.955" \
          );
        }
        fall_transition (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.2014, 15.3604, 23.6405, 40.1754, 73.2377, 139.428, 271.787", \
            "11.971, 15.9724, 24.0708, 40.4463, 73.2854, 139.506, 271.721", \
            "14.1864, 17.8216, 25.3881, 40.9758, 73.3263, 139.522, 271.793", \
            "19.1437, 22.5434, 29.6643, 44.9223, 75.9615, 141.292, 272.348", \
            "28.3527, 32.8974, 40.3424, 54.7414, 83.0861, 145.208, 272.869", \
            "43.0481, 48.9342, 58.6326, 75.0426, 102.535, 160.558, 283.892", \
            "68.3103, 76.4522, 89.8928, 111.644, 146.453, 199.712, 314.524", \
            "110.451, 122.001, 140.693, 169.253, 214.006, 279.752, 393.466", \
            "184.23, 201.003, 228.449, 268.64, 329.958, 420.527, 567.215" \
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
            "7.08074, 10.5853, 17.4213, 30.9086, 58.066, 112.48, 221.023", \
            "8.03526, 11.5582, 18.4967, 32.1826, 59.3122, 113.601, 222.153", \
            "10.0394, 13.6186, 20.6176, 34.5152, 61.7786, 115.849, 223.917", \
            "12.539, 17.4678, 24.9999, 39.0732, 66.3671, 120.527, 227.883", \
            "14.9945, 21.7012, 32.0128, 47.4127, 74.7686, 129.514, 238.457", \
            "16.9156, 25.949, 39.9912, 61.185, 91.798, 147.084, 257.765", \
            "16.6379, 28.9277, 47.9144, 76.8339, 119.764, 182.674, 295.276", \
            "10.2455, 27.3182, 53.3041, 92.544, 152.592, 241.499, 371.223" \
          );
        }
        rise_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "10.7286, 18.4989, 34.028, 65.0797, 127.198, 251.432, 499.828", \
            "11.4846, 18.955, 34.4386, 65.4406, 127.653, 251.884, 499.842", \
            "13.8794, 20.7835, 35.4586, 65.7946, 128.142, 252.306, 499.841", \
            "19.6469, 25.6683, 39.1522, 67.7895, 128.767, 252.804, 499.83", \
            "27.7013, 35.7641, 48.6232, 75.8035, 134.214, 256.398, 504.797", \
            "40.3127, 51.2468, 68.4696, 95.5476, 150.263, 267.013, 510.811", \
            "61.1134, 75.8636, 99.3154, 135.769, 189.639, 298.803, 531.386", \
            "96.6382, 116.896, 148.893, 198.904, 269.093, 376.74, 593.685" \
          );
        }
        cell_fall (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "5.90915, 8.61499, 13.9047, 24.3606, 45.4653, 87.784, 172.174", \
            "6.85138, 9.59575, 14.9872, 25.6341, 46.6883, 88.8857, 173.323", \
            "8.55219, 11.6219, 17.1182, 28.0005, 49.162, 91.1326, 175.139", \
            "10.3916, 14.8218, 21.4628, 32.6301, 53.7973, 95.8339, 179.152", \
            "11.8275, 17.9389, 27.155, 40.7136, 62.0179, 104.5, 189.019", \
            "11.7264, 20.1341, 32.8549, 51.6653, 78.2851, 121.541, 207.514", \
            "7.4169, 18.9338, 36.4218, 62.3959, 100.349, 155.261, 243.745", \
            "-6.88976, 8.86317, 32.7771, 68.4546, 123.041, 201.992, 315.651" \
          );
        }
        fall_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "7.78182, 13.3889, 24.5892, 46.9461, 91.7596, 181.42, 360.686", \
            "8.57905, 13.8988, 24.9678, 47.3689, 92.3333, 181.922, 360.768", \
            "10.9758, 15.7898, 26.1983, 47.8946, 92.8561, 182.549, 360.7", \
            "16.2364, 20.8274, 30.128, 50.3861, 93.8645, 183.049, 360.744", \
            "23.8447, 29.9213, 39.7634, 58.4742, 99.6541, 186.812, 366.311", \
            "36.5323, 44.7473, 57.7472, 78.5222, 116.318, 198.842, 374.077", \
            "57.8143, 69.6252, 87.5431, 115.349, 156.727, 232.778, 398.655", \
            "94.2243, 111.818, 137.967, 176.913, 230.367, 314.217, 467.797" \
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
            "7.87475, 10.4276, 15.4492, 25.3606, 45.3046, 85.2432, 164.849", \
            "8.79295, 11.3839, 16.4998, 26.5985, 46.518, 86.3396, 165.97", \
            "10.8056, 13.4033, 18.5844, 28.8712, 48.882, 88.5462, 167.754", \
            "13.8044, 17.2714, 22.9273, 33.3567, 53.3155, 93.0144, 171.643", \
            "17.0755, 21.7093, 29.3869, 41.4795, 61.3801, 101.421, 181.22", \
            "20.6734, 26.7803, 36.9798, 53.3412, 77.6605, 118.128, 199.027", \
            "23.9656, 32.1037, 45.562, 67.2412, 100.766, 151.609, 234.436", \
            "25.0995, 36.211, 54.2321, 82.9167, 128.794, 199.354, 305.19" \
          );
        }
        rise_transition (delay_template_8x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.7932, 17.5143, 28.9567, 51.8462, 97.5641, 189.012, 371.781", \
            "12.559, 18.1031, 29.4719, 52.323, 98.1614, 189.567, 371.821", \
            "14.8508, 20.0058, 30.7751, 52.937, 98.7833, 190.13, 371.779", \
            "20.393, 24.9184, 34.7456, 55.5384, 99.9381, 190.735, 371.777", \
            "28.6773, 34.5169, 44.2511, 64.1237, 106.618, 195.551, 377.766", \
            "41.3249, 49.4334, 62.8621, 84.3299, 124.137, 208.962, 387.142", \
            "62.1545, 73.4276, 91.982, 121.936, 164.724, 244.298, 413.959", \
            "98.0034, 114.119, 140.073, 181.482, 238.267, 325.343, 483.909" \
          );
        }
        cell_fall (delay_template_8x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.14139, 9.50032, 14.1413, 23.3758, 41.822, 78.902, 152.737", \
            "7.6644, 10.0767, 14.8357, 24.2237, 42.7343, 79.6045, 153.655", \
            "8.41186, 11.1158, 15.9885, 25.6036, 44.2434, 81.2133, 154.882", \
            "8.91644, 12.3477, 18.1413, 28.2183, 46.8996, 84.0502, 157.787", \
            "8.45319, 12.9728, 20.1872, 31.9304, 51.1832, 88.5186, 162.96", \
            "5.06557, 11.1924, 20.7811, 35.6034, 58.5173, 97.5047, 172.722", \
            "-5.15055, 3.12157, 16.0693, 35.8073, 65.7574, 112.801, 192.113", \
            "-30.8553, -19.7086, -2.23443, 24.4169, 66.4162, 128.759, 225.57" \
          );
        }
        fall_transition (delay_template_8x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.57967, 14.6954, 24.9271, 45.3634, 86.3085, 168.221, 331.929", \
            "10.0481, 15.0418, 25.1639, 45.5934, 86.6016, 168.463, 331.978", \
            "11.5613, 16.2943, 26.1165, 46.0814, 86.9038, 168.738, 331.919", \
            "15.5057, 19.99, 28.932, 47.9966, 87.9752, 169.036, 331.939", \
            "22.223, 27.049, 36.2998, 54.077, 92.3288, 172.305, 335.073", \
            "34.7754, 40.4289, 50.6427, 69.4971, 105.18, 181.6, 341.969", \
            "55.7816, 63.6457, 76.6671, 98.7101, 136.477, 208.329, 361.752", \
            "91.4145, 103.081, 121.69, 151, 194.767, 271.368, 416.658" \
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
            "7.22889, 9.87851, 14.9806, 24.9391, 44.9127, 84.8436, 164.453", \
            "8.05729, 10.7317, 15.9467, 26.1291, 46.1183, 85.9826, 165.59", \
            "9.9389, 12.6411, 17.9132, 28.3169, 48.4294, 88.1596, 167.392", \
            "12.2313, 16.0876, 22.1318, 32.7128, 52.79, 92.5807, 171.246", \
            "14.559, 19.7143, 27.9665, 40.6129, 60.6725, 100.82, 180.707", \
            "16.5305, 23.4135, 34.4489, 51.6158, 76.5691, 117.288, 198.343", \
            "16.6606, 25.9839, 40.7877, 63.7904, 98.4562, 150.197, 233.463", \
            "11.4166, 24.2987, 44.4504, 75.4131, 123.619, 196.15, 303.487" \
          );
        }
        rise_transition (delay_template_8x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.0329, 15.7478, 27.1701, 50.0055, 95.6995, 187.075, 369.78", \
            "10.6592, 16.176, 27.6262, 50.4672, 96.3009, 187.666, 369.803", \
            "13.0412, 18.0663, 28.7933, 51.0091, 96.8786, 188.246, 369.789", \
            "18.9223, 23.1247, 32.8029, 53.5851, 97.9853, 188.801, 369.792", \
            "26.6003, 32.786, 42.5689, 62.2238, 104.569, 193.588, 375.837", \
            "38.867, 47.2893, 61.1166, 82.8529, 122.237, 206.946, 385.108", \
            "59.3621, 71.0188, 89.9301, 120.346, 163.501, 242.519, 411.935", \
            "94.4963, 111.18, 137.774, 179.902, 237.178, 324.577, 482.499" \
          );
        }
        cell_fall (delay_template_8x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.84712, 9.24807, 13.9217, 23.1253, 41.6324, 78.6471, 152.531", \
            "7.60167, 10.0456, 14.8238, 24.203, 42.6693, 79.6125, 153.475", \
            "9.06164, 11.7866, 16.6568, 26.2493, 44.8023, 81.5881, 155.135", \
            "10.4464, 14.3062, 20.4053, 30.3238, 48.8539, 85.6963, 158.789", \
            "11.1414, 16.3217, 24.5023, 37.0537, 56.019, 93.1042, 166.965", \
            "9.70915, 16.7111, 27.7345, 44.6393, 69.3183, 107.895, 182.74", \
            "2.83964, 12.3472, 27.2375, 50.0536, 84.238, 135.204, 214.101", \
            "-16.56, -3.6218, 16.5456, 47.3764, 95.4711, 166.736, 272.087" \
          );
        }
        fall_transition (delay_template_8x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.57284, 14.6927, 24.9324, 45.3769, 86.3266, 168.245, 331.933", \
            "10.1666, 15.0514, 25.2003, 45.7603, 86.816, 168.678, 331.996", \
            "12.4745, 16.9246, 26.4371, 46.3304, 87.3147, 169.165, 331.922", \
            "17.7254, 21.9553, 30.5409, 49.2086, 88.5543, 169.677, 331.947", \
            "24.6991, 30.3651, 40.2384, 57.5628, 94.6227, 173.241, 336.156", \
            "37.118, 44.3207, 56.4109, 76.9376, 111.994, 186.327, 344.478", \
            "58.3776, 68.4521, 84.4113, 110.127, 150.578, 222.008, 372.036", \
            "95.1821, 109.979, 132.733, 167.554, 217.599, 299.842, 445.57" \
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
            "11.0321, 15.8816, 25.5435, 44.8132, 83.5882, 160.869, 314.982", \
            "11.5822, 16.5243, 26.2578, 45.6606, 84.6182, 161.93, 316.338", \
            "12.4556, 17.4875, 27.4356, 47.086, 85.899, 163.853, 317.806", \
            "13.377, 19.2416, 29.481, 49.5959, 88.4194, 165.782, 321.13", \
            "13.312, 20.7718, 33.2033, 54.3621, 93.213, 170.433, 324.338", \
            "10.1026, 19.6326, 35.0171, 60.1506, 100.376, 178.081, 333.049", \
            "-0.659647, 12.0521, 31.9258, 63.2205, 111.835, 193.507, 350.639", \
            "-29.3541, -11.7882, 14.9734, 55.7146, 118.285, 218.447, 385.545", \
            "-97.773, -72.9135, -35.9348, 19.1113, 105.078, 236.02, 443.515" \
          );
        }
        rise_transition (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "18.1502, 29.2933, 51.62, 96.1868, 185.488, 363.977, 720.859", \
            "18.4664, 29.5256, 51.8211, 96.2304, 185.568, 364.004, 720.709", \
            "19.9102, 30.4779, 52.2325, 96.2487, 185.451, 363.989, 720.893", \
            "24.0762, 34.0503, 55.1049, 97.9764, 186.316, 364.655, 720.867", \
            "33.1985, 43.2605, 62.374, 103.343, 189.181, 365.754, 720.971", \
            "47.2351, 59.2487, 80.0969, 119.055, 201.83, 374.301, 724.735", \
            "70.9897, 86.503, 111.31, 155.111, 232.893, 397.468, 737.053", \
            "106.8, 127.824, 159.875, 213.89, 303.248, 460.23, 788.131", \
            "168.268, 197.465, 242.708, 315.127, 425.892, 599.058, 913.599" \
          );
        }
        cell_fall (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.11561, 12.8276, 20.1768, 34.9428, 64.6736, 123.823, 241.703", \
            "9.86249, 13.6693, 21.1384, 35.9989, 65.7128, 125.238, 243.348", \
            "11.4473, 15.355, 23.044, 38.2065, 67.6873, 126.941, 245.348", \
            "14.3004, 18.8616, 26.7936, 42.4243, 71.8976, 130.513, 248.013", \
            "17.5562, 24.0258, 34.2559, 50.7683, 80.0792, 138.319, 254.218", \
            "20.089, 28.7176, 42.4562, 63.6334, 93.8136, 152.615, 269.657", \
            "20.5095, 31.9405, 50.1372, 78.4089, 118.605, 180.713, 300.076", \
            "15.0899, 30.0929, 54.0034, 91.2901, 147.122, 231.485, 359.985", \
            "-4.31685, 15.0329, 46.1384, 94.7268, 173.582, 292.26, 469.407" \
          );
        }
        fall_transition (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "14.13, 22.0719, 37.9318, 69.7391, 133.294, 260.155, 514.161", \
            "14.7654, 22.7399, 38.8198, 70.9143, 134.759, 261.769, 514.099", \
            "16.6765, 24.2466, 39.9799, 72.1034, 136.277, 263.161, 514.442", \
            "21.584, 28.4287, 43.202, 74.2315, 137.765, 264.684, 514.174", \
            "31.8483, 38.7157, 51.8838, 80.5659, 141.64, 266.082, 514.33", \
            "45.854, 54.9469, 70.1476, 97.154, 155.071, 277.874, 531.337", \
            "69.1763, 81.6436, 102.007, 135.225, 190.14, 307.455, 559.567", \
            "108.525, 126.929, 155.706, 200.481, 267.609, 381.449, 624.397", \
            "176.233, 205.209, 247.694, 312.634, 401.178, 541.789, 781.852" \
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
            "10.7798, 15.6949, 25.3757, 44.6525, 83.3964, 160.644, 314.792", \
            "11.3422, 16.352, 26.1441, 45.5348, 84.5746, 161.786, 316.074", \
            "12.7173, 17.7809, 27.7513, 47.4108, 86.0384, 163.394, 317.766", \
            "14.8297, 20.8987, 31.0328, 51.0945, 89.7161, 166.568, 320.388", \
            "16.3794, 24.5802, 37.5511, 58.4693, 96.9702, 173.573, 326.048", \
            "15.1193, 25.9182, 42.9968, 69.454, 109.068, 186.288, 340.247", \
            "7.46069, 21.9706, 44.5564, 79.5348, 130.861, 211.656, 368.328", \
            "-15.6523, 4.46814, 34.981, 81.4208, 151.282, 257.629, 423.853", \
            "-73.7927, -44.9483, -2.43065, 60.5493, 157.639, 304.163, 525.687" \
          );
        }
        rise_transition (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "18.155, 29.3209, 51.6425, 96.1885, 185.39, 363.881, 720.863", \
            "18.4617, 29.6997, 52.1426, 96.8475, 186.333, 364.79, 720.792", \
            "20.5375, 31.004, 52.8018, 97.4656, 187.12, 365.573, 721.049", \
            "25.7614, 35.3351, 55.9572, 99.0872, 188.006, 366.399, 720.903", \
            "35.7772, 45.8475, 64.7941, 105.318, 191.199, 367.393, 720.929", \
            "48.7645, 62.0463, 84.6322, 123.734, 205.39, 377.192, 730.102", \
            "70.8652, 88.0095, 116.485, 164.055, 242.392, 406.081, 749.862", \
            "108.632, 131.878, 169.266, 230.797, 321.969, 480.182, 807.586", \
            "174.136, 207.412, 259.18, 341.758, 454.749, 638.175, 955.59" \
          );
        }
        cell_fall (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.73813, 12.5236, 19.9208, 34.6779, 64.38, 123.534, 241.399", \
            "9.37592, 13.2732, 20.8315, 35.7386, 65.5026, 124.972, 243.084", \
            "10.8292, 14.8293, 22.623, 37.8876, 67.4392, 126.755, 245.137", \
            "13.1867, 18.1279, 26.2187, 42.0142, 71.5849, 130.281, 247.818", \
            "15.488, 22.5292, 33.3382, 50.2348, 79.6741, 138.011, 253.964", \
            "16.3554, 25.8225, 40.4118, 62.4056, 92.9814, 151.967, 269.187", \
            "13.4198, 26.193, 45.8405, 75.4482, 116.656, 179.415, 299.235", \
            "0.864806, 18.1011, 44.4526, 84.1685, 142.309, 228.512, 358.431", \
            "-33.4739, -10.665, 24.3995, 77.4228, 161.454, 284.724, 465.823" \
          );
        }
        fall_transition (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.1725, 20.1118, 36.0061, 67.738, 131.207, 258.125, 511.967", \
            "12.637, 20.7197, 36.8575, 68.8884, 132.664, 259.673, 512.068", \
            "14.4764, 22.0319, 37.857, 70.0105, 134.164, 261.001, 512.259", \
            "19.4809, 26.1641, 40.9273, 71.9748, 135.583, 262.519, 511.972", \
            "29.3631, 36.6654, 49.6312, 78.2799, 139.256, 263.853, 512.154", \
            "43.0997, 52.5482, 68.2227, 94.9665, 152.838, 275.64, 528.991", \
            "65.9092, 78.9558, 99.7153, 133.394, 188.35, 305.3, 556.911", \
            "103.836, 123.302, 152.926, 198.744, 266.4, 379.804, 621.747", \
            "168.673, 198.56, 242.811, 309.888, 399.562, 541.107, 779.316" \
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
            "15.9334, 18.902, 24.3061, 34.6493, 54.8448, 95.375, 175.984", \
            "16.6949, 19.71, 25.1893, 35.6453, 55.8423, 96.264, 176.942", \
            "18.3077, 21.3804, 26.9523, 37.5781, 57.8242, 97.9244, 177.849", \
            "21.0592, 24.2759, 29.9841, 40.7788, 61.0338, 101.091, 180.457", \
            "23.01, 26.428, 32.2823, 43.1353, 63.458, 103.952, 184.31", \
            "22.771, 26.5628, 32.6804, 43.556, 64.2694, 105.152, 186.525", \
            "16.0853, 20.5315, 27.3044, 38.5568, 60.3968, 102.422, 185.15", \
            "-6.43702, -1.09197, 6.84021, 19.0963, 44.2421, 89.7023, 175.94" \
          );
        }
        rise_transition (delay_template_8x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.7391, 17.1058, 28.111, 50.3758, 95.7351, 186.746, 368.895", \
            "11.9013, 17.2661, 28.2386, 50.4056, 95.7616, 186.792, 368.923", \
            "12.0993, 17.4605, 28.3848, 50.4436, 95.7884, 186.833, 368.841", \
            "12.9566, 18.1433, 28.8372, 50.6232, 95.9063, 186.887, 368.881", \
            "14.7132, 19.7532, 30.2355, 51.9737, 97.0941, 187.894, 369.128", \
            "17.6568, 22.46, 32.5778, 54.033, 98.7604, 189.216, 369.603", \
            "22.4148, 27.2052, 36.919, 57.7619, 101.738, 191.331, 370.457", \
            "29.876, 35.059, 44.6849, 64.933, 107.741, 196.008, 373.227" \
          );
        }
        cell_fall (delay_template_8x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "17.2048, 19.8745, 24.4413, 32.7207, 48.467, 80.0246, 143.134", \
            "18.0553, 20.7614, 25.3935, 33.7715, 49.5232, 81.0517, 144.249", \
            "19.8812, 22.6345, 27.352, 35.8874, 51.7692, 83.1913, 145.782", \
            "23.4526, 26.2865, 31.1015, 39.7557, 55.5567, 86.7854, 148.761", \
            "26.6176, 29.7197, 34.8107, 43.6703, 59.567, 91.1086, 153.653", \
            "28.4109, 31.8655, 37.3397, 46.4761, 62.8146, 94.786, 158.235", \
            "25.8991, 29.8976, 36.0344, 45.7991, 63.2225, 96.0904, 160.754", \
            "11.9958, 16.8154, 24.0267, 35.0253, 55.5753, 91.3778, 158.815" \
          );
        }
        fall_transition (delay_template_8x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.3018, 14.241, 22.1388, 38.1157, 70.5597, 136.085, 267.461", \
            "10.5266, 14.4647, 22.3109, 38.1736, 70.6268, 136.083, 267.397", \
            "10.7822, 14.703, 22.5159, 38.1958, 70.6606, 136.175, 267.536", \
            "11.6874, 15.4276, 23.0053, 38.464, 70.8666, 136.3, 267.594", \
            "13.7166, 17.4302, 24.9148, 40.3325, 72.4163, 137.56, 267.87", \
            "16.5944, 20.3205, 27.7363, 43.1661, 74.851, 139.465, 268.9", \
            "21.0463, 24.9054, 32.3739, 47.6092, 78.4578, 142.218, 270.082", \
            "28.1345, 32.2813, 40.0078, 55.3577, 85.3869, 147.731, 273.461" \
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
