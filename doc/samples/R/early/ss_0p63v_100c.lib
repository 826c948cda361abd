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
        racorr_cell_rise_t0 : -513.1317285;
        racorr_cell_rise_a : 2348.005815;
        racorr_cell_rise_mu : -3.212182485;
        racorr_cell_rise_sigma : 0.01043287337;
        racorr_rise_transition_t0 : 44.32810208;
        racorr_rise_transition_a : 1.926629663;
        racorr_rise_transition_mu : 0.4689485089;
        racorr_rise_transition_sigma : 0.01018563418;
        racorr_cell_fall_t0 : -923.5679021;
        racorr_cell_fall_a : 6516.272694;
        racorr_cell_fall_mu : -5.772003574;
        racorr_cell_fall_sigma : 0.01111827819;
        racorr_fall_transition_t0 : 40.2034196;
        racorr_fall_transition_a : 0.2803939047;
        racorr_fall_transition_mu : 0.5357670651;
        racorr_fall_transition_sigma : 0.01086654779;
        cell_rise (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "8.99755, 13.4062, 22.0417, 39.1722, 73.5411, 142.556, 280.536", \
            "10.3493, 14.7844, 23.484, 40.6797, 74.8911, 143.604, 281.618", \
            "13.1752, 17.6022, 26.3411, 43.6288, 77.9581, 146.327, 283.731", \
            "17.4592, 23.1992, 32.1, 49.4445, 83.9146, 152.502, 289.221", \
            "22.5091, 30.8944, 43.0429, 61.0905, 95.6476, 164.469, 301.576", \
            "27.6411, 39.8184, 57.5924, 82.6648, 119.053, 188.039, 325.576", \
            "31.1246, 48.4917, 74.2304, 110.894, 161.878, 235.008, 372.852", \
            "28.8815, 53.2828, 89.8564, 142.872, 217.448, 320.284, 466.899", \
            "11.9409, 45.8768, 97.1537, 172.448, 280.173, 430.518, 637.079" \
          );
        }
        rise_transition (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "13.2186, 22.8088, 41.9903, 80.3577, 157.071, 310.511, 617.397", \
            "13.4497, 22.8101, 41.9913, 80.3441, 157.084, 310.508, 617.409", \
            "15.3364, 23.9542, 42.2842, 80.3562, 157.071, 310.547, 617.371", \
            "20.7573, 28.3303, 45.147, 81.3641, 157.073, 310.533, 617.437", \
            "30.4625, 39.3904, 54.3831, 87.6396, 159.581, 310.521, 617.468", \
            "44.5493, 57.2041, 76.0364, 106.544, 172.688, 316.077, 617.503", \
            "65.9625, 83.7335, 110.365, 149.22, 210.925, 342.788, 628.953", \
            "99.9098, 124.451, 161.81, 216.782, 295.539, 419.433, 683.266", \
            "155.831, 189.499, 241.033, 317.796, 429.188, 588.31, 836.88" \
          );
        }
        cell_fall (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "7.52469, 10.9393, 17.6259, 30.9025, 57.5781, 111.252, 218.565", \
            "8.96918, 12.4151, 19.1615, 32.4956, 58.9979, 112.352, 219.67", \
            "11.8711, 15.3967, 22.1881, 35.6064, 62.2285, 115.213, 221.896", \
            "16.0083, 20.9504, 28.2565, 41.7311, 68.4912, 121.685, 227.619", \
            "21.3608, 28.5565, 39.0055, 53.9762, 80.8254, 134.251, 240.614", \
            "27.8418, 38.2758, 53.5048, 75.0547, 105.411, 159, 265.791", \
            "34.8336, 49.8368, 71.9152, 103.32, 147.128, 208.287, 315.332", \
            "40.5172, 61.8632, 93.5454, 139.053, 202.894, 291.252, 414.022", \
            "40.5344, 70.5413, 115.524, 180.812, 273.302, 402.023, 579.452" \
          );
        }
        fall_transition (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "9.46544, 16.3304, 30.0765, 57.564, 112.527, 222.508, 442.401", \
            "9.77721, 16.3802, 30.0718, 57.5543, 112.532, 222.486, 442.434", \
            "11.595, 17.6055, 30.5353, 57.5639, 112.518, 222.517, 442.406", \
            "16.3483, 21.8207, 33.5035, 58.9463, 112.656, 222.478, 442.299", \
            "24.6257, 31.4584, 42.4142, 65.4294, 115.791, 222.862, 442.412", \
            "37.811, 47.0657, 61.3295, 83.6829, 129.314, 229.65, 443.224", \
            "59.3405, 72.402, 91.8859, 121.044, 166.253, 257.246, 457.407", \
            "94.9197, 113.806, 141.415, 181.418, 240.594, 331.462, 512.923", \
            "152.095, 181.391, 222.382, 279.313, 360.581, 479.579, 662.019" \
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
        racorr_cell_rise_t0 : -545.7400522;
        racorr_cell_rise_a : 2543.139831;
        racorr_cell_rise_mu : -3.336113973;
        racorr_cell_rise_sigma : 0.01242354435;
        racorr_rise_transition_t0 : 42.37331867;
        racorr_rise_transition_a : 1.05065793;
        racorr_rise_transition_mu : 0.5012957599;
        racorr_rise_transition_sigma : 0.010807098;
        racorr_cell_fall_t0 : -703.7393101;
        racorr_cell_fall_a : 3271.056738;
        racorr_cell_fall_mu : -3.498394421;
        racorr_cell_fall_sigma : 0.009432213703;
        racorr_fall_transition_t0 : 32.56053038;
        racorr_fall_transition_a : 1.279718911;
        racorr_fall_transition_mu : 0.4747496924;
        racorr_fall_transition_sigma : 0.01050224327;
        cell_rise (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.91283, 13.1499, 19.4986, 32.057, 57.263, 107.884, 209.093", \
            "11.2446, 14.5095, 20.9092, 33.5346, 58.5933, 108.954, 210.13", \
            "14.0159, 17.2843, 23.7185, 36.4172, 61.5939, 111.686, 212.331", \
            "18.629, 22.737, 29.3905, 42.1277, 67.423, 117.686, 217.85", \
            "24.2824, 30.1819, 39.5074, 53.587, 78.9435, 129.407, 229.88", \
            "30.5611, 38.9599, 52.3628, 72.5735, 101.942, 152.544, 253.367", \
            "36.411, 48.1541, 67.0999, 96.0685, 138.404, 198.601, 299.736", \
            "39.0683, 55.3384, 81.6664, 122.468, 183.081, 269.869, 391.844" \
          );
        }
        rise_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "14.1182, 21.1889, 35.3314, 63.5979, 120.074, 233.012, 458.748", \
            "14.3038, 21.2083, 35.329, 63.581, 120.09, 232.983, 458.822", \
            "16.0168, 22.4436, 35.8591, 63.6043, 120.092, 233.006, 458.777", \
            "21.1094, 26.869, 39.1417, 65.3642, 120.299, 233.021, 458.752", \
            "30.7409, 37.5339, 48.8941, 72.8391, 124.55, 233.696, 458.86", \
            "44.7595, 54.3089, 69.4362, 92.9504, 140.283, 242.889, 460.592", \
            "66.0161, 79.279, 100.393, 132.663, 181.093, 275.33, 479.609", \
            "99.9356, 118.055, 147.096, 191.987, 258.52, 357.025, 545.306" \
          );
        }
        cell_fall (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.4803, 12.607, 18.7518, 30.9495, 55.4657, 104.772, 203.377", \
            "10.6967, 13.8878, 20.1301, 32.4145, 56.83, 105.709, 204.441", \
            "12.7779, 16.0557, 22.4138, 34.8791, 59.4959, 108.339, 206.073", \
            "15.6223, 19.6632, 26.6093, 39.2958, 64.1941, 113.45, 211.11", \
            "19.2723, 24.5472, 33.1984, 47.6029, 73.031, 122.793, 221.251", \
            "22.8868, 30.3935, 42.0841, 60.28, 89.5233, 140.47, 239.959", \
            "24.7947, 35.6216, 52.2802, 77.0547, 114.294, 173.405, 275.457", \
            "21.7414, 37.0756, 60.833, 96.0494, 147.078, 222.599, 341.12" \
          );
        }
        fall_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.8671, 18.3032, 31.1785, 56.9348, 108.425, 211.467, 417.454", \
            "11.9142, 18.3178, 31.1837, 56.9321, 108.434, 211.438, 417.513", \
            "12.7972, 18.9396, 31.4591, 56.9334, 108.454, 211.411, 417.478", \
            "15.7872, 21.4248, 33.3312, 58.0406, 108.645, 211.424, 417.442", \
            "22.1569, 28.3193, 39.4128, 62.5023, 111.214, 212.126, 417.466", \
            "33.7869, 41.3143, 53.7589, 76.0615, 121.09, 217.838, 419.098", \
            "54.8554, 64.4837, 79.6363, 104.805, 149.323, 238.577, 431.051", \
            "90.3198, 103.261, 124.05, 155.28, 206.647, 296.075, 473.642" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        racorr_cell_rise_t0 : -496.83849;
        racorr_cell_rise_a : 2197.374516;
        racorr_cell_rise_mu : -3.088221274;
        racorr_cell_rise_sigma : 0.01264180842;
        racorr_rise_transition_t0 : 42.21132036;
        racorr_rise_transition_a : 0.8472739965;
        racorr_rise_transition_mu : 0.4988803741;
        racorr_rise_transition_sigma : 0.0117800798;
        racorr_cell_fall_t0 : -570.2493021;
        racorr_cell_fall_a : 2502.200603;
        racorr_cell_fall_mu : -3.148056799;
        racorr_cell_fall_sigma : 0.01008968389;
        racorr_fall_transition_t0 : 37.2382138;
        racorr_fall_transition_a : 1.264806176;
        racorr_fall_transition_mu : 0.4505089728;
        racorr_fall_transition_sigma : 0.008712292271;
        cell_rise (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.18518, 12.513, 18.9333, 31.5482, 56.7965, 107.386, 208.593", \
            "10.4272, 13.7885, 20.2839, 32.9786, 58.11, 108.515, 209.677", \
            "13.1355, 16.4614, 22.9917, 35.7919, 61.0476, 111.207, 211.904", \
            "17.0851, 21.6204, 28.5541, 41.3968, 66.7899, 117.13, 217.371", \
            "21.6952, 28.2141, 38.1692, 52.7279, 78.1949, 128.766, 229.325", \
            "26.4568, 35.7289, 50.0434, 71.0683, 101.06, 151.792, 252.731", \
            "29.9799, 42.9804, 63.2554, 93.4416, 136.772, 197.679, 298.968", \
            "28.8371, 46.9053, 75.2332, 117.903, 180.105, 268.106, 390.877" \
          );
        }
        rise_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.3605, 19.4089, 33.5173, 61.7318, 118.164, 231.043, 456.724", \
            "12.4591, 19.4101, 33.5194, 61.7352, 118.155, 231.02, 456.775", \
            "14.34, 20.5943, 33.9182, 61.7402, 118.174, 230.995, 456.745", \
            "19.8763, 25.247, 37.2818, 63.3946, 118.321, 230.983, 456.696", \
            "29.1931, 36.2377, 47.3013, 70.9326, 122.436, 231.675, 456.767", \
            "42.6679, 52.5375, 67.9944, 91.3717, 138.365, 240.732, 458.365", \
            "63.6041, 77.1837, 98.6922, 131.244, 179.526, 273.28, 477.322", \
            "97.3635, 116.025, 145.534, 190.658, 257.501, 355.609, 543.258" \
          );
        }
        cell_fall (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.09059, 12.2708, 18.464, 30.7118, 55.2531, 104.565, 203.17", \
            "10.2933, 13.5201, 19.7871, 32.1045, 56.5387, 105.586, 204.152", \
            "12.8665, 16.1073, 22.4289, 34.8431, 59.3901, 108.205, 206.258", \
            "16.4891, 20.9239, 27.7955, 40.272, 64.9638, 113.993, 211.539", \
            "20.9137, 27.1462, 36.785, 51.1942, 75.9765, 125.215, 223.15", \
            "25.6938, 34.4835, 48.1049, 68.3629, 97.9392, 147.374, 245.697", \
            "29.5199, 41.8888, 61.1155, 89.7938, 131.44, 191.369, 290.205", \
            "29.1706, 46.4956, 73.5164, 114.022, 173.051, 257.549, 378.187" \
          );
        }
        fall_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.8728, 18.3051, 31.1775, 56.929, 108.432, 211.469, 417.46", \
            "11.9444, 18.3116, 31.1847, 56.9367, 108.424, 211.442, 417.516", \
            "13.5776, 19.3938, 31.5909, 56.9257, 108.456, 211.409, 417.471", \
            "18.3454, 23.4353, 34.6311, 58.5082, 108.598, 211.421, 417.424", \
            "26.2489, 32.785, 43.3892, 65.344, 112.439, 212.06, 417.509", \
            "39.0685, 47.4271, 61.1737, 83.5259, 126.857, 220.374, 418.834", \
            "60.6506, 71.8402, 89.7016, 117.931, 163.458, 249.91, 436.387", \
            "95.3915, 112.096, 136.777, 173.956, 231.453, 323.796, 496.32" \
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
        racorr_cell_rise_t0 : -85.68601278;
        racorr_cell_rise_a : 156.1483817;
        racorr_cell_rise_mu : -0.1910106638;
        racorr_cell_rise_sigma : 0.009851596223;
        racorr_rise_transition_t0 : 40.11625467;
        racorr_rise_transition_a : 7.397608735;
        racorr_rise_transition_mu : 0.426235819;
        racorr_rise_transition_sigma : 0.009857002606;
        racorr_cell_fall_t0 : 19.18875278;
        racorr_cell_fall_a : 41.10702805;
        racorr_cell_fall_mu : 0.1570793462;
        racorr_cell_fall_sigma : 0.01909080402;
        racorr_fall_transition_t0 : 44.59117055;
        racorr_fall_transition_a : 2.368698662;
        racorr_fall_transition_mu : 0.4809062425;
        racorr_fall_transition_sigma : 0.0180731581;
        cell_rise (delay_template_9x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "14.3421, 20.7141, 33.3907, 58.8601, 109.856, 211.761, 415.541", \
            "15.5582, 22.0045, 34.6914, 59.9242, 110.797, 212.725, 416.509", \
            "17.5166, 24.0919, 36.9695, 62.3014, 113.196, 215.463, 418.175", \
            "20.5975, 27.7367, 40.8225, 66.5194, 117.248, 218.405, 422.555", \
            "23.6529, 32.7834, 47.8958, 74.1323, 125.496, 226.835, 429.175", \
            "25.2994, 37.5072, 56.9054, 87.9841, 140.724, 243.239, 445.939", \
            "21.9322, 38.8405, 64.9765, 105.101, 168.096, 273.838, 478.834", \
            "5.30972, 29.1527, 65.5602, 119.924, 201.594, 328.582, 540.121", \
            "-42.6725, -8.90543, 42.641, 118.736, 229.843, 394.684, 649.246" \
          );
        }
        rise_transition (delay_template_9x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "22.5909, 36.6221, 64.6718, 120.766, 233.018, 457.44, 906.288", \
            "22.6167, 36.633, 64.6608, 120.759, 233.001, 457.449, 906.311", \
            "23.3854, 36.9734, 64.6932, 120.797, 233.027, 457.308, 906.304", \
            "26.4658, 39.3979, 66.1654, 121.08, 233.03, 457.457, 905.863", \
            "35.0348, 46.7959, 71.82, 124.64, 234.074, 457.274, 906.324", \
            "49.8559, 63.6933, 88.171, 137.129, 241.806, 460.14, 906.313", \
            "73.6073, 90.7236, 120.176, 170.53, 267.762, 476.185, 911.93", \
            "112.24, 134.23, 170.748, 232.13, 334.738, 529.453, 945.502", \
            "173.486, 206.843, 254.439, 330.933, 455.519, 663.047, 1051.71" \
          );
        }
        cell_fall (delay_template_9x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.5548, 16.2168, 25.4584, 44.0933, 81.4355, 156.046, 305.241", \
            "12.9119, 17.6268, 26.8653, 45.2421, 82.3709, 157.066, 306.261", \
            "15.6748, 20.438, 29.7656, 48.1504, 84.8487, 158.925, 308.342", \
            "20.814, 26.079, 35.4844, 54.032, 90.7238, 164.037, 313.035", \
            "27.7647, 35.1668, 46.7209, 65.5679, 102.504, 175.812, 322.406", \
            "36.5617, 46.9517, 63.2304, 87.6703, 125.661, 199.492, 346.073", \
            "47.2316, 61.664, 84.439, 118.898, 169.337, 245.913, 393.455", \
            "59.1653, 79.0868, 110.669, 158.847, 229.951, 332.567, 486.427", \
            "70.2698, 97.7184, 141.241, 207.959, 307.311, 451.959, 658.999" \
          );
        }
        fall_transition (delay_template_9x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "16.8524, 26.5538, 45.9179, 84.699, 162.05, 316.842, 626.365", \
            "16.948, 26.5406, 45.9176, 84.7117, 162.103, 316.972, 626.498", \
            "18.2586, 27.3123, 46.1252, 84.7223, 162.159, 316.81, 626.701", \
            "22.5382, 30.8038, 48.4122, 85.5707, 162.161, 316.957, 625.864", \
            "32.0609, 40.3509, 56.2417, 90.672, 164.349, 316.935, 626.52", \
            "47.446, 58.2637, 75.8931, 107.402, 175.474, 321.789, 626.517", \
            "72.7059, 86.9912, 110.141, 146.73, 209.718, 345.282, 636.65", \
            "112.308, 134.136, 165.42, 213.354, 287.971, 414.272, 684.65", \
            "176.886, 208.125, 254.749, 321.728, 419.079, 570.376, 823.497" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        racorr_cell_rise_t0 : 8.590964901;
        racorr_cell_rise_a : 46.67871697;
        racorr_cell_rise_mu : 0.1571630475;
        racorr_cell_rise_sigma : 0.01080480761;
        racorr_rise_transition_t0 : 42.6290667;
        racorr_rise_transition_a : 7.795143378;
        racorr_rise_transition_mu : 0.4119647856;
        racorr_rise_transition_sigma : 0.009129726124;
        racorr_cell_fall_t0 : 14.85461468;
        racorr_cell_fall_a : 45.58905374;
        racorr_cell_fall_mu : 0.1250109718;
        racorr_cell_fall_sigma : 0.019229038;
        racorr_fall_transition_t0 : 44.08698795;
        racorr_fall_transition_a : 2.043511472;
        racorr_fall_transition_mu : 0.4804761422;
        racorr_fall_transition_sigma : 0.01908933711;
        cell_rise (delay_template_9x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "14.2161, 20.6416, 33.3534, 58.8282, 109.804, 211.701, 415.471", \
            "15.2362, 21.7419, 34.4688, 59.7735, 110.63, 212.529, 416.289", \
            "17.4256, 23.9881, 36.835, 62.1609, 113.085, 214.26, 418.077", \
            "21.5575, 28.616, 41.5302, 67.0296, 117.576, 218.502, 423.355", \
            "25.9533, 35.8318, 50.9781, 76.6326, 127.459, 228.346, 430.118", \
            "29.2147, 43.0762, 64.1765, 95.4982, 146.807, 248.315, 450.017", \
            "27.7406, 47.2367, 76.9616, 120.704, 184.441, 287.185, 489.969", \
            "13.5076, 40.85, 82.6022, 144.32, 233.687, 362.298, 568", \
            "-30.5091, 7.59287, 66.1094, 152.976, 279.169, 459.662, 718.047" \
          );
        }
        rise_transition (delay_template_9x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "22.6097, 36.6385, 64.6815, 120.769, 233.017, 457.439, 906.288", \
            "22.6146, 36.6402, 64.6621, 120.767, 233.002, 457.446, 906.312", \
            "23.7534, 37.0634, 64.69, 120.801, 232.943, 457.413, 906.304", \
            "28.3788, 40.6005, 66.6069, 121.038, 233.023, 457.446, 905.936", \
            "39.1331, 50.4747, 74.391, 125.715, 233.879, 457.324, 906.309", \
            "54.3792, 69.7165, 94.6705, 142.319, 244.299, 459.698, 906.332", \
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
            "12.3727, 17.1705, 26.4683, 44.9021, 82.0603, 156.707, 305.903", \
            "15.0147, 19.8624, 29.2963, 47.7575, 84.5179, 158.642, 308.012", \
            "19.7231, 25.3861, 34.8802, 53.5379, 90.3234, 163.708, 312.685", \
            "25.7415, 33.7574, 45.8764, 64.9422, 102.006, 175.401, 322.077", \
            "33.1683, 44.4291, 61.5578, 86.7016, 125.021, 198.984, 345.663", \
            "41.6092, 57.3659, 81.4554, 117.031, 168.286, 245.255, 392.938", \
            "49.5555, 71.5455, 105.216, 155.223, 227.823, 331.434, 485.743", \
            "53.1442, 83.5793, 130.562, 200.634, 302.778, 449.409, 657.732" \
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
            "44.7676, 55.8972, 73.8336, 104.953, 173.09, 319.217, 624.1", \
            "69.13, 84.1279, 107.514, 144.468, 207.368, 342.768, 633.998", \
            "108.05, 130.537, 162.391, 210.859, 285.921, 411.818, 682.062", \
            "171.121, 203.6, 252.763, 318.266, 417.388, 568.264, 821.135" \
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
        racorr_cell_rise_t0 : -469.9377129;
        racorr_cell_rise_a : 1345.857224;
        racorr_cell_rise_mu : -1.700879751;
        racorr_cell_rise_sigma : 0.0129156267;
        racorr_rise_transition_t0 : 13.22496343;
        racorr_rise_transition_a : 6.366813396;
        racorr_rise_transition_mu : 0.3850225598;
        racorr_rise_transition_sigma : 0.01282789059;
        racorr_cell_fall_t0 : -256.8737376;
        racorr_cell_fall_a : 531.6784729;
        racorr_cell_fall_mu : -0.8253964156;
        racorr_cell_fall_sigma : 0.01218758259;
        racorr_fall_transition_t0 : 15.14102917;
        racorr_fall_transition_a : 3.40177027;
        racorr_fall_transition_mu : 0.4193754271;
        racorr_fall_transition_sigma : 0.01335020432;
        cell_rise (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "20.848, 24.636, 31.5125, 44.537, 70.1346, 121.303, 223.439", \
            "22.1884, 25.9977, 32.9291, 46.0253, 71.5614, 122.501, 224.542", \
            "24.8895, 28.7261, 35.7412, 49.0096, 74.7847, 125.524, 226.587", \
            "29.8717, 33.7691, 40.903, 54.3865, 80.4026, 131.139, 231.171", \
            "36.4579, 40.5843, 48.024, 61.9977, 88.7744, 140.777, 242.204", \
            "44.11, 48.5306, 56.1958, 70.5396, 98.1566, 151.576, 255.467", \
            "51.3745, 56.3946, 64.5606, 79.1691, 107.246, 162.223, 268.831", \
            "54.0794, 60.2243, 69.5531, 84.8999, 113.548, 169.661, 279.069" \
          );
        }
        rise_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "14.2474, 20.9613, 34.5986, 62.3013, 118.271, 230.743, 456.092", \
            "14.2667, 20.9693, 34.6082, 62.3019, 118.252, 230.736, 456.112", \
            "14.2966, 20.9934, 34.6071, 62.2838, 118.262, 230.763, 456.046", \
            "14.6389, 21.2103, 34.7241, 62.3354, 118.243, 230.72, 455.989", \
            "16.511, 22.6621, 35.6859, 62.8684, 118.49, 230.806, 456.115", \
            "19.729, 25.6129, 37.9903, 64.4017, 119.368, 231.28, 456.132", \
            "24.8097, 30.7154, 42.471, 67.515, 121.197, 232.179, 456.783", \
            "32.6481, 38.9113, 50.4097, 74.0919, 125.439, 234.523, 457.934" \
          );
        }
        cell_fall (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "23.1332, 26.4998, 32.2821, 42.7323, 62.8042, 102.538, 181.931", \
            "24.3791, 27.7614, 33.5848, 44.0933, 64.0845, 103.682, 183.113", \
            "26.9749, 30.378, 36.2569, 46.8942, 67.1299, 106.715, 185.622", \
            "32.1385, 35.5854, 41.559, 52.3541, 72.8196, 112.605, 190.81", \
            "39.3316, 43.1117, 49.4889, 60.7435, 81.7274, 122.294, 201.311", \
            "46.7343, 50.9363, 57.7885, 69.6557, 91.5141, 133.371, 214.474", \
            "51.9797, 56.7973, 64.3721, 76.8768, 99.3544, 142.524, 226.039", \
            "48.891, 54.6305, 63.3576, 77.0228, 100.434, 144.621, 230.348" \
          );
        }
        fall_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.5551, 17.5067, 27.241, 46.8177, 86.4852, 166.704, 328.029", \
            "12.5705, 17.5228, 27.2421, 46.8156, 86.4747, 166.684, 328.043", \
            "12.6125, 17.5465, 27.2753, 46.7912, 86.4795, 166.617, 327.963", \
            "12.9208, 17.7784, 27.386, 46.8579, 86.4501, 166.655, 327.951", \
            "15.0886, 19.6156, 28.7115, 47.6963, 86.8183, 166.822, 328.147", \
            "18.4993, 23.1172, 32.0307, 50.4312, 88.7289, 167.916, 328.534", \
            "23.0494, 27.9027, 36.9494, 54.7162, 91.9594, 169.877, 329.7", \
            "30.0961, 35.1736, 44.2805, 61.7719, 97.7277, 173.648, 331.953" \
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
