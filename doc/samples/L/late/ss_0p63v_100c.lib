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
  lu_table_template (delay_template_9x7_0) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
    index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
  }
  lu_table_template (delay_template_8x7_1) {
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
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        racorr_cell_rise_t0 : -211.2115561;
        racorr_cell_rise_a : 411.7159333;
        racorr_cell_rise_mu : -0.7295421871;
        racorr_cell_rise_sigma : 0.009247269779;
        racorr_rise_transition_t0 : 42.94626083;
        racorr_rise_transition_a : 5.99192601;
        racorr_rise_transition_mu : 0.4052084676;
        racorr_rise_transition_sigma : 0.008630466491;
        racorr_cell_fall_t0 : -422.0840776;
        racorr_cell_fall_a : 1571.927074;
        racorr_cell_fall_mu : -2.477236561;
        racorr_cell_fall_sigma : 0.01598990634;
        racorr_fall_transition_t0 : 40.5762677;
        racorr_fall_transition_a : 0.02131763926;
        racorr_fall_transition_mu : 0.5865214378;
        racorr_fall_transition_sigma : 0.008456559306;
        cell_rise (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "18.523, 24.5844, 36.5165, 60.1577, 107.301, 201.736, 390.463", \
            "19.4341, 25.5124, 37.4984, 61.199, 108.331, 202.37, 391.199", \
            "21.0987, 27.1034, 39.0506, 62.792, 110.01, 204.079, 392.18", \
            "24.2305, 30.1507, 41.8588, 65.3911, 112.55, 206.755, 394.882", \
            "28.7897, 35.5408, 47.9308, 70.9824, 117.561, 211.412, 399.685", \
            "37.1942, 44.7872, 58.5034, 83.3112, 129.202, 221.605, 408.825", \
            "52.8354, 61.9382, 77.799, 105.461, 154.964, 246.114, 430.12", \
            "79.6121, 91.1917, 110.99, 143.991, 199.96, 298.55, 480.243", \
            "126.082, 141.152, 166.744, 208.552, 276.42, 389.13, 586.589" \
          );
        }
        rise_transition (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "28.424, 41.3488, 67.2485, 119.077, 222.746, 430.125, 844.871", \
            "28.4281, 41.3502, 67.2435, 119.073, 222.747, 430.12, 844.877", \
            "28.8586, 41.4951, 67.2559, 119.074, 222.755, 430.117, 844.879", \
            "31.2134, 43.4052, 68.4692, 119.431, 222.76, 430.125, 844.881", \
            "38.785, 49.609, 73.0716, 122.575, 224.051, 430.135, 844.88", \
            "54.4424, 64.9924, 87.3325, 132.988, 230.99, 433.27, 844.948", \
            "86.1838, 96.6676, 117.858, 161.357, 252.822, 447.948, 851.775", \
            "148.729, 158.382, 179.657, 221.425, 308.955, 491.939, 881.731", \
            "282.431, 287.177, 303.47, 345.836, 432.619, 604.217, 970.733" \
          );
        }
        cell_fall (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.2319, 12.9948, 18.3344, 28.7943, 49.6663, 91.5624, 175.223", \
            "11.7436, 14.5336, 19.92, 30.4126, 51.1051, 92.6998, 176.343", \
            "14.8753, 17.6777, 23.099, 33.6714, 54.4823, 95.7129, 178.726", \
            "20.9207, 24.081, 29.5309, 40.1337, 61.0572, 102.499, 184.896", \
            "30.0601, 34.4721, 41.7407, 53.1519, 74.0898, 115.717, 198.499", \
            "44.0157, 50.0852, 60.2118, 76.1877, 100.276, 141.913, 224.984", \
            "66.3694, 74.5658, 88.4091, 110.599, 144.461, 194.303, 277.46", \
            "104.079, 114.974, 133.542, 163.725, 210.556, 280.543, 382.137", \
            "170.753, 185.032, 209.595, 249.912, 313.416, 410.024, 552.595" \
          );
        }
        fall_transition (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "14.2284, 19.513, 30.041, 51.0958, 93.1945, 177.274, 345.518", \
            "14.274, 19.4974, 30.0554, 51.1099, 93.1698, 177.345, 345.585", \
            "15.4912, 20.3526, 30.4039, 51.1185, 93.1702, 177.36, 345.462", \
            "19.9407, 23.6105, 31.7056, 52.2568, 93.3926, 177.374, 345.631", \
            "30.4084, 34.4456, 41.7535, 56.8519, 97.0079, 178.045, 345.625", \
            "49.171, 54.1071, 62.7092, 77.8071, 106.946, 185.395, 347.324", \
            "83.783, 90.2765, 101.101, 119.134, 149.913, 207.647, 364.203", \
            "148.906, 157.455, 171.861, 194.778, 231.702, 293.468, 409.511", \
            "277.129, 285.985, 304.245, 334.634, 382.033, 456.765, 581.723" \
          );
        }
      }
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
        cell_rise (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.4704, 13.8611, 20.5051, 33.6233, 59.9619, 112.819, 218.508", \
            "11.8895, 15.3062, 22.0059, 35.2092, 61.3918, 113.984, 219.621", \
            "14.9365, 18.332, 25.0461, 38.3207, 64.6245, 116.947, 222.028", \
            "20.7152, 24.6086, 31.2963, 44.5601, 70.9631, 123.469, 228.044", \
            "29.414, 34.7599, 43.4864, 57.2603, 83.6059, 136.237, 241.131", \
            "43.287, 50.31, 62.1083, 80.8148, 109.186, 161.685, 266.794", \
            "66.9915, 76.0206, 91.3334, 116.392, 155.332, 213.023, 317.908", \
            "109.26, 120.881, 140.524, 172.907, 224.707, 304.056, 420.754" \
          );
        }
        rise_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "15.0477, 22.3363, 36.932, 66.0998, 124.394, 240.905, 473.922", \
            "15.151, 22.3427, 36.926, 66.0865, 124.403, 240.919, 473.916", \
            "16.6423, 23.3127, 37.2541, 66.0956, 124.396, 240.934, 473.885", \
            "21.1588, 27.1119, 39.9538, 67.3189, 124.464, 240.958, 473.889", \
            "30.437, 37.0114, 48.4291, 73.5554, 127.675, 241.304, 473.961", \
            "43.8823, 52.4091, 67.3945, 91.4904, 140.609, 247.975, 474.586", \
            "73.5764, 82.5282, 98.6136, 128.124, 176.69, 274.98, 489.62", \
            "126.111, 137.536, 157.422, 182.022, 250.845, 347.709, 544.825" \
          );
        }
        cell_fall (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.6951, 11.6074, 17.3429, 28.79, 51.6899, 97.8305, 190.061", \
            "9.80177, 12.706, 18.4631, 29.9102, 52.7781, 98.5271, 190.789", \
            "11.9724, 14.8824, 20.5674, 31.9799, 54.8647, 100.523, 192.047", \
            "15.3547, 18.9007, 25.0427, 36.2514, 58.893, 104.498, 195.84", \
            "20.3531, 25.0708, 32.7101, 45.2665, 67.6328, 112.754, 203.984", \
            "27.5371, 33.9969, 44.2885, 60.2349, 85.7546, 130.47, 220.451", \
            "38.4371, 47.122, 61.1253, 82.7173, 115.451, 166.794, 256.106", \
            "55.2305, 66.8991, 85.8527, 115.276, 159.614, 225.811, 328.993" \
          );
        }
        fall_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.9947, 16.9715, 28.9462, 52.8799, 100.776, 196.584, 388.089", \
            "11.1975, 17.0354, 28.9488, 52.9027, 100.764, 196.56, 388.183", \
            "12.4177, 17.9885, 29.5194, 53.0221, 100.784, 196.558, 388.155", \
            "16.185, 21.2551, 31.8145, 54.5276, 101.332, 196.578, 388.181", \
            "24.4286, 29.1889, 39.1745, 59.793, 104.661, 197.908, 388.206", \
            "39.8663, 45.3076, 55.2019, 74.9874, 116.042, 205.006, 391.104", \
            "67.1594, 74.1748, 86.3819, 106.849, 146.606, 228.437, 405.693", \
            "118.476, 126.497, 141.758, 167.642, 210.751, 289.747, 453.346" \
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
        cell_rise (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.53582, 13.0751, 19.8508, 33.0646, 59.4524, 112.289, 217.989", \
            "10.8381, 14.3884, 21.2435, 34.5774, 60.8635, 113.504, 219.14", \
            "13.814, 17.2813, 24.1335, 37.5689, 64.0123, 116.43, 221.561", \
            "19.0204, 23.3402, 30.2387, 43.6467, 70.2158, 122.859, 227.532", \
            "26.7521, 32.6601, 42.0015, 56.1865, 82.6895, 135.484, 240.52", \
            "39.1644, 46.9797, 59.6425, 79.1549, 108.089, 160.769, 266.053", \
            "60.0958, 70.3774, 87.0986, 113.477, 153.48, 211.886, 316.968", \
            "96.6725, 110.295, 132.327, 167.172, 221.082, 301.959, 419.54" \
          );
        }
        rise_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.7394, 20.0128, 34.5683, 63.6937, 121.929, 238.41, 471.292", \
            "12.7614, 20.0102, 34.5713, 63.6861, 121.918, 238.383, 471.361", \
            "14.4112, 20.9444, 34.8167, 63.6902, 121.927, 238.376, 471.311", \
            "19.2905, 24.9598, 37.5313, 64.7938, 121.924, 238.411, 471.304", \
            "28.3116, 35.2225, 46.3395, 71.071, 125.069, 238.659, 471.319", \
            "40.7224, 50.5079, 65.9099, 89.3787, 138.06, 245.198, 472.009", \
            "69.5401, 77.8357, 94.9331, 126.966, 174.759, 272.394, 486.93", \
            "119.76, 131.545, 152.559, 180.613, 249.291, 345.899, 542.286" \
          );
        }
        cell_fall (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.56246, 11.5664, 17.3878, 28.8504, 51.8194, 97.9348, 190.167", \
            "9.80631, 12.8414, 18.7318, 30.2759, 53.1344, 98.9912, 191.187", \
            "12.5473, 15.5578, 21.4689, 33.0936, 56.0647, 101.706, 193.345", \
            "16.5957, 20.7055, 27.1417, 38.7619, 61.8234, 107.644, 198.847", \
            "22.5112, 28.0706, 36.8982, 50.3507, 73.3731, 119.31, 210.793", \
            "31.3801, 38.8261, 50.7763, 69.1672, 96.6739, 142.593, 234.267", \
            "45.1829, 55.0918, 71.1148, 96.051, 133.717, 189.306, 281.023", \
            "67.5329, 80.6886, 102.027, 135.5, 186.495, 262.663, 374.599" \
          );
        }
        fall_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.9944, 16.9776, 28.9492, 52.8808, 100.773, 196.582, 388.086", \
            "11.1455, 16.8917, 28.9305, 52.8899, 100.772, 196.548, 388.174", \
            "13.2748, 18.2737, 29.4913, 52.877, 100.805, 196.541, 388.114", \
            "18.4601, 23.0893, 32.6895, 54.4667, 101.007, 196.558, 388.09", \
            "26.7335, 32.251, 42.6344, 61.6791, 105.217, 197.287, 388.191", \
            "42.2225, 48.8427, 60.2631, 81.0612, 120.056, 205.88, 389.954", \
            "70.0599, 78.9553, 93.3794, 116.106, 158.107, 236.626, 408.431", \
            "121.442, 132.844, 152.009, 182.022, 229.901, 312.159, 470.034" \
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
        cell_rise (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "21.5358, 25.0477, 31.6279, 44.5665, 70.767, 123.76, 229.938", \
            "23.0326, 26.5394, 33.1003, 45.9949, 72.0326, 124.782, 230.843", \
            "26.1751, 29.6516, 36.1639, 49.0147, 75.0343, 127.324, 232.38", \
            "32.6683, 36.0815, 42.451, 55.0031, 80.4752, 132.145, 236.473", \
            "43.9349, 47.4134, 53.7088, 65.8516, 90.5695, 141.583, 245.509", \
            "61.4507, 65.1586, 71.5422, 83.4315, 107.435, 156.633, 258.661", \
            "89.596, 93.7838, 100.638, 112.595, 135.993, 183.679, 282.045", \
            "136.641, 141.463, 149.277, 161.998, 185.468, 232.381, 327.768" \
          );
        }
        rise_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "14.1867, 21.0546, 35.2203, 63.9298, 121.839, 238.059, 470.699", \
            "14.2013, 21.0727, 35.22, 63.9244, 121.823, 238.06, 470.678", \
            "14.2314, 21.1151, 35.2408, 63.9357, 121.838, 238.047, 470.687", \
            "14.6872, 21.4678, 35.4586, 64.0508, 121.89, 238.054, 470.674", \
            "16.2581, 22.8485, 36.4656, 64.6867, 122.212, 238.146, 470.649", \
            "18.9543, 25.0172, 38.2531, 65.9981, 123.019, 238.679, 470.856", \
            "24.1062, 29.3195, 41.9779, 68.8533, 125.096, 239.965, 471.656", \
            "31.9784, 37.5995, 49.3789, 75.549, 130.87, 244.355, 474.719" \
          );
        }
        cell_fall (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "23.8166, 27.0371, 32.6366, 42.965, 63.4974, 105.132, 189.124", \
            "25.1881, 28.4098, 34.0078, 44.3183, 64.6928, 106.169, 190.193", \
            "28.1949, 31.4001, 36.9854, 47.2879, 67.7269, 109.041, 192.51", \
            "34.5713, 37.7476, 43.2808, 53.4863, 73.6401, 114.546, 197.155", \
            "46.0859, 49.3778, 54.9513, 64.9574, 84.5679, 124.823, 207.019", \
            "63.6688, 67.2324, 73.1218, 83.252, 102.513, 141.412, 221.955", \
            "92.6908, 96.6446, 103.05, 113.628, 132.717, 170.525, 248.161", \
            "143.422, 147.915, 155.166, 166.801, 186.705, 224.397, 299.737" \
          );
        }
        fall_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.5762, 17.4707, 27.4692, 47.8436, 89.2861, 172.81, 340.598", \
            "12.5911, 17.4712, 27.4688, 47.8487, 89.2659, 172.779, 340.555", \
            "12.6227, 17.5162, 27.5042, 47.8678, 89.2582, 172.84, 340.668", \
            "12.7447, 17.6633, 27.6633, 47.975, 89.337, 172.829, 340.675", \
            "14.8308, 19.4622, 29.1566, 48.9903, 89.8634, 173.045, 340.676", \
            "18.5443, 22.4981, 31.4712, 50.8464, 91.3473, 173.991, 341.217", \
            "24.5918, 28.0994, 35.8103, 53.8889, 93.8926, 175.753, 342.253", \
            "33.3429, 37.2187, 44.3496, 60.1021, 99.9534, 180.631, 345.521" \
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
