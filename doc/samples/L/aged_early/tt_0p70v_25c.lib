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
            "6.32003, 8.14536, 11.7034, 18.7302, 32.7998, 61.1432, 117.741", \
            "7.5883, 9.41207, 12.998, 20.0652, 34.0443, 62.1495, 118.654", \
            "9.89906, 12.0158, 15.6358, 22.7244, 36.7778, 64.6648, 121.02", \
            "13.1317, 15.9195, 20.5735, 28.0783, 42.1829, 70.2184, 126.913", \
            "17.7384, 21.4199, 27.5928, 37.5093, 52.9765, 81.0728, 137.49", \
            "24.4304, 29.3194, 37.5049, 50.6732, 71.2513, 102.736, 159.013", \
            "34.3138, 40.8597, 51.7787, 69.2709, 96.6328, 138.666, 202.252" \
          );
        }
        rise_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.54559, 12.4624, 20.4435, 36.3879, 68.3196, 132.13, 259.574", \
            "9.30562, 13.0178, 20.6783, 36.4137, 68.3089, 132.133, 259.619", \
            "11.4722, 14.8942, 22.1115, 37.1982, 68.4284, 132.137, 259.642", \
            "15.8357, 19.5127, 26.2248, 40.4007, 70.2677, 132.453, 259.612", \
            "22.613, 27.2879, 35.2777, 48.9342, 76.9742, 136.473, 260.233", \
            "33.1316, 39.634, 50.0025, 66.5471, 94.2781, 150.121, 268.309", \
            "49.6022, 58.4776, 72.8242, 95.1117, 128.838, 184.838, 295.897" \
          );
        }
        cell_fall (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.2596, 6.91444, 10.1274, 16.4786, 29.1108, 54.6306, 105.459", \
            "5.66447, 7.44246, 10.7432, 17.1871, 29.8647, 55.2, 106.28", \
            "5.81461, 7.93902, 11.6858, 18.3293, 31.2082, 56.6153, 107.468", \
            "5.37416, 8.03591, 12.4968, 20.0951, 33.4816, 59.224, 110.24", \
            "3.0618, 6.63909, 12.4017, 21.6377, 36.9829, 63.7936, 115.411", \
            "-3.59442, 1.26705, 9.05364, 21.127, 39.9462, 70.7787, 124.378", \
            "-19.7349, -13.1237, -2.53037, 13.8327, 38.5823, 76.6146, 138.323" \
          );
        }
        fall_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.96503, 10.4514, 17.5625, 31.8262, 60.3473, 117.404, 231.576", \
            "7.61122, 10.9815, 17.883, 31.9177, 60.3467, 117.392, 231.577", \
            "9.33521, 12.5148, 19.0634, 32.7203, 60.7267, 117.396, 231.522", \
            "12.4684, 16.1087, 22.5458, 35.3971, 62.4595, 118.251, 231.571", \
            "17.9773, 22.1942, 29.4934, 42.6035, 68.0995, 121.906, 233.107", \
            "27.9354, 32.9489, 41.6591, 56.3027, 82.5848, 133.585, 240.272", \
            "44.4799, 51.1275, 62.2174, 79.9987, 109.686, 162.298, 263.389" \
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
            "8.19372, 11.7421, 18.659, 32.3389, 59.7096, 114.595, 224.364", \
            "9.23042, 12.7867, 19.7606, 33.4883, 60.7656, 115.472, 225.192", \
            "11.3451, 15.0354, 22.0113, 35.8098, 63.1656, 117.644, 227.005", \
            "13.9245, 18.8596, 26.66, 40.4638, 67.9143, 122.521, 231.408", \
            "16.9096, 23.496, 33.8654, 49.8936, 77.3831, 132.111, 241.22", \
            "19.6572, 28.5414, 42.5005, 63.858, 96.2635, 151.203, 260.536", \
            "20.5843, 32.6745, 51.5681, 80.4023, 123.792, 189.01, 298.828", \
            "15.9498, 32.5336, 58.3347, 97.4382, 156.124, 243.689, 374.533" \
          );
        }
        rise_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.6793, 20.3709, 35.765, 66.5529, 128.1, 251.265, 497.515", \
            "13.1585, 20.5233, 35.7637, 66.5396, 128.133, 251.238, 497.56", \
            "15.2184, 22.0977, 36.5481, 66.6031, 128.128, 251.221, 497.516", \
            "19.8311, 26.4122, 40.0203, 68.6617, 128.483, 251.284, 497.489", \
            "27.2098, 35.2598, 48.7099, 75.873, 132.853, 252.166, 497.56", \
            "38.7594, 49.0321, 65.0539, 92.8996, 147.499, 261.327, 499.476", \
            "57.1542, 70.7478, 91.9971, 125.239, 182.05, 290.744, 518.108", \
            "86.5587, 105.709, 134.242, 179.559, 247.345, 359.795, 577.458" \
          );
        }
        cell_fall (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.60192, 9.37145, 14.7702, 25.4723, 46.8552, 89.6904, 175.388", \
            "7.41563, 10.197, 15.6386, 26.3564, 47.69, 90.4242, 176.08", \
            "8.51312, 11.8755, 17.3842, 28.1544, 49.4962, 92.069, 177.535", \
            "9.19675, 13.5827, 20.5761, 31.7557, 53.1762, 95.7844, 180.847", \
            "8.71118, 14.4718, 23.6631, 37.9764, 60.498, 103.203, 188.347", \
            "5.09659, 12.7659, 24.9122, 43.7827, 72.7664, 117.959, 203.287", \
            "-5.9164, 4.3912, 20.641, 45.7134, 84.0082, 142.346, 232.928", \
            "-33.1982, -19.2555, 2.70545, 36.3233, 87.2422, 164.411, 281.533" \
          );
        }
        fall_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.89362, 14.6362, 26.1405, 49.1661, 95.193, 187.3, 371.418", \
            "9.73672, 15.105, 26.2341, 49.1742, 95.2125, 187.267, 371.462", \
            "12.1834, 17.0963, 27.6276, 49.6922, 95.2241, 187.23, 371.395", \
            "16.7564, 22.1724, 31.9335, 52.7463, 96.609, 187.3, 371.382", \
            "23.9192, 30.7539, 41.9319, 61.692, 103.043, 190.391, 371.576", \
            "35.2558, 44.2205, 58.5679, 81.4328, 121.215, 203.682, 377.978", \
            "53.3995, 65.6438, 84.6349, 114.162, 160.441, 240.297, 404.934", \
            "82.7866, 101.159, 126.034, 165.395, 225.323, 318.42, 478.519" \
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
            "12.281, 14.4283, 18.3042, 25.6258, 40.0612, 68.9093, 125.824", \
            "13.172, 15.3429, 19.284, 26.7045, 41.1272, 69.6489, 126.35", \
            "14.5722, 16.7829, 20.7844, 28.3, 42.7531, 70.9001, 127.407", \
            "15.5248, 17.8439, 22.0164, 29.8474, 44.8127, 73.7302, 130.578", \
            "15.1174, 17.5337, 21.7986, 29.7588, 45.17, 75.0217, 133.018", \
            "10.9169, 13.5507, 18.0187, 26.1318, 41.7558, 72.3304, 131.762", \
            "-2.49146, 0.513063, 5.41118, 13.8624, 29.8182, 61.0001, 121.784" \
          );
        }
        rise_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.25766, 11.9975, 19.6439, 35.2156, 66.7525, 130.149, 257.184", \
            "8.28422, 12.0187, 19.6307, 35.2229, 66.7433, 130.103, 257.149", \
            "8.51567, 12.17, 19.7309, 35.2594, 66.7441, 130.134, 257.194", \
            "9.42066, 12.9896, 20.3475, 35.6988, 67.0096, 130.256, 257.21", \
            "10.7592, 14.238, 21.3451, 36.4428, 67.4887, 130.751, 257.368", \
            "12.9066, 16.3647, 23.2012, 37.6155, 68.2814, 131.222, 257.613", \
            "16.4511, 20.0134, 26.6017, 40.4322, 70.1057, 132.347, 258.141" \
          );
        }
        cell_fall (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.6961, 14.5906, 17.8437, 23.7469, 35.1883, 58.0709, 103.024", \
            "13.867, 15.7798, 19.0855, 25.0726, 36.5006, 59.1597, 103.671", \
            "16.2, 18.1278, 21.4662, 27.5, 38.9413, 61.2272, 105.481", \
            "19.5332, 21.613, 25.1396, 31.3727, 43.068, 65.656, 110.263", \
            "23.6334, 25.8988, 29.6402, 36.1277, 48.2442, 71.5932, 117.223", \
            "28.3149, 30.851, 34.9283, 41.731, 54.0592, 77.9262, 124.558", \
            "32.5779, 35.4815, 40.0952, 47.481, 60.2196, 84.4348, 131.845" \
          );
        }
        fall_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.23805, 10.1233, 15.8043, 27.2382, 50.5601, 97.6686, 192.231", \
            "7.28361, 10.16, 15.7987, 27.2309, 50.5106, 97.6543, 192.215", \
            "7.51255, 10.3189, 15.8852, 27.3059, 50.5575, 97.6436, 192.099", \
            "8.61237, 11.3226, 16.6245, 27.7706, 50.7373, 97.744, 192.171", \
            "9.95967, 12.7488, 18.1376, 29.019, 51.7291, 98.4849, 192.4", \
            "12.1569, 15.0532, 20.426, 30.9371, 53.1042, 99.3234, 192.982", \
            "15.6932, 18.8659, 24.47, 34.6541, 55.9387, 101.086, 193.763" \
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
