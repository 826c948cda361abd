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
    index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
  }
  lu_table_template (delay_template_9x7_1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
    index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
  }
  lu_table_template (delay_template_7x7_2) {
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
        racorr_cell_rise_t0 : -314.9435795;
        racorr_cell_rise_a : 1109.883645;
        racorr_cell_rise_mu : -2.066440709;
        racorr_cell_rise_sigma : 0.01229862336;
        racorr_rise_transition_t0 : 246.6800079;
        racorr_rise_transition_a : 1818.85222;
        racorr_rise_transition_mu : 9.395200612;
        racorr_rise_transition_sigma : 0.007239412922;
        racorr_cell_fall_t0 : -551.3320828;
        racorr_cell_fall_a : 2543.364314;
        racorr_cell_fall_mu : -3.339566488;
        racorr_cell_fall_sigma : 0.01019783437;
        racorr_fall_transition_t0 : 27.79446585;
        racorr_fall_transition_a : 0.5371923304;
        racorr_fall_transition_mu : 0.5252893389;
        racorr_fall_transition_sigma : 0.0107572077;
        cell_rise (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.71141, 11.258, 16.2324, 26.0155, 45.7037, 85.4088, 164.736", \
            "10.3795, 12.9535, 17.9844, 27.8709, 47.4192, 86.7458, 166.026", \
            "13.8374, 16.4134, 21.4783, 31.4483, 51.136, 90.1943, 168.777", \
            "20.1211, 23.3112, 28.5281, 38.5436, 58.3684, 97.6681, 175.747", \
            "29.5652, 34.286, 41.675, 52.7592, 72.6799, 112.212, 190.726", \
            "43.6015, 50.6453, 61.6736, 77.9296, 101.197, 140.91, 219.869", \
            "64.9949, 75.1645, 91.4547, 115.741, 150.142, 198.024, 277.427", \
            "99.4666, 113.45, 136.499, 172.04, 223.423, 294.378, 391.617" \
          );
        }
        rise_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.9904, 16.3057, 26.9668, 48.29, 90.9207, 176.115, 346.605", \
            "11.1025, 16.3137, 26.9606, 48.2815, 90.9284, 176.159, 346.542", \
            "12.4369, 17.2496, 27.332, 48.2996, 90.9281, 176.183, 346.577", \
            "16.6398, 20.7806, 29.8634, 49.5985, 91.1316, 176.177, 346.611", \
            "24.9669, 29.8842, 38.0223, 55.5964, 94.4865, 176.856, 346.696", \
            "37.8875, 44.982, 55.9257, 72.7727, 107.088, 183.981, 348.134", \
            "57.2707, 67.9997, 84.1437, 107.766, 142.323, 210.3, 363.491", \
            "85.7982, 102.137, 126.827, 162.089, 211.298, 281.677, 417.869" \
          );
        }
        cell_fall (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.77746, 10.1813, 14.9019, 24.3323, 43.3854, 81.4077, 157.386", \
            "9.12125, 11.529, 16.2871, 25.7506, 44.7437, 82.2224, 158.304", \
            "11.6761, 14.1346, 18.8558, 28.3044, 47.1943, 84.6797, 161.17", \
            "15.8527, 18.8684, 24.0773, 33.4512, 52.2185, 89.8603, 164.855", \
            "22.2551, 26.4395, 33.0858, 43.8407, 62.6287, 100.016, 175.287", \
            "31.2995, 37.5736, 47.1266, 61.3177, 83.3564, 121.02, 195.641", \
            "44.0387, 53.4104, 67.6442, 88.2697, 117.811, 162.406, 237.739", \
            "63.4434, 76.7049, 97.3239, 127.631, 170.5, 230.7, 320.577" \
          );
        }
        fall_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.93293, 13.7326, 23.3238, 42.5375, 80.9386, 157.742, 311.361", \
            "9.11844, 13.8011, 23.3432, 42.5276, 80.9449, 157.744, 311.297", \
            "10.0857, 14.5844, 23.841, 42.6801, 80.9471, 157.769, 311.39", \
            "12.6517, 17.2123, 25.7593, 43.9842, 81.487, 157.789, 311.31", \
            "17.9452, 22.4798, 31.5659, 48.497, 84.4426, 159.03, 311.246", \
            "27.6969, 33.0534, 42.7774, 60.4756, 94.1019, 165.395, 314.317", \
            "44.6069, 51.7363, 63.7362, 83.5599, 119.039, 185.588, 327.557", \
            "72.9008, 83.4044, 99.6083, 125.012, 165.363, 235.599, 369.15" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        racorr_cell_rise_t0 : -291.3162616;
        racorr_cell_rise_a : 990.5668153;
        racorr_cell_rise_mu : -1.933786705;
        racorr_cell_rise_sigma : 0.01246559861;
        racorr_rise_transition_t0 : 37.78823425;
        racorr_rise_transition_a : 0.1300311336;
        racorr_rise_transition_mu : 0.8027707544;
        racorr_rise_transition_sigma : 0.008873116178;
        racorr_cell_fall_t0 : -386.1014736;
        racorr_cell_fall_a : 1453.847556;
        racorr_cell_fall_mu : -2.407127497;
        racorr_cell_fall_sigma : 0.01038467301;
        racorr_fall_transition_t0 : 28.72113119;
        racorr_fall_transition_a : 2.255145116;
        racorr_fall_transition_mu : 0.3510148495;
        racorr_fall_transition_sigma : 0.008191888899;
        cell_rise (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.8505, 10.516, 15.5968, 25.4695, 45.2222, 84.8914, 164.229", \
            "9.42154, 12.0966, 17.2506, 27.249, 46.8778, 86.2773, 165.53", \
            "12.8186, 15.4509, 20.6205, 30.7202, 50.5225, 89.6683, 168.237", \
            "18.4429, 22.0526, 27.5523, 37.6774, 57.6375, 97.0625, 175.221", \
            "26.8182, 32.1847, 40.2007, 51.7623, 71.806, 111.483, 190.11", \
            "39.2567, 47.2473, 59.2389, 76.3103, 100.19, 140.043, 219.13", \
            "58.412, 69.871, 87.5401, 113.074, 148.43, 196.981, 276.548", \
            "89.6027, 105.346, 130.343, 167.7, 220.59, 292.613, 390.543" \
          );
        }
        rise_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.40222, 14.7179, 25.3745, 46.6651, 89.2606, 174.47, 344.842", \
            "9.50952, 14.7263, 25.3645, 46.6808, 89.2662, 174.446, 344.863", \
            "11.0319, 15.6945, 25.7056, 46.6645, 89.2872, 174.477, 344.811", \
            "15.7108, 19.4872, 28.1621, 47.8607, 89.4435, 174.519, 344.841", \
            "23.7166, 28.8253, 36.7833, 53.7446, 92.7358, 175.155, 344.954", \
            "36.1141, 43.5529, 54.7526, 71.6474, 105.501, 182.185, 346.314", \
            "54.6238, 65.9713, 82.6577, 106.558, 141.248, 208.612, 361.731", \
            "82.088, 99.2234, 124.723, 160.498, 210.103, 280.563, 416.266" \
          );
        }
        cell_fall (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.57734, 10.0601, 14.8571, 24.2765, 43.1746, 81.2649, 157.388", \
            "9.02111, 11.5395, 16.4083, 25.9265, 44.7113, 82.4402, 158.559", \
            "12.0521, 14.6152, 19.5199, 29.1321, 48.0641, 85.5741, 160.962", \
            "16.642, 20.2841, 25.8653, 35.5162, 54.5797, 92.34, 167.286", \
            "23.3012, 28.5462, 36.5448, 48.3253, 67.5243, 105.496, 180.897", \
            "32.8755, 40.4306, 52.0011, 68.9193, 93.1478, 131.552, 207.31", \
            "46.9727, 57.6261, 74.2095, 98.69, 133.591, 182.764, 259.597", \
            "68.4988, 83.247, 106.481, 141.424, 191.946, 262.853, 361.958" \
          );
        }
        fall_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.94383, 13.7321, 23.3249, 42.5398, 80.9363, 157.698, 311.357", \
            "9.09357, 13.7074, 23.3327, 42.5144, 80.9484, 157.744, 311.271", \
            "11.0394, 14.9458, 23.8867, 42.5733, 80.9525, 157.764, 311.34", \
            "15.2907, 19.1524, 26.9129, 44.2526, 81.1965, 157.728, 311.363", \
            "21.5597, 26.8172, 35.6727, 50.9804, 85.2138, 158.652, 311.433", \
            "32.2371, 39.0928, 50.138, 67.9864, 99.1475, 167.152, 313.663", \
            "49.2277, 59.0405, 73.93, 96.8917, 133.064, 195.475, 331.342", \
            "76.1881, 90.503, 111.989, 143.593, 190.411, 263.194, 388.768" \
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
        racorr_cell_rise_t0 : -553.8432726;
        racorr_cell_rise_a : 2329.428065;
        racorr_cell_rise_mu : -2.915332419;
        racorr_cell_rise_sigma : 0.01064051677;
        racorr_rise_transition_t0 : 36.47197265;
        racorr_rise_transition_a : 2.67784758;
        racorr_rise_transition_mu : 0.5055195424;
        racorr_rise_transition_sigma : 0.01078272717;
        racorr_cell_fall_t0 : -505.9736486;
        racorr_cell_fall_a : 2487.175563;
        racorr_cell_fall_mu : -3.444483888;
        racorr_cell_fall_sigma : 0.01893049725;
        racorr_fall_transition_t0 : 42.18602472;
        racorr_fall_transition_a : 0.3095279449;
        racorr_fall_transition_mu : 0.5985382245;
        racorr_fall_transition_sigma : 0.01538803211;
        cell_rise (delay_template_9x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.3747, 16.2369, 25.8588, 45.0143, 83.3724, 160.501, 314.624", \
            "12.8007, 17.6668, 27.328, 46.5211, 84.8451, 161.349, 315.698", \
            "15.5555, 20.3728, 30.0073, 49.2474, 87.6405, 164.151, 318.955", \
            "20.666, 25.8585, 35.369, 54.479, 92.8503, 169.486, 322.533", \
            "28.5432, 35.2612, 46.2156, 65.2898, 103.384, 179.97, 333.325", \
            "39.8435, 49.4478, 64.0917, 86.7658, 125.091, 201.039, 354.123", \
            "56.0368, 69.9212, 90.9287, 121.6, 167.88, 244.667, 396.52", \
            "81.4458, 100.278, 129.814, 173.546, 236.547, 329.946, 483.853", \
            "123.128, 148.278, 188.311, 249.67, 339.364, 466.54, 654.474" \
          );
        }
        rise_transition (delay_template_9x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "16.2231, 26.2621, 46.3514, 86.5185, 166.888, 327.612, 649.026", \
            "16.2415, 26.266, 46.3502, 86.5349, 166.871, 327.611, 649.083", \
            "17.0695, 26.7216, 46.4194, 86.5367, 166.894, 327.599, 649.054", \
            "19.8448, 28.906, 47.8622, 86.9923, 166.89, 327.615, 649.059", \
            "26.4124, 35.563, 52.9884, 90.333, 168.101, 327.611, 648.981", \
            "38.2153, 48.3702, 66.5345, 101.161, 175.356, 330.452, 649.105", \
            "59.6511, 71.9636, 92.6238, 129.148, 198.469, 345.562, 654.933", \
            "93.9971, 111.535, 138.578, 181.285, 254.337, 391.601, 685.841", \
            "144.765, 171.827, 212.222, 270.587, 358.132, 504.66, 780.762" \
          );
        }
        cell_fall (delay_template_9x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.8772, 16.3961, 25.2679, 42.8395, 78.1248, 149.207, 291.146", \
            "13.5824, 18.1427, 27.0842, 44.7566, 79.8408, 150.402, 292.456", \
            "17.0891, 21.6776, 30.681, 48.4614, 83.7416, 153.895, 294.972", \
            "24.2377, 28.873, 37.9048, 55.7627, 91.208, 161.694, 301.998", \
            "36.2417, 42.6181, 52.481, 70.3688, 105.92, 176.69, 317.586", \
            "54.9972, 64.3859, 78.6994, 99.6847, 135.292, 206.23, 347.63", \
            "84.6349, 98.4772, 119.627, 150.363, 193.957, 265.14, 406.835", \
            "132.716, 152.78, 183.874, 229.364, 293.386, 382.377, 524.8", \
            "214.215, 242.488, 287.16, 353.726, 448.479, 579.253, 759.138" \
          );
        }
        fall_transition (delay_template_9x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "15.3036, 23.9831, 41.3389, 76.0324, 145.419, 284.132, 561.512", \
            "15.3077, 23.981, 41.3351, 76.0408, 145.429, 284.117, 561.574", \
            "15.9345, 24.2106, 41.3363, 76.043, 145.427, 284.166, 561.512", \
            "18.8618, 26.3539, 42.4314, 76.1383, 145.415, 284.127, 561.572", \
            "26.7615, 33.4527, 47.7835, 79.1254, 145.914, 284.18, 561.543", \
            "40.0545, 48.8884, 62.9888, 90.746, 152.672, 285.477, 561.609", \
            "61.196, 73.7198, 92.9099, 122.342, 177.162, 299.815, 564.623", \
            "94.1774, 112.884, 140.381, 180.795, 240.926, 349.434, 594.037", \
            "144.388, 173.112, 214.423, 273.251, 356.308, 478.126, 695.145" \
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
        racorr_cell_rise_t0 : -0.5926043825;
        racorr_cell_rise_a : 18.66676009;
        racorr_cell_rise_mu : 0.2442109599;
        racorr_cell_rise_sigma : 0.01114746893;
        racorr_rise_transition_t0 : 7.933388373;
        racorr_rise_transition_a : 4.158903279;
        racorr_rise_transition_mu : 0.4344535933;
        racorr_rise_transition_sigma : 0.01220357356;
        racorr_cell_fall_t0 : 5.825789515;
        racorr_cell_fall_a : 13.01946992;
        racorr_cell_fall_mu : 0.3286322574;
        racorr_cell_fall_sigma : 0.01110236205;
        racorr_fall_transition_t0 : 7.533388573;
        racorr_fall_transition_a : 3.151999183;
        racorr_fall_transition_mu : 0.4385387688;
        racorr_fall_transition_sigma : 0.01200378682;
        cell_rise (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "18.3343, 21.048, 26.054, 35.7509, 55.3614, 95.1858, 174.84", \
            "20.0041, 22.7174, 27.7203, 37.4135, 56.8788, 96.3756, 175.97", \
            "23.4383, 26.1273, 31.1051, 40.8143, 60.3515, 99.4403, 177.958", \
            "30.3851, 33.0409, 37.9321, 47.4338, 66.5141, 105.192, 183.368", \
            "42.2325, 44.9717, 49.874, 59.2028, 77.872, 116.038, 193.996", \
            "60.6243, 63.5881, 68.5952, 77.7921, 96.1025, 133.213, 209.383", \
            "89.0256, 92.5399, 98.0024, 107.298, 125.189, 161.303, 235.254" \
          );
        }
        rise_transition (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.6508, 15.735, 26.0689, 47.0658, 89.322, 174.285, 344.354", \
            "10.6582, 15.7417, 26.0773, 47.0658, 89.3573, 174.244, 344.365", \
            "10.6878, 15.7628, 26.0996, 47.0374, 89.3258, 174.26, 344.31", \
            "11.0738, 16.0653, 26.2853, 47.1778, 89.4071, 174.345, 344.253", \
            "12.2706, 17.0963, 27.1281, 47.7575, 89.7259, 174.421, 344.373", \
            "14.4984, 18.869, 28.4358, 48.68, 90.4084, 174.902, 344.743", \
            "19.2152, 22.9222, 31.2144, 50.4106, 91.5622, 175.696, 345.232" \
          );
        }
        cell_fall (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "19.7502, 22.2991, 26.7391, 34.9417, 51.3413, 84.8086, 152.091", \
            "21.399, 23.9517, 28.3971, 36.6213, 52.8682, 86.022, 153.337", \
            "24.8562, 27.396, 31.838, 40.081, 56.4569, 89.5074, 156.138", \
            "31.9652, 34.4931, 38.9124, 47.1058, 63.2333, 95.8604, 161.336", \
            "44.4871, 47.1528, 51.6617, 59.7532, 75.5494, 107.674, 172.972", \
            "63.4763, 66.4485, 71.2652, 79.498, 95.1212, 126.413, 190.649", \
            "92.0151, 95.5507, 101.001, 109.693, 125.222, 155.744, 218.11" \
          );
        }
        fall_transition (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.60766, 13.5379, 21.4983, 37.6335, 70.3476, 136.192, 268.414", \
            "9.62139, 13.54, 21.5155, 37.6147, 70.3338, 136.232, 268.436", \
            "9.65691, 13.5878, 21.5143, 37.6266, 70.3189, 136.169, 268.383", \
            "9.86765, 13.7724, 21.6873, 37.7672, 70.3704, 136.289, 268.506", \
            "11.411, 15.1856, 22.8407, 38.5856, 70.9335, 136.477, 268.595", \
            "14.0611, 17.5117, 24.6765, 40.0312, 72.0349, 137.28, 269.05", \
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
