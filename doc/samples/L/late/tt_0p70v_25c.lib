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
  lu_table_template (delay_template_7x7_1) {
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
            "11.8661, 15.6473, 23.0663, 37.7529, 67.0469, 125.714, 243", \
            "12.82, 16.5924, 24.0428, 38.7646, 68.0349, 126.423, 243.785", \
            "14.8844, 18.5764, 25.9524, 40.6687, 69.9717, 128.356, 245.998", \
            "18.4243, 22.6742, 30.1546, 44.6721, 73.8423, 132.205, 249.561", \
            "24.5043, 29.4848, 38.2742, 53.4965, 82.2136, 140.233, 256.779", \
            "35.6775, 41.5536, 51.8718, 69.6553, 100.314, 157.379, 273.031", \
            "55.4932, 62.8958, 75.5167, 96.7591, 132.793, 194.067, 307.851", \
            "90.7234, 100.416, 116.683, 143.156, 186.505, 258.939, 381.805" \
          );
        }
        rise_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "18.0416, 26.018, 42.0123, 74.0326, 138.072, 266.186, 522.383", \
            "18.1232, 26.0409, 42.0105, 74.0203, 138.081, 266.165, 522.404", \
            "19.4858, 27.0218, 42.4879, 74.0478, 138.087, 266.153, 522.384", \
            "23.0854, 29.9742, 44.7205, 75.4089, 138.298, 266.2, 522.401", \
            "29.7858, 37.4047, 51.1381, 80.1871, 141.278, 266.888, 522.42", \
            "40.5064, 48.393, 63.9049, 93.2161, 151.079, 272.801, 523.913", \
            "64.8242, 72.878, 87.944, 117.324, 177.115, 292.927, 536.055", \
            "108.951, 117.478, 134.609, 161.101, 226.158, 344.891, 576.301" \
          );
        }
        cell_fall (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.14255, 8.93587, 12.424, 19.3015, 33.1034, 60.9408, 116.621", \
            "8.55899, 10.3826, 13.927, 20.8546, 34.5256, 62.0638, 117.718", \
            "11.3819, 13.3242, 16.9023, 23.9095, 37.6954, 65.0101, 120.268", \
            "15.6104, 18.313, 22.7445, 29.9574, 43.8645, 71.3579, 127.026", \
            "21.7648, 25.477, 31.6193, 41.2602, 56.0844, 83.79, 138.712", \
            "30.9991, 36.0394, 44.4611, 57.8127, 78.0838, 108.331, 163.6", \
            "45.3122, 52.1565, 63.6007, 81.8949, 109.952, 151.63, 212.816", \
            "68.4297, 77.6711, 93.1565, 118.011, 156.377, 214.025, 298.591" \
          );
        }
        fall_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.47389, 12.0149, 19.0987, 33.249, 61.5874, 118.269, 231.566", \
            "8.65697, 12.1694, 19.1467, 33.2568, 61.617, 118.169, 231.63", \
            "10.7345, 13.4798, 20.1241, 33.6623, 61.6257, 118.295, 231.555", \
            "15.2222, 18.1295, 23.4321, 36.0928, 62.8563, 118.418, 231.587", \
            "23.4485, 26.8365, 32.8738, 43.6011, 68.4758, 121.251, 231.788", \
            "38.1957, 42.5345, 49.8617, 62.2687, 84.0379, 133.058, 238.277", \
            "64.6055, 70.6589, 80.4008, 95.9541, 121.423, 165.048, 262.664", \
            "112.862, 121.388, 135.007, 155.964, 188.043, 233.901, 329.084" \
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
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        racorr_cell_rise_t0 : 4.886656854;
        racorr_cell_rise_a : 13.23222207;
        racorr_cell_rise_mu : 0.1242437446;
        racorr_cell_rise_sigma : 0.01608802575;
        racorr_rise_transition_t0 : 15.26159177;
        racorr_rise_transition_a : 1.234269168;
        racorr_rise_transition_mu : 0.4803126291;
        racorr_rise_transition_sigma : 0.0159884373;
        racorr_cell_fall_t0 : 0.8479137135;
        racorr_cell_fall_a : 16.42940666;
        racorr_cell_fall_mu : 0.06708894312;
        racorr_cell_fall_sigma : 0.01272172569;
        racorr_fall_transition_t0 : 16.75508477;
        racorr_fall_transition_a : 0.7034558981;
        racorr_fall_transition_mu : 0.5045817542;
        racorr_fall_transition_sigma : 0.009992163637;
        cell_rise (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.56508, 8.78527, 13.0222, 21.216, 37.5575, 70.3336, 135.892", \
            "7.98652, 10.1874, 14.4657, 22.7588, 39.0207, 71.5693, 136.875", \
            "10.8504, 13.2336, 17.4718, 25.8296, 42.2323, 74.6041, 139.881", \
            "15.1497, 18.4484, 23.6518, 32.0586, 48.551, 81.1499, 146.485", \
            "21.9902, 26.4061, 33.5108, 44.3549, 61.2703, 93.9797, 159.508", \
            "33.4654, 39.265, 48.7131, 63.5054, 85.7236, 119.636, 185.141", \
            "53.383, 61.07, 73.5318, 93.2095, 123.521, 168.441, 236.496" \
          );
        }
        rise_transition (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.9854, 12.4945, 21.5119, 39.5696, 75.6724, 147.888, 292.212", \
            "8.3435, 12.6344, 21.5209, 39.5488, 75.6737, 147.876, 292.204", \
            "10.4599, 14.1258, 22.4492, 39.8094, 75.652, 147.871, 292.216", \
            "15.0618, 18.8155, 26.0067, 42.117, 76.5392, 147.815, 292.208", \
            "21.5612, 26.8292, 35.2637, 49.6774, 81.5968, 149.994, 292.19", \
            "31.5511, 37.909, 48.5863, 67.5662, 96.9476, 160.639, 296.434", \
            "56.2412, 63.5361, 75.7042, 93.6123, 132.751, 191.686, 318.2" \
          );
        }
        cell_fall (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.13976, 8.14068, 12.002, 19.5643, 34.7142, 65.1661, 126.06", \
            "7.38871, 9.39585, 13.3056, 20.9368, 35.9961, 66.2247, 127.024", \
            "9.54932, 12.0105, 15.9722, 23.6628, 38.8263, 68.8672, 129.529", \
            "12.4726, 15.7707, 21.0147, 29.1447, 44.3843, 74.5967, 135.251", \
            "16.685, 21.0519, 28.1092, 39.0094, 55.4975, 85.8184, 146.595", \
            "22.9044, 28.6739, 38.0249, 52.6973, 74.9606, 108.221, 168.931", \
            "32.3626, 39.9803, 52.3731, 71.8558, 101.859, 146.898, 213.772" \
          );
        }
        fall_transition (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.58154, 11.6004, 19.6319, 35.6802, 67.8241, 132.133, 260.64", \
            "8.37353, 11.9693, 19.673, 35.686, 67.8076, 132.096, 260.624", \
            "11.1619, 13.9933, 21.0071, 36.2104, 67.8577, 132.084, 260.623", \
            "14.6751, 18.6417, 25.2312, 39.1319, 69.2466, 132.13, 260.632", \
            "21.7515, 25.7893, 33.7477, 47.7503, 75.4753, 135.325, 260.906", \
            "34.6048, 39.7887, 48.265, 64.1571, 92.8367, 147.928, 267.027", \
            "57.7516, 64.7988, 76.1364, 93.4903, 125.118, 182.525, 292.945" \
          );
        }
      }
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
        cell_rise (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "14.9686, 17.2339, 21.398, 29.4737, 45.7948, 78.8346, 144.525", \
            "16.4182, 18.6744, 22.8251, 30.8736, 47.0537, 79.7943, 145.249", \
            "19.443, 21.6764, 25.7871, 33.7727, 49.7416, 81.8187, 146.87", \
            "25.0592, 27.278, 31.3124, 39.068, 54.6558, 86.3325, 150.984", \
            "33.6301, 35.9451, 40.0181, 47.6758, 62.9403, 94.0859, 157.914", \
            "46.8164, 49.3259, 53.5458, 61.1075, 76.0447, 106.419, 168.446", \
            "67.9244, 70.7648, 75.3974, 83.1953, 97.9849, 127.701, 188.021" \
          );
        }
        rise_transition (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.12707, 13.3559, 22.0735, 39.804, 75.5729, 147.409, 291.438", \
            "9.14643, 13.3839, 22.0869, 39.8042, 75.5714, 147.47, 291.417", \
            "9.23264, 13.4786, 22.1224, 39.8061, 75.5531, 147.49, 291.397", \
            "9.99212, 14.1087, 22.6203, 40.1659, 75.6943, 147.55, 291.399", \
            "11.1443, 15.0844, 23.42, 40.7604, 76.1773, 147.827, 291.504", \
            "13.4606, 16.9344, 24.911, 41.8035, 76.9703, 148.349, 291.796", \
            "17.1238, 20.5252, 28.0377, 44.3707, 78.7844, 149.647, 292.521" \
          );
        }
        cell_fall (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "15.8343, 17.9834, 21.7231, 28.6174, 42.3541, 70.3563, 126.208", \
            "17.3137, 19.4618, 23.2035, 30.0954, 43.7335, 71.5468, 127.092", \
            "20.4798, 22.6187, 26.362, 33.2782, 46.8739, 74.1635, 129.238", \
            "26.6611, 28.7955, 32.4977, 39.2711, 52.5167, 79.3083, 134.077", \
            "36.4828, 38.7831, 42.6514, 49.4898, 62.5501, 88.9832, 143.17", \
            "52.1863, 54.6846, 58.8037, 65.7488, 78.7038, 104.549, 157.226", \
            "79.1988, 81.979, 86.5243, 93.917, 106.978, 132.383, 183.615" \
          );
        }
        fall_transition (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.26069, 11.5533, 18.2928, 31.9851, 59.8829, 116.078, 228.896", \
            "8.27127, 11.5795, 18.3099, 31.9986, 59.8419, 116.068, 228.868", \
            "8.31969, 11.619, 18.3354, 32.0216, 59.9073, 116.109, 228.89", \
            "8.94653, 12.2076, 18.8206, 32.3125, 60.0466, 116.227, 228.936", \
            "10.6541, 13.6556, 20.034, 33.3356, 60.7337, 116.731, 228.936", \
            "13.6249, 16.2427, 21.9505, 34.6016, 61.8099, 117.449, 229.41", \
            "17.96, 20.6386, 25.8653, 37.1936, 63.808, 118.769, 230.212" \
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
