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
            "6.87866, 9.0247, 13.2322, 21.4663, 37.7338, 70.4948, 136.707", \
            "9.61711, 12.2288, 16.467, 24.7822, 41.19, 73.6604, 139.12", \
            "13.6331, 17.3449, 22.8209, 31.3492, 47.8845, 80.6189, 145.489", \
            "19.5312, 24.8816, 32.7374, 43.9888, 61.1156, 94.0945, 159.443", \
            "28.4959, 35.9722, 47.2712, 63.471, 86.3134, 120.604, 186.477", \
            "42.9596, 53.0686, 68.7525, 91.9843, 124.933, 170.95, 239.633" \
          );
        }
        rise_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "6.45766, 10.9775, 20.1279, 38.4354, 75.0689, 148.288, 294.794", \
            "7.03656, 11.3441, 20.2248, 38.4467, 75.0537, 148.321, 294.729", \
            "9.48133, 12.8486, 21.271, 38.7856, 75.0743, 148.309, 294.798", \
            "13.4645, 17.6279, 24.8491, 41.0981, 75.9478, 148.294, 294.82", \
            "19.8838, 25.4311, 33.9271, 48.5103, 80.9104, 150.413, 294.785", \
            "29.3912, 37.4006, 49.1318, 66.5031, 95.8468, 160.37, 299.013", \
            "43.6869, 55.2727, 72.1625, 96.4552, 131.725, 190.727, 319.792" \
          );
        }
        cell_fall (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "4.95422, 6.87268, 10.5755, 17.839, 32.4713, 62.0584, 121.209", \
            "6.45091, 8.37862, 12.1331, 19.4759, 33.9726, 63.1963, 122.359", \
            "8.81646, 11.3327, 15.2245, 22.6481, 37.2878, 66.2345, 124.626", \
            "12.2073, 15.769, 21.0366, 28.9254, 43.6914, 72.9, 130.735", \
            "17.0202, 22.1092, 29.6182, 40.4304, 56.3134, 85.7667, 144.076", \
            "23.9121, 31.0766, 41.8069, 57.2822, 79.201, 111.082, 169.872", \
            "34.0561, 43.9889, 59.0794, 81.1521, 112.575, 156.755, 220.637" \
          );
        }
        fall_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "5.39744, 9.07904, 16.6584, 31.8382, 62.2215, 122.911, 244.38", \
            "6.12292, 9.55164, 16.8245, 31.8571, 62.198, 122.947, 244.296", \
            "8.34199, 11.2652, 18.0012, 32.3645, 62.2304, 122.937, 244.375", \
            "11.8401, 15.5319, 21.6897, 34.8936, 63.4034, 123.026, 244.431", \
            "17.4757, 22.3308, 29.9983, 42.5073, 68.8591, 125.6, 244.504", \
            "25.9203, 33.0965, 43.2806, 58.9857, 84.2904, 136.503, 249.957", \
            "40.9384, 49.2189, 64.2334, 85.2593, 116.864, 167.753, 272.4" \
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
            "5.59706, 7.31559, 10.5838, 16.8901, 29.446, 54.7485, 105.263", \
            "7.13539, 8.84086, 12.1476, 18.5484, 31.0352, 56.011, 106.236", \
            "9.94286, 12.0205, 15.3553, 21.8211, 34.4508, 59.2658, 109.425", \
            "14.1145, 17.0528, 21.5623, 28.4078, 41.1521, 66.2333, 116.513", \
            "20.4131, 24.6185, 31.0834, 40.5833, 54.5089, 79.7816, 130.344", \
            "30.2659, 36.1147, 45.3344, 59.0017, 78.5663, 106.695, 157.383", \
            "46.5504, 54.4821, 67.1848, 86.5946, 114.814, 154.544, 211.134" \
          );
        }
        rise_transition (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.23488, 9.70413, 16.6775, 30.5805, 58.4369, 114.103, 225.531", \
            "6.67737, 9.99698, 16.7197, 30.6073, 58.4603, 114.166, 225.509", \
            "9.14612, 11.553, 17.8646, 31.0229, 58.4595, 114.194, 225.531", \
            "13.0204, 16.3003, 21.597, 33.6211, 59.7061, 114.324, 225.524", \
            "19.2795, 23.6687, 30.5297, 41.613, 65.4937, 117.224, 225.899", \
            "28.4794, 34.8212, 44.4538, 58.973, 81.5705, 128.917, 231.774", \
            "42.4401, 51.3956, 65.3619, 85.9878, 115.902, 161.361, 255.506" \
          );
        }
        cell_fall (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.56775, 7.25943, 10.5099, 16.8602, 29.5669, 55.2297, 106.457", \
            "6.93756, 8.63622, 11.9359, 18.3677, 30.9966, 56.335, 107.476", \
            "9.19629, 11.387, 14.8315, 21.3225, 34.0786, 59.2681, 110.275", \
            "12.3065, 15.3556, 20.094, 27.2368, 40.0857, 65.4849, 116.491", \
            "16.614, 20.8621, 27.5233, 37.4579, 52.0579, 77.6399, 128.825", \
            "22.7066, 28.5032, 37.7294, 51.7253, 72.1604, 101.697, 152.973", \
            "31.6014, 39.4184, 51.982, 71.3241, 100.088, 141.561, 201.121" \
          );
        }
        fall_transition (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.49615, 9.83901, 16.5533, 29.9989, 56.8734, 110.623, 217.958", \
            "7.31527, 10.2864, 16.6818, 29.9713, 56.8649, 110.617, 217.909", \
            "9.93236, 12.2737, 18.0192, 30.6045, 56.8692, 110.616, 217.987", \
            "12.8881, 16.4847, 22.0525, 33.5326, 58.4709, 110.718, 217.97", \
            "18.269, 22.6266, 29.9388, 41.8415, 64.7605, 114.311, 218.429", \
            "26.6466, 32.6353, 42.1698, 57.1592, 81.5216, 127.154, 225.31", \
            "42.659, 48.6665, 61.5066, 81.2597, 111.416, 160.153, 251.336" \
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
            "7.81257, 10.9837, 17.1371, 29.2616, 53.576, 102.469, 200.211", \
            "9.19681, 12.3848, 18.6038, 30.8127, 54.9984, 103.562, 201.304", \
            "12.1191, 15.3248, 21.5597, 33.859, 58.1804, 106.475, 203.756", \
            "16.4894, 20.8818, 27.6175, 39.9303, 64.3823, 112.912, 209.422", \
            "22.7731, 28.9378, 38.3277, 52.2196, 76.695, 125.412, 222.344", \
            "32.1346, 40.4841, 53.6232, 73.1173, 101.421, 150.198, 247.485", \
            "47.277, 58.1134, 75.7051, 102.911, 142.752, 199.824, 297.24", \
            "72.8063, 86.9556, 109.807, 146.032, 201.492, 281.88, 396.612" \
          );
        }
        rise_transition (delay_template_8x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.8452, 17.3832, 30.4724, 56.6503, 108.991, 213.687, 423.055", \
            "11.1585, 17.4087, 30.4549, 56.6331, 109.008, 213.676, 423.116", \
            "13.1442, 18.7149, 30.9973, 56.6388, 108.986, 213.708, 423.056", \
            "17.9526, 22.9669, 33.9392, 58.1098, 109.147, 213.701, 423.058", \
            "24.6251, 31.5669, 42.817, 64.5602, 112.658, 214.231, 423.186", \
            "35.5454, 44.7184, 59.1321, 82.1888, 125.872, 221.477, 424.435", \
            "52.2126, 65.1672, 84.8125, 114.455, 161.186, 248.59, 439.633", \
            "79.8346, 91.3814, 123.97, 164.778, 225.005, 318.513, 494.688" \
          );
        }
        cell_fall (delay_template_8x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.93148, 11.059, 17.0436, 28.7534, 52.1883, 99.3695, 193.675", \
            "9.38085, 12.5433, 18.6205, 30.4487, 53.7567, 100.569, 194.891", \
            "12.5266, 15.6622, 21.7828, 33.7368, 57.2373, 103.744, 197.635", \
            "17.6618, 21.8375, 28.2765, 40.2854, 63.9643, 110.793, 203.708", \
            "25.5053, 31.4295, 40.3488, 53.5315, 77.3021, 124.407, 217.917", \
            "37.6006, 46.0156, 58.7613, 77.2906, 104.061, 151.329, 245.308", \
            "56.9419, 68.6924, 86.7626, 113.295, 151.142, 205.108, 299.373", \
            "89.1697, 105.356, 130.473, 168.045, 222.297, 298.808, 407.211" \
          );
        }
        fall_transition (delay_template_8x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.21523, 15.1489, 27.0275, 50.7835, 98.2609, 193.287, 383.235", \
            "9.35586, 15.1459, 27.0235, 50.7782, 98.2941, 193.237, 383.329", \
            "10.8349, 16.0826, 27.2983, 50.7785, 98.2644, 193.303, 383.25", \
            "14.9959, 19.543, 29.5914, 51.7504, 98.3331, 193.281, 383.263", \
            "21.6159, 27.5383, 37.1944, 56.9818, 101.024, 193.512, 383.392", \
            "30.8786, 40.04, 52.6392, 72.5927, 112.128, 199.303, 384.048", \
            "48.2466, 57.1371, 76.6473, 102.779, 143.372, 222.264, 396.365", \
            "77.5309, 86.2257, 113.508, 149.771, 203.014, 284.863, 443.638" \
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
