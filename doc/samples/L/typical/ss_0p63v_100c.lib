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
}
