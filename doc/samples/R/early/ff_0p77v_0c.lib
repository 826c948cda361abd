library (racorr_R_early_ff_0p77v_0c) {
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
  lu_table_template (delay_template_8x7_1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
    index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
  }
  lu_table_template (delay_template_7x7_2) {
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
        racorr_cell_rise_t0 : 4.487678714;
        racorr_cell_rise_a : 14.73431609;
        racorr_cell_rise_mu : 0.1364289668;
        racorr_cell_rise_sigma : 0.01055403402;
        racorr_rise_transition_t0 : 14.84161419;
        racorr_rise_transition_a : 1.36353231;
        racorr_rise_transition_mu : 0.5262590238;
        racorr_rise_transition_sigma : 0.01055471199;
        racorr_cell_fall_t0 : 0.8565877065;
        racorr_cell_fall_a : 19.31820114;
        racorr_cell_fall_mu : 0.01737435322;
        racorr_cell_fall_sigma : 0.01120659088;
        racorr_fall_transition_t0 : 15.55301752;
        racorr_fall_transition_a : 0.288800412;
        racorr_fall_transition_mu : 0.6184418923;
        racorr_fall_transition_sigma : 0.01119714364;
        cell_rise (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "4.59694, 6.46095, 10.0798, 17.2038, 31.4762, 60.3371, 118.003", \
            "5.87414, 7.77791, 11.4361, 18.614, 32.8016, 61.3366, 119.017", \
            "7.62232, 10.1904, 14.1368, 21.3832, 35.6694, 63.986, 121.036", \
            "9.90779, 13.4574, 18.8121, 26.8514, 41.2498, 69.7523, 126.324", \
            "12.6793, 17.6186, 25.076, 36.0448, 52.266, 81.0265, 137.957", \
            "15.7453, 22.5792, 32.9594, 48.2795, 70.502, 103.088, 160.58", \
            "18.4864, 27.8995, 42.2503, 63.5906, 94.6689, 139.412, 204.743" \
          );
        }
        rise_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "5.957, 9.86222, 17.97, 34.291, 66.9837, 132.345, 263.014", \
            "6.92841, 10.5451, 18.3042, 34.3223, 66.954, 132.333, 263.054", \
            "9.31808, 12.63, 19.7926, 35.1566, 67.1454, 132.304, 263.033", \
            "12.9439, 17.1872, 24.0947, 38.3618, 68.9225, 132.758, 263.064", \
            "18.4263, 23.9801, 32.7767, 46.932, 75.4114, 136.5, 263.661", \
            "27.1539, 34.4731, 46.0289, 64.0086, 92.6816, 149.752, 271.252", \
            "41.5809, 51.1927, 66.4988, 90.0998, 126.545, 184.144, 298.39" \
          );
        }
        cell_fall (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "4.26358, 5.92835, 9.15142, 15.5158, 28.2842, 54.0714, 105.65", \
            "5.3505, 7.15146, 10.4208, 16.8263, 29.5082, 55.038, 106.589", \
            "6.68133, 9.15462, 12.9268, 19.4047, 32.1644, 57.4857, 108.549", \
            "8.18471, 11.5936, 16.747, 24.4488, 37.3586, 62.8205, 113.418", \
            "9.52245, 14.229, 21.3722, 31.9205, 47.4688, 73.293, 124.157", \
            "9.87678, 16.3692, 26.2459, 40.9054, 62.2698, 93.4979, 145.156", \
            "7.33713, 16.3072, 29.9386, 50.2395, 79.94, 122.919, 185.569" \
          );
        }
        fall_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "5.05969, 8.28729, 15.0419, 28.7304, 56.1128, 110.803, 220.359", \
            "6.05887, 9.05903, 15.4487, 28.7941, 56.1186, 110.866, 220.209", \
            "8.3018, 11.2021, 17.1128, 29.7951, 56.3335, 110.894, 220.336", \
            "11.5942, 15.3222, 21.5078, 33.2568, 58.49, 111.307, 220.406", \
            "17.0247, 21.7739, 29.4566, 42.0285, 65.6151, 115.716, 221.714", \
            "25.7964, 32.2432, 42.0694, 57.6461, 83.0405, 130.149, 230.921", \
            "39.8549, 48.991, 62.5916, 82.6966, 114.247, 165.162, 259.549" \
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
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        racorr_cell_rise_t0 : -302.6314353;
        racorr_cell_rise_a : 991.6645421;
        racorr_cell_rise_mu : -1.824860575;
        racorr_cell_rise_sigma : 0.01107148008;
        racorr_rise_transition_t0 : 29.97817279;
        racorr_rise_transition_a : 2.314635891;
        racorr_rise_transition_mu : 0.4935881781;
        racorr_rise_transition_sigma : 0.01071394042;
        racorr_cell_fall_t0 : -260.4999033;
        racorr_cell_fall_a : 905.7733597;
        racorr_cell_fall_mu : -1.856447618;
        racorr_cell_fall_sigma : 0.01822999104;
        racorr_fall_transition_t0 : 23.95200251;
        racorr_fall_transition_a : 11.32576588;
        racorr_fall_transition_mu : -0.03177318922;
        racorr_fall_transition_sigma : 0.008986711876;
        cell_rise (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.75078, 9.3788, 14.5227, 24.7275, 45.0561, 86.1575, 168.233", \
            "7.65424, 10.3257, 15.5614, 25.8321, 46.1849, 86.8632, 168.973", \
            "8.92873, 12.0054, 17.3739, 27.8079, 48.3359, 89.0076, 171.212", \
            "10.4481, 14.2014, 20.5352, 31.4269, 52.2347, 93.2852, 174.618", \
            "11.8805, 16.7931, 24.7035, 37.6132, 59.5005, 101.101, 183.103", \
            "12.2221, 18.9291, 29.4074, 45.7069, 71.8005, 115.688, 198.81", \
            "9.17677, 18.4888, 32.865, 54.61, 87.7316, 140.194, 228.043", \
            "-2.53563, 10.5372, 30.6519, 60.6336, 104.988, 171.809, 277.018" \
          );
        }
        rise_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.75409, 15.5031, 27.0424, 50.1382, 96.3242, 188.732, 373.494", \
            "10.2446, 15.7962, 27.1195, 50.1438, 96.3062, 188.725, 373.522", \
            "11.6918, 16.9706, 27.9471, 50.4851, 96.3465, 188.714, 373.508", \
            "15.1934, 20.2978, 30.5514, 52.2552, 97.1637, 188.684, 373.5", \
            "20.9462, 26.6994, 37.4797, 57.8274, 100.986, 190.513, 373.594", \
            "30.6119, 37.6229, 49.6257, 71.4841, 112.476, 198.369, 377.38", \
            "45.8309, 55.1298, 70.4777, 95.2969, 139.48, 221.783, 393.474", \
            "70.1245, 82.9742, 103.309, 135.811, 186.564, 275.369, 440.248" \
          );
        }
        cell_fall (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.69534, 9.07044, 13.7105, 22.9161, 41.3599, 78.4342, 152.582", \
            "7.79391, 10.1842, 14.8669, 24.0998, 42.4413, 79.3187, 153.396", \
            "9.73128, 12.444, 17.1664, 26.4572, 44.8688, 81.5182, 155.236", \
            "12.1242, 15.6972, 21.5335, 31.1254, 49.6333, 86.4083, 159.662", \
            "14.7972, 19.5495, 27.3318, 39.5835, 59.0213, 95.9498, 169.453", \
            "17.3006, 23.6053, 33.9582, 50.3608, 75.5816, 114.819, 188.624", \
            "18.4101, 26.8428, 40.6191, 62.481, 96.3017, 147.515, 226.373", \
            "15.4052, 26.7176, 45.1758, 74.3255, 119.352, 188.041, 291.366" \
          );
        }
        fall_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.03434, 13.9107, 23.8071, 43.5955, 83.2019, 162.392, 320.768", \
            "9.73807, 14.3717, 23.9621, 43.6052, 83.1833, 162.402, 320.71", \
            "11.7662, 16.1192, 25.1762, 44.1113, 83.2122, 162.393, 320.764", \
            "15.812, 20.4448, 29.01, 46.8961, 84.5038, 162.402, 320.776", \
            "22.2245, 27.89, 37.6184, 54.8661, 90.3651, 165.192, 321.003", \
            "32.4597, 39.904, 51.7829, 71.7309, 106.491, 177.364, 326.952", \
            "48.0954, 58.5755, 74.9482, 99.3906, 139.976, 209.945, 351.141", \
            "73.4911, 87.9418, 110.244, 144.053, 194.832, 276.497, 416.499" \
          );
        }
      }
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
        racorr_cell_rise_t0 : -19.154203;
        racorr_cell_rise_a : 45.43945182;
        racorr_cell_rise_mu : -0.1001198153;
        racorr_cell_rise_sigma : 0.01188467554;
        racorr_rise_transition_t0 : 8.857183043;
        racorr_rise_transition_a : 1.990213628;
        racorr_rise_transition_mu : 0.498211544;
        racorr_rise_transition_sigma : 0.01257065333;
        racorr_cell_fall_t0 : -12.44471331;
        racorr_cell_fall_a : 34.78027579;
        racorr_cell_fall_mu : 0.01502757986;
        racorr_cell_fall_sigma : 0.01156783458;
        racorr_fall_transition_t0 : 8.63020241;
        racorr_fall_transition_a : 1.483667149;
        racorr_fall_transition_mu : 0.5005170911;
        racorr_fall_transition_sigma : 0.0125712628;
        cell_rise (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.7649, 12.4218, 15.3697, 20.8939, 31.7948, 53.6635, 96.5588", \
            "11.8819, 13.5608, 16.561, 22.167, 32.9937, 54.4247, 97.0593", \
            "13.7677, 15.4766, 18.5122, 24.1524, 34.9654, 56.1226, 98.4706", \
            "15.9411, 17.7236, 20.8822, 26.7438, 37.9446, 59.6506, 102.474", \
            "18.0441, 19.9252, 23.1553, 29.0772, 40.5107, 62.8885, 106.354", \
            "18.9376, 21.0243, 24.4433, 30.4757, 41.9658, 64.6027, 109.035", \
            "15.8614, 18.3296, 22.1732, 28.5075, 40.1699, 62.9919, 107.909" \
          );
        }
        rise_transition (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.53684, 9.36732, 15.1577, 26.9699, 50.802, 98.9179, 195.191", \
            "6.55571, 9.39807, 15.156, 26.9421, 50.8143, 98.829, 195.178", \
            "6.82697, 9.56457, 15.2876, 26.9863, 50.8203, 98.8082, 195.098", \
            "7.62249, 10.3001, 15.8674, 27.4124, 51.1308, 98.9472, 195.14", \
            "8.77436, 11.4299, 16.7682, 28.0498, 51.6882, 99.5561, 195.501", \
            "10.6761, 13.3145, 18.4954, 29.3104, 52.378, 100.054, 195.697", \
            "13.7932, 16.4921, 21.5994, 31.8667, 54.186, 101.061, 196.158" \
          );
        }
        cell_fall (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.1047, 12.7048, 15.454, 20.4657, 30.2599, 49.896, 88.4471", \
            "12.3371, 13.9566, 16.7704, 21.8833, 31.659, 51.0113, 89.1744", \
            "14.6197, 16.2609, 19.099, 24.2381, 33.9762, 52.9921, 90.9058", \
            "17.6693, 19.4298, 22.4375, 27.7894, 37.8448, 57.2696, 95.5128", \
            "21.2967, 23.2003, 26.3562, 31.8678, 42.1978, 62.2292, 101.264", \
            "24.9768, 27.114, 30.5452, 36.2791, 46.7224, 67.0136, 106.803", \
            "27.2365, 29.7303, 33.5981, 39.7926, 50.517, 70.9965, 111.208" \
          );
        }
        fall_transition (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.02077, 8.45063, 13.3523, 23.1565, 43.1236, 83.413, 164.354", \
            "6.05437, 8.48532, 13.3308, 23.1518, 43.0637, 83.4978, 164.329", \
            "6.29653, 8.63918, 13.4599, 23.2451, 43.1688, 83.4785, 164.215", \
            "7.19536, 9.55354, 14.1468, 23.6935, 43.3716, 83.4599, 164.298", \
            "8.37172, 10.752, 15.3985, 24.7092, 44.2541, 84.3778, 164.642", \
            "10.2424, 12.6458, 17.1103, 26.3651, 45.4781, 85.1192, 165.055", \
            "13.2034, 15.6803, 20.1878, 29.0852, 47.4997, 86.4319, 165.697" \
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
