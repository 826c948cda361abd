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
            "11.1419, 16.6855, 27.5347, 49.0503, 92.2098, 178.871, 352.117", \
            "12.704, 18.2914, 29.224, 50.8316, 93.7745, 180.093, 353.379", \
            "15.9856, 21.5767, 32.5738, 54.2965, 97.4204, 183.253, 355.851", \
            "22.4492, 28.3219, 39.3275, 61.1351, 104.43, 190.598, 362.246", \
            "31.8987, 40.6117, 53.0002, 74.8341, 118.25, 204.704, 376.94", \
            "44.9739, 58.102, 76.7197, 102.348, 145.855, 232.493, 405.239", \
            "63.1379, 82.3298, 110.255, 148.819, 201.039, 287.876, 460.972", \
            "89.5106, 116.223, 156.636, 214.294, 292.953, 398.389, 571.954", \
            "130.107, 166.092, 221.977, 305.093, 422.507, 581.17, 793.107" \
          );
        }
        rise_transition (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "16.0375, 27.6951, 51.0201, 97.6727, 190.991, 377.624, 750.862", \
            "16.037, 27.6975, 51.0253, 97.6798, 190.977, 377.622, 750.881", \
            "17.0422, 28.0117, 51.0267, 97.6723, 190.999, 377.619, 750.878", \
            "21.1533, 30.9208, 52.3516, 97.7356, 190.988, 377.627, 750.85", \
            "31.6669, 40.1204, 59.0951, 101.232, 191.369, 377.629, 750.874", \
            "48.3535, 60.4587, 78.2259, 115.385, 199.098, 378.615, 750.896", \
            "73.6234, 92.0315, 117.901, 154.466, 228.396, 394.839, 753.189", \
            "111.405, 139.534, 178.964, 232.588, 306.927, 453.802, 786.34", \
            "169.022, 210.724, 270.722, 352.616, 462.137, 611.911, 906.137" \
          );
        }
        cell_fall (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "9.4916, 13.8951, 22.5102, 39.5948, 73.9254, 143.038, 281.128", \
            "11.1867, 15.6382, 24.3292, 41.5028, 75.6072, 144.276, 282.471", \
            "14.6767, 19.1561, 27.9152, 45.1993, 79.4888, 147.663, 284.972", \
            "21.3279, 26.3192, 35.1112, 52.4782, 86.9347, 155.464, 291.812", \
            "31.5113, 38.9774, 49.6121, 67.0333, 101.605, 170.406, 307.405", \
            "46.9625, 58.1812, 74.0951, 96.1009, 130.881, 199.862, 337.355", \
            "70.7222, 87.3921, 111.284, 144.226, 189.03, 258.586, 396.365", \
            "108.327, 132.529, 167.882, 217.292, 284.416, 374.863, 513.981", \
            "170.363, 204.597, 255.706, 328.686, 429.34, 564.779, 746.58" \
          );
        }
        fall_transition (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "11.64, 20.116, 37.0631, 70.977, 138.796, 274.386, 545.668", \
            "11.6428, 20.1151, 37.0675, 70.9815, 138.805, 274.425, 545.63", \
            "12.6189, 20.4794, 37.0707, 70.9836, 138.807, 274.411, 545.673", \
            "16.5297, 23.19, 38.4991, 71.1714, 138.793, 274.451, 545.746", \
            "24.9551, 31.6076, 44.7542, 74.7166, 139.468, 274.398, 545.71", \
            "39.0266, 48.2362, 62.1847, 87.98, 147.241, 276.147, 545.729", \
            "61.7986, 75.3354, 94.8122, 123.355, 174.662, 292.438, 549.492", \
            "98.1008, 118.85, 147.706, 187.846, 245.631, 347.827, 582.741", \
            "156.096, 188.136, 232.589, 292.492, 374.176, 490.527, 694.962" \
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
            "12.9633, 17.2384, 25.6312, 42.2185, 75.5556, 142.509, 276.33", \
            "14.5573, 18.8759, 27.3395, 44.0375, 77.1858, 143.78, 277.575", \
            "17.8849, 22.2232, 30.7443, 47.5478, 80.8582, 147.115, 280.234", \
            "24.7454, 29.0939, 37.6251, 54.5012, 87.9651, 154.466, 286.971", \
            "35.7614, 41.9651, 51.5605, 68.4538, 102.015, 168.773, 301.7", \
            "51.6063, 60.9001, 75.2985, 96.3248, 130.111, 197.027, 330.408", \
            "74.6454, 88.1846, 109.588, 141.137, 185.484, 253.4, 387.048", \
            "109.772, 128.594, 159.218, 205.768, 272.3, 363.584, 499.995" \
          );
        }
        rise_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "17.9717, 26.9606, 44.9473, 80.8886, 152.703, 296.324, 583.408", \
            "17.9703, 26.9597, 44.9411, 80.8771, 152.718, 296.3, 583.456", \
            "18.6264, 27.2122, 44.9505, 80.8834, 152.725, 296.296, 583.431", \
            "22.149, 29.8998, 46.4171, 81.1329, 152.725, 296.308, 583.399", \
            "32.1045, 38.6842, 53.2955, 85.2782, 153.706, 296.345, 583.448", \
            "48.8118, 58.0813, 72.3494, 100.337, 163.167, 298.986, 583.386", \
            "74.0676, 88.1095, 109.243, 139.93, 194.923, 319.113, 589.435", \
            "111.489, 132.832, 164.992, 210.787, 274.794, 383.183, 631.157" \
          );
        }
        cell_fall (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.3711, 15.256, 22.938, 38.1807, 68.8411, 130.462, 253.689", \
            "12.8908, 16.7946, 24.5123, 39.8304, 70.2734, 131.509, 254.869", \
            "15.7422, 19.6165, 27.3264, 42.6989, 73.3385, 134.363, 256.544", \
            "21.1107, 25.2866, 32.8797, 48.113, 78.7265, 139.957, 262.085", \
            "29.7641, 35.1577, 44.0612, 59.3849, 89.6567, 150.718, 273.221", \
            "42.7465, 50.6336, 62.7582, 81.4499, 112.415, 172.675, 294.601", \
            "61.7761, 73.6861, 91.6421, 117.697, 156.288, 218.499, 338.802", \
            "91.5148, 108.653, 135.047, 173.426, 227.546, 305.878, 430.699" \
          );
        }
        fall_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "13.8507, 21.4828, 36.7537, 67.2815, 128.373, 250.549, 494.848", \
            "13.8579, 21.4875, 36.7597, 67.301, 128.358, 250.535, 494.888", \
            "14.3978, 21.7862, 36.7895, 67.3013, 128.385, 250.515, 494.874", \
            "16.7779, 23.6415, 38.0827, 67.781, 128.38, 250.538, 494.86", \
            "22.6015, 29.6639, 42.9049, 71.0101, 129.873, 250.586, 494.804", \
            "34.6241, 41.8412, 55.8873, 81.9941, 137.286, 254.135, 495.289", \
            "56.3175, 64.7272, 80.8614, 109.096, 160.961, 269.935, 502.577", \
            "92.5447, 105.906, 126.5, 159.434, 215.703, 318.441, 535.264" \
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
            "13.393, 17.873, 26.4901, 43.3063, 76.5457, 143.215, 276.981", \
            "16.5909, 21.0546, 29.7426, 46.7077, 80.1298, 146.487, 279.688", \
            "23.1804, 27.7846, 36.4426, 53.4948, 87.1157, 153.743, 286.353", \
            "33.0359, 39.9502, 50.227, 67.2568, 101, 167.932, 300.979", \
            "47.1263, 57.4801, 72.9229, 94.8333, 128.898, 196.01, 329.558", \
            "67.69, 82.6843, 105.62, 138.513, 183.9, 252.164, 386.019", \
            "99.2728, 120.061, 152.814, 201.362, 269.5, 361.934, 498.761" \
          );
        }
        rise_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "15.6634, 24.6308, 42.5648, 78.4486, 150.209, 293.73, 580.743", \
            "15.6637, 24.631, 42.5694, 78.4396, 150.202, 293.72, 580.766", \
            "16.3265, 24.8064, 42.5714, 78.4484, 150.199, 293.713, 580.752", \
            "20.1999, 27.6498, 43.9766, 78.6073, 150.204, 293.702, 580.735", \
            "30.562, 36.9263, 51.0688, 82.755, 151.082, 293.725, 580.707", \
            "46.71, 56.3383, 70.7562, 98.0855, 160.557, 296.274, 580.737", \
            "70.9466, 85.6332, 107.293, 138.299, 192.614, 316.324, 586.609", \
            "107.154, 129.345, 162.284, 208.819, 273.131, 380.978, 628.341" \
          );
        }
        cell_fall (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.2317, 15.2107, 22.959, 38.2532, 68.9344, 130.587, 253.816", \
            "12.6686, 16.7131, 24.5529, 39.9524, 70.4827, 131.774, 255.007", \
            "15.7587, 19.8283, 27.7439, 43.267, 73.9599, 134.965, 257.469", \
            "21.8585, 26.3271, 34.2489, 49.8523, 80.7122, 141.983, 263.926", \
            "30.9859, 37.5013, 47.3988, 63.1567, 94.0925, 155.605, 278.01", \
            "44.5146, 53.9781, 68.3527, 89.2612, 121.001, 182.585, 305.407", \
            "64.9857, 78.5254, 99.355, 129.79, 172.908, 236.698, 359.565", \
            "97.1424, 116.085, 145.708, 189.696, 252.483, 340.1, 468.115" \
          );
        }
        fall_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "13.8577, 21.4826, 36.7539, 67.2817, 128.371, 250.548, 494.845", \
            "13.8127, 21.4582, 36.7578, 67.2977, 128.352, 250.53, 494.887", \
            "14.6759, 21.767, 36.7559, 67.2849, 128.386, 250.501, 494.86", \
            "18.7371, 24.8027, 38.3187, 67.4963, 128.369, 250.499, 494.819", \
            "27.1151, 34.0286, 45.5262, 71.8483, 129.702, 250.529, 494.887", \
            "40.3284, 49.0683, 63.3589, 87.1973, 139.118, 253.457, 494.798", \
            "62.4025, 74.4229, 93.0845, 122.323, 170.798, 273.882, 502.423", \
            "97.8296, 115.455, 142.025, 181.15, 240.691, 337.776, 544.396" \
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
            "17.6654, 25.7525, 41.8799, 74.249, 139.139, 268.764, 527.972", \
            "19.1719, 27.2946, 43.3866, 75.4284, 140.107, 269.899, 529.122", \
            "21.8881, 30.0362, 46.2203, 78.3408, 143.046, 271.766, 531.07", \
            "27.1717, 35.2044, 51.3038, 83.4963, 147.771, 276.103, 536.699", \
            "35.9826, 45.4235, 61.6137, 93.5989, 157.904, 286.291, 543.346", \
            "48.2653, 61.0975, 81.3406, 114.346, 178.021, 306.217, 562.994", \
            "64.528, 82.88, 110.849, 152.975, 219.759, 346.82, 603.311", \
            "87.5586, 112.547, 151.684, 209.903, 296.159, 430.595, 684.437", \
            "122.068, 155.174, 208.244, 289.509, 408.85, 582.671, 852.382" \
          );
        }
        rise_transition (delay_template_9x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "27.0177, 43.9835, 77.9191, 145.764, 281.547, 553.023, 1095.98", \
            "27.0197, 43.9871, 77.9044, 145.759, 281.52, 553.07, 1096.05", \
            "27.2842, 44.0038, 77.9176, 145.796, 281.547, 553.019, 1096.12", \
            "29.5577, 45.5753, 78.5137, 145.803, 281.58, 553.008, 1095.65", \
            "37.0901, 51.4273, 82.5841, 147.787, 281.609, 552.98, 1096.02", \
            "51.4064, 67.0904, 95.6259, 156.967, 286.401, 553.668, 1096.16", \
            "78.3171, 96.2349, 128.013, 185.049, 306.375, 563.88, 1097.24", \
            "123.315, 147.303, 185.671, 249.716, 363.306, 603.988, 1118.26", \
            "191.053, 227.397, 282.025, 363.283, 492.705, 720.553, 1202.07" \
          );
        }
        cell_fall (delay_template_9x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "17.7186, 24.9613, 39.2718, 68.1224, 126.32, 242.235, 474.03", \
            "19.5132, 26.838, 41.2089, 69.7126, 127.18, 243.61, 475.407", \
            "23.1629, 30.5787, 45.1025, 73.7461, 130.724, 245.326, 478.231", \
            "30.6588, 38.1135, 52.7567, 81.6334, 138.759, 252.721, 484.538", \
            "45.5859, 53.4187, 68.0878, 97.1311, 154.684, 268.788, 496.715", \
            "70.1267, 81.6245, 98.968, 128.06, 185.86, 300.787, 529.171", \
            "109.498, 126.663, 152.524, 189.679, 248.005, 363.349, 593.029", \
            "174.266, 199.48, 237.991, 293.477, 370.694, 487.897, 718.333", \
            "285.061, 321.039, 377.098, 459.543, 574.944, 732.673, 967.704" \
          );
        }
        fall_transition (delay_template_9x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "24.4034, 38.4427, 66.4855, 122.539, 234.493, 458.319, 905.879", \
            "24.3977, 38.439, 66.4947, 122.531, 234.542, 458.363, 905.994", \
            "24.4526, 38.4422, 66.4968, 122.523, 234.573, 458.378, 906.179", \
            "25.7665, 39.0927, 66.6256, 122.487, 234.587, 458.499, 905.44", \
            "32.8652, 43.942, 69.5614, 123.234, 234.601, 458.373, 906.268", \
            "49.4678, 60.0686, 81.3243, 130.228, 236.586, 458.622, 906.404", \
            "76.4254, 91.5222, 114.499, 155.969, 252.799, 462.897, 906.514", \
            "120.197, 142.762, 174.993, 223.292, 305.463, 495.845, 916.795", \
            "186.421, 222.32, 270.997, 341.33, 441.11, 604.944, 985.23" \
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
            "17.9457, 26.1215, 42.267, 74.6357, 139.531, 269.141, 528.33", \
            "19.2049, 27.483, 43.675, 75.8191, 140.424, 270.175, 529.376", \
            "21.9335, 30.2922, 46.6363, 78.8549, 143.462, 272.056, 531.523", \
            "27.7959, 36.1185, 52.5462, 84.9931, 149.222, 277.492, 538.078", \
            "37.8185, 48.0643, 64.5784, 97.1142, 161.7, 290.02, 546.403", \
            "51.247, 65.9955, 88.034, 121.554, 186.246, 315.132, 571.603", \
            "69.4236, 90.2372, 121.965, 167.828, 235.563, 364.571, 621.991", \
            "95.6351, 123.406, 167.523, 233.349, 327.252, 463.529, 721.23", \
            "136.194, 172.276, 230.666, 321.833, 456.536, 646.175, 919.574" \
          );
        }
        rise_transition (delay_template_9x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "27.0182, 43.9851, 77.9271, 145.754, 281.538, 553.014, 1095.97", \
            "27.0187, 43.9824, 77.9139, 145.751, 281.512, 553.067, 1096.04", \
            "27.252, 43.9603, 77.9077, 145.787, 281.544, 553.015, 1096.12", \
            "30.5879, 45.7634, 78.32, 145.753, 281.57, 553.015, 1095.64", \
            "41.5247, 53.9346, 83.5184, 147.443, 281.55, 553.057, 1095.95", \
            "58.503, 74.5859, 100.647, 159.002, 286.06, 552.827, 1096.11", \
            "86.8333, 108.014, 140.861, 194.554, 310.526, 563.203, 1096.2", \
            "130.648, 161.166, 206.286, 273.762, 382.088, 612.465, 1116.69", \
            "198.013, 242.701, 308.585, 402.475, 539.766, 757.181, 1218.85" \
          );
        }
        cell_fall (delay_template_9x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "16.9037, 24.2679, 38.6539, 67.5509, 125.68, 241.595, 473.39", \
            "18.527, 26.0419, 40.5582, 69.1692, 126.701, 243.057, 474.86", \
            "21.9311, 29.5711, 44.3051, 73.1026, 130.2, 244.905, 477.728", \
            "29.1964, 36.8373, 51.7284, 80.8314, 138.126, 252.217, 484.033", \
            "43.4835, 51.904, 66.7753, 96.078, 153.87, 268.151, 496.216", \
            "66.4503, 79.0121, 97.3065, 126.707, 184.801, 299.965, 528.367", \
            "103.457, 122.209, 149.566, 187.854, 246.643, 362.28, 592.203", \
            "164.656, 192.221, 232.925, 290.238, 368.796, 486.514, 717.257", \
            "269.787, 309.287, 368.758, 453.931, 571.522, 730.729, 966.308" \
          );
        }
        fall_transition (delay_template_9x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "21.3882, 35.3674, 63.3647, 119.31, 231.188, 454.97, 902.523", \
            "21.3865, 35.3839, 63.3617, 119.33, 231.17, 455.062, 902.619", \
            "21.399, 35.3905, 63.3406, 119.34, 231.231, 454.9, 902.775", \
            "22.707, 35.8553, 63.3788, 119.352, 231.256, 455.048, 901.827", \
            "30.3702, 40.7708, 66.2383, 119.884, 231.31, 454.951, 902.725", \
            "46.5957, 57.5065, 78.2997, 126.91, 232.952, 455.223, 902.878", \
            "72.8827, 88.4888, 111.931, 152.926, 249.232, 459.144, 903.057", \
            "114.838, 138.391, 171.833, 220.737, 302.505, 492.203, 913.076", \
            "179.976, 216.375, 267.067, 338.121, 438.346, 601.867, 981.498" \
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
            "27.8445, 32.263, 40.5444, 56.8226, 89.8619, 156.672, 290.856", \
            "29.5634, 33.9893, 42.2725, 58.5421, 91.3722, 157.884, 292.061", \
            "33.1016, 37.5031, 45.758, 62.0032, 94.8865, 161.189, 294.575", \
            "40.4481, 44.8152, 52.9757, 69.1009, 101.798, 167.835, 300.262", \
            "54.9278, 59.2387, 67.2296, 82.9534, 114.948, 180.368, 312.77", \
            "78.904, 83.4442, 91.4766, 106.798, 137.671, 201.31, 332.25", \
            "116.636, 121.833, 130.242, 145.349, 175.362, 236.733, 363.81", \
            "176.429, 182.888, 192.568, 208.148, 237.568, 297.06, 419.572" \
          );
        }
        rise_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "17.3406, 25.9218, 43.4429, 78.9315, 150.365, 293.638, 580.313", \
            "17.3531, 25.9323, 43.4504, 78.925, 150.349, 293.648, 580.301", \
            "17.3698, 25.9574, 43.4577, 78.9235, 150.371, 293.626, 580.317", \
            "17.4457, 26.0237, 43.4916, 78.9247, 150.356, 293.636, 580.314", \
            "18.6075, 26.8964, 44.0579, 79.2295, 150.451, 293.647, 580.239", \
            "21.0129, 28.9599, 45.7823, 80.3227, 151.078, 293.935, 580.323", \
            "26.7282, 33.2206, 48.8275, 82.3849, 152.348, 294.666, 580.861", \
            "37.0303, 42.9283, 55.5426, 86.5575, 155.232, 296.396, 581.839" \
          );
        }
        cell_fall (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "31.3599, 35.4245, 42.4913, 55.6284, 81.9037, 135.023, 242.022", \
            "32.9046, 36.9747, 44.0555, 57.207, 83.2898, 136.138, 243.203", \
            "36.1801, 40.2368, 47.3117, 60.461, 86.5709, 139.245, 245.972", \
            "43.0835, 47.1184, 54.1476, 67.2474, 93.3105, 146.136, 252.454", \
            "56.8938, 60.9023, 67.8603, 80.7577, 106.359, 158.594, 264.447", \
            "79.1379, 83.5175, 90.7865, 103.622, 128.382, 179.127, 283.739", \
            "111.428, 116.472, 124.416, 137.58, 161.932, 210.966, 312.177", \
            "158.814, 164.841, 173.995, 188.186, 212.668, 260.117, 357.618" \
          );
        }
        fall_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "15.5574, 21.7825, 34.3854, 59.9109, 111.618, 215.863, 424.92", \
            "15.5575, 21.7887, 34.3901, 59.8979, 111.624, 215.823, 424.961", \
            "15.5796, 21.8075, 34.4057, 59.9247, 111.636, 215.873, 424.936", \
            "15.5966, 21.8642, 34.4397, 59.9124, 111.628, 215.817, 425.018", \
            "16.7554, 22.7934, 35.0851, 60.2785, 111.785, 215.92, 424.972", \
            "19.878, 25.7624, 37.7467, 62.3221, 113.066, 216.583, 425.146", \
            "25.9728, 31.0283, 42.1562, 65.7414, 115.766, 218.179, 426.048", \
            "36.4904, 41.2593, 50.5127, 71.329, 119.949, 221.06, 428.067" \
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
