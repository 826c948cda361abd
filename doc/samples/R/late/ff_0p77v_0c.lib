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
        racorr_cell_rise_t0 : 4.491486366;
        racorr_cell_rise_a : 14.73006975;
        racorr_cell_rise_mu : 0.1365078377;
        racorr_cell_rise_sigma : 0.01055403402;
        racorr_rise_transition_t0 : 14.84789877;
        racorr_rise_transition_a : 1.360725878;
        racorr_rise_transition_mu : 0.5264871279;
        racorr_rise_transition_sigma : 0.01055471199;
        racorr_cell_fall_t0 : 0.8606650882;
        racorr_cell_fall_a : 19.31266238;
        racorr_cell_fall_mu : 0.01747059911;
        racorr_cell_fall_sigma : 0.01120659088;
        racorr_fall_transition_t0 : 15.55489646;
        racorr_fall_transition_a : 0.2883107505;
        racorr_fall_transition_mu : 0.6185495235;
        racorr_fall_transition_sigma : 0.01119714364;
        cell_rise (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "5.29943, 7.45266, 11.6144, 19.7651, 36.1731, 69.2885, 135.49", \
            "6.87856, 9.02464, 13.2322, 21.4663, 37.7338, 70.4948, 136.707", \
            "9.6168, 12.2287, 16.467, 24.7822, 41.19, 73.6604, 139.12", \
            "13.6312, 17.3436, 22.8204, 31.3488, 47.8844, 80.6189, 145.489", \
            "19.5252, 24.8776, 32.7356, 43.9877, 61.1154, 94.0944, 159.443", \
            "28.4896, 35.9655, 47.2639, 63.4659, 86.311, 120.603, 186.477", \
            "42.9565, 53.0571, 68.7316, 91.9694, 124.925, 170.945, 239.632" \
          );
        }
        rise_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "6.45766, 10.9775, 20.1279, 38.4354, 75.0689, 148.288, 294.794", \
            "7.03656, 11.3441, 20.2248, 38.4467, 75.0537, 148.321, 294.729", \
            "9.48133, 12.8486, 21.271, 38.7856, 75.0743, 148.309, 294.798", \
            "13.4621, 17.6263, 24.8491, 41.098, 75.9475, 148.294, 294.82", \
            "19.8769, 25.4267, 33.9271, 48.5101, 80.9098, 150.413, 294.785", \
            "29.3641, 37.3827, 49.1302, 66.5018, 95.846, 160.369, 299.012", \
            "43.6209, 55.2295, 72.1579, 96.4516, 131.724, 190.726, 319.789" \
          );
        }
        cell_fall (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "4.95422, 6.87268, 10.5755, 17.839, 32.4713, 62.0584, 121.209", \
            "6.45084, 8.37858, 12.1331, 19.4759, 33.9726, 63.1963, 122.359", \
            "8.81623, 11.3325, 15.2245, 22.6481, 37.2878, 66.2345, 124.626", \
            "12.2059, 15.768, 21.0363, 28.9251, 43.6914, 72.9, 130.735", \
            "17.0156, 22.1062, 29.617, 40.4297, 56.3133, 85.7666, 144.076", \
            "23.9054, 31.0706, 41.8016, 57.2786, 79.1995, 111.081, 169.872", \
            "34.0468, 43.9768, 59.0639, 81.1414, 112.57, 156.752, 220.637" \
          );
        }
        fall_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "5.39738, 9.07899, 16.6584, 31.8382, 62.2215, 122.911, 244.38", \
            "6.12289, 9.55161, 16.8245, 31.8571, 62.198, 122.947, 244.296", \
            "8.34199, 11.2652, 18.0011, 32.3645, 62.2304, 122.937, 244.375", \
            "11.8401, 15.5315, 21.6885, 34.8926, 63.4032, 123.026, 244.431", \
            "17.4757, 22.3296, 29.995, 42.5048, 68.8587, 125.6, 244.504", \
            "25.8682, 33.0618, 43.2754, 58.982, 84.2902, 136.503, 249.956", \
            "40.7773, 49.1167, 64.225, 85.2537, 116.864, 167.752, 272.397" \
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
        racorr_cell_rise_t0 : 2.17055123;
        racorr_cell_rise_a : 17.52142404;
        racorr_cell_rise_mu : 0.04940356065;
        racorr_cell_rise_sigma : 0.01280733957;
        racorr_rise_transition_t0 : 13.55046486;
        racorr_rise_transition_a : 0.748336267;
        racorr_rise_transition_mu : 0.5585318078;
        racorr_rise_transition_sigma : 0.01266863597;
        racorr_cell_fall_t0 : 0.3514488629;
        racorr_cell_fall_a : 18.45987264;
        racorr_cell_fall_mu : 0.05518183163;
        racorr_cell_fall_sigma : 0.01020362329;
        racorr_fall_transition_t0 : 16.11066468;
        racorr_fall_transition_a : 0.1775096531;
        racorr_fall_transition_mu : 0.6535158485;
        racorr_fall_transition_sigma : 0.007825766319;
        cell_rise (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.59704, 7.31557, 10.5838, 16.8901, 29.446, 54.7485, 105.263", \
            "7.13523, 8.84076, 12.1476, 18.5483, 31.0351, 56.0047, 106.214", \
            "9.94238, 12.0202, 15.3552, 21.8211, 34.4508, 59.2512, 109.375", \
            "14.1116, 17.0508, 21.5613, 28.4072, 41.1519, 66.2238, 116.484", \
            "20.4044, 24.6124, 31.0802, 40.5814, 54.5085, 79.7814, 130.344", \
            "30.2555, 36.1042, 45.3234, 58.9935, 78.5613, 106.692, 157.383", \
            "46.5416, 54.4633, 67.155, 86.5712, 114.797, 154.534, 211.132" \
          );
        }
        rise_transition (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.23481, 9.70408, 16.6775, 30.5805, 58.4369, 114.103, 225.531", \
            "6.67733, 9.99695, 16.7197, 30.6073, 58.4603, 114.166, 225.509", \
            "9.14612, 11.553, 17.8646, 31.0229, 58.4595, 114.193, 225.531", \
            "13.0204, 16.2985, 21.592, 33.6169, 59.7047, 114.322, 225.524", \
            "19.2795, 23.6634, 30.5157, 41.6024, 65.4908, 117.222, 225.899", \
            "28.4794, 34.8173, 44.4438, 58.9656, 81.5686, 128.914, 231.768", \
            "42.4401, 51.3956, 65.3619, 85.9878, 115.902, 161.357, 255.493" \
          );
        }
        cell_fall (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.56771, 7.25928, 10.5096, 16.8595, 29.5655, 55.2269, 106.451", \
            "6.93739, 8.63603, 11.9357, 18.3672, 30.9955, 56.3325, 107.471", \
            "9.19585, 11.3867, 14.8314, 21.3223, 34.0781, 59.266, 110.269", \
            "12.3045, 15.3541, 20.0931, 27.2361, 40.0852, 65.4832, 116.487", \
            "16.6085, 20.8578, 27.5203, 37.4561, 52.0576, 77.639, 128.823", \
            "22.7002, 28.4966, 37.7224, 51.7194, 72.1558, 101.694, 152.971", \
            "31.5961, 39.4082, 51.9662, 71.3089, 100.073, 141.552, 201.119" \
          );
        }
        fall_transition (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.48046, 9.8266, 16.5511, 29.996, 56.87, 110.615, 217.942", \
            "7.3014, 10.2764, 16.6807, 29.9686, 56.8585, 110.608, 217.896", \
            "9.91919, 12.2655, 18.0192, 30.6019, 56.8597, 110.605, 217.977", \
            "12.8792, 16.4791, 22.0525, 33.5265, 58.4502, 110.693, 217.948", \
            "18.2686, 22.6264, 29.9388, 41.8298, 64.7249, 114.271, 218.395", \
            "26.646, 32.6157, 42.1205, 57.1177, 81.499, 127.128, 225.278", \
            "42.658, 48.6082, 61.3626, 81.1649, 111.416, 160.143, 251.304" \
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
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        racorr_cell_rise_t0 : -19.09540735;
        racorr_cell_rise_a : 45.34474169;
        racorr_cell_rise_mu : -0.09928492003;
        racorr_cell_rise_sigma : 0.01188467554;
        racorr_rise_transition_t0 : 8.987093595;
        racorr_rise_transition_a : 1.925035916;
        racorr_rise_transition_mu : 0.5023642726;
        racorr_rise_transition_sigma : 0.01257065333;
        racorr_cell_fall_t0 : -12.41563376;
        racorr_cell_fall_a : 34.7447071;
        racorr_cell_fall_mu : 0.01532329384;
        racorr_cell_fall_sigma : 0.01156783458;
        racorr_fall_transition_t0 : 8.40106365;
        racorr_fall_transition_a : 1.618736399;
        racorr_fall_transition_mu : 0.4877318228;
        racorr_fall_transition_sigma : 0.0125712628;
        cell_rise (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "13.0111, 14.8276, 18.1094, 24.3403, 36.9215, 62.4833, 113.148", \
            "14.5521, 16.3662, 19.6507, 25.901, 38.3785, 63.578, 113.925", \
            "17.7317, 19.5296, 22.7989, 29.0096, 41.3046, 65.8564, 115.855", \
            "23.3586, 25.1797, 28.4256, 34.5447, 46.6343, 70.9925, 120.482", \
            "31.9049, 33.8228, 37.1317, 43.2413, 55.2432, 79.3938, 128.299", \
            "44.6935, 46.8372, 50.3258, 56.4373, 68.2605, 91.9746, 140.003", \
            "64.109, 66.6366, 70.5733, 76.9511, 88.6768, 112.025, 159.183" \
          );
        }
        rise_transition (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.28268, 10.5851, 17.2945, 30.9472, 58.423, 113.846, 224.795", \
            "7.30319, 10.596, 17.3068, 30.9234, 58.4609, 113.755, 224.797", \
            "7.39335, 10.6763, 17.3596, 30.9681, 58.4851, 113.829, 224.732", \
            "8.06358, 11.2368, 17.8031, 31.2817, 58.6636, 113.972, 224.769", \
            "9.13454, 12.1094, 18.5491, 31.8503, 59.1609, 114.406, 224.968", \
            "11.3492, 14.0825, 19.8168, 32.7347, 59.7915, 114.849, 225.282", \
            "15.0696, 17.7677, 22.8289, 34.6117, 61.055, 115.614, 225.589" \
          );
        }
        cell_fall (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "13.5517, 15.3244, 18.3938, 24.0006, 35.2011, 58.0656, 103.453", \
            "15.1476, 16.9193, 19.9953, 25.646, 36.776, 59.3845, 104.403", \
            "18.4799, 20.25, 23.3427, 29.0342, 40.1146, 62.1125, 106.672", \
            "24.6521, 26.4486, 29.5393, 35.1436, 45.9883, 67.7508, 111.954", \
            "34.1752, 36.1263, 39.3813, 45.0872, 55.9389, 77.5386, 121.475", \
            "48.5654, 50.7853, 54.3165, 60.1945, 70.9977, 92.2999, 135.345", \
            "71.2123, 73.7664, 77.7827, 84.1106, 95.0499, 116.077, 158.312" \
          );
        }
        fall_transition (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.69121, 9.44692, 14.9794, 26.1857, 48.9145, 94.8277, 186.771", \
            "6.7064, 9.46166, 14.9904, 26.1479, 48.9298, 94.7842, 186.749", \
            "6.75621, 9.52948, 15.0202, 26.2024, 48.9333, 94.7745, 186.796", \
            "7.38374, 10.1034, 15.5231, 26.603, 49.1727, 94.9763, 186.864", \
            "8.82723, 11.2654, 16.563, 27.4848, 49.9093, 95.4451, 187.028", \
            "11.3189, 13.6872, 18.4368, 28.7764, 50.8015, 96.142, 187.441", \
            "15.319, 17.8154, 22.3119, 31.4777, 52.4705, 97.2904, 187.93" \
          );
        }
      }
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
