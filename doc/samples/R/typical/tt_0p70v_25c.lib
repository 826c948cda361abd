library (racorr_R_typical_tt_0p70v_25c) {
  comment : "typical view written by racorr char from its own ngspice runs";
  delay_model : table_lookup;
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
    index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
  }
  lu_table_template (delay_template_9x7_1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
    index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
  }
  cell (INVx1_ASAP7_75t_R) {
    area : 0.04374;
    cell_leakage_power : 36.6072;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 35.493;
      when : "(!A)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 37.7213;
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
        cell_rise (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "6.73726, 9.74902, 15.5997, 27.136, 50.3274, 97.0472, 190.413", \
            "8.26551, 11.2871, 17.1978, 28.8204, 51.8561, 98.1887, 191.612", \
            "11.2785, 14.4377, 20.3703, 32.086, 55.2673, 101.288, 193.933", \
            "15.6574, 20.164, 26.7724, 38.5443, 61.8727, 108.146, 200.131", \
            "21.6605, 28.2904, 37.8477, 51.4417, 74.8763, 121.425, 213.871", \
            "29.6352, 39.3293, 53.4197, 73.1632, 100.775, 147.57, 240.49", \
            "40.1729, 53.9686, 74.475, 103.585, 143.771, 199.432, 292.9", \
            "54.2271, 73.3669, 102.379, 144.654, 203.873, 284.95, 396.723" \
          );
        }
        rise_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "8.861, 15.2466, 28.0305, 53.5933, 104.705, 206.915, 411.35", \
            "9.33191, 15.3944, 28.0289, 53.5929, 104.719, 206.914, 411.403", \
            "11.3033, 16.7902, 28.6748, 53.6399, 104.691, 206.961, 411.34", \
            "16.2524, 21.1229, 31.8345, 55.3071, 104.996, 206.94, 411.393", \
            "23.8801, 30.5657, 40.8255, 62.0144, 108.647, 207.599, 411.503", \
            "35.3444, 44.977, 59.1222, 80.223, 122.414, 215.231, 412.874", \
            "52.4212, 66.5252, 87.0515, 116.242, 159.027, 243.213, 428.796", \
            "78.5769, 98.7556, 128.636, 171.086, 230.453, 316.709, 484.779" \
          );
        }
        cell_fall (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "6.01014, 8.53123, 13.429, 23.1028, 42.5705, 81.8629, 160.403", \
            "7.50618, 10.0509, 15.0083, 24.7577, 44.0763, 82.991, 161.544", \
            "10.2457, 13.1323, 18.1261, 27.9623, 47.412, 86.0032, 163.828", \
            "14.0898, 18.2469, 24.351, 34.2794, 53.8722, 92.7082, 169.848", \
            "19.3454, 25.3861, 34.1754, 46.7203, 66.5881, 105.675, 183.272", \
            "26.3101, 35.0639, 47.8644, 65.985, 91.4464, 131.215, 209.27", \
            "35.2821, 47.8108, 66.3339, 92.7356, 129.557, 180.899, 260.423", \
            "46.3991, 64.1265, 90.5801, 128.777, 182.436, 256.708, 359.743" \
          );
        }
        fall_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "6.91068, 11.875, 21.8302, 41.7498, 81.5541, 161.211, 320.434", \
            "7.47294, 12.1082, 21.8374, 41.7523, 81.5884, 161.156, 320.545", \
            "9.43751, 13.5925, 22.69, 41.8788, 81.5686, 161.244, 320.452", \
            "13.6707, 17.9153, 26.0029, 43.9089, 82.0418, 161.171, 320.499", \
            "20.2572, 25.8968, 34.8361, 50.9375, 86.4296, 162.453, 320.59", \
            "30.6954, 38.5173, 50.372, 68.5996, 100.803, 171.479, 323.178", \
            "47.2199, 58.4267, 74.9789, 99.3251, 136.195, 200.676, 341.512", \
            "73.5588, 89.8979, 113.638, 147.863, 197.261, 271.33, 400.373" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.614929;
      rise_capacitance : 0.614851;
      fall_capacitance : 0.615007;
    }
  }
  cell (NOR2xp33_ASAP7_75t_R) {
    area : 0.05832;
    cell_leakage_power : 20.3926;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 23.9538;
      when : "(!A * !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 24.113;
      when : "(A * !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 25.4659;
      when : "(!A * B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 8.03766;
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
        cell_rise (delay_template_9x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.3441, 14.695, 23.281, 40.3832, 74.571, 143.414, 280.924", \
            "11.6207, 16.0011, 24.6562, 41.8143, 75.9822, 144.237, 281.93", \
            "13.994, 18.389, 27.0831, 44.3308, 78.6042, 146.878, 283.453", \
            "17.7887, 22.9124, 31.7923, 49.1018, 83.5221, 152.017, 288.505", \
            "23.0281, 29.6792, 40.4759, 58.5266, 93.0568, 161.794, 298.765", \
            "29.5397, 38.8476, 53.2002, 75.5249, 111.966, 180.935, 318.303", \
            "36.9464, 50.115, 70.2229, 100.154, 145.612, 218.839, 356.641", \
            "44.4419, 62.8058, 91.0683, 132.956, 194.09, 285.813, 432.614", \
            "48.9172, 74.41, 113.89, 172.822, 258.443, 382.039, 566.254" \
          );
        }
        rise_transition (delay_template_9x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "14.9717, 24.1735, 42.5742, 79.3793, 152.98, 300.169, 594.616", \
            "15.0522, 24.1763, 42.5727, 79.3685, 152.989, 300.185, 594.552", \
            "16.0548, 24.8196, 42.7761, 79.3685, 152.976, 300.201, 594.589", \
            "19.1858, 27.3109, 44.5023, 80.1185, 152.99, 300.202, 594.614", \
            "25.9948, 34.4329, 50.2412, 84.0674, 154.838, 300.276, 594.648", \
            "37.6346, 47.459, 64.7176, 96.3298, 163.278, 304.297, 594.813", \
            "56.3973, 68.9997, 89.9437, 125.305, 188.651, 321.846, 603.219", \
            "85.0514, 102.467, 130.326, 174.317, 246.226, 373.253, 639.04", \
            "129.824, 154.235, 192.796, 251.851, 342.547, 487.935, 742.275" \
          );
        }
        cell_fall (delay_template_9x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.9129, 13.6636, 21.0196, 35.6005, 64.8564, 123.749, 241.43", \
            "11.3982, 15.1812, 22.5965, 37.2464, 66.3471, 124.831, 242.55", \
            "14.4515, 18.2532, 25.7165, 40.456, 69.6987, 127.863, 244.808", \
            "20.0457, 24.4587, 31.9839, 46.7835, 76.1664, 134.588, 250.886", \
            "28.1558, 34.4087, 44.1434, 59.4381, 88.9043, 147.564, 264.347", \
            "39.6835, 48.6021, 62.5046, 83.2212, 114.332, 173.133, 290.343", \
            "56.2192, 68.791, 88.5999, 118.259, 161.176, 224.12, 341.558", \
            "80.5894, 98.0337, 125.824, 167.987, 229.493, 316.975, 443.654", \
            "117.702, 141.736, 180.121, 239.082, 326.389, 451.785, 628.504" \
          );
        }
        fall_transition (delay_template_9x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "13.1144, 20.5544, 35.4408, 65.1929, 124.732, 243.713, 481.711", \
            "13.2389, 20.5673, 35.4347, 65.204, 124.724, 243.74, 481.636", \
            "14.4975, 21.3501, 35.6551, 65.2116, 124.734, 243.753, 481.71", \
            "18.4616, 24.6393, 37.8947, 66.0485, 124.714, 243.738, 481.763", \
            "26.3952, 33.1901, 45.2367, 71.1689, 126.858, 243.777, 481.669", \
            "38.6617, 47.7447, 62.2989, 86.6171, 137.861, 248.634, 481.922", \
            "57.5269, 70.2334, 90.0141, 120.364, 169.442, 271.206, 492.091", \
            "86.8979, 104.925, 132.661, 174.193, 236.375, 335.017, 538.099", \
            "133.537, 159.234, 198.621, 256.869, 342.385, 468.411, 666.249" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_9x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.2506, 14.6667, 23.2977, 40.3968, 74.6477, 143.421, 280.915", \
            "11.5118, 15.9712, 24.6787, 41.8528, 75.976, 144.449, 281.94", \
            "14.234, 18.6897, 27.4473, 44.7246, 78.9741, 147.163, 284.072", \
            "18.8538, 24.2728, 33.0877, 50.4192, 84.819, 153.222, 289.537", \
            "24.8697, 32.5012, 44.0364, 61.8987, 96.3749, 165.02, 301.733", \
            "32.3151, 43.1601, 59.5572, 83.5049, 119.539, 188.286, 325.417", \
            "41.0074, 56.1287, 79.3766, 113.523, 162.4, 234.823, 372.086", \
            "50.3225, 71.0152, 103.284, 151.603, 221.371, 320.17, 465.395", \
            "58.1666, 86.3333, 130.418, 197.305, 295.909, 437.002, 635.694" \
          );
        }
        rise_transition (delay_template_9x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "14.9762, 24.1759, 42.5755, 79.3792, 152.981, 300.169, 594.616", \
            "15.0162, 24.172, 42.575, 79.37, 152.989, 300.189, 594.552", \
            "16.5544, 24.9907, 42.7263, 79.3783, 152.968, 300.203, 594.604", \
            "21.1993, 28.7173, 45.1313, 80.0987, 152.964, 300.183, 594.629", \
            "29.7211, 38.4288, 53.1738, 85.5515, 154.991, 300.191, 594.626", \
            "42.0776, 53.5519, 71.8543, 102.125, 166.395, 304.744, 594.655", \
            "61.039, 76.7718, 101.142, 138.604, 200.028, 328.293, 604.242", \
            "90.425, 112.151, 145.734, 196.179, 272.117, 395.87, 651.899", \
            "137.154, 167.252, 213.766, 283.485, 386.208, 539.329, 787.524" \
          );
        }
        cell_fall (delay_template_9x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.31203, 13.1404, 20.5521, 35.1745, 64.4615, 123.311, 240.993", \
            "10.6877, 14.5726, 22.0772, 36.7892, 65.9441, 124.473, 242.153", \
            "13.6248, 17.5181, 25.094, 39.9313, 69.2433, 127.467, 244.465", \
            "18.6846, 23.5173, 31.2241, 46.1464, 75.6358, 134.13, 250.491", \
            "25.8718, 32.7343, 43.0467, 58.6603, 88.2605, 147.026, 263.887", \
            "36.0705, 45.8568, 60.5973, 82.0172, 113.54, 172.478, 289.808", \
            "50.646, 64.4644, 85.4847, 116.183, 159.915, 223.312, 340.905", \
            "71.8186, 91.129, 120.759, 164.532, 227.28, 315.661, 442.832", \
            "103.24, 130.098, 171.459, 233.095, 322.514, 449.409, 627.147" \
          );
        }
        fall_transition (delay_template_9x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.4677, 18.8994, 33.7706, 63.5163, 122.993, 241.92, 479.875", \
            "11.4943, 18.8997, 33.7639, 63.512, 123.006, 241.956, 479.832", \
            "12.8502, 19.6045, 33.9103, 63.511, 122.991, 241.988, 479.878", \
            "17.1166, 23.0206, 36.1058, 64.2263, 123.011, 241.943, 479.952", \
            "24.8371, 31.8148, 43.6268, 69.3404, 125.048, 242.001, 479.818", \
            "36.6446, 46.0498, 60.8188, 84.9842, 136.012, 246.773, 480.066", \
            "54.9722, 68.1015, 88.2654, 118.884, 167.773, 269.262, 490.151", \
            "83.8306, 102.409, 130.649, 172.489, 234.933, 333.409, 536.196", \
            "130.011, 156.785, 196.784, 255.463, 340.942, 466.868, 664.476" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.326943;
      rise_capacitance : 0.326384;
      fall_capacitance : 0.327501;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.356496;
      rise_capacitance : 0.356509;
      fall_capacitance : 0.356484;
    }
  }
}
