library (racorr_L_late_ss_0p63v_100c) {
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
        racorr_cell_rise_t0 : -1148.194255;
        racorr_cell_rise_a : 7946.041249;
        racorr_cell_rise_mu : -5.753377611;
        racorr_cell_rise_sigma : 0.009712202833;
        racorr_rise_transition_t0 : 35.94720795;
        racorr_rise_transition_a : 10.78317145;
        racorr_rise_transition_mu : 0.3414984915;
        racorr_rise_transition_sigma : 0.007244655243;
        racorr_cell_fall_t0 : -456.3382938;
        racorr_cell_fall_a : 1810.233595;
        racorr_cell_fall_mu : -2.735524447;
        racorr_cell_fall_sigma : 0.01614024853;
        racorr_fall_transition_t0 : 37.33315275;
        racorr_fall_transition_a : 0.004923138908;
        racorr_fall_transition_mu : 0.5732276871;
        racorr_fall_transition_sigma : 0.01395781707;
        cell_rise (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "16.5915, 22.7664, 34.7836, 58.4654, 105.636, 200.031, 388.734", \
            "17.3029, 23.5122, 35.6294, 59.421, 106.562, 200.804, 389.494", \
            "19.3895, 25.5005, 37.6032, 61.4911, 108.769, 202.847, 391.194", \
            "24.334, 30.279, 42.1487, 65.9218, 113.286, 207.544, 395.474", \
            "31.9915, 39.516, 52.3156, 75.615, 122.669, 216.915, 405.056", \
            "45.0543, 54.0581, 69.8065, 96.2453, 142.602, 236.137, 424.178", \
            "67.9969, 79.0007, 98.0008, 130.35, 184.082, 276.638, 463.235", \
            "108.503, 122.54, 146.285, 185.611, 251.377, 359.509, 544.708", \
            "181.859, 200.255, 230.927, 280.499, 360.967, 493.422, 710.896" \
          );
        }
        rise_transition (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "28.415, 41.3458, 67.2423, 119.065, 222.736, 430.075, 844.783", \
            "28.3627, 41.3242, 67.2409, 119.059, 222.736, 430.08, 844.777", \
            "29.4749, 41.6993, 67.2146, 119.057, 222.729, 430.079, 844.789", \
            "33.6677, 45.0671, 69.0892, 119.281, 222.716, 430.047, 844.788", \
            "43.8627, 53.8509, 76.3688, 123.986, 223.872, 430.033, 844.758", \
            "54.8439, 69.3685, 93.9965, 138.983, 233.748, 432.687, 844.699", \
            "80.676, 92.8983, 122.971, 173.959, 264.213, 453.306, 851.069", \
            "129.576, 143.972, 169.508, 227.912, 332.263, 514.633, 892.517", \
            "227.506, 241.428, 273.468, 322.646, 442.231, 649.033, 1015.49" \
          );
        }
        cell_fall (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.9405, 11.6686, 16.9362, 27.3065, 48.0783, 89.8994, 173.504", \
            "10.4005, 13.1729, 18.529, 28.9775, 49.614, 91.1277, 174.721", \
            "13.4545, 16.2344, 21.6411, 32.2007, 52.9873, 94.2053, 177.141", \
            "18.6499, 22.2649, 27.9567, 38.5724, 59.5081, 100.972, 183.351", \
            "26.2284, 31.337, 39.3889, 51.448, 72.4423, 114.113, 196.913", \
            "37.7323, 44.8728, 56.2189, 73.3739, 98.4167, 140.17, 223.32", \
            "55.6972, 65.6239, 81.4943, 105.679, 141.21, 192.242, 275.633", \
            "84.7719, 98.4537, 120.477, 154.296, 204.393, 276.812, 379.871", \
            "133.773, 152.465, 182.715, 229.578, 299.637, 401.743, 547.962" \
          );
        }
        fall_transition (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.3911, 15.6393, 26.1188, 47.0857, 89.0678, 172.992, 340.841", \
            "10.3907, 15.627, 26.1306, 47.0888, 89.0363, 172.982, 340.84", \
            "11.6742, 16.4012, 26.3742, 47.0971, 89.0322, 172.937, 340.808", \
            "16.1726, 19.954, 27.4355, 48.3847, 89.1396, 172.915, 340.745", \
            "25.4538, 29.8777, 37.6636, 52.2196, 92.6386, 173.564, 340.694", \
            "41.9218, 47.6884, 57.173, 73.2721, 102.523, 181.117, 342.455", \
            "71.2861, 79.3488, 92.1216, 112.088, 144.485, 202.844, 359.382", \
            "124.215, 135.617, 153.598, 180.712, 221.723, 287.013, 404.513", \
            "223.56, 238.17, 263.191, 301.683, 357.851, 441.231, 572.518" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        racorr_cell_rise_t0 : -226.9070516;
        racorr_cell_rise_a : 487.313788;
        racorr_cell_rise_mu : -0.887438892;
        racorr_cell_rise_sigma : 0.009371627868;
        racorr_rise_transition_t0 : 46.44826433;
        racorr_rise_transition_a : 5.233719232;
        racorr_rise_transition_mu : 0.422177031;
        racorr_rise_transition_sigma : 0.007824522924;
        racorr_cell_fall_t0 : -432.6325586;
        racorr_cell_fall_a : 1650.344139;
        racorr_cell_fall_mu : -2.572245621;
        racorr_cell_fall_sigma : 0.01606946496;
        racorr_fall_transition_t0 : 39.05032974;
        racorr_fall_transition_a : 0.01001009706;
        racorr_fall_transition_mu : 0.587300321;
        racorr_fall_transition_sigma : 0.009221664774;
        cell_rise (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "18.0106, 24.057, 35.9679, 59.5862, 106.74, 201.109, 389.8", \
            "18.889, 24.9591, 36.9216, 60.5948, 107.709, 201.855, 390.607", \
            "20.6716, 26.6773, 38.6156, 62.3315, 109.514, 203.607, 391.847", \
            "24.4712, 30.4307, 42.1639, 65.7034, 112.83, 206.965, 395.073", \
            "30.4922, 37.6081, 50.2976, 73.3396, 119.975, 213.819, 401.925", \
            "41.7304, 49.9179, 64.4821, 89.9704, 135.938, 228.544, 415.786", \
            "61.7224, 71.7013, 89.0006, 118.699, 169.973, 261.458, 446.086", \
            "96.455, 109.205, 130.911, 166.901, 227.249, 329.848, 512.658", \
            "158.299, 174.995, 203.13, 248.819, 322.75, 444.389, 650.488" \
          );
        }
        rise_transition (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "28.4224, 41.3444, 67.2425, 119.061, 222.731, 430.079, 844.778", \
            "28.4178, 41.3447, 67.2435, 119.066, 222.726, 430.077, 844.781", \
            "29.2086, 41.6705, 67.2622, 119.061, 222.727, 430.077, 844.786", \
            "32.4862, 44.3353, 68.9761, 119.525, 222.739, 430.079, 844.787", \
            "41.4576, 51.8454, 74.8385, 123.493, 224.203, 430.059, 844.781", \
            "54.4909, 66.6, 90.3137, 135.715, 232.415, 433.273, 844.774", \
            "82.9715, 93.1609, 116.945, 165.72, 257.418, 450.2, 851.61", \
            "136.585, 148.142, 170.198, 218.204, 314.643, 499.832, 885.739", \
            "248.417, 256.9, 281.539, 329.006, 421.912, 613.741, 986.53" \
          );
        }
        cell_fall (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.69883, 12.378, 17.6178, 27.982, 48.7693, 90.6003, 174.238", \
            "11.1929, 13.9107, 19.2125, 29.6311, 50.2527, 91.7923, 175.41", \
            "14.2856, 17.0236, 22.3696, 32.8738, 53.6352, 94.8426, 177.808", \
            "19.9706, 23.2723, 28.7604, 39.3085, 60.1928, 101.62, 184.004", \
            "28.4027, 33.0575, 40.6156, 52.2732, 73.1894, 114.805, 197.593", \
            "41.2429, 47.7085, 58.3134, 74.7814, 99.2858, 140.947, 224.047", \
            "61.5312, 70.4158, 85.1111, 108.168, 142.798, 193.187, 276.446", \
            "94.9803, 107.058, 127.17, 159.043, 207.441, 278.591, 380.906", \
            "152.569, 168.816, 196.034, 239.54, 306.338, 405.745, 550.164" \
          );
        }
        fall_transition (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.3339, 17.5917, 28.1336, 49.1678, 91.2486, 175.381, 343.57", \
            "12.3859, 17.6009, 28.1293, 49.1777, 91.2687, 175.31, 343.607", \
            "13.6007, 18.4135, 28.4805, 49.1708, 91.2719, 175.397, 343.498", \
            "18.1192, 21.7416, 29.7665, 50.3076, 91.4492, 175.392, 343.591", \
            "27.9974, 32.1977, 39.7161, 54.8203, 95.0431, 176.012, 343.565", \
            "45.5805, 50.8972, 59.9277, 75.538, 105.106, 183.26, 345.198", \
            "77.3174, 84.6124, 96.4822, 115.549, 147.252, 205.8, 362.223", \
            "135.415, 145.549, 161.935, 187.252, 226.523, 290.134, 407.712", \
            "245.855, 258.585, 281.114, 316.241, 368.728, 448.319, 576.979" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        racorr_cell_rise_t0 : -208.7021104;
        racorr_cell_rise_a : 406.1192456;
        racorr_cell_rise_mu : -0.7222667626;
        racorr_cell_rise_sigma : 0.009247269779;
        racorr_rise_transition_t0 : 42.43059285;
        racorr_rise_transition_a : 6.239613763;
        racorr_rise_transition_mu : 0.4003588395;
        racorr_rise_transition_sigma : 0.008630466491;
        racorr_cell_fall_t0 : -421.8649895;
        racorr_cell_fall_a : 1571.134074;
        racorr_cell_fall_mu : -2.477014596;
        racorr_cell_fall_sigma : 0.01598990634;
        racorr_fall_transition_t0 : 40.56790134;
        racorr_fall_transition_a : 0.0222672339;
        racorr_fall_transition_mu : 0.5853466345;
        racorr_fall_transition_sigma : 0.008456559306;
        cell_rise (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "18.5171, 24.5767, 36.5055, 60.1423, 107.279, 201.696, 390.389", \
            "19.4291, 25.5051, 37.4868, 61.1825, 108.305, 202.33, 391.136", \
            "21.0949, 27.0962, 39.0379, 62.7736, 109.981, 204.039, 392.129", \
            "24.2188, 30.1381, 41.8444, 65.3722, 112.522, 206.713, 394.813", \
            "28.7614, 35.5177, 47.9129, 70.9614, 117.534, 211.365, 399.595", \
            "37.1683, 44.7669, 58.4889, 83.2891, 129.168, 221.554, 408.739", \
            "52.8302, 61.9355, 77.799, 105.44, 154.916, 246.052, 430.033", \
            "79.5985, 91.1802, 110.98, 143.966, 199.917, 298.485, 480.142", \
            "126.048, 141.118, 166.709, 208.529, 276.41, 389.073, 586.466" \
          );
        }
        rise_transition (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "28.423, 41.3464, 67.2429, 119.066, 222.724, 430.079, 844.774", \
            "28.4257, 41.3469, 67.2384, 119.063, 222.725, 430.075, 844.782", \
            "28.8546, 41.4909, 67.2514, 119.064, 222.734, 430.073, 844.785", \
            "31.183, 43.381, 68.459, 119.417, 222.739, 430.081, 844.789", \
            "38.7143, 49.558, 73.0545, 122.555, 224.029, 430.091, 844.789", \
            "54.3884, 64.8898, 87.1443, 132.84, 230.969, 433.226, 844.854", \
            "86.1665, 96.4717, 117.389, 161.022, 252.8, 447.902, 851.676", \
            "148.715, 158.231, 179.315, 221.074, 308.585, 491.623, 881.647", \
            "282.43, 287.171, 303.458, 345.466, 431.661, 603.499, 970.661" \
          );
        }
        cell_fall (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.2317, 12.9947, 18.3343, 28.7942, 49.6663, 91.5624, 175.223", \
            "11.7434, 14.5335, 19.9199, 30.4125, 51.1051, 92.6998, 176.343", \
            "14.8751, 17.6775, 23.099, 33.6713, 54.4823, 95.7129, 178.726", \
            "20.9194, 24.0799, 29.53, 40.1331, 61.057, 102.499, 184.896", \
            "30.0559, 34.4686, 41.7378, 53.15, 74.0893, 115.717, 198.499", \
            "44.0104, 50.0793, 60.205, 76.1817, 100.27, 141.91, 224.983", \
            "66.3635, 74.5554, 88.3937, 110.583, 144.445, 194.293, 277.457", \
            "104.069, 114.961, 133.525, 163.704, 210.528, 280.516, 382.113", \
            "170.738, 185.021, 209.588, 249.884, 313.366, 409.963, 552.519" \
          );
        }
        fall_transition (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "14.226, 19.5111, 30.0402, 51.0951, 93.1943, 177.273, 345.518", \
            "14.2547, 19.4838, 30.0535, 51.1083, 93.1696, 177.344, 345.585", \
            "15.4499, 20.3251, 30.4008, 51.1159, 93.1699, 177.36, 345.461", \
            "19.9084, 23.5863, 31.6922, 52.2464, 93.3922, 177.373, 345.631", \
            "30.395, 34.4254, 41.7226, 56.8307, 97.0072, 178.044, 345.625", \
            "49.1527, 54.0856, 62.6825, 77.7865, 106.936, 185.387, 347.324", \
            "83.7572, 90.2569, 101.088, 119.116, 149.887, 207.629, 364.203", \
            "148.867, 157.429, 171.851, 194.764, 231.682, 293.455, 409.511", \
            "277.068, 285.952, 304.245, 334.633, 382.031, 456.764, 581.723" \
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
        cell_rise (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "8.89332, 13.3002, 21.8908, 38.8788, 72.9297, 141.311, 278.006", \
            "10.2792, 14.6972, 23.3537, 40.4218, 74.3167, 142.384, 279.12", \
            "13.264, 17.6308, 26.2999, 43.4552, 77.4862, 145.206, 281.306", \
            "18.1816, 23.6324, 32.3398, 49.502, 83.6567, 151.599, 286.966", \
            "25.2838, 32.8022, 44.2188, 61.769, 95.9175, 164.041, 299.804", \
            "36.3331, 46.2984, 61.9407, 85.3104, 120.629, 188.716, 324.84", \
            "54.5365, 67.5376, 88.2095, 120.177, 167.563, 238.328, 374.387", \
            "85.6989, 102.765, 129.796, 171.989, 236.654, 331.931, 473.809" \
          );
        }
        rise_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "13.0321, 22.4876, 41.4021, 79.2357, 154.916, 306.268, 608.969", \
            "13.2663, 22.4857, 41.4054, 79.2406, 154.901, 306.272, 608.963", \
            "15.0926, 23.5883, 41.6727, 79.2315, 154.919, 306.233, 608.974", \
            "20.1399, 27.632, 44.306, 80.1084, 154.922, 306.254, 608.977", \
            "29.3254, 38.0387, 52.8221, 85.8762, 157.162, 306.272, 608.866", \
            "41.5638, 54.8341, 73.2357, 103.232, 168.948, 310.978, 608.91", \
            "67.2685, 78.4137, 105.811, 143.567, 203.986, 335.24, 619.267", \
            "112.748, 129.188, 156.561, 200.618, 284.417, 405.735, 668.821" \
          );
        }
        cell_fall (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "7.5531, 11.0117, 17.7563, 31.1099, 57.9281, 111.893, 219.774", \
            "9.00823, 12.4956, 19.3027, 32.726, 59.3791, 113.005, 220.903", \
            "12.0147, 15.5377, 22.3764, 35.8856, 62.6674, 115.924, 223.155", \
            "16.583, 21.3756, 28.6076, 42.1447, 69.0548, 122.539, 229", \
            "23.2593, 29.9755, 40.0295, 54.7587, 81.6946, 135.381, 242.27", \
            "33.2963, 42.5809, 56.6591, 77.2841, 107.06, 160.779, 268.032", \
            "48.9533, 61.6304, 81.0831, 109.967, 151.789, 211.666, 318.944", \
            "74.4545, 91.5788, 118.112, 157.993, 216.551, 300.75, 420.897" \
          );
        }
        fall_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "9.38147, 16.1829, 29.8112, 57.0623, 111.559, 220.59, 438.618", \
            "9.68291, 16.2256, 29.8098, 57.0515, 111.545, 220.583, 438.617", \
            "11.4654, 17.413, 30.2151, 57.0642, 111.558, 220.541, 438.626", \
            "16.2861, 21.4851, 32.457, 57.9967, 111.638, 220.59, 438.56", \
            "24.9173, 30.8202, 41.4418, 63.3808, 114.57, 220.82, 438.638", \
            "39.8078, 47.6289, 59.9285, 81.8797, 126.903, 226.754, 439.264", \
            "65.9735, 76.7027, 93.2852, 117.875, 162.66, 252.162, 452.293", \
            "113.295, 127.877, 150.417, 184.335, 236.594, 321.792, 504.978" \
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
        racorr_cell_rise_t0 : -191.6950858;
        racorr_cell_rise_a : 480.9990314;
        racorr_cell_rise_mu : -1.099816627;
        racorr_cell_rise_sigma : 0.01437226868;
        racorr_rise_transition_t0 : 43.77799103;
        racorr_rise_transition_a : 0.2252416843;
        racorr_rise_transition_mu : 0.5491206296;
        racorr_rise_transition_sigma : 0.01059741062;
        racorr_cell_fall_t0 : -401.6681806;
        racorr_cell_fall_a : 1316.010158;
        racorr_cell_fall_mu : -2.123571034;
        racorr_cell_fall_sigma : 0.0122121356;
        racorr_fall_transition_t0 : 34.35476651;
        racorr_fall_transition_a : 0.4207075035;
        racorr_fall_transition_mu : 0.5121459627;
        racorr_fall_transition_sigma : 0.01018831769;
        cell_rise (delay_template_8x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.4703, 13.861, 20.505, 33.6233, 59.9619, 112.819, 218.508", \
            "11.8891, 15.306, 22.0058, 35.2091, 61.3917, 113.984, 219.621", \
            "14.9354, 18.3313, 25.0459, 38.3205, 64.6244, 116.947, 222.028", \
            "20.7086, 24.6037, 31.2931, 44.5579, 70.9625, 123.469, 228.044", \
            "29.3943, 34.7449, 43.4766, 57.2539, 83.6041, 136.236, 241.131", \
            "43.2663, 50.2889, 62.0861, 80.7956, 109.17, 161.674, 266.792", \
            "66.9804, 75.9916, 91.2842, 116.344, 155.284, 212.991, 317.901", \
            "109.257, 120.865, 140.495, 172.827, 224.566, 303.96, 420.717" \
          );
        }
        rise_transition (delay_template_8x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "15.0465, 22.3352, 36.9314, 66.0992, 124.394, 240.905, 473.922", \
            "15.1469, 22.3394, 36.9252, 66.0857, 124.402, 240.919, 473.916", \
            "16.6343, 23.3069, 37.2531, 66.0946, 124.396, 240.934, 473.885", \
            "21.1378, 27.0899, 39.9285, 67.298, 124.463, 240.957, 473.889", \
            "30.3922, 36.96, 48.3666, 73.5092, 127.673, 241.302, 473.961", \
            "43.831, 52.0384, 66.5303, 90.8857, 140.533, 247.909, 474.582", \
            "73.5202, 81.5327, 96.2342, 126.494, 176.493, 274.83, 489.612", \
            "126.111, 137.518, 157.379, 181.992, 250.83, 347.625, 544.606" \
          );
        }
        cell_fall (delay_template_8x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.69293, 11.6039, 17.337, 28.7814, 51.6761, 97.8054, 190.014", \
            "9.80001, 12.7029, 18.4578, 29.9013, 52.7615, 98.4994, 190.74", \
            "11.9716, 14.8801, 20.563, 31.9699, 54.8437, 100.491, 191.996", \
            "15.352, 18.8971, 25.0377, 36.2422, 58.8761, 104.468, 195.781", \
            "20.3462, 25.0647, 32.705, 45.2593, 67.6223, 112.723, 203.912", \
            "27.5297, 33.9893, 44.2805, 60.2243, 85.7401, 130.44, 220.394", \
            "38.4331, 47.114, 61.1128, 82.7012, 115.43, 166.77, 256.075", \
            "55.2279, 66.8928, 85.8424, 115.255, 159.581, 225.78, 328.967" \
          );
        }
        fall_transition (delay_template_8x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.9923, 16.9678, 28.9399, 52.8685, 100.755, 196.544, 388.011", \
            "11.1963, 17.0331, 28.9441, 52.8928, 100.743, 196.52, 388.106", \
            "12.4177, 17.9875, 29.5163, 53.0138, 100.763, 196.518, 388.079", \
            "16.185, 21.2545, 31.8128, 54.5201, 101.31, 196.539, 388.112", \
            "24.4286, 29.1889, 39.1745, 59.7859, 104.637, 197.869, 388.144", \
            "39.8641, 45.3063, 55.2019, 74.9767, 116.01, 204.956, 391.022", \
            "67.1522, 74.1708, 86.3819, 106.832, 146.558, 228.371, 405.589", \
            "118.458, 126.487, 141.758, 167.619, 210.692, 289.689, 453.297" \
          );
        }
      }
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
        cell_rise (delay_template_8x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.53577, 13.0751, 19.8508, 33.0646, 59.4524, 112.289, 217.989", \
            "10.8376, 14.388, 21.2434, 34.5773, 60.8634, 113.504, 219.14", \
            "13.8126, 17.2803, 24.1331, 37.5686, 64.0123, 116.43, 221.561", \
            "19.0147, 23.3357, 30.2356, 43.6446, 70.2152, 122.858, 227.532", \
            "26.7365, 32.6475, 41.9921, 56.1804, 82.6879, 135.483, 240.52", \
            "39.1486, 46.9631, 59.6245, 79.139, 108.076, 160.76, 266.05", \
            "60.0898, 70.3576, 87.0632, 113.44, 153.439, 211.859, 316.961", \
            "96.6701, 110.284, 132.306, 167.112, 220.973, 301.884, 419.508" \
          );
        }
        rise_transition (delay_template_8x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.7394, 20.0128, 34.5683, 63.6937, 121.929, 238.41, 471.292", \
            "12.7582, 20.0078, 34.5713, 63.686, 121.918, 238.383, 471.361", \
            "14.4038, 20.9392, 34.8166, 63.6901, 121.927, 238.376, 471.311", \
            "19.2851, 24.9431, 37.4929, 64.7614, 121.923, 238.41, 471.304", \
            "28.311, 35.1846, 46.2409, 70.9974, 125.066, 238.657, 471.319", \
            "40.7201, 50.2553, 65.2607, 88.9103, 137.974, 245.123, 472.005", \
            "69.5343, 77.1567, 93.2435, 125.768, 174.537, 272.224, 486.923", \
            "119.737, 131.516, 152.521, 180.58, 249.266, 345.831, 542.134" \
          );
        }
        cell_fall (delay_template_8x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.56183, 11.5652, 17.3854, 28.8456, 51.8095, 97.9147, 190.125", \
            "9.80554, 12.8403, 18.7301, 30.2721, 53.1263, 98.9734, 191.147", \
            "12.5463, 15.5569, 21.4681, 33.091, 56.0584, 101.69, 193.307", \
            "16.593, 20.703, 27.1393, 38.7587, 61.8187, 107.632, 198.816", \
            "22.505, 28.0647, 36.8923, 50.3464, 73.371, 119.301, 210.771", \
            "31.3737, 38.8186, 50.7674, 69.1585, 96.6653, 142.582, 234.25", \
            "45.1794, 55.0837, 71.1013, 96.0332, 133.693, 189.29, 281.017", \
            "67.5312, 80.6832, 102.018, 135.475, 186.45, 262.627, 374.575" \
          );
        }
        fall_transition (delay_template_8x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.9924, 16.9747, 28.9444, 52.8712, 100.752, 196.542, 388.009", \
            "11.1426, 16.8865, 28.9202, 52.8752, 100.751, 196.509, 388.098", \
            "13.2704, 18.2655, 29.475, 52.8573, 100.784, 196.502, 388.039", \
            "18.4426, 23.075, 32.6802, 54.4522, 100.981, 196.511, 388.002", \
            "26.6925, 32.2257, 42.6344, 61.6694, 105.185, 197.231, 388.09", \
            "42.186, 48.8176, 60.2542, 81.0487, 120.037, 205.837, 389.852", \
            "70.0436, 78.935, 93.3528, 116.089, 158.107, 236.593, 408.321", \
            "121.442, 132.837, 151.993, 181.79, 229.324, 311.673, 469.774" \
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
        racorr_cell_rise_t0 : -368.7299859;
        racorr_cell_rise_a : 1057.439729;
        racorr_cell_rise_mu : -1.671202504;
        racorr_cell_rise_sigma : 0.01280926741;
        racorr_rise_transition_t0 : 46.456471;
        racorr_rise_transition_a : 3.768346418;
        racorr_rise_transition_mu : 0.4322842974;
        racorr_rise_transition_sigma : 0.01270723021;
        racorr_cell_fall_t0 : -185.6659258;
        racorr_cell_fall_a : 485.430156;
        racorr_cell_fall_mu : -1.099348311;
        racorr_cell_fall_sigma : 0.02302093;
        racorr_fall_transition_t0 : 51.71443061;
        racorr_fall_transition_a : 0.3204213153;
        racorr_fall_transition_mu : 0.5268057063;
        racorr_fall_transition_sigma : 0.02154500893;
        cell_rise (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "13.8299, 20.0303, 32.3843, 57.2012, 106.875, 206.179, 404.784", \
            "14.9924, 21.214, 33.5329, 58.1435, 108.016, 207.036, 405.64", \
            "17.1714, 23.3486, 35.6904, 60.261, 109.587, 209.32, 407.005", \
            "21.2193, 27.6476, 39.8341, 64.321, 113.394, 211.833, 410.9", \
            "27.145, 35.1204, 48.59, 72.753, 121.517, 219.497, 416.526", \
            "36.5038, 46.3721, 62.903, 90.2706, 138.608, 235.777, 431.567", \
            "51.9878, 64.4311, 85.0066, 118.681, 173.985, 270.325, 464.623", \
            "77.3503, 93.5349, 119.983, 162.283, 230.353, 341.031, 533.976", \
            "120.052, 141.453, 176.243, 230.91, 316.864, 453.799, 676.17" \
          );
        }
        rise_transition (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "21.7235, 35.2614, 62.3521, 116.49, 224.861, 441.497, 874.773", \
            "21.7562, 35.2805, 62.338, 116.489, 224.887, 441.586, 874.894", \
            "22.7273, 35.7736, 62.3997, 116.542, 224.832, 441.6, 875.063", \
            "26.112, 38.386, 64.0904, 117.039, 224.937, 441.572, 874.816", \
            "34.5905, 46.3137, 70.0686, 120.928, 226.449, 441.677, 874.939", \
            "51.4162, 62.6321, 86.2704, 133.413, 234.71, 445.21, 875.178", \
            "84.5854, 95.9224, 118.069, 165.562, 260.5, 462.253, 882.515", \
            "146.445, 159.214, 183.545, 229.229, 324.14, 513.61, 917.169", \
            "278.588, 284.793, 310.273, 360.445, 452.182, 641.447, 1020.94" \
          );
        }
        cell_fall (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "14.1001, 19.7679, 30.9573, 53.5416, 98.9538, 189.544, 370.701", \
            "15.6743, 21.4138, 32.6507, 54.9412, 100.382, 190.756, 371.915", \
            "18.9365, 24.7278, 36.0854, 58.4432, 102.979, 192.651, 374.393", \
            "25.7241, 31.4953, 42.9046, 65.4499, 110.03, 199.031, 378.147", \
            "37.6477, 44.9462, 56.7116, 79.2749, 124.178, 213.216, 391.129", \
            "56.6169, 66.7209, 82.7378, 107.129, 152.056, 241.608, 419.647", \
            "88.3502, 102.052, 124.053, 157.948, 208.014, 297.595, 476.526", \
            "143.999, 162.216, 191.866, 238.195, 308.031, 409.689, 588.694", \
            "244.86, 269.127, 308.495, 370.786, 466.261, 608.056, 813.299" \
          );
        }
        fall_transition (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "19.971, 31.218, 53.6866, 98.5201, 188.33, 367.743, 726.5", \
            "19.9649, 31.2004, 53.6891, 98.524, 188.319, 367.702, 726.461", \
            "20.5628, 31.3586, 53.6801, 98.5302, 188.291, 367.731, 726.32", \
            "22.8652, 33.2958, 54.6187, 98.5939, 188.305, 367.747, 726.531", \
            "33.1951, 40.1807, 60.0243, 101.404, 188.732, 367.782, 726.544", \
            "52.332, 60.8124, 74.7471, 112.615, 194.879, 368.892, 726.594", \
            "87.4397, 98.3908, 116.523, 143.762, 219.325, 381.786, 728.835", \
            "152.438, 166.688, 189.826, 226.43, 281.973, 431.042, 756.321", \
            "278.749, 294.832, 324.722, 372.87, 448.312, 558.572, 857.242" \
          );
        }
      }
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
        cell_rise (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "13.8545, 20.1626, 32.5598, 57.4018, 107.109, 206.43, 405.041", \
            "14.9426, 21.3289, 33.771, 58.4431, 108.284, 207.382, 405.992", \
            "17.4282, 23.8176, 36.3625, 61.068, 110.236, 209.091, 407.926", \
            "22.5234, 29.1164, 41.6337, 66.4549, 115.657, 213.852, 411.405", \
            "29.8814, 38.6912, 52.6115, 77.3329, 126.697, 224.828, 421.031", \
            "41.4951, 52.6076, 70.9223, 99.5225, 148.727, 247.129, 443.194", \
            "60.9361, 74.8795, 97.9705, 135.397, 193.42, 291.502, 488.082", \
            "94.0345, 112.071, 141.424, 188.613, 264.272, 380.79, 577.094", \
            "152.3, 176.004, 214.134, 274.271, 369.881, 522.019, 756.36" \
          );
        }
        rise_transition (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "21.7388, 35.2746, 62.362, 116.496, 224.855, 441.49, 874.764", \
            "21.7012, 35.248, 62.3371, 116.486, 224.847, 441.58, 874.886", \
            "23.0045, 35.7055, 62.3357, 116.504, 224.809, 441.403, 875.05", \
            "27.704, 39.2102, 64.1461, 116.644, 224.871, 441.468, 874.808", \
            "38.0365, 49.0794, 71.7664, 121.017, 225.74, 441.579, 874.796", \
            "52.0936, 66.9367, 91.7462, 136.832, 235.12, 443.312, 874.958", \
            "84.2283, 95.3436, 126.269, 176.559, 267.149, 463.215, 879.922", \
            "141.388, 157.509, 182.322, 241.881, 345.623, 527.236, 919.04", \
            "255.129, 271.908, 309.301, 356.377, 479.165, 683.989, 1048.45" \
          );
        }
        cell_fall (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "13.4088, 19.2123, 30.4999, 53.1372, 98.505, 189.104, 370.265", \
            "14.8131, 20.7366, 32.1291, 54.5359, 99.5688, 190.37, 371.538", \
            "17.8815, 23.8549, 35.4047, 57.9337, 102.59, 192.349, 374.039", \
            "24.4822, 30.4094, 42.0119, 64.7707, 109.527, 198.648, 377.862", \
            "35.4438, 43.3861, 55.5851, 78.3718, 123.489, 212.713, 390.749", \
            "53.0796, 64.0448, 80.9397, 105.975, 151.133, 240.912, 419.142", \
            "82.5614, 97.5845, 120.917, 155.911, 206.823, 296.653, 475.821", \
            "133.762, 154.198, 186.112, 234.503, 305.847, 408.457, 587.729", \
            "225.841, 253.495, 296.776, 363.04, 461.543, 605.52, 811.942" \
          );
        }
        fall_transition (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "17.1614, 28.3663, 50.7614, 95.6297, 185.279, 364.635, 723.345", \
            "17.1588, 28.3714, 50.757, 95.6198, 185.317, 364.556, 723.288", \
            "17.6229, 28.4179, 50.7672, 95.6295, 185.32, 364.663, 723.11", \
            "20.4159, 30.4693, 51.5778, 95.622, 185.334, 364.704, 723.395", \
            "30.525, 37.813, 57.0025, 98.2411, 185.67, 364.73, 723.451", \
            "48.4926, 57.5681, 72.3499, 109.784, 191.45, 365.723, 723.505", \
            "80.6724, 92.7621, 112.1, 141.245, 216.233, 378.385, 725.606", \
            "139.174, 155.334, 180.95, 220.072, 279.131, 427.793, 752.879", \
            "252.174, 270.374, 303.654, 357.008, 438.223, 555.611, 854.154" \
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
        cell_rise (delay_template_8x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "21.5092, 25.029, 31.6195, 44.5576, 70.7576, 123.748, 229.926", \
            "23.0133, 26.526, 33.0941, 45.9846, 72.0143, 124.761, 230.825", \
            "26.1663, 29.6452, 36.1604, 49.0018, 75.0042, 127.293, 232.355", \
            "32.6527, 36.0681, 42.4396, 54.9821, 80.4377, 132.1, 236.418", \
            "43.9061, 47.3858, 53.6818, 65.8155, 90.5186, 141.517, 245.412", \
            "61.4029, 65.1106, 71.4932, 83.3749, 107.366, 156.538, 258.517", \
            "89.5128, 93.6959, 100.544, 112.499, 135.892, 183.53, 281.815", \
            "136.562, 141.381, 149.189, 161.905, 185.366, 232.272, 327.642" \
          );
        }
        rise_transition (delay_template_8x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "14.1838, 21.0515, 35.2169, 63.9266, 121.839, 238.059, 470.699", \
            "14.1934, 21.0661, 35.2173, 63.9219, 121.823, 238.06, 470.678", \
            "14.2183, 21.1049, 35.2387, 63.9338, 121.838, 238.047, 470.687", \
            "14.6699, 21.4551, 35.4576, 64.0498, 121.89, 238.053, 470.674", \
            "16.2345, 22.8324, 36.4656, 64.6867, 122.212, 238.146, 470.649", \
            "18.8724, 24.9592, 38.2379, 65.9853, 123.019, 238.678, 470.856", \
            "23.9352, 29.202, 41.9439, 68.8263, 125.096, 239.965, 471.656", \
            "31.7063, 37.3051, 49.0363, 75.2949, 130.862, 244.347, 474.719" \
          );
        }
        cell_fall (delay_template_8x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "23.7949, 27.0193, 32.6232, 42.954, 63.4908, 105.122, 189.105", \
            "25.1716, 28.3962, 33.9973, 44.3077, 64.6815, 106.151, 190.162", \
            "28.1853, 31.3917, 36.9782, 47.277, 67.7092, 109.014, 192.464", \
            "34.5486, 37.7268, 43.2615, 53.4627, 73.6089, 114.497, 197.073", \
            "46.0362, 49.3314, 54.9075, 64.9097, 84.5126, 124.741, 206.883", \
            "63.6158, 67.1819, 73.0732, 83.201, 102.457, 141.315, 221.784", \
            "92.6522, 96.6034, 103.006, 113.583, 132.669, 170.401, 247.926", \
            "143.419, 147.911, 155.163, 166.798, 186.703, 224.366, 299.67" \
          );
        }
        fall_transition (delay_template_8x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.5724, 17.4657, 27.4617, 47.8369, 89.2855, 172.809, 340.598", \
            "12.5891, 17.4672, 27.4611, 47.8416, 89.2643, 172.777, 340.555", \
            "12.6223, 17.5134, 27.4963, 47.8603, 89.2557, 172.838, 340.667", \
            "12.7026, 17.6311, 27.6519, 47.9647, 89.335, 172.827, 340.675", \
            "14.732, 19.3932, 29.1409, 48.9769, 89.8617, 173.043, 340.675", \
            "18.4843, 22.458, 31.4626, 50.8358, 91.334, 173.978, 341.216", \
            "24.5918, 28.0994, 35.8103, 53.8813, 93.8669, 175.729, 342.252", \
            "33.2158, 37.0862, 44.2017, 59.9792, 99.8859, 180.571, 345.521" \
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
