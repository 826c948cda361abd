library (racorr_L_early_tt_0p70v_25c) {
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
  lu_table_template (delay_template_7x7_0) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
  }
  cell (NOR3xp33_ASAP7_75t_L) {
    area : 0.0729;
    cell_leakage_power : 265.442;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 576.483;
      when : "(!A * !B * !C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 384.614;
      when : "(A * !B * !C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 369.812;
      when : "(!A * B * !C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 119.928;
      when : "(A * B * !C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 363.445;
      when : "(!A * !B * C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 119.451;
      when : "(A * !B * C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 118.575;
      when : "(!A * B * C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 71.2248;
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
      capacitance : 0.528599;
      rise_capacitance : 0.528643;
      fall_capacitance : 0.528556;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.477126;
      rise_capacitance : 0.476427;
      fall_capacitance : 0.477824;
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.489355;
      rise_capacitance : 0.488389;
      fall_capacitance : 0.490321;
    }
  }
  cell (INVx1_ASAP7_75t_L) {
    area : 0.04374;
    cell_leakage_power : 337.542;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 291.504;
      when : "(!A)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 383.579;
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
      capacitance : 0.637856;
      rise_capacitance : 0.637646;
      fall_capacitance : 0.638067;
    }
  }
  cell (NAND2xp5_ASAP7_75t_L) {
    area : 0.05832;
    cell_leakage_power : 300.139;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 114.278;
      when : "(!A * !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 291.107;
      when : "(A * !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 283.626;
      when : "(!A * B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 511.545;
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
        racorr_cell_rise_t0 : 4.378050334;
        racorr_cell_rise_a : 13.73447845;
        racorr_cell_rise_mu : 0.1314206105;
        racorr_cell_rise_sigma : 0.01595267989;
        racorr_rise_transition_t0 : 15.30701403;
        racorr_rise_transition_a : 1.522990507;
        racorr_rise_transition_mu : 0.4850245576;
        racorr_rise_transition_sigma : 0.01417108334;
        racorr_cell_fall_t0 : -91.11543;
        racorr_cell_fall_a : 285.0861527;
        racorr_cell_fall_mu : -1.73823927;
        racorr_cell_fall_sigma : 0.01113351265;
        racorr_fall_transition_t0 : 14.41984612;
        racorr_fall_transition_a : 1.256661235;
        racorr_fall_transition_mu : 0.4641456425;
        racorr_fall_transition_sigma : 0.01165569087;
        cell_rise (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.77826, 7.46279, 10.7551, 17.2683, 30.3011, 56.5201, 108.882", \
            "6.88466, 8.56205, 11.8706, 18.4056, 31.3604, 57.3737, 109.679", \
            "8.61573, 10.6832, 14.1585, 20.6973, 33.6899, 59.9431, 111.692", \
            "10.8695, 13.5167, 18.0126, 25.3468, 38.3511, 64.2792, 116.37", \
            "13.8203, 17.2362, 23.0242, 32.5238, 47.6542, 73.6313, 125.737", \
            "17.5264, 22.0109, 29.5264, 41.8004, 61.4279, 92.1944, 144.312", \
            "21.8254, 27.7929, 37.7403, 53.803, 79.2244, 119.185, 181.229" \
          );
        }
        rise_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.11054, 11.721, 19.1195, 34.0537, 63.876, 123.581, 242.913", \
            "9.01076, 12.4486, 19.5517, 34.1426, 63.8916, 123.535, 242.883", \
            "11.3707, 14.5525, 21.2218, 35.221, 64.2911, 123.544, 242.926", \
            "15.7547, 19.4755, 25.8033, 38.8763, 66.6511, 124.46, 242.927", \
            "22.4283, 27.3022, 35.2092, 48.2301, 74.2339, 129.471, 244.505", \
            "33.0241, 39.5489, 49.8612, 66.5085, 93.12, 144.84, 254.5", \
            "49.7302, 58.9173, 72.763, 94.687, 129.179, 182.434, 285.244" \
          );
        }
        cell_fall (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.25352, 6.91467, 10.1354, 16.4918, 29.1293, 54.6474, 105.48", \
            "5.66886, 7.44751, 10.7487, 17.1959, 29.8779, 55.2113, 106.281", \
            "5.89628, 8.00124, 11.7275, 18.3606, 31.2469, 56.6715, 107.49", \
            "5.73461, 8.33375, 12.7146, 20.2527, 33.5749, 59.2741, 110.27", \
            "4.1735, 7.59714, 13.1643, 22.1852, 37.328, 64.01, 115.542", \
            "-0.713081, 3.84834, 11.2474, 22.8619, 41.1817, 71.6121, 124.835", \
            "-13.106, -6.96439, 2.95768, 18.4887, 42.245, 79.2103, 139.916" \
          );
        }
        fall_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.96691, 10.454, 17.5642, 31.8234, 60.3416, 117.417, 231.578", \
            "7.64001, 10.9878, 17.8847, 31.9168, 60.3416, 117.38, 231.577", \
            "9.3462, 12.5231, 19.06, 32.7169, 60.7099, 117.411, 231.519", \
            "12.5188, 16.1053, 22.5687, 35.4032, 62.4054, 118.268, 231.575", \
            "18.1279, 22.2419, 29.5136, 42.6275, 68.0225, 121.874, 233.091", \
            "28.2633, 33.0908, 41.5642, 56.3341, 82.6025, 133.379, 240.193", \
            "45.101, 51.5294, 62.1511, 79.9409, 109.86, 162.421, 263.174" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        racorr_cell_rise_t0 : 4.886656854;
        racorr_cell_rise_a : 13.23222207;
        racorr_cell_rise_mu : 0.1242437446;
        racorr_cell_rise_sigma : 0.01608802575;
        racorr_rise_transition_t0 : 15.26159177;
        racorr_rise_transition_a : 1.234269168;
        racorr_rise_transition_mu : 0.4803126291;
        racorr_rise_transition_sigma : 0.0159884373;
        racorr_cell_fall_t0 : 0.8479137135;
        racorr_cell_fall_a : 16.42940666;
        racorr_cell_fall_mu : 0.06708894312;
        racorr_cell_fall_sigma : 0.01272172569;
        racorr_fall_transition_t0 : 16.75508477;
        racorr_fall_transition_a : 0.7034558981;
        racorr_fall_transition_mu : 0.5045817542;
        racorr_fall_transition_sigma : 0.009992163637;
        cell_rise (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.20927, 6.95567, 10.3206, 16.8891, 29.9401, 56.1723, 108.531", \
            "6.28688, 7.99573, 11.3741, 17.9738, 30.9889, 57.0404, 109.4", \
            "7.60406, 9.89805, 13.5915, 20.2046, 33.2736, 59.5821, 111.374", \
            "9.3055, 12.2578, 17.0906, 24.7498, 37.853, 63.859, 116.005", \
            "11.3332, 15.2051, 21.4856, 31.4589, 46.9904, 73.1195, 125.308", \
            "13.3242, 18.5114, 26.8324, 39.8811, 60.1813, 91.4559, 143.765", \
            "14.3151, 21.3435, 32.5739, 49.9703, 76.648, 117.622, 180.363" \
          );
        }
        rise_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.73193, 10.3535, 17.7927, 32.7233, 62.5537, 122.221, 241.504", \
            "7.75647, 11.0957, 18.1386, 32.712, 62.549, 122.196, 241.487", \
            "10.2201, 13.3058, 19.8731, 33.8038, 62.8381, 122.205, 241.487", \
            "14.4545, 18.2602, 24.5468, 37.4787, 65.2241, 122.991, 241.489", \
            "20.9108, 25.8391, 33.8522, 46.9508, 72.8529, 128.04, 243.027", \
            "31.2215, 37.709, 48.404, 65.1236, 91.8058, 143.39, 253", \
            "47.0996, 56.7611, 71.1534, 93.4096, 127.54, 181.279, 284.009" \
          );
        }
        cell_fall (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.06547, 6.72279, 9.94994, 16.2941, 28.9983, 54.4684, 105.326", \
            "5.92654, 7.64903, 10.8922, 17.2713, 29.8923, 55.2693, 106.069", \
            "6.65312, 9.00865, 12.8301, 19.2479, 31.9294, 57.1179, 107.844", \
            "7.17626, 10.2418, 15.2112, 23.0644, 35.9554, 61.2187, 111.906", \
            "6.729, 10.7815, 17.3309, 27.6075, 43.5165, 69.3695, 120.104", \
            "3.68365, 9.0982, 17.8252, 31.4412, 52.3755, 84.4282, 136.248", \
            "-5.43841, 1.85362, 13.5323, 31.7658, 59.6309, 101.94, 166.287" \
          );
        }
        fall_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.00998, 10.4385, 17.5664, 31.8145, 60.3355, 117.426, 231.576", \
            "8.03938, 11.2796, 17.9972, 31.8952, 60.3419, 117.384, 231.577", \
            "10.4353, 13.5352, 19.8761, 33.1053, 60.7789, 117.384, 231.505", \
            "14.3561, 18.2484, 24.6127, 37.1104, 63.3916, 118.386, 231.519", \
            "20.3135, 25.0371, 33.0326, 46.6153, 71.5748, 123.905, 233.35", \
            "30.2811, 36.5452, 46.6354, 62.9536, 90.3383, 140.35, 244.552", \
            "46.8727, 55.4054, 68.9594, 89.8739, 122.987, 177.652, 277.868" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.504206;
      rise_capacitance : 0.508883;
      fall_capacitance : 0.49953;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.534152;
      rise_capacitance : 0.534093;
      fall_capacitance : 0.534211;
    }
  }
  cell (NOR2xp33_ASAP7_75t_L) {
    area : 0.05832;
    cell_leakage_power : 194.177;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 194.655;
      when : "(!A * !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 246.223;
      when : "(A * !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 256.33;
      when : "(!A * B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 79.5012;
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
      capacitance : 0.340663;
      rise_capacitance : 0.339931;
      fall_capacitance : 0.341394;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.367425;
      rise_capacitance : 0.367486;
      fall_capacitance : 0.367364;
    }
  }
  cell (HB1xp67_ASAP7_75t_L) {
    area : 0.05832;
    cell_leakage_power : 338.139;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 353.816;
      when : "(!A)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 322.461;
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
        racorr_cell_rise_t0 : -23.60018497;
        racorr_cell_rise_a : 49.88752348;
        racorr_cell_rise_mu : -0.1504081574;
        racorr_cell_rise_sigma : 0.01476857347;
        racorr_rise_transition_t0 : 9.448615367;
        racorr_rise_transition_a : 3.249621321;
        racorr_rise_transition_mu : 0.3946973621;
        racorr_rise_transition_sigma : 0.01629929132;
        racorr_cell_fall_t0 : -7.179249519;
        racorr_cell_fall_a : 25.87287077;
        racorr_cell_fall_mu : 0.0947924462;
        racorr_cell_fall_sigma : 0.01441941538;
        racorr_fall_transition_t0 : 10.22403635;
        racorr_fall_transition_a : 1.632197703;
        racorr_fall_transition_mu : 0.4530390835;
        racorr_fall_transition_sigma : 0.01524577591;
        cell_rise (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.614, 13.6121, 17.2146, 24.0123, 37.4271, 64.1835, 116.894", \
            "12.512, 14.5238, 18.1802, 25.0452, 38.401, 64.7934, 117.228", \
            "13.9109, 15.9658, 19.6579, 26.5873, 39.9407, 65.9206, 118.148", \
            "15.069, 17.2122, 21.0476, 28.2482, 42.0278, 68.7428, 121.321", \
            "15.3342, 17.5862, 21.5121, 28.7936, 42.898, 70.4237, 124.088", \
            "12.779, 15.2562, 19.4193, 26.8813, 41.1665, 69.2651, 124.036", \
            "3.13315, 5.95377, 10.57, 18.4148, 33.0562, 61.7331, 117.548" \
          );
        }
        rise_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.88186, 11.3639, 18.4842, 32.9854, 62.4637, 121.754, 240.55", \
            "7.9193, 11.4024, 18.4753, 32.9956, 62.4516, 121.741, 240.532", \
            "8.23109, 11.6038, 18.6231, 33.0532, 62.471, 121.74, 240.444", \
            "9.16876, 12.4915, 19.2799, 33.5019, 62.7455, 121.783, 240.497", \
            "10.5386, 13.8038, 20.3923, 34.3504, 63.2878, 122.344, 240.743", \
            "12.7864, 16.0618, 22.4718, 35.8267, 64.1774, 122.995, 241.003", \
            "16.3621, 19.8469, 26.4079, 38.9681, 66.4521, 124.303, 241.665" \
          );
        }
        cell_fall (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.0843, 13.9476, 17.178, 23.0604, 34.486, 57.3144, 102.173", \
            "13.1037, 14.9849, 18.2659, 24.2195, 35.6459, 58.1737, 102.756", \
            "15.0029, 16.9093, 20.2193, 26.2267, 37.619, 59.8123, 104.126", \
            "17.2874, 19.3397, 22.8477, 29.1087, 40.8169, 63.4702, 108.045", \
            "19.6254, 21.8248, 25.516, 31.9832, 44.0723, 67.4901, 113.095", \
            "21.1134, 23.5424, 27.5297, 34.2905, 46.5986, 70.4961, 117.084", \
            "19.4283, 22.163, 26.6366, 33.9285, 46.6861, 71.0129, 118.412" \
          );
        }
        fall_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.13444, 9.97133, 15.6307, 27.0934, 50.3957, 97.5311, 192.162", \
            "7.15181, 10.0197, 15.6684, 27.1014, 50.4093, 97.5358, 192.167", \
            "7.52807, 10.2636, 15.8004, 27.2243, 50.4704, 97.6006, 192.082", \
            "8.51581, 11.3065, 16.6903, 27.7962, 50.7455, 97.5818, 192.133", \
            "9.8803, 12.681, 18.0431, 29.0377, 51.6132, 98.3675, 192.448", \
            "12.115, 15.0004, 20.3148, 30.852, 53.1106, 99.2906, 192.951", \
            "15.6707, 18.6663, 24.387, 34.6529, 55.8329, 101.041, 193.784" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.321399;
      rise_capacitance : 0.321324;
      fall_capacitance : 0.321474;
    }
  }
}
