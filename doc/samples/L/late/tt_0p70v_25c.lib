library (racorr_L_late_tt_0p70v_25c) {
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
  lu_table_template (delay_template_8x7_1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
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
    cell_leakage_power : 265.442;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 576.483;
      when : "(!A * !B * !C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 384.614;
      when : "(A * !B * !C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 369.812;
      when : "(!A * B * !C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 119.928;
      when : "(A * B * !C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 363.445;
      when : "(!A * !B * C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 119.451;
      when : "(A * !B * C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 118.575;
      when : "(!A * B * C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 71.2248;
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
        racorr_cell_rise_t0 : -237.7974137;
        racorr_cell_rise_a : 610.2325293;
        racorr_cell_rise_mu : -1.201456881;
        racorr_cell_rise_sigma : 0.00999641388;
        racorr_rise_transition_t0 : 38.10317237;
        racorr_rise_transition_a : 2.498238986;
        racorr_rise_transition_mu : 0.484807793;
        racorr_rise_transition_sigma : 0.007844921242;
        racorr_cell_fall_t0 : -274.3900767;
        racorr_cell_fall_a : 843.3308063;
        racorr_cell_fall_mu : -1.715566433;
        racorr_cell_fall_sigma : 0.0155739335;
        racorr_fall_transition_t0 : 32.19900273;
        racorr_fall_transition_a : 0.003327078319;
        racorr_fall_transition_mu : 0.6691500927;
        racorr_fall_transition_sigma : 0.008639709776;
        cell_rise (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.8661, 15.6475, 23.0663, 37.7574, 67.0469, 125.717, 243", \
            "12.8221, 16.5949, 24.0499, 38.7795, 68.0484, 126.449, 243.799", \
            "14.8844, 18.576, 25.9524, 40.6726, 69.9717, 128.381, 245.998", \
            "18.4461, 22.6996, 30.1656, 44.6813, 73.8585, 132.265, 248.611", \
            "24.5043, 29.4835, 38.2742, 53.5065, 82.2136, 140.254, 256.779", \
            "35.6938, 41.5692, 51.8703, 69.7079, 100.354, 157.418, 273.086", \
            "55.4932, 62.9066, 75.5167, 96.7575, 132.793, 194.137, 307.851", \
            "90.7234, 100.428, 116.683, 143.185, 186.505, 259.011, 381.805" \
          );
        }
        rise_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "18.0416, 26.0189, 42.0123, 74.0372, 138.072, 266.193, 522.383", \
            "18.1283, 26.0506, 42.0106, 74.0186, 138.08, 266.165, 522.412", \
            "19.4858, 27.0339, 42.4879, 74.0478, 138.087, 266.148, 522.384", \
            "23.2474, 29.9792, 44.7485, 75.4373, 138.296, 266.196, 522.401", \
            "29.7858, 37.4316, 51.1381, 80.2089, 141.278, 266.889, 522.42", \
            "41.4608, 48.2989, 64.6724, 93.4297, 151.173, 272.936, 523.913", \
            "64.8242, 73.1532, 87.944, 118.58, 177.115, 292.996, 536.055", \
            "108.951, 117.468, 134.609, 165.427, 226.158, 345.203, 576.301" \
          );
        }
        cell_fall (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.14255, 8.93586, 12.424, 19.3015, 33.1034, 60.9409, 116.621", \
            "8.55927, 10.3827, 13.9271, 20.8546, 34.5256, 62.0638, 117.718", \
            "11.3819, 13.3243, 16.9023, 23.9095, 37.6954, 65.0132, 120.268", \
            "15.6112, 18.3142, 22.746, 29.9584, 43.8648, 71.3581, 125.895", \
            "21.7648, 25.4759, 31.6193, 41.2615, 56.0844, 83.7904, 138.712", \
            "30.998, 36.0361, 44.46, 57.8158, 78.089, 108.337, 163.601", \
            "45.3122, 52.1556, 63.6007, 81.8903, 109.952, 151.639, 212.816", \
            "68.4297, 77.6683, 93.1565, 118.005, 156.377, 214.029, 298.591" \
          );
        }
        fall_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.47389, 12.0155, 19.0987, 33.2498, 61.5874, 118.27, 231.566", \
            "8.85526, 12.2289, 19.147, 33.2591, 61.6172, 118.169, 231.63", \
            "10.7345, 13.668, 20.1241, 33.6655, 61.6257, 118.296, 231.555", \
            "15.2114, 18.0955, 23.5899, 36.1847, 62.8592, 118.42, 231.587", \
            "23.4485, 26.8492, 32.8738, 43.7439, 68.4758, 121.255, 231.788", \
            "38.2065, 42.5771, 49.9359, 62.3406, 84.4124, 133.245, 238.287", \
            "64.6055, 70.6975, 80.4008, 95.9339, 121.423, 166.017, 262.664", \
            "112.862, 121.417, 135.007, 155.969, 188.043, 239.677, 329.084" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.528599;
      rise_capacitance : 0.528643;
      fall_capacitance : 0.528556;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.477126;
      rise_capacitance : 0.476427;
      fall_capacitance : 0.477824;
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.489355;
      rise_capacitance : 0.488389;
      fall_capacitance : 0.490321;
    }
  }
  cell (INVx1_ASAP7_75t_L) {
    area : 0.04374;
    cell_leakage_power : 337.542;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 291.504;
      when : "(!A)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 383.579;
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
        racorr_cell_rise_t0 : -200.3922188;
        racorr_cell_rise_a : 549.6140989;
        racorr_cell_rise_mu : -1.260831335;
        racorr_cell_rise_sigma : 0.01189051271;
        racorr_rise_transition_t0 : 30.7860811;
        racorr_rise_transition_a : 2.414990413;
        racorr_rise_transition_mu : 0.38887525;
        racorr_rise_transition_sigma : 0.009927519789;
        racorr_cell_fall_t0 : -237.6843264;
        racorr_cell_fall_a : 684.6296552;
        racorr_cell_fall_mu : -1.488391095;
        racorr_cell_fall_sigma : 0.01289752664;
        racorr_fall_transition_t0 : 33.85717407;
        racorr_fall_transition_a : 0.0004162392403;
        racorr_fall_transition_mu : 0.6673945162;
        racorr_fall_transition_sigma : 0.0103923016;
        cell_rise (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "6.16891, 8.9333, 14.2998, 24.8661, 46.0479, 88.7271, 174.012", \
            "7.63254, 10.3884, 15.8003, 26.4416, 47.5025, 89.8258, 175.146", \
            "10.3985, 13.4188, 18.8252, 29.5329, 50.7168, 92.7647, 177.383", \
            "14.4697, 18.6469, 24.9912, 35.698, 56.992, 99.2529, 183.265", \
            "20.7636, 26.38, 35.0979, 48.0642, 69.4438, 111.887, 196.286", \
            "31.1269, 38.4659, 50.1309, 67.9653, 94.2047, 136.954, 221.725", \
            "48.8684, 58.5223, 73.7924, 97.609, 133.694, 186.484, 271.908", \
            "80.2196, 93.0635, 113.176, 144.409, 192.546, 265.118, 371.009" \
          );
        }
        rise_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "8.17803, 14.071, 25.8553, 49.4302, 96.5867, 190.928, 379.53", \
            "8.87165, 14.3689, 25.8654, 49.438, 96.5751, 190.903, 379.593", \
            "10.9778, 15.9806, 26.7852, 49.5968, 96.6085, 190.87, 379.557", \
            "15.6032, 20.4744, 30.2467, 51.7178, 97.0588, 190.945, 379.543", \
            "22.2345, 28.9918, 39.3699, 58.8192, 101.566, 192.091, 379.516", \
            "33.3671, 41.5508, 55.722, 77.0635, 115.951, 201.295, 382.173", \
            "53.9507, 63.6548, 80.0764, 109.104, 152.332, 230.205, 400.795", \
            "92.0278, 104.018, 124.103, 156.858, 215.937, 303.098, 459.178" \
          );
        }
        cell_fall (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "5.53596, 7.86924, 12.3985, 21.3326, 39.2815, 75.4768, 147.81", \
            "6.92808, 9.27397, 13.8529, 22.85, 40.672, 76.5365, 148.876", \
            "9.26635, 12.1239, 16.7506, 25.8197, 43.7505, 79.3443, 151.054", \
            "12.515, 16.4577, 22.4094, 31.7052, 49.7501, 85.5368, 156.672", \
            "17.1738, 22.559, 30.7927, 42.9674, 61.6169, 97.5936, 169.075", \
            "24.0306, 31.3115, 42.5628, 59.4296, 84.0738, 121.457, 193.301", \
            "34.4567, 44.2671, 59.4997, 82.5443, 116.686, 166.272, 241.062", \
            "50.9579, 64.0775, 84.5804, 115.807, 162.465, 231.16, 330.615" \
          );
        }
        fall_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "6.45186, 11.0177, 20.2643, 38.7445, 75.7281, 149.663, 297.558", \
            "7.20494, 11.4102, 20.353, 38.7575, 75.7231, 149.675, 297.459", \
            "9.52198, 13.1552, 21.4521, 39.0923, 75.7326, 149.682, 297.551", \
            "13.418, 17.7301, 25.168, 41.58, 76.6506, 149.652, 297.597", \
            "20.5301, 25.5002, 34.1485, 49.2627, 81.8419, 151.794, 297.462", \
            "32.8031, 39.2554, 49.4703, 67.043, 97.4283, 162.454, 301.72", \
            "54.4492, 63.135, 76.5674, 97.4829, 132.733, 193.839, 323.452", \
            "93.7789, 105.406, 123.634, 151.282, 193.47, 264.574, 386.849" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.637856;
      rise_capacitance : 0.637646;
      fall_capacitance : 0.638067;
    }
  }
  cell (NAND2xp5_ASAP7_75t_L) {
    area : 0.05832;
    cell_leakage_power : 300.139;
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
      value : 291.107;
      when : "(A * !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 283.626;
      when : "(!A * B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 511.545;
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
      capacitance : 0.504206;
      rise_capacitance : 0.508883;
      fall_capacitance : 0.49953;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.534152;
      rise_capacitance : 0.534093;
      fall_capacitance : 0.534211;
    }
  }
  cell (NOR2xp33_ASAP7_75t_L) {
    area : 0.05832;
    cell_leakage_power : 194.177;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 194.655;
      when : "(!A * !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 246.223;
      when : "(A * !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 256.33;
      when : "(!A * B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 79.5012;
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
      capacitance : 0.340663;
      rise_capacitance : 0.339931;
      fall_capacitance : 0.341394;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.367425;
      rise_capacitance : 0.367486;
      fall_capacitance : 0.367364;
    }
  }
  cell (HB1xp67_ASAP7_75t_L) {
    area : 0.05832;
    cell_leakage_power : 338.139;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 353.816;
      when : "(!A)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 322.461;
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
        racorr_cell_rise_t0 : -23.60018497;
        racorr_cell_rise_a : 49.88752348;
        racorr_cell_rise_mu : -0.1504081574;
        racorr_cell_rise_sigma : 0.01476857347;
        racorr_rise_transition_t0 : 9.448615367;
        racorr_rise_transition_a : 3.249621321;
        racorr_rise_transition_mu : 0.3946973621;
        racorr_rise_transition_sigma : 0.01629929132;
        racorr_cell_fall_t0 : -7.179249519;
        racorr_cell_fall_a : 25.87287077;
        racorr_cell_fall_mu : 0.0947924462;
        racorr_cell_fall_sigma : 0.01441941538;
        racorr_fall_transition_t0 : 10.22403635;
        racorr_fall_transition_a : 1.632197703;
        racorr_fall_transition_mu : 0.4530390835;
        racorr_fall_transition_sigma : 0.01524577591;
        cell_rise (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "14.9686, 17.2405, 21.398, 29.4738, 45.7948, 78.8461, 144.525", \
            "16.416, 18.6747, 22.8242, 30.88, 47.0789, 79.8398, 145.267", \
            "19.443, 21.6785, 25.7871, 33.7697, 49.7416, 81.847, 146.87", \
            "25.0683, 27.2917, 31.3208, 39.0748, 54.6658, 86.4255, 151.158", \
            "33.6301, 35.9466, 40.0181, 47.6814, 62.9403, 94.0679, 157.914", \
            "46.8068, 49.3199, 53.5384, 61.1277, 76.0491, 106.433, 168.447", \
            "67.9244, 70.7662, 75.3974, 83.2067, 97.9849, 127.708, 188.021" \
          );
        }
        rise_transition (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.12707, 13.3581, 22.0735, 39.8074, 75.5729, 147.409, 291.438", \
            "9.13186, 13.3842, 22.0827, 39.8039, 75.571, 147.47, 291.417", \
            "9.23264, 13.4628, 22.1224, 39.8064, 75.5531, 147.491, 291.397", \
            "9.96633, 14.1182, 22.6409, 40.1708, 75.7003, 147.55, 291.399", \
            "11.1443, 15.0951, 23.42, 40.7821, 76.1773, 147.827, 291.504", \
            "13.4594, 16.9673, 24.8803, 41.8435, 76.9484, 148.376, 291.801", \
            "17.1238, 20.5406, 28.0377, 44.4284, 78.7844, 149.65, 292.521" \
          );
        }
        cell_fall (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "15.8343, 17.9888, 21.7231, 28.6192, 42.3541, 70.3717, 126.208", \
            "17.3121, 19.4628, 23.2011, 30.0962, 43.7524, 71.5907, 127.12", \
            "20.4798, 22.6211, 26.362, 33.2785, 46.8739, 74.1783, 129.238", \
            "26.6752, 28.8122, 32.5116, 39.2862, 52.5383, 79.394, 134.221", \
            "36.4828, 38.7837, 42.6514, 49.4961, 62.5501, 88.9657, 143.17", \
            "52.1699, 54.6714, 58.7923, 65.7616, 78.7087, 104.563, 157.233", \
            "79.1988, 81.9789, 86.5243, 93.9226, 106.978, 132.385, 183.615" \
          );
        }
        fall_transition (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.26069, 11.5544, 18.2928, 31.9917, 59.8829, 116.079, 228.896", \
            "8.28167, 11.5794, 18.3053, 32.0082, 59.8428, 116.068, 228.869", \
            "8.31969, 11.6105, 18.3354, 32.0302, 59.9073, 116.107, 228.89", \
            "9.02736, 12.2959, 18.8778, 32.3794, 60.0585, 116.233, 228.936", \
            "10.6541, 13.5728, 20.034, 33.3696, 60.7337, 116.731, 228.936", \
            "13.6269, 16.3657, 21.9343, 34.7548, 61.8089, 117.447, 229.417", \
            "17.96, 20.7252, 25.8653, 37.3374, 63.808, 118.787, 230.212" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.321399;
      rise_capacitance : 0.321324;
      fall_capacitance : 0.321474;
    }
  }
}
