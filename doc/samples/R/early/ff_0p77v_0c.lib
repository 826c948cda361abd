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
            "5.87407, 7.77789, 11.4361, 18.614, 32.8016, 61.3366, 119.017", \
            "7.62232, 10.1903, 14.1368, 21.3832, 35.6694, 63.986, 121.036", \
            "9.90622, 13.4563, 18.8118, 26.8513, 41.2498, 69.7523, 126.324", \
            "12.6793, 17.6165, 25.076, 36.0441, 52.266, 81.0265, 137.957", \
            "15.7482, 22.5767, 32.9525, 48.2746, 70.5005, 103.087, 160.58", \
            "18.4864, 27.9074, 42.2503, 63.58, 94.6689, 139.409, 204.743" \
          );
        }
        rise_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "5.957, 9.86223, 17.97, 34.291, 66.9837, 132.345, 263.014", \
            "6.99177, 10.5526, 18.3042, 34.3223, 66.954, 132.333, 263.054", \
            "9.31808, 12.7287, 19.7926, 35.1566, 67.1454, 132.304, 263.033", \
            "13.0646, 17.199, 24.0771, 38.3757, 68.9225, 132.758, 263.064", \
            "18.4263, 23.9945, 32.7767, 46.9132, 75.4114, 136.5, 263.661", \
            "27.1644, 34.4825, 46.0509, 63.9992, 92.6473, 149.774, 271.253", \
            "41.5809, 51.1736, 66.4988, 90.1022, 126.545, 184.103, 298.39" \
          );
        }
        cell_fall (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "4.26358, 5.92836, 9.15142, 15.5158, 28.2842, 54.0714, 105.65", \
            "5.35045, 7.15144, 10.4208, 16.8263, 29.5082, 55.038, 106.589", \
            "6.68133, 9.15454, 12.9268, 19.4047, 32.1644, 57.4857, 108.549", \
            "8.18373, 11.5929, 16.7468, 24.4487, 37.3586, 62.8205, 113.418", \
            "9.52245, 14.2279, 21.3722, 31.9201, 47.4688, 73.293, 124.157", \
            "9.87725, 16.3684, 26.2425, 40.9019, 62.2689, 93.4976, 145.156", \
            "7.33713, 16.3111, 29.9386, 50.235, 79.94, 122.917, 185.569" \
          );
        }
        fall_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "5.05969, 8.28733, 15.0419, 28.7304, 56.1128, 110.803, 220.359", \
            "6.05759, 9.06305, 15.4487, 28.7941, 56.1186, 110.866, 220.209", \
            "8.3018, 11.1985, 17.1128, 29.7951, 56.3335, 110.894, 220.336", \
            "11.5864, 15.3304, 21.5256, 33.2641, 58.4901, 111.307, 220.406", \
            "17.0247, 21.773, 29.4566, 42.0365, 65.6151, 115.717, 221.714", \
            "25.7813, 32.2362, 42.0723, 57.7206, 83.111, 130.182, 230.92", \
            "39.8549, 48.9528, 62.5916, 82.6447, 114.247, 165.272, 259.549" \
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
            "6.75078, 9.37858, 14.5227, 24.7263, 45.0561, 86.1574, 168.233", \
            "7.65461, 10.3254, 15.5598, 25.83, 46.1824, 86.857, 168.971", \
            "8.92873, 12.0073, 17.3739, 27.8057, 48.3359, 89.0018, 171.212", \
            "10.4461, 14.2082, 20.5406, 31.4283, 52.2289, 93.276, 176.122", \
            "11.8805, 16.7912, 24.7035, 37.6227, 59.5005, 101.09, 183.103", \
            "12.2285, 18.9269, 29.3964, 45.7244, 71.8215, 115.697, 198.787", \
            "9.17677, 18.4974, 32.865, 54.5947, 87.7316, 140.232, 228.043", \
            "-2.53563, 10.5423, 30.6519, 60.6358, 104.988, 171.804, 277.018" \
          );
        }
        rise_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.75409, 15.5029, 27.0424, 50.1385, 96.3242, 188.735, 373.494", \
            "10.247, 15.8005, 27.1213, 50.1458, 96.3058, 188.722, 373.533", \
            "11.6918, 16.9733, 27.9471, 50.4849, 96.3465, 188.71, 373.508", \
            "15.1819, 20.3336, 30.5601, 52.276, 97.1685, 188.702, 373.527", \
            "20.9462, 26.7184, 37.4797, 57.8235, 100.986, 190.524, 373.594", \
            "30.6168, 37.5673, 49.6034, 71.4892, 112.476, 198.406, 377.396", \
            "45.8309, 55.1285, 70.4777, 95.254, 139.48, 221.784, 393.474", \
            "70.1245, 82.9069, 103.309, 135.823, 186.564, 275.377, 440.248" \
          );
        }
        cell_fall (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.69534, 9.07044, 13.7105, 22.9161, 41.3599, 78.4342, 152.582", \
            "7.79385, 10.1842, 14.8669, 24.0998, 42.4413, 79.3187, 153.396", \
            "9.73128, 12.4439, 17.1664, 26.4572, 44.8688, 81.5182, 155.236", \
            "12.1226, 15.6961, 21.5331, 31.1252, 49.6333, 86.4083, 159.662", \
            "14.7972, 19.5488, 27.3318, 39.5829, 59.0213, 95.9498, 169.453", \
            "17.2966, 23.5983, 33.9476, 50.3528, 75.5798, 114.818, 188.624", \
            "18.4101, 26.8545, 40.6191, 62.4672, 96.3017, 147.512, 226.373", \
            "15.4052, 26.7478, 45.1758, 74.3202, 119.352, 188.017, 291.366" \
          );
        }
        fall_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.03434, 13.9104, 23.8071, 43.5953, 83.2019, 162.392, 320.768", \
            "9.73416, 14.3678, 23.9617, 43.605, 83.1834, 162.401, 320.71", \
            "11.7662, 16.1105, 25.1762, 44.1107, 83.2122, 162.393, 320.764", \
            "15.8216, 20.4824, 29.0114, 46.9095, 84.5037, 162.402, 320.776", \
            "22.2245, 27.8791, 37.6184, 54.8556, 90.3651, 165.192, 321.003", \
            "32.2367, 39.7417, 51.7745, 71.7647, 106.467, 177.391, 326.952", \
            "48.0954, 58.4742, 74.9482, 99.4081, 139.976, 209.852, 351.141", \
            "73.4911, 87.6028, 110.244, 144.011, 194.832, 276.689, 416.499" \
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
            "10.7649, 12.4209, 15.3697, 20.8939, 31.7948, 53.6614, 96.5588", \
            "11.8829, 13.5609, 16.5628, 22.1666, 32.99, 54.4189, 97.0548", \
            "13.7677, 15.4771, 18.5122, 24.1561, 34.9654, 56.1124, 98.4706", \
            "15.9403, 17.7258, 20.8833, 26.7553, 37.9468, 59.6307, 102.402", \
            "18.0441, 19.9244, 23.1553, 29.0786, 40.5107, 62.9028, 106.354", \
            "18.9326, 21.0186, 24.4362, 30.4766, 41.9619, 64.6349, 109.043", \
            "15.8614, 18.3302, 22.1732, 28.5056, 40.1699, 63.0062, 107.909" \
          );
        }
        rise_transition (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.53684, 9.36737, 15.1577, 26.9709, 50.802, 98.9177, 195.191", \
            "6.53947, 9.39674, 15.1518, 26.9421, 50.8133, 98.8297, 195.178", \
            "6.82697, 9.56644, 15.2876, 26.9857, 50.8203, 98.8079, 195.098", \
            "7.59915, 10.3107, 15.8571, 27.3967, 51.1491, 98.9454, 195.14", \
            "8.77436, 11.4175, 16.7682, 28.073, 51.6882, 99.5705, 195.501", \
            "10.7171, 13.3889, 18.4951, 29.3292, 52.3838, 100.028, 195.698", \
            "13.7932, 16.6315, 21.5994, 32.0265, 54.186, 101.072, 196.158" \
          );
        }
        cell_fall (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.1047, 12.7039, 15.454, 20.4657, 30.2599, 49.8941, 88.4471", \
            "12.3381, 13.9567, 16.7723, 21.8836, 31.6569, 51.0043, 89.1701", \
            "14.6197, 16.2611, 19.099, 24.2406, 33.9762, 52.9896, 90.9058", \
            "17.6673, 19.4296, 22.4366, 27.7947, 37.8412, 57.2452, 95.4783", \
            "21.2967, 23.1999, 26.3562, 31.8694, 42.1978, 62.2494, 101.264", \
            "24.965, 27.101, 30.5292, 36.2684, 46.7077, 67.0358, 106.816", \
            "27.2365, 29.731, 33.5981, 39.7886, 50.517, 71.0133, 111.208" \
          );
        }
        fall_transition (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.02077, 8.45743, 13.3523, 23.155, 43.1236, 83.4141, 164.354", \
            "6.05899, 8.48867, 13.3227, 23.1526, 43.0723, 83.498, 164.33", \
            "6.29653, 8.656, 13.4599, 23.2421, 43.1688, 83.4797, 164.215", \
            "7.20782, 9.5228, 14.1536, 23.7368, 43.3717, 83.4684, 164.297", \
            "8.37172, 10.7336, 15.3985, 24.6912, 44.2541, 84.3772, 164.642", \
            "10.1383, 12.5692, 17.1144, 26.2551, 45.4643, 85.1545, 165.056", \
            "13.2034, 15.7117, 20.1878, 29.2045, 47.4997, 86.3985, 165.697" \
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
