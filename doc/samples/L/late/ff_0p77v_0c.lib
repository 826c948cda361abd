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
        racorr_cell_rise_t0 : -1618.598058;
        racorr_cell_rise_a : 20490.84117;
        racorr_cell_rise_mu : -11.30515345;
        racorr_cell_rise_sigma : 0.0101071418;
        racorr_rise_transition_t0 : 37.35042505;
        racorr_rise_transition_a : 0.5536412605;
        racorr_rise_transition_mu : 0.6356727286;
        racorr_rise_transition_sigma : 0.008893260598;
        racorr_cell_fall_t0 : -382.1916587;
        racorr_cell_fall_a : 1542.773129;
        racorr_cell_fall_mu : -2.665725283;
        racorr_cell_fall_sigma : 0.01477392076;
        racorr_fall_transition_t0 : 26.17805866;
        racorr_fall_transition_a : 0.03451539956;
        racorr_fall_transition_mu : 0.7163139043;
        racorr_fall_transition_sigma : 0.01052982359;
        cell_rise (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.63523, 10.2484, 15.3049, 25.1911, 44.8139, 84.0847, 162.533", \
            "8.73609, 11.3031, 16.3657, 26.3004, 45.8784, 84.9807, 163.837", \
            "11.1968, 13.8264, 18.7769, 28.6802, 48.3236, 87.6756, 166.059", \
            "15.0835, 18.3423, 24.0092, 33.7843, 53.358, 92.3703, 170.643", \
            "22.0036, 25.8291, 32.6163, 44.218, 63.8682, 102.72, 180.913", \
            "34.3809, 39.0891, 47.2105, 61.1315, 84.6472, 123.963, 201.565", \
            "56.6367, 62.7786, 73.0617, 89.8901, 118.15, 165.526, 244.306", \
            "97.5172, 105.612, 119.081, 140.662, 175.262, 232.179, 327.331" \
          );
        }
        rise_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.966, 18.4763, 29.474, 51.4882, 95.4909, 183.552, 359.644", \
            "13.5952, 18.7403, 29.4458, 51.4735, 95.5028, 183.516, 359.632", \
            "15.6512, 20.4258, 30.5796, 51.7737, 95.5217, 183.539, 359.663", \
            "19.935, 24.5462, 34.1176, 54.2075, 96.3849, 183.53, 359.659", \
            "24.8996, 30.6529, 42.4935, 61.4848, 101.642, 185.638, 359.652", \
            "36.8282, 42.4032, 53.1748, 76.451, 116.176, 196.441, 364.02", \
            "59.8213, 66.499, 78.6302, 98.8893, 145.675, 225.538, 385.68", \
            "104.956, 111.105, 125.001, 149.288, 192.652, 279.369, 443.829" \
          );
        }
        cell_fall (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.0157, 6.33136, 8.84927, 13.7547, 23.5255, 43.2565, 82.6391", \
            "6.29829, 7.62305, 10.1792, 15.1369, 24.8341, 44.3392, 83.9346", \
            "8.09585, 9.91295, 12.8395, 17.862, 27.6578, 46.9611, 86.7449", \
            "10.59, 13.0268, 16.9922, 23.1712, 33.2007, 52.7144, 91.8995", \
            "14.0949, 17.376, 22.7153, 31.0744, 43.7662, 63.8984, 103.22", \
            "18.9864, 23.4489, 30.6914, 41.9882, 59.1771, 84.9448, 125.424", \
            "25.8325, 31.9049, 41.7714, 57.1491, 80.487, 115.403, 167.364", \
            "35.5257, 43.7811, 57.1721, 78.1403, 109.943, 157.463, 227.937" \
          );
        }
        fall_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.27466, 7.79815, 12.9728, 23.2915, 43.8694, 85.2227, 167.476", \
            "6.01355, 8.35344, 13.239, 23.293, 43.9313, 85.1054, 167.424", \
            "8.22084, 10.3857, 14.7562, 24.273, 44.2151, 85.2031, 167.532", \
            "12.1854, 14.6625, 19.0555, 27.657, 46.5235, 85.9982, 167.517", \
            "19.793, 22.735, 27.7401, 36.296, 53.6588, 91.029, 169.275", \
            "33.3505, 37.2989, 43.7424, 54.0566, 70.9707, 105.88, 179.318", \
            "57.7166, 63.3233, 72.1393, 85.6653, 106.877, 140.648, 209.44", \
            "103.507, 110.508, 122.802, 141.506, 169.534, 212.025, 282.777" \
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
        racorr_cell_rise_t0 : -18.11634506;
        racorr_cell_rise_a : 58.86169459;
        racorr_cell_rise_mu : -0.5770859352;
        racorr_cell_rise_sigma : 0.0128501999;
        racorr_rise_transition_t0 : 15.51788817;
        racorr_rise_transition_a : 0.7958631838;
        racorr_rise_transition_mu : 0.537760823;
        racorr_rise_transition_sigma : 0.01215695228;
        racorr_cell_fall_t0 : -623.2794002;
        racorr_cell_fall_a : 12947.33452;
        racorr_cell_fall_mu : -19.22321868;
        racorr_cell_fall_sigma : 0.01374587889;
        racorr_fall_transition_t0 : 15.84933128;
        racorr_fall_transition_a : 0.08917671489;
        racorr_fall_transition_mu : 0.649110077;
        racorr_fall_transition_sigma : 0.01310527034;
        cell_rise (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "4.61055, 6.47535, 10.1024, 17.2159, 31.4618, 60.2181, 117.696", \
            "5.98631, 7.85966, 11.5068, 18.6772, 32.8342, 61.2717, 118.767", \
            "8.06592, 10.511, 14.3665, 21.5692, 35.8306, 64.0666, 120.878", \
            "11.3454, 14.516, 19.559, 27.3658, 41.6874, 70.1211, 126.508", \
            "16.766, 20.843, 27.3988, 37.6544, 53.3793, 81.9034, 138.636", \
            "26.0056, 31.3311, 39.7986, 53.1427, 73.8406, 105.351, 162.403", \
            "42.1544, 49.2507, 60.3899, 77.674, 104.622, 146.215, 209.382" \
          );
        }
        rise_transition (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "5.92029, 9.80346, 17.8932, 34.1501, 66.6559, 131.654, 261.761", \
            "6.83867, 10.4582, 18.1874, 34.1473, 66.6844, 131.691, 261.704", \
            "9.22141, 12.4195, 19.5832, 34.9219, 66.7943, 131.736, 261.72", \
            "12.439, 16.7967, 23.6255, 37.9076, 68.3482, 132.124, 261.751", \
            "19.256, 23.1265, 32.0501, 45.9805, 74.5318, 135.429, 262.7", \
            "31.2125, 36.7562, 44.5068, 62.3746, 90.7385, 147.773, 269.629", \
            "53.3305, 60.1715, 71.6921, 87.3265, 123.484, 180.004, 294.283" \
          );
        }
        cell_fall (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "4.29657, 5.97359, 9.21818, 15.6008, 28.411, 54.2267, 105.893", \
            "5.46455, 7.24628, 10.5237, 16.9546, 29.6688, 55.2467, 106.874", \
            "7.04068, 9.43985, 13.1454, 19.631, 32.4292, 57.8016, 108.907", \
            "9.25744, 12.4263, 17.3811, 24.9355, 37.8244, 63.3647, 114.051", \
            "12.4182, 16.6008, 23.1731, 33.2641, 48.4929, 74.2236, 125.159", \
            "16.9846, 22.5265, 31.2208, 44.6518, 65.0229, 95.5929, 147.045", \
            "23.7389, 31.0955, 42.639, 60.4428, 87.5952, 128.567, 189.818" \
          );
        }
        fall_transition (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "5.01638, 8.22165, 14.9432, 28.5305, 55.753, 110.185, 219.006", \
            "6.08753, 8.97307, 15.3221, 28.5979, 55.7263, 110.173, 219.038", \
            "8.25068, 11.1909, 16.9425, 29.5457, 56.0093, 110.141, 219.036", \
            "11.6631, 15.1435, 21.2579, 32.8503, 58.026, 110.758, 219.038", \
            "18.9085, 22.8615, 29.516, 41.3917, 64.7921, 114.962, 220.108", \
            "31.2591, 36.306, 44.4881, 57.8849, 81.7015, 128.842, 228.322", \
            "53.8811, 60.4771, 71.1525, 87.703, 114.532, 162.275, 256.572" \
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
        cell_rise (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.1384, 12.7246, 15.6104, 21.0874, 31.9644, 53.9147, 98.0641", \
            "12.467, 14.036, 16.8961, 22.3585, 33.2197, 55.0213, 98.7766", \
            "15.1537, 16.6908, 19.5001, 24.8634, 35.527, 57.0309, 100.413", \
            "19.3674, 20.9326, 23.751, 29.0544, 39.5351, 60.7588, 103.754", \
            "25.7411, 27.3779, 30.2237, 35.4582, 45.7914, 66.6068, 108.952", \
            "35.7503, 37.5204, 40.5217, 45.7933, 55.978, 76.4092, 117.97", \
            "51.955, 53.9185, 57.2366, 62.8105, 73.0826, 93.4632, 134.382" \
          );
        }
        rise_transition (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.52605, 9.39279, 15.292, 27.3663, 51.7879, 100.892, 199.397", \
            "6.51685, 9.39935, 15.3075, 27.3659, 51.7746, 100.907, 199.368", \
            "6.83296, 9.65744, 15.4779, 27.451, 51.8341, 100.94, 199.348", \
            "7.35941, 10.1515, 15.9345, 27.7832, 52.0518, 101.047, 199.399", \
            "8.43189, 10.9885, 16.5675, 28.2639, 52.3824, 101.282, 199.568", \
            "10.3448, 12.7065, 18.093, 29.4336, 53.1085, 101.748, 199.891", \
            "13.8248, 16.2759, 21.3753, 32.2607, 55.5682, 103.471, 201.071" \
          );
        }
        cell_fall (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.4707, 13.0383, 15.7704, 20.7689, 30.5263, 50.2561, 90.0129", \
            "12.8978, 14.4529, 17.1739, 22.1771, 31.9499, 51.5715, 91.0842", \
            "15.8686, 17.4003, 20.0929, 25.0394, 34.6827, 54.0439, 92.9931", \
            "20.8972, 22.488, 25.2354, 30.1559, 39.6516, 58.76, 97.4307", \
            "29.0132, 30.6949, 33.5382, 38.5115, 47.9354, 66.717, 104.885", \
            "42.9519, 44.7704, 47.8126, 52.9375, 62.3211, 80.7961, 118.245", \
            "67.586, 69.6102, 72.9994, 78.584, 88.2942, 106.818, 143.728" \
          );
        }
        fall_transition (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.02023, 8.41179, 13.3015, 23.3046, 43.6191, 84.6428, 167.021", \
            "6.00421, 8.41767, 13.3187, 23.2933, 43.6055, 84.633, 167.016", \
            "6.25383, 8.624, 13.4489, 23.3871, 43.6601, 84.6745, 167.045", \
            "6.9883, 9.29193, 14.0523, 23.8348, 43.9428, 84.7593, 167.113", \
            "8.45446, 10.5039, 14.9324, 24.4707, 44.4285, 85.1271, 167.25", \
            "10.6839, 12.5315, 16.261, 25.7355, 45.2622, 85.6654, 167.589", \
            "14.289, 16.0977, 19.9588, 28.7871, 47.9024, 87.4427, 168.648" \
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
