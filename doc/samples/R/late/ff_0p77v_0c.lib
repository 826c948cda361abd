library (racorr_R_late_ff_0p77v_0c) {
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
  lu_table_template (delay_template_7x7_0) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
  }
  lu_table_template (delay_template_7x7_1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
  }
  lu_table_template (delay_template_8x7_2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
    index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
  }
  cell (INVx1_ASAP7_75t_R) {
    area : 0.04374;
    cell_leakage_power : 25.0799;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 37.2916;
      when : "(!A)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 12.8682;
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
        racorr_cell_rise_t0 : 4.487678714;
        racorr_cell_rise_a : 14.73431609;
        racorr_cell_rise_mu : 0.1364289668;
        racorr_cell_rise_sigma : 0.01055403402;
        racorr_rise_transition_t0 : 14.84161419;
        racorr_rise_transition_a : 1.36353231;
        racorr_rise_transition_mu : 0.5262590238;
        racorr_rise_transition_sigma : 0.01055471199;
        racorr_cell_fall_t0 : 0.8565877065;
        racorr_cell_fall_a : 19.31820114;
        racorr_cell_fall_mu : 0.01737435322;
        racorr_cell_fall_sigma : 0.01120659088;
        racorr_fall_transition_t0 : 15.55301752;
        racorr_fall_transition_a : 0.288800412;
        racorr_fall_transition_mu : 0.6184418923;
        racorr_fall_transition_sigma : 0.01119714364;
        cell_rise (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "5.29943, 7.45266, 11.6144, 19.7651, 36.1731, 69.2885, 135.49", \
            "6.87879, 9.02486, 13.2323, 21.4663, 37.7338, 70.4948, 136.707", \
            "9.61711, 12.229, 16.467, 24.7822, 41.19, 73.6604, 139.12", \
            "13.6355, 17.3473, 22.8216, 31.3498, 47.8846, 80.619, 145.489", \
            "19.5312, 24.8841, 32.7374, 43.9898, 61.1156, 94.0947, 159.443", \
            "28.4932, 35.9751, 47.2812, 63.4845, 86.316, 120.607, 186.478", \
            "42.9596, 53.0625, 68.7525, 91.9993, 124.933, 170.955, 239.633" \
          );
        }
        rise_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "6.45766, 10.9775, 20.1279, 38.4354, 75.0689, 148.288, 294.794", \
            "7.18298, 11.3572, 20.2248, 38.4467, 75.0537, 148.321, 294.729", \
            "9.48133, 13.049, 21.271, 38.7856, 75.0743, 148.309, 294.798", \
            "13.5585, 17.6147, 24.8762, 41.1319, 75.9481, 148.295, 294.82", \
            "19.8838, 25.4202, 33.9271, 48.5467, 80.9104, 150.414, 294.785", \
            "29.4054, 37.3936, 49.1173, 66.5184, 95.8503, 160.484, 299.017", \
            "43.6869, 55.2676, 72.1625, 96.4579, 131.725, 190.774, 319.792" \
          );
        }
        cell_fall (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "4.95422, 6.87268, 10.5755, 17.839, 32.4713, 62.0584, 121.209", \
            "6.45103, 8.37872, 12.1332, 19.4759, 33.9726, 63.1963, 122.359", \
            "8.81646, 11.3328, 15.2245, 22.6481, 37.2878, 66.2345, 124.626", \
            "12.2086, 15.7703, 21.037, 28.9256, 43.6915, 72.9, 130.735", \
            "17.0202, 22.1104, 29.6182, 40.431, 56.3134, 85.7667, 144.076", \
            "23.9116, 31.0775, 41.8109, 57.289, 79.2025, 111.083, 169.873", \
            "34.0561, 43.9852, 59.0794, 81.1574, 112.575, 156.758, 220.637" \
          );
        }
        fall_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "5.39744, 9.07919, 16.6584, 31.8382, 62.2215, 122.911, 244.38", \
            "6.14809, 9.56399, 16.8245, 31.8571, 62.198, 122.947, 244.296", \
            "8.34199, 11.3017, 18.0012, 32.3645, 62.2304, 122.937, 244.375", \
            "11.8422, 15.5278, 21.6907, 34.9179, 63.404, 123.026, 244.431", \
            "17.4757, 22.3276, 29.9983, 42.4956, 68.8591, 125.601, 244.504", \
            "26.3418, 33.1172, 43.297, 58.9479, 84.2841, 136.606, 249.959", \
            "40.9384, 49.8455, 64.2334, 85.2356, 116.864, 167.689, 272.4" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.677795;
      rise_capacitance : 0.677587;
      fall_capacitance : 0.678003;
    }
  }
  cell (NAND2xp5_ASAP7_75t_R) {
    area : 0.05832;
    cell_leakage_power : 29.238;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 30.4635;
      when : "(!A * !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 37.1165;
      when : "(A * !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 32.2143;
      when : "(!A * B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 17.1576;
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
        racorr_cell_rise_t0 : 2.157414169;
        racorr_cell_rise_a : 17.53876599;
        racorr_cell_rise_mu : 0.04907984575;
        racorr_cell_rise_sigma : 0.01280733957;
        racorr_rise_transition_t0 : 13.54464143;
        racorr_rise_transition_a : 0.7505795464;
        racorr_rise_transition_mu : 0.5582463562;
        racorr_rise_transition_sigma : 0.01266863597;
        racorr_cell_fall_t0 : 0.3417802825;
        racorr_cell_fall_a : 18.47217741;
        racorr_cell_fall_mu : 0.05497305836;
        racorr_cell_fall_sigma : 0.01020362329;
        racorr_fall_transition_t0 : 16.11066468;
        racorr_fall_transition_a : 0.1775096531;
        racorr_fall_transition_mu : 0.6535158485;
        racorr_fall_transition_sigma : 0.007825766319;
        cell_rise (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.59706, 7.31558, 10.5838, 16.8901, 29.446, 54.7485, 105.263", \
            "7.13562, 8.84113, 12.1477, 18.5484, 30.9967, 56.0147, 106.265", \
            "9.94286, 12.0206, 15.3553, 21.8211, 34.4508, 59.2823, 109.425", \
            "14.1172, 17.0551, 21.5633, 28.4087, 41.1523, 66.2365, 116.543", \
            "20.4131, 24.6188, 31.0834, 40.5846, 54.5089, 79.7818, 130.344", \
            "30.2626, 36.1127, 45.3431, 59.0161, 78.5709, 106.699, 157.384", \
            "46.5504, 54.4737, 67.1848, 86.6039, 114.814, 154.552, 211.134" \
          );
        }
        rise_transition (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.23488, 9.70416, 16.6775, 30.5805, 58.4369, 114.103, 225.531", \
            "6.8369, 10.0171, 16.7197, 30.6073, 58.4598, 114.166, 225.509", \
            "9.14612, 11.7002, 17.8646, 31.023, 58.4595, 114.194, 225.531", \
            "13.1463, 16.3243, 21.5838, 33.6482, 59.7084, 114.325, 225.525", \
            "19.2795, 23.6698, 30.5297, 41.5747, 65.4937, 117.228, 225.899", \
            "28.4721, 34.8144, 44.4474, 58.9814, 81.5057, 128.997, 231.788", \
            "42.4401, 51.3796, 65.3619, 85.9915, 115.902, 161.235, 255.506" \
          );
        }
        cell_fall (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.56775, 7.2595, 10.5099, 16.8602, 29.5669, 55.2292, 106.457", \
            "6.93787, 8.63653, 11.936, 18.3675, 30.9961, 56.3336, 107.475", \
            "9.19629, 11.3872, 14.8315, 21.3225, 34.0786, 59.2674, 110.275", \
            "12.3083, 15.3577, 20.0953, 27.2379, 40.0857, 65.4842, 116.491", \
            "16.614, 20.8623, 27.5233, 37.4595, 52.0579, 77.64, 128.825", \
            "22.7044, 28.5002, 37.7341, 51.737, 72.1659, 101.702, 152.974", \
            "31.6014, 39.4147, 51.982, 71.3276, 100.088, 141.571, 201.121" \
          );
        }
        fall_transition (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.49615, 9.85223, 16.5533, 30, 56.8734, 110.624, 217.958", \
            "7.32067, 10.294, 16.6882, 29.989, 56.8674, 110.621, 217.91", \
            "9.93236, 12.2919, 18.0192, 30.6234, 56.8692, 110.622, 217.987", \
            "12.9396, 16.4916, 22.2296, 33.5621, 58.5031, 110.756, 217.975", \
            "18.269, 22.6719, 29.9388, 42.0914, 64.7605, 114.347, 218.429", \
            "26.7007, 32.7819, 42.1735, 57.1415, 81.6107, 127.175, 225.38", \
            "42.659, 49.6335, 61.5066, 81.2138, 111.416, 160.512, 251.336" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.534691;
      rise_capacitance : 0.54047;
      fall_capacitance : 0.528912;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.568058;
      rise_capacitance : 0.567945;
      fall_capacitance : 0.56817;
    }
  }
  cell (NOR2xp33_ASAP7_75t_R) {
    area : 0.05832;
    cell_leakage_power : 11.1612;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 25.3863;
      when : "(!A * !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 8.22865;
      when : "(A * !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 9.10404;
      when : "(!A * B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1.92585;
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
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        racorr_cell_rise_t0 : -317.0064021;
        racorr_cell_rise_a : 1150.024251;
        racorr_cell_rise_mu : -2.101526767;
        racorr_cell_rise_sigma : 0.01143380225;
        racorr_rise_transition_t0 : 77.46433518;
        racorr_rise_transition_a : 47.79742778;
        racorr_rise_transition_mu : 2.118166431;
        racorr_rise_transition_sigma : 0.0104577391;
        racorr_cell_fall_t0 : -254.6429483;
        racorr_cell_fall_a : 878.1355823;
        racorr_cell_fall_mu : -1.830568064;
        racorr_cell_fall_sigma : 0.01839542893;
        racorr_fall_transition_t0 : 38.14735304;
        racorr_fall_transition_a : 0.1379036011;
        racorr_fall_transition_mu : 0.8827812377;
        racorr_fall_transition_sigma : 0.01064202028;
        cell_rise (delay_template_8x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.81257, 10.9838, 17.1371, 29.261, 53.576, 102.468, 200.211", \
            "9.19749, 12.385, 18.6036, 30.8116, 54.9965, 103.559, 201.303", \
            "12.1191, 15.3252, 21.5597, 33.8585, 58.1804, 106.472, 203.756", \
            "16.4948, 20.8874, 27.6193, 39.9315, 64.3818, 112.909, 209.418", \
            "22.7731, 28.9412, 38.3277, 52.2218, 76.695, 125.411, 222.344", \
            "32.1325, 40.4866, 53.6434, 73.1483, 101.427, 150.204, 247.482", \
            "47.277, 58.1146, 75.7051, 102.939, 142.752, 199.836, 297.24", \
            "72.8063, 86.979, 109.807, 146.028, 201.492, 281.94, 396.612" \
          );
        }
        rise_transition (delay_template_8x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.8452, 17.3831, 30.4724, 56.6498, 108.991, 213.684, 423.055", \
            "11.1757, 17.4373, 30.4619, 56.6423, 109.007, 213.68, 423.102", \
            "13.1442, 18.7539, 30.9973, 56.6489, 108.986, 213.71, 423.056", \
            "17.9148, 23.0382, 34.06, 58.2308, 109.17, 213.717, 423.066", \
            "24.6251, 31.564, 42.817, 64.7044, 112.658, 214.249, 423.186", \
            "35.5588, 44.7558, 59.1541, 82.2829, 126.114, 221.786, 424.515", \
            "52.2126, 65.1803, 84.8125, 114.426, 161.186, 248.999, 439.633", \
            "79.8346, 95.9377, 123.97, 164.794, 225.005, 318.709, 494.688" \
          );
        }
        cell_fall (delay_template_8x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.93148, 11.059, 17.0436, 28.7533, 52.1883, 99.3695, 193.675", \
            "9.38118, 12.5435, 18.6206, 30.4487, 53.7567, 100.569, 194.891", \
            "12.5266, 15.6623, 21.7828, 33.736, 57.2373, 103.744, 197.635", \
            "17.6637, 21.8392, 28.2772, 40.2859, 63.9644, 110.793, 203.708", \
            "25.5053, 31.4309, 40.3488, 53.5322, 77.3021, 124.407, 217.917", \
            "37.5995, 46.0197, 58.7704, 77.3, 104.063, 151.331, 245.308", \
            "56.9419, 68.6831, 86.7626, 113.307, 151.142, 205.111, 299.373", \
            "89.1697, 105.335, 130.473, 168.05, 222.297, 298.83, 407.211" \
          );
        }
        fall_transition (delay_template_8x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.21523, 15.1488, 27.0275, 50.7841, 98.2609, 193.287, 383.235", \
            "9.36646, 15.151, 27.0235, 50.7782, 98.2941, 193.237, 383.329", \
            "10.8349, 16.0986, 27.2983, 50.7785, 98.2644, 193.303, 383.25", \
            "14.9987, 19.5258, 29.7488, 51.8738, 98.3333, 193.281, 383.263", \
            "21.6159, 27.5609, 37.1944, 57.2642, 101.024, 193.513, 383.392", \
            "32.0264, 40.0862, 52.6206, 72.5923, 112.357, 199.525, 384.049", \
            "48.2466, 59.3687, 76.6473, 102.779, 143.372, 222.679, 396.365", \
            "77.5309, 90.9819, 113.508, 149.772, 203.014, 284.901, 443.638" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.357109;
      rise_capacitance : 0.356623;
      fall_capacitance : 0.357595;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.387193;
      rise_capacitance : 0.387303;
      fall_capacitance : 0.387083;
    }
  }
  cell (HB1xp67_ASAP7_75t_R) {
    area : 0.05832;
    cell_leakage_power : 25.5613;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 22.0598;
      when : "(!A)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 29.0629;
      when : "(A)";
      related_pg_pin : VDD;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "A";
      max_capacitance : 23.04;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.334399;
      rise_capacitance : 0.334775;
      fall_capacitance : 0.334022;
    }
  }
}
