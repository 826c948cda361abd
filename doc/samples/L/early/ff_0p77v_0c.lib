library (racorr_L_early_ff_0p77v_0c) {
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
  lu_table_template (delay_template_7x7_0) {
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
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        racorr_cell_rise_t0 : -596.4859668;
        racorr_cell_rise_a : 11952.41818;
        racorr_cell_rise_mu : -18.47745169;
        racorr_cell_rise_sigma : 0.01537231352;
        racorr_rise_transition_t0 : 14.19109582;
        racorr_rise_transition_a : 0.2862113785;
        racorr_rise_transition_mu : 0.6089641057;
        racorr_rise_transition_sigma : 0.0134563529;
        racorr_cell_fall_t0 : -194.9662269;
        racorr_cell_fall_a : 1382.167331;
        racorr_cell_fall_mu : -5.548926194;
        racorr_cell_fall_sigma : 0.01281100679;
        racorr_fall_transition_t0 : 15.27647199;
        racorr_fall_transition_a : 0.3799077459;
        racorr_fall_transition_mu : 0.5074982594;
        racorr_fall_transition_sigma : 0.01157785626;
        cell_rise (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "4.03346, 5.26995, 7.66571, 12.3387, 21.6321, 40.2835, 77.4249", \
            "4.80522, 6.25972, 8.64454, 13.3431, 22.5683, 41.101, 78.2744", \
            "5.74502, 7.52833, 10.5168, 15.3885, 24.6681, 43.0498, 79.9836", \
            "7.01423, 9.25542, 12.9782, 19.0571, 28.8799, 47.3136, 84.2005", \
            "8.49342, 11.435, 16.2142, 23.8795, 36.1587, 55.8545, 92.7404", \
            "9.82792, 13.8028, 20.1489, 30.0967, 45.6711, 70.3587, 109.728", \
            "10.2342, 15.5681, 24.1731, 37.4672, 57.8058, 89.2566, 138.697" \
          );
        }
        rise_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.19284, 7.71717, 12.9572, 23.7449, 45.3128, 88.4608, 174.763", \
            "6.29513, 8.63468, 13.6206, 24.0069, 45.321, 88.4337, 174.765", \
            "8.68815, 11.0407, 15.6122, 25.4902, 46.094, 88.6203, 174.686", \
            "12.0678, 15.1473, 20.4874, 29.622, 49.2295, 90.3186, 174.958", \
            "17.5794, 21.7007, 28.1859, 39.131, 57.6135, 96.7032, 178.36", \
            "26.3779, 31.7973, 40.4807, 54.2804, 76.2927, 113.801, 190.954", \
            "41.2952, 48.4575, 59.9292, 78.4445, 106.319, 150.584, 224.868" \
          );
        }
        cell_fall (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "3.99845, 5.22892, 7.60783, 12.2958, 21.6744, 40.4701, 77.9553", \
            "4.50241, 6.05671, 8.4878, 13.1965, 22.4922, 41.2061, 78.6595", \
            "4.85816, 6.7733, 9.94595, 15.0003, 24.3507, 42.9108, 80.1963", \
            "4.86483, 7.30813, 11.3277, 17.7899, 28.0424, 46.6481, 83.9042", \
            "3.71496, 6.91776, 12.1322, 20.434, 33.515, 54.0998, 91.464", \
            "-0.246186, 4.00175, 10.8835, 21.7479, 38.6373, 64.9664, 106.219", \
            "-10.446, -4.78152, 4.34845, 18.7203, 40.9251, 75.0789, 127.934" \
          );
        }
        fall_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.80094, 8.35638, 13.6136, 24.4265, 46.1291, 89.5589, 176.503", \
            "6.99828, 9.39234, 14.4257, 24.7954, 46.1284, 89.5888, 176.467", \
            "9.43769, 11.822, 16.5546, 26.4768, 47.0581, 89.7242, 176.536", \
            "12.3466, 15.6447, 21.3728, 30.8715, 50.6364, 91.6621, 176.81", \
            "17.6894, 21.6517, 28.4625, 39.8656, 59.4062, 98.9645, 180.547", \
            "26.8893, 31.9046, 40.3395, 54.0565, 77.0411, 116.858, 194.87", \
            "42.7343, 49.4762, 60.3643, 77.582, 105.731, 151.004, 230.03" \
          );
        }
      }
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
        cell_rise (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.99068, 10.429, 13.0175, 17.8619, 27.3075, 46.147, 83.7287", \
            "9.72237, 11.16, 13.7653, 18.6598, 28.144, 46.8314, 83.9032", \
            "10.5145, 12.0074, 14.6908, 19.6635, 29.2685, 48.0706, 85.0664", \
            "10.9755, 12.5016, 15.2171, 20.291, 30.1105, 49.2853, 86.8919", \
            "10.3181, 11.931, 14.7291, 19.8445, 29.7329, 49.2505, 87.5076", \
            "6.54433, 8.30941, 11.3098, 16.594, 26.6168, 46.3716, 85.2332", \
            "-4.60293, -2.62286, 0.715563, 6.35828, 16.687, 36.8519, 76.363" \
          );
        }
        rise_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.89309, 8.37358, 13.4587, 23.9094, 45.1259, 87.8919, 173.714", \
            "5.94814, 8.4179, 13.49, 23.9139, 45.1296, 87.8752, 173.694", \
            "6.38543, 8.78167, 13.7357, 24.0659, 45.2009, 87.9323, 173.689", \
            "7.03807, 9.40682, 14.3251, 24.467, 45.4682, 88.0917, 173.712", \
            "8.21243, 10.5837, 15.2376, 25.1308, 45.8792, 88.3312, 173.968", \
            "10.048, 12.5467, 17.1967, 26.6201, 46.8263, 88.8729, 174.238", \
            "12.7779, 15.5333, 20.4323, 29.5582, 49.0371, 90.3591, 175.267" \
          );
        }
        cell_fall (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.18405, 10.5846, 13.0253, 17.4716, 26.0248, 43.0624, 77.0807", \
            "10.1063, 11.5059, 13.9663, 18.4566, 27.0549, 43.9785, 77.5527", \
            "11.4932, 12.9622, 15.4929, 20.0498, 28.7278, 45.6769, 79.1389", \
            "13.0923, 14.6256, 17.2568, 21.9671, 30.8447, 48.1516, 82.1071", \
            "14.7373, 16.3732, 19.1356, 23.9526, 32.9448, 50.5702, 85.1263", \
            "15.6143, 17.4123, 20.4182, 25.4908, 34.6519, 52.4586, 87.5602", \
            "13.7478, 15.768, 19.1419, 24.6966, 34.2989, 52.4358, 87.9678" \
          );
        }
        fall_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.44282, 7.58925, 11.9318, 20.7441, 38.7187, 75.097, 148.202", \
            "5.50395, 7.65674, 11.9661, 20.7726, 38.7216, 75.084, 148.198", \
            "5.9941, 8.06791, 12.2701, 20.9345, 38.7879, 75.1393, 148.235", \
            "6.64298, 8.78756, 12.9891, 21.4991, 39.1795, 75.3187, 148.305", \
            "7.78543, 9.99239, 14.0678, 22.3673, 39.7845, 75.7074, 148.555", \
            "9.61284, 11.9447, 16.155, 24.1573, 40.9841, 76.4353, 148.885", \
            "12.4659, 14.881, 19.2957, 27.5698, 43.5817, 78.1172, 149.92" \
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
