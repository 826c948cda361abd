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
        racorr_cell_rise_t0 : -579.6885506;
        racorr_cell_rise_a : 11320.90542;
        racorr_cell_rise_mu : -17.96733815;
        racorr_cell_rise_sigma : 0.01537231352;
        racorr_rise_transition_t0 : 14.24210133;
        racorr_rise_transition_a : 0.2747195574;
        racorr_rise_transition_mu : 0.610863015;
        racorr_rise_transition_sigma : 0.0134563529;
        racorr_cell_fall_t0 : -192.389547;
        racorr_cell_fall_a : 1350.535062;
        racorr_cell_fall_mu : -5.477911332;
        racorr_cell_fall_sigma : 0.01281100679;
        racorr_fall_transition_t0 : 14.723574;
        racorr_fall_transition_a : 0.7521685863;
        racorr_fall_transition_mu : 0.3939450396;
        racorr_fall_transition_sigma : 0.01157785626;
        cell_rise (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "4.03363, 5.27008, 7.66579, 12.3388, 21.6322, 40.2835, 77.4249", \
            "4.80606, 6.26034, 8.6449, 13.3434, 22.5684, 41.1011, 78.2744", \
            "5.74734, 7.53, 10.5177, 15.3892, 24.6683, 43.05, 79.9836", \
            "7.01656, 9.25775, 12.9805, 19.059, 28.8813, 47.3146, 84.2007", \
            "8.49448, 11.4382, 16.2199, 23.8845, 36.1628, 55.8572, 92.7411", \
            "9.82894, 13.806, 20.1544, 30.1034, 45.6791, 70.3657, 109.734", \
            "10.2342, 15.5688, 24.1746, 37.4754, 57.8219, 89.2729, 138.714" \
          );
        }
        rise_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.19399, 7.71805, 12.9572, 23.7449, 45.3128, 88.4608, 174.763", \
            "6.3005, 8.63939, 13.6237, 24.0097, 45.321, 88.4337, 174.765", \
            "8.70102, 11.0512, 15.6191, 25.496, 46.094, 88.6204, 174.686", \
            "12.0767, 15.1545, 20.4869, 29.6252, 49.2295, 90.3186, 174.958", \
            "17.5794, 21.7007, 28.1859, 39.131, 57.6135, 96.7032, 178.36", \
            "26.3779, 31.7973, 40.4807, 54.2804, 76.2927, 113.804, 190.962", \
            "41.2952, 48.4575, 59.9292, 78.4445, 106.319, 150.584, 224.887" \
          );
        }
        cell_fall (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "3.9986, 5.22907, 7.608, 12.296, 21.6748, 40.4708, 77.9569", \
            "4.50314, 6.05728, 8.48819, 13.1969, 22.4925, 41.207, 78.6617", \
            "4.86014, 6.77475, 9.94677, 15.0009, 24.3512, 42.9119, 80.1991", \
            "4.86664, 7.30989, 11.3295, 17.7915, 28.0438, 46.6497, 83.9062", \
            "3.71531, 6.9197, 12.136, 20.4376, 33.5185, 54.1023, 91.4649", \
            "-0.245863, 4.00362, 10.8871, 21.7524, 38.643, 64.9718, 106.224", \
            "-10.446, -4.78119, 4.34914, 18.725, 40.9348, 75.0906, 127.949" \
          );
        }
        fall_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.80663, 8.36191, 13.6182, 24.4312, 46.131, 89.564, 176.516", \
            "7.00338, 9.39654, 14.4281, 24.7989, 46.1336, 89.5956, 176.473", \
            "9.44225, 11.8248, 16.5546, 26.4792, 47.0668, 89.7325, 176.536", \
            "12.3496, 15.6466, 21.3728, 30.8729, 50.641, 91.6663, 176.81", \
            "17.6894, 21.6517, 28.4625, 39.8656, 59.4062, 98.9645, 180.547", \
            "26.9334, 31.9302, 40.3395, 54.0565, 77.0411, 116.858, 194.87", \
            "42.8807, 49.5586, 60.3643, 77.582, 105.731, 151.004, 230.03" \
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
        racorr_cell_rise_t0 : -62.66751083;
        racorr_cell_rise_a : 160.5870138;
        racorr_cell_rise_mu : -0.971678932;
        racorr_cell_rise_sigma : 0.01511799191;
        racorr_rise_transition_t0 : 9.133681929;
        racorr_rise_transition_a : 1.572230967;
        racorr_rise_transition_mu : 0.475271059;
        racorr_rise_transition_sigma : 0.01563634465;
        racorr_cell_fall_t0 : -34.11314961;
        racorr_cell_fall_a : 77.63691864;
        racorr_cell_fall_mu : -0.4369191221;
        racorr_cell_fall_sigma : 0.01435113768;
        racorr_fall_transition_t0 : 9.955387246;
        racorr_fall_transition_a : 0.674020619;
        racorr_fall_transition_mu : 0.527939475;
        racorr_fall_transition_sigma : 0.01637556837;
        cell_rise (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.99068, 10.429, 13.0175, 17.8619, 27.3075, 46.1475, 83.7303", \
            "9.72389, 11.1615, 13.7668, 18.6618, 28.1471, 46.8364, 83.9122", \
            "10.519, 12.0116, 14.6949, 19.6688, 29.276, 48.0815, 85.0839", \
            "10.9844, 12.5105, 15.2264, 20.3011, 30.1223, 49.3018, 86.9178", \
            "10.336, 11.9499, 14.7493, 19.8642, 29.7528, 49.277, 87.5466", \
            "6.56432, 8.33027, 11.3317, 16.6153, 26.6378, 46.3966, 85.2656", \
            "-4.58812, -2.6075, 0.731585, 6.3748, 16.7044, 36.869, 76.3808" \
          );
        }
        rise_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.89534, 8.37527, 13.459, 23.9097, 45.1259, 87.8919, 173.714", \
            "5.94927, 8.41874, 13.4901, 23.914, 45.1296, 87.8752, 173.694", \
            "6.38543, 8.78167, 13.7357, 24.0659, 45.2009, 87.9323, 173.689", \
            "7.03807, 9.40682, 14.3251, 24.467, 45.4682, 88.0918, 173.712", \
            "8.21243, 10.5837, 15.2376, 25.1308, 45.8792, 88.3312, 173.968", \
            "10.048, 12.5467, 17.1967, 26.6209, 46.8289, 88.8754, 174.238", \
            "12.7779, 15.5333, 20.4323, 29.5598, 49.0425, 90.364, 175.267" \
          );
        }
        cell_fall (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.18405, 10.5846, 13.0253, 17.4717, 26.0249, 43.0632, 77.0831", \
            "10.1082, 11.5077, 13.9681, 18.4586, 27.0574, 43.9834, 77.5627", \
            "11.4989, 12.9674, 15.4978, 20.055, 28.7339, 45.6872, 79.1578", \
            "13.1004, 14.6336, 17.2648, 21.9754, 30.8539, 48.1661, 82.1321", \
            "14.7497, 16.3863, 19.1497, 23.9668, 32.9598, 50.5924, 85.1615", \
            "15.6257, 17.4243, 20.4309, 25.5033, 34.6644, 52.4763, 87.5862", \
            "13.7487, 15.7689, 19.1429, 24.6975, 34.2997, 52.438, 87.9719" \
          );
        }
        fall_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.44282, 7.59053, 11.9358, 20.7476, 38.7187, 75.097, 148.202", \
            "5.50395, 7.65738, 11.9681, 20.7744, 38.7216, 75.084, 148.198", \
            "5.9941, 8.06791, 12.2701, 20.9345, 38.7879, 75.1393, 148.235", \
            "6.65501, 8.7955, 12.9891, 21.5005, 39.1847, 75.3236, 148.305", \
            "7.81349, 10.0102, 14.0678, 22.3702, 39.7949, 75.7174, 148.555", \
            "9.63023, 11.9553, 16.155, 24.1623, 41.0015, 76.4517, 148.885", \
            "12.4659, 14.881, 19.2957, 27.5713, 43.6072, 78.1404, 149.92" \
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
