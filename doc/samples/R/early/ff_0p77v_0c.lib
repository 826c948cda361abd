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
        racorr_cell_rise_t0 : 4.491486366;
        racorr_cell_rise_a : 14.73006975;
        racorr_cell_rise_mu : 0.1365078377;
        racorr_cell_rise_sigma : 0.01055403402;
        racorr_rise_transition_t0 : 14.84789877;
        racorr_rise_transition_a : 1.360725878;
        racorr_rise_transition_mu : 0.5264871279;
        racorr_rise_transition_sigma : 0.01055471199;
        racorr_cell_fall_t0 : 0.8606650882;
        racorr_cell_fall_a : 19.31266238;
        racorr_cell_fall_mu : 0.01747059911;
        racorr_cell_fall_sigma : 0.01120659088;
        racorr_fall_transition_t0 : 15.55489646;
        racorr_fall_transition_a : 0.2883107505;
        racorr_fall_transition_mu : 0.6185495235;
        racorr_fall_transition_sigma : 0.01119714364;
        cell_rise (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "4.59694, 6.46096, 10.0798, 17.2038, 31.4762, 60.3371, 118.003", \
            "5.8742, 7.77797, 11.4361, 18.614, 32.8016, 61.3366, 119.017", \
            "7.62273, 10.1905, 14.1368, 21.3832, 35.6694, 63.986, 121.036", \
            "9.90801, 13.4576, 18.8124, 26.8517, 41.2498, 69.7523, 126.324", \
            "12.6844, 17.6202, 25.0781, 36.0454, 52.2662, 81.0266, 137.957", \
            "15.7536, 22.5824, 32.9588, 48.2793, 70.5033, 103.089, 160.581", \
            "18.4886, 27.9159, 42.266, 63.5926, 94.6779, 139.415, 204.744" \
          );
        }
        rise_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "5.95703, 9.86226, 17.97, 34.291, 66.9837, 132.345, 263.014", \
            "6.99209, 10.5529, 18.3043, 34.3224, 66.954, 132.333, 263.054", \
            "9.31888, 12.7293, 19.7928, 35.1568, 67.1454, 132.304, 263.033", \
            "13.0651, 17.1994, 24.0772, 38.376, 68.9233, 132.759, 263.064", \
            "18.4263, 23.9945, 32.7767, 46.9137, 75.4131, 136.502, 263.661", \
            "27.1644, 34.4851, 46.0579, 64.0044, 92.6483, 149.777, 271.259", \
            "41.5809, 51.1814, 66.5193, 90.116, 126.545, 184.107, 298.404" \
          );
        }
        cell_fall (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "4.26359, 5.92836, 9.15142, 15.5158, 28.2842, 54.0714, 105.65", \
            "5.35054, 7.1515, 10.4208, 16.8263, 29.5082, 55.038, 106.589", \
            "6.68163, 9.15472, 12.9268, 19.4047, 32.1644, 57.4857, 108.549", \
            "8.18496, 11.5938, 16.7473, 24.449, 37.3587, 62.8205, 113.418", \
            "9.52592, 14.2305, 21.3738, 31.9211, 47.469, 73.2931, 124.157", \
            "9.88205, 16.3734, 26.2479, 40.9058, 62.271, 93.4989, 145.156", \
            "7.34312, 16.3209, 29.9529, 50.2458, 79.9468, 122.921, 185.57" \
          );
        }
        fall_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "5.05969, 8.28733, 15.0419, 28.7304, 56.1128, 110.803, 220.359", \
            "6.05759, 9.06307, 15.4487, 28.7942, 56.1186, 110.866, 220.209", \
            "8.3018, 11.1986, 17.113, 29.7952, 56.3335, 110.894, 220.336", \
            "11.5864, 15.3304, 21.5257, 33.2644, 58.491, 111.308, 220.406", \
            "17.0247, 21.773, 29.4566, 42.0371, 65.6171, 115.719, 221.714", \
            "25.7813, 32.2362, 42.0723, 57.7212, 83.1128, 130.184, 230.922", \
            "39.8549, 48.9528, 62.5916, 82.6453, 114.249, 165.274, 259.553" \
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
        racorr_cell_rise_t0 : -298.5025465;
        racorr_cell_rise_a : 971.1904352;
        racorr_cell_rise_mu : -1.799042355;
        racorr_cell_rise_sigma : 0.01107148008;
        racorr_rise_transition_t0 : 30.31748915;
        racorr_rise_transition_a : 2.199856272;
        racorr_rise_transition_mu : 0.4962004668;
        racorr_rise_transition_sigma : 0.01071394042;
        racorr_cell_fall_t0 : -258.3602195;
        racorr_cell_fall_a : 894.9394641;
        racorr_cell_fall_mu : -1.841233954;
        racorr_cell_fall_sigma : 0.01822999104;
        racorr_fall_transition_t0 : 63.92396722;
        racorr_fall_transition_a : 39.88793501;
        racorr_fall_transition_mu : 2.313288372;
        racorr_fall_transition_sigma : 0.008986711876;
        cell_rise (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.7511, 9.37908, 14.5235, 24.7277, 45.0589, 86.1616, 168.239", \
            "7.65488, 10.3259, 15.5607, 25.8317, 46.1859, 86.8609, 168.974", \
            "8.92886, 12.0078, 17.375, 27.8079, 48.3404, 89.0055, 171.212", \
            "10.4498, 14.2113, 20.5429, 31.4313, 52.2333, 93.2812, 176.129", \
            "11.8932, 16.8002, 24.7083, 37.6272, 59.5049, 101.098, 183.118", \
            "12.2402, 18.9374, 29.4058, 45.7339, 71.8313, 115.708, 198.803", \
            "9.17713, 18.5066, 32.8842, 54.6148, 87.7533, 140.251, 228.058", \
            "-2.5347, 10.545, 30.6565, 60.6656, 105.048, 171.845, 277.037" \
          );
        }
        rise_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.75409, 15.503, 27.0427, 50.1404, 96.3307, 188.748, 373.521", \
            "10.247, 15.8006, 27.1214, 50.1467, 96.3091, 188.732, 373.56", \
            "11.6918, 16.9733, 27.9471, 50.4849, 96.3465, 188.716, 373.533", \
            "15.1819, 20.3374, 30.5718, 52.2887, 97.1781, 188.716, 373.544", \
            "20.9462, 26.7283, 37.5079, 57.8512, 101.006, 190.545, 373.603", \
            "30.6168, 37.5781, 49.6323, 71.5136, 112.487, 198.417, 377.401", \
            "45.8309, 55.1309, 70.5064, 95.2737, 139.48, 221.784, 393.474", \
            "70.1245, 82.9069, 103.309, 135.823, 186.564, 275.448, 440.477" \
          );
        }
        cell_fall (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.69537, 9.07046, 13.7105, 22.9161, 41.3599, 78.4342, 152.582", \
            "7.79401, 10.1843, 14.8669, 24.0998, 42.4413, 79.3187, 153.396", \
            "9.73171, 12.4442, 17.1665, 26.4572, 44.8689, 81.5182, 155.236", \
            "12.127, 15.699, 21.5343, 31.126, 49.6334, 86.4084, 159.662", \
            "14.8112, 19.558, 27.3356, 39.5852, 59.0218, 95.9501, 169.453", \
            "17.3234, 23.6233, 33.9711, 50.3686, 75.5859, 114.822, 188.624", \
            "18.463, 26.9163, 40.6919, 62.5155, 96.3213, 147.524, 226.376", \
            "15.4731, 26.8422, 45.3, 74.4366, 119.462, 188.084, 291.378" \
          );
        }
        fall_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.03651, 13.9122, 23.8076, 43.5958, 83.202, 162.392, 320.768", \
            "9.73529, 14.3687, 23.962, 43.6053, 83.1836, 162.402, 320.711", \
            "11.7662, 16.1105, 25.1762, 44.1108, 83.2123, 162.393, 320.764", \
            "15.8216, 20.4824, 29.0114, 46.9096, 84.5038, 162.402, 320.776", \
            "22.2245, 27.8791, 37.6184, 54.8556, 90.3651, 165.192, 321.003", \
            "32.2367, 39.751, 51.7988, 71.7922, 106.499, 177.419, 326.952", \
            "48.0954, 58.4835, 75.0175, 99.4846, 140.06, 209.916, 351.141", \
            "73.4911, 87.6028, 110.244, 144.012, 194.839, 276.694, 416.499" \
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
        racorr_cell_rise_t0 : -19.09540735;
        racorr_cell_rise_a : 45.34474169;
        racorr_cell_rise_mu : -0.09928492003;
        racorr_cell_rise_sigma : 0.01188467554;
        racorr_rise_transition_t0 : 8.987093595;
        racorr_rise_transition_a : 1.925035916;
        racorr_rise_transition_mu : 0.5023642726;
        racorr_rise_transition_sigma : 0.01257065333;
        racorr_cell_fall_t0 : -12.41563376;
        racorr_cell_fall_a : 34.7447071;
        racorr_cell_fall_mu : 0.01532329384;
        racorr_cell_fall_sigma : 0.01156783458;
        racorr_fall_transition_t0 : 8.40106365;
        racorr_fall_transition_a : 1.618736399;
        racorr_fall_transition_mu : 0.4877318228;
        racorr_fall_transition_sigma : 0.0125712628;
        cell_rise (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.7655, 12.4212, 15.3699, 20.8941, 31.795, 53.6621, 96.5603", \
            "11.8835, 13.5613, 16.563, 22.1671, 32.9911, 54.4214, 97.0604", \
            "13.7683, 15.4777, 18.5127, 24.1572, 34.9678, 56.1172, 98.4808", \
            "15.9457, 17.7309, 20.8883, 26.7606, 37.9528, 59.6391, 102.415", \
            "18.0604, 19.94, 23.1703, 29.0923, 40.5234, 62.9173, 106.373", \
            "18.9614, 21.0476, 24.4656, 30.5057, 41.9916, 64.665, 109.076", \
            "15.9143, 18.3862, 22.2328, 28.5682, 40.2368, 63.0688, 107.97" \
          );
        }
        rise_transition (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.54403, 9.37254, 15.1577, 26.9709, 50.802, 98.9178, 195.191", \
            "6.54307, 9.39993, 15.1538, 26.9439, 50.8134, 98.8297, 195.178", \
            "6.82697, 9.56765, 15.2915, 26.9892, 50.8203, 98.8079, 195.098", \
            "7.59915, 10.3162, 15.874, 27.4136, 51.1569, 98.9529, 195.14", \
            "8.77436, 11.428, 16.7996, 28.104, 51.704, 99.5856, 195.501", \
            "10.7171, 13.395, 18.5122, 29.3452, 52.3918, 100.036, 195.698", \
            "13.7932, 16.6315, 21.5994, 32.0265, 54.186, 101.072, 196.158" \
          );
        }
        cell_fall (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.1047, 12.704, 15.4542, 20.466, 30.2605, 49.8951, 88.4488", \
            "12.3383, 13.9569, 16.7726, 21.8839, 31.6572, 51.0056, 89.1736", \
            "14.6204, 16.2617, 19.0995, 24.2409, 33.9762, 52.9914, 90.9114", \
            "17.674, 19.4361, 22.443, 27.8004, 37.8463, 57.2554, 95.4986", \
            "21.3173, 23.2197, 26.3756, 31.8866, 42.213, 62.2745, 101.306", \
            "24.9944, 27.1301, 30.5583, 36.2958, 46.7339, 67.0687, 106.861", \
            "27.2777, 29.7738, 33.6429, 39.8346, 50.5652, 71.0597, 111.255" \
          );
        }
        fall_transition (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.02077, 8.45743, 13.3523, 23.1553, 43.1246, 83.415, 164.354", \
            "6.05899, 8.48867, 13.3227, 23.1528, 43.0728, 83.4985, 164.33", \
            "6.29653, 8.656, 13.4599, 23.2421, 43.1688, 83.4797, 164.215", \
            "7.20782, 9.5228, 14.1536, 23.7368, 43.3717, 83.4684, 164.297", \
            "8.37172, 10.7336, 15.3985, 24.6912, 44.2541, 84.3772, 164.642", \
            "10.1383, 12.5692, 17.1144, 26.2551, 45.4643, 85.1576, 165.067", \
            "13.2034, 15.7117, 20.1878, 29.2045, 47.4997, 86.4047, 165.721" \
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
