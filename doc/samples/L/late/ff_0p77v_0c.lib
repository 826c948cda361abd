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
    index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
  }
  lu_table_template (delay_template_7x7_2) {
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
            "7.63602, 10.2493, 15.3061, 25.1937, 44.8194, 84.0953, 162.554", \
            "8.73753, 11.3045, 16.3671, 26.3029, 45.8831, 84.9878, 163.848", \
            "11.1996, 13.8286, 18.7786, 28.6827, 48.3277, 87.679, 166.059", \
            "15.0863, 18.3447, 24.0113, 33.7872, 53.3626, 92.3753, 170.649", \
            "22.0051, 25.831, 32.6188, 44.2217, 63.8737, 102.728, 180.926", \
            "34.3835, 39.0924, 47.2148, 61.136, 84.6522, 123.972, 201.582", \
            "56.6411, 62.7845, 73.0692, 89.895, 118.152, 165.536, 244.33", \
            "97.523, 105.62, 119.091, 140.673, 175.274, 232.204, 327.374" \
          );
        }
        rise_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.9664, 18.4775, 29.4771, 51.4936, 95.5007, 183.57, 359.678", \
            "13.5959, 18.7413, 29.4473, 51.4768, 95.5101, 183.528, 359.652", \
            "15.6524, 20.4266, 30.5796, 51.7751, 95.5265, 183.546, 359.669", \
            "20.0095, 24.5918, 34.1176, 54.2103, 96.3948, 183.546, 359.684", \
            "25.0812, 30.7667, 42.4935, 61.4896, 101.658, 185.663, 359.696", \
            "36.9642, 42.4906, 53.1908, 76.4806, 116.231, 196.504, 364.082", \
            "59.8483, 66.5326, 78.6748, 98.959, 145.79, 225.652, 385.764", \
            "104.958, 111.108, 125.007, 149.879, 194.241, 280.539, 443.846" \
          );
        }
        cell_fall (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.01672, 6.33197, 8.84934, 13.7548, 23.5255, 43.2565, 82.6392", \
            "6.29938, 7.62367, 10.1792, 15.1369, 24.8341, 44.3393, 83.9346", \
            "8.09684, 9.91349, 12.8395, 17.862, 27.6579, 46.9612, 86.7449", \
            "10.5911, 13.0278, 16.9931, 23.1719, 33.2013, 52.7147, 91.8996", \
            "14.0959, 17.378, 22.7184, 31.0768, 43.7677, 63.8994, 103.22", \
            "18.9873, 23.4509, 30.6947, 41.9916, 59.1809, 84.9478, 125.426", \
            "25.8325, 31.9058, 41.7734, 57.1542, 80.4961, 115.411, 167.37", \
            "35.5296, 43.7835, 57.1729, 78.1439, 109.95, 157.479, 227.964" \
          );
        }
        fall_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.27555, 7.7988, 12.9728, 23.2915, 43.8694, 85.2227, 167.476", \
            "6.01908, 8.35721, 13.239, 23.2931, 43.9315, 85.1056, 167.424", \
            "8.23328, 10.3944, 14.7562, 24.2732, 44.2156, 85.2035, 167.532", \
            "12.1953, 14.6692, 19.0555, 27.667, 46.5522, 86.0244, 167.517", \
            "19.7931, 22.7372, 27.7452, 36.2991, 53.7261, 91.0847, 169.275", \
            "33.3506, 37.3006, 43.7463, 54.0769, 70.9709, 105.916, 179.319", \
            "57.7166, 63.3233, 72.1393, 85.6694, 106.888, 140.656, 209.443", \
            "103.507, 110.508, 122.802, 141.506, 169.534, 212.034, 282.803" \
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
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        racorr_cell_rise_t0 : -18.24566573;
        racorr_cell_rise_a : 59.18507698;
        racorr_cell_rise_mu : -0.5804898528;
        racorr_cell_rise_sigma : 0.0128501999;
        racorr_rise_transition_t0 : 15.31133374;
        racorr_rise_transition_a : 0.8839530833;
        racorr_rise_transition_mu : 0.5267190614;
        racorr_rise_transition_sigma : 0.01215695228;
        racorr_cell_fall_t0 : -636.8025784;
        racorr_cell_fall_a : 13490.33853;
        racorr_cell_fall_mu : -19.63560447;
        racorr_cell_fall_sigma : 0.01374587889;
        racorr_fall_transition_t0 : 15.81056043;
        racorr_fall_transition_a : 0.09715703704;
        racorr_fall_transition_mu : 0.6448685149;
        racorr_fall_transition_sigma : 0.01310527034;
        cell_rise (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "4.61065, 6.47542, 10.1024, 17.2159, 31.4618, 60.2181, 117.696", \
            "5.98695, 7.8601, 11.507, 18.6773, 32.8342, 61.2718, 118.767", \
            "8.06783, 10.5122, 14.367, 21.5695, 35.8306, 64.0666, 120.878", \
            "11.3473, 14.518, 19.5613, 27.3674, 41.6881, 70.1216, 126.508", \
            "16.7669, 20.8465, 27.4055, 37.659, 53.3813, 81.9047, 138.636", \
            "26.0065, 31.3345, 39.8049, 53.1501, 73.8496, 105.357, 162.405", \
            "42.1545, 49.2513, 60.391, 77.6863, 104.648, 146.233, 209.39" \
          );
        }
        rise_transition (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "5.92037, 9.80353, 17.8932, 34.1501, 66.6559, 131.654, 261.761", \
            "6.83872, 10.4585, 18.1884, 34.1483, 66.6844, 131.691, 261.704", \
            "9.22141, 12.4203, 19.5856, 34.9239, 66.7943, 131.736, 261.72", \
            "12.439, 16.7972, 23.6269, 37.9097, 68.3517, 132.127, 261.751", \
            "19.256, 23.1265, 32.0501, 45.9829, 74.5395, 135.436, 262.7", \
            "31.2125, 36.7562, 44.5068, 62.3763, 90.7433, 147.783, 269.652", \
            "53.3305, 60.1715, 71.6921, 87.3265, 123.484, 180.02, 294.334" \
          );
        }
        cell_fall (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "4.29663, 5.97363, 9.2182, 15.6008, 28.411, 54.2267, 105.893", \
            "5.46501, 7.24659, 10.5238, 16.9547, 29.6688, 55.2467, 106.874", \
            "7.04204, 9.44073, 13.1456, 19.6312, 32.4293, 57.8017, 108.907", \
            "9.25935, 12.4282, 17.3829, 24.9367, 37.8248, 63.365, 114.051", \
            "12.4208, 16.6046, 23.1785, 33.2677, 48.4941, 74.2244, 125.159", \
            "16.9874, 22.5311, 31.2275, 44.6589, 65.0306, 95.5982, 147.046", \
            "23.7404, 31.0996, 42.646, 60.4571, 87.6187, 128.582, 189.822" \
          );
        }
        fall_transition (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "5.01651, 8.22175, 14.9432, 28.5305, 55.753, 110.185, 219.006", \
            "6.08753, 8.97685, 15.3222, 28.598, 55.7263, 110.173, 219.038", \
            "8.25095, 11.1909, 16.9427, 29.5459, 56.0093, 110.141, 219.036", \
            "11.6729, 15.15, 21.2579, 32.8504, 58.0261, 110.758, 219.038", \
            "18.9085, 22.8615, 29.516, 41.3917, 64.7921, 114.962, 220.108", \
            "31.2591, 36.306, 44.4881, 57.9226, 81.7017, 128.933, 228.35", \
            "53.8811, 60.4771, 71.1525, 87.8137, 114.831, 162.306, 256.634" \
          );
        }
      }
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
        cell_rise (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.1423, 12.7274, 15.6116, 21.0892, 31.9673, 53.9182, 98.0683", \
            "12.4708, 14.0389, 16.8978, 22.3616, 33.2252, 55.0302, 98.7927", \
            "15.1571, 16.6938, 19.5029, 24.8686, 35.5362, 57.0469, 100.443", \
            "19.3796, 20.9448, 23.7635, 29.0684, 39.5519, 60.7823, 103.791", \
            "25.7732, 27.4107, 30.2576, 35.4903, 45.8228, 66.6437, 109", \
            "35.7857, 37.5564, 40.5587, 45.8282, 56.0116, 76.445, 118.011", \
            "51.9799, 53.9445, 57.264, 62.8383, 73.1114, 93.4903, 134.409" \
          );
        }
        rise_transition (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.52605, 9.39279, 15.292, 27.3663, 51.788, 100.892, 199.397", \
            "6.51685, 9.39959, 15.3082, 27.3666, 51.7747, 100.907, 199.368", \
            "6.83296, 9.65795, 15.4795, 27.4524, 51.8341, 100.94, 199.348", \
            "7.36813, 10.1589, 15.9393, 27.7873, 52.0518, 101.047, 199.399", \
            "8.45194, 11.0043, 16.5758, 28.2708, 52.3824, 101.282, 199.568", \
            "10.404, 12.7476, 18.1045, 29.4427, 53.1085, 101.749, 199.893", \
            "13.9468, 16.3548, 21.3916, 32.2728, 55.5682, 103.472, 201.076" \
          );
        }
        cell_fall (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.4744, 13.0414, 15.7726, 20.7708, 30.5277, 50.2585, 90.0177", \
            "12.9019, 14.4564, 17.1767, 22.18, 31.9534, 51.5784, 91.0987", \
            "15.8735, 17.4046, 20.0969, 25.0443, 34.6893, 54.0568, 93.0193", \
            "20.9083, 22.499, 25.2466, 30.1676, 39.6646, 58.7811, 97.4677", \
            "29.0379, 30.7205, 33.5652, 38.5373, 47.9608, 66.7529, 104.94", \
            "42.9744, 44.7936, 47.8367, 52.9598, 62.3422, 80.8244, 118.285", \
            "67.5869, 69.6112, 73.0005, 78.5849, 88.2948, 106.821, 143.733" \
          );
        }
        fall_transition (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.02023, 8.41282, 13.3048, 23.3078, 43.6205, 84.6442, 167.021", \
            "6.00421, 8.41837, 13.3209, 23.2956, 43.6069, 84.6344, 167.016", \
            "6.25383, 8.62437, 13.4501, 23.3884, 43.6616, 84.676, 167.046", \
            "6.99023, 9.29397, 14.0546, 23.8381, 43.9481, 84.7645, 167.113", \
            "8.45898, 10.5081, 14.936, 24.4761, 44.4378, 85.1359, 167.25", \
            "10.6947, 12.5565, 16.3106, 25.7747, 45.2669, 85.6724, 167.599", \
            "14.3102, 16.1549, 20.0728, 28.8684, 47.9024, 87.4478, 168.668" \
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
