library (racorr_L_late_ff_0p77v_0c) {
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
  voltage_map (VDD, 0.77);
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
  nom_temperature : 0;
  nom_voltage : 0.77;
  operating_conditions (PVT_0P77V_0C) {
    process : 1;
    temperature : 0;
    voltage : 0.77;
  }
  default_operating_conditions : PVT_0P77V_0C;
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
    cell_leakage_power : 122.872;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 367.751;
      when : "(!A * !B * !C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 163.172;
      when : "(A * !B * !C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 155.119;
      when : "(!A * B * !C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 40.8806;
      when : "(A * B * !C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 151.617;
      when : "(!A * !B * C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 40.618;
      when : "(A * !B * C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 40.443;
      when : "(!A * B * C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 23.3729;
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
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        racorr_cell_rise_t0 : -1556.083234;
        racorr_cell_rise_a : 18999.72269;
        racorr_cell_rise_mu : -10.85469461;
        racorr_cell_rise_sigma : 0.0101071418;
        racorr_rise_transition_t0 : 34.78295736;
        racorr_rise_transition_a : 1.347070526;
        racorr_rise_transition_mu : 0.5686156487;
        racorr_rise_transition_sigma : 0.008893260598;
        racorr_cell_fall_t0 : -377.4191002;
        racorr_cell_fall_a : 1509.585402;
        racorr_cell_fall_mu : -2.627931422;
        racorr_cell_fall_sigma : 0.01477392076;
        racorr_fall_transition_t0 : 26.17931154;
        racorr_fall_transition_a : 0.03434150593;
        racorr_fall_transition_mu : 0.7164800855;
        racorr_fall_transition_sigma : 0.01052982359;
        cell_rise (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.63602, 10.2494, 15.3061, 25.193, 44.8194, 84.0958, 162.554", \
            "8.74011, 11.3074, 16.3685, 26.3028, 45.8817, 84.9703, 163.871", \
            "11.1996, 13.8294, 18.7786, 28.6842, 48.3277, 87.6886, 166.059", \
            "15.0861, 18.3469, 24.0187, 33.7988, 53.3672, 92.3808, 170.663", \
            "22.0051, 25.8337, 32.6188, 44.2297, 63.8737, 102.733, 180.926", \
            "34.3947, 39.126, 47.23, 61.1368, 84.6765, 124.022, 201.599", \
            "56.6411, 62.7932, 73.0692, 89.9239, 118.152, 165.577, 244.33", \
            "97.523, 105.627, 119.091, 140.712, 175.274, 232.203, 327.374" \
          );
        }
        rise_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.9664, 18.4785, 29.4771, 51.4969, 95.5007, 183.569, 359.678", \
            "13.6201, 18.7545, 29.4542, 51.4888, 95.508, 183.53, 359.662", \
            "15.6524, 20.4304, 30.5796, 51.7832, 95.5265, 183.544, 359.669", \
            "20.1995, 24.7093, 34.121, 54.263, 96.4091, 183.579, 359.69", \
            "25.0812, 30.9591, 42.4935, 61.4868, 101.658, 185.686, 359.696", \
            "37.185, 42.9138, 53.2058, 76.8112, 116.317, 196.53, 364.163", \
            "59.8483, 66.5256, 78.6748, 99.4052, 145.79, 225.693, 385.764", \
            "104.958, 111.13, 125.007, 150.667, 194.241, 284.506, 443.846" \
          );
        }
        cell_fall (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.01672, 6.33198, 8.84934, 13.7548, 23.5255, 43.2565, 82.6392", \
            "6.2998, 7.62398, 10.1794, 15.137, 24.8341, 44.3232, 83.9349", \
            "8.09684, 9.91361, 12.8395, 17.8621, 27.6579, 46.9613, 86.7449", \
            "10.5921, 13.0273, 16.9942, 23.1734, 33.2018, 52.7152, 91.8999", \
            "14.0959, 17.3774, 22.7184, 31.0775, 43.7677, 63.9, 103.22", \
            "18.9871, 23.4499, 30.6937, 41.9903, 59.1821, 84.9536, 125.428", \
            "25.8325, 31.8962, 41.7734, 57.1529, 80.4961, 115.41, 167.37", \
            "35.5296, 43.7832, 57.1729, 78.1421, 109.95, 157.474, 227.964" \
          );
        }
        fall_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.27555, 7.79923, 12.9728, 23.2915, 43.8694, 85.2227, 167.476", \
            "6.0111, 8.35556, 13.2569, 23.2951, 43.9317, 85.1032, 167.424", \
            "8.23328, 10.5052, 14.7562, 24.2764, 44.2156, 85.2039, 167.532", \
            "12.2591, 14.6374, 19.1287, 27.6971, 46.5868, 86.0457, 167.517", \
            "19.7931, 22.7333, 27.7452, 36.7111, 53.7261, 91.1536, 169.275", \
            "33.3497, 37.3259, 43.7479, 54.1654, 72.0614, 105.996, 179.334", \
            "57.7166, 63.326, 72.1393, 85.6461, 106.888, 142.751, 209.443", \
            "103.507, 110.518, 122.802, 141.481, 169.534, 212.055, 282.803" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.585031;
      rise_capacitance : 0.585305;
      fall_capacitance : 0.584757;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.532501;
      rise_capacitance : 0.532142;
      fall_capacitance : 0.532861;
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.545392;
      rise_capacitance : 0.544974;
      fall_capacitance : 0.545809;
    }
  }
  cell (INVx1_ASAP7_75t_L) {
    area : 0.04374;
    cell_leakage_power : 174.29;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 186.02;
      when : "(!A)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 162.56;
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
      capacitance : 0.705919;
      rise_capacitance : 0.705855;
      fall_capacitance : 0.705984;
    }
  }
  cell (NAND2xp5_ASAP7_75t_L) {
    area : 0.05832;
    cell_leakage_power : 165.186;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 78.785;
      when : "(!A * !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 185.933;
      when : "(A * !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 179.28;
      when : "(!A * B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 216.746;
      when : "(A * B)";
      related_pg_pin : VDD;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "(!A) + (!B)";
      max_capacitance : 23.04;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.561608;
      rise_capacitance : 0.566239;
      fall_capacitance : 0.556978;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.591522;
      rise_capacitance : 0.591316;
      fall_capacitance : 0.591729;
    }
  }
  cell (NOR2xp33_ASAP7_75t_L) {
    area : 0.05832;
    cell_leakage_power : 90.8654;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 124.393;
      when : "(!A * !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 103.208;
      when : "(A * !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 108.723;
      when : "(!A * B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 27.137;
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
      capacitance : 0.373567;
      rise_capacitance : 0.37307;
      fall_capacitance : 0.374064;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.401141;
      rise_capacitance : 0.401222;
      fall_capacitance : 0.40106;
    }
  }
  cell (HB1xp67_ASAP7_75t_L) {
    area : 0.05832;
    cell_leakage_power : 175.078;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 171.926;
      when : "(!A)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 178.229;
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
        racorr_cell_rise_t0 : -63.84915067;
        racorr_cell_rise_a : 164.4931606;
        racorr_cell_rise_mu : -0.9914693496;
        racorr_cell_rise_sigma : 0.01511799191;
        racorr_rise_transition_t0 : 9.155881811;
        racorr_rise_transition_a : 1.55813526;
        racorr_rise_transition_mu : 0.476692809;
        racorr_rise_transition_sigma : 0.01563634465;
        racorr_cell_fall_t0 : -34.72659288;
        racorr_cell_fall_a : 78.97129971;
        racorr_cell_fall_mu : -0.4460661022;
        racorr_cell_fall_sigma : 0.01435113768;
        racorr_fall_transition_t0 : 9.964213303;
        racorr_fall_transition_a : 0.6693222905;
        racorr_fall_transition_mu : 0.5288624497;
        racorr_fall_transition_sigma : 0.01637556837;
        cell_rise (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.1423, 12.7299, 15.6116, 21.0891, 31.9673, 53.9304, 98.0683", \
            "12.4713, 14.0402, 16.8988, 22.3639, 33.2388, 55.0625, 98.7981", \
            "15.1571, 16.6943, 19.5029, 24.8676, 35.5362, 57.0601, 100.443", \
            "19.3855, 20.9544, 23.7726, 29.0867, 39.5593, 60.7839, 103.842", \
            "25.7732, 27.4114, 30.2576, 35.4927, 45.8228, 66.6384, 109", \
            "35.7765, 37.5483, 40.5495, 45.8285, 56.0035, 76.4669, 117.995", \
            "51.9799, 53.945, 57.264, 62.8448, 73.1114, 93.495, 134.409" \
          );
        }
        rise_transition (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.52605, 9.39335, 15.292, 27.3675, 51.788, 100.892, 199.397", \
            "6.53827, 9.40826, 15.3075, 27.3666, 51.7747, 100.907, 199.368", \
            "6.83296, 9.65753, 15.4795, 27.4553, 51.8341, 100.94, 199.348", \
            "7.38774, 10.1679, 15.9355, 27.7853, 52.0506, 101.047, 199.4", \
            "8.45194, 11.03, 16.5758, 28.2718, 52.3824, 101.28, 199.568", \
            "10.4547, 12.7306, 18.103, 29.4277, 53.1362, 101.75, 199.907", \
            "13.9468, 16.2736, 21.3916, 32.3215, 55.5682, 103.491, 201.076" \
          );
        }
        cell_fall (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.4744, 13.0435, 15.7726, 20.7719, 30.5277, 50.2685, 90.0177", \
            "12.9029, 14.4581, 17.1778, 22.182, 31.9641, 51.6054, 91.0946", \
            "15.8735, 17.4052, 20.0969, 25.0448, 34.6893, 54.0609, 93.0193", \
            "20.9178, 22.5116, 25.2587, 30.187, 39.676, 58.7867, 97.5186", \
            "29.0379, 30.7204, 33.5652, 38.5398, 47.9608, 66.7436, 104.94", \
            "42.9688, 44.7883, 47.8305, 52.9612, 62.3386, 80.8398, 118.264", \
            "67.5869, 69.6114, 73.0005, 78.5866, 88.2948, 106.825, 143.733" \
          );
        }
        fall_transition (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.02023, 8.41274, 13.3048, 23.3106, 43.6205, 84.6449, 167.021", \
            "6.0036, 8.42105, 13.318, 23.2968, 43.6068, 84.6343, 167.016", \
            "6.25383, 8.62932, 13.4501, 23.3907, 43.6616, 84.676, 167.046", \
            "7.01894, 9.30208, 14.0704, 23.844, 43.9483, 84.7667, 167.112", \
            "8.45898, 10.5226, 14.936, 24.4994, 44.4378, 85.1369, 167.25", \
            "10.6643, 12.6473, 16.6802, 25.7741, 45.2694, 85.6897, 167.615", \
            "14.3102, 16.1668, 20.0728, 29.0467, 47.9024, 87.436, 168.668" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.344106;
      rise_capacitance : 0.343955;
      fall_capacitance : 0.344258;
    }
  }
}
