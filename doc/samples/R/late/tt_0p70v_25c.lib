library (racorr_R_late_tt_0p70v_25c) {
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
  voltage_map (VDD, 0.7);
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
  nom_temperature : 25;
  nom_voltage : 0.7;
  operating_conditions (PVT_0P7V_25C) {
    process : 1;
    temperature : 25;
    voltage : 0.7;
  }
  default_operating_conditions : PVT_0P7V_25C;
  lu_table_template (delay_template_8x7_0) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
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
  lu_table_template (delay_template_7x7_3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
  }
  cell (INVx1_ASAP7_75t_R) {
    area : 0.04374;
    cell_leakage_power : 36.6072;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 35.493;
      when : "(!A)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 37.7213;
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
        racorr_cell_rise_t0 : -443.7798169;
        racorr_cell_rise_a : 1979.283351;
        racorr_cell_rise_mu : -3.023064363;
        racorr_cell_rise_sigma : 0.01031714878;
        racorr_rise_transition_t0 : 36.43068044;
        racorr_rise_transition_a : 0.9348634539;
        racorr_rise_transition_mu : 0.4872815511;
        racorr_rise_transition_sigma : 0.008174282152;
        racorr_cell_fall_t0 : -612.2383918;
        racorr_cell_fall_a : 3396.950884;
        racorr_cell_fall_mu : -4.17777658;
        racorr_cell_fall_sigma : 0.01102988518;
        racorr_fall_transition_t0 : 34.93873813;
        racorr_fall_transition_a : 0.004048050907;
        racorr_fall_transition_mu : 0.739440031;
        racorr_fall_transition_sigma : 0.008228110564;
        cell_rise (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "7.38632, 10.7206, 17.1878, 29.9425, 55.5888, 107.236, 210.449", \
            "9.02755, 12.3758, 18.9119, 31.7688, 57.2183, 108.48, 211.722", \
            "12.4367, 15.7726, 22.3381, 35.2929, 60.9143, 111.771, 214.252", \
            "17.8825, 22.4237, 29.2568, 42.2633, 68.0475, 119.198, 220.879", \
            "25.862, 32.6441, 42.3044, 56.2303, 82.1172, 133.541, 235.774", \
            "37.3761, 47.5168, 61.9966, 82.0023, 110.169, 161.826, 264.555", \
            "54.4685, 69.1083, 90.6455, 120.626, 161.37, 218.062, 321.169", \
            "81.3595, 101.516, 132.288, 176.716, 237.844, 320.085, 433.818" \
          );
        }
        rise_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "9.63412, 16.5847, 30.5037, 58.3358, 113.989, 225.271, 447.884", \
            "9.90042, 16.6093, 30.5049, 58.3359, 114.002, 225.29, 447.907", \
            "11.5613, 17.6752, 30.8396, 58.3284, 113.986, 225.32, 447.865", \
            "16.2544, 21.4535, 33.3727, 59.372, 114.011, 225.29, 447.904", \
            "24.4895, 30.9344, 41.3982, 64.9106, 116.538, 225.386, 448.004", \
            "37.2784, 46.5981, 60.1581, 81.4321, 127.879, 230.7, 448.498", \
            "56.4861, 70.7114, 90.6306, 118.665, 161.399, 254.021, 459.693", \
            "85.1307, 106.78, 137.307, 178.71, 235.672, 321.723, 507.493" \
          );
        }
        cell_fall (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "6.61066, 9.40519, 14.8326, 25.5324, 47.0989, 90.6263, 177.592", \
            "8.23888, 11.0609, 16.5515, 27.3502, 48.7289, 91.8195, 178.856", \
            "11.4755, 14.4187, 19.9535, 30.8469, 52.3905, 95.1188, 181.259", \
            "16.469, 20.6568, 26.7841, 37.741, 59.4332, 102.465, 187.88", \
            "23.8867, 30.0574, 38.932, 51.525, 73.3271, 116.612, 202.591", \
            "34.8428, 43.9749, 57.1042, 75.4273, 101.01, 144.483, 230.949", \
            "51.2516, 64.5811, 83.9712, 111.102, 148.414, 199.974, 286.769", \
            "76.5529, 95.5679, 123.784, 163.825, 219.07, 294.296, 397.88" \
          );
        }
        fall_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "7.49479, 12.8848, 23.6947, 45.3036, 88.5815, 175.044, 348.066", \
            "7.56754, 12.9319, 23.6881, 45.3184, 88.5664, 175.082, 347.972", \
            "9.495, 13.7458, 24.1755, 45.3366, 88.5855, 175.089, 348.059", \
            "13.6734, 17.9469, 26.7162, 46.5801, 88.7602, 175.097, 348.128", \
            "20.5299, 26.0831, 34.8756, 52.2334, 91.7545, 175.565, 347.999", \
            "31.5775, 39.3117, 50.9179, 68.8559, 103.784, 181.993, 349.314", \
            "49.0501, 60.4109, 76.8076, 100.656, 136.841, 206.419, 362.678", \
            "76.4686, 93.7346, 117.887, 151.664, 200.141, 272.975, 412.779" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.614929;
      rise_capacitance : 0.614851;
      fall_capacitance : 0.615007;
    }
  }
  cell (NAND2xp5_ASAP7_75t_R) {
    area : 0.05832;
    cell_leakage_power : 35.0155;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 21.8051;
      when : "(!A * !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 35.1747;
      when : "(A * !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 32.7873;
      when : "(!A * B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 50.2951;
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
        racorr_cell_rise_t0 : -312.8048308;
        racorr_cell_rise_a : 1098.370048;
        racorr_cell_rise_mu : -2.052415447;
        racorr_cell_rise_sigma : 0.01229862336;
        racorr_rise_transition_t0 : 45.05105692;
        racorr_rise_transition_a : 2.527495008;
        racorr_rise_transition_mu : 1.034771235;
        racorr_rise_transition_sigma : 0.007239412922;
        racorr_cell_fall_t0 : -547.9482353;
        racorr_cell_fall_a : 2516.451676;
        racorr_cell_fall_mu : -3.318418707;
        racorr_cell_fall_sigma : 0.01019783437;
        racorr_fall_transition_t0 : 27.79446585;
        racorr_fall_transition_a : 0.5371923304;
        racorr_fall_transition_mu : 0.5252893389;
        racorr_fall_transition_sigma : 0.0107572077;
        cell_rise (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.71135, 11.2579, 16.2324, 26.0108, 45.688, 85.3947, 164.736", \
            "10.3794, 12.9535, 17.9844, 27.8681, 47.4105, 86.7384, 166.026", \
            "13.8373, 16.4134, 21.4782, 31.4482, 51.136, 90.1943, 168.777", \
            "20.1195, 23.3102, 28.5278, 38.5434, 58.3683, 97.668, 175.747", \
            "29.56, 34.2828, 41.674, 52.7586, 72.6798, 112.212, 190.726", \
            "43.5824, 50.6294, 61.6611, 77.9218, 101.195, 140.908, 219.868", \
            "64.9416, 75.1171, 91.4129, 115.715, 150.136, 198.02, 277.426", \
            "99.4018, 113.363, 136.387, 171.961, 223.382, 294.354, 391.614" \
          );
        }
        rise_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.9898, 16.3051, 26.9665, 48.2896, 90.9204, 176.115, 346.605", \
            "11.1021, 16.3134, 26.9605, 48.2813, 90.9282, 176.159, 346.542", \
            "12.4369, 17.2496, 27.332, 48.2996, 90.9281, 176.183, 346.577", \
            "16.6398, 20.7723, 29.8403, 49.5798, 91.1315, 176.177, 346.611", \
            "24.9669, 29.8602, 37.9611, 55.5531, 94.4863, 176.856, 346.696", \
            "37.8875, 44.9609, 55.8721, 72.7356, 107.083, 183.976, 348.133", \
            "57.2707, 67.9892, 84.1171, 107.743, 142.309, 210.29, 363.49", \
            "85.7982, 102.126, 126.797, 162.061, 211.276, 281.618, 417.741" \
          );
        }
        cell_fall (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.7763, 10.18, 14.9003, 24.2808, 43.2167, 81.2501, 157.37", \
            "9.12035, 11.5278, 16.2853, 25.7187, 44.6472, 82.1368, 158.296", \
            "11.6758, 14.1335, 18.8535, 28.3002, 47.1865, 84.6733, 161.17", \
            "15.8519, 18.8671, 24.0753, 33.4475, 52.2119, 89.8512, 164.841", \
            "22.2531, 26.4382, 33.0854, 43.8386, 62.6242, 100.002, 175.255", \
            "31.2899, 37.5656, 47.1202, 61.3121, 83.3516, 121.008, 195.614", \
            "44.0097, 53.385, 67.6225, 88.2561, 117.807, 162.397, 237.724", \
            "63.4263, 76.6767, 97.2836, 127.6, 170.477, 230.685, 320.573" \
          );
        }
        fall_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.93122, 13.7303, 23.3205, 42.5319, 80.9288, 157.728, 311.344", \
            "9.11158, 13.7954, 23.3415, 42.5236, 80.9355, 157.719, 311.234", \
            "10.0723, 14.5748, 23.841, 42.6777, 80.938, 157.732, 311.279", \
            "12.6418, 17.2057, 25.7593, 43.9829, 81.4825, 157.768, 311.244", \
            "17.9418, 22.4777, 31.5659, 48.497, 84.4426, 159.025, 311.225", \
            "27.6792, 33.0428, 42.7774, 60.4756, 94.1019, 165.387, 314.288", \
            "44.5586, 51.7083, 63.7362, 83.5599, 119.039, 185.577, 327.519", \
            "72.4103, 83.1235, 99.6083, 124.971, 165.256, 235.523, 369.15" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        racorr_cell_rise_t0 : -289.4351448;
        racorr_cell_rise_a : 980.9811584;
        racorr_cell_rise_mu : -1.921411065;
        racorr_cell_rise_sigma : 0.01246559861;
        racorr_rise_transition_t0 : 37.10044473;
        racorr_rise_transition_a : 0.03544190458;
        racorr_rise_transition_mu : 0.761375012;
        racorr_rise_transition_sigma : 0.008873116178;
        racorr_cell_fall_t0 : -383.4080101;
        racorr_cell_fall_a : 1437.574611;
        racorr_cell_fall_mu : -2.390137438;
        racorr_cell_fall_sigma : 0.01038467301;
        racorr_fall_transition_t0 : 28.72113119;
        racorr_fall_transition_a : 2.255145116;
        racorr_fall_transition_mu : 0.3510148495;
        racorr_fall_transition_sigma : 0.008191888899;
        cell_rise (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.8505, 10.516, 15.5968, 25.4673, 45.2148, 84.8847, 164.229", \
            "9.42149, 12.0965, 17.2506, 27.2477, 46.8737, 86.2656, 165.5", \
            "12.8184, 15.4508, 20.6205, 30.7202, 50.5225, 89.6502, 168.174", \
            "18.4409, 22.0513, 27.5519, 37.6772, 57.6375, 97.0516, 175.186", \
            "26.8115, 32.1806, 40.1994, 51.7615, 71.8059, 111.483, 190.11", \
            "39.2388, 47.2324, 59.2273, 76.3031, 100.188, 140.042, 219.13", \
            "58.3676, 69.83, 87.5022, 113.05, 148.424, 196.978, 276.548", \
            "89.5662, 105.284, 130.253, 167.634, 220.55, 292.59, 390.54" \
          );
        }
        rise_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.40222, 14.7179, 25.3745, 46.6651, 89.2605, 174.47, 344.842", \
            "9.50931, 14.7262, 25.3645, 46.6808, 89.2662, 174.446, 344.863", \
            "11.0314, 15.6941, 25.7055, 46.6645, 89.2872, 174.477, 344.811", \
            "15.7105, 19.4752, 28.1304, 47.8348, 89.4434, 174.519, 344.841", \
            "23.7144, 28.7908, 36.6977, 53.6839, 92.7357, 175.155, 344.954", \
            "36.1074, 43.5233, 54.6872, 71.6039, 105.501, 182.185, 346.314", \
            "54.6088, 65.9588, 82.649, 106.552, 141.248, 208.611, 361.73", \
            "82.088, 99.222, 124.72, 160.496, 210.103, 280.518, 416.136" \
          );
        }
        cell_fall (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.57707, 10.0597, 14.8563, 24.2749, 43.1711, 81.2578, 157.374", \
            "9.02086, 11.5392, 16.4078, 25.9252, 44.7084, 82.4358, 158.552", \
            "12.052, 14.6151, 19.5197, 29.1313, 48.062, 85.5725, 160.962", \
            "16.6404, 20.283, 25.8649, 35.5153, 54.5783, 92.338, 167.283", \
            "23.2961, 28.543, 36.5437, 48.3246, 67.5241, 105.494, 180.89", \
            "32.8657, 40.4219, 51.9935, 68.9143, 93.1461, 131.549, 207.305", \
            "46.9535, 57.6048, 74.1854, 98.6746, 133.586, 182.761, 259.597", \
            "68.4836, 83.2179, 106.436, 141.387, 191.917, 262.835, 361.955" \
          );
        }
        fall_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.94337, 13.7307, 23.3212, 42.5334, 80.9253, 157.677, 311.313", \
            "9.09325, 13.705, 23.3257, 42.5058, 80.9398, 157.724, 311.226", \
            "11.0392, 14.9423, 23.8761, 42.5623, 80.9463, 157.746, 311.293", \
            "15.2906, 19.1501, 26.9068, 44.2468, 81.1934, 157.714, 311.322", \
            "21.5597, 26.8172, 35.6727, 50.9804, 85.2138, 158.642, 311.396", \
            "32.2301, 39.0886, 50.138, 67.9864, 99.1475, 167.135, 313.599", \
            "49.2065, 59.0277, 73.93, 96.8917, 133.064, 195.446, 331.247", \
            "75.1035, 89.8423, 111.94, 143.556, 190.395, 263.145, 388.655" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.482258;
      rise_capacitance : 0.488466;
      fall_capacitance : 0.47605;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.514579;
      rise_capacitance : 0.514366;
      fall_capacitance : 0.514791;
    }
  }
  cell (NOR2xp33_ASAP7_75t_R) {
    area : 0.05832;
    cell_leakage_power : 20.3926;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 23.9538;
      when : "(!A * !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 24.113;
      when : "(A * !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 25.4659;
      when : "(!A * B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 8.03766;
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
        racorr_cell_rise_t0 : -557.3002098;
        racorr_cell_rise_a : 2355.124429;
        racorr_cell_rise_mu : -2.935707339;
        racorr_cell_rise_sigma : 0.01064051677;
        racorr_rise_transition_t0 : 36.41791817;
        racorr_rise_transition_a : 2.700669359;
        racorr_rise_transition_mu : 0.5046290715;
        racorr_rise_transition_sigma : 0.01078272717;
        racorr_cell_fall_t0 : -503.8724876;
        racorr_cell_fall_a : 2470.075053;
        racorr_cell_fall_mu : -3.430450344;
        racorr_cell_fall_sigma : 0.01893049725;
        racorr_fall_transition_t0 : 42.176986;
        racorr_fall_transition_a : 0.3117833312;
        racorr_fall_transition_mu : 0.5981008315;
        racorr_fall_transition_sigma : 0.01538803211;
        cell_rise (delay_template_9x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.3725, 16.2339, 25.8543, 45.0071, 83.3601, 160.479, 314.583", \
            "12.7988, 17.6638, 27.323, 46.513, 84.8309, 161.306, 315.582", \
            "15.5539, 20.3696, 30.0013, 49.2377, 87.6235, 164.084, 318.76", \
            "20.6634, 25.855, 35.3641, 54.47, 92.8335, 169.437, 322.405", \
            "28.5386, 35.2579, 46.2138, 65.2821, 103.366, 179.94, 333.269", \
            "39.8271, 49.4319, 64.076, 86.7505, 125.075, 201.01, 354.067", \
            "55.9918, 69.8744, 90.8789, 121.569, 167.873, 244.64, 396.459", \
            "81.4013, 100.23, 129.762, 173.492, 236.49, 329.891, 483.798", \
            "123.119, 148.261, 188.285, 249.574, 339.186, 466.427, 654.442" \
          );
        }
        rise_transition (delay_template_9x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "16.2212, 26.2591, 46.3461, 86.509, 166.87, 327.578, 648.958", \
            "16.2401, 26.2635, 46.3455, 86.5253, 166.851, 327.569, 648.993", \
            "17.0685, 26.7195, 46.4151, 86.527, 166.872, 327.549, 648.943", \
            "19.8442, 28.9042, 47.8581, 86.9849, 166.875, 327.578, 648.965", \
            "26.4124, 35.5616, 52.9841, 90.3277, 168.095, 327.585, 648.905", \
            "38.2153, 48.3608, 66.5089, 101.135, 175.334, 330.42, 649.059", \
            "59.6511, 71.9392, 92.5603, 129.089, 198.426, 345.521, 654.917", \
            "93.9364, 111.481, 138.532, 181.231, 254.27, 391.544, 685.82", \
            "144.579, 171.717, 212.222, 270.547, 358.023, 504.573, 780.734" \
          );
        }
        cell_fall (delay_template_9x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.8771, 16.3961, 25.2679, 42.8395, 78.1248, 149.207, 291.146", \
            "13.5823, 18.1426, 27.0841, 44.7565, 79.8408, 150.402, 292.456", \
            "17.089, 21.6775, 30.681, 48.4614, 83.7416, 153.895, 294.972", \
            "24.2365, 28.8723, 37.9046, 55.7626, 91.208, 161.694, 301.998", \
            "36.238, 42.6158, 52.4805, 70.3685, 105.92, 176.69, 317.586", \
            "54.9682, 64.3661, 78.6898, 99.6789, 135.291, 206.229, 347.63", \
            "84.5407, 98.4128, 119.595, 150.344, 193.954, 265.138, 406.834", \
            "132.541, 152.618, 183.724, 229.261, 293.338, 382.348, 524.796", \
            "213.882, 242.101, 286.709, 353.411, 448.315, 579.157, 759.125" \
          );
        }
        fall_transition (delay_template_9x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "15.3027, 23.9823, 41.3384, 76.032, 145.419, 284.132, 561.512", \
            "15.3041, 23.9781, 41.3346, 76.0403, 145.429, 284.117, 561.574", \
            "15.9275, 24.2053, 41.3357, 76.0425, 145.426, 284.166, 561.512", \
            "18.8573, 26.3492, 42.4258, 76.1334, 145.415, 284.127, 561.572", \
            "26.7615, 33.4481, 47.771, 79.1155, 145.914, 284.18, 561.543", \
            "40.0513, 48.8832, 62.9802, 90.7171, 152.6, 285.412, 561.609", \
            "61.1865, 73.7141, 92.9099, 122.278, 176.983, 299.672, 564.623", \
            "93.731, 112.61, 140.37, 180.741, 240.799, 349.22, 593.635", \
            "143.179, 172.297, 214.391, 273.229, 356.303, 477.773, 694.149" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        racorr_cell_rise_t0 : -513.5722298;
        racorr_cell_rise_a : 2285.121672;
        racorr_cell_rise_mu : -3.060844786;
        racorr_cell_rise_sigma : 0.01138120212;
        racorr_rise_transition_t0 : 40.5308741;
        racorr_rise_transition_a : 2.652396885;
        racorr_rise_transition_mu : 0.4902062073;
        racorr_rise_transition_sigma : 0.009064445185;
        racorr_cell_fall_t0 : -595.4636363;
        racorr_cell_fall_a : 3314.291596;
        racorr_cell_fall_mu : -4.113713708;
        racorr_cell_fall_sigma : 0.01912923943;
        racorr_fall_transition_t0 : 41.42253579;
        racorr_fall_transition_a : 0.2265111505;
        racorr_fall_transition_mu : 0.5972395644;
        racorr_fall_transition_sigma : 0.01706022789;
        cell_rise (delay_template_9x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.4259, 16.3752, 26.0498, 45.2094, 83.5947, 160.674, 314.759", \
            "12.816, 17.815, 27.5739, 46.8238, 85.0526, 161.79, 315.884", \
            "15.8152, 20.8139, 30.6319, 49.995, 88.3855, 164.795, 318.188", \
            "21.663, 27.0661, 36.8713, 56.2966, 94.8536, 171.533, 324.283", \
            "30.1591, 37.9383, 49.6032, 69.0204, 107.641, 184.568, 337.796", \
            "42.1386, 53.398, 70.2152, 94.4705, 133.337, 210.331, 363.989", \
            "59.6466, 75.3463, 99.5558, 134.613, 184.217, 261.965, 415.698", \
            "87.319, 108.031, 141.25, 191.453, 263.295, 363.567, 519.256", \
            "133.638, 160.646, 204.299, 272.836, 375.49, 520.658, 722.489" \
          );
        }
        rise_transition (delay_template_9x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "16.225, 26.2587, 46.3434, 86.513, 166.866, 327.576, 648.955", \
            "16.1856, 26.2365, 46.3436, 86.5168, 166.851, 327.565, 648.993", \
            "17.3295, 26.6557, 46.3411, 86.5056, 166.875, 327.538, 648.972", \
            "21.4879, 29.7925, 47.9768, 86.6897, 166.857, 327.562, 648.933", \
            "30.4102, 38.8977, 55.0566, 90.7928, 167.771, 327.544, 648.977", \
            "44.2355, 55.4127, 73.5219, 105.497, 176.491, 329.522, 648.896", \
            "66.3508, 81.8886, 105.396, 142.231, 206.82, 347.989, 653.957", \
            "100.05, 123.006, 156.692, 205.577, 279.806, 408.835, 691.06", \
            "151.073, 185.462, 235.621, 306.14, 405.707, 554.965, 814.339" \
          );
        }
        cell_fall (delay_template_9x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.1211, 15.7476, 24.6952, 42.3245, 77.6541, 148.68, 290.621", \
            "12.6805, 17.3832, 26.4445, 44.2013, 79.3549, 149.972, 291.98", \
            "16.0294, 20.7536, 29.9134, 47.8198, 83.1914, 153.419, 294.562", \
            "22.8793, 27.7773, 36.9575, 54.9849, 90.565, 161.144, 301.531", \
            "33.9059, 40.9385, 51.3539, 69.404, 105.131, 176.041, 317.04", \
            "51.1699, 61.5498, 76.7769, 98.4989, 134.315, 205.436, 346.983", \
            "78.5867, 93.8924, 116.432, 148.279, 192.705, 264.149, 406.035", \
            "123.454, 145.584, 178.693, 225.874, 291.2, 381.077, 523.797", \
            "199.862, 231.135, 278.716, 347.938, 444.734, 576.943, 757.815" \
          );
        }
        fall_transition (delay_template_9x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "13.3473, 22.0114, 39.3443, 74.0176, 143.348, 282.054, 559.395", \
            "13.344, 22.0124, 39.3396, 74.0086, 143.358, 282.026, 559.442", \
            "13.9497, 22.1549, 39.3474, 74.0215, 143.34, 282.041, 559.392", \
            "17.1531, 24.3982, 40.344, 74.0648, 143.375, 282.027, 559.39", \
            "25.1323, 31.816, 45.814, 76.9764, 143.775, 282.073, 559.423", \
            "38.0831, 47.1606, 61.423, 88.7213, 150.407, 283.254, 559.427", \
            "58.5487, 71.5787, 91.0997, 120.701, 174.938, 297.431, 562.37", \
            "90.2742, 109.824, 138.112, 178.83, 239.132, 347.199, 591.409", \
            "139.421, 168.891, 211.576, 271.014, 354.366, 476.087, 692.158" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.326943;
      rise_capacitance : 0.326384;
      fall_capacitance : 0.327501;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.356496;
      rise_capacitance : 0.356509;
      fall_capacitance : 0.356484;
    }
  }
  cell (HB1xp67_ASAP7_75t_R) {
    area : 0.05832;
    cell_leakage_power : 37.0846;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 37.8805;
      when : "(!A)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 36.2888;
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
        racorr_cell_rise_t0 : -0.6693273994;
        racorr_cell_rise_a : 18.73933523;
        racorr_cell_rise_mu : 0.2432944546;
        racorr_cell_rise_sigma : 0.01114746893;
        racorr_rise_transition_t0 : 8.054937626;
        racorr_rise_transition_a : 4.099015313;
        racorr_rise_transition_mu : 0.4362303477;
        racorr_rise_transition_sigma : 0.01220357356;
        racorr_cell_fall_t0 : 5.65377409;
        racorr_cell_fall_a : 13.15330276;
        racorr_cell_fall_mu : 0.3266466908;
        racorr_cell_fall_sigma : 0.01110236205;
        racorr_fall_transition_t0 : 7.545320951;
        racorr_fall_transition_a : 3.146191838;
        racorr_fall_transition_mu : 0.4387619195;
        racorr_fall_transition_sigma : 0.01200378682;
        cell_rise (delay_template_7x7_3) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "18.3231, 21.0402, 26.0504, 35.7469, 55.3568, 95.1801, 174.834", \
            "19.9961, 22.712, 27.7178, 37.4077, 56.8669, 96.3626, 175.958", \
            "23.4355, 26.1254, 31.1042, 40.8056, 60.3297, 99.4184, 177.941", \
            "30.3815, 33.0381, 37.9301, 47.4246, 66.4939, 105.14, 183.249", \
            "42.2278, 44.9672, 49.8697, 59.193, 77.8543, 115.938, 193.737", \
            "60.5909, 63.5555, 68.5632, 77.7554, 96.0587, 133.112, 209.185", \
            "88.9205, 92.4376, 97.9022, 107.199, 125.089, 161.209, 235.163" \
          );
        }
        rise_transition (delay_template_7x7_3) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.6414, 15.7272, 26.0659, 47.063, 89.3215, 174.285, 344.354", \
            "10.6487, 15.7343, 26.0758, 47.0644, 89.357, 174.243, 344.365", \
            "10.6781, 15.7557, 26.0996, 47.0374, 89.3258, 174.26, 344.31", \
            "11.0687, 16.0617, 26.2853, 47.1778, 89.4071, 174.345, 344.252", \
            "12.2706, 17.0963, 27.1281, 47.7575, 89.7259, 174.42, 344.37", \
            "14.4984, 18.8615, 28.4141, 48.6607, 90.4046, 174.898, 344.741", \
            "19.2152, 22.904, 31.1656, 50.3702, 91.5546, 175.688, 345.232" \
          );
        }
        cell_fall (delay_template_7x7_3) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "19.7396, 22.2901, 26.7318, 34.9365, 51.3398, 84.8051, 152.083", \
            "21.3914, 23.945, 28.3915, 36.6163, 52.864, 86.0136, 153.319", \
            "24.853, 27.3928, 31.8347, 40.0759, 56.4487, 89.4929, 156.11", \
            "31.9606, 34.4886, 38.9079, 47.099, 63.2228, 95.8329, 161.274", \
            "44.4798, 47.146, 51.6553, 59.7432, 75.5346, 107.624, 172.859", \
            "63.4264, 66.3987, 71.215, 79.4461, 95.0656, 126.335, 190.531", \
            "91.8598, 95.3951, 100.844, 109.543, 125.076, 155.61, 217.985" \
          );
        }
        fall_transition (delay_template_7x7_3) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.60766, 13.5379, 21.4983, 37.6333, 70.3469, 136.191, 268.412", \
            "9.62139, 13.54, 21.5155, 37.6145, 70.3331, 136.231, 268.436", \
            "9.65691, 13.5878, 21.5143, 37.6264, 70.3181, 136.168, 268.383", \
            "9.86765, 13.7712, 21.6836, 37.7639, 70.37, 136.288, 268.506", \
            "11.411, 15.1829, 22.8327, 38.579, 70.9335, 136.477, 268.593", \
            "14.0611, 17.5101, 24.6721, 40.0277, 72.0349, 137.28, 269.049", \
            "19.2507, 22.3697, 28.6632, 42.6847, 73.918, 138.581, 269.883" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.313458;
      rise_capacitance : 0.313664;
      fall_capacitance : 0.313251;
    }
  }
}
