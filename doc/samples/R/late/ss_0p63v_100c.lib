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
  lu_table_template (delay_template_9x7_0) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
    index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
  }
  lu_table_template (delay_template_8x7_1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
    index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
  }
  lu_table_template (delay_template_9x7_2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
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
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        racorr_cell_rise_t0 : -514.9072682;
        racorr_cell_rise_a : 2361.450461;
        racorr_cell_rise_mu : -3.222988207;
        racorr_cell_rise_sigma : 0.01043287337;
        racorr_rise_transition_t0 : 44.30961455;
        racorr_rise_transition_a : 1.93039834;
        racorr_rise_transition_mu : 0.4688824701;
        racorr_rise_transition_sigma : 0.01018563418;
        racorr_cell_fall_t0 : -925.6924119;
        racorr_cell_fall_a : 6543.200312;
        racorr_cell_fall_mu : -5.785069109;
        racorr_cell_fall_sigma : 0.01111827819;
        racorr_fall_transition_t0 : 40.20589956;
        racorr_fall_transition_a : 0.2798459336;
        racorr_fall_transition_mu : 0.5358727735;
        racorr_fall_transition_sigma : 0.01086654779;
        cell_rise (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "11.1419, 16.6856, 27.5347, 49.0503, 92.2098, 178.871, 352.117", \
            "12.7041, 18.2914, 29.224, 50.8316, 93.7745, 180.093, 353.379", \
            "15.9856, 21.5767, 32.5738, 54.2965, 97.4204, 183.253, 355.851", \
            "22.4502, 28.3228, 39.3278, 61.1352, 104.43, 190.598, 362.246", \
            "31.8987, 40.6127, 53.0002, 74.8343, 118.25, 204.704, 376.94", \
            "44.9841, 58.1164, 76.7251, 102.352, 145.856, 232.494, 405.239", \
            "63.1379, 82.3359, 110.255, 148.828, 201.039, 287.878, 460.972", \
            "89.5, 116.214, 156.666, 214.367, 292.976, 398.41, 571.957", \
            "130.107, 166.073, 221.977, 305.133, 422.507, 581.215, 793.107" \
          );
        }
        rise_transition (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "16.0375, 27.6951, 51.0201, 97.6727, 190.991, 377.624, 750.862", \
            "16.038, 27.6979, 51.0253, 97.6798, 190.977, 377.622, 750.881", \
            "17.0422, 28.0126, 51.0267, 97.6723, 190.999, 377.619, 750.878", \
            "21.2045, 30.9672, 52.3532, 97.7362, 190.988, 377.627, 750.85", \
            "31.6669, 40.0095, 59.0951, 101.234, 191.369, 377.629, 750.874", \
            "48.354, 60.4777, 78.1183, 115.509, 199.122, 378.63, 750.896", \
            "73.6234, 92.0319, 117.901, 154.407, 228.396, 394.881, 753.189", \
            "111.398, 139.531, 178.958, 232.684, 306.91, 454.235, 786.476", \
            "169.022, 210.753, 270.722, 352.61, 462.137, 611.959, 906.137" \
          );
        }
        cell_fall (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "9.4916, 13.8951, 22.5102, 39.5948, 73.9254, 143.038, 281.128", \
            "11.1867, 15.6382, 24.3292, 41.5028, 75.6072, 144.276, 282.471", \
            "14.6767, 19.1561, 27.9152, 45.1993, 79.4888, 147.663, 284.972", \
            "21.3285, 26.3196, 35.1113, 52.4783, 86.9347, 155.464, 291.812", \
            "31.5113, 38.9779, 49.6121, 67.0334, 101.605, 170.406, 307.405", \
            "46.9655, 58.1862, 74.0974, 96.1029, 130.881, 199.863, 337.355", \
            "70.7222, 87.3937, 111.284, 144.23, 189.03, 258.587, 396.365", \
            "108.323, 132.529, 167.892, 217.317, 284.426, 374.872, 513.983", \
            "170.363, 204.584, 255.706, 328.699, 429.34, 564.796, 746.58" \
          );
        }
        fall_transition (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "11.64, 20.116, 37.0631, 70.977, 138.796, 274.386, 545.668", \
            "11.6437, 20.1154, 37.0675, 70.9815, 138.805, 274.425, 545.63", \
            "12.6189, 20.4804, 37.0707, 70.9836, 138.807, 274.411, 545.673", \
            "16.5402, 23.2201, 38.4999, 71.1717, 138.793, 274.451, 545.746", \
            "24.9551, 31.6075, 44.7542, 74.7176, 139.468, 274.398, 545.71", \
            "39.025, 48.2442, 62.1829, 88.0473, 147.268, 276.164, 545.729", \
            "61.7986, 75.3323, 94.8122, 123.408, 174.662, 292.483, 549.492", \
            "98.1373, 118.859, 147.715, 187.894, 245.738, 348.121, 582.883", \
            "156.096, 188.145, 232.589, 292.465, 374.176, 490.779, 694.962" \
          );
        }
      }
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
        racorr_cell_rise_t0 : -548.7223113;
        racorr_cell_rise_a : 2566.459094;
        racorr_cell_rise_mu : -3.35395206;
        racorr_cell_rise_sigma : 0.01242354435;
        racorr_rise_transition_t0 : 42.35269119;
        racorr_rise_transition_a : 1.052449017;
        racorr_rise_transition_mu : 0.5014013023;
        racorr_rise_transition_sigma : 0.010807098;
        racorr_cell_fall_t0 : -704.6383604;
        racorr_cell_fall_a : 3277.94675;
        racorr_cell_fall_mu : -3.502401299;
        racorr_cell_fall_sigma : 0.009432213703;
        racorr_fall_transition_t0 : 32.58073983;
        racorr_fall_transition_a : 1.272816385;
        racorr_fall_transition_mu : 0.4752075699;
        racorr_fall_transition_sigma : 0.01050224327;
        cell_rise (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.9633, 17.2384, 25.6312, 42.2186, 75.5556, 142.509, 276.33", \
            "14.5574, 18.8759, 27.3395, 44.0376, 77.1858, 143.78, 277.575", \
            "17.8849, 22.2232, 30.7443, 47.5479, 80.8582, 147.115, 280.234", \
            "24.7464, 29.0947, 37.6255, 54.5015, 87.9651, 154.466, 286.971", \
            "35.7614, 41.9654, 51.5605, 68.4541, 102.015, 168.774, 301.7", \
            "51.6195, 60.9118, 75.3066, 96.3314, 130.112, 197.029, 330.408", \
            "74.6454, 88.1793, 109.588, 141.147, 185.484, 253.402, 387.048", \
            "109.772, 128.569, 159.218, 205.794, 272.3, 363.598, 499.995" \
          );
        }
        rise_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "17.9717, 26.9609, 44.9473, 80.889, 152.703, 296.324, 583.408", \
            "17.973, 26.9615, 44.9413, 80.8775, 152.718, 296.3, 583.456", \
            "18.6264, 27.2145, 44.9505, 80.8839, 152.725, 296.296, 583.431", \
            "22.1976, 29.9473, 46.4236, 81.1377, 152.725, 296.308, 583.399", \
            "32.1045, 38.566, 53.2955, 85.2883, 153.706, 296.345, 583.448", \
            "48.8117, 58.0982, 72.3779, 100.407, 163.266, 299.048, 583.386", \
            "74.0676, 88.1106, 109.243, 140.01, 194.923, 319.289, 589.435", \
            "111.489, 132.834, 164.992, 210.79, 274.794, 383.673, 631.157" \
          );
        }
        cell_fall (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.3711, 15.2566, 22.938, 38.1854, 68.8411, 130.464, 253.689", \
            "12.8947, 16.8007, 24.5233, 39.8491, 70.3006, 131.527, 254.876", \
            "15.7422, 19.6151, 27.3264, 42.7067, 73.3385, 134.39, 256.544", \
            "21.1154, 25.2894, 32.8786, 48.1242, 78.7589, 140.043, 262.14", \
            "29.7641, 35.1594, 44.0612, 59.3801, 89.6567, 150.77, 273.221", \
            "42.758, 50.6482, 62.7714, 81.4911, 112.407, 172.705, 294.728", \
            "61.7761, 73.6853, 91.6421, 117.71, 156.288, 218.485, 338.802", \
            "91.5148, 108.645, 135.047, 173.44, 227.546, 305.943, 430.699" \
          );
        }
        fall_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "13.8507, 21.4831, 36.7537, 67.2828, 128.373, 250.55, 494.848", \
            "13.8564, 21.4841, 36.756, 67.2986, 128.358, 250.536, 494.888", \
            "14.3978, 21.785, 36.7895, 67.2958, 128.385, 250.518, 494.874", \
            "16.7895, 23.6541, 38.0881, 67.7733, 128.373, 250.524, 494.859", \
            "22.6015, 29.6946, 42.9049, 71.0222, 129.873, 250.569, 494.804", \
            "34.5674, 41.8479, 55.9926, 82.0911, 137.266, 254.13, 495.247", \
            "56.3175, 64.8773, 80.8614, 109.133, 160.961, 269.891, 502.577", \
            "92.5447, 105.926, 126.5, 159.486, 215.703, 318.785, 535.264" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        racorr_cell_rise_t0 : -499.3613362;
        racorr_cell_rise_a : 2215.787755;
        racorr_cell_rise_mu : -3.103440781;
        racorr_cell_rise_sigma : 0.01264180842;
        racorr_rise_transition_t0 : 42.25268602;
        racorr_rise_transition_a : 0.8350085021;
        racorr_rise_transition_mu : 0.4999459721;
        racorr_rise_transition_sigma : 0.0117800798;
        racorr_cell_fall_t0 : -572.7278089;
        racorr_cell_fall_a : 2520.561005;
        racorr_cell_fall_mu : -3.161589855;
        racorr_cell_fall_sigma : 0.01008968389;
        racorr_fall_transition_t0 : 37.85221496;
        racorr_fall_transition_a : 1.039343882;
        racorr_fall_transition_mu : 0.4684261673;
        racorr_fall_transition_sigma : 0.008712292271;
        cell_rise (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.9452, 16.367, 24.8728, 41.5515, 74.9481, 141.863, 275.688", \
            "13.3932, 17.8731, 26.4901, 43.3063, 76.5457, 143.215, 276.981", \
            "16.5909, 21.0547, 29.7426, 46.7077, 80.1298, 146.487, 279.688", \
            "23.1818, 27.786, 36.4433, 53.495, 87.1158, 153.743, 286.353", \
            "33.0359, 39.9509, 50.227, 67.2572, 101, 167.932, 300.979", \
            "47.1363, 57.4923, 72.9311, 94.8405, 128.899, 196.011, 329.558", \
            "67.69, 82.6814, 105.62, 138.524, 183.9, 252.166, 386.019", \
            "99.2728, 120.039, 152.814, 201.388, 269.5, 361.947, 498.761" \
          );
        }
        rise_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "15.6634, 24.6308, 42.5648, 78.4486, 150.209, 293.73, 580.743", \
            "15.6645, 24.6313, 42.5694, 78.4396, 150.202, 293.72, 580.766", \
            "16.3265, 24.8071, 42.5714, 78.4484, 150.199, 293.713, 580.752", \
            "20.2473, 27.6972, 43.982, 78.6096, 150.204, 293.702, 580.735", \
            "30.562, 37.009, 51.0688, 82.7627, 151.082, 293.725, 580.707", \
            "46.7091, 56.3554, 70.8541, 98.1478, 160.656, 296.341, 580.737", \
            "70.9466, 85.6374, 107.293, 138.384, 192.614, 316.532, 586.609", \
            "107.154, 129.344, 162.284, 208.81, 273.131, 381.37, 628.341" \
          );
        }
        cell_fall (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.2317, 15.2109, 22.959, 38.2526, 68.9344, 130.586, 253.816", \
            "12.6686, 16.7126, 24.5519, 39.9506, 70.4801, 131.771, 255.004", \
            "15.7587, 19.8284, 27.7439, 43.266, 73.9599, 134.962, 257.469", \
            "21.8602, 26.3287, 34.2494, 49.8515, 80.71, 141.975, 263.919", \
            "30.9859, 37.5023, 47.3988, 63.1571, 94.0925, 155.6, 278.01", \
            "44.518, 53.9844, 68.3583, 89.2696, 121.003, 182.583, 305.396", \
            "64.9857, 78.5223, 99.355, 129.799, 172.908, 236.7, 359.565", \
            "97.1424, 116.074, 145.708, 189.706, 252.483, 340.115, 468.115" \
          );
        }
        fall_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "13.8577, 21.4833, 36.7539, 67.2828, 128.371, 250.549, 494.845", \
            "13.8556, 21.4844, 36.7621, 67.3022, 128.352, 250.532, 494.888", \
            "14.6759, 21.791, 36.7559, 67.2932, 128.386, 250.502, 494.86", \
            "19.0416, 24.7906, 38.4289, 67.6365, 128.39, 250.522, 494.823", \
            "27.1151, 34.0541, 45.5262, 72.0188, 129.702, 250.564, 494.887", \
            "40.3794, 49.0762, 63.4041, 87.2503, 139.41, 253.827, 494.859", \
            "62.4025, 74.455, 93.0845, 122.387, 170.798, 274.276, 502.423", \
            "97.8296, 115.787, 142.025, 181.193, 240.691, 338.04, 544.396" \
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
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        racorr_cell_rise_t0 : -84.80180863;
        racorr_cell_rise_a : 154.5771581;
        racorr_cell_rise_mu : -0.1865455045;
        racorr_cell_rise_sigma : 0.009851596223;
        racorr_rise_transition_t0 : 39.81365439;
        racorr_rise_transition_a : 7.512418083;
        racorr_rise_transition_mu : 0.4247839182;
        racorr_rise_transition_sigma : 0.009857002606;
        racorr_cell_fall_t0 : 19.16160515;
        racorr_cell_fall_a : 41.12979588;
        racorr_cell_fall_mu : 0.1569651507;
        racorr_cell_fall_sigma : 0.01909080402;
        racorr_fall_transition_t0 : 44.59657081;
        racorr_fall_transition_a : 2.366795946;
        racorr_fall_transition_mu : 0.4809753508;
        racorr_fall_transition_sigma : 0.0180731581;
        cell_rise (delay_template_9x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "17.6654, 25.7537, 41.8799, 74.2529, 139.139, 268.768, 527.972", \
            "19.1799, 27.3062, 43.399, 75.4654, 140.16, 269.944, 529.134", \
            "21.8881, 30.0373, 46.2203, 78.3736, 143.046, 273.047, 531.07", \
            "27.1703, 35.202, 51.3174, 83.5566, 147.849, 277.743, 536.214", \
            "35.9826, 45.4239, 61.6137, 93.6095, 157.904, 286.345, 543.346", \
            "48.3124, 61.1536, 81.3658, 114.346, 178.057, 306.392, 563.115", \
            "64.528, 82.8892, 110.849, 153.009, 219.759, 346.871, 603.311", \
            "87.555, 112.528, 151.722, 210.1, 296.261, 430.627, 684.549", \
            "122.068, 155.182, 208.244, 289.556, 408.85, 582.851, 852.382" \
          );
        }
        rise_transition (delay_template_9x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "27.0177, 43.9849, 77.9191, 145.766, 281.547, 553.026, 1095.98", \
            "27.0159, 43.9834, 77.9049, 145.761, 281.522, 553.07, 1096.05", \
            "27.2842, 44.0026, 77.9176, 145.8, 281.547, 552.91, 1096.12", \
            "29.6016, 45.5827, 78.5112, 145.793, 281.57, 553.006, 1095.64", \
            "37.0901, 51.4645, 82.5841, 147.783, 281.609, 552.972, 1096.02", \
            "51.4095, 67.2475, 96.0349, 157.168, 286.387, 553.611, 1096.13", \
            "78.3171, 96.1956, 128.013, 185.598, 306.375, 563.853, 1097.24", \
            "123.303, 147.419, 185.74, 249.456, 364.698, 605.201, 1118.25", \
            "191.053, 227.232, 282.025, 363.573, 492.705, 722.976, 1202.07" \
          );
        }
        cell_fall (delay_template_9x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "17.7186, 24.9613, 39.2718, 68.1224, 126.32, 242.235, 474.03", \
            "19.5132, 26.838, 41.2089, 69.7126, 127.18, 243.61, 475.407", \
            "23.1629, 30.5787, 45.1025, 73.7462, 130.724, 245.326, 478.231", \
            "30.6594, 38.114, 52.7568, 81.6334, 138.759, 252.722, 484.538", \
            "45.5859, 53.419, 68.0878, 97.1312, 154.684, 268.788, 496.715", \
            "70.1354, 81.6318, 98.9714, 128.063, 185.86, 300.788, 529.171", \
            "109.498, 126.664, 152.524, 189.685, 248.005, 363.35, 593.029", \
            "174.271, 199.485, 238.02, 293.524, 370.709, 487.912, 718.335", \
            "285.061, 321.001, 377.098, 459.581, 574.944, 732.698, 967.704" \
          );
        }
        fall_transition (delay_template_9x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "24.4034, 38.4434, 66.4855, 122.539, 234.493, 458.319, 905.879", \
            "24.3993, 38.4403, 66.4946, 122.531, 234.542, 458.364, 905.994", \
            "24.4526, 38.4436, 66.4968, 122.523, 234.573, 458.378, 906.179", \
            "26.2833, 39.3242, 66.6267, 122.488, 234.587, 458.499, 905.44", \
            "32.8652, 44.5523, 69.5614, 123.237, 234.601, 458.373, 906.268", \
            "49.4697, 60.0299, 81.4853, 130.514, 236.591, 458.625, 906.404", \
            "76.4254, 91.5439, 114.499, 156.095, 252.799, 462.907, 906.514", \
            "121.564, 143.205, 175.004, 223.45, 305.167, 496.852, 916.836", \
            "186.421, 224.923, 270.997, 341.451, 441.11, 603.704, 985.23" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        racorr_cell_rise_t0 : 8.489465765;
        racorr_cell_rise_a : 46.76384383;
        racorr_cell_rise_mu : 0.1567872778;
        racorr_cell_rise_sigma : 0.01080480761;
        racorr_rise_transition_t0 : 42.6607655;
        racorr_rise_transition_a : 7.780459161;
        racorr_rise_transition_mu : 0.4121823877;
        racorr_rise_transition_sigma : 0.009129726124;
        racorr_cell_fall_t0 : 14.82066769;
        racorr_cell_fall_a : 45.6193738;
        racorr_cell_fall_mu : 0.124865063;
        racorr_cell_fall_sigma : 0.019229038;
        racorr_fall_transition_t0 : 44.08809069;
        racorr_fall_transition_a : 2.043118566;
        racorr_fall_transition_mu : 0.4804928278;
        racorr_fall_transition_sigma : 0.01908933711;
        cell_rise (delay_template_9x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "17.9457, 26.1217, 42.267, 74.6333, 139.531, 269.14, 528.33", \
            "19.2041, 27.4813, 43.6736, 75.8128, 140.417, 270.168, 529.376", \
            "21.9335, 30.2917, 46.6363, 78.8514, 143.462, 271.967, 531.523", \
            "27.7993, 36.1216, 52.5459, 84.9887, 149.214, 279.016, 538.077", \
            "37.8185, 48.067, 64.5784, 97.1127, 161.7, 290.011, 546.403", \
            "51.2687, 66.0279, 88.05, 121.569, 186.247, 315.117, 571.581", \
            "69.4236, 90.2416, 121.965, 167.853, 235.563, 364.572, 621.991", \
            "95.649, 123.394, 167.56, 233.503, 327.323, 463.595, 721.233", \
            "136.194, 172.321, 230.666, 321.873, 456.536, 646.305, 919.574" \
          );
        }
        rise_transition (delay_template_9x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "27.0182, 43.9864, 77.9271, 145.757, 281.538, 553.016, 1095.97", \
            "27.0322, 43.9935, 77.9144, 145.754, 281.517, 553.07, 1096.04", \
            "27.252, 43.9793, 77.9077, 145.79, 281.544, 553.029, 1096.12", \
            "30.7078, 45.8984, 78.3407, 145.81, 281.577, 553.027, 1095.57", \
            "41.5247, 54.0404, 83.5184, 147.512, 281.55, 553.077, 1095.95", \
            "58.6342, 74.5394, 100.993, 159.208, 286.15, 553.044, 1096.14", \
            "86.8333, 108.001, 140.861, 195.032, 310.526, 563.366, 1096.2", \
            "130.733, 161.223, 206.286, 273.631, 382.94, 613.299, 1117.02", \
            "198.013, 242.607, 308.585, 402.468, 539.766, 758.584, 1218.85" \
          );
        }
        cell_fall (delay_template_9x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "16.9037, 24.2678, 38.6539, 67.5509, 125.68, 241.595, 473.39", \
            "18.5271, 26.0419, 40.5582, 69.1692, 126.701, 243.057, 474.86", \
            "21.9311, 29.571, 44.3051, 73.1026, 130.2, 244.837, 477.728", \
            "29.1975, 36.8383, 51.7287, 80.8315, 138.126, 252.18, 484.033", \
            "43.4835, 51.9046, 66.7753, 96.0781, 153.87, 268.151, 496.216", \
            "66.4572, 79.0199, 97.3098, 126.71, 184.802, 299.966, 528.367", \
            "103.457, 122.211, 149.566, 187.859, 246.643, 362.28, 592.203", \
            "164.649, 192.22, 232.947, 290.278, 368.809, 486.528, 717.259", \
            "269.787, 309.266, 368.758, 453.955, 571.522, 730.751, 966.308" \
          );
        }
        fall_transition (delay_template_9x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "21.3882, 35.3674, 63.3647, 119.31, 231.188, 454.97, 902.523", \
            "21.3865, 35.3839, 63.3617, 119.33, 231.17, 455.062, 902.619", \
            "21.399, 35.3906, 63.3406, 119.34, 231.231, 454.9, 902.775", \
            "23.1665, 36.0828, 63.3789, 119.352, 231.256, 455.048, 901.829", \
            "30.3702, 41.3621, 66.2383, 119.885, 231.31, 454.951, 902.725", \
            "46.61, 57.5732, 78.3707, 127.117, 232.956, 455.225, 902.878", \
            "72.8827, 88.464, 111.931, 152.601, 249.232, 459.153, 903.057", \
            "115.458, 138.47, 171.886, 220.655, 301.887, 493.2, 913.115", \
            "179.976, 217.521, 267.067, 338.233, 438.346, 599.897, 981.498" \
          );
        }
      }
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
        racorr_cell_rise_t0 : -474.3612725;
        racorr_cell_rise_a : 1365.893736;
        racorr_cell_rise_mu : -1.7175956;
        racorr_cell_rise_sigma : 0.0129156267;
        racorr_rise_transition_t0 : 13.14775563;
        racorr_rise_transition_a : 6.401717856;
        racorr_rise_transition_mu : 0.3844091198;
        racorr_rise_transition_sigma : 0.01282789059;
        racorr_cell_fall_t0 : -260.0751003;
        racorr_cell_fall_a : 540.652054;
        racorr_cell_fall_mu : -0.8371037023;
        racorr_cell_fall_sigma : 0.01218758259;
        racorr_fall_transition_t0 : 15.15018161;
        racorr_fall_transition_a : 3.397549554;
        racorr_fall_transition_mu : 0.4195174806;
        racorr_fall_transition_sigma : 0.01335020432;
        cell_rise (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "27.8445, 32.2826, 40.5444, 56.8228, 89.8619, 156.71, 290.856", \
            "29.5577, 34.0001, 42.2676, 58.5433, 91.3782, 157.939, 292.067", \
            "33.1016, 37.5211, 45.758, 62.0032, 94.8865, 161.239, 294.575", \
            "40.4466, 44.818, 52.9757, 69.1158, 101.875, 168.005, 300.31", \
            "54.9278, 59.2409, 67.2296, 82.9412, 114.948, 180.473, 312.77", \
            "78.9182, 83.472, 91.4971, 106.851, 137.666, 201.299, 332.45", \
            "116.636, 121.836, 130.242, 145.367, 175.362, 236.702, 363.81", \
            "176.429, 182.888, 192.568, 208.176, 237.568, 297.097, 419.572" \
          );
        }
        rise_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "17.3406, 25.9326, 43.4429, 78.9347, 150.365, 293.638, 580.313", \
            "17.3526, 25.9418, 43.4499, 78.9274, 150.349, 293.648, 580.301", \
            "17.3698, 25.9622, 43.4577, 78.9278, 150.371, 293.626, 580.317", \
            "17.441, 26.0322, 43.4909, 78.9239, 150.356, 293.636, 580.314", \
            "18.6075, 26.8951, 44.0579, 79.2295, 150.451, 293.647, 580.239", \
            "21.1318, 29.0757, 45.8067, 80.3449, 151.077, 293.934, 580.323", \
            "26.7282, 33.2298, 48.8275, 82.4703, 152.348, 294.666, 580.861", \
            "37.0303, 43.1006, 55.5426, 86.908, 155.232, 296.403, 581.839" \
          );
        }
        cell_fall (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "31.3599, 35.4377, 42.4913, 55.6297, 81.9037, 135.06, 242.022", \
            "32.9002, 36.981, 44.052, 57.2075, 83.2942, 136.194, 243.208", \
            "36.1801, 40.2479, 47.3117, 60.463, 86.5709, 139.3, 245.972", \
            "43.082, 47.119, 54.1471, 67.2528, 93.3776, 146.302, 252.486", \
            "56.8938, 60.9036, 67.8603, 80.7497, 106.359, 158.661, 264.447", \
            "79.1691, 83.5577, 90.8212, 103.682, 128.394, 179.126, 283.922", \
            "111.428, 116.472, 124.416, 137.597, 161.932, 210.925, 312.177", \
            "158.814, 164.84, 173.995, 188.209, 212.668, 260.128, 357.618" \
          );
        }
        fall_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "15.5574, 21.785, 34.3854, 59.9183, 111.618, 215.865, 424.92", \
            "15.5579, 21.7903, 34.3902, 59.9128, 111.625, 215.824, 424.96", \
            "15.5796, 21.8161, 34.4057, 59.9379, 111.636, 215.874, 424.936", \
            "15.6513, 21.8729, 34.4406, 59.9085, 111.628, 215.821, 425.018", \
            "16.7554, 22.7888, 35.0851, 60.2789, 111.785, 215.919, 424.972", \
            "19.883, 25.8424, 37.8463, 62.4072, 113.095, 216.591, 425.146", \
            "25.9728, 30.9794, 42.1562, 65.8973, 115.766, 218.198, 426.048", \
            "36.4904, 41.463, 50.5127, 71.6944, 119.949, 221.049, 428.067" \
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
