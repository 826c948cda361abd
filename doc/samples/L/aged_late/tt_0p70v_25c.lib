library (racorr_L_aged_late_tt_0p70v_25c) {
  comment : "NBTI-aged late view (3 sigma of the local threshold shift) written by racorr age from its own ngspice runs";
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
    index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
  }
  lu_table_template (delay_template_7x7_1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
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
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        racorr_cell_rise_t0 : -158.5418031;
        racorr_cell_rise_a : 343.3674749;
        racorr_cell_rise_mu : -0.685847888;
        racorr_cell_rise_sigma : 0.01001695775;
        racorr_rise_transition_t0 : 36.5262275;
        racorr_rise_transition_a : 3.101337105;
        racorr_rise_transition_mu : 0.4990533268;
        racorr_rise_transition_sigma : 0.007759870949;
        racorr_cell_fall_t0 : -288.2829309;
        racorr_cell_fall_a : 906.9332852;
        racorr_cell_fall_mu : -1.802617201;
        racorr_cell_fall_sigma : 0.01605939345;
        racorr_fall_transition_t0 : 31.65170622;
        racorr_fall_transition_a : 0.03312795134;
        racorr_fall_transition_mu : 0.6313387259;
        racorr_fall_transition_sigma : 0.008508711109;
        cell_rise (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "13.5158, 17.8952, 26.4885, 43.4874, 77.3895, 145.317, 281.086", \
            "14.6535, 19.0301, 27.6685, 44.724, 78.5827, 146.363, 282.61", \
            "17.0464, 21.3372, 29.9131, 46.9977, 80.9498, 148.828, 284.656", \
            "21.729, 26.3373, 34.7368, 51.624, 85.5113, 153.391, 288.721", \
            "29.3649, 34.9967, 44.717, 61.6399, 95.0817, 162.514, 297.616", \
            "43.1478, 49.9153, 61.7074, 81.6343, 115.631, 182.098, 316.565", \
            "68.4103, 76.7979, 91.1533, 115.41, 155.756, 223.776, 356.217", \
            "114.503, 125.363, 143.581, 173.558, 222.916, 304.101, 440.145" \
          );
        }
        rise_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "19.8437, 28.7568, 46.6234, 82.3619, 153.886, 296.875, 582.923", \
            "19.8669, 28.7628, 46.6227, 82.3739, 153.883, 296.899, 582.875", \
            "20.808, 29.3389, 46.7262, 82.3703, 153.868, 296.907, 582.897", \
            "23.7906, 31.7699, 48.5552, 83.1597, 153.89, 296.883, 582.9", \
            "30.6345, 38.7656, 53.9821, 87.0248, 155.805, 296.929, 582.932", \
            "41.5457, 50.6766, 67.4113, 98.4626, 163.942, 301.153, 583.283", \
            "60.1625, 68.5523, 89.4102, 124.266, 187.218, 317.872, 591.703", \
            "95.8164, 107.426, 126.418, 166.941, 237.456, 364.407, 625.571" \
          );
        }
        cell_fall (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.09487, 8.88411, 12.3667, 19.2399, 33.0401, 60.8813, 116.562", \
            "8.51972, 10.3398, 13.8789, 20.8002, 34.4669, 62.0425, 117.809", \
            "11.316, 13.272, 16.8537, 23.8573, 37.6399, 65.0215, 120.18", \
            "15.3925, 18.1545, 22.6405, 29.8838, 43.7979, 71.3609, 126.008", \
            "20.9773, 24.8682, 31.2244, 41.0311, 55.9462, 83.6831, 138.621", \
            "28.6489, 34.0572, 42.9868, 56.8938, 77.5959, 108.069, 163.412", \
            "39.29, 46.7381, 59.119, 78.601, 107.936, 150.596, 212.281", \
            "54.274, 64.4603, 81.4378, 108.374, 149.425, 209.818, 296.496" \
          );
        }
        fall_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.33709, 11.8738, 18.9463, 33.1081, 61.4185, 118.125, 231.432", \
            "8.71448, 12.0913, 19.0048, 33.1167, 61.4643, 118.039, 231.481", \
            "10.5978, 13.5175, 19.9728, 33.5277, 61.4689, 118.132, 231.349", \
            "14.8754, 17.9552, 23.5123, 36.0786, 62.7106, 118.247, 231.416", \
            "22.3963, 25.8953, 32.4197, 43.8806, 68.4053, 121.146, 231.636", \
            "35.7151, 40.3335, 48.0788, 61.1973, 84.882, 133.368, 238.184", \
            "59.0424, 65.4624, 75.7959, 92.2653, 119.153, 166.857, 262.945", \
            "100.658, 109.789, 124.383, 146.535, 180.35, 234.863, 330.452" \
          );
        }
      }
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
        cell_rise (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.25064, 10.6423, 15.307, 24.4742, 42.901, 79.9772, 154.063", \
            "9.87936, 12.2867, 16.9995, 26.2531, 44.5483, 81.2867, 154.849", \
            "13.3136, 15.7019, 20.4242, 29.7446, 48.166, 84.6803, 158.423", \
            "19.4411, 22.4722, 27.4118, 36.7354, 55.2447, 91.9768, 166.101", \
            "29.1009, 33.3447, 40.2417, 50.8353, 69.3699, 106.256, 180.248", \
            "45.1275, 50.8575, 60.43, 75.3982, 97.6211, 134.63, 208.633", \
            "73.4805, 80.9065, 93.5948, 114.122, 145.477, 191.087, 265.316" \
          );
        }
        rise_transition (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.6728, 15.6724, 25.6826, 45.728, 85.7743, 165.928, 326.077", \
            "10.8955, 15.7353, 25.69, 45.7225, 85.7944, 165.885, 326.092", \
            "12.3905, 16.856, 26.2493, 45.795, 85.8147, 165.89, 326.043", \
            "16.6674, 20.4608, 29.0737, 47.4655, 86.1695, 165.962, 326.094", \
            "24.0449, 29.0135, 37.0436, 53.7006, 89.9865, 166.933, 326.056", \
            "34.7772, 42.0721, 53.19, 70.2986, 103.021, 175.03, 328.082", \
            "54.5543, 60.4286, 76.9772, 101.122, 136.742, 201.52, 344.599" \
          );
        }
        cell_fall (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.27448, 8.19178, 11.9754, 19.5169, 34.5936, 65.096, 125.951", \
            "7.28015, 9.18241, 12.962, 20.5016, 35.548, 66.5403, 126.971", \
            "8.90114, 11.0857, 14.9318, 22.4028, 37.4176, 67.6172, 128.616", \
            "11.1776, 13.9512, 18.5639, 26.4245, 41.2564, 71.2658, 131.919", \
            "13.8993, 17.7535, 23.8696, 33.4982, 49.4244, 78.9738, 139.017", \
            "16.7856, 22.1492, 30.66, 43.6169, 63.3696, 95.4231, 154.489", \
            "19.5711, 26.8378, 38.5197, 56.423, 83.1235, 123.138, 187.345" \
          );
        }
        fall_transition (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.60117, 11.5988, 19.6274, 35.6738, 67.8207, 132.122, 260.638", \
            "8.08943, 11.9352, 19.7875, 35.7034, 67.8175, 132.138, 260.569", \
            "9.67552, 13.1569, 20.6756, 36.2677, 67.9286, 132.113, 260.603", \
            "12.7831, 16.4054, 23.572, 38.3299, 69.2042, 132.556, 260.56", \
            "19.3467, 22.9751, 29.9849, 44.5267, 73.6714, 135.199, 261.33", \
            "31.079, 35.4366, 43.1158, 57.3369, 86.4576, 144.388, 266.4", \
            "51.0061, 56.7798, 66.6073, 83.0903, 112.096, 170.147, 284.938" \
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
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        racorr_cell_rise_t0 : -282.6229643;
        racorr_cell_rise_a : 792.6918833;
        racorr_cell_rise_mu : -1.447724288;
        racorr_cell_rise_sigma : 0.01334463838;
        racorr_rise_transition_t0 : 35.88409507;
        racorr_rise_transition_a : 2.25416587;
        racorr_rise_transition_mu : 0.5054562415;
        racorr_rise_transition_sigma : 0.0130456091;
        racorr_cell_fall_t0 : -257.2219509;
        racorr_cell_fall_a : 810.1749035;
        racorr_cell_fall_mu : -1.670937913;
        racorr_cell_fall_sigma : 0.02306190826;
        racorr_fall_transition_t0 : 42.92270741;
        racorr_fall_transition_a : 0.04091257367;
        racorr_fall_transition_mu : 0.6415403205;
        racorr_fall_transition_sigma : 0.01251719871;
        cell_rise (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.5312, 15.0274, 23.9001, 41.5749, 76.8871, 147.962, 289.949", \
            "11.8619, 16.3461, 25.257, 42.963, 78.2622, 148.74, 290.855", \
            "14.524, 18.924, 27.7643, 45.4747, 80.8265, 151.307, 292.269", \
            "19.3554, 24.2511, 32.9654, 50.4714, 85.7424, 156.326, 297.33", \
            "26.9845, 33.2252, 43.4721, 61.0272, 95.8384, 166.209, 307.293", \
            "39.6355, 47.7128, 60.866, 81.9273, 117.175, 186.566, 327.108", \
            "61.9876, 72.3933, 89.2981, 116.254, 158.895, 229.495, 368.028", \
            "101.938, 115.682, 137.737, 172.539, 227.182, 312.895, 454.163" \
          );
        }
        rise_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "15.0973, 24.4282, 43.1, 80.4464, 155.129, 304.529, 603.291", \
            "15.1773, 24.434, 43.0963, 80.4386, 155.141, 304.52, 603.323", \
            "16.1847, 25.0793, 43.293, 80.4374, 155.145, 304.508, 603.316", \
            "19.2894, 27.5006, 44.9885, 81.1464, 155.139, 304.505, 603.302", \
            "25.472, 34.1562, 50.389, 84.9206, 156.854, 304.552, 603.267", \
            "38.4325, 46.2794, 64.0042, 96.5069, 164.852, 308.39, 603.581", \
            "61.091, 71.0731, 87.6917, 123.417, 188.094, 324.803, 611.272", \
            "102.203, 114.285, 135.332, 167.689, 241.114, 371.706, 644.484" \
          );
        }
        cell_fall (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.99209, 13.7605, 21.1486, 35.7877, 65.1599, 124.299, 242.465", \
            "11.4923, 15.2931, 22.7432, 37.4555, 66.6654, 125.39, 243.602", \
            "14.5951, 18.4098, 25.9046, 40.7098, 70.0719, 128.461, 245.877", \
            "20.3855, 24.7512, 32.2772, 47.1358, 76.6388, 135.295, 252.032", \
            "28.9829, 35.1332, 44.7599, 60.0157, 89.5861, 148.481, 265.718", \
            "41.7832, 50.4046, 64.0478, 84.5161, 115.494, 174.493, 292.148", \
            "61.7322, 73.4979, 92.4842, 121.441, 163.794, 226.431, 344.251", \
            "94.4114, 110.191, 135.92, 176.004, 235.957, 322.328, 448.282" \
          );
        }
        fall_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "13.1418, 20.5319, 35.3289, 64.9045, 124.068, 242.364, 478.902", \
            "13.2719, 20.5534, 35.3266, 64.9172, 124.076, 242.329, 478.952", \
            "14.5017, 21.3382, 35.524, 64.9176, 124.071, 242.367, 478.91", \
            "18.6569, 24.4944, 37.7703, 65.7615, 124.086, 242.348, 478.84", \
            "26.3264, 33.1756, 44.8795, 70.8307, 126.08, 242.39, 478.967", \
            "40.4342, 47.0199, 62.6751, 86.1373, 136.848, 247.125, 478.969", \
            "65.79, 76.2314, 91.1446, 120.815, 167.587, 269.089, 488.535", \
            "111.226, 124.34, 144.947, 177.131, 234.162, 330.597, 533.176" \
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
        cell_rise (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "15.8763, 18.4038, 23.1013, 32.2607, 50.7171, 87.9541, 162.149", \
            "17.3247, 19.8338, 24.5014, 33.6334, 51.9964, 89.0206, 163.026", \
            "20.3266, 22.7921, 27.4046, 36.4553, 54.6651, 91.1512, 164.843", \
            "25.9314, 28.3645, 32.844, 41.5832, 59.3239, 95.5433, 169.004", \
            "34.2726, 36.7808, 41.2521, 49.8256, 66.9918, 102.305, 175.032", \
            "46.4141, 49.1115, 53.6849, 62.0898, 78.7763, 112.947, 183.384", \
            "64.3686, 67.4411, 72.3876, 80.886, 97.1991, 130.3, 198.206" \
          );
        }
        rise_transition (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.87334, 14.6474, 24.367, 44.0857, 83.8694, 163.659, 323.414", \
            "9.90458, 14.6596, 24.3856, 44.1016, 83.8566, 163.698, 323.451", \
            "9.96502, 14.7301, 24.4211, 44.1146, 83.862, 163.703, 323.458", \
            "10.7027, 15.3184, 24.859, 44.3788, 83.9829, 163.749, 323.471", \
            "11.7003, 16.2025, 25.6187, 44.9685, 84.4402, 164.011, 323.443", \
            "13.8024, 17.83, 26.8403, 45.8634, 85.1423, 164.475, 323.86", \
            "17.739, 21.2843, 29.4333, 47.8545, 86.4125, 165.499, 324.348" \
          );
        }
        cell_fall (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "17.1467, 19.347, 23.097, 29.9206, 43.5137, 71.4221, 127.242", \
            "18.7524, 20.9494, 24.7075, 31.5364, 45.0093, 72.7341, 128.112", \
            "22.2066, 24.4002, 28.1696, 35.0487, 48.5759, 75.8407, 130.856", \
            "29.2679, 31.45, 35.1957, 41.9764, 55.18, 81.8852, 136.658", \
            "41.3204, 43.6764, 47.5885, 54.4123, 67.4134, 93.6604, 147.753", \
            "60.5378, 63.186, 67.4352, 74.4979, 87.4508, 113.21, 165.697", \
            "93.3574, 96.3615, 101.131, 108.685, 121.763, 147.041, 198.144" \
          );
        }
        fall_transition (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.52383, 11.7832, 18.4633, 32.1779, 59.9915, 116.117, 228.93", \
            "8.53208, 11.7677, 18.4745, 32.1887, 59.9991, 116.202, 228.888", \
            "8.56855, 11.8128, 18.5109, 32.1882, 59.978, 116.202, 228.968", \
            "9.0244, 12.3037, 18.8795, 32.3715, 60.1559, 116.273, 228.984", \
            "10.715, 13.6763, 20.1707, 33.4106, 60.8158, 116.702, 229.042", \
            "13.91, 16.7001, 22.2554, 34.9436, 61.9704, 117.398, 229.422", \
            "18.7605, 21.6982, 27.0142, 37.8131, 63.7389, 118.758, 230.083" \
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
