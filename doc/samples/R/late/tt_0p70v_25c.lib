library (racorr_R_late_tt_0p70v_25c) {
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
  lu_table_template (delay_template_7x7_3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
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
        racorr_cell_rise_t0 : 17.26126965;
        racorr_cell_rise_a : 19.67230912;
        racorr_cell_rise_mu : 0.27495587;
        racorr_cell_rise_sigma : 0.01053504112;
        racorr_rise_transition_t0 : 30.8686982;
        racorr_rise_transition_a : 5.393461167;
        racorr_rise_transition_mu : 0.4793036704;
        racorr_rise_transition_sigma : 0.01054529396;
        racorr_cell_fall_t0 : 13.49918203;
        racorr_cell_fall_a : 21.93260585;
        racorr_cell_fall_mu : 0.220915425;
        racorr_cell_fall_sigma : 0.01122314405;
        racorr_fall_transition_t0 : 30.14108162;
        racorr_fall_transition_a : 2.734467209;
        racorr_fall_transition_mu : 0.5013863153;
        racorr_fall_transition_sigma : 0.01122071962;
        cell_rise (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "7.38669, 10.7123, 17.1688, 29.9432, 55.4787, 107.062, 210.461", \
            "9.16778, 12.4894, 18.9553, 31.6734, 56.9399, 107.968, 211.355", \
            "12.6688, 16.1156, 22.5433, 35.2038, 60.5946, 111.221, 213.746", \
            "17.8845, 22.6942, 29.7371, 42.2622, 67.9304, 118.924, 220.882", \
            "25.6748, 32.7439, 42.9209, 57.3879, 83.1163, 134, 235.171", \
            "37.058, 47.3751, 62.3541, 83.332, 113.271, 163.849, 264.076", \
            "54.223, 68.8537, 90.5924, 121.446, 163.88, 222.662, 321.4", \
            "81.363, 101.52, 132.123, 176.755, 236.935, 319.582, 433.669" \
          );
        }
        rise_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "9.63703, 16.5867, 30.5031, 58.3377, 113.984, 225.274, 447.889", \
            "9.8891, 16.4365, 30.15, 58.0767, 113.659, 224.933, 447.933", \
            "11.6631, 17.5877, 30.4855, 57.8668, 113.289, 224.644, 447.852", \
            "16.3168, 21.6994, 33.4458, 59.3964, 113.277, 224.282, 447.895", \
            "24.4591, 31.7396, 42.9715, 66.1523, 116.314, 223.047, 443.707", \
            "36.918, 47.2043, 62.3453, 84.9971, 130.037, 229.228, 440.863", \
            "55.8181, 70.5589, 91.9669, 122.321, 167.61, 256.747, 453.376", \
            "85.2622, 105.841, 136.15, 178.799, 240.979, 331.362, 507.493" \
          );
        }
        cell_fall (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "6.60988, 9.40147, 14.814, 25.5334, 46.9957, 90.4474, 177.602", \
            "8.38751, 11.1885, 16.6137, 27.2768, 48.4958, 91.4145, 178.486", \
            "11.6669, 14.7965, 20.1893, 30.7869, 52.1325, 94.6492, 180.888", \
            "16.4703, 20.8443, 27.2735, 37.74, 59.3749, 102.261, 187.881", \
            "23.6835, 30.047, 39.3181, 52.5587, 74.465, 117.313, 202.39", \
            "34.4211, 43.6531, 57.1758, 76.3343, 103.958, 147.021, 231.341", \
            "50.7807, 64.008, 83.6055, 111.57, 150.368, 204.5, 288.405", \
            "76.5444, 95.2825, 123.315, 163.848, 217.932, 293.198, 397.87" \
          );
        }
        fall_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "7.49731, 12.8841, 23.6873, 45.305, 88.5338, 175.077, 348.132", \
            "7.89895, 12.8835, 23.3894, 45.0131, 88.186, 174.633, 348.239", \
            "9.7124, 14.1783, 23.9849, 44.854, 87.7798, 174.345, 348.123", \
            "13.6877, 18.3123, 27.123, 46.7185, 87.9018, 173.882, 348.16", \
            "20.4836, 26.5601, 36.2313, 53.713, 91.6595, 173.262, 343.85", \
            "31.3431, 39.6368, 52.2371, 71.6858, 105.802, 180.773, 342.182", \
            "48.6852, 60.3266, 77.5284, 102.85, 141.462, 209.077, 356.897", \
            "76.5717, 93.1315, 117.159, 151.706, 202.737, 279.342, 412.904" \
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
  cell (NAND2xp5_ASAP7_75t_R) {
    area : 0.05832;
    cell_leakage_power : 35.0155;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 21.8051;
      when : "(!A * !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 35.1747;
      when : "(A * !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 32.7873;
      when : "(!A * B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 50.2951;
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
        racorr_cell_rise_t0 : 15.55155126;
        racorr_cell_rise_a : 19.58749153;
        racorr_cell_rise_mu : 0.2537190942;
        racorr_cell_rise_sigma : 0.01270494899;
        racorr_rise_transition_t0 : 27.31908179;
        racorr_rise_transition_a : 3.842178418;
        racorr_rise_transition_mu : 0.4912327944;
        racorr_rise_transition_sigma : 0.0122570677;
        racorr_cell_fall_t0 : -31.07247789;
        racorr_cell_fall_a : 66.2119879;
        racorr_cell_fall_mu : -0.06460008564;
        racorr_cell_fall_sigma : 0.00831150597;
        racorr_fall_transition_t0 : 24.10042961;
        racorr_fall_transition_a : 3.824180428;
        racorr_fall_transition_mu : 0.4807049943;
        racorr_fall_transition_sigma : 0.008968294003;
        cell_rise (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.71089, 11.2721, 16.2402, 26.0167, 45.6095, 85.2398, 164.749", \
            "10.5285, 13.0938, 18.058, 27.7824, 47.1465, 86.2376, 165.617", \
            "14.2343, 16.7913, 21.7222, 31.3809, 50.8717, 89.6731, 168.24", \
            "20.1211, 23.5557, 29.0117, 38.5406, 58.366, 97.544, 175.755", \
            "29.2557, 34.2586, 42.1204, 53.9598, 74.0758, 113.199, 190.792", \
            "42.9743, 50.2171, 61.698, 78.8887, 104.523, 144.078, 220.924", \
            "64.3337, 74.5525, 91.0215, 116.066, 152.131, 203.05, 280.186", \
            "99.3842, 113.451, 136.407, 172, 221.724, 292.628, 391.625" \
          );
        }
        rise_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.9893, 16.3089, 26.9584, 48.2918, 90.8974, 176.201, 346.619", \
            "11.0008, 16.0838, 26.5548, 47.903, 90.4592, 175.684, 346.703", \
            "12.4604, 17.1177, 26.9977, 47.7538, 90.001, 175.244, 346.647", \
            "16.8056, 21.0629, 30.1028, 49.6578, 90.2559, 174.861, 346.629", \
            "25.0894, 30.8211, 39.9204, 57.3131, 94.6427, 174.66, 341.387", \
            "37.7391, 45.696, 58.1756, 77.1016, 110.33, 183.395, 340.234", \
            "56.6739, 67.9503, 85.4465, 111.467, 149.409, 214.638, 357.216", \
            "86.0526, 101.363, 125.716, 162.164, 215.073, 291.014, 417.833" \
          );
        }
        cell_fall (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.77664, 10.2019, 14.9154, 24.2925, 43.0505, 81.1761, 157.37", \
            "9.23229, 11.6664, 16.4136, 25.7313, 44.4092, 81.7857, 158", \
            "11.7917, 14.4006, 19.1021, 28.3698, 47.15, 84.4084, 161.362", \
            "15.8553, 18.9008, 24.1765, 33.4436, 52.4044, 90.0182, 164.903", \
            "21.9698, 26.1792, 32.967, 43.9955, 63.7596, 101.43, 176.223", \
            "30.6757, 36.9101, 46.5884, 61.2035, 84.7465, 123.921, 198.406", \
            "43.4049, 52.5555, 66.7578, 87.7489, 118.4, 164.981, 242.024", \
            "63.4206, 76.487, 97.0255, 127.6, 169.356, 229.574, 320.576" \
          );
        }
        fall_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.93172, 13.7123, 23.2977, 42.53, 80.895, 157.676, 311.305", \
            "9.04647, 13.6899, 23.1478, 42.3668, 80.7311, 157.503, 311.236", \
            "10.0234, 14.455, 23.6211, 42.4817, 80.5602, 157.351, 311.373", \
            "12.7576, 17.2317, 25.7494, 43.9776, 81.1723, 157.217, 311.304", \
            "18.0674, 23.0301, 32.0628, 48.8668, 84.0433, 157.785, 309.161", \
            "27.9371, 33.8022, 43.8557, 61.734, 94.747, 164.151, 311.052", \
            "45.1626, 52.5476, 64.7436, 85.1449, 120.669, 186.426, 324.212", \
            "72.5041, 82.8402, 99.2399, 125.036, 167.029, 238.314, 369.251" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        racorr_cell_rise_t0 : 15.4931766;
        racorr_cell_rise_a : 19.79150191;
        racorr_cell_rise_mu : 0.241827676;
        racorr_cell_rise_sigma : 0.01289743254;
        racorr_rise_transition_t0 : 28.83366074;
        racorr_rise_transition_a : 2.974286628;
        racorr_rise_transition_mu : 0.50634477;
        racorr_rise_transition_sigma : 0.01289438465;
        racorr_cell_fall_t0 : 9.587417489;
        racorr_cell_fall_a : 22.48605181;
        racorr_cell_fall_mu : 0.2291547015;
        racorr_cell_fall_sigma : 0.009769634469;
        racorr_fall_transition_t0 : 30.40516009;
        racorr_fall_transition_a : 2.025831882;
        racorr_fall_transition_mu : 0.5298210875;
        racorr_fall_transition_sigma : 0.008087259878;
        cell_rise (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.85055, 10.5166, 15.5849, 25.4697, 45.0985, 84.7132, 164.242", \
            "9.60132, 12.2545, 17.3299, 27.1649, 46.599, 85.7557, 165.131", \
            "13.1545, 15.89, 20.8973, 30.6592, 50.2433, 89.1215, 167.786", \
            "18.4431, 22.2642, 28.1007, 37.6742, 57.6109, 96.8994, 175.23", \
            "26.5497, 32.1302, 40.5694, 52.8805, 73.2067, 112.479, 190.21", \
            "38.7821, 46.854, 59.1994, 77.126, 103.409, 143.257, 220.245", \
            "57.9903, 69.3697, 87.0958, 113.298, 150.334, 201.958, 279.404", \
            "89.5509, 105.387, 130.225, 167.661, 218.912, 290.881, 390.556" \
          );
        }
        rise_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.40412, 14.7247, 25.371, 46.6714, 89.2684, 174.497, 344.871", \
            "9.46207, 14.4745, 24.9783, 46.3324, 88.8095, 174.025, 344.934", \
            "11.1596, 15.6406, 25.3765, 46.1443, 88.3694, 173.57, 344.886", \
            "15.7569, 19.8981, 28.6463, 48.0261, 88.6431, 173.21, 344.878", \
            "23.6097, 29.5287, 38.7902, 55.9242, 93.0392, 172.901, 339.562", \
            "35.5522, 43.9436, 56.7484, 76.0973, 108.914, 181.602, 338.462", \
            "53.6816, 65.5086, 83.6176, 110.091, 148.302, 212.981, 355.383", \
            "82.3279, 98.3834, 123.545, 160.654, 213.984, 289.713, 416.236" \
          );
        }
        cell_fall (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.57659, 10.0653, 14.8544, 24.274, 43.0979, 81.115, 157.375", \
            "9.17062, 11.6657, 16.4732, 25.8606, 44.5117, 82.1149, 158.24", \
            "12.2485, 14.9725, 19.7425, 29.0787, 47.8768, 85.1951, 160.641", \
            "16.6428, 20.3887, 26.2123, 35.5143, 54.5627, 92.2331, 167.288", \
            "23.1256, 28.4511, 36.6906, 48.9432, 68.6526, 106.329, 181.113", \
            "32.5711, 40.1001, 51.8395, 69.3019, 95.2792, 134.249, 208.449", \
            "46.6775, 57.2016, 73.7954, 98.6889, 134.765, 186.187, 262.603", \
            "68.4817, 83.1199, 106.301, 141.412, 190.761, 261.581, 361.968" \
          );
        }
        fall_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.94209, 13.7239, 23.3043, 42.5308, 80.8921, 157.628, 311.322", \
            "9.22569, 13.7262, 23.0962, 42.2098, 80.5299, 157.31, 311.236", \
            "11.1177, 15.1331, 23.8111, 42.1647, 80.1593, 156.965, 311.318", \
            "15.3057, 19.4909, 27.2386, 44.2886, 80.5849, 156.595, 311.338", \
            "21.5612, 27.0938, 36.3786, 52.0665, 85.4381, 157.295, 307.739", \
            "31.843, 39.1137, 50.8235, 69.7946, 101.156, 166.994, 308.395", \
            "48.2468, 58.3601, 74.0619, 98.371, 135.762, 198.15, 327.411", \
            "75.1191, 89.1428, 110.952, 143.728, 191.713, 265.429, 388.676" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.482258;
      rise_capacitance : 0.488466;
      fall_capacitance : 0.47605;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.514579;
      rise_capacitance : 0.514366;
      fall_capacitance : 0.514791;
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
        racorr_cell_rise_t0 : -45.24021134;
        racorr_cell_rise_a : 105.8308225;
        racorr_cell_rise_mu : 0.01174461305;
        racorr_cell_rise_sigma : 0.009645594641;
        racorr_rise_transition_t0 : 42.90435624;
        racorr_rise_transition_a : 9.259127614;
        racorr_rise_transition_mu : 0.4750621245;
        racorr_rise_transition_sigma : 0.009889034117;
        racorr_cell_fall_t0 : 19.10405591;
        racorr_cell_fall_a : 48.26694043;
        racorr_cell_fall_mu : 0.165683712;
        racorr_cell_fall_sigma : 0.01918043002;
        racorr_fall_transition_t0 : 53.39795849;
        racorr_fall_transition_a : 3.151394795;
        racorr_fall_transition_mu : 0.5226660503;
        racorr_fall_transition_sigma : 0.01836745898;
        cell_rise (delay_template_9x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.3732, 16.2348, 25.8271, 45.014, 83.1543, 160.194, 314.597", \
            "12.982, 17.8385, 27.406, 46.3983, 84.3259, 160.423, 314.681", \
            "16.0063, 20.8212, 30.3102, 49.1222, 87.0275, 162.912, 315.639", \
            "21.0291, 26.5012, 35.9992, 54.5296, 92.5783, 168.595, 321.064", \
            "28.5422, 35.3416, 46.5039, 65.2752, 103.706, 180.157, 333.278", \
            "39.7064, 49.1839, 63.9862, 87.1736, 127.728, 204.073, 356.101", \
            "56.248, 69.5794, 90.269, 121.329, 171.285, 251.517, 402.153", \
            "81.9691, 100.386, 129.354, 172.782, 238.174, 336.346, 493.53", \
            "123.124, 148.366, 188.593, 249.585, 336.901, 464.008, 654.465" \
          );
        }
        rise_transition (delay_template_9x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "16.2219, 26.2432, 46.3096, 86.5119, 166.806, 327.454, 648.977", \
            "16.0557, 25.9438, 45.9593, 86.1933, 166.42, 327.078, 648.885", \
            "16.8549, 26.3237, 45.8286, 85.8864, 166.01, 326.701, 648.905", \
            "19.819, 28.6242, 47.3136, 86.3883, 165.629, 326.308, 648.911", \
            "26.4152, 35.6579, 53.0037, 90.3212, 167.228, 325.994, 648.926", \
            "39.1956, 49.9603, 68.8549, 103.569, 175.891, 328.441, 643.253", \
            "60.164, 73.8181, 96.4982, 134.818, 202.701, 345.353, 646.408", \
            "92.8845, 111.377, 140.989, 187.683, 263.881, 398.16, 678.504", \
            "145.067, 170.288, 210.294, 271.355, 366.16, 517.418, 780.81" \
          );
        }
        cell_fall (delay_template_9x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.8769, 16.3968, 25.2442, 42.8477, 77.9514, 148.884, 291.22", \
            "13.8487, 18.3456, 27.1098, 44.4347, 79.0658, 149.099, 291.082", \
            "17.8761, 22.328, 30.9882, 48.0489, 82.6669, 152.027, 292.805", \
            "25.2384, 30.2628, 38.7893, 55.5052, 90.3638, 159.99, 299.996", \
            "36.2443, 43.0354, 53.6435, 70.3404, 105.977, 176.446, 317.622", \
            "54.1808, 63.9488, 79.2037, 101.955, 139.657, 209.752, 348.888", \
            "82.8871, 96.8383, 118.79, 151.636, 202.138, 275.842, 412.225", \
            "130.752, 150.536, 181.803, 229.046, 297.896, 395.719, 537.292", \
            "213.76, 242.022, 286.278, 353.515, 443.44, 574.092, 759.205" \
          );
        }
        fall_transition (delay_template_9x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "15.3082, 23.9879, 41.3528, 76.053, 145.484, 284.205, 561.641", \
            "14.9487, 23.3876, 40.5764, 75.1854, 144.353, 283.148, 561.578", \
            "15.8172, 23.639, 40.0547, 74.3135, 143.243, 282.074, 561.688", \
            "19.4382, 26.5436, 41.7479, 74.3752, 142.1, 280.967, 561.773", \
            "26.7851, 34.7623, 48.8542, 79.1801, 143.403, 279.923, 561.687", \
            "39.7722, 50.2678, 67.0939, 95.373, 153.358, 279.396, 547.004", \
            "59.9819, 74.3294, 96.6719, 131.15, 185.436, 298.103, 543.251", \
            "91.8184, 111.619, 142.075, 187.803, 254.429, 360.02, 577.316", \
            "142.961, 170.264, 212.119, 273.99, 362.369, 491.871, 694.098" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        racorr_cell_rise_t0 : 15.11546108;
        racorr_cell_rise_a : 46.09947783;
        racorr_cell_rise_mu : 0.2236831515;
        racorr_cell_rise_sigma : 0.01087484253;
        racorr_rise_transition_t0 : 52.69092229;
        racorr_rise_transition_a : 6.476638766;
        racorr_rise_transition_mu : 0.5029054512;
        racorr_rise_transition_sigma : 0.009189256069;
        racorr_cell_fall_t0 : 18.73947249;
        racorr_cell_fall_a : 48.87191882;
        racorr_cell_fall_mu : 0.1565008082;
        racorr_cell_fall_sigma : 0.0192903365;
        racorr_fall_transition_t0 : 53.06524565;
        racorr_fall_transition_a : 2.920686813;
        racorr_fall_transition_mu : 0.5205429983;
        racorr_fall_transition_sigma : 0.01922221224;
        cell_rise (delay_template_9x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.4261, 16.3651, 26.0202, 45.2108, 83.473, 160.47, 314.773", \
            "12.9963, 17.9416, 27.5788, 46.6082, 84.5483, 160.973, 315.093", \
            "16.3534, 21.2437, 30.8227, 49.7092, 87.6667, 163.601, 316.955", \
            "22.1417, 27.9732, 37.4573, 56.1021, 94.2421, 170.377, 323.102", \
            "30.1607, 38.1371, 50.2385, 69.0151, 107.585, 184.279, 337.804", \
            "42.2374, 53.4971, 70.6337, 95.7329, 136.027, 212.377, 364.568", \
            "60.1218, 75.6196, 99.7393, 135.367, 189.079, 268.55, 418.717", \
            "87.9831, 108.692, 141.711, 191.711, 266.196, 371.708, 526.828", \
            "133.643, 160.682, 204.682, 272.852, 373.342, 518.102, 722.506" \
          );
        }
        rise_transition (delay_template_9x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "16.2246, 26.2438, 46.31, 86.5149, 166.811, 327.458, 648.976", \
            "16.0453, 25.9454, 45.9044, 85.9606, 166.12, 326.793, 648.904", \
            "17.4434, 26.52, 45.661, 85.4251, 165.397, 326.121, 648.959", \
            "22.0233, 30.125, 47.8017, 85.6511, 164.694, 325.413, 648.985", \
            "30.4357, 39.8449, 55.8141, 90.8951, 166.168, 324.734, 648.98", \
            "43.9354, 56.3314, 76.1406, 109.008, 178.145, 327.241, 640.464", \
            "64.9613, 81.912, 108.187, 148.632, 213.853, 349.923, 642.102", \
            "98.0538, 121.348, 157.341, 211.342, 290.517, 418.81, 683.374", \
            "151.483, 183.485, 232.929, 306.796, 411.745, 566.303, 814.225" \
          );
        }
        cell_fall (delay_template_9x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.1207, 15.7305, 24.6495, 42.3314, 77.4681, 148.348, 290.696", \
            "12.9839, 17.5983, 26.4696, 43.8821, 78.5702, 148.654, 290.608", \
            "16.9087, 21.4619, 30.2467, 47.4154, 82.1045, 151.532, 292.397", \
            "23.7449, 29.2157, 37.9184, 54.7322, 89.7029, 159.414, 299.526", \
            "33.9122, 41.2991, 52.4508, 69.376, 105.16, 175.76, 317.077", \
            "50.5182, 61.1287, 77.1761, 100.539, 138.704, 208.967, 348.277", \
            "77.3101, 92.4683, 115.574, 149.352, 200.746, 274.951, 411.51", \
            "122.108, 143.716, 176.772, 225.529, 295.688, 394.427, 536.444", \
            "199.697, 230.788, 278.052, 347.968, 440.001, 572.019, 757.882" \
          );
        }
        fall_transition (delay_template_9x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "13.3483, 22.0085, 39.3435, 74.0307, 143.37, 282.037, 559.52", \
            "12.9472, 21.4495, 38.6064, 73.1619, 142.273, 280.991, 559.499", \
            "13.9912, 21.6691, 38.0414, 72.2969, 141.143, 279.942, 559.581", \
            "17.993, 24.7636, 39.7244, 72.2376, 140.053, 278.802, 559.697", \
            "25.1749, 33.2819, 47.0569, 77.0465, 141.241, 277.782, 559.569", \
            "37.6684, 48.4308, 65.4087, 93.4175, 151.135, 277.158, 544.913", \
            "57.2962, 72.0034, 94.6482, 129.267, 183.354, 295.76, 541.102", \
            "88.5765, 108.85, 139.684, 185.5, 252.449, 357.977, 575.241", \
            "139.236, 167.521, 209.772, 271.693, 360.119, 489.729, 692.175" \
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
  cell (HB1xp67_ASAP7_75t_R) {
    area : 0.05832;
    cell_leakage_power : 37.0846;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 37.8805;
      when : "(!A)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 36.2888;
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
        racorr_cell_rise_t0 : -80.49280608;
        racorr_cell_rise_a : 149.865077;
        racorr_cell_rise_mu : -0.3141508081;
        racorr_cell_rise_sigma : 0.01134811223;
        racorr_rise_transition_t0 : 13.23035124;
        racorr_rise_transition_a : 8.273719253;
        racorr_rise_transition_mu : 0.4174640841;
        racorr_rise_transition_sigma : 0.01292292543;
        racorr_cell_fall_t0 : -28.93629037;
        racorr_cell_fall_a : 65.45787865;
        racorr_cell_fall_mu : 0.01808658024;
        racorr_cell_fall_sigma : 0.01132984523;
        racorr_fall_transition_t0 : 16.69090929;
        racorr_fall_transition_a : 4.033386635;
        racorr_fall_transition_mu : 0.469281749;
        racorr_fall_transition_sigma : 0.0131506153;
        cell_rise (delay_template_7x7_3) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "18.3221, 21.0961, 26.1425, 35.7494, 55.3985, 95.2046, 174.849", \
            "20.0772, 22.8224, 27.8422, 37.4272, 56.963, 96.2893, 175.567", \
            "23.7154, 26.4124, 31.4043, 40.997, 60.6192, 99.3708, 177.11", \
            "30.3814, 33.0413, 37.9555, 47.4141, 67.0931, 105.822, 183.493", \
            "41.8532, 44.5907, 49.6055, 59.2191, 78.9291, 117.771, 194.903", \
            "59.9335, 62.8319, 67.9226, 77.4937, 96.6913, 135.001, 211.268", \
            "88.9316, 92.1979, 97.6053, 107.224, 124.727, 161.165, 235.177" \
          );
        }
        rise_transition (delay_template_7x7_3) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.6423, 15.6927, 25.9814, 47.0596, 89.2722, 174.168, 344.385", \
            "10.5893, 15.6369, 25.9523, 47.0406, 89.1946, 174.146, 344.316", \
            "10.5744, 15.6096, 25.9294, 46.9983, 89.2075, 174.097, 344.308", \
            "11.108, 16.0176, 26.1801, 47.1714, 89.285, 174.124, 344.273", \
            "12.4468, 17.1324, 27.0257, 47.5421, 89.3303, 173.945, 344.263", \
            "14.9494, 19.3145, 28.4847, 48.4802, 89.7038, 174.116, 344.71", \
            "19.2362, 23.3875, 31.8304, 50.5245, 90.7725, 174.685, 345.243" \
          );
        }
        cell_fall (delay_template_7x7_3) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "19.739, 22.2965, 26.7523, 34.9372, 51.4776, 84.9598, 152.094", \
            "21.4185, 23.9592, 28.4085, 36.5818, 53.0062, 86.1302, 152.989", \
            "25.0136, 27.5366, 31.9875, 40.2163, 56.8559, 89.6635, 155.436", \
            "31.9496, 34.4812, 38.9235, 47.0908, 63.7456, 96.431, 161.41", \
            "44.1612, 46.8899, 51.553, 59.9578, 76.6661, 109.381, 174.328", \
            "62.8125, 65.8003, 70.7419, 79.3189, 95.7362, 128.063, 192.267", \
            "91.8643, 95.2193, 100.627, 109.568, 124.815, 155.559, 217.99" \
          );
        }
        fall_transition (delay_template_7x7_3) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.60601, 13.5777, 21.5161, 37.6459, 70.2247, 136.081, 268.417", \
            "9.53031, 13.4938, 21.4596, 37.6557, 70.1878, 135.996, 268.394", \
            "9.47627, 13.4226, 21.4075, 37.6532, 70.2016, 136.051, 268.497", \
            "9.8966, 13.7657, 21.565, 37.7787, 70.3558, 136.142, 268.528", \
            "11.6865, 15.46, 22.9327, 38.4897, 70.433, 135.874, 268.4", \
            "14.7145, 18.2532, 25.2448, 39.9565, 71.2853, 136.341, 269.183", \
            "19.3339, 22.8985, 29.4253, 42.8973, 73.0736, 137.204, 269.894" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.313458;
      rise_capacitance : 0.313664;
      fall_capacitance : 0.313251;
    }
  }
}
