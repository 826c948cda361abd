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
            "8.71141, 11.258, 16.2324, 26.0209, 45.7037, 85.4109, 164.736", \
            "10.3796, 12.9536, 17.9845, 27.8724, 47.4276, 86.7501, 166.026", \
            "13.8374, 16.4135, 21.4783, 31.4483, 51.136, 90.1944, 168.777", \
            "20.1221, 23.312, 28.5284, 38.5438, 58.3684, 97.6681, 175.747", \
            "29.5652, 34.2863, 41.675, 52.7595, 72.6799, 112.212, 190.726", \
            "43.6138, 50.6578, 61.6837, 77.9375, 101.198, 140.911, 219.869", \
            "64.9949, 75.1557, 91.4547, 115.752, 150.142, 198.026, 277.427", \
            "99.4666, 113.425, 136.499, 172.061, 223.423, 294.396, 391.617" \
          );
        }
        rise_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.9904, 16.306, 26.9668, 48.2906, 90.9207, 176.115, 346.605", \
            "11.1116, 16.3203, 26.9611, 48.2823, 90.9285, 176.16, 346.557", \
            "12.4369, 17.257, 27.332, 48.3004, 90.9281, 176.183, 346.577", \
            "16.8012, 20.796, 29.9827, 49.6665, 91.1317, 176.178, 346.611", \
            "24.9669, 29.8884, 38.0223, 55.7616, 94.4865, 176.857, 346.696", \
            "37.8824, 44.9796, 55.9278, 72.6823, 107.44, 184.231, 348.135", \
            "57.2707, 67.9862, 84.1437, 107.766, 142.323, 210.822, 363.491", \
            "85.7982, 102.142, 126.827, 162.084, 211.298, 281.589, 417.869" \
          );
        }
        cell_fall (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.77746, 10.1815, 14.9019, 24.3398, 43.3854, 81.4111, 157.386", \
            "9.1211, 11.5295, 16.2929, 25.762, 44.5932, 82.2429, 158.44", \
            "11.6761, 14.1339, 18.8558, 28.3075, 47.1943, 84.7496, 161.17", \
            "15.8556, 18.8774, 24.0797, 33.4488, 52.2309, 89.9083, 164.993", \
            "22.2551, 26.44, 33.0858, 43.8456, 62.6287, 100.033, 175.287", \
            "31.3111, 37.5832, 47.1343, 61.3513, 83.3743, 121.013, 195.681", \
            "44.0387, 53.4085, 67.6442, 88.2772, 117.811, 162.437, 237.739", \
            "63.4434, 76.6965, 97.3239, 127.639, 170.5, 230.733, 320.577" \
          );
        }
        fall_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.93293, 13.7338, 23.3238, 42.5404, 80.9386, 157.744, 311.361", \
            "9.11554, 13.8013, 23.3418, 42.5249, 80.9477, 157.74, 311.377", \
            "10.0857, 14.5833, 23.841, 42.6801, 80.9471, 157.764, 311.39", \
            "12.7651, 17.2161, 25.7662, 43.9875, 81.4871, 157.78, 311.3", \
            "17.9452, 22.6216, 31.5659, 48.4979, 84.4426, 159.033, 311.246", \
            "27.8309, 33.0663, 42.789, 60.6487, 94.2699, 165.425, 314.295", \
            "44.6069, 51.6792, 63.7362, 83.5733, 119.039, 185.684, 327.557", \
            "72.9008, 83.3778, 99.6083, 124.983, 165.363, 235.742, 369.15" \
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
            "7.8505, 10.516, 15.5968, 25.4713, 45.2222, 84.8851, 164.229", \
            "9.42178, 12.0967, 17.2506, 27.2495, 46.8816, 86.2836, 165.565", \
            "12.8186, 15.451, 20.6205, 30.7202, 50.5225, 89.6864, 168.237", \
            "18.4444, 22.0538, 27.5528, 37.6778, 57.6376, 97.0673, 175.257", \
            "26.8182, 32.1857, 40.2007, 51.7628, 71.806, 111.483, 190.11", \
            "39.2652, 47.2593, 59.2481, 76.3188, 100.191, 140.045, 219.13", \
            "58.412, 69.8655, 87.5401, 113.087, 148.43, 196.984, 276.548", \
            "89.6027, 105.323, 130.343, 167.721, 220.59, 292.63, 390.543" \
          );
        }
        rise_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.40222, 14.7179, 25.3745, 46.6651, 89.2606, 174.47, 344.842", \
            "9.51119, 14.7279, 25.3645, 46.6808, 89.2662, 174.446, 344.843", \
            "11.0319, 15.6956, 25.7056, 46.6645, 89.2872, 174.477, 344.811", \
            "15.7264, 19.4639, 28.4542, 48.0393, 89.4435, 174.519, 344.841", \
            "23.7166, 28.8369, 36.7833, 54.2172, 92.7358, 175.155, 344.954", \
            "36.1227, 43.595, 54.795, 71.6003, 105.842, 182.458, 346.315", \
            "54.6238, 65.9412, 82.6577, 106.547, 141.248, 209.227, 361.731", \
            "82.088, 99.1488, 124.723, 160.494, 210.103, 280.427, 416.266" \
          );
        }
        cell_fall (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.57734, 10.0603, 14.8571, 24.276, 43.1746, 81.2682, 157.388", \
            "9.02136, 11.5396, 16.4081, 25.9256, 44.7096, 82.4374, 158.558", \
            "12.0521, 14.6154, 19.5199, 29.1318, 48.0641, 85.5726, 160.962", \
            "16.6433, 20.2858, 25.866, 35.5165, 54.5791, 92.3372, 167.282", \
            "23.3012, 28.5469, 36.5448, 48.3262, 67.5243, 105.495, 180.897", \
            "32.8768, 40.4351, 52.0077, 68.928, 93.1503, 131.554, 207.307", \
            "46.9727, 57.6213, 74.2095, 98.6991, 133.591, 182.768, 259.597", \
            "68.4988, 83.2362, 106.481, 141.434, 191.946, 262.869, 361.958" \
          );
        }
        fall_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.94383, 13.7307, 23.3249, 42.5409, 80.9363, 157.706, 311.357", \
            "9.15261, 13.7522, 23.3446, 42.523, 80.9468, 157.741, 311.395", \
            "11.0394, 14.978, 23.8867, 42.583, 80.9525, 157.762, 311.34", \
            "15.3054, 19.4242, 26.929, 44.3084, 81.213, 157.759, 311.357", \
            "21.5597, 26.8069, 35.6727, 50.9811, 85.2138, 158.689, 311.433", \
            "32.2503, 39.0883, 50.1101, 68.067, 99.2078, 167.253, 313.71", \
            "49.2277, 58.996, 73.93, 96.8932, 133.064, 195.746, 331.342", \
            "76.1881, 90.789, 111.989, 143.626, 190.411, 263.171, 388.768" \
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
            "11.3747, 16.2377, 25.8588, 45.0197, 83.3724, 160.504, 314.624", \
            "12.8037, 17.6725, 27.3367, 46.5409, 84.8553, 161.396, 315.779", \
            "15.5555, 20.3719, 30.0073, 49.2575, 87.6405, 164.22, 318.955", \
            "20.6692, 25.8594, 35.3692, 54.4959, 92.881, 169.6, 322.672", \
            "28.5432, 35.2632, 46.2156, 65.2866, 103.384, 180.019, 333.325", \
            "39.8803, 49.488, 64.1137, 86.7983, 125.086, 201.094, 354.232", \
            "56.0368, 69.9248, 90.9287, 121.627, 167.88, 244.654, 396.52", \
            "81.4476, 100.258, 129.83, 173.675, 236.626, 330.109, 483.83", \
            "123.128, 148.29, 188.311, 249.686, 339.364, 466.682, 654.474" \
          );
        }
        rise_transition (delay_template_9x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "16.2231, 26.2628, 46.3514, 86.5184, 166.888, 327.612, 649.026", \
            "16.2427, 26.2636, 46.3461, 86.5332, 166.871, 327.615, 649.079", \
            "17.0695, 26.7203, 46.4194, 86.5325, 166.894, 327.604, 649.054", \
            "19.8713, 28.9188, 47.8599, 86.9856, 166.876, 327.597, 649.065", \
            "26.4124, 35.5726, 52.9884, 90.3257, 168.101, 327.594, 648.981", \
            "38.2433, 48.264, 66.7886, 101.471, 175.384, 330.447, 649.078", \
            "59.6511, 71.9827, 92.6238, 129.364, 198.469, 345.601, 654.933", \
            "93.9375, 111.566, 138.626, 181.164, 254.576, 392.5, 685.888", \
            "144.765, 171.871, 212.222, 270.637, 358.132, 504.915, 780.762" \
          );
        }
        cell_fall (delay_template_9x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.8772, 16.3962, 25.2679, 42.8396, 78.1248, 149.207, 291.146", \
            "13.5824, 18.1427, 27.0842, 44.7566, 79.8408, 150.402, 292.456", \
            "17.0891, 21.6776, 30.681, 48.4614, 83.7416, 153.895, 294.972", \
            "24.2382, 28.8735, 37.905, 55.7628, 91.208, 161.694, 301.998", \
            "36.2417, 42.6184, 52.481, 70.369, 105.92, 176.69, 317.586", \
            "55.007, 64.3942, 78.7037, 99.6879, 135.293, 206.231, 347.63", \
            "84.6349, 98.4759, 119.627, 150.37, 193.957, 265.141, 406.835", \
            "132.707, 152.77, 183.908, 229.422, 293.409, 382.394, 524.803", \
            "214.215, 242.421, 287.16, 353.754, 448.479, 579.294, 759.138" \
          );
        }
        fall_transition (delay_template_9x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "15.3036, 23.9835, 41.3389, 76.0328, 145.419, 284.132, 561.512", \
            "15.3134, 23.9846, 41.3351, 76.0413, 145.43, 284.117, 561.574", \
            "15.9345, 24.2168, 41.3363, 76.0436, 145.427, 284.166, 561.512", \
            "18.7233, 26.3996, 42.4393, 76.1448, 145.415, 284.127, 561.572", \
            "26.7615, 33.4326, 47.7835, 79.1419, 145.914, 284.181, 561.543", \
            "40.0562, 48.8874, 63.0088, 90.8179, 152.766, 285.531, 561.61", \
            "61.196, 73.7275, 92.9099, 122.391, 177.162, 299.975, 564.623", \
            "94.3735, 112.956, 140.377, 180.818, 240.979, 349.594, 594.49", \
            "144.388, 173.501, 214.423, 273.213, 356.308, 478.078, 695.145" \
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
            "18.3343, 21.0552, 26.054, 35.751, 55.3614, 95.2009, 174.84", \
            "20.0011, 22.7199, 27.7182, 37.4159, 56.8935, 96.4261, 175.982", \
            "23.4383, 26.1329, 31.1051, 40.8134, 60.3515, 99.4684, 177.958", \
            "30.3868, 33.0453, 37.9326, 47.4321, 66.5642, 105.364, 183.617", \
            "42.2325, 44.9728, 49.874, 59.2043, 77.872, 116.059, 193.996", \
            "60.6384, 63.607, 68.6114, 77.8412, 96.1251, 133.214, 209.428", \
            "89.0256, 92.5407, 98.0024, 107.308, 125.189, 161.329, 235.254" \
          );
        }
        rise_transition (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.6508, 15.7391, 26.0689, 47.0665, 89.322, 174.285, 344.354", \
            "10.6597, 15.7451, 26.0772, 47.0661, 89.3576, 174.244, 344.365", \
            "10.6878, 15.7664, 26.0996, 47.0364, 89.3258, 174.259, 344.31", \
            "11.1056, 16.0745, 26.277, 47.1757, 89.4081, 174.344, 344.253", \
            "12.2706, 17.0993, 27.1281, 47.7598, 89.7259, 174.42, 344.373", \
            "14.4221, 18.8639, 28.4897, 48.7149, 90.4132, 174.898, 344.744", \
            "19.2152, 22.8576, 31.2144, 50.5495, 91.5622, 175.696, 345.232" \
          );
        }
        cell_fall (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "19.7502, 22.3057, 26.7391, 34.9433, 51.3413, 84.8273, 152.091", \
            "21.3962, 23.9535, 28.3944, 36.6217, 52.8738, 86.0718, 153.352", \
            "24.8562, 27.4011, 31.838, 40.0833, 56.4569, 89.5385, 156.138", \
            "31.9668, 34.4962, 38.9136, 47.1067, 63.2565, 95.9504, 161.477", \
            "44.4871, 47.1538, 51.6617, 59.7553, 75.5494, 107.659, 172.972", \
            "63.5061, 66.4821, 71.2978, 79.5587, 95.1597, 126.441, 190.666", \
            "92.0151, 95.5497, 101.001, 109.706, 125.222, 155.759, 218.11" \
          );
        }
        fall_transition (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.60766, 13.5381, 21.4983, 37.6379, 70.3476, 136.191, 268.414", \
            "9.62231, 13.5396, 21.5147, 37.616, 70.3303, 136.232, 268.436", \
            "9.65691, 13.5877, 21.5143, 37.6289, 70.3189, 136.168, 268.383", \
            "9.90352, 13.7729, 21.6824, 37.7659, 70.3595, 136.289, 268.506", \
            "11.411, 15.1848, 22.8407, 38.5688, 70.9335, 136.475, 268.595", \
            "14.0728, 17.4729, 24.8517, 40.2232, 72.0723, 137.304, 269.04", \
            "19.2507, 22.5001, 28.6632, 42.8761, 73.918, 138.58, 269.883" \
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
