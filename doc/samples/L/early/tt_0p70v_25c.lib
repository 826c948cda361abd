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
        racorr_cell_rise_t0 : 4.401053011;
        racorr_cell_rise_a : 13.71175198;
        racorr_cell_rise_mu : 0.1318203832;
        racorr_cell_rise_sigma : 0.01595267989;
        racorr_rise_transition_t0 : 15.2784556;
        racorr_rise_transition_a : 1.536512982;
        racorr_rise_transition_mu : 0.4839865893;
        racorr_rise_transition_sigma : 0.01417108334;
        racorr_cell_fall_t0 : -90.60775018;
        racorr_cell_fall_a : 282.8130679;
        racorr_cell_fall_mu : -1.729346624;
        racorr_cell_fall_sigma : 0.01113351265;
        racorr_fall_transition_t0 : 14.50461333;
        racorr_fall_transition_a : 1.219910779;
        racorr_fall_transition_mu : 0.4673416371;
        racorr_fall_transition_sigma : 0.01165569087;
        cell_rise (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.77829, 7.46281, 10.7551, 17.2683, 30.3011, 56.5201, 108.882", \
            "6.88532, 8.5625, 11.8708, 18.4057, 31.3605, 57.3737, 109.679", \
            "8.61781, 10.6846, 14.159, 20.6977, 33.69, 59.9431, 111.692", \
            "10.8744, 13.5214, 18.0174, 25.35, 38.3522, 64.28, 116.37", \
            "13.8314, 17.2489, 23.0389, 32.5334, 47.6573, 73.6334, 125.737", \
            "17.5376, 22.0252, 29.5444, 41.819, 61.4479, 92.208, 144.316", \
            "21.829, 27.8033, 37.7581, 53.84, 79.2848, 119.225, 181.243" \
          );
        }
        rise_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.1112, 11.7215, 19.1195, 34.0537, 63.876, 123.581, 242.913", \
            "9.01112, 12.4489, 19.5517, 34.1426, 63.8916, 123.535, 242.883", \
            "11.3707, 14.5525, 21.2218, 35.221, 64.2912, 123.544, 242.926", \
            "15.7547, 19.4755, 25.8033, 38.877, 66.6535, 124.462, 242.927", \
            "22.4283, 27.3022, 35.2092, 48.2317, 74.2389, 129.476, 244.505", \
            "33.0241, 39.5489, 49.8612, 66.5187, 93.1488, 144.863, 254.5", \
            "49.7302, 58.9173, 72.763, 94.7127, 129.249, 182.485, 285.244" \
          );
        }
        cell_fall (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.25421, 6.91552, 10.1366, 16.4937, 29.1326, 54.6529, 105.489", \
            "5.66977, 7.44849, 10.7499, 17.1982, 29.8824, 55.2165, 106.286", \
            "5.89758, 8.00246, 11.7287, 18.3636, 31.2534, 56.6766, 107.49", \
            "5.73707, 8.3363, 12.7173, 20.2564, 33.5803, 59.2809, 110.279", \
            "4.17834, 7.60251, 13.1704, 22.19, 37.3311, 64.0198, 115.565", \
            "-0.708106, 3.85428, 11.2545, 22.8693, 41.1897, 71.6242, 124.854", \
            "-13.104, -6.96038, 2.96394, 18.5005, 42.2636, 79.2257, 139.928" \
          );
        }
        fall_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.96691, 10.454, 17.5642, 31.8234, 60.3416, 117.417, 231.578", \
            "7.64001, 10.9883, 17.886, 31.9189, 60.3448, 117.385, 231.588", \
            "9.3462, 12.524, 19.0629, 32.7211, 60.7164, 117.423, 231.54", \
            "12.5188, 16.1059, 22.5704, 35.4055, 62.4088, 118.273, 231.585", \
            "18.1279, 22.2419, 29.5136, 42.6276, 68.0228, 121.875, 233.091", \
            "28.2723, 33.0982, 41.5697, 56.3378, 82.6026, 133.386, 240.219", \
            "45.1302, 51.5528, 62.1677, 79.9514, 109.86, 162.438, 263.231" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        racorr_cell_rise_t0 : 4.903953552;
        racorr_cell_rise_a : 13.21631326;
        racorr_cell_rise_mu : 0.12450284;
        racorr_cell_rise_sigma : 0.01608802575;
        racorr_rise_transition_t0 : 15.26242635;
        racorr_rise_transition_a : 1.234594445;
        racorr_rise_transition_mu : 0.4802220855;
        racorr_rise_transition_sigma : 0.0159884373;
        racorr_cell_fall_t0 : 0.8508027441;
        racorr_cell_fall_a : 16.43012372;
        racorr_cell_fall_mu : 0.06699086965;
        racorr_cell_fall_sigma : 0.01272172569;
        racorr_fall_transition_t0 : 16.95398567;
        racorr_fall_transition_a : 0.6358562528;
        racorr_fall_transition_mu : 0.5130298859;
        racorr_fall_transition_sigma : 0.009992163637;
        cell_rise (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.20939, 6.95576, 10.3206, 16.8891, 29.9401, 56.1723, 108.531", \
            "6.28771, 7.99629, 11.3743, 17.9739, 30.989, 57.0405, 109.4", \
            "7.60647, 9.89965, 13.5921, 20.205, 33.2737, 59.5822, 111.374", \
            "9.3092, 12.2615, 17.0946, 24.7525, 37.854, 63.8597, 116.005", \
            "11.339, 15.2136, 21.4974, 31.4667, 46.9931, 73.1213, 125.309", \
            "13.3299, 18.5204, 26.8454, 39.8949, 60.1964, 91.4663, 143.769", \
            "14.3163, 21.3486, 32.5833, 49.9953, 76.6923, 117.652, 180.374" \
          );
        }
        rise_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.73193, 10.3535, 17.7927, 32.7233, 62.5537, 122.221, 241.504", \
            "7.75647, 11.0957, 18.1388, 32.7122, 62.549, 122.196, 241.487", \
            "10.2201, 13.3059, 19.8735, 33.8043, 62.8381, 122.205, 241.487", \
            "14.4545, 18.2603, 24.5471, 37.4789, 65.2241, 122.991, 241.489", \
            "20.9108, 25.8391, 33.8522, 46.9508, 72.8529, 128.04, 243.027", \
            "31.2215, 37.709, 48.404, 65.1616, 91.9142, 143.477, 253", \
            "47.0996, 56.7611, 71.1534, 93.4069, 127.838, 181.493, 284.009" \
          );
        }
        cell_fall (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.0656, 6.72298, 9.95022, 16.2948, 29, 54.472, 105.334", \
            "5.92724, 7.64956, 10.8925, 17.272, 29.8936, 55.2724, 106.077", \
            "6.65506, 9.0099, 12.8305, 19.2484, 31.9301, 57.1206, 107.851", \
            "7.17886, 10.2444, 15.2138, 23.0664, 35.9566, 61.2212, 111.912", \
            "6.73239, 10.7868, 17.3388, 27.6128, 43.5185, 69.372, 120.107", \
            "3.6869, 9.10395, 17.8339, 31.45, 52.3847, 84.4357, 136.253", \
            "-5.4379, 1.85697, 13.5389, 31.781, 59.657, 101.959, 166.296" \
          );
        }
        fall_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.00998, 10.4391, 17.5687, 31.8165, 60.3355, 117.426, 231.576", \
            "8.04154, 11.2828, 18.0024, 31.8999, 60.3419, 117.386, 231.587", \
            "10.441, 13.5418, 19.8849, 33.1127, 60.7789, 117.389, 231.524", \
            "14.3599, 18.2528, 24.6181, 37.1165, 63.3987, 118.395, 231.528", \
            "20.3135, 25.0371, 33.0326, 46.6203, 71.5905, 123.919, 233.35", \
            "30.2945, 36.5571, 46.6454, 62.9638, 90.3481, 140.358, 244.553", \
            "46.9156, 55.4425, 68.9895, 89.8932, 122.987, 177.653, 277.869" \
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
        racorr_cell_rise_t0 : -23.37764565;
        racorr_cell_rise_a : 49.54155397;
        racorr_cell_rise_mu : -0.1477264509;
        racorr_cell_rise_sigma : 0.01476857347;
        racorr_rise_transition_t0 : 9.604103841;
        racorr_rise_transition_a : 3.162864693;
        racorr_rise_transition_mu : 0.3984429681;
        racorr_rise_transition_sigma : 0.01629929132;
        racorr_cell_fall_t0 : -7.313040565;
        racorr_cell_fall_a : 26.05124513;
        racorr_cell_fall_mu : 0.09252114319;
        racorr_cell_fall_sigma : 0.01441941538;
        racorr_fall_transition_t0 : 10.22403635;
        racorr_fall_transition_a : 1.632197703;
        racorr_fall_transition_mu : 0.4530390835;
        racorr_fall_transition_sigma : 0.01524577591;
        cell_rise (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.614, 13.6121, 17.2146, 24.0123, 37.4271, 64.1843, 116.897", \
            "12.5127, 14.5246, 18.1811, 25.0462, 38.402, 64.7962, 117.235", \
            "13.913, 15.968, 19.6602, 26.5896, 39.9432, 65.9258, 118.159", \
            "15.0801, 17.2236, 21.0596, 28.2599, 42.0399, 68.758, 121.343", \
            "15.3656, 17.6179, 21.5447, 28.8241, 42.9276, 70.455, 124.124", \
            "12.8173, 15.295, 19.459, 26.9191, 41.2036, 69.3034, 124.079", \
            "3.17252, 5.99511, 10.6137, 18.4599, 33.104, 61.7835, 117.605" \
          );
        }
        rise_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.89019, 11.3701, 18.4848, 32.986, 62.4638, 121.755, 240.55", \
            "7.92728, 11.4092, 18.4786, 32.9986, 62.4517, 121.741, 240.532", \
            "8.23892, 11.6113, 18.6291, 33.0586, 62.471, 121.74, 240.444", \
            "9.17305, 12.4954, 19.283, 33.5046, 62.7456, 121.783, 240.497", \
            "10.5386, 13.8038, 20.3923, 34.3504, 63.288, 122.344, 240.743", \
            "12.7864, 16.0618, 22.4718, 35.8267, 64.1775, 122.996, 241.004", \
            "16.3621, 19.8469, 26.4079, 38.9681, 66.4521, 124.303, 241.666" \
          );
        }
        cell_fall (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.0843, 13.9476, 17.178, 23.0604, 34.486, 57.3152, 102.175", \
            "13.1047, 14.9856, 18.2663, 24.2205, 35.648, 58.1776, 102.763", \
            "15.0056, 16.9112, 20.2204, 26.2293, 37.624, 59.8201, 104.139", \
            "17.3016, 19.3532, 22.8608, 29.1223, 40.832, 63.4909, 108.077", \
            "19.6657, 21.8643, 25.5554, 32.0195, 44.1064, 67.5328, 113.155", \
            "21.1514, 23.5795, 27.5662, 34.3236, 46.6289, 70.5335, 117.134", \
            "19.4382, 22.1733, 26.6474, 33.9396, 46.6977, 71.0327, 118.443" \
          );
        }
        fall_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.13459, 9.97144, 15.6307, 27.0934, 50.3957, 97.5312, 192.162", \
            "7.15189, 10.0198, 15.6684, 27.1014, 50.4093, 97.5358, 192.167", \
            "7.52807, 10.2636, 15.8004, 27.2243, 50.4704, 97.6006, 192.082", \
            "8.52035, 11.3095, 16.6903, 27.7962, 50.7455, 97.5818, 192.133", \
            "9.89093, 12.6878, 18.0431, 29.0377, 51.6132, 98.3675, 192.448", \
            "12.1215, 15.0044, 20.3148, 30.8529, 53.1138, 99.2967, 192.963", \
            "15.6707, 18.6663, 24.387, 34.655, 55.8396, 101.053, 193.808" \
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
