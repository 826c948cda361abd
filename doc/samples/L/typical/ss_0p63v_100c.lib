library (racorr_L_typical_ss_0p63v_100c) {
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
    index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
  }
  lu_table_template (delay_template_8x7_1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
    index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
  }
  lu_table_template (delay_template_8x7_2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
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
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "15.057, 20.6657, 31.5827, 53.0975, 95.9556, 181.754, 353.105", \
            "15.6829, 21.3072, 32.3008, 53.9069, 96.7448, 182.353, 353.873", \
            "17.542, 23.0566, 34.0083, 55.6756, 98.6072, 184.084, 355.211", \
            "21.4416, 27.2846, 38.0064, 59.5245, 102.473, 188.06, 358.804", \
            "26.7557, 34.0736, 46.6078, 68.0019, 110.609, 196.103, 366.965", \
            "34.7132, 43.7547, 59.2362, 84.9812, 128.046, 212.814, 383.363", \
            "46.6093, 58.0322, 77.3649, 109.439, 161.773, 248.133, 417.217", \
            "64.4575, 79.2613, 103.965, 144.301, 209.76, 315.366, 488.344", \
            "91.7414, 111.21, 143.472, 195.348, 277.997, 410.353, 622.555" \
          );
        }
        rise_transition (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "26.7482, 38.816, 62.961, 111.265, 207.888, 401.138, 787.646", \
            "26.704, 38.8055, 62.9625, 111.262, 207.887, 401.138, 787.622", \
            "28.1508, 39.5127, 62.9735, 111.264, 207.88, 401.138, 787.645", \
            "32.4896, 43.2189, 65.5609, 112.009, 207.888, 401.128, 787.643", \
            "42.3317, 52.0949, 73.3237, 117.634, 210.049, 401.134, 787.627", \
            "53.9257, 67.4558, 91.0577, 133.443, 221.817, 406.13, 787.633", \
            "75.9903, 91.4004, 118.993, 167.766, 253.594, 430.127, 798.207", \
            "115.433, 134.005, 166.335, 222.525, 320.219, 493.791, 846.772", \
            "186.444, 209.212, 249.033, 316.098, 429.703, 625.514, 974.192" \
          );
        }
        cell_fall (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.62002, 9.91656, 14.3756, 23.1604, 40.7796, 76.1922, 147.028", \
            "8.9017, 11.2279, 15.7405, 24.5811, 42.0858, 77.2715, 148.072", \
            "11.433, 13.887, 18.4309, 27.345, 44.9429, 79.8906, 150.183", \
            "14.7588, 18.2564, 23.798, 32.8276, 50.5254, 85.6272, 155.447", \
            "18.9061, 23.7816, 31.5373, 43.3311, 61.6133, 96.865, 166.966", \
            "23.8172, 30.5746, 41.3814, 57.8777, 82.2957, 119.178, 189.514", \
            "29.0196, 38.3207, 53.2978, 76.2847, 110.409, 160.141, 234.28", \
            "33.1864, 45.8926, 66.4799, 98.3298, 145.935, 215.422, 315.821", \
            "33.2491, 50.4657, 78.5123, 122.248, 188.165, 285.132, 425.405" \
          );
        }
        fall_transition (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.09943, 13.6793, 22.8455, 41.175, 77.8155, 151.18, 297.787", \
            "9.36635, 13.7553, 22.8509, 41.1563, 77.842, 151.108, 297.84", \
            "11.2108, 15.2027, 23.6544, 41.3701, 77.8222, 151.172, 297.699", \
            "16.1502, 19.8234, 27.344, 43.7658, 78.6727, 151.123, 297.833", \
            "24.4969, 29.2394, 37.4199, 52.1022, 84.3601, 153.391, 297.731", \
            "39.145, 45.3261, 55.559, 72.4551, 101.894, 165.516, 302.934", \
            "64.5006, 73.1257, 86.7822, 108.185, 142.614, 201.512, 328.098", \
            "108.564, 121.081, 140.459, 169.486, 213.531, 283.044, 401.073", \
            "186.872, 204.863, 232.981, 274.601, 334.861, 424.273, 563.918" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "16.5826, 22.0881, 32.9154, 54.375, 97.2073, 182.972, 354.321", \
            "17.3109, 22.8577, 33.7538, 55.2825, 98.0921, 183.595, 355.204", \
            "18.6997, 24.2236, 35.1521, 56.7707, 99.6708, 185.19, 356.186", \
            "21.3225, 27.2406, 38.0541, 59.6309, 102.605, 188.258, 359.168", \
            "25.1227, 31.9869, 44.2352, 65.9301, 108.695, 194.314, 365.374", \
            "31.4521, 39.5961, 53.8329, 78.5514, 121.974, 207, 377.793", \
            "40.7414, 50.9631, 68.4008, 97.7407, 147.54, 234.283, 403.76", \
            "53.5631, 66.8334, 89.1474, 125.714, 185.575, 285.69, 459.067", \
            "70.8792, 88.3744, 117.633, 164.883, 240.118, 361.218, 562.066" \
          );
        }
        rise_transition (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "26.7588, 38.8145, 62.9586, 111.265, 207.878, 401.135, 787.639", \
            "26.7831, 38.8195, 62.9564, 111.264, 207.871, 401.134, 787.603", \
            "27.8446, 39.4162, 63.03, 111.258, 207.876, 401.133, 787.643", \
            "31.4177, 42.3877, 65.1913, 112.086, 207.887, 401.125, 787.642", \
            "40.4187, 50.3871, 71.6318, 116.657, 210.025, 401.126, 787.643", \
            "53.3646, 65.3744, 87.9804, 130.009, 219.528, 405.723, 787.78", \
            "76.5091, 89.9583, 114.905, 160.926, 246.451, 425.13, 797.144", \
            "117.722, 133.655, 162.399, 213.759, 306.7, 479.23, 836.355", \
            "193.285, 211.766, 246.332, 306.549, 411.226, 598.309, 944.566" \
          );
        }
        cell_fall (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.22955, 10.4991, 14.9412, 23.7361, 41.372, 76.7971, 147.673", \
            "9.52398, 11.8206, 16.3094, 25.1327, 42.6278, 77.8496, 148.68", \
            "12.1667, 14.5071, 19.0215, 27.911, 45.4854, 80.4345, 150.778", \
            "16.0137, 19.2302, 24.48, 33.4288, 51.0937, 86.1867, 156.024", \
            "20.99, 25.4421, 32.7383, 44.1239, 62.2318, 97.4595, 167.564", \
            "27.2941, 33.399, 43.4822, 59.2914, 83.18, 119.837, 190.154", \
            "35.0309, 43.3391, 57.1506, 78.9723, 112.112, 161.141, 234.994", \
            "44.1321, 55.3041, 74.0176, 103.87, 149.58, 217.576, 316.998", \
            "54.0363, 68.9566, 94.0511, 134.394, 196.822, 290.569, 428.357" \
          );
        }
        fall_transition (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.7812, 15.3837, 24.5902, 42.9625, 79.7768, 153.258, 300.212", \
            "11.1063, 15.5391, 24.6047, 42.9854, 79.7748, 153.294, 300.305", \
            "12.9169, 16.9783, 25.4965, 43.2655, 79.7879, 153.334, 300.273", \
            "17.9473, 21.5723, 29.2328, 45.7378, 80.728, 153.334, 300.396", \
            "26.8627, 31.3846, 39.2848, 54.0773, 86.4163, 155.583, 300.359", \
            "42.337, 48.1488, 57.9954, 74.5492, 103.97, 167.835, 305.451", \
            "69.2777, 77.2171, 90.1585, 110.991, 144.877, 203.845, 330.867", \
            "116.641, 128.047, 146.105, 173.828, 216.768, 285.698, 403.644", \
            "201.815, 218.176, 244.114, 283.171, 340.859, 428.14, 567.01" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "17.1257, 22.6507, 33.5012, 54.9838, 97.7905, 183.627, 354.966", \
            "17.8734, 23.444, 34.3758, 55.9366, 98.732, 184.138, 355.971", \
            "19.0687, 24.6264, 35.5972, 57.2679, 100.209, 185.683, 356.547", \
            "20.9353, 26.7599, 37.6297, 59.2806, 102.328, 188.055, 359", \
            "23.1743, 29.6861, 41.6227, 63.4024, 106.247, 191.957, 363.18", \
            "26.8749, 34.3575, 47.7109, 71.6689, 115.146, 200.19, 371.085", \
            "32.1371, 41.3321, 57.1921, 84.4395, 132.388, 219.018, 388.299", \
            "37.6565, 49.5101, 69.5909, 102.813, 158.225, 254.264, 427.154", \
            "41.0451, 56.6051, 82.8179, 125.434, 193.86, 305.877, 498.235" \
          );
        }
        rise_transition (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "26.759, 38.8117, 62.9528, 111.266, 207.871, 401.13, 787.633", \
            "26.7738, 38.8179, 62.9548, 111.258, 207.879, 401.129, 787.589", \
            "27.3931, 39.1346, 62.996, 111.261, 207.883, 401.128, 787.642", \
            "29.9787, 41.2599, 64.4882, 111.854, 207.888, 401.128, 787.643", \
            "37.4603, 47.8579, 69.6017, 115.426, 209.662, 401.226, 787.646", \
            "51.156, 62.2714, 84.1104, 126.809, 217.534, 405.269, 788.074", \
            "75.8693, 87.8669, 110.925, 155.284, 241.182, 421.813, 796.569", \
            "120.438, 134.057, 159.688, 207.288, 297.017, 469.58, 830.221", \
            "206.662, 219.99, 248.651, 302.392, 399.564, 580.258, 926.127" \
          );
        }
        cell_fall (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.61023, 10.968, 15.5107, 24.4018, 42.1187, 77.5966, 148.494", \
            "9.90915, 12.2845, 16.8612, 25.7715, 43.3296, 78.6131, 149.464", \
            "12.6273, 14.9873, 19.5863, 28.5486, 46.1776, 81.1625, 151.552", \
            "16.8929, 19.9869, 25.1025, 34.0848, 51.7946, 86.9207, 156.775", \
            "22.5288, 26.766, 33.8082, 44.9354, 62.9636, 98.2147, 168.327", \
            "30.0035, 35.7298, 45.3438, 60.677, 84.1508, 120.64, 190.947", \
            "40.0918, 47.7213, 60.6699, 81.5584, 113.852, 162.273, 235.861", \
            "54.1611, 64.2058, 81.3858, 109.42, 153.325, 219.842, 318.328", \
            "74.6617, 87.7499, 110.274, 147.364, 206.186, 296.452, 431.598" \
          );
        }
        fall_transition (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.4407, 17.0682, 26.2755, 44.6645, 81.44, 154.987, 302.006", \
            "12.7829, 17.2358, 26.2801, 44.6839, 81.44, 155.032, 301.966", \
            "14.5863, 18.6915, 27.2361, 44.9868, 81.4323, 155.007, 302.079", \
            "19.657, 23.2635, 30.9889, 47.5132, 82.4732, 155.056, 302.13", \
            "29.0739, 33.4108, 41.0666, 55.8529, 88.2361, 157.43, 302.145", \
            "45.3855, 50.8779, 60.3633, 76.5071, 105.84, 169.638, 307.181", \
            "74.1053, 81.4218, 93.6101, 113.735, 147.055, 205.766, 332.739", \
            "125.538, 135.79, 152.349, 178.436, 220.088, 287.976, 405.418", \
            "219.884, 234.286, 257.641, 293.452, 347.755, 432.505, 569.616" \
          );
        }
      }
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
        cell_rise (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "7.88621, 11.7704, 19.354, 34.3731, 64.4581, 124.866, 245.642", \
            "9.13801, 13.0216, 20.6546, 35.7289, 65.6826, 125.838, 246.612", \
            "11.7405, 15.6543, 23.2808, 38.4131, 68.4611, 128.314, 248.589", \
            "15.3076, 20.5994, 28.686, 43.7958, 73.9377, 133.941, 253.587", \
            "20.0802, 27.2409, 38.2683, 54.7469, 84.8351, 144.975, 264.888", \
            "26.594, 36.1265, 51.028, 73.5767, 106.857, 166.888, 287.029", \
            "35.5615, 48.2436, 68.0986, 98.5577, 144.179, 211.084, 331.005", \
            "47.972, 64.9087, 91.3839, 131.982, 193.595, 285.375, 419.542" \
          );
        }
        rise_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "11.7305, 20.2358, 37.24, 71.2558, 139.292, 275.383, 547.531", \
            "12.2531, 20.3606, 37.245, 71.26, 139.281, 275.373, 547.541", \
            "14.4582, 21.9291, 37.9012, 71.2565, 139.305, 275.329, 547.534", \
            "19.9938, 26.6116, 41.3671, 73.0207, 139.478, 275.368, 547.517", \
            "28.3742, 37.0382, 50.9191, 80.2812, 143.26, 275.852, 547.439", \
            "41.5628, 53.0151, 71.0732, 99.5195, 158.089, 283.784, 548.488", \
            "63.4245, 78.3964, 102.195, 139.115, 196.692, 313.762, 564.998", \
            "100.96, 120.668, 151.889, 200.545, 275.207, 390.912, 625.122" \
          );
        }
        cell_fall (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "6.64176, 9.66257, 15.565, 27.2708, 50.7738, 98.024, 192.518", \
            "7.93518, 10.9731, 16.9229, 28.676, 52.0359, 99.0352, 193.509", \
            "10.3282, 13.663, 19.6319, 31.4481, 54.8906, 101.578, 195.554", \
            "13.4354, 18.1, 25.1179, 36.9544, 60.4878, 107.309, 200.63", \
            "17.4063, 23.8322, 33.5805, 47.9559, 71.5897, 118.578, 212.167", \
            "22.2841, 31.0909, 44.5373, 64.5085, 93.6156, 140.882, 234.764", \
            "27.9082, 39.886, 58.3208, 85.8986, 126.338, 184.927, 279.467", \
            "33.6493, 49.8455, 74.9126, 112.724, 168.583, 249.995, 367.543" \
          );
        }
        fall_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "8.43528, 14.5493, 26.7869, 51.2698, 100.207, 198.114, 393.863", \
            "9.04945, 14.7861, 26.7908, 51.2694, 100.231, 198.068, 393.953", \
            "11.2745, 16.4524, 27.6952, 51.3794, 100.2, 198.157, 393.88", \
            "16.2527, 21.2638, 31.385, 53.5778, 100.691, 198.108, 393.928", \
            "24.2753, 30.7656, 41.2975, 61.3484, 105.415, 199.254, 393.986", \
            "37.8366, 46.3395, 59.795, 81.2971, 121.354, 209.06, 396.372", \
            "60.9344, 72.6227, 90.3758, 117.873, 161.301, 241.297, 416.242", \
            "101.092, 117.479, 142.006, 178.464, 233.926, 321.198, 481.399" \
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
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_8x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.99431, 11.897, 17.5879, 28.8343, 51.3926, 96.6867, 187.243", \
            "10.247, 13.1634, 18.8931, 30.1961, 52.6381, 97.6834, 188.208", \
            "12.9401, 15.8255, 21.5509, 32.8994, 55.4142, 100.229, 190.282", \
            "17.1635, 20.9153, 27.0414, 38.3449, 60.9136, 105.856, 195.409", \
            "23.0866, 28.0757, 36.3685, 49.4482, 71.9337, 116.943, 206.739", \
            "31.8583, 38.3642, 49.3156, 66.9494, 94.0931, 139.127, 228.951", \
            "45.4156, 53.9149, 68.1969, 91.396, 127.909, 183.291, 273.52", \
            "67.1327, 78.3432, 97.0682, 127.36, 175.33, 249.705, 361.635" \
          );
        }
        rise_transition (delay_template_8x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "13.1671, 19.5525, 32.3229, 57.8669, 108.893, 210.958, 414.944", \
            "13.5635, 19.7053, 32.3355, 57.8672, 108.894, 210.936, 415.003", \
            "15.5308, 21.2461, 33.1978, 58.0178, 108.921, 210.923, 414.969", \
            "20.6721, 25.8342, 36.8613, 60.3246, 109.533, 210.956, 414.981", \
            "29.5225, 35.9229, 46.5629, 68.2282, 114.636, 212.494, 414.912", \
            "43.2157, 51.6453, 65.6114, 87.9332, 130.987, 223.16, 418.507", \
            "66.0431, 77.01, 95.2351, 124.654, 170.637, 256.482, 440.552", \
            "105.836, 120.152, 143.873, 181.958, 242.389, 335.887, 507.124" \
          );
        }
        cell_fall (delay_template_8x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.85796, 10.4665, 15.5804, 25.7674, 46.0864, 87.0673, 168.987", \
            "8.74429, 11.3788, 16.5626, 26.7852, 47.1115, 87.7364, 169.666", \
            "10.2006, 13.0757, 18.2806, 28.5732, 49.0042, 89.6412, 170.956", \
            "12.0904, 15.569, 21.5503, 32.0437, 52.5433, 93.3401, 174.597", \
            "14.252, 18.8185, 26.2603, 38.5094, 59.6121, 100.476, 181.992", \
            "16.0854, 22.2547, 32.1519, 47.6519, 72.4918, 114.779, 196.386", \
            "16.4047, 24.6989, 38.0796, 58.8079, 90.4874, 140.517, 225.127", \
            "12.1226, 23.2843, 41.4004, 69.5611, 112.123, 176.215, 276.633" \
          );
        }
        fall_transition (delay_template_8x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.1946, 15.6802, 26.6683, 48.6616, 92.6135, 180.568, 356.406", \
            "10.5183, 15.8478, 26.6856, 48.6685, 92.6242, 180.534, 356.467", \
            "11.9078, 16.9543, 27.4551, 48.9493, 92.6446, 180.534, 356.411", \
            "15.7175, 20.5444, 30.1529, 50.7361, 93.4822, 180.56, 356.44", \
            "22.9508, 28.0964, 37.9245, 56.8277, 97.4257, 182.571, 356.513", \
            "36.6036, 42.4481, 53.0396, 72.6055, 110.219, 190.883, 360.553", \
            "59.8631, 67.5544, 80.4938, 102.526, 142.035, 217.244, 377.986", \
            "100.061, 110.62, 128.08, 155.932, 201.317, 280.757, 431.479" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_8x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.22374, 11.2377, 17.0283, 28.3573, 50.9472, 96.2322, 186.796", \
            "9.39647, 12.4081, 18.2523, 29.6612, 52.1771, 97.2705, 187.784", \
            "11.9838, 14.9784, 20.7966, 32.262, 54.8846, 99.7753, 189.88", \
            "15.5326, 19.6735, 26.1797, 37.5894, 60.2862, 105.338, 194.971", \
            "20.5202, 26.0319, 34.8985, 48.5147, 71.1738, 116.306, 206.22", \
            "27.7206, 35.0126, 46.8116, 65.2497, 93.0629, 138.348, 228.314", \
            "38.2711, 47.9883, 63.6648, 88.2326, 125.897, 182.145, 272.698", \
            "53.9918, 67.0587, 88.0443, 120.77, 170.994, 247.176, 360.295" \
          );
        }
        rise_transition (delay_template_8x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.1694, 17.5444, 30.292, 55.7919, 106.787, 208.776, 412.73", \
            "11.4989, 17.5908, 30.286, 55.7787, 106.784, 208.778, 412.759", \
            "13.6458, 19.1878, 31.0471, 55.8535, 106.755, 208.768, 412.748", \
            "19.2219, 24, 34.7988, 58.1337, 107.306, 208.73, 412.757", \
            "27.4022, 34.1235, 44.7685, 66.13, 112.339, 210.253, 412.717", \
            "40.6109, 49.3587, 63.7234, 86.2954, 128.87, 220.872, 416.165", \
            "62.9249, 74.3382, 92.9687, 122.892, 169.216, 254.436, 438.18", \
            "101.642, 116.709, 141.228, 180.18, 241.055, 334.831, 505.321" \
          );
        }
        cell_fall (delay_template_8x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.61455, 10.2757, 15.4425, 25.6309, 46.0489, 86.9816, 168.904", \
            "8.7061, 11.3834, 16.604, 26.8481, 47.1638, 87.9359, 169.775", \
            "10.8409, 13.7574, 18.9826, 29.2873, 49.682, 90.2439, 171.718", \
            "13.4709, 17.4583, 23.8156, 34.2004, 54.6528, 95.3381, 176.4", \
            "16.7228, 22.0553, 30.5859, 43.7484, 64.6535, 105.414, 186.63", \
            "20.3855, 27.5397, 39.0114, 56.7635, 83.6057, 125.554, 206.915", \
            "23.8152, 33.409, 48.8236, 72.7669, 109.063, 163.316, 247.4", \
            "25.4543, 38.2618, 58.9444, 91.19, 140.217, 213.656, 322.743" \
          );
        }
        fall_transition (delay_template_8x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.1987, 15.6873, 26.6781, 48.66, 92.6118, 180.571, 356.403", \
            "10.6625, 15.8592, 26.6771, 48.6701, 92.627, 180.537, 356.463", \
            "12.8823, 17.6017, 27.691, 48.8769, 92.652, 180.561, 356.377", \
            "18.0283, 22.5415, 31.6555, 51.4957, 93.4587, 180.611, 356.397", \
            "25.6018, 31.5198, 41.8281, 59.9225, 99.1096, 182.582, 356.496", \
            "39.2251, 46.5192, 58.8105, 79.674, 116.426, 194.452, 360.902", \
            "62.9188, 72.6581, 88.2593, 113.452, 155.373, 229.445, 385.114", \
            "104.669, 118.069, 139.191, 171.723, 222.871, 306.911, 455.785" \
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
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.2882, 17.7169, 28.5395, 50.2094, 93.6366, 180.42, 353.972", \
            "13.2495, 18.7404, 29.5454, 51.1106, 94.5763, 181.141, 354.697", \
            "14.9092, 20.4278, 31.3406, 52.8962, 96.0702, 183.127, 355.881", \
            "17.3366, 23.6125, 34.6266, 56.3196, 99.4456, 185.697, 359.777", \
            "20.1548, 27.8166, 40.7862, 63.0092, 106.264, 192.373, 364.791", \
            "23.2498, 32.8923, 48.8424, 75.2182, 119.894, 206.096, 378.131", \
            "25.448, 38.0002, 58.3405, 91.0024, 144.187, 233.627, 405.795", \
            "23.5646, 40.2857, 67.1069, 109.147, 175.382, 282.252, 461.163", \
            "10.9506, 33.3563, 69.2152, 124.946, 210.663, 344.167, 558.394" \
          );
        }
        rise_transition (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "19.7146, 31.9148, 56.3354, 105.152, 202.697, 397.896, 788.337", \
            "19.7963, 31.9379, 56.3399, 105.156, 202.819, 397.975, 788.233", \
            "21.0691, 32.734, 56.5721, 105.132, 202.726, 398.009, 788.496", \
            "24.936, 35.7749, 58.7681, 106.088, 202.819, 397.857, 788.299", \
            "33.6686, 44.4836, 65.5159, 110.933, 205.079, 398.179, 788.245", \
            "48.3624, 60.578, 83.0018, 125.065, 215.157, 403.234, 789.1", \
            "73.3863, 87.9445, 113.819, 159.528, 244.215, 423.773, 799.222", \
            "116.34, 135.175, 166.574, 219.609, 312.279, 482.207, 840.435", \
            "193.714, 217.564, 257.758, 323.008, 430.838, 617.001, 958.336" \
          );
        }
        cell_fall (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.0676, 15.5029, 24.2792, 41.9672, 77.4801, 148.361, 290.111", \
            "12.3652, 16.8458, 25.6204, 43.0902, 78.3449, 149.343, 291.076", \
            "15.0684, 19.5709, 28.4286, 45.8954, 80.716, 151.138, 292.996", \
            "20.0824, 25.1489, 34.0236, 51.5849, 86.4039, 156, 296.726", \
            "27.221, 34.0525, 45.0353, 62.9131, 97.9279, 167.397, 306.584", \
            "37.6232, 46.7249, 61.524, 84.5566, 120.741, 190.564, 329.446", \
            "53.3592, 65.4282, 85.1129, 116.08, 163.421, 236.325, 375.853", \
            "78.1624, 94.1333, 120.227, 161.47, 225.031, 321.123, 467.521", \
            "118.968, 140.102, 174.725, 229.373, 313.91, 442.831, 636.51" \
          );
        }
        fall_transition (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "16.3193, 25.494, 43.8167, 80.5663, 153.923, 300.288, 593.225", \
            "16.4562, 25.5055, 43.8206, 80.5668, 153.892, 300.485, 593.213", \
            "17.9575, 26.4306, 44.1245, 80.5829, 153.922, 300.427, 593.668", \
            "22.4817, 30.1419, 46.6414, 81.6309, 153.918, 300.518, 593.418", \
            "32.1222, 39.9559, 54.8195, 87.1985, 156.552, 300.467, 593.658", \
            "47.9886, 57.9749, 74.6231, 104.211, 168.578, 306.206, 593.628", \
            "75.2276, 88.1129, 109.261, 143.761, 203.358, 330.817, 605.749", \
            "122.822, 140.192, 167.936, 211.263, 281.656, 400.981, 655.566", \
            "207.909, 232.085, 269.012, 326.577, 415.62, 556.708, 796.875" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.1285, 17.637, 28.4955, 50.1852, 93.6297, 180.421, 353.977", \
            "13.067, 18.6316, 29.5029, 51.0514, 94.6548, 181.19, 354.754", \
            "15.2163, 20.7646, 31.6948, 53.2468, 96.2655, 182.785, 356.332", \
            "18.8188, 25.3151, 36.2055, 57.8242, 100.807, 186.693, 359.608", \
            "23.0976, 31.5844, 45.1433, 67.1051, 110.149, 195.912, 367.548", \
            "28.2583, 39.2793, 57.039, 84.773, 128.92, 214.785, 386.107", \
            "33.8842, 48.2915, 71.4396, 107.882, 164.041, 252.478, 424.051", \
            "38.5089, 57.5878, 88.0082, 135.647, 209.536, 322.596, 499.643", \
            "38.6222, 64.0659, 104.562, 167.342, 264.04, 412.827, 639.704" \
          );
        }
        rise_transition (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "19.7341, 31.932, 56.3488, 105.155, 202.696, 397.895, 788.337", \
            "19.7583, 31.9383, 56.3436, 105.158, 202.801, 397.972, 788.23", \
            "21.6464, 32.9273, 56.5087, 105.116, 202.736, 397.914, 788.481", \
            "26.7465, 37.0675, 59.3167, 106.15, 202.78, 397.901, 788.291", \
            "36.5985, 47.5132, 68.0379, 112.076, 205.299, 398.071, 788.289", \
            "50.985, 64.965, 88.7411, 129.928, 217.691, 403.56, 788.591", \
            "75.7645, 93.1115, 121.964, 170.015, 253.636, 429.084, 800.183", \
            "118.825, 140.996, 176.973, 236.094, 332.667, 501.172, 851.529", \
            "194.978, 224.116, 270.592, 345.146, 464.022, 658.017, 995.741" \
          );
        }
        cell_fall (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.5681, 15.0915, 23.9329, 41.6439, 77.121, 148.01, 289.761", \
            "11.7586, 16.347, 25.2308, 42.7714, 78.0816, 149.016, 290.773", \
            "14.3453, 18.9525, 27.9275, 45.5053, 80.4039, 150.901, 292.754", \
            "18.8748, 24.3544, 33.3806, 51.0828, 86.0091, 155.703, 296.501", \
            "25.1275, 32.5344, 44.0762, 62.2523, 97.4113, 167, 306.288", \
            "34.0835, 44.024, 59.6567, 83.4471, 120.042, 190.037, 329.057", \
            "47.0495, 60.4502, 81.5838, 113.845, 162.156, 235.572, 375.3", \
            "66.1398, 84.2965, 112.831, 156.506, 222.12, 319.61, 466.678", \
            "95.4131, 119.796, 158.305, 217.452, 306.32, 438.639, 634.488" \
          );
        }
        fall_transition (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "14.0427, 23.2028, 41.5418, 78.1556, 151.381, 297.804, 590.649", \
            "14.0533, 23.1974, 41.5455, 78.1819, 151.387, 297.954, 590.814", \
            "15.539, 23.9582, 41.7123, 78.1758, 151.441, 297.851, 591.083", \
            "20.2081, 27.6575, 44.1032, 79.0952, 151.403, 297.965, 590.8", \
            "29.4688, 37.7058, 52.3313, 84.682, 153.858, 297.87, 591.059", \
            "44.6928, 55.0538, 72.2226, 101.596, 165.851, 303.46, 590.979", \
            "70.6954, 84.3036, 105.986, 141.143, 200.806, 327.981, 602.902", \
            "115.343, 134.221, 163.199, 208.011, 279.125, 398.381, 652.872", \
            "194.282, 220.445, 260.175, 320.861, 411.561, 554.475, 794.463" \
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
        cell_rise (delay_template_8x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "18.2734, 21.5422, 27.5145, 38.9584, 61.6876, 107.395, 198.562", \
            "19.5153, 22.7891, 28.7838, 40.2574, 62.9332, 108.396, 199.385", \
            "22.0986, 25.3564, 31.3597, 42.8929, 65.5869, 110.587, 200.499", \
            "26.7331, 29.997, 35.9833, 47.5015, 70.2047, 115.091, 204.186", \
            "33.0047, 36.4072, 42.5112, 54.1373, 76.8946, 122.23, 212.199", \
            "41.3021, 44.967, 51.2483, 62.8679, 85.7092, 131.111, 221.647", \
            "51.8123, 55.9614, 62.7672, 74.6764, 97.5991, 143.083, 233.741", \
            "64.4432, 69.2393, 77.0382, 89.8411, 113.318, 159.476, 250.675" \
          );
        }
        rise_transition (delay_template_8x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.7763, 18.7567, 31.0567, 56.0781, 106.676, 208.29, 411.855", \
            "12.8001, 18.7787, 31.0615, 56.0819, 106.669, 208.308, 411.896", \
            "12.8613, 18.8372, 31.0866, 56.0947, 106.662, 208.321, 411.814", \
            "13.614, 19.4173, 31.4454, 56.265, 106.757, 208.348, 411.868", \
            "15.3547, 20.9584, 32.6246, 57.0485, 107.164, 208.534, 411.969", \
            "18.3025, 23.6271, 34.7873, 58.5811, 108.088, 209.068, 412.325", \
            "23.0788, 28.3768, 39.0183, 61.8648, 110.42, 210.469, 413.103", \
            "30.5563, 36.2621, 46.746, 68.7124, 115.969, 214.663, 416.016" \
          );
        }
        cell_fall (delay_template_8x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "19.9888, 22.9235, 27.9761, 37.163, 54.9697, 90.6813, 162.19", \
            "21.1633, 24.1014, 29.1736, 38.3859, 56.1523, 91.741, 163.219", \
            "23.7329, 26.6705, 31.7685, 41.0551, 58.9522, 94.3658, 165.066", \
            "28.7905, 31.7345, 36.8415, 46.1296, 63.996, 99.2125, 169.205", \
            "35.9717, 39.1615, 44.5479, 54.0872, 72.0531, 107.579, 177.989", \
            "45.6519, 49.1293, 54.8636, 64.6815, 82.8912, 118.615, 189.573", \
            "59.0406, 62.9303, 69.2384, 79.6409, 98.1835, 133.99, 205.205", \
            "77.6804, 82.1469, 89.3529, 100.886, 120.49, 157.086, 228.716" \
          );
        }
        fall_transition (delay_template_8x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.2826, 15.6424, 24.3887, 42.1129, 78.1292, 151.014, 297.451", \
            "11.2957, 15.6648, 24.3868, 42.1175, 78.1303, 150.941, 297.383", \
            "11.341, 15.7022, 24.4208, 42.0829, 78.0945, 150.973, 297.539", \
            "12.0543, 16.2509, 24.7602, 42.3191, 78.249, 151.041, 297.607", \
            "14.2073, 18.3066, 26.5393, 43.5814, 78.9706, 151.406, 297.598", \
            "17.2614, 21.2801, 29.2438, 45.8239, 80.6278, 152.47, 298.428", \
            "21.9861, 26.0058, 33.7891, 49.668, 83.4922, 154.441, 299.423", \
            "29.5173, 33.61, 41.3397, 56.7715, 89.7817, 159.364, 302.849" \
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
