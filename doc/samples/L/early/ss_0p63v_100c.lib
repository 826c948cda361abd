library (racorr_L_early_ss_0p63v_100c) {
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
  voltage_map (VDD, 0.63);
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
  nom_temperature : 100;
  nom_voltage : 0.63;
  operating_conditions (PVT_0P63V_100C) {
    process : 1;
    temperature : 100;
    voltage : 0.63;
  }
  default_operating_conditions : PVT_0P63V_100C;
  lu_table_template (delay_template_8x7_0) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
    index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
  }
  lu_table_template (delay_template_8x7_1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
    index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
  }
  lu_table_template (delay_template_9x7_2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
    index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
  }
  cell (NOR3xp33_ASAP7_75t_L) {
    area : 0.0729;
    cell_leakage_power : 3309.8;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 4148.03;
      when : "(!A * !B * !C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 5165.57;
      when : "(A * !B * !C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 5030.85;
      when : "(!A * B * !C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1981.87;
      when : "(A * B * !C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 4966.75;
      when : "(!A * !B * C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1981.66;
      when : "(A * !B * C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1971.06;
      when : "(!A * B * C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1232.63;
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
      capacitance : 0.492767;
      rise_capacitance : 0.492713;
      fall_capacitance : 0.492821;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.445399;
      rise_capacitance : 0.444462;
      fall_capacitance : 0.446337;
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.457247;
      rise_capacitance : 0.455971;
      fall_capacitance : 0.458522;
    }
  }
  cell (INVx1_ASAP7_75t_L) {
    area : 0.04374;
    cell_leakage_power : 3625.43;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 2077.49;
      when : "(!A)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 5173.38;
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
        racorr_cell_rise_t0 : -264.2475621;
        racorr_cell_rise_a : 783.5178404;
        racorr_cell_rise_mu : -1.592645441;
        racorr_cell_rise_sigma : 0.0122985714;
        racorr_rise_transition_t0 : 43.44963614;
        racorr_rise_transition_a : 1.165524389;
        racorr_rise_transition_mu : 0.4739606039;
        racorr_rise_transition_sigma : 0.01056091852;
        racorr_cell_fall_t0 : -364.9886642;
        racorr_cell_fall_a : 1266.747409;
        racorr_cell_fall_mu : -2.193973447;
        racorr_cell_fall_sigma : 0.01334146929;
        racorr_fall_transition_t0 : 40.96370305;
        racorr_fall_transition_a : 0.04294357862;
        racorr_fall_transition_mu : 0.5013559073;
        racorr_fall_transition_sigma : 0.01293947681;
        cell_rise (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "7.08077, 10.5635, 17.3842, 30.911, 57.9887, 112.351, 221.041", \
            "8.18351, 11.6542, 18.5091, 32.0692, 59.0539, 113.195, 221.885", \
            "10.215, 13.9662, 20.7951, 34.3849, 61.4152, 115.34, 223.601", \
            "12.5361, 17.657, 25.5218, 39.0698, 66.1511, 120.131, 227.879", \
            "15.0041, 21.8662, 32.5121, 48.5729, 75.6057, 129.662, 237.552", \
            "16.9338, 26.1511, 40.4419, 62.1775, 94.6387, 148.694, 256.664", \
            "16.6061, 29.0597, 48.3005, 77.5555, 121.532, 186.768, 294.881", \
            "10.2455, 27.0872, 53.1118, 92.5615, 151.783, 240.168, 371.047" \
          );
        }
        rise_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "10.7297, 18.4913, 34.0179, 65.0809, 127.179, 251.433, 499.868", \
            "11.5518, 18.842, 34.0227, 65.0764, 127.181, 251.424, 499.917", \
            "14.071, 20.7671, 35.152, 65.2713, 127.204, 251.41, 499.906", \
            "19.6418, 25.9359, 39.2622, 67.8172, 127.817, 251.45, 499.871", \
            "28.0433, 36.3211, 49.6584, 76.2109, 133.073, 252.858, 499.894", \
            "41.5595, 52.6304, 69.6962, 96.9986, 150.189, 263.794, 502.834", \
            "62.9499, 78.3922, 101.816, 136.432, 191.675, 297.964, 524.77", \
            "97.2123, 119.924, 151.854, 200.423, 269.853, 380.93, 593.838" \
          );
        }
        cell_fall (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "5.90833, 8.60388, 13.8829, 24.3607, 45.415, 87.6534, 172.184", \
            "7.02832, 9.72986, 15.0414, 25.5481, 46.4796, 88.5553, 173.024", \
            "8.68654, 11.9997, 17.3611, 27.9167, 48.8863, 90.703, 174.83", \
            "10.3908, 14.9102, 21.8026, 32.6281, 53.6628, 95.5532, 179.168", \
            "11.7155, 17.8825, 27.3117, 41.3963, 63.1527, 105.137, 188.875", \
            "11.4834, 19.8892, 32.7767, 52.0713, 80.5736, 124.216, 208.123", \
            "7.09896, 18.5084, 36.1012, 62.5232, 101.59, 158.925, 246.337", \
            "-6.8963, 8.50888, 32.3794, 68.4573, 121.996, 200.589, 315.626" \
          );
        }
        fall_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "7.79632, 13.3311, 24.5342, 46.946, 91.7853, 181.399, 360.733", \
            "8.69059, 13.8352, 24.6493, 46.958, 91.789, 181.433, 360.637", \
            "11.2617, 15.9072, 26.0141, 47.384, 91.775, 181.45, 360.716", \
            "16.2516, 21.2626, 30.6873, 50.5138, 92.9037, 181.378, 360.783", \
            "24.1668, 30.764, 41.2201, 60.0183, 99.2629, 183.96, 360.687", \
            "37.1434, 46.1213, 59.7867, 81.247, 118.052, 197.078, 365.993", \
            "58.5379, 71.101, 89.9667, 117.86, 161.062, 234.982, 392.307", \
            "94.4285, 112.339, 138.838, 177.598, 233.881, 320.985, 468.04" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.593038;
      rise_capacitance : 0.592973;
      fall_capacitance : 0.593103;
    }
  }
  cell (NAND2xp5_ASAP7_75t_L) {
    area : 0.05832;
    cell_leakage_power : 2964.11;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 843.142;
      when : "(!A * !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 2076.77;
      when : "(A * !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 2038.96;
      when : "(!A * B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 6897.56;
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
        racorr_cell_rise_t0 : -205.4041277;
        racorr_cell_rise_a : 530.2214276;
        racorr_cell_rise_mu : -1.196443713;
        racorr_cell_rise_sigma : 0.01452156006;
        racorr_rise_transition_t0 : 42.42024077;
        racorr_rise_transition_a : 0.2058071668;
        racorr_rise_transition_mu : 0.5423579339;
        racorr_rise_transition_sigma : 0.01125842711;
        racorr_cell_fall_t0 : -344.0634628;
        racorr_cell_fall_a : 1070.428763;
        racorr_cell_fall_mu : -1.890735711;
        racorr_cell_fall_sigma : 0.01229582334;
        racorr_fall_transition_t0 : 22.3500269;
        racorr_fall_transition_a : 14.76750971;
        racorr_fall_transition_mu : -0.1281610983;
        racorr_fall_transition_sigma : 0.01004559178;
        cell_rise (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.22875, 9.86589, 14.9533, 24.9416, 44.8409, 84.7162, 164.472", \
            "8.24772, 10.865, 15.9841, 26.0147, 45.8587, 85.5765, 165.303", \
            "10.1384, 13.0777, 18.1484, 28.1976, 48.0934, 87.6591, 167.041", \
            "12.2279, 16.1726, 22.5195, 32.7079, 52.6187, 92.2554, 171.234", \
            "14.5459, 19.7352, 28.1355, 41.2631, 61.825, 101.424, 180.571", \
            "16.5057, 23.422, 34.5349, 51.9597, 78.7223, 120.039, 199.073", \
            "16.5733, 25.9099, 40.812, 64.0199, 99.6138, 153.631, 236.44", \
            "11.4188, 24.0396, 44.203, 75.4339, 122.897, 194.827, 303.476" \
          );
        }
        rise_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.0325, 15.7425, 27.1549, 50.0111, 95.704, 187.103, 369.816", \
            "10.7126, 16.0517, 27.1631, 49.9958, 95.699, 187.076, 369.897", \
            "13.2392, 18.0997, 28.5196, 50.4379, 95.6864, 187.076, 369.836", \
            "18.9087, 23.5573, 33.0394, 53.6238, 97.054, 187.053, 369.846", \
            "27.3139, 33.7046, 44.1153, 63.0072, 103.747, 190.324, 369.884", \
            "40.5305, 49.323, 63.176, 85.0582, 122.998, 204.298, 376.792", \
            "61.6491, 73.8728, 92.8451, 122.062, 166.6, 242.986, 405.054", \
            "95.1003, 112.624, 140.787, 179.657, 240.064, 329.856, 482.764" \
          );
        }
        cell_fall (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.8463, 9.24336, 13.9057, 23.1276, 41.5708, 78.554, 152.536", \
            "7.77969, 10.1848, 14.8872, 24.1383, 42.5082, 79.347, 153.297", \
            "9.18396, 12.1402, 16.8946, 26.1843, 44.5935, 81.2702, 154.922", \
            "10.4451, 14.3052, 20.5159, 30.3176, 48.7877, 85.5304, 158.791", \
            "11.0583, 16.2097, 24.4613, 37.2883, 57.1696, 93.9787, 167.397", \
            "9.50553, 16.436, 27.5174, 44.6784, 70.8293, 110.852, 184.402", \
            "2.53845, 11.8693, 26.821, 49.9754, 85.0924, 137.908, 218.269", \
            "-16.5664, -4.01296, 16.0925, 47.3836, 94.8279, 165.855, 272.094" \
          );
        }
        fall_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.57542, 14.6873, 24.9193, 45.3727, 86.3126, 168.198, 331.906", \
            "10.2944, 15.0861, 24.9655, 45.3775, 86.307, 168.179, 331.953", \
            "12.6098, 17.1071, 26.4308, 45.9298, 86.3011, 168.175, 331.925", \
            "17.7619, 22.1323, 30.9104, 49.2439, 87.8419, 168.171, 331.924", \
            "25.1848, 31.1364, 41.0834, 58.5878, 94.8548, 171.738, 332.129", \
            "37.9121, 45.6223, 58.1807, 78.6516, 113.871, 186.118, 339.456", \
            "59.3363, 69.7969, 86.4451, 112.136, 153.382, 224.495, 368.852", \
            "95.3393, 110.255, 133.057, 167.85, 220.841, 303.485, 445.537" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.467438;
      rise_capacitance : 0.470549;
      fall_capacitance : 0.464327;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.49662;
      rise_capacitance : 0.4965;
      fall_capacitance : 0.49674;
    }
  }
  cell (NOR2xp33_ASAP7_75t_L) {
    area : 0.05832;
    cell_leakage_power : 2377.37;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 1385.76;
      when : "(!A * !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 3356.31;
      when : "(A * !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 3446.41;
      when : "(!A * B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1321.01;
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
        racorr_cell_rise_t0 : -680.4782088;
        racorr_cell_rise_a : 3307.273641;
        racorr_cell_rise_mu : -3.634030113;
        racorr_cell_rise_sigma : 0.01355510336;
        racorr_rise_transition_t0 : 46.44714657;
        racorr_rise_transition_a : 4.887142887;
        racorr_rise_transition_mu : 0.4036469064;
        racorr_rise_transition_sigma : 0.0111106839;
        racorr_cell_fall_t0 : -253.8602098;
        racorr_cell_fall_a : 755.5934924;
        racorr_cell_fall_mu : -1.541642243;
        racorr_cell_fall_sigma : 0.02317757384;
        racorr_fall_transition_t0 : 49.33383559;
        racorr_fall_transition_a : 0.3321487362;
        racorr_fall_transition_mu : 0.5191908377;
        racorr_fall_transition_sigma : 0.02249886243;
        cell_rise (delay_template_9x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.7801, 15.6796, 25.3461, 44.6595, 83.2667, 160.457, 314.814", \
            "11.5642, 16.4885, 26.1572, 45.3797, 84.0766, 161.064, 315.424", \
            "13.3569, 18.2506, 27.9584, 47.1555, 85.4786, 162.505, 316.654", \
            "15.2193, 21.5563, 31.6631, 50.9043, 89.1685, 165.698, 319.649", \
            "16.3803, 24.6371, 37.8162, 58.4495, 96.8055, 173.162, 326.081", \
            "15.0323, 25.9924, 43.3495, 70.3216, 112.05, 188.553, 341.127", \
            "7.01302, 21.736, 44.9312, 80.7124, 135.399, 219.175, 372.032", \
            "-16.5258, 3.44775, 34.7527, 82.7222, 155.379, 265.425, 433.446", \
            "-73.8149, -46.7279, -4.20715, 60.5291, 158.129, 304.702, 525.703" \
          );
        }
        rise_transition (delay_template_9x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "18.1581, 29.3101, 51.6137, 96.1748, 185.463, 363.882, 720.719", \
            "18.4535, 29.3176, 51.5805, 96.168, 185.4, 363.961, 720.828", \
            "20.6417, 30.8647, 52.2375, 96.2326, 185.413, 363.866, 720.962", \
            "26.0418, 35.5174, 55.7196, 98.0516, 185.648, 363.882, 720.781", \
            "35.8121, 46.4984, 65.2666, 105.227, 189.584, 364.719, 720.799", \
            "50.3703, 63.7166, 86.2662, 124.756, 204.685, 372.747, 722.606", \
            "75.6395, 91.9675, 120.968, 165.71, 243.456, 403.432, 738.915", \
            "113.404, 138.482, 175.141, 232.577, 324.275, 481.334, 800.9", \
            "176.119, 211.423, 266.513, 341.095, 461.204, 641.947, 955.948" \
          );
        }
        cell_fall (delay_template_9x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.73711, 12.498, 19.891, 34.6978, 64.2187, 123.311, 241.476", \
            "9.65856, 13.4457, 20.8348, 35.5258, 65.0388, 124.031, 242.186", \
            "11.5609, 15.4499, 22.8766, 37.5163, 66.7539, 125.665, 243.711", \
            "13.6185, 18.8216, 27.0263, 41.704, 70.8674, 129.181, 246.885", \
            "15.4845, 22.362, 33.2815, 50.202, 79.4202, 137.535, 254.025", \
            "16.034, 25.2145, 39.7028, 62.1269, 96.4328, 154.787, 270.841", \
            "12.7014, 24.9799, 44.408, 74.3324, 119.814, 188.886, 305.52", \
            "0.0240663, 16.5159, 42.5471, 82.6856, 143.504, 235.103, 373.794", \
            "-33.5074, -11.3334, 23.5119, 77.4279, 159.202, 281.846, 465.923" \
          );
        }
        fall_transition (delay_template_9x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.1708, 20.0967, 35.9921, 67.7667, 131.233, 258.258, 512.293", \
            "12.5959, 20.2201, 36.0072, 67.7645, 131.283, 258.157, 512.231", \
            "14.8069, 21.8479, 36.8641, 67.8866, 131.289, 258.307, 512.006", \
            "20.173, 26.9018, 40.5843, 70.1735, 131.993, 258.326, 512.356", \
            "29.4124, 37.4896, 51.1966, 78.4129, 136.791, 260.087, 512.401", \
            "44.2538, 54.8455, 72.1286, 100.072, 153.83, 270.063, 516.213", \
            "67.745, 82.8199, 105.412, 141.137, 197.831, 304.596, 536.861", \
            "105.99, 127.149, 159.764, 206.729, 278.957, 392.497, 605.918", \
            "169.822, 200.221, 245.819, 313.221, 408.676, 554.474, 783.093" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.321856;
      rise_capacitance : 0.320644;
      fall_capacitance : 0.323068;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.34645;
      rise_capacitance : 0.346454;
      fall_capacitance : 0.346446;
    }
  }
  cell (HB1xp67_ASAP7_75t_L) {
    area : 0.05832;
    cell_leakage_power : 3627.12;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 4143.95;
      when : "(!A)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 3110.29;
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
        racorr_cell_rise_t0 : -279.2432798;
        racorr_cell_rise_a : 619.4432473;
        racorr_cell_rise_mu : -1.036269669;
        racorr_cell_rise_sigma : 0.01620268833;
        racorr_rise_transition_t0 : 17.18013852;
        racorr_rise_transition_a : 3.764101931;
        racorr_rise_transition_mu : 0.3862817543;
        racorr_rise_transition_sigma : 0.01617990929;
        racorr_cell_fall_t0 : -247.0451249;
        racorr_cell_fall_a : 514.8602862;
        racorr_cell_fall_mu : -0.8772329751;
        racorr_cell_fall_sigma : 0.01478823253;
        racorr_fall_transition_t0 : 18.87236824;
        racorr_fall_transition_a : 1.340591474;
        racorr_fall_transition_mu : 0.4551469726;
        racorr_fall_transition_sigma : 0.01476638138;
        cell_rise (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "15.9315, 18.9251, 24.3592, 34.6507, 54.9233, 95.4396, 175.986", \
            "16.9156, 19.9296, 25.4242, 35.7969, 56.0611, 96.3257, 176.637", \
            "18.7908, 21.8327, 27.389, 37.8931, 58.2176, 98.0454, 177.374", \
            "21.0592, 24.2491, 30.0002, 40.7704, 61.5377, 101.82, 180.464", \
            "22.7276, 26.0598, 31.9739, 43.1042, 64.5097, 106.033, 186.967", \
            "22.1327, 25.7695, 31.9782, 43.3695, 65.2532, 108.011, 190.778", \
            "15.2292, 19.3657, 26.1753, 38.0449, 60.5577, 104.456, 189.568", \
            "-6.44244, -1.62399, 6.20177, 19.0822, 42.5799, 88.1087, 175.939" \
          );
        }
        rise_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.7364, 17.0901, 28.0315, 50.3812, 95.6092, 186.552, 368.897", \
            "11.753, 17.1156, 28.0475, 50.3694, 95.5871, 186.583, 368.95", \
            "11.8948, 17.2121, 28.0827, 50.3969, 95.5916, 186.595, 368.833", \
            "12.9929, 18.0286, 28.6322, 50.6389, 95.7268, 186.615, 368.874", \
            "14.8986, 19.7738, 30.0595, 51.632, 96.2961, 186.905, 369.019", \
            "17.9617, 22.8552, 32.6307, 53.4676, 97.3922, 187.547, 369.487", \
            "22.7533, 27.9504, 37.5539, 57.4031, 100.037, 189.214, 370.282", \
            "29.9398, 35.5848, 45.8977, 64.9683, 106.112, 193.423, 373.209" \
          );
        }
        cell_fall (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "17.2036, 19.8649, 24.4506, 32.7221, 48.6053, 80.2129, 143.152", \
            "18.1739, 20.8497, 25.477, 33.8158, 49.7251, 81.2083, 144.062", \
            "20.2374, 22.9329, 27.6068, 36.0607, 52.0925, 83.3603, 145.343", \
            "23.4272, 26.2898, 31.1232, 39.7423, 56.0074, 87.4689, 148.749", \
            "26.5045, 29.5945, 34.7808, 43.8885, 60.7612, 93.1888, 156.174", \
            "28.2822, 31.6882, 37.2869, 46.8384, 64.2144, 97.7755, 162.547", \
            "25.6882, 29.5302, 35.7677, 46.0156, 64.085, 98.5281, 165.297", \
            "11.9996, 16.4139, 23.5766, 35.0276, 54.3472, 90.0923, 158.808" \
          );
        }
        fall_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.3071, 14.3153, 22.207, 38.1156, 70.3892, 135.825, 267.538", \
            "10.3352, 14.3363, 22.2199, 38.1169, 70.4308, 135.764, 267.493", \
            "10.452, 14.4362, 22.262, 38.1137, 70.411, 135.854, 267.549", \
            "11.7096, 15.4528, 22.9188, 38.4722, 70.5847, 135.905, 267.615", \
            "13.5975, 17.4839, 24.9895, 40.0558, 71.5265, 136.425, 267.6", \
            "16.5651, 20.5086, 27.8193, 42.5965, 73.4975, 137.722, 268.613", \
            "21.207, 25.5514, 33.0989, 47.308, 76.8491, 139.987, 270.035", \
            "28.3057, 33.5047, 41.1687, 55.9053, 83.9828, 145.288, 273.53" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.306605;
      rise_capacitance : 0.306584;
      fall_capacitance : 0.306625;
    }
  }
}
