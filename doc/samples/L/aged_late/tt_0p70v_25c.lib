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
            "13.5158, 17.8951, 26.4885, 43.4837, 77.3895, 145.312, 281.086", \
            "14.6494, 19.0249, 27.6587, 44.7055, 78.5649, 146.341, 282.592", \
            "17.0464, 21.3384, 29.9131, 46.9917, 80.9498, 148.801, 284.656", \
            "21.7034, 26.3194, 34.7302, 51.6138, 85.4885, 153.323, 288.656", \
            "29.3649, 34.994, 44.717, 61.6363, 95.0817, 162.48, 297.616", \
            "43.1402, 49.9182, 61.6946, 81.5543, 115.605, 182.06, 316.485", \
            "68.4103, 76.7883, 91.1533, 115.403, 155.756, 223.735, 356.217", \
            "114.503, 125.345, 143.581, 173.55, 222.916, 303.958, 440.145" \
          );
        }
        rise_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "19.8437, 28.7553, 46.6234, 82.3596, 153.886, 296.873, 582.923", \
            "19.854, 28.7588, 46.6258, 82.3744, 153.884, 296.892, 582.883", \
            "20.808, 29.33, 46.7262, 82.3709, 153.868, 296.9, 582.897", \
            "23.6995, 31.721, 48.5314, 83.1356, 153.893, 296.891, 582.903", \
            "30.6345, 38.6068, 53.9821, 87.0072, 155.805, 296.94, 582.932", \
            "40.4559, 50.168, 67.3688, 98.4171, 163.795, 300.983, 583.291", \
            "60.1625, 67.9669, 89.4102, 124.191, 187.218, 317.633, 591.703", \
            "95.8164, 106.633, 126.418, 162.852, 237.456, 364.467, 625.571" \
          );
        }
        cell_fall (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.09487, 8.88399, 12.3667, 19.2399, 33.0401, 60.8812, 116.562", \
            "8.51955, 10.34, 13.8789, 20.8002, 34.4669, 62.0404, 117.793", \
            "11.316, 13.272, 16.8537, 23.8573, 37.6399, 65.0127, 120.18", \
            "15.391, 18.1527, 22.6395, 29.8832, 43.7978, 71.3583, 125.991", \
            "20.9773, 24.8689, 31.2244, 41.0301, 55.9462, 83.6829, 138.621", \
            "28.6501, 34.0602, 42.9848, 56.8878, 77.5912, 108.065, 163.412", \
            "39.29, 46.7429, 59.119, 78.6039, 107.936, 150.588, 212.281", \
            "54.274, 64.4668, 81.4378, 108.384, 149.425, 209.803, 296.496" \
          );
        }
        fall_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.33709, 11.8726, 18.9463, 33.1073, 61.4185, 118.125, 231.432", \
            "8.51476, 12.0262, 19.0036, 33.1142, 61.4641, 118.038, 231.48", \
            "10.5978, 13.3611, 19.9728, 33.5242, 61.4689, 118.131, 231.349", \
            "14.8903, 17.9463, 23.5581, 36.0336, 62.7069, 118.244, 231.414", \
            "22.3963, 25.7241, 32.4197, 43.9678, 68.4053, 121.142, 231.636", \
            "35.6266, 40.0272, 47.1793, 61.2282, 84.9437, 133.239, 238.17", \
            "59.0424, 65.4666, 75.7959, 89.7833, 119.153, 166.956, 262.945", \
            "100.658, 109.801, 124.383, 146.534, 180.35, 232.592, 330.452" \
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
            "8.25064, 10.6423, 15.307, 24.4742, 42.901, 79.9771, 154.063", \
            "9.87884, 12.2864, 16.9993, 26.253, 44.5482, 81.2867, 154.963", \
            "13.3136, 15.7018, 20.4242, 29.7445, 48.166, 84.6802, 158.423", \
            "19.435, 22.4679, 27.4094, 36.733, 55.244, 91.9763, 166.101", \
            "29.1009, 33.3449, 40.2417, 50.8326, 69.3699, 106.255, 180.248", \
            "45.1359, 50.8659, 60.4136, 75.3674, 97.609, 134.617, 208.63", \
            "73.4805, 80.9251, 93.5948, 114.117, 145.477, 191.066, 265.316" \
          );
        }
        rise_transition (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.6728, 15.672, 25.6826, 45.7273, 85.7743, 165.927, 326.077", \
            "10.8855, 15.7276, 25.6892, 45.7215, 85.7944, 165.884, 326.092", \
            "12.3905, 16.8453, 26.2493, 45.7935, 85.8147, 165.89, 326.043", \
            "16.6128, 20.4989, 28.9198, 47.3495, 86.1675, 165.96, 326.094", \
            "24.0449, 29.0153, 37.0436, 53.5155, 89.9865, 166.928, 326.056", \
            "33.8145, 41.8608, 53.1428, 70.297, 102.887, 174.752, 328.07", \
            "54.5543, 59.3265, 76.9772, 101.047, 136.742, 201.351, 344.599" \
          );
        }
        cell_fall (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.27448, 8.19212, 11.9754, 19.5119, 34.5936, 65.0926, 125.951", \
            "7.28011, 9.18324, 12.9601, 20.4909, 35.5292, 66.5094, 126.951", \
            "8.90114, 11.0851, 14.9318, 22.4038, 37.4176, 67.5888, 128.616", \
            "11.1742, 13.9426, 18.5565, 26.4192, 41.2575, 71.229, 131.877", \
            "13.8993, 17.7543, 23.8696, 33.4909, 49.4244, 78.9766, 139.017", \
            "16.7908, 22.154, 30.6569, 43.5936, 63.3469, 95.3863, 154.493", \
            "19.5711, 26.843, 38.5197, 56.4249, 83.1235, 123.103, 187.345" \
          );
        }
        fall_transition (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.60117, 11.6001, 19.6274, 35.6724, 67.8207, 132.126, 260.638", \
            "8.06397, 11.9386, 19.788, 35.7043, 67.8224, 132.145, 260.622", \
            "9.67552, 13.1289, 20.6756, 36.2758, 67.9286, 132.131, 260.603", \
            "12.7876, 16.3946, 23.5881, 38.3254, 69.2331, 132.58, 260.566", \
            "19.3467, 22.8638, 29.9849, 44.5343, 73.6714, 135.233, 261.33", \
            "31.0267, 35.3602, 42.7884, 57.411, 86.3243, 144.381, 266.409", \
            "51.0061, 56.7773, 66.6073, 82.2789, 112.096, 169.979, 284.938" \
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
        cell_rise (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.33877, 9.86291, 14.6614, 23.9386, 42.4053, 79.4962, 153.589", \
            "8.87735, 11.3805, 16.2337, 25.6323, 44.0283, 80.8231, 154.581", \
            "12.24, 14.6995, 19.5209, 28.9916, 47.5474, 84.1676, 157.981", \
            "17.6872, 21.1121, 26.3946, 35.8214, 54.4973, 91.3574, 165.575", \
            "26.4173, 31.2045, 38.6808, 49.796, 68.4593, 105.508, 179.633", \
            "41.1202, 47.5849, 57.9467, 73.6594, 96.503, 133.685, 207.866", \
            "67.0943, 75.6924, 89.5978, 111.288, 143.608, 189.913, 264.389" \
          );
        }
        rise_transition (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.83086, 13.8414, 23.8488, 43.8797, 83.9268, 164.025, 324.084", \
            "9.06123, 13.8592, 23.8539, 43.863, 83.9148, 164.007, 324.117", \
            "10.7539, 15.0724, 24.3537, 43.8861, 83.915, 164.001, 324.082", \
            "15.3659, 19.0025, 27.1891, 45.445, 84.2049, 164.001, 324.121", \
            "22.2486, 27.5108, 35.6849, 51.7806, 88.0454, 164.896, 324.082", \
            "31.1592, 39.9843, 51.571, 68.9711, 101.101, 172.837, 326.019", \
            "51.3754, 56.5951, 75.0266, 99.5752, 135.547, 199.669, 342.635" \
          );
        }
        cell_fall (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.16958, 8.15882, 12.0043, 19.5534, 34.6939, 65.1448, 126.036", \
            "7.41678, 9.42241, 13.3206, 20.9365, 35.983, 66.2037, 127.001", \
            "9.52773, 12.011, 15.9798, 23.6657, 38.8185, 68.8493, 129.508", \
            "12.1894, 15.6018, 20.9398, 29.1126, 44.3559, 74.5743, 135.224", \
            "15.5627, 20.2258, 27.6163, 38.7628, 55.3804, 85.7417, 146.541", \
            "19.7475, 26.012, 36.0668, 51.5093, 74.3727, 107.934, 168.752", \
            "24.7499, 33.1284, 46.6012, 67.6219, 99.3169, 145.606, 213.139" \
          );
        }
        fall_transition (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.58181, 11.5979, 19.6313, 35.6758, 67.8177, 132.124, 260.637", \
            "8.35516, 11.9591, 19.6668, 35.6844, 67.8085, 132.082, 260.619", \
            "11.1961, 14.0135, 21.002, 36.2067, 67.8586, 132.065, 260.62", \
            "14.5652, 18.7387, 25.2149, 39.1759, 69.2214, 132.149, 260.629", \
            "20.9918, 25.5244, 33.9512, 47.8288, 75.5825, 135.335, 260.909", \
            "32.6055, 37.9677, 47.3235, 64.5956, 92.9901, 148.402, 267.122", \
            "53.0564, 60.5188, 72.5479, 91.0956, 126.346, 183.372, 293.571" \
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
            "10.5312, 15.0261, 23.9001, 41.5683, 76.8871, 147.96, 289.949", \
            "11.8594, 16.3404, 25.245, 42.9357, 78.2478, 148.702, 290.86", \
            "14.524, 18.9257, 27.7643, 45.461, 80.8265, 151.282, 292.269", \
            "19.339, 24.2374, 32.9641, 50.4566, 85.7029, 156.213, 297.178", \
            "26.9845, 33.2193, 43.4721, 61.0293, 95.8384, 166.14, 307.293", \
            "39.6417, 47.7143, 60.8375, 81.8462, 117.171, 186.514, 326.955", \
            "61.9876, 72.3941, 89.2981, 116.223, 158.895, 229.492, 368.028", \
            "101.938, 115.669, 137.737, 172.55, 227.182, 312.748, 454.163" \
          );
        }
        rise_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "15.0973, 24.4274, 43.1, 80.4427, 155.129, 304.529, 603.291", \
            "15.1784, 24.4365, 43.104, 80.4456, 155.138, 304.522, 603.316", \
            "16.1847, 25.0789, 43.293, 80.4496, 155.145, 304.506, 603.316", \
            "19.2156, 27.4811, 44.9801, 81.1536, 155.148, 304.52, 603.307", \
            "25.472, 34.157, 50.389, 84.9129, 156.854, 304.582, 603.267", \
            "37.2635, 45.9891, 63.9589, 96.4138, 164.803, 308.352, 603.615", \
            "61.091, 67.8232, 87.6917, 123.327, 188.094, 324.708, 611.272", \
            "102.203, 114.314, 135.332, 166.767, 241.114, 371.392, 644.484" \
          );
        }
        cell_fall (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.99209, 13.7605, 21.1486, 35.7876, 65.1599, 124.299, 242.465", \
            "11.492, 15.293, 22.7432, 37.4555, 66.6654, 125.39, 243.602", \
            "14.5951, 18.4097, 25.9046, 40.7098, 70.0719, 128.461, 245.877", \
            "20.3815, 24.7483, 32.276, 47.1348, 76.6386, 135.295, 252.032", \
            "28.9829, 35.1317, 44.7599, 60.0142, 89.5861, 148.481, 265.718", \
            "41.7851, 50.401, 64.0289, 84.4953, 115.489, 174.488, 292.147", \
            "61.7322, 73.5245, 92.4842, 121.42, 163.794, 226.422, 344.251", \
            "94.4114, 110.236, 135.92, 176.017, 235.957, 322.275, 448.282" \
          );
        }
        fall_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "13.1418, 20.5313, 35.3289, 64.9039, 124.068, 242.364, 478.902", \
            "13.2468, 20.5338, 35.3263, 64.9158, 124.077, 242.329, 478.952", \
            "14.5017, 21.3014, 35.524, 64.9158, 124.071, 242.367, 478.91", \
            "18.5898, 24.5063, 37.5857, 65.6494, 124.086, 242.347, 478.84", \
            "26.3264, 33.1778, 44.8795, 70.5261, 126.08, 242.388, 478.967", \
            "38.7279, 46.7894, 61.6613, 86.122, 136.386, 246.712, 478.967", \
            "65.79, 75.3236, 91.1446, 118.636, 167.587, 268.249, 488.535", \
            "111.226, 124.341, 144.947, 167.277, 234.162, 331.244, 533.176" \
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
            "15.8763, 18.3994, 23.1013, 32.2589, 50.7171, 87.9409, 162.149", \
            "17.3272, 19.8336, 24.4986, 33.617, 51.9632, 88.9602, 163.009", \
            "20.3266, 22.7902, 27.4046, 36.4591, 54.6651, 91.1086, 164.843", \
            "25.9238, 28.352, 32.8391, 41.5882, 59.3011, 95.3882, 168.812", \
            "34.2726, 36.7785, 41.2521, 49.8198, 66.9918, 102.307, 175.032", \
            "46.4139, 49.104, 53.6796, 62.044, 78.7535, 112.938, 183.323", \
            "64.3686, 67.4389, 72.3876, 80.8714, 97.1991, 130.295, 198.206" \
          );
        }
        rise_transition (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.87334, 14.647, 24.367, 44.0861, 83.8694, 163.659, 323.414", \
            "9.90385, 14.6652, 24.3866, 44.1034, 83.8578, 163.698, 323.451", \
            "9.96502, 14.7305, 24.4211, 44.114, 83.862, 163.703, 323.458", \
            "10.6621, 15.2956, 24.8629, 44.3825, 83.9822, 163.75, 323.472", \
            "11.7003, 16.1708, 25.6187, 44.9756, 84.4402, 164.012, 323.443", \
            "13.8285, 17.8623, 26.8298, 45.8252, 85.0987, 164.475, 323.857", \
            "17.739, 21.2911, 29.4333, 47.7844, 86.4125, 165.493, 324.348" \
          );
        }
        cell_fall (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "17.1467, 19.339, 23.097, 29.9126, 43.5137, 71.407, 127.242", \
            "18.7555, 20.948, 24.7126, 31.5356, 44.9999, 72.6863, 128.074", \
            "22.2066, 24.3957, 28.1696, 35.0429, 48.5759, 75.8229, 130.856", \
            "29.2575, 31.4371, 35.1855, 41.9628, 55.1633, 81.8198, 136.524", \
            "41.3204, 43.6757, 47.5885, 54.4077, 67.4134, 93.6838, 147.753", \
            "60.5373, 63.1804, 67.4241, 74.458, 87.4215, 113.154, 165.668", \
            "93.3574, 96.3611, 101.131, 108.676, 121.763, 147.037, 198.144" \
          );
        }
        fall_transition (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.52383, 11.7828, 18.4633, 32.164, 59.9915, 116.118, 228.93", \
            "8.53325, 11.7747, 18.4737, 32.1853, 60.0091, 116.204, 228.887", \
            "8.56855, 11.8145, 18.5109, 32.1805, 59.978, 116.198, 228.968", \
            "8.8886, 12.1615, 18.82, 32.3752, 60.1549, 116.273, 228.985", \
            "10.715, 13.7177, 20.1707, 33.374, 60.8158, 116.703, 229.042", \
            "13.8934, 16.678, 22.3289, 34.8624, 61.9677, 117.374, 229.418", \
            "18.7605, 21.6439, 27.0142, 37.9298, 63.7389, 118.766, 230.083" \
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
