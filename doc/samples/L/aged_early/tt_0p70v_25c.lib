library (racorr_L_aged_early_tt_0p70v_25c) {
  comment : "NBTI-aged early view (3 sigma of the local threshold shift) written by racorr age from its own ngspice runs";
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
  lu_table_template (delay_template_8x7_1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
    index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
  }
  cell (NOR3xp33_ASAP7_75t_L) {
    area : 0.0729;
    cell_leakage_power : 114.636;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 578.711;
      when : "(!A * !B * !C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 84.8331;
      when : "(A * !B * !C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 81.0132;
      when : "(!A * B * !C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 26.4208;
      when : "(A * B * !C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 78.785;
      when : "(!A * !B * C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 26.1025;
      when : "(A * !B * C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 25.7046;
      when : "(!A * B * C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 15.5183;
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
      capacitance : 0.521606;
      rise_capacitance : 0.521671;
      fall_capacitance : 0.521541;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.467402;
      rise_capacitance : 0.466703;
      fall_capacitance : 0.468101;
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.479691;
      rise_capacitance : 0.478773;
      fall_capacitance : 0.48061;
    }
  }
  cell (INVx1_ASAP7_75t_L) {
    area : 0.04374;
    cell_leakage_power : 187.333;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 291.345;
      when : "(!A)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 83.3211;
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
      capacitance : 0.630336;
      rise_capacitance : 0.630726;
      fall_capacitance : 0.629947;
    }
  }
  cell (NAND2xp5_ASAP7_75t_L) {
    area : 0.05832;
    cell_leakage_power : 200.026;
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
      value : 291.266;
      when : "(A * !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 283.785;
      when : "(!A * B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 110.776;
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
        racorr_cell_rise_t0 : 8.341406999;
        racorr_cell_rise_a : 9.901179946;
        racorr_cell_rise_mu : 0.2485150151;
        racorr_cell_rise_sigma : 0.01623892052;
        racorr_rise_transition_t0 : 14.75701318;
        racorr_rise_transition_a : 1.826828083;
        racorr_rise_transition_mu : 0.496320636;
        racorr_rise_transition_sigma : 0.01490590535;
        racorr_cell_fall_t0 : -121.6751811;
        racorr_cell_fall_a : 452.6453757;
        racorr_cell_fall_mu : -2.369487023;
        racorr_cell_fall_sigma : 0.0112593374;
        racorr_fall_transition_t0 : 14.45004631;
        racorr_fall_transition_a : 1.250603861;
        racorr_fall_transition_mu : 0.4640175806;
        racorr_fall_transition_sigma : 0.01170034548;
        cell_rise (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.32003, 8.14535, 11.7034, 18.7302, 32.7998, 61.1432, 117.741", \
            "7.58809, 9.41197, 12.998, 20.0652, 34.0443, 62.1495, 118.598", \
            "9.89906, 12.0157, 15.6358, 22.7244, 36.7778, 64.6648, 121.02", \
            "13.127, 15.9162, 20.5718, 28.0773, 42.1826, 70.2183, 126.913", \
            "17.7384, 21.4201, 27.5928, 37.5067, 52.9765, 81.0723, 137.49", \
            "24.4387, 29.3279, 37.4917, 50.6517, 71.2421, 102.731, 159.012", \
            "34.3138, 40.8814, 51.7787, 69.2664, 96.6328, 138.648, 202.252" \
          );
        }
        rise_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.54559, 12.4622, 20.4435, 36.3877, 68.3196, 132.13, 259.574", \
            "9.30535, 13.0175, 20.6779, 36.4135, 68.3089, 132.133, 259.619", \
            "11.4722, 14.8897, 22.1115, 37.1978, 68.4284, 132.137, 259.642", \
            "15.8492, 19.5392, 26.2446, 40.4262, 70.2678, 132.454, 259.612", \
            "22.613, 27.3094, 35.2777, 48.8565, 76.9742, 136.473, 260.233", \
            "32.8965, 39.7643, 49.9789, 66.5716, 94.2431, 150.145, 268.31", \
            "49.6022, 58.301, 72.8242, 95.088, 128.838, 184.803, 295.897" \
          );
        }
        cell_fall (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.2596, 6.91478, 10.1274, 16.4764, 29.1108, 54.6287, 105.459", \
            "5.66717, 7.44519, 10.742, 17.1837, 29.8591, 55.1922, 106.261", \
            "5.81461, 7.94113, 11.6858, 18.3302, 31.2082, 56.6052, 107.468", \
            "5.37285, 8.04018, 12.5031, 20.1142, 33.4829, 59.2105, 110.222", \
            "3.0618, 6.64001, 12.4017, 21.6424, 36.9829, 63.7966, 115.411", \
            "-3.58818, 1.27272, 9.05152, 21.1314, 39.9563, 70.8465, 124.383", \
            "-19.7349, -13.1181, -2.53037, 13.8347, 38.5823, 76.6283, 138.323" \
          );
        }
        fall_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.96503, 10.4517, 17.5625, 31.8253, 60.3473, 117.406, 231.576", \
            "7.63048, 10.9847, 17.8828, 31.919, 60.3508, 117.397, 231.577", \
            "9.33521, 12.5173, 19.0634, 32.7228, 60.7267, 117.404, 231.522", \
            "12.4762, 16.1105, 22.557, 35.4057, 62.4613, 118.266, 231.576", \
            "17.9773, 22.2719, 29.4934, 42.6052, 68.0995, 121.921, 233.107", \
            "27.8974, 32.9793, 41.6954, 56.3493, 82.5939, 133.59, 240.278", \
            "44.4799, 51.128, 62.2174, 80.0496, 109.686, 162.422, 263.389" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        racorr_cell_rise_t0 : 8.047623964;
        racorr_cell_rise_a : 10.15179982;
        racorr_cell_rise_mu : 0.2272671113;
        racorr_cell_rise_sigma : 0.0164234113;
        racorr_rise_transition_t0 : 14.61191434;
        racorr_rise_transition_a : 1.575876122;
        racorr_rise_transition_mu : 0.4888560575;
        racorr_rise_transition_sigma : 0.01645966805;
        racorr_cell_fall_t0 : -0.01178330409;
        racorr_cell_fall_a : 17.48505332;
        racorr_cell_fall_mu : 0.04761483054;
        racorr_cell_fall_sigma : 0.01289747595;
        racorr_fall_transition_t0 : 16.92130107;
        racorr_fall_transition_a : 0.6718103066;
        racorr_fall_transition_mu : 0.5048945451;
        racorr_fall_transition_sigma : 0.01015862741;
        cell_rise (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.67969, 7.58082, 11.2274, 18.3165, 32.4245, 60.766, 117.366", \
            "6.90432, 8.77627, 12.447, 19.5911, 33.6392, 61.7878, 118.299", \
            "8.85729, 11.2167, 14.9954, 22.1749, 36.3208, 64.2794, 120.669", \
            "11.5139, 14.6285, 19.6413, 27.43, 41.6158, 69.7586, 126.511", \
            "15.2463, 19.396, 26.0685, 36.4597, 52.301, 80.4978, 137.019", \
            "20.4371, 26.0259, 34.9591, 48.8545, 70.0718, 102.024, 158.439", \
            "27.5197, 35.1413, 47.2535, 65.9741, 94.4263, 137.29, 201.484" \
          );
        }
        rise_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.0742, 11.0539, 19.0243, 34.9698, 66.8599, 130.621, 258.075", \
            "7.93433, 11.5655, 19.1828, 34.9645, 66.8623, 130.648, 258.062", \
            "10.2944, 13.5681, 20.6608, 35.6605, 66.8867, 130.656, 258.125", \
            "14.508, 18.403, 24.9046, 38.9201, 68.7586, 130.914, 258.112", \
            "20.935, 25.8353, 34.0154, 47.5896, 75.4828, 134.925, 258.695", \
            "31.0215, 37.8039, 48.3881, 65.2313, 93.0428, 148.558, 266.714", \
            "47.0922, 56.4891, 71.1761, 93.5631, 127.891, 183.739, 294.444" \
          );
        }
        cell_fall (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.07837, 6.72956, 9.94682, 16.2822, 28.9807, 54.4495, 105.305", \
            "5.91826, 7.64626, 10.8876, 17.2609, 29.8754, 55.2498, 106.05", \
            "6.52591, 8.92988, 12.7894, 19.2175, 31.9027, 57.0907, 107.822", \
            "6.66303, 9.85511, 14.9689, 22.9317, 35.8791, 61.1605, 111.863", \
            "5.28279, 9.56535, 16.4125, 27.0266, 43.1999, 69.1797, 119.981", \
            "0.1531, 5.93185, 15.1511, 29.4431, 51.1223, 83.7448, 135.853", \
            "-13.4264, -5.6147, 6.90611, 26.2032, 55.4516, 99.3326, 164.88" \
          );
        }
        fall_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.00498, 10.4374, 17.5658, 31.8177, 60.3418, 117.415, 231.574", \
            "8.02387, 11.2754, 17.9977, 31.8992, 60.3475, 117.397, 231.575", \
            "10.4372, 13.5481, 19.8994, 33.1237, 60.7867, 117.384, 231.503", \
            "14.3828, 18.2683, 24.7835, 37.1703, 63.4092, 118.404, 231.518", \
            "20.324, 25.0293, 33.119, 46.8964, 71.7504, 123.984, 233.375", \
            "30.2866, 36.6111, 46.614, 63.0431, 90.7608, 140.901, 244.735", \
            "46.2937, 55.2722, 68.8941, 89.7579, 123.129, 178.409, 278.599" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.499461;
      rise_capacitance : 0.503833;
      fall_capacitance : 0.495089;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.529539;
      rise_capacitance : 0.529526;
      fall_capacitance : 0.529551;
    }
  }
  cell (NOR2xp33_ASAP7_75t_L) {
    area : 0.05832;
    cell_leakage_power : 80.3368;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 194.734;
      when : "(!A * !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 53.4783;
      when : "(A * !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 55.9453;
      when : "(!A * B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 17.1895;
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
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        racorr_cell_rise_t0 : -342.9665942;
        racorr_cell_rise_a : 1181.891981;
        racorr_cell_rise_mu : -2.026829743;
        racorr_cell_rise_sigma : 0.01405227929;
        racorr_rise_transition_t0 : 33.61759099;
        racorr_rise_transition_a : 4.79969644;
        racorr_rise_transition_mu : 0.4143748328;
        racorr_rise_transition_sigma : 0.01079895758;
        racorr_cell_fall_t0 : -264.7972322;
        racorr_cell_fall_a : 848.3324928;
        racorr_cell_fall_mu : -1.73666567;
        racorr_cell_fall_sigma : 0.02326013179;
        racorr_fall_transition_t0 : 41.39023185;
        racorr_fall_transition_a : 0.06375641281;
        racorr_fall_transition_mu : 0.6233778142;
        racorr_fall_transition_sigma : 0.01369025823;
        cell_rise (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.19372, 11.7424, 18.659, 32.3398, 59.7096, 114.596, 224.364", \
            "9.23023, 12.7872, 19.7615, 33.4912, 60.769, 115.477, 225.195", \
            "11.3451, 15.0347, 22.0113, 35.811, 63.1656, 117.649, 227.005", \
            "13.9177, 18.8546, 26.6575, 40.4639, 67.9169, 122.532, 231.416", \
            "16.9096, 23.4908, 33.8654, 49.8897, 77.3831, 132.116, 241.22", \
            "19.6648, 28.5504, 42.4824, 63.8372, 96.2546, 151.201, 260.548", \
            "20.5843, 32.6771, 51.5681, 80.3778, 123.792, 188.993, 298.828", \
            "15.9498, 32.5133, 58.3347, 97.4612, 156.124, 243.616, 374.533" \
          );
        }
        rise_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.6793, 20.3708, 35.765, 66.5509, 128.1, 251.265, 497.515", \
            "13.159, 20.5163, 35.7613, 66.5358, 128.129, 251.237, 497.555", \
            "15.2184, 22.0929, 36.5481, 66.5945, 128.128, 251.216, 497.516", \
            "20.1366, 26.4388, 40.0204, 68.665, 128.473, 251.265, 497.492", \
            "27.2098, 35.2496, 48.7099, 75.8355, 132.853, 252.145, 497.56", \
            "38.466, 48.442, 64.9594, 92.968, 147.48, 261.364, 499.445", \
            "57.1542, 69.8638, 91.9971, 125.126, 182.05, 290.79, 518.108", \
            "86.5587, 105.81, 134.242, 178.388, 247.345, 360.157, 577.458" \
          );
        }
        cell_fall (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.60192, 9.37152, 14.7702, 25.4723, 46.8552, 89.6904, 175.388", \
            "7.41531, 10.1968, 15.6385, 26.3564, 47.69, 90.4242, 176.08", \
            "8.51312, 11.8752, 17.3842, 28.1544, 49.4962, 92.069, 177.535", \
            "9.193, 13.5793, 20.5748, 31.7551, 53.176, 95.7843, 180.847", \
            "8.71118, 14.4692, 23.6631, 37.9747, 60.498, 103.203, 188.347", \
            "5.10181, 12.7677, 24.9011, 43.7669, 72.7617, 117.957, 203.287", \
            "-5.9164, 4.40443, 20.641, 45.6987, 84.0082, 142.338, 232.928", \
            "-33.1982, -19.237, 2.70545, 36.3354, 87.2422, 164.366, 281.533" \
          );
        }
        fall_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.89362, 14.6362, 26.1405, 49.1661, 95.193, 187.3, 371.418", \
            "9.7347, 15.1051, 26.234, 49.1742, 95.2125, 187.267, 371.462", \
            "12.1834, 17.0921, 27.6276, 49.6922, 95.2241, 187.23, 371.395", \
            "16.7543, 22.1663, 31.9468, 52.7807, 96.6089, 187.3, 371.382", \
            "23.9192, 30.7433, 41.9319, 61.6997, 103.043, 190.391, 371.576", \
            "35.2945, 44.2199, 58.6624, 81.4239, 121.214, 203.731, 377.978", \
            "53.3995, 65.731, 84.6349, 114.079, 160.441, 240.379, 404.934", \
            "82.7866, 101.154, 126.034, 165.189, 225.323, 318.382, 478.519" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.333994;
      rise_capacitance : 0.333459;
      fall_capacitance : 0.334529;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.36271;
      rise_capacitance : 0.36274;
      fall_capacitance : 0.36268;
    }
  }
  cell (HB1xp67_ASAP7_75t_L) {
    area : 0.05832;
    cell_leakage_power : 187.89;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 153.75;
      when : "(!A)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 222.03;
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
        racorr_cell_rise_t0 : -21.28892986;
        racorr_cell_rise_a : 43.82940078;
        racorr_cell_rise_mu : -0.05968496106;
        racorr_cell_rise_sigma : 0.01448100926;
        racorr_rise_transition_t0 : 8.80079713;
        racorr_rise_transition_a : 3.5560349;
        racorr_rise_transition_mu : 0.4235020888;
        racorr_rise_transition_sigma : 0.01628127463;
        racorr_cell_fall_t0 : 1.617843137;
        racorr_cell_fall_a : 16.79975896;
        racorr_cell_fall_mu : 0.2252349571;
        racorr_cell_fall_sigma : 0.01485778033;
        racorr_fall_transition_t0 : 9.979766594;
        racorr_fall_transition_a : 1.707769615;
        racorr_fall_transition_mu : 0.4553161074;
        racorr_fall_transition_sigma : 0.01483457912;
        cell_rise (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.281, 14.4274, 18.3042, 25.6253, 40.0612, 68.9055, 125.824", \
            "13.1737, 15.3427, 19.2848, 26.7002, 41.1158, 69.6357, 126.343", \
            "14.5722, 16.7854, 20.7844, 28.3031, 42.7531, 70.8824, 127.407", \
            "15.5221, 17.8478, 22.0177, 29.862, 44.8006, 73.6933, 130.507", \
            "15.1174, 17.5332, 21.7986, 29.7682, 45.17, 75.0224, 133.018", \
            "10.9182, 13.5522, 18.0207, 26.152, 41.7662, 72.3921, 131.73", \
            "-2.49146, 0.511494, 5.41118, 13.86, 29.8182, 61.0645, 121.784" \
          );
        }
        rise_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.25766, 11.997, 19.6439, 35.2155, 66.7525, 130.149, 257.184", \
            "8.28967, 12.0227, 19.6314, 35.2228, 66.7432, 130.103, 257.149", \
            "8.51567, 12.1677, 19.7309, 35.2598, 66.7441, 130.132, 257.194", \
            "9.42345, 12.9977, 20.35, 35.7029, 67.0121, 130.257, 257.21", \
            "10.7592, 14.2285, 21.3451, 36.4711, 67.4887, 130.75, 257.368", \
            "12.8939, 16.353, 23.2006, 37.6523, 68.3436, 131.221, 257.609", \
            "16.4511, 19.9701, 26.6017, 40.4448, 70.1057, 132.332, 258.141" \
          );
        }
        cell_fall (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.6961, 14.5876, 17.8437, 23.7446, 35.1883, 58.0681, 103.024", \
            "13.8689, 15.7793, 19.0888, 25.0725, 36.5019, 59.1516, 103.663", \
            "16.2, 18.1273, 21.4662, 27.5031, 38.9413, 61.2203, 105.481", \
            "19.525, 21.6064, 25.1323, 31.3716, 43.0569, 65.6336, 110.235", \
            "23.6334, 25.8987, 29.6402, 36.1329, 48.2442, 71.6167, 117.223", \
            "28.3158, 30.85, 34.923, 41.7327, 54.0541, 77.9753, 124.564", \
            "32.5779, 35.4812, 40.0952, 47.4776, 60.2196, 84.4731, 131.845" \
          );
        }
        fall_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.23805, 10.1216, 15.8043, 27.2438, 50.5601, 97.668, 192.231", \
            "7.28382, 10.1599, 15.8019, 27.2324, 50.5049, 97.6544, 192.215", \
            "7.51255, 10.3177, 15.8852, 27.2992, 50.5575, 97.6463, 192.099", \
            "8.55994, 11.3217, 16.6665, 27.7244, 50.7374, 97.7433, 192.171", \
            "9.95967, 12.7645, 18.1376, 29.0026, 51.7291, 98.4876, 192.4", \
            "12.1466, 15.0834, 20.4183, 31.0116, 53.104, 99.3165, 192.984", \
            "15.6932, 18.8765, 24.47, 34.7188, 55.9387, 101.055, 193.763" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.318719;
      rise_capacitance : 0.318643;
      fall_capacitance : 0.318794;
    }
  }
}
