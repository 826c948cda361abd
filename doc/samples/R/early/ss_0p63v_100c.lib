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
            "13.1752, 17.6022, 26.3411, 43.6288, 77.9581, 146.327, 283.731", \
            "17.4579, 23.1984, 32.0999, 49.4443, 83.9145, 152.502, 289.221", \
            "22.5052, 30.892, 43.0423, 61.0901, 95.6475, 164.469, 301.576", \
            "27.6322, 39.8109, 57.5866, 82.6611, 119.053, 188.038, 325.576", \
            "31.1049, 48.4727, 74.2118, 110.882, 161.875, 235.007, 372.852", \
            "28.862, 53.2579, 89.8249, 142.844, 217.424, 320.269, 466.895", \
            "11.9361, 45.8485, 97.0991, 172.383, 280.097, 430.47, 637.069" \
          );
        }
        rise_transition (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "13.2186, 22.8088, 41.9903, 80.3577, 157.071, 310.511, 617.397", \
            "13.4497, 22.8101, 41.9913, 80.3441, 157.084, 310.508, 617.409", \
            "15.3364, 23.9542, 42.2842, 80.3562, 157.071, 310.547, 617.371", \
            "20.7573, 28.33, 45.146, 81.3632, 157.073, 310.533, 617.437", \
            "30.4625, 39.3896, 54.3808, 87.6377, 159.581, 310.521, 617.468", \
            "44.5493, 57.2035, 76.0347, 106.531, 172.65, 316.041, 617.503", \
            "65.9625, 83.7334, 110.365, 149.188, 210.833, 342.712, 628.953", \
            "99.9098, 124.444, 161.793, 216.747, 295.475, 419.359, 683.172", \
            "155.831, 189.479, 240.982, 317.761, 429.186, 588.23, 836.655" \
          );
        }
        cell_fall (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "7.52469, 10.9393, 17.6259, 30.9025, 57.5781, 111.252, 218.565", \
            "8.96916, 12.4151, 19.1615, 32.4956, 58.9979, 112.352, 219.67", \
            "11.871, 15.3967, 22.1881, 35.6064, 62.2284, 115.213, 221.896", \
            "16.0076, 20.95, 28.2564, 41.7311, 68.4912, 121.685, 227.619", \
            "21.3587, 28.5553, 39.0052, 53.976, 80.8254, 134.251, 240.614", \
            "27.8366, 38.2717, 53.5018, 75.0529, 105.411, 158.999, 265.791", \
            "34.8213, 49.826, 71.9056, 103.314, 147.127, 208.286, 315.331", \
            "40.5021, 61.846, 93.5254, 139.037, 202.882, 291.244, 414.021", \
            "40.5205, 70.5142, 115.482, 180.771, 273.263, 401.999, 579.447" \
          );
        }
        fall_transition (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "9.46544, 16.3304, 30.0765, 57.564, 112.527, 222.508, 442.401", \
            "9.77721, 16.3802, 30.0718, 57.5543, 112.532, 222.486, 442.434", \
            "11.595, 17.6055, 30.5353, 57.5639, 112.518, 222.517, 442.406", \
            "16.3483, 21.8195, 33.5035, 58.9463, 112.656, 222.478, 442.299", \
            "24.6202, 31.4549, 42.4142, 65.4294, 115.791, 222.862, 442.412", \
            "37.8057, 47.0624, 61.3295, 83.6829, 129.314, 229.65, 443.224", \
            "59.3371, 72.3999, 91.8859, 121.044, 166.253, 257.246, 457.407", \
            "94.917, 113.796, 141.394, 181.393, 240.563, 331.441, 512.923", \
            "152.095, 181.382, 222.316, 279.236, 360.489, 479.518, 662.019" \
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
            "14.0158, 17.2842, 23.7185, 36.4172, 61.5939, 111.686, 212.331", \
            "18.6274, 22.736, 29.3901, 42.1274, 67.423, 117.686, 217.85", \
            "24.2772, 30.1786, 39.5062, 53.5862, 78.9434, 129.407, 229.88", \
            "30.5446, 38.946, 52.3516, 72.5663, 101.94, 152.543, 253.366", \
            "36.3679, 48.1146, 67.0637, 96.0458, 138.398, 198.597, 299.736", \
            "39.0218, 55.2746, 81.5824, 122.405, 183.04, 269.844, 391.84" \
          );
        }
        rise_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "14.118, 21.1887, 35.3314, 63.5979, 120.074, 233.011, 458.748", \
            "14.3037, 21.2082, 35.3289, 63.5809, 120.09, 232.983, 458.822", \
            "16.0168, 22.4435, 35.8589, 63.6042, 120.092, 233.006, 458.777", \
            "21.106, 26.866, 39.1395, 65.3622, 120.299, 233.021, 458.752", \
            "30.7311, 37.526, 48.8888, 72.835, 124.55, 233.696, 458.86", \
            "44.7521, 54.3028, 69.4319, 92.9475, 140.283, 242.889, 460.592", \
            "66.0157, 79.278, 100.391, 132.661, 181.093, 275.33, 479.608", \
            "99.9189, 118.045, 147.096, 191.984, 258.512, 357.009, 545.275" \
          );
        }
        cell_fall (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.47945, 12.606, 18.7506, 30.947, 55.4601, 104.764, 203.364", \
            "10.6958, 13.8864, 20.1279, 32.4111, 56.8241, 105.702, 204.434", \
            "12.7768, 16.0536, 22.4101, 34.8743, 59.4891, 108.333, 206.073", \
            "15.6208, 19.661, 26.6062, 39.2909, 64.1855, 113.441, 211.1", \
            "19.2704, 24.5458, 33.1974, 47.5976, 73.0189, 122.778, 221.23", \
            "22.8803, 30.3877, 42.0791, 60.2727, 89.5127, 140.453, 239.93", \
            "24.777, 35.6053, 52.2652, 77.0447, 114.29, 173.385, 275.414", \
            "21.7301, 37.0573, 60.8069, 96.0268, 147.059, 222.579, 341.098" \
          );
        }
        fall_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.8658, 18.3016, 31.1764, 56.932, 108.422, 211.461, 417.442", \
            "11.9136, 18.3169, 31.1825, 56.9304, 108.431, 211.431, 417.496", \
            "12.7972, 18.9395, 31.4587, 56.9326, 108.452, 211.404, 417.457", \
            "15.7872, 21.4247, 33.331, 58.0401, 108.644, 211.416, 417.415", \
            "22.1569, 28.3193, 39.4128, 62.5023, 111.214, 212.117, 417.433", \
            "33.7869, 41.3143, 53.7589, 76.0609, 121.089, 217.831, 419.075", \
            "54.8554, 64.4837, 79.6363, 104.804, 149.319, 238.571, 431.039", \
            "90.3198, 103.24, 123.854, 155.157, 206.647, 296.074, 473.639" \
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
            "9.18518, 12.513, 18.9333, 31.5482, 56.7965, 107.386, 208.593", \
            "10.4271, 13.7885, 20.2839, 32.9786, 58.11, 108.515, 209.677", \
            "13.1353, 16.4613, 22.9917, 35.7919, 61.0476, 111.207, 211.904", \
            "17.083, 21.6191, 28.5537, 41.3965, 66.7899, 117.13, 217.371", \
            "21.6888, 28.21, 38.1679, 52.7271, 78.1948, 128.766, 229.325", \
            "26.4426, 35.7166, 50.0331, 71.0616, 101.058, 151.79, 252.731", \
            "29.949, 42.9492, 63.2233, 93.4211, 136.766, 197.675, 298.968", \
            "28.809, 46.8583, 75.1645, 117.849, 180.069, 268.083, 390.873" \
          );
        }
        rise_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.3605, 19.4089, 33.5173, 61.7318, 118.164, 231.043, 456.724", \
            "12.4591, 19.4101, 33.5194, 61.7352, 118.155, 231.02, 456.775", \
            "14.34, 20.5943, 33.9182, 61.7402, 118.174, 230.995, 456.745", \
            "19.8763, 25.247, 37.2818, 63.3945, 118.321, 230.983, 456.696", \
            "29.1931, 36.2377, 47.3013, 70.9325, 122.436, 231.675, 456.767", \
            "42.6653, 52.5359, 67.9944, 91.3716, 138.365, 240.732, 458.365", \
            "63.5963, 77.179, 98.6922, 131.244, 179.526, 273.28, 477.321", \
            "97.331, 116.005, 145.534, 190.656, 257.496, 355.596, 543.229" \
          );
        }
        cell_fall (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.0905, 12.2705, 18.4634, 30.71, 55.2486, 104.557, 203.157", \
            "10.2932, 13.5199, 19.7866, 32.1032, 56.5353, 105.58, 204.139", \
            "12.8664, 16.1072, 22.4287, 34.8423, 59.3879, 108.199, 206.245", \
            "16.4878, 20.923, 27.795, 40.2712, 64.9623, 113.988, 211.528", \
            "20.9097, 27.1435, 36.784, 51.1935, 75.9761, 125.211, 223.141", \
            "25.6866, 34.477, 48.0991, 68.3589, 97.9376, 147.371, 245.691", \
            "29.5068, 41.8737, 61.0979, 89.7822, 131.435, 191.366, 290.204", \
            "29.158, 46.4747, 73.4861, 113.995, 173.028, 257.534, 378.185" \
          );
        }
        fall_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.8728, 18.3046, 31.1759, 56.9266, 108.428, 211.462, 417.447", \
            "11.9444, 18.3104, 31.1808, 56.932, 108.42, 211.434, 417.503", \
            "13.5776, 19.392, 31.5848, 56.9186, 108.45, 211.4, 417.459", \
            "18.3454, 23.4343, 34.6279, 58.5014, 108.583, 211.403, 417.41", \
            "26.2489, 32.785, 43.3892, 65.3372, 112.415, 212.033, 417.492", \
            "39.0685, 47.4271, 61.1737, 83.5175, 126.831, 220.337, 418.782", \
            "60.6506, 71.8402, 89.7016, 117.92, 163.426, 249.859, 436.297", \
            "95.3915, 111.911, 136.323, 173.665, 231.453, 323.796, 496.32" \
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
            "14.3416, 20.7131, 33.3888, 58.8567, 109.85, 211.749, 415.516", \
            "15.5575, 22.0033, 34.6891, 59.9214, 110.793, 212.715, 416.487", \
            "17.5156, 24.0903, 36.9665, 62.2991, 113.196, 215.458, 418.155", \
            "20.5954, 27.7342, 40.8192, 66.5151, 117.242, 218.392, 422.526", \
            "23.6485, 32.7792, 47.8919, 74.1244, 125.481, 226.811, 429.133", \
            "25.2849, 37.4918, 56.8883, 87.9678, 140.708, 243.212, 445.888", \
            "21.8944, 38.7988, 64.9294, 105.067, 168.079, 273.804, 478.768", \
            "5.27322, 29.1105, 65.5107, 119.871, 201.536, 328.521, 540.055", \
            "-42.679, -8.92231, 42.6123, 118.651, 229.688, 394.569, 649.182" \
          );
        }
        rise_transition (delay_template_9x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "22.5907, 36.6216, 64.6707, 120.763, 233.008, 457.418, 906.237", \
            "22.616, 36.632, 64.6596, 120.756, 232.994, 457.435, 906.285", \
            "23.3841, 36.972, 64.6921, 120.795, 233.021, 457.303, 906.304", \
            "26.4651, 39.3958, 66.1603, 121.074, 233.027, 457.448, 905.839", \
            "35.0348, 46.7928, 71.8104, 124.631, 234.074, 457.262, 906.276", \
            "49.8559, 63.6912, 88.1652, 137.124, 241.806, 460.134, 906.289", \
            "73.6073, 90.7236, 120.176, 170.53, 267.762, 476.185, 911.93", \
            "112.24, 134.209, 170.693, 232.093, 334.738, 529.452, 945.497", \
            "173.486, 206.779, 254.278, 330.827, 455.519, 663.043, 1051.7" \
          );
        }
        cell_fall (delay_template_9x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.5548, 16.2168, 25.4584, 44.0933, 81.4355, 156.046, 305.241", \
            "12.9119, 17.6268, 26.8653, 45.2421, 82.3709, 157.066, 306.261", \
            "15.6748, 20.438, 29.7656, 48.1504, 84.8487, 158.925, 308.342", \
            "20.8128, 26.0782, 35.4841, 54.0318, 90.7238, 164.037, 313.035", \
            "27.7607, 35.1642, 46.72, 65.5673, 102.504, 175.812, 322.406", \
            "36.5425, 46.9373, 63.2213, 87.6645, 125.66, 199.491, 346.072", \
            "47.1746, 61.6204, 84.4098, 118.88, 169.332, 245.91, 393.455", \
            "59.0757, 78.9992, 110.582, 158.78, 229.907, 332.539, 486.42", \
            "70.1306, 97.5397, 141.017, 207.774, 307.17, 451.87, 658.978" \
          );
        }
        fall_transition (delay_template_9x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "16.8524, 26.5538, 45.9178, 84.699, 162.05, 316.842, 626.365", \
            "16.948, 26.5405, 45.9174, 84.7115, 162.103, 316.972, 626.498", \
            "18.2586, 27.3122, 46.1248, 84.7219, 162.159, 316.81, 626.701", \
            "22.5382, 30.8038, 48.412, 85.5705, 162.161, 316.957, 625.864", \
            "32.0609, 40.3509, 56.2417, 90.672, 164.348, 316.935, 626.52", \
            "47.4321, 58.2538, 75.8894, 107.4, 175.474, 321.789, 626.517", \
            "72.6637, 86.9615, 110.13, 146.723, 209.718, 345.282, 636.65", \
            "112.299, 134.027, 165.198, 213.21, 287.971, 414.272, 684.65", \
            "176.886, 208.085, 254.53, 321.311, 419.079, 570.376, 823.497" \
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
            "14.2157, 20.6406, 33.3512, 58.8243, 109.796, 211.688, 415.446", \
            "15.2358, 21.7412, 34.4676, 59.7715, 110.626, 212.52, 416.268", \
            "17.4253, 23.9878, 36.835, 62.1609, 113.085, 214.256, 418.06", \
            "21.5542, 28.6139, 41.5296, 67.0292, 117.576, 218.497, 423.334", \
            "25.9435, 35.8255, 50.9763, 76.6315, 127.459, 228.34, 430.095", \
            "29.2019, 43.0632, 64.1629, 95.4894, 146.805, 248.309, 450.003", \
            "27.725, 47.2099, 76.9207, 120.677, 184.434, 287.181, 489.969", \
            "13.4837, 40.8199, 82.5641, 144.278, 233.64, 362.266, 567.99", \
            "-30.5451, 7.5703, 66.1013, 152.908, 279.026, 459.566, 718.015" \
          );
        }
        rise_transition (delay_template_9x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "22.6083, 36.6374, 64.6815, 120.766, 233.006, 457.415, 906.236", \
            "22.6125, 36.6377, 64.6597, 120.764, 232.997, 457.435, 906.286", \
            "23.7504, 37.0596, 64.6852, 120.796, 232.943, 457.413, 906.304", \
            "28.377, 40.5985, 66.6045, 121.035, 233.023, 457.439, 905.909", \
            "39.1331, 50.4747, 74.391, 125.715, 233.879, 457.31, 906.255", \
            "54.3792, 69.7165, 94.6705, 142.319, 244.299, 459.691, 906.305", \
            "77.9096, 97.9446, 130.548, 182.582, 277.899, 481.342, 911.452", \
            "117.359, 143.413, 185.434, 252.481, 357.969, 549.511, 955.145", \
            "180.702, 218.957, 273.934, 360.379, 495.88, 708.401, 1091.85" \
          );
        }
        cell_fall (delay_template_9x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.0995, 15.8073, 25.0741, 43.7319, 81.0253, 155.632, 304.824", \
            "12.3727, 17.1704, 26.4683, 44.9021, 82.0603, 156.707, 305.903", \
            "15.0144, 19.8622, 29.2963, 47.7574, 84.5179, 158.642, 308.012", \
            "19.7213, 25.385, 34.8798, 53.5377, 90.3234, 163.708, 312.685", \
            "25.7361, 33.7539, 45.8754, 64.9415, 102.006, 175.401, 322.077", \
            "33.1514, 44.416, 61.5489, 86.6959, 125.02, 198.983, 345.663", \
            "41.5653, 57.3297, 81.4274, 117.013, 168.282, 245.252, 392.937", \
            "49.5022, 71.4875, 105.152, 155.172, 227.786, 331.41, 485.737", \
            "53.0968, 83.4862, 130.418, 200.504, 302.661, 449.336, 657.713" \
          );
        }
        fall_transition (delay_template_9x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "14.825, 24.5063, 43.8705, 82.5185, 159.945, 314.679, 624.143", \
            "14.8457, 24.5071, 43.8758, 82.5581, 159.827, 314.78, 624.259", \
            "16.0538, 25.0826, 43.9369, 82.5599, 159.909, 314.549, 624.434", \
            "20.562, 28.5818, 46.117, 83.2635, 159.895, 314.622, 623.557", \
            "29.9873, 38.3304, 53.969, 88.2717, 161.89, 314.759, 624.114", \
            "44.7448, 55.883, 73.8336, 104.953, 173.09, 319.217, 624.1", \
            "69.0603, 84.0851, 107.514, 144.468, 207.368, 342.768, 633.998", \
            "108.037, 130.181, 161.574, 210.326, 285.921, 411.818, 682.061", \
            "171.121, 203.395, 250.259, 316.664, 417.388, 568.264, 821.135" \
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
            "20.848, 24.636, 31.5125, 44.5369, 70.1343, 121.301, 223.433", \
            "22.1884, 25.9977, 32.9291, 46.0241, 71.5577, 122.496, 224.532", \
            "24.8895, 28.7261, 35.7412, 49.0069, 74.7769, 125.513, 226.573", \
            "29.87, 33.7673, 40.9011, 54.3787, 80.3849, 131.115, 231.136", \
            "36.4525, 40.5788, 48.0183, 61.9806, 88.7402, 140.733, 242.141", \
            "44.085, 48.5053, 56.1697, 70.5045, 98.1083, 151.515, 255.38", \
            "51.3026, 56.3223, 64.4871, 79.0966, 107.171, 162.131, 268.704", \
            "53.9634, 60.1022, 69.4241, 84.7647, 113.403, 169.514, 278.908" \
          );
        }
        rise_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "14.2474, 20.9603, 34.5954, 62.2984, 118.271, 230.743, 456.092", \
            "14.2667, 20.9688, 34.6066, 62.3005, 118.252, 230.736, 456.112", \
            "14.2966, 20.9934, 34.6071, 62.2838, 118.262, 230.763, 456.046", \
            "14.6389, 21.2099, 34.7227, 62.3342, 118.243, 230.72, 455.989", \
            "16.511, 22.6612, 35.6831, 62.8659, 118.49, 230.806, 456.115", \
            "19.729, 25.5982, 37.9452, 64.3621, 119.366, 231.278, 456.132", \
            "24.8096, 30.6816, 42.3758, 67.4357, 121.192, 232.175, 456.783", \
            "32.6481, 38.9113, 50.4097, 74.0919, 125.439, 234.522, 457.933" \
          );
        }
        cell_fall (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "23.1332, 26.4998, 32.2821, 42.7323, 62.8042, 102.536, 181.926", \
            "24.3791, 27.7614, 33.5848, 44.0932, 64.0842, 103.68, 183.104", \
            "26.9749, 30.378, 36.2569, 46.894, 67.1293, 106.711, 185.609", \
            "32.1358, 35.5828, 41.5562, 52.3475, 72.8069, 112.585, 190.777", \
            "39.3231, 43.1035, 49.4807, 60.7251, 81.6943, 122.251, 201.249", \
            "46.6905, 50.8926, 57.7444, 69.6047, 91.4524, 133.299, 214.381", \
            "51.8526, 56.6708, 64.2451, 76.7556, 99.2364, 142.397, 225.891", \
            "48.7309, 54.4636, 63.1828, 76.8433, 100.246, 144.429, 230.14" \
          );
        }
        fall_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.5551, 17.5049, 27.2356, 46.8127, 86.4836, 166.703, 328.029", \
            "12.5705, 17.5202, 27.2342, 46.8086, 86.4738, 166.684, 328.043", \
            "12.6125, 17.5432, 27.2651, 46.7822, 86.4793, 166.616, 327.963", \
            "12.9208, 17.7767, 27.3808, 46.8532, 86.4491, 166.654, 327.951", \
            "15.0886, 19.6156, 28.7115, 47.6958, 86.8166, 166.821, 328.147", \
            "18.4968, 23.1157, 32.0307, 50.4215, 88.6945, 167.883, 328.534", \
            "23.0431, 27.899, 36.9494, 54.6961, 91.8904, 169.813, 329.7", \
            "30.0961, 35.1736, 44.2805, 61.7345, 97.6064, 173.538, 331.953" \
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
