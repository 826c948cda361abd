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
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        racorr_cell_rise_t0 : 2.551320725;
        racorr_cell_rise_a : 16.57125354;
        racorr_cell_rise_mu : 0.09677161957;
        racorr_cell_rise_sigma : 0.01253013044;
        racorr_rise_transition_t0 : 14.01932239;
        racorr_rise_transition_a : 0.8054895736;
        racorr_rise_transition_mu : 0.5800501284;
        racorr_rise_transition_sigma : 0.01097646318;
        racorr_cell_fall_t0 : 474.1900662;
        racorr_cell_fall_a : 4651.727992;
        racorr_cell_fall_mu : 11.13150983;
        racorr_cell_fall_sigma : 0.008815920694;
        racorr_fall_transition_t0 : 13.21964337;
        racorr_fall_transition_a : 0.7814808249;
        racorr_fall_transition_mu : 0.5629082245;
        racorr_fall_transition_sigma : 0.009449383471;
        cell_rise (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.3551, 7.98702, 11.1601, 17.3778, 29.8979, 55.1986, 105.701", \
            "7.95199, 9.59822, 12.8134, 19.1064, 31.5179, 56.4252, 106.581", \
            "11.0821, 12.8868, 16.1216, 22.4759, 35.0119, 59.7251, 109.789", \
            "15.9078, 18.4558, 22.577, 29.1793, 41.8206, 66.7893, 116.963", \
            "23.171, 26.8265, 32.7059, 41.6879, 55.2776, 80.4506, 130.91", \
            "34.3687, 39.4754, 47.8785, 60.7854, 79.7405, 107.482, 158.051", \
            "52.8244, 59.6364, 71.1418, 89.4236, 116.718, 155.769, 211.919" \
          );
        }
        rise_transition (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.54582, 11.0074, 17.96, 31.8911, 59.763, 115.465, 226.856", \
            "7.99357, 11.2908, 18.0532, 31.8866, 59.766, 115.502, 226.821", \
            "9.96634, 12.7994, 19.1492, 32.3827, 59.7428, 115.522, 226.875", \
            "14.1708, 17.188, 22.6801, 34.9164, 61.0919, 115.63, 226.838", \
            "20.6615, 24.7609, 31.4527, 42.5849, 66.7677, 118.528, 227.278", \
            "30.3295, 36.2497, 45.5845, 59.9004, 82.6537, 130.13, 233.168", \
            "44.5676, 53.3142, 66.8677, 87.0742, 116.814, 162.443, 256.786" \
          );
        }
        cell_fall (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.72681, 7.35115, 10.5455, 16.8773, 29.5357, 55.2642, 106.423", \
            "6.84322, 8.46864, 11.6744, 18.0283, 30.6444, 55.9561, 107.304", \
            "8.65575, 10.5468, 13.89, 20.2251, 32.8882, 58.0959, 109.069", \
            "11.4332, 13.8577, 17.8757, 24.7142, 37.2958, 62.5253, 113.422", \
            "15.2293, 18.6753, 24.0887, 32.5079, 46.3414, 71.4612, 122.093", \
            "20.2331, 25.176, 32.874, 44.4124, 61.7601, 89.591, 139.853", \
            "27.3052, 34.1119, 44.9228, 61.2455, 85.1247, 120.301, 176.161" \
          );
        }
        fall_transition (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.50719, 9.8515, 16.5521, 29.9914, 56.8688, 110.615, 217.942", \
            "6.96924, 10.1889, 16.7454, 29.9779, 56.8712, 110.62, 217.904", \
            "8.40616, 11.3178, 17.5917, 30.5921, 57.0426, 110.634, 217.974", \
            "10.9245, 14.1153, 20.2647, 32.4652, 58.2894, 111.181, 217.976", \
            "16.108, 19.3489, 25.8652, 38.2298, 62.3939, 113.786, 218.832", \
            "25.4074, 29.3668, 36.2012, 49.4573, 74.0265, 122.282, 223.7", \
            "40.5664, 45.7677, 54.4572, 69.3952, 96.78, 145.514, 241.197" \
          );
        }
      }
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
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        racorr_cell_rise_t0 : -298.5025465;
        racorr_cell_rise_a : 971.1904352;
        racorr_cell_rise_mu : -1.799042355;
        racorr_cell_rise_sigma : 0.01107148008;
        racorr_rise_transition_t0 : 30.31748915;
        racorr_rise_transition_a : 2.199856272;
        racorr_rise_transition_mu : 0.4962004668;
        racorr_rise_transition_sigma : 0.01071394042;
        racorr_cell_fall_t0 : -258.3602195;
        racorr_cell_fall_a : 894.9394641;
        racorr_cell_fall_mu : -1.841233954;
        racorr_cell_fall_sigma : 0.01822999104;
        racorr_fall_transition_t0 : 63.92396722;
        racorr_fall_transition_a : 39.88793501;
        racorr_fall_transition_mu : 2.313288372;
        racorr_fall_transition_sigma : 0.008986711876;
        cell_rise (delay_template_8x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.86494, 10.9596, 17.0604, 29.1959, 53.4068, 102.378, 200.123", \
            "9.12992, 12.2084, 18.3296, 30.4883, 54.7093, 103.066, 200.964", \
            "11.5623, 14.7021, 20.7732, 32.9328, 57.2103, 105.567, 203.392", \
            "15.3731, 19.2312, 25.7861, 37.8365, 62.0462, 110.473, 207.172", \
            "21.0528, 26.2502, 34.485, 47.8803, 71.9397, 120.241, 217.163", \
            "29.4001, 36.5936, 47.794, 64.8675, 92.0309, 140.142, 236.574", \
            "42.767, 52.3721, 67.6308, 90.8829, 125.789, 180.371, 276.549", \
            "64.8234, 77.6784, 98.1344, 129.702, 177.138, 247.482, 357.11" \
          );
        }
        rise_transition (delay_template_8x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.8417, 17.3775, 30.4657, 56.6445, 108.98, 213.676, 423.03", \
            "11.161, 17.5164, 30.4718, 56.6281, 108.995, 213.651, 423.099", \
            "12.362, 18.4502, 31.0315, 56.7363, 108.996, 213.668, 423.041", \
            "15.5329, 21.251, 33.1731, 58.0948, 109.38, 213.731, 423.066", \
            "21.3443, 27.6112, 39.4207, 62.7622, 112.292, 214.541, 423.025", \
            "31.8223, 39.0648, 51.9069, 75.4197, 121.937, 220.509, 425.2", \
            "48.4041, 58.3066, 74.153, 100.399, 147.679, 240.329, 437.386", \
            "73.7691, 84.2202, 109.825, 143.522, 197.169, 291.676, 477.776" \
          );
        }
        cell_fall (delay_template_8x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.68311, 11.7027, 17.5984, 29.24, 52.6324, 99.8587, 194.164", \
            "10.2508, 13.2995, 19.257, 30.9906, 54.2325, 100.991, 195.351", \
            "13.494, 16.551, 22.5496, 34.3739, 57.7822, 104.219, 197.715", \
            "19.2796, 23.0259, 29.1826, 41.0623, 64.6103, 111.344, 204.183", \
            "28.0659, 33.3704, 41.6981, 54.459, 78.0832, 125.056, 218.465", \
            "41.4724, 49.0344, 60.9249, 78.7424, 104.996, 152.123, 245.963", \
            "62.7188, 73.258, 90.1218, 115.607, 152.668, 206.047, 300.158", \
            "98.1122, 112.438, 135.666, 171.661, 224.737, 300.345, 408.164" \
          );
        }
        fall_transition (delay_template_8x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.8189, 16.7448, 28.6241, 52.368, 99.9202, 194.901, 384.914", \
            "10.9785, 16.7508, 28.6222, 52.3827, 99.9212, 194.936, 384.987", \
            "12.293, 17.6517, 28.9809, 52.3965, 99.9245, 194.976, 384.906", \
            "16.2398, 20.9605, 31.2195, 53.4246, 99.966, 194.905, 384.996", \
            "23.1553, 28.8703, 38.5217, 58.6227, 102.761, 195.211, 385.066", \
            "33.3751, 41.5173, 54.0032, 73.9033, 113.773, 201.067, 385.775", \
            "48.8628, 60.1635, 78.313, 104.171, 144.64, 223.967, 398.063", \
            "81.8082, 88.5835, 115.375, 151.31, 204.439, 286.141, 445.157" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        racorr_cell_rise_t0 : -312.8109397;
        racorr_cell_rise_a : 1127.131818;
        racorr_cell_rise_mu : -2.074160789;
        racorr_cell_rise_sigma : 0.01143380225;
        racorr_rise_transition_t0 : 61.28095684;
        racorr_rise_transition_a : 14.44178478;
        racorr_rise_transition_mu : 1.519433176;
        racorr_rise_transition_sigma : 0.0104577391;
        racorr_cell_fall_t0 : -252.7459121;
        racorr_cell_fall_a : 868.680517;
        racorr_cell_fall_mu : -1.817101571;
        racorr_cell_fall_sigma : 0.01839542893;
        racorr_fall_transition_t0 : 37.87101294;
        racorr_fall_transition_a : 0.08944369452;
        racorr_fall_transition_mu : 0.8645081059;
        racorr_fall_transition_sigma : 0.01064202028;
        cell_rise (delay_template_8x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.81238, 10.9833, 17.1362, 29.2598, 53.572, 102.46, 200.193", \
            "9.19644, 12.3843, 18.6032, 30.8112, 54.995, 103.556, 201.296", \
            "12.1183, 15.3243, 21.5593, 33.8578, 58.1775, 106.473, 203.756", \
            "16.4858, 20.8791, 27.616, 39.9286, 64.3801, 112.909, 209.418", \
            "22.7626, 28.9303, 38.3237, 52.2169, 76.6943, 125.409, 222.335", \
            "32.1243, 40.4744, 53.614, 73.1097, 101.415, 150.192, 247.478", \
            "47.2739, 58.1022, 75.6846, 102.892, 142.735, 199.812, 297.237", \
            "72.7934, 86.9489, 109.807, 146.001, 201.425, 281.837, 396.601" \
          );
        }
        rise_transition (delay_template_8x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.8448, 17.382, 30.4692, 56.6455, 108.984, 213.674, 423.032", \
            "11.1583, 17.4077, 30.452, 56.6285, 109, 213.663, 423.092", \
            "13.1442, 18.7142, 30.9948, 56.6344, 108.978, 213.693, 423.032", \
            "17.9526, 22.9621, 33.9253, 58.0956, 109.137, 213.684, 423.027", \
            "24.6251, 31.5552, 42.785, 64.5332, 112.647, 214.212, 423.149", \
            "35.5242, 44.6959, 59.1078, 82.1504, 125.807, 221.403, 424.363", \
            "52.1506, 65.1258, 84.8055, 114.398, 161.036, 248.443, 439.521", \
            "79.6175, 91.2446, 123.97, 164.778, 225.005, 318.445, 494.479" \
          );
        }
        cell_fall (delay_template_8x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.93146, 11.059, 17.0436, 28.7533, 52.1883, 99.3695, 193.675", \
            "9.3807, 12.5432, 18.6205, 30.4487, 53.7567, 100.569, 194.891", \
            "12.5261, 15.6619, 21.7828, 33.7367, 57.2373, 103.744, 197.635", \
            "17.6578, 21.8349, 28.2757, 40.2849, 63.9642, 110.793, 203.708", \
            "25.4927, 31.4217, 40.3463, 53.53, 77.3018, 124.407, 217.917", \
            "37.5733, 45.9922, 58.7418, 77.2782, 104.058, 151.327, 245.307", \
            "56.8831, 68.6322, 86.6998, 113.256, 151.132, 205.102, 299.371", \
            "89.1054, 105.258, 130.338, 167.942, 222.229, 298.767, 407.206" \
          );
        }
        fall_transition (delay_template_8x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.21523, 15.1489, 27.0275, 50.7835, 98.2609, 193.287, 383.235", \
            "9.34773, 15.1395, 27.0235, 50.7782, 98.2941, 193.237, 383.329", \
            "10.8151, 16.0685, 27.2983, 50.7784, 98.2644, 193.303, 383.25", \
            "14.9821, 19.5299, 29.5795, 51.7403, 98.3329, 193.281, 383.263", \
            "21.6159, 27.527, 37.1636, 56.9588, 101.024, 193.512, 383.392", \
            "30.8032, 39.9845, 52.6178, 72.5777, 112.128, 199.302, 384.047", \
            "48.0521, 56.9974, 76.6473, 102.779, 143.372, 222.264, 396.362", \
            "77.5309, 86.1992, 113.444, 149.704, 202.95, 284.782, 443.527" \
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
