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
        racorr_cell_rise_t0 : 28.31582323;
        racorr_cell_rise_a : 36.74766604;
        racorr_cell_rise_mu : 0.2176613791;
        racorr_cell_rise_sigma : 0.01052968666;
        racorr_rise_transition_t0 : 49.84654182;
        racorr_rise_transition_a : 9.033108258;
        racorr_rise_transition_mu : 0.4226275032;
        racorr_rise_transition_sigma : 0.01053920273;
        racorr_cell_fall_t0 : 28.06751846;
        racorr_cell_fall_a : 34.74849515;
        racorr_cell_fall_mu : 0.2058274074;
        racorr_cell_fall_sigma : 0.0111872299;
        racorr_fall_transition_t0 : 47.48032651;
        racorr_fall_transition_a : 3.516331987;
        racorr_fall_transition_mu : 0.4674083869;
        racorr_fall_transition_sigma : 0.01118869732;
        cell_rise (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "8.99764, 13.4266, 22.0829, 39.1736, 73.6579, 142.741, 280.53", \
            "10.1826, 14.6799, 23.4935, 40.8886, 75.3601, 144.369, 282.299", \
            "12.6845, 17.2219, 26.1857, 43.9098, 78.6354, 147.42, 284.864", \
            "17.0875, 22.4721, 31.583, 49.6469, 84.512, 153.579, 290.222", \
            "22.508, 30.7343, 42.4971, 61.0943, 95.7608, 164.819, 301.564", \
            "27.7353, 39.8943, 57.3423, 81.6215, 116.755, 186.41, 325.272", \
            "31.1689, 48.6824, 74.353, 110.367, 157.698, 229.386, 370.52", \
            "28.836, 53.38, 90.1291, 142.957, 215.157, 313.319, 460.517", \
            "11.9384, 45.8218, 97.1059, 172.479, 282.294, 433.088, 637.074" \
          );
        }
        rise_transition (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "13.2185, 22.8065, 41.9894, 80.354, 157.085, 310.547, 617.397", \
            "13.4802, 23.1207, 42.4285, 80.9193, 157.808, 311.258, 617.422", \
            "15.1266, 24.0838, 42.9218, 81.4768, 158.558, 311.993, 617.407", \
            "20.0386, 27.9185, 45.3693, 82.4452, 159.279, 312.726, 617.366", \
            "30.4496, 38.2048, 53.51, 87.6435, 161.2, 313.443, 617.428", \
            "45.3743, 56.9412, 73.6267, 103.773, 172.243, 319.661, 626.636", \
            "67.6387, 84.7682, 109.318, 143.773, 205.643, 343.541, 641.764", \
            "101.529, 126.382, 162.685, 213.362, 286.783, 412.826, 693.16", \
            "155.136, 190.397, 242.846, 317.606, 426.951, 578.386, 836.885" \
          );
        }
        cell_fall (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "7.52485, 10.9533, 17.6584, 30.8998, 57.6795, 111.438, 218.541", \
            "8.78517, 12.2803, 19.1304, 32.651, 59.4093, 113.041, 220.397", \
            "11.3944, 14.9547, 21.9573, 35.7981, 62.7963, 116.199, 223.016", \
            "15.6739, 20.3511, 27.6406, 41.8413, 68.9369, 122.613, 228.657", \
            "21.3602, 28.5362, 38.7879, 53.9816, 80.8002, 134.412, 240.619", \
            "28.055, 38.6046, 53.6905, 74.717, 102.748, 156.716, 264.587", \
            "35.2433, 50.5487, 72.6626, 103.556, 143.697, 201.307, 310.962", \
            "40.9683, 62.7476, 94.6721, 139.814, 201.16, 284.858, 403.906", \
            "40.5378, 70.8506, 115.948, 180.82, 275.444, 404.506, 579.459" \
          );
        }
        fall_transition (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "9.46524, 16.3332, 30.0776, 57.5658, 112.565, 222.493, 442.344", \
            "9.78754, 16.6374, 30.5138, 58.1738, 113.33, 223.278, 442.306", \
            "11.3612, 17.6798, 31.1002, 58.7811, 114.123, 224.015, 442.341", \
            "15.9599, 21.375, 33.6613, 60.0157, 114.906, 224.826, 442.338", \
            "24.6193, 30.8708, 41.5253, 65.4064, 117.37, 225.566, 442.354", \
            "38.0666, 46.7437, 59.8712, 81.3565, 129.042, 233.251, 451.458", \
            "59.7249, 72.4128, 90.9037, 117.982, 162.079, 258.129, 468.794", \
            "94.6661, 113.812, 141.027, 179.532, 236.132, 326.112, 521.532", \
            "151.948, 180.913, 222.083, 279.029, 360.341, 477.11, 661.774" \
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
        racorr_cell_rise_t0 : 17.9290088;
        racorr_cell_rise_a : 18.63264016;
        racorr_cell_rise_mu : 0.2893316688;
        racorr_cell_rise_sigma : 0.01267636933;
        racorr_rise_transition_t0 : 26.2640582;
        racorr_rise_transition_a : 10.18134118;
        racorr_rise_transition_mu : 0.4070309299;
        racorr_rise_transition_sigma : 0.01248346479;
        racorr_cell_fall_t0 : 2.462287089;
        racorr_cell_fall_a : 23.67796491;
        racorr_cell_fall_mu : 0.2709895429;
        racorr_cell_fall_sigma : 0.007960778246;
        racorr_fall_transition_t0 : 23.68971341;
        racorr_fall_transition_a : 7.939892745;
        racorr_fall_transition_mu : 0.4242807347;
        racorr_fall_transition_sigma : 0.008539269585;
        cell_rise (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.91281, 13.1456, 19.5044, 32.0534, 57.3568, 108.056, 209.082", \
            "11.133, 14.4221, 20.9028, 33.6917, 58.9678, 109.522, 210.545", \
            "13.6803, 16.9899, 23.5687, 36.5873, 62.037, 112.388, 212.85", \
            "18.6292, 22.3107, 28.9341, 42.1309, 67.6016, 118.078, 217.829", \
            "24.5501, 30.0009, 38.587, 52.1191, 77.8079, 129.1, 230.956", \
            "31.0676, 39.0886, 51.7961, 70.7018, 98.2532, 150.451, 254.598", \
            "36.8598, 48.3913, 66.9547, 94.9506, 135.451, 193.292, 300.198", \
            "39.0693, 55.3507, 81.7732, 122.48, 184.322, 270.762, 391.936" \
          );
        }
        rise_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "14.1178, 21.187, 35.3245, 63.5936, 120.077, 232.999, 458.743", \
            "14.595, 21.6919, 35.835, 63.9166, 120.464, 233.381, 458.76", \
            "16.2399, 22.8529, 36.4851, 64.2266, 120.891, 233.76, 458.744", \
            "21.1109, 26.8526, 39.2898, 65.36, 121.301, 234.138, 458.741", \
            "30.871, 36.5257, 47.4841, 71.6153, 125.162, 237.182, 464.439", \
            "45.548, 54.0733, 67.3024, 89.2679, 138.575, 245.592, 470.478", \
            "67.1073, 79.9236, 99.8051, 128.896, 174.991, 273.498, 487.964", \
            "99.5206, 118.436, 148.079, 191.869, 253.97, 347.565, 545.178" \
          );
        }
        cell_fall (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.48038, 12.5945, 18.7554, 30.9506, 55.5971, 104.976, 203.365", \
            "10.582, 13.7642, 20.0534, 32.4926, 57.0755, 106.229, 204.845", \
            "12.5204, 15.7706, 22.1988, 34.9273, 59.7319, 108.821, 208.175", \
            "15.613, 19.5044, 26.2764, 39.302, 64.185, 113.577, 211.131", \
            "19.5262, 24.6052, 32.9158, 46.808, 71.8383, 121.773, 221.03", \
            "23.4476, 30.7982, 42.1042, 59.5389, 87.1139, 137.733, 238.701", \
            "25.3515, 36.2221, 52.6682, 76.7582, 112.642, 169.621, 272.846", \
            "21.7435, 37.3569, 61.219, 96.0553, 147.914, 223.218, 341.147" \
          );
        }
        fall_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.8649, 18.3156, 31.197, 56.9313, 108.452, 211.513, 417.459", \
            "12.063, 18.5199, 31.4068, 57.0489, 108.622, 211.636, 417.522", \
            "12.9243, 19.1482, 31.7472, 57.1668, 108.793, 211.788, 417.531", \
            "15.7386, 21.4236, 33.4161, 58.0115, 108.985, 211.937, 417.446", \
            "21.8222, 27.9011, 39.06, 62.5321, 112.297, 214.294, 420.155", \
            "33.456, 40.4487, 52.887, 75.3874, 121.901, 220.57, 423.571", \
            "54.8558, 63.6286, 78.4723, 103.951, 148.555, 239.988, 435.34", \
            "90.0209, 102.787, 123.125, 155.304, 205.469, 293.541, 473.592" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        racorr_cell_rise_t0 : 18.16278504;
        racorr_cell_rise_a : 18.59526793;
        racorr_cell_rise_mu : 0.283136487;
        racorr_cell_rise_sigma : 0.0128768975;
        racorr_rise_transition_t0 : 26.28478223;
        racorr_rise_transition_a : 9.871396169;
        racorr_rise_transition_mu : 0.4026474721;
        racorr_rise_transition_sigma : 0.01291426241;
        racorr_cell_fall_t0 : 14.7402769;
        racorr_cell_fall_a : 17.58354837;
        racorr_cell_fall_mu : 0.3097452726;
        racorr_cell_fall_sigma : 0.009236568365;
        racorr_fall_transition_t0 : 31.41289975;
        racorr_fall_transition_a : 5.308174335;
        racorr_fall_transition_mu : 0.4587158047;
        racorr_fall_transition_sigma : 0.008241259871;
        cell_rise (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.18549, 12.5223, 18.9537, 31.5448, 56.8937, 107.561, 208.585", \
            "10.2777, 13.6809, 20.2716, 33.1384, 58.4844, 109.096, 210.083", \
            "12.6956, 16.0981, 22.8079, 35.9587, 61.4968, 111.929, 212.424", \
            "17.0849, 21.2392, 28.0126, 41.4003, 66.9978, 117.554, 217.348", \
            "21.9251, 28.0521, 37.3116, 51.2294, 77.049, 128.466, 230.394", \
            "26.8539, 35.8299, 49.5232, 69.3109, 97.3118, 149.649, 253.932", \
            "30.3168, 43.1617, 63.1164, 92.3991, 133.861, 192.275, 299.404", \
            "28.8401, 46.9605, 75.3687, 117.919, 181.347, 268.995, 390.978" \
          );
        }
        rise_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.3594, 19.4131, 33.5174, 61.7279, 118.162, 231.011, 456.706", \
            "12.8176, 19.9301, 34.0532, 62.0331, 118.567, 231.412, 456.691", \
            "14.5284, 21.0384, 34.6597, 62.3616, 118.951, 231.803, 456.683", \
            "19.8441, 25.2927, 37.5074, 63.382, 119.364, 232.197, 456.68", \
            "29.7628, 35.5592, 45.9536, 69.6908, 123.114, 235.127, 462.371", \
            "43.9021, 52.7742, 66.2179, 87.6283, 136.649, 243.502, 468.397", \
            "64.8777, 78.1298, 98.3571, 127.626, 173.384, 271.479, 485.83", \
            "96.9483, 116.346, 146.466, 190.558, 252.852, 345.996, 543.114" \
          );
        }
        cell_fall (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.08994, 12.2708, 18.4749, 30.7101, 55.3386, 104.71, 203.157", \
            "10.1627, 13.4189, 19.7585, 32.2148, 56.8126, 106.016, 204.474", \
            "12.4931, 15.7899, 22.2538, 34.9569, 59.7208, 108.739, 206.631", \
            "16.4889, 20.6648, 27.3388, 40.2729, 65.0966, 114.272, 211.537", \
            "21.0639, 27.0317, 36.1763, 49.9519, 74.9472, 124.796, 223.816", \
            "25.9849, 34.5651, 47.7232, 67.0725, 94.7959, 145.36, 246.285", \
            "29.834, 42.1123, 61.0452, 88.9792, 129.224, 186.817, 290.03", \
            "29.1713, 46.732, 73.8247, 114.033, 174.082, 258.631, 378.341" \
          );
        }
        fall_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.8725, 18.3186, 31.1939, 56.9246, 108.449, 211.51, 417.464", \
            "12.066, 18.5439, 31.4635, 57.1731, 108.771, 211.783, 417.521", \
            "13.4869, 19.4197, 31.8371, 57.4135, 109.1, 212.093, 417.453", \
            "18.0285, 23.1128, 34.3988, 58.4943, 109.411, 212.419, 417.42", \
            "26.1468, 32.3448, 42.5076, 64.6353, 113.104, 214.84, 421.655", \
            "39.0616, 47.1206, 60.2823, 81.7185, 126.129, 222.652, 426.197", \
            "60.3865, 71.5654, 89.1718, 116.729, 160.838, 249.315, 442.198", \
            "95.2952, 111.618, 136.537, 173.919, 230.207, 319.387, 496.207" \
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
        racorr_cell_rise_t0 : -5.937682404;
        racorr_cell_rise_a : 37.46960183;
        racorr_cell_rise_mu : 0.2231660191;
        racorr_cell_rise_sigma : 0.01074639182;
        racorr_rise_transition_t0 : 11.23710161;
        racorr_rise_transition_a : 15.84227494;
        racorr_rise_transition_mu : 0.3579332046;
        racorr_rise_transition_sigma : 0.01267512155;
        racorr_cell_fall_t0 : 2.055490822;
        racorr_cell_fall_a : 29.71902552;
        racorr_cell_fall_mu : 0.2678939379;
        racorr_cell_fall_sigma : 0.0108412438;
        racorr_fall_transition_t0 : 13.86781337;
        racorr_fall_transition_a : 8.924254417;
        racorr_fall_transition_mu : 0.3977655884;
        racorr_fall_transition_sigma : 0.01280823081;
        cell_rise (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "20.8496, 24.6013, 31.4367, 44.5345, 70.0765, 121.274, 223.412", \
            "22.1579, 25.951, 32.8729, 46.1115, 71.5984, 122.65, 224.825", \
            "24.7253, 28.5472, 35.5511, 48.9785, 74.6369, 125.565, 226.926", \
            "29.8962, 33.7442, 40.8197, 54.4003, 79.9784, 130.684, 231.152", \
            "36.9128, 40.8966, 48.0363, 61.5787, 87.2856, 138.527, 240.219", \
            "45.1352, 49.4317, 56.7801, 70.4446, 96.5065, 148.346, 251.796", \
            "52.6157, 57.6877, 65.6182, 79.4786, 106.411, 159.518, 264.836", \
            "54.0834, 60.6671, 70.1038, 84.9056, 114.407, 170.189, 279.071" \
          );
        }
        rise_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "14.2519, 20.9844, 34.6609, 62.2911, 118.386, 230.921, 456.06", \
            "14.3306, 21.0493, 34.7143, 62.2913, 118.393, 230.911, 456.083", \
            "14.4148, 21.1407, 34.7842, 62.3028, 118.399, 230.953, 456.063", \
            "14.6314, 21.3079, 34.8999, 62.326, 118.408, 230.946, 456.021", \
            "16.1045, 22.5028, 35.8654, 63.3287, 119.349, 231.825, 456.203", \
            "18.9877, 25.0048, 37.9542, 65.143, 120.84, 232.93, 456.287", \
            "24.2102, 29.789, 41.7959, 68.153, 123.036, 234.482, 456.92", \
            "32.5415, 38.2292, 49.3063, 73.9994, 127.051, 237.147, 457.909" \
          );
        }
        cell_fall (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "23.1333, 26.4933, 32.2429, 42.7301, 62.6718, 102.353, 181.922", \
            "24.4346, 27.8262, 33.6474, 44.2478, 64.1321, 103.813, 183.47", \
            "26.9685, 30.3764, 36.2575, 46.9917, 67.0012, 106.661, 186.012", \
            "32.1552, 35.5624, 41.4926, 52.3641, 72.4008, 112.172, 190.8", \
            "39.4843, 43.0664, 49.0999, 59.985, 80.0761, 120.097, 199.574", \
            "47.3046, 51.3139, 57.837, 69.1377, 89.6993, 130.223, 211.288", \
            "52.6164, 57.3751, 64.7014, 76.6254, 98.0716, 139.757, 222.368", \
            "48.894, 54.9184, 63.7187, 77.0281, 100.99, 144.886, 230.355" \
          );
        }
        fall_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.5565, 17.4485, 27.1852, 46.8067, 86.6535, 166.932, 327.966", \
            "12.62, 17.5143, 27.2345, 46.8121, 86.666, 166.975, 328.002", \
            "12.7014, 17.5866, 27.2834, 46.8062, 86.6756, 166.939, 328.024", \
            "12.869, 17.7276, 27.3719, 46.8401, 86.6451, 167.004, 327.967", \
            "14.3666, 19.0227, 28.4687, 47.906, 87.5869, 167.831, 328.346", \
            "17.5502, 22.1529, 31.4183, 50.6183, 89.6582, 169.291, 328.679", \
            "22.5827, 27.1391, 36.0905, 54.8093, 93.0343, 171.567, 329.862", \
            "29.9781, 34.854, 43.8009, 61.7275, 98.3009, 175.285, 331.956" \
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
