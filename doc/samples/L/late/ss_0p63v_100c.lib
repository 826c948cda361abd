library (racorr_L_late_ss_0p63v_100c) {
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
  lu_table_template (delay_template_8x7_0) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
    index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
  }
  cell (NOR3xp33_ASAP7_75t_L) {
    area : 0.0729;
    cell_leakage_power : 3309.8;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 4148.03;
      when : "(!A * !B * !C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 5165.57;
      when : "(A * !B * !C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 5030.85;
      when : "(!A * B * !C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1981.87;
      when : "(A * B * !C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 4966.75;
      when : "(!A * !B * C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1981.66;
      when : "(A * !B * C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1971.06;
      when : "(!A * B * C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1232.63;
      when : "(A * B * C)";
      related_pg_pin : VDD;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "(!A * !B * !C)";
      max_capacitance : 23.04;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.492767;
      rise_capacitance : 0.492713;
      fall_capacitance : 0.492821;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.445399;
      rise_capacitance : 0.444462;
      fall_capacitance : 0.446337;
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.457247;
      rise_capacitance : 0.455971;
      fall_capacitance : 0.458522;
    }
  }
  cell (INVx1_ASAP7_75t_L) {
    area : 0.04374;
    cell_leakage_power : 3625.43;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 2077.49;
      when : "(!A)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 5173.38;
      when : "(A)";
      related_pg_pin : VDD;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "!A";
      max_capacitance : 46.08;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.593038;
      rise_capacitance : 0.592973;
      fall_capacitance : 0.593103;
    }
  }
  cell (NAND2xp5_ASAP7_75t_L) {
    area : 0.05832;
    cell_leakage_power : 2964.11;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 843.142;
      when : "(!A * !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 2076.77;
      when : "(A * !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 2038.96;
      when : "(!A * B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 6897.56;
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
        racorr_cell_rise_t0 : -193.9334754;
        racorr_cell_rise_a : 488.0180675;
        racorr_cell_rise_mu : -1.11104392;
        racorr_cell_rise_sigma : 0.01437226868;
        racorr_rise_transition_t0 : 43.848158;
        racorr_rise_transition_a : 0.2118599887;
        racorr_rise_transition_mu : 0.5519594389;
        racorr_rise_transition_sigma : 0.01059741062;
        racorr_cell_fall_t0 : -403.1422763;
        racorr_cell_fall_a : 1323.041304;
        racorr_cell_fall_mu : -2.129770664;
        racorr_cell_fall_sigma : 0.0122121356;
        racorr_fall_transition_t0 : 34.35476651;
        racorr_fall_transition_a : 0.4207075035;
        racorr_fall_transition_mu : 0.5121459627;
        racorr_fall_transition_sigma : 0.01018831769;
        cell_rise (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.4704, 13.8611, 20.5051, 33.6234, 59.9619, 112.819, 218.508", \
            "11.8902, 15.3067, 22.0061, 35.2093, 61.3918, 113.984, 219.621", \
            "14.9365, 18.3322, 25.0461, 38.3208, 64.6245, 116.947, 222.028", \
            "20.7217, 24.6144, 31.3, 44.5639, 70.9641, 123.47, 228.044", \
            "29.414, 34.7589, 43.4864, 57.2642, 83.6059, 136.239, 241.131", \
            "43.2783, 50.2987, 62.1217, 80.8479, 109.202, 161.706, 266.798", \
            "66.9915, 76.007, 91.3334, 116.395, 155.332, 213.051, 317.908", \
            "109.26, 120.872, 140.524, 172.872, 224.707, 304.141, 420.754" \
          );
        }
        rise_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "15.0477, 22.3369, 36.932, 66.1004, 124.394, 240.905, 473.922", \
            "15.1556, 22.3473, 36.9265, 66.0877, 124.402, 240.919, 473.916", \
            "16.6423, 23.3176, 37.2541, 66.097, 124.396, 240.934, 473.885", \
            "21.1111, 27.1299, 40.0296, 67.3751, 124.465, 240.959, 473.889", \
            "30.437, 37.0085, 48.4291, 73.6588, 127.675, 241.306, 473.961", \
            "45.0154, 53.1893, 68.6293, 91.6414, 141.012, 248.361, 474.592", \
            "73.5764, 83.8053, 98.6136, 130.516, 176.69, 275.65, 489.62", \
            "126.111, 137.529, 157.422, 190.117, 250.845, 347.495, 544.825" \
          );
        }
        cell_fall (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.6951, 11.6075, 17.3429, 28.7975, 51.6899, 97.8364, 190.061", \
            "9.80218, 12.707, 18.4717, 29.9334, 52.8014, 98.5634, 190.798", \
            "11.9724, 14.8814, 20.5674, 31.9857, 54.8647, 100.554, 192.047", \
            "15.36, 18.914, 25.0463, 36.2487, 58.9156, 104.587, 195.91", \
            "20.3531, 25.071, 32.7101, 45.273, 67.6328, 112.783, 203.984", \
            "27.5336, 33.9956, 44.2931, 60.2794, 85.7799, 130.462, 220.516", \
            "38.4371, 47.1187, 61.1253, 82.7204, 115.451, 166.842, 256.106", \
            "55.2305, 66.8962, 85.8527, 115.272, 159.614, 225.855, 328.993" \
          );
        }
        fall_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.9947, 16.9719, 28.9462, 52.8792, 100.776, 196.592, 388.089", \
            "11.1939, 17.0331, 28.9434, 52.8986, 100.763, 196.563, 388.194", \
            "12.4177, 17.9889, 29.5194, 53.0224, 100.784, 196.56, 388.155", \
            "16.198, 21.284, 31.8454, 54.5198, 101.324, 196.549, 388.173", \
            "24.4286, 29.273, 39.1745, 59.8419, 104.661, 197.881, 388.206", \
            "39.864, 45.3922, 55.4095, 74.9937, 116.051, 205.009, 391.05", \
            "67.1594, 74.1614, 86.3819, 107.291, 146.606, 228.512, 405.693", \
            "118.476, 126.386, 141.758, 167.649, 210.751, 289.775, 453.346" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        racorr_cell_rise_t0 : -207.0745937;
        racorr_cell_rise_a : 535.5734835;
        racorr_cell_rise_mu : -1.204324726;
        racorr_cell_rise_sigma : 0.01452156006;
        racorr_rise_transition_t0 : 42.53219724;
        racorr_rise_transition_a : 0.1830496977;
        racorr_rise_transition_mu : 0.5481466471;
        racorr_rise_transition_sigma : 0.01125842711;
        racorr_cell_fall_t0 : -346.0817566;
        racorr_cell_fall_a : 1079.552996;
        racorr_cell_fall_mu : -1.900196584;
        racorr_cell_fall_sigma : 0.01229582334;
        racorr_fall_transition_t0 : 22.3500269;
        racorr_fall_transition_a : 14.76750971;
        racorr_fall_transition_mu : -0.1281610983;
        racorr_fall_transition_sigma : 0.01004559178;
        cell_rise (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.53582, 13.0751, 19.8508, 33.0646, 59.4524, 112.289, 217.989", \
            "10.8393, 14.3892, 21.2438, 34.5774, 60.8635, 113.504, 219.14", \
            "13.814, 17.2818, 24.1335, 37.5689, 64.0123, 116.43, 221.561", \
            "19.0256, 23.3463, 30.2426, 43.6507, 70.2167, 122.86, 227.532", \
            "26.7521, 32.6597, 42.0015, 56.1907, 82.6895, 135.485, 240.52", \
            "39.157, 46.9685, 59.6479, 79.1813, 108.103, 160.787, 266.056", \
            "60.0958, 70.3679, 87.0986, 113.477, 153.48, 211.909, 316.968", \
            "96.6725, 110.289, 132.327, 167.146, 221.082, 302.023, 419.54" \
          );
        }
        rise_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.7394, 20.0128, 34.5683, 63.6937, 121.929, 238.41, 471.292", \
            "12.7658, 20.0121, 34.5713, 63.6861, 121.918, 238.383, 471.361", \
            "14.4112, 20.9496, 34.8167, 63.6903, 121.927, 238.376, 471.311", \
            "19.5578, 24.9373, 37.6792, 64.8812, 121.925, 238.411, 471.304", \
            "28.3116, 35.2094, 46.3395, 71.2543, 125.069, 238.661, 471.319", \
            "42.5819, 51.0488, 66.5131, 89.4192, 138.571, 245.648, 472.014", \
            "69.5401, 80.0032, 94.9331, 128.227, 174.759, 273.265, 486.93", \
            "119.76, 131.607, 152.559, 185.398, 249.291, 345.567, 542.286" \
          );
        }
        cell_fall (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.56246, 11.5665, 17.3878, 28.8493, 51.8194, 97.934, 190.167", \
            "9.80725, 12.8418, 18.7313, 30.2747, 53.1327, 98.9853, 191.188", \
            "12.5473, 15.5582, 21.4689, 33.0932, 56.0647, 101.704, 193.345", \
            "16.5975, 20.7098, 27.1448, 38.7648, 61.823, 107.638, 198.84", \
            "22.5112, 28.0693, 36.8982, 50.3544, 73.3731, 119.309, 210.793", \
            "31.3773, 38.8205, 50.7758, 69.1813, 96.6855, 142.607, 234.263", \
            "45.1829, 55.0875, 71.1148, 96.048, 133.717, 189.325, 281.023", \
            "67.5329, 80.6853, 102.027, 135.49, 186.495, 262.688, 374.599" \
          );
        }
        fall_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.9944, 16.9781, 28.9492, 52.8789, 100.773, 196.59, 388.086", \
            "11.1922, 16.9715, 28.9461, 52.9063, 100.768, 196.549, 388.188", \
            "13.2748, 18.3155, 29.4913, 52.9016, 100.805, 196.537, 388.114", \
            "18.459, 23.1852, 32.7834, 54.6786, 101.028, 196.609, 388.095", \
            "26.7335, 32.2614, 42.6344, 61.839, 105.217, 197.335, 388.191", \
            "42.2531, 48.9844, 60.2955, 81.1436, 120.094, 206.285, 390.037", \
            "70.0599, 78.9584, 93.3794, 116.553, 158.107, 236.694, 408.431", \
            "121.442, 132.845, 152.009, 182.339, 229.901, 312.528, 470.034" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.467438;
      rise_capacitance : 0.470549;
      fall_capacitance : 0.464327;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.49662;
      rise_capacitance : 0.4965;
      fall_capacitance : 0.49674;
    }
  }
  cell (NOR2xp33_ASAP7_75t_L) {
    area : 0.05832;
    cell_leakage_power : 2377.37;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 1385.76;
      when : "(!A * !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 3356.31;
      when : "(A * !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 3446.41;
      when : "(!A * B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1321.01;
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
      capacitance : 0.321856;
      rise_capacitance : 0.320644;
      fall_capacitance : 0.323068;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.34645;
      rise_capacitance : 0.346454;
      fall_capacitance : 0.346446;
    }
  }
  cell (HB1xp67_ASAP7_75t_L) {
    area : 0.05832;
    cell_leakage_power : 3627.12;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 4143.95;
      when : "(!A)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 3110.29;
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
        racorr_cell_rise_t0 : -280.478565;
        racorr_cell_rise_a : 622.0467783;
        racorr_cell_rise_mu : -1.037731405;
        racorr_cell_rise_sigma : 0.01620268833;
        racorr_rise_transition_t0 : 17.18013852;
        racorr_rise_transition_a : 3.764101931;
        racorr_rise_transition_mu : 0.3862817543;
        racorr_rise_transition_sigma : 0.01617990929;
        racorr_cell_fall_t0 : -249.0169493;
        racorr_cell_fall_a : 518.6023435;
        racorr_cell_fall_mu : -0.8794743526;
        racorr_cell_fall_sigma : 0.01478823253;
        racorr_fall_transition_t0 : 18.76780826;
        racorr_fall_transition_a : 1.366514332;
        racorr_fall_transition_mu : 0.4541638667;
        racorr_fall_transition_sigma : 0.01476638138;
        cell_rise (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "21.5358, 25.062, 31.6279, 44.5673, 70.767, 123.789, 229.938", \
            "23.0265, 26.544, 33.0961, 46.0012, 72.0556, 124.858, 230.856", \
            "26.1751, 29.6632, 36.1639, 49.0141, 75.0343, 127.368, 232.38", \
            "32.6756, 36.0944, 42.457, 55.0079, 80.5573, 132.396, 236.574", \
            "43.9349, 47.4164, 53.7088, 65.8514, 90.5695, 141.598, 245.509", \
            "61.4487, 65.1667, 71.5466, 83.4809, 107.447, 156.596, 258.75", \
            "89.596, 93.7874, 100.638, 112.614, 135.993, 183.661, 282.045", \
            "136.641, 141.465, 149.277, 162.026, 185.468, 232.404, 327.768" \
          );
        }
        rise_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "14.1867, 21.0675, 35.2203, 63.9327, 121.839, 238.06, 470.699", \
            "14.2012, 21.0836, 35.2183, 63.9264, 121.824, 238.06, 470.678", \
            "14.2314, 21.1286, 35.2408, 63.9381, 121.838, 238.048, 470.687", \
            "14.7691, 21.5112, 35.4624, 64.0503, 121.89, 238.053, 470.674", \
            "16.2581, 22.8688, 36.4656, 64.6871, 122.212, 238.146, 470.649", \
            "18.9842, 25.1049, 38.2258, 66.0175, 123.025, 238.687, 470.856", \
            "24.1062, 29.3251, 41.9779, 68.8591, 125.096, 239.96, 471.656", \
            "31.9784, 37.5755, 49.3789, 75.7582, 130.87, 244.408, 474.719" \
          );
        }
        cell_fall (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "23.8166, 27.0473, 32.6366, 42.9673, 63.4974, 105.169, 189.124", \
            "25.184, 28.4134, 34.0041, 44.3193, 64.7041, 106.238, 190.214", \
            "28.1949, 31.4079, 36.9854, 47.2901, 67.7269, 109.102, 192.51", \
            "34.5846, 37.7632, 43.2944, 53.4994, 73.6985, 114.702, 197.249", \
            "46.0859, 49.3787, 54.9513, 64.9569, 84.5679, 124.828, 207.019", \
            "63.6637, 67.235, 73.1282, 83.3013, 102.534, 141.4, 222.09", \
            "92.6908, 96.6446, 103.05, 113.637, 132.717, 170.491, 248.161", \
            "143.422, 147.915, 155.166, 166.807, 186.705, 224.402, 299.737" \
          );
        }
        fall_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.5762, 17.4722, 27.4692, 47.8642, 89.2861, 172.815, 340.598", \
            "12.5898, 17.4727, 27.469, 47.8704, 89.2652, 172.781, 340.555", \
            "12.6227, 17.5213, 27.5042, 47.8829, 89.2582, 172.843, 340.668", \
            "12.8355, 17.7752, 27.6745, 47.9925, 89.3367, 172.834, 340.675", \
            "14.8308, 19.5833, 29.1566, 49.0017, 89.8634, 173.047, 340.676", \
            "18.58, 22.492, 31.5378, 50.9779, 91.3406, 173.979, 341.217", \
            "24.5918, 28.239, 35.8103, 54.1664, 93.8926, 175.749, 342.253", \
            "33.3429, 36.9593, 44.3496, 60.9001, 99.9534, 180.61, 345.521" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.306605;
      rise_capacitance : 0.306584;
      fall_capacitance : 0.306625;
    }
  }
}
