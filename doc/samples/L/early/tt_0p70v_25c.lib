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
            "5.77826, 7.4628, 10.7551, 17.2683, 30.3011, 56.5201, 108.882", \
            "6.88497, 8.56223, 11.8707, 18.4056, 31.3604, 57.3737, 109.679", \
            "8.61573, 10.6833, 14.1585, 20.6974, 33.6899, 59.5405, 111.692", \
            "10.874, 13.5207, 18.0153, 25.3482, 38.3515, 64.2794, 116.37", \
            "13.8203, 17.2331, 23.0242, 32.5277, 47.6542, 73.6321, 125.737", \
            "17.5169, 21.9932, 29.5275, 41.8188, 61.4416, 92.2006, 144.314", \
            "21.8254, 27.7807, 37.7403, 53.7892, 79.2244, 119.211, 181.229" \
          );
        }
        rise_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.11054, 11.7219, 19.1195, 34.0539, 63.876, 123.581, 242.913", \
            "9.00802, 12.4478, 19.5524, 34.143, 63.8916, 123.535, 242.883", \
            "11.3707, 14.5656, 21.2218, 35.2213, 64.2911, 123.544, 242.926", \
            "15.8224, 19.479, 25.7965, 38.8623, 66.6513, 124.459, 242.927", \
            "22.4283, 27.3839, 35.2092, 48.2531, 74.2339, 129.472, 244.505", \
            "33.1564, 39.5611, 49.9634, 66.5776, 93.1194, 144.776, 254.501", \
            "49.7302, 58.9626, 72.763, 94.8647, 129.179, 182.512, 285.244" \
          );
        }
        cell_fall (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.25352, 6.91432, 10.1354, 16.494, 29.1293, 54.6491, 105.48", \
            "5.66639, 7.4449, 10.7498, 17.1993, 29.8834, 55.2191, 106.291", \
            "5.89628, 7.99934, 11.7275, 18.3597, 31.2469, 56.6345, 107.49", \
            "5.73526, 8.32956, 12.7091, 20.2351, 33.5742, 59.2873, 110.288", \
            "4.1735, 7.59623, 13.1643, 22.1812, 37.328, 64.0078, 115.542", \
            "-0.718951, 3.84142, 11.2458, 22.854, 41.1731, 71.55, 124.831", \
            "-13.106, -6.96763, 2.95768, 18.4866, 42.245, 79.1984, 139.916" \
          );
        }
        fall_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.96691, 10.4535, 17.5642, 31.8243, 60.3416, 117.416, 231.578", \
            "7.61691, 10.9851, 17.8848, 31.9153, 60.3377, 117.375, 231.577", \
            "9.3462, 12.5217, 19.06, 32.7146, 60.7099, 117.404, 231.519", \
            "12.5025, 16.1077, 22.5237, 35.3773, 62.3976, 118.252, 231.571", \
            "18.1279, 22.2161, 29.5136, 42.567, 68.0225, 121.856, 233.091", \
            "28.3148, 33.0487, 41.618, 56.3258, 82.4871, 133.437, 240.186", \
            "45.101, 51.5343, 62.1511, 80.0766, 109.86, 162.132, 263.174" \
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
            "5.20927, 6.95567, 10.3206, 16.889, 29.9401, 56.1723, 108.531", \
            "6.28729, 7.99603, 11.3742, 17.9738, 30.9889, 57.0404, 109.4", \
            "7.60406, 9.89846, 13.5915, 20.2047, 33.2736, 59.1716, 111.374", \
            "9.30745, 12.2612, 17.0932, 24.7511, 37.8535, 63.8592, 116.005", \
            "11.3332, 15.2022, 21.4856, 31.463, 46.9904, 73.1202, 125.308", \
            "13.3184, 18.4974, 26.8291, 39.8928, 60.1922, 91.4616, 143.767", \
            "14.3151, 21.3369, 32.5739, 49.9599, 76.648, 117.642, 180.363" \
          );
        }
        rise_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.73193, 10.3535, 17.7927, 32.7233, 62.5537, 122.221, 241.504", \
            "7.72699, 11.0872, 18.1387, 32.712, 62.549, 122.196, 241.487", \
            "10.2201, 13.3162, 19.8731, 33.8039, 62.8381, 122.205, 241.487", \
            "14.4592, 18.2416, 24.5497, 37.4758, 65.2239, 122.99, 241.489", \
            "20.9108, 25.8405, 33.8522, 46.9541, 72.8529, 128.04, 243.027", \
            "31.0799, 37.7331, 48.4502, 65.1411, 91.8443, 143.409, 253.001", \
            "47.0996, 56.7535, 71.1534, 93.3618, 127.54, 181.253, 284.009" \
          );
        }
        cell_fall (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.06547, 6.72278, 9.94994, 16.2938, 28.9983, 54.4673, 105.326", \
            "5.92697, 7.64927, 10.8922, 17.2709, 29.8915, 55.266, 106.066", \
            "6.65312, 9.00903, 12.8301, 19.248, 31.9294, 57.1131, 107.844", \
            "7.17625, 10.2435, 15.213, 23.0651, 35.9556, 61.2159, 111.903", \
            "6.729, 10.7786, 17.3309, 27.6108, 43.5165, 69.3698, 120.104", \
            "3.68015, 9.08884, 17.8212, 31.4464, 52.3841, 84.4309, 136.249", \
            "-5.43841, 1.84958, 13.5323, 31.7582, 59.6309, 101.955, 166.287" \
          );
        }
        fall_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.00998, 10.4404, 17.5664, 31.8145, 60.3355, 117.425, 231.576", \
            "8.0238, 11.2883, 18.002, 31.9035, 60.3433, 117.384, 231.575", \
            "10.4353, 13.5271, 19.8761, 33.1166, 60.7789, 117.385, 231.505", \
            "14.2852, 18.2202, 24.5257, 37.1115, 63.3915, 118.387, 231.527", \
            "20.3135, 25.1153, 33.0326, 46.5439, 71.5748, 123.903, 233.35", \
            "30.2986, 36.6036, 46.7996, 62.9602, 90.3316, 140.499, 244.561", \
            "46.8727, 55.4229, 68.9594, 90.2552, 122.987, 177.676, 277.868" \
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
            "11.614, 13.6139, 17.2146, 24.0123, 37.4271, 64.1867, 116.894", \
            "12.5106, 14.524, 18.1782, 25.0472, 38.4095, 64.8042, 117.235", \
            "13.9109, 15.9648, 19.6579, 26.5829, 39.9407, 65.9311, 118.148", \
            "15.0739, 17.2133, 21.0498, 28.2376, 42.0337, 68.7701, 121.387", \
            "15.3342, 17.5866, 21.5121, 28.7865, 42.898, 70.4052, 124.088", \
            "12.7697, 15.2463, 19.408, 26.8551, 41.1475, 69.1935, 124.027", \
            "3.13315, 5.95488, 10.57, 18.4175, 33.0562, 61.6878, 117.548" \
          );
        }
        rise_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.88186, 11.365, 18.4842, 32.9846, 62.4637, 121.754, 240.55", \
            "7.91426, 11.3935, 18.4691, 32.9963, 62.4517, 121.741, 240.532", \
            "8.23109, 11.609, 18.6231, 33.0539, 62.471, 121.741, 240.444", \
            "9.14976, 12.4962, 19.2699, 33.5114, 62.7532, 121.783, 240.497", \
            "10.5386, 13.8031, 20.3923, 34.364, 63.2878, 122.344, 240.743", \
            "12.8655, 16.1648, 22.4354, 35.7994, 64.3023, 122.991, 241.005", \
            "16.3621, 19.8368, 26.4079, 38.9082, 66.4521, 124.296, 241.665" \
          );
        }
        cell_fall (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.0843, 13.9495, 17.178, 23.0606, 34.486, 57.3184, 102.173", \
            "13.1024, 14.9853, 18.2636, 24.2197, 35.6501, 58.1845, 102.764", \
            "15.0029, 16.9092, 20.2193, 26.2225, 37.619, 59.8189, 104.126", \
            "17.297, 19.3471, 22.8562, 29.1079, 40.8299, 63.5012, 108.104", \
            "19.6254, 21.8249, 25.516, 31.9787, 44.0723, 67.4732, 113.095", \
            "21.0941, 23.5235, 27.5126, 34.2623, 46.5796, 70.424, 117.07", \
            "19.4283, 22.1628, 26.6366, 33.9289, 46.6861, 70.9704, 118.412" \
          );
        }
        fall_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.13444, 9.97137, 15.6307, 27.1021, 50.3957, 97.5334, 192.162", \
            "7.15458, 10.0162, 15.6634, 27.1001, 50.4106, 97.5368, 192.167", \
            "7.52807, 10.2628, 15.8004, 27.2246, 50.4704, 97.6006, 192.082", \
            "8.53997, 11.2882, 16.6745, 27.777, 50.7424, 97.5879, 192.135", \
            "9.8803, 12.6499, 18.0431, 29.0422, 51.6132, 98.3662, 192.448", \
            "12.1007, 15.0809, 20.3162, 30.823, 53.0999, 99.2972, 192.95", \
            "15.6707, 18.7569, 24.387, 34.5312, 55.8329, 101.031, 193.784" \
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
