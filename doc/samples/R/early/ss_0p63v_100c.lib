library (racorr_R_early_ss_0p63v_100c) {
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
            "8.99755, 13.4062, 22.0417, 39.1722, 73.5411, 142.556, 280.536", \
            "10.3493, 14.7843, 23.484, 40.6797, 74.8911, 143.604, 281.618", \
            "13.1752, 17.6022, 26.3411, 43.6287, 77.9581, 146.327, 283.731", \
            "17.4586, 23.1987, 32.0999, 49.4443, 83.9146, 152.502, 289.221", \
            "22.5052, 30.8929, 43.0423, 61.0902, 95.6475, 164.469, 301.576", \
            "27.6399, 39.8192, 57.5901, 82.6623, 119.053, 188.038, 325.576", \
            "31.1049, 48.4784, 74.2118, 110.889, 161.875, 235.007, 372.852", \
            "28.8469, 53.2489, 89.8481, 142.881, 217.439, 320.273, 466.897", \
            "11.9361, 45.8174, 97.0991, 172.417, 280.097, 430.499, 637.069" \
          );
        }
        rise_transition (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "13.2186, 22.8088, 41.9903, 80.3577, 157.071, 310.511, 617.397", \
            "13.4497, 22.8098, 41.9913, 80.3441, 157.084, 310.508, 617.409", \
            "15.3364, 23.954, 42.2842, 80.3562, 157.071, 310.547, 617.371", \
            "20.7933, 28.3204, 45.1455, 81.3629, 157.073, 310.533, 617.437", \
            "30.4625, 39.2584, 54.3808, 87.6379, 159.581, 310.521, 617.468", \
            "44.5496, 57.1702, 75.925, 106.55, 172.648, 316.033, 617.503", \
            "65.9625, 83.7339, 110.365, 148.97, 210.833, 342.708, 628.953", \
            "99.9213, 124.438, 161.794, 216.636, 295.114, 419.41, 683.155", \
            "155.831, 189.504, 240.982, 317.755, 429.186, 587.301, 836.655" \
          );
        }
        cell_fall (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "7.52469, 10.9393, 17.6259, 30.9025, 57.5781, 111.252, 218.565", \
            "8.96915, 12.4151, 19.1615, 32.4956, 58.9979, 112.352, 219.67", \
            "11.871, 15.3967, 22.1881, 35.6064, 62.2284, 115.213, 221.896", \
            "16.008, 20.9502, 28.2564, 41.7311, 68.4912, 121.685, 227.619", \
            "21.3587, 28.5558, 39.0052, 53.976, 80.8254, 134.251, 240.614", \
            "27.8391, 38.2751, 53.5035, 75.0536, 105.411, 158.999, 265.791", \
            "34.8213, 49.8274, 71.9056, 103.317, 147.127, 208.286, 315.331", \
            "40.4986, 61.846, 93.5338, 139.051, 202.889, 291.247, 414.021", \
            "40.5205, 70.5008, 115.482, 180.783, 273.263, 402.011, 579.447" \
          );
        }
        fall_transition (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "9.46544, 16.3304, 30.0765, 57.564, 112.527, 222.508, 442.401", \
            "9.77718, 16.3801, 30.0718, 57.5543, 112.532, 222.486, 442.434", \
            "11.595, 17.6052, 30.5353, 57.5639, 112.518, 222.517, 442.406", \
            "16.3633, 21.8148, 33.5034, 58.9462, 112.656, 222.478, 442.299", \
            "24.6202, 31.4272, 42.4142, 65.4296, 115.791, 222.862, 442.412", \
            "37.8013, 47.0568, 61.2945, 83.7076, 129.313, 229.643, 443.224", \
            "59.3371, 72.4088, 91.8859, 121.015, 166.253, 257.241, 457.407", \
            "94.9084, 113.811, 141.399, 181.371, 240.442, 331.492, 512.892", \
            "152.095, 181.401, 222.316, 279.212, 360.489, 479.452, 662.019" \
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
            "9.91277, 13.1499, 19.4986, 32.057, 57.263, 107.884, 209.093", \
            "11.2445, 14.5095, 20.9091, 33.5346, 58.5933, 108.954, 210.13", \
            "14.0158, 17.2843, 23.7185, 36.4172, 61.5939, 111.686, 212.331", \
            "18.6281, 22.7364, 29.3903, 42.1275, 67.423, 117.686, 217.85", \
            "24.2772, 30.1789, 39.5062, 53.5865, 78.9434, 129.407, 229.88", \
            "30.5552, 38.9552, 52.3576, 72.5695, 101.941, 152.543, 253.366", \
            "36.3679, 48.1089, 67.0637, 96.0548, 138.398, 198.599, 299.736", \
            "39.0218, 55.2464, 81.5824, 122.429, 183.04, 269.855, 391.84" \
          );
        }
        rise_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "14.118, 21.1888, 35.3314, 63.5979, 120.074, 233.011, 458.748", \
            "14.3046, 21.2084, 35.329, 63.581, 120.09, 232.983, 458.822", \
            "16.0168, 22.4443, 35.8589, 63.6043, 120.092, 233.006, 458.777", \
            "21.1154, 26.8664, 39.1391, 65.3614, 120.299, 233.021, 458.752", \
            "30.7311, 37.5233, 48.8888, 72.8357, 124.55, 233.696, 458.86", \
            "44.7437, 54.2843, 69.3346, 92.9927, 140.279, 242.868, 460.592", \
            "66.0157, 79.2794, 100.391, 132.556, 181.093, 275.325, 479.608", \
            "99.9189, 118.04, 147.096, 191.987, 258.512, 357.217, 545.275" \
          );
        }
        cell_fall (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.47945, 12.6065, 18.7506, 30.9491, 55.4601, 104.765, 203.364", \
            "10.6972, 13.8885, 20.1308, 32.4154, 56.8418, 105.71, 204.438", \
            "12.7768, 16.0519, 22.4101, 34.8782, 59.4891, 108.344, 206.073", \
            "15.6119, 19.6451, 26.6047, 39.2965, 64.1968, 113.457, 211.123", \
            "19.2704, 24.5432, 33.1974, 47.587, 73.0189, 122.799, 221.23", \
            "22.8868, 30.3867, 42.073, 60.2166, 89.4853, 140.47, 239.974", \
            "24.777, 35.6043, 52.2652, 77.0411, 114.29, 173.329, 275.414", \
            "21.7301, 37.0492, 60.8069, 96.0358, 147.059, 222.502, 341.098" \
          );
        }
        fall_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.8658, 18.3018, 31.1764, 56.9328, 108.422, 211.461, 417.442", \
            "11.9059, 18.3106, 31.1793, 56.9288, 108.432, 211.432, 417.496", \
            "12.7972, 18.9395, 31.4587, 56.9289, 108.452, 211.406, 417.457", \
            "15.741, 21.4234, 33.3132, 58.0206, 108.638, 211.403, 417.415", \
            "22.1569, 28.3248, 39.4128, 62.4765, 111.214, 212.106, 417.433", \
            "33.6864, 41.316, 53.7257, 75.9876, 121.057, 217.752, 419.05", \
            "54.8554, 64.4785, 79.6363, 104.77, 149.319, 238.536, 431.039", \
            "90.3198, 103.222, 123.854, 155.272, 206.647, 295.964, 473.639" \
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
            "9.18518, 12.513, 18.9333, 31.5481, 56.7965, 107.386, 208.593", \
            "10.4271, 13.7885, 20.2839, 32.9785, 58.11, 108.515, 209.677", \
            "13.1353, 16.4614, 22.9917, 35.7919, 61.0476, 111.207, 211.904", \
            "17.084, 21.6197, 28.5539, 41.3966, 66.7899, 117.13, 217.371", \
            "21.6888, 28.2108, 38.1679, 52.7274, 78.1948, 128.766, 229.325", \
            "26.4507, 35.7259, 50.0393, 71.0649, 101.059, 151.791, 252.731", \
            "29.949, 42.9463, 63.2233, 93.4309, 136.766, 197.677, 298.968", \
            "28.809, 46.8348, 75.1645, 117.872, 180.069, 268.093, 390.873" \
          );
        }
        rise_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.3605, 19.4089, 33.5173, 61.7318, 118.164, 231.043, 456.724", \
            "12.4591, 19.4099, 33.5194, 61.7352, 118.155, 231.02, 456.775", \
            "14.34, 20.5943, 33.9182, 61.7402, 118.174, 230.995, 456.745", \
            "19.8615, 25.2516, 37.2811, 63.3937, 118.321, 230.983, 456.696", \
            "29.1931, 36.3284, 47.3013, 70.9343, 122.436, 231.675, 456.767", \
            "42.6655, 52.5283, 67.8934, 91.3989, 138.357, 240.709, 458.365", \
            "63.5963, 77.1822, 98.6922, 131.135, 179.526, 273.266, 477.321", \
            "97.331, 116.003, 145.534, 190.648, 257.496, 355.733, 543.229" \
          );
        }
        cell_fall (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.0905, 12.2706, 18.4634, 30.7095, 55.2486, 104.557, 203.157", \
            "10.2929, 13.5194, 19.7858, 32.1015, 56.5334, 105.577, 204.138", \
            "12.8664, 16.1072, 22.4287, 34.8415, 59.3879, 108.197, 206.245", \
            "16.4881, 20.9227, 27.7952, 40.2701, 64.9602, 113.981, 211.523", \
            "20.9097, 27.1442, 36.784, 51.1937, 75.9761, 125.208, 223.141", \
            "25.6893, 34.481, 48.1024, 68.3584, 97.938, 147.368, 245.681", \
            "29.5068, 41.8703, 61.0979, 89.7886, 131.435, 191.366, 290.204", \
            "29.158, 46.4622, 73.4861, 114.003, 173.028, 257.537, 378.185" \
          );
        }
        fall_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.8728, 18.3051, 31.1759, 56.9273, 108.428, 211.463, 417.447", \
            "11.9589, 18.3064, 31.1828, 56.9343, 108.42, 211.435, 417.504", \
            "13.5776, 19.3931, 31.5848, 56.9227, 108.45, 211.401, 417.459", \
            "18.033, 23.4236, 34.6189, 58.5023, 108.593, 211.413, 417.413", \
            "26.2489, 32.7957, 43.3892, 65.3044, 112.415, 212.047, 417.492", \
            "39.089, 47.4431, 61.1568, 83.4446, 126.847, 220.303, 418.801", \
            "60.6506, 71.8228, 89.7016, 117.907, 163.426, 249.981, 436.297", \
            "95.3915, 112.172, 136.323, 173.722, 231.453, 323.378, 496.32" \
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
            "14.3416, 20.7137, 33.3888, 58.8586, 109.85, 211.751, 415.516", \
            "15.5584, 22.005, 34.6928, 59.9249, 110.802, 212.731, 416.494", \
            "17.5156, 24.0908, 36.9665, 62.3048, 113.196, 215.48, 418.155", \
            "20.5899, 27.7308, 40.8237, 66.522, 117.253, 218.414, 422.52", \
            "23.6485, 32.7718, 47.8919, 74.1303, 125.481, 226.834, 429.133", \
            "25.3127, 37.4903, 56.8734, 87.936, 140.726, 243.249, 445.939", \
            "21.8944, 38.8061, 64.9294, 105.05, 168.079, 273.834, 478.768", \
            "5.2434, 29.0751, 65.5363, 119.876, 201.502, 328.388, 540.116", \
            "-42.679, -8.93996, 42.6123, 118.684, 229.688, 394.514, 649.182" \
          );
        }
        rise_transition (delay_template_9x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "22.5907, 36.6223, 64.6707, 120.764, 233.008, 457.419, 906.237", \
            "22.6078, 36.6284, 64.66, 120.757, 232.995, 457.436, 906.287", \
            "23.3841, 36.9698, 64.6921, 120.797, 233.021, 457.361, 906.304", \
            "26.4454, 39.3741, 66.157, 121.06, 233.02, 457.447, 905.843", \
            "35.0348, 46.7524, 71.8104, 124.622, 234.074, 457.255, 906.276", \
            "49.8403, 63.7785, 88.0821, 137.084, 241.778, 460.101, 906.262", \
            "73.6073, 90.7728, 120.176, 170.504, 267.762, 476.13, 911.93", \
            "112.264, 134.309, 170.919, 232.078, 334.828, 529.454, 945.395", \
            "173.486, 206.418, 254.278, 331.141, 455.519, 663.005, 1051.7" \
          );
        }
        cell_fall (delay_template_9x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.5548, 16.2168, 25.4584, 44.0933, 81.4355, 156.046, 305.241", \
            "12.9119, 17.6268, 26.8653, 45.2421, 82.3709, 157.066, 306.261", \
            "15.6748, 20.438, 29.7656, 48.1504, 84.8487, 158.925, 308.342", \
            "20.8133, 26.0785, 35.4842, 54.0318, 90.7238, 164.037, 313.035", \
            "27.7607, 35.1646, 46.72, 65.5674, 102.504, 175.812, 322.406", \
            "36.5509, 46.9445, 63.225, 87.6663, 125.66, 199.491, 346.072", \
            "47.1746, 61.6215, 84.4098, 118.886, 169.332, 245.91, 393.455", \
            "59.0799, 79.003, 110.609, 158.819, 229.923, 332.548, 486.422", \
            "70.1306, 97.5046, 141.017, 207.81, 307.17, 451.898, 658.978" \
          );
        }
        fall_transition (delay_template_9x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "16.8524, 26.554, 45.9178, 84.6992, 162.05, 316.842, 626.365", \
            "16.9488, 26.541, 45.9174, 84.7115, 162.103, 316.972, 626.498", \
            "18.2586, 27.3128, 46.1248, 84.7219, 162.159, 316.81, 626.701", \
            "22.5614, 30.7959, 48.4124, 85.5707, 162.161, 316.957, 625.864", \
            "32.0609, 40.344, 56.2417, 90.6726, 164.348, 316.935, 626.52", \
            "47.455, 58.2656, 75.9358, 107.383, 175.474, 321.789, 626.517", \
            "72.6637, 87.0291, 110.13, 146.724, 209.718, 345.284, 636.65", \
            "112.381, 134.3, 165.185, 213.192, 287.881, 414.348, 684.656", \
            "176.886, 208.203, 254.53, 321.479, 419.079, 570.471, 823.497" \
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
            "14.2157, 20.6405, 33.3512, 58.8227, 109.796, 211.687, 415.446", \
            "15.2347, 21.7398, 34.4665, 59.7662, 110.62, 212.515, 416.268", \
            "17.4253, 23.9876, 36.835, 62.1577, 113.085, 214.262, 418.06", \
            "21.556, 28.6147, 41.5285, 67.0238, 117.569, 218.48, 423.333", \
            "25.9435, 35.8268, 50.9763, 76.6307, 127.459, 228.332, 430.095", \
            "29.2178, 43.0776, 64.1693, 95.4914, 146.804, 248.288, 449.984", \
            "27.725, 47.2136, 76.9207, 120.689, 184.434, 287.18, 489.969", \
            "13.4756, 40.7929, 82.5922, 144.343, 233.67, 362.271, 567.986", \
            "-30.5451, 7.57492, 66.1013, 152.94, 279.026, 459.626, 718.015" \
          );
        }
        rise_transition (delay_template_9x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "22.6083, 36.6382, 64.6815, 120.767, 233.006, 457.417, 906.236", \
            "22.6122, 36.6398, 64.66, 120.765, 233, 457.437, 906.287", \
            "23.7504, 37.068, 64.6852, 120.798, 232.943, 457.442, 906.304", \
            "28.2936, 40.5502, 66.6152, 121.044, 233.027, 457.446, 905.91", \
            "39.1331, 50.476, 74.391, 125.73, 233.879, 457.321, 906.255", \
            "54.077, 69.689, 94.5651, 142.288, 244.316, 459.721, 906.319", \
            "77.9096, 97.9279, 130.548, 182.343, 277.899, 481.38, 911.452", \
            "117.265, 143.355, 185.469, 252.252, 357.623, 549.36, 955.286", \
            "180.702, 218.892, 273.934, 360.521, 495.88, 707.33, 1091.85" \
          );
        }
        cell_fall (delay_template_9x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.0995, 15.8072, 25.0741, 43.732, 81.0253, 155.632, 304.824", \
            "12.3727, 17.1704, 26.4682, 44.9021, 82.0603, 156.707, 305.903", \
            "15.0144, 19.8622, 29.2963, 47.7574, 84.5179, 158.668, 308.012", \
            "19.7222, 25.3854, 34.88, 53.5377, 90.3234, 163.708, 312.685", \
            "25.7361, 33.7547, 45.8754, 64.9416, 102.006, 175.401, 322.077", \
            "33.1577, 44.4233, 61.5521, 86.6978, 125.02, 198.983, 345.663", \
            "41.5653, 57.3317, 81.4274, 117.018, 168.282, 245.253, 392.937", \
            "49.4971, 71.4866, 105.171, 155.207, 227.8, 331.418, 485.738", \
            "53.0968, 83.4695, 130.418, 200.526, 302.661, 449.359, 657.713" \
          );
        }
        fall_transition (delay_template_9x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "14.825, 24.5063, 43.8705, 82.5185, 159.945, 314.679, 624.143", \
            "14.8457, 24.5071, 43.8758, 82.5581, 159.827, 314.78, 624.259", \
            "16.0538, 25.0825, 43.9369, 82.5599, 159.909, 314.552, 624.434", \
            "20.5727, 28.5342, 46.1171, 83.2635, 159.895, 314.622, 623.557", \
            "29.9873, 38.4232, 53.969, 88.2719, 161.89, 314.759, 624.114", \
            "44.7379, 55.8579, 73.8204, 104.994, 173.091, 319.216, 624.1", \
            "69.0603, 84.0455, 107.514, 144.517, 207.368, 342.769, 633.998", \
            "108.063, 130.276, 161.457, 210.354, 285.844, 411.88, 682.067", \
            "171.121, 203.401, 250.259, 316.899, 417.388, 568.558, 821.135" \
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
            "20.848, 24.6424, 31.5125, 44.5364, 70.1343, 121.307, 223.433", \
            "22.1853, 26.0016, 32.926, 46.0233, 71.5599, 122.501, 224.536", \
            "24.8895, 28.7296, 35.7412, 49.0068, 74.7769, 125.527, 226.573", \
            "29.87, 33.7678, 40.901, 54.3852, 80.4002, 131.127, 231.154", \
            "36.4525, 40.5749, 48.0183, 61.9527, 88.7402, 140.784, 242.141", \
            "44.0933, 48.5028, 56.17, 70.447, 98.074, 151.502, 255.477", \
            "51.3026, 56.3234, 64.4871, 79.085, 107.171, 162.037, 268.704", \
            "53.9634, 60.1025, 69.4241, 84.7674, 113.403, 169.415, 278.908" \
          );
        }
        rise_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "14.2474, 20.9667, 34.5954, 62.2986, 118.271, 230.743, 456.092", \
            "14.2663, 20.9748, 34.6064, 62.301, 118.252, 230.736, 456.112", \
            "14.2966, 20.9967, 34.6071, 62.2843, 118.262, 230.763, 456.046", \
            "14.6381, 21.1954, 34.7131, 62.3343, 118.243, 230.72, 455.989", \
            "16.511, 22.6595, 35.6831, 62.8662, 118.49, 230.806, 456.115", \
            "19.7565, 25.6144, 37.9406, 64.3613, 119.366, 231.278, 456.132", \
            "24.8096, 30.7268, 42.3758, 67.3547, 121.192, 232.175, 456.783", \
            "32.6481, 38.9036, 50.4097, 74.0603, 125.439, 234.515, 457.933" \
          );
        }
        cell_fall (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "23.1332, 26.5046, 32.2821, 42.7325, 62.8042, 102.543, 181.926", \
            "24.3764, 27.7638, 33.5823, 44.0931, 64.0858, 103.688, 183.107", \
            "26.9749, 30.3806, 36.2569, 46.892, 67.1293, 106.723, 185.609", \
            "32.1346, 35.5835, 41.5531, 52.3507, 72.8227, 112.619, 190.789", \
            "39.3231, 43.1009, 49.4807, 60.6989, 81.6943, 122.286, 201.249", \
            "46.7137, 50.9077, 57.7599, 69.5683, 91.439, 133.287, 214.457", \
            "51.8526, 56.6698, 64.2451, 76.7478, 99.2364, 142.308, 225.891", \
            "48.7309, 54.4622, 63.1828, 76.8485, 100.246, 144.323, 230.14" \
          );
        }
        fall_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.5551, 17.5057, 27.2356, 46.8135, 86.4836, 166.703, 328.029", \
            "12.5705, 17.522, 27.2346, 46.8118, 86.4738, 166.683, 328.043", \
            "12.6125, 17.5406, 27.2651, 46.7894, 86.4793, 166.619, 327.963", \
            "12.884, 17.7472, 27.3771, 46.852, 86.4482, 166.654, 327.951", \
            "15.0886, 19.618, 28.7115, 47.6957, 86.8166, 166.817, 328.147", \
            "18.4925, 23.1909, 32.0359, 50.4225, 88.7025, 167.869, 328.533", \
            "23.0431, 27.8668, 36.9494, 54.7284, 91.8904, 169.854, 329.7", \
            "30.0961, 35.0593, 44.2805, 61.6629, 97.6064, 173.587, 331.953" \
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
