library (racorr_R_typical_ss_0p63v_100c) {
  comment : "typical view written by racorr char from its own ngspice runs";
  delay_model : table_lookup;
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
  lu_table_template (delay_template_9x7_0) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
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
    cell_leakage_power : 536.74;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 268.084;
      when : "(!A)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 805.397;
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
        cell_rise (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "9.88936, 14.8085, 24.4717, 43.6998, 81.9665, 158.763, 312.219", \
            "11.394, 16.3463, 26.0504, 45.3034, 83.5879, 160.09, 313.642", \
            "14.4911, 19.4136, 29.1605, 48.4644, 86.8351, 163.353, 316.329", \
            "19.927, 25.686, 35.4344, 54.7698, 93.221, 169.89, 322.874", \
            "27.1253, 35.6948, 47.9804, 67.4508, 105.953, 182.738, 335.994", \
            "36.1519, 48.8218, 67.0554, 92.4477, 131.471, 208.332, 361.762", \
            "46.9367, 65.1374, 91.9547, 129.651, 181.342, 259.534, 413.078", \
            "59.0436, 84.4348, 122.758, 178.067, 254.795, 359.109, 515.641", \
            "70.9737, 105.769, 159.034, 237.823, 350.208, 505.03, 714.617" \
          );
        }
        rise_transition (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "14.5585, 25.0057, 46.0147, 88.0402, 172.109, 340.288, 676.544", \
            "14.6402, 25.025, 46.0025, 88.0382, 172.109, 340.271, 676.628", \
            "16.1382, 25.7702, 46.1047, 88.0335, 172.119, 340.29, 676.601", \
            "20.9708, 29.4223, 48.2245, 88.4553, 172.107, 340.295, 676.536", \
            "31.2963, 39.7657, 56.2766, 93.3868, 173.357, 340.287, 676.637", \
            "46.549, 59.0516, 77.2314, 110.181, 183.9, 343.204, 676.647", \
            "69.2112, 87.7065, 114.391, 152.141, 218.022, 364.852, 682.838", \
            "103.746, 130.502, 169.786, 225.023, 301.845, 433.809, 726.961", \
            "158.375, 196.152, 252.69, 333.716, 446.159, 601.135, 865.313" \
          );
        }
        cell_fall (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "8.33336, 12.1696, 19.7616, 34.858, 64.9861, 125.264, 245.862", \
            "9.96244, 13.8323, 21.4447, 36.5727, 66.6182, 126.628, 247.368", \
            "13.202, 17.106, 24.7644, 39.9219, 70.0574, 130.106, 250.117", \
            "18.6285, 23.6174, 31.4097, 46.6017, 76.8032, 137.008, 257.06", \
            "26.3475, 33.7094, 44.2805, 60.0071, 90.2495, 150.554, 270.901", \
            "37.2482, 48.0904, 63.7076, 85.5348, 117.207, 177.555, 298.048", \
            "52.5251, 68.3315, 91.334, 123.595, 167.989, 231.599, 352.159", \
            "74.0997, 96.7434, 130.177, 177.68, 243.31, 332.889, 460.368", \
            "105.094, 137.006, 184.765, 253.703, 350.273, 482.731, 662.673" \
          );
        }
        fall_transition (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "10.5243, 18.0497, 33.1234, 63.3582, 123.883, 244.914, 487", \
            "10.7433, 18.0404, 33.09, 63.3614, 123.856, 244.934, 486.992", \
            "12.0688, 18.8865, 33.3398, 63.3511, 123.877, 244.919, 487.034", \
            "16.5662, 22.354, 35.5195, 64.0253, 123.884, 244.934, 487", \
            "24.9291, 31.6868, 43.1876, 69.0638, 125.642, 244.909, 487.046", \
            "38.3796, 47.6567, 61.8091, 85.0916, 136.337, 248.975, 486.909", \
            "59.9617, 73.4443, 93.1518, 122.184, 168.964, 271.005, 495.54", \
            "94.8499, 114.917, 143.586, 184.206, 243.121, 336.927, 540.47", \
            "151.914, 181.844, 224.451, 283.712, 366.391, 484.861, 672.702" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.571127;
      rise_capacitance : 0.570346;
      fall_capacitance : 0.571908;
    }
  }
  cell (NOR2xp33_ASAP7_75t_R) {
    area : 0.05832;
    cell_leakage_power : 361.372;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 179.272;
      when : "(!A * !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 522.774;
      when : "(A * !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 537.457;
      when : "(!A * B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 205.987;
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
            "16.0978, 23.3314, 37.4138, 65.9623, 123.045, 237.255, 465.296", \
            "17.2242, 24.6239, 38.7551, 67.3076, 124.449, 238.661, 466.698", \
            "19.9508, 27.1631, 41.6526, 69.6355, 127.112, 241.04, 469.061", \
            "23.8809, 31.2242, 45.7668, 74.3581, 131.892, 245.499, 474.69", \
            "29.8018, 39.1476, 54.5142, 83.2895, 140.312, 254.987, 483.809", \
            "36.563, 49.1092, 69.0021, 100.867, 158.29, 272.166, 500.196", \
            "42.9113, 60.4479, 87.5255, 128.738, 193.501, 308.157, 536.237", \
            "46.3413, 70.5901, 108.202, 164.376, 248.296, 378.715, 607.89", \
            "39.4989, 72.9245, 125.223, 203.335, 318.056, 487.584, 749.148" \
          );
        }
        rise_transition (delay_template_9x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "25.6857, 39.9991, 70.992, 131.898, 254.841, 500.442, 990.992", \
            "25.8531, 40.2871, 71.0551, 132.032, 254.934, 500.545, 990.98", \
            "27.408, 40.9371, 70.8159, 132.154, 254.555, 500.671, 990.928", \
            "28.7371, 43.6862, 71.9287, 132.16, 254.788, 500.143, 991.008", \
            "37.5486, 49.3363, 77.3508, 135.046, 255.73, 500.467, 990.835", \
            "52.5019, 66.2548, 91.5955, 145.922, 261.621, 502.819, 990.575", \
            "76.5169, 94.1959, 123.87, 177.371, 284.857, 515.048, 993.958", \
            "114.382, 139.231, 177.643, 241.676, 348.531, 562.756, 1020.22", \
            "176.441, 209.471, 261.087, 345.207, 475.03, 688.141, 1115.05" \
          );
        }
        cell_fall (delay_template_9x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "14.0011, 19.6458, 31.1172, 53.7649, 99.0597, 189.63, 370.35", \
            "15.3678, 21.2588, 32.5918, 55.1998, 100.51, 191.082, 371.805", \
            "18.3552, 24.2212, 35.6075, 58.2537, 103.242, 194.03, 374.763", \
            "25.156, 30.9638, 42.4998, 65.1957, 109.753, 197.154, 380.785", \
            "36.3263, 43.9524, 56.028, 78.7793, 123.699, 212.659, 393.163", \
            "52.5198, 63.7221, 80.6771, 105.867, 150.905, 240.669, 421.173", \
            "77.0486, 92.9403, 117.521, 153.615, 205.359, 295.312, 476.009", \
            "114.582, 136.997, 172.02, 224.24, 298.895, 404.327, 584.8", \
            "174.432, 205.626, 254.834, 329.25, 437.265, 589.794, 802.506" \
          );
        }
        fall_transition (delay_template_9x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "21.1101, 32.0404, 54.0795, 99.4986, 190.08, 371.774, 733.991", \
            "20.6373, 31.9262, 54.5226, 99.5065, 190.253, 371.933, 733.996", \
            "24.0983, 33.8697, 53.9274, 99.2094, 189.855, 372.168, 733.996", \
            "25.7273, 35.1867, 55.959, 99.5806, 190.171, 372.65, 733.927", \
            "33.8359, 42.7145, 61.4499, 102.864, 191.102, 371.533, 733.209", \
            "50.0786, 60.9746, 77.4262, 114.654, 198.391, 374.239, 734.011", \
            "74.0846, 89.3805, 112.678, 149.293, 224.298, 388.918, 735.679", \
            "113.571, 135.242, 169.058, 218.983, 294.278, 440.295, 763.861", \
            "178.945, 209.663, 258.514, 327.61, 430.853, 579.902, 871.889" \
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
            "16.123, 23.4164, 37.5215, 66.079, 123.147, 237.349, 465.377", \
            "16.9736, 24.4669, 38.6433, 67.2367, 124.333, 238.545, 466.567", \
            "19.2412, 26.6309, 41.164, 69.7212, 126.722, 240.978, 468.996", \
            "24.5625, 31.8831, 46.4973, 75.1566, 131.909, 246.146, 474.013", \
            "31.5857, 41.8031, 57.2671, 85.9916, 142.965, 256.26, 484.293", \
            "39.8888, 54.3299, 75.9671, 107.807, 164.952, 278.583, 506.463", \
            "48.374, 68.4352, 99.0833, 143.951, 208.827, 322.837, 550.682", \
            "54.5187, 82.0307, 124.738, 188.293, 279.903, 410.784, 638.75", \
            "52.3321, 89.6609, 148.206, 236.85, 366.688, 551.901, 814.835" \
          );
        }
        rise_transition (delay_template_9x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "25.7007, 39.9831, 70.9919, 131.89, 254.837, 500.433, 990.992", \
            "25.8172, 40.2627, 71.0458, 132.034, 254.938, 500.544, 990.975", \
            "27.6893, 41.3872, 70.8726, 132.151, 254.826, 500.672, 990.926", \
            "29.7823, 44.3742, 72.1459, 132.076, 254.787, 500.893, 991.006", \
            "41.838, 53.0958, 79.0955, 135.735, 255.527, 500.397, 990.816", \
            "57.5144, 73.1841, 97.8121, 149.785, 263.485, 502.665, 990.686", \
            "82.5359, 103.438, 136.363, 188.632, 292.859, 518.946, 992.756", \
            "120.941, 150.451, 195.403, 263.932, 370.939, 577.892, 1024.97", \
            "184.801, 223.83, 285.226, 379.354, 518.728, 732.494, 1145.92" \
          );
        }
        cell_fall (delay_template_9x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "13.7111, 19.2739, 30.6906, 53.3059, 98.6016, 189.169, 369.863", \
            "14.7759, 20.7513, 32.1408, 54.7779, 100.094, 190.673, 371.395", \
            "17.5417, 23.5717, 35.0547, 57.7488, 102.844, 193.628, 374.371", \
            "24.0129, 30.0714, 41.7428, 64.5896, 109.253, 196.438, 380.401", \
            "34.1656, 42.4675, 55.0689, 77.9771, 123.075, 212.177, 392.751", \
            "48.9845, 61.0609, 79.0339, 104.86, 150.112, 240.033, 420.655", \
            "71.3008, 88.6053, 114.596, 151.807, 204.328, 294.507, 475.361", \
            "105.501, 129.815, 166.956, 220.977, 296.946, 403.265, 583.953", \
            "159.365, 193.301, 245.738, 323.055, 433.436, 587.715, 801.409" \
          );
        }
        fall_transition (delay_template_9x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "19.152, 29.5066, 51.9841, 96.8757, 187.602, 369.212, 731.215", \
            "18.7059, 28.9978, 52.0989, 96.9735, 187.732, 369.346, 731.233", \
            "20.336, 30.7009, 51.7566, 96.8369, 187.416, 369.541, 731.215", \
            "23.526, 33.0352, 52.8145, 96.8779, 187.377, 370.236, 731.198", \
            "32.219, 40.584, 58.4509, 100.158, 188.139, 368.633, 730.507", \
            "47.9733, 58.057, 75.393, 112.203, 195.44, 371.179, 731.24", \
            "71.2511, 86.2092, 110.274, 147.374, 221.579, 385.796, 732.626", \
            "109.205, 132.145, 165.356, 216.565, 291.656, 437.154, 760.564", \
            "173.348, 205.753, 254.34, 324.239, 428.424, 577.456, 868.92" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.308679;
      rise_capacitance : 0.306778;
      fall_capacitance : 0.310579;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.33327;
      rise_capacitance : 0.33316;
      fall_capacitance : 0.333379;
    }
  }
}
