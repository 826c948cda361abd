library (racorr_L_early_tt_0p70v_25c) {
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
    index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
  }
  lu_table_template (delay_template_8x7_1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
    index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
  }
  lu_table_template (delay_template_7x7_2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
  }
  cell (NOR3xp33_ASAP7_75t_L) {
    area : 0.0729;
    cell_leakage_power : 265.442;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 576.483;
      when : "(!A * !B * !C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 384.614;
      when : "(A * !B * !C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 369.812;
      when : "(!A * B * !C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 119.928;
      when : "(A * B * !C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 363.445;
      when : "(!A * !B * C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 119.451;
      when : "(A * !B * C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 118.575;
      when : "(!A * B * C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 71.2248;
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
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        racorr_cell_rise_t0 : -243.0467644;
        racorr_cell_rise_a : 632.1482401;
        racorr_cell_rise_mu : -1.238045144;
        racorr_cell_rise_sigma : 0.00999641388;
        racorr_rise_transition_t0 : 37.4851166;
        racorr_rise_transition_a : 2.786641412;
        racorr_rise_transition_mu : 0.4720984906;
        racorr_rise_transition_sigma : 0.007844921242;
        racorr_cell_fall_t0 : -274.3970778;
        racorr_cell_fall_a : 843.9051411;
        racorr_cell_fall_mu : -1.717163037;
        racorr_cell_fall_sigma : 0.0155739335;
        racorr_fall_transition_t0 : 32.19827453;
        racorr_fall_transition_a : 0.00339116112;
        racorr_fall_transition_mu : 0.6687667827;
        racorr_fall_transition_sigma : 0.008639709776;
        cell_rise (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.27, 13.4976, 19.8037, 32.2662, 57.0648, 106.75, 206.047", \
            "10.8808, 14.1434, 20.5288, 33.0605, 57.8824, 107.355, 206.702", \
            "12.0305, 15.4078, 21.8245, 34.4616, 59.411, 108.972, 208.635", \
            "13.2714, 17.2881, 24.4921, 37.2419, 62.3306, 112.084, 210.936", \
            "15.1494, 19.888, 28.1612, 42.5977, 68.1761, 118.144, 217.409", \
            "17.1284, 23.0717, 33.1396, 50.1192, 79.0584, 130.128, 229.761", \
            "17.7266, 25.4817, 38.4329, 59.5399, 94.0502, 152.098, 254.088", \
            "13.8693, 24.227, 41.398, 68.838, 112.218, 181.984, 298.26" \
          );
        }
        rise_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "16.4558, 23.5713, 37.8328, 66.3872, 123.473, 237.698, 466.096", \
            "16.8127, 23.7046, 37.8616, 66.3767, 123.483, 237.682, 466.122", \
            "18.3775, 25.0378, 38.7026, 66.6018, 123.494, 237.679, 466.087", \
            "22.3982, 28.4596, 41.4801, 68.5561, 124.207, 237.714, 466.121", \
            "28.8909, 35.8943, 48.568, 74.322, 128.162, 239.332, 466.127", \
            "39.2268, 47.421, 62.2831, 88.6284, 139.913, 247.372, 469.513", \
            "56.5796, 66.8137, 83.9234, 114.068, 167.782, 270.967, 485.634", \
            "83.7975, 96.8843, 119.658, 155.577, 217.886, 325.824, 533.166" \
          );
        }
        cell_fall (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.54668, 6.97497, 9.77336, 15.2946, 26.3807, 48.6036, 93.0869", \
            "6.51883, 7.96828, 10.7913, 16.3246, 27.3201, 49.418, 93.8716", \
            "7.75773, 9.64025, 12.812, 18.4034, 29.4242, 51.3753, 95.7682", \
            "8.84955, 11.3546, 15.5566, 22.3434, 33.5981, 55.608, 99.3786", \
            "9.13262, 12.4954, 18.1129, 27.1409, 41.274, 64.0256, 107.885", \
            "7.1115, 11.6227, 19.1801, 31.3028, 50.1346, 79.0499, 124.819", \
            "-0.367253, 5.64053, 15.7896, 32.1157, 57.4761, 96.0523, 154.575", \
            "-19.893, -11.8775, 1.65409, 23.5405, 57.6818, 109.671, 187.778" \
          );
        }
        fall_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.26063, 10.1405, 16.0488, 27.9538, 51.7772, 99.46, 194.792", \
            "8.16965, 10.8772, 16.5129, 28.0868, 51.7219, 99.4624, 194.73", \
            "10.4288, 13.0574, 18.3246, 29.3685, 52.355, 99.4078, 194.694", \
            "14.7416, 17.7834, 23.182, 33.4295, 55.1313, 100.742, 194.752", \
            "21.682, 25.5657, 32.2576, 43.4202, 63.7492, 106.88, 197.743", \
            "32.9112, 38.0888, 46.7803, 60.9937, 83.8975, 124.523, 210.25", \
            "51.4076, 58.5529, 70.2624, 88.86, 118.049, 164.671, 245.655", \
            "82.2565, 92.476, 108.857, 134.117, 172.762, 232.634, 326.465" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        racorr_cell_rise_t0 : -186.9483293;
        racorr_cell_rise_a : 408.0756719;
        racorr_cell_rise_mu : -0.8293962266;
        racorr_cell_rise_sigma : 0.009805655155;
        racorr_rise_transition_t0 : 36.18223242;
        racorr_rise_transition_a : 2.438908666;
        racorr_rise_transition_mu : 0.4841346622;
        racorr_rise_transition_sigma : 0.008778663613;
        racorr_cell_fall_t0 : -248.4240379;
        racorr_cell_fall_a : 720.8457197;
        racorr_cell_fall_mu : -1.522638724;
        racorr_cell_fall_sigma : 0.01548667438;
        racorr_fall_transition_t0 : 33.1622011;
        racorr_fall_transition_a : 0.03222605219;
        racorr_fall_transition_mu : 0.6523768568;
        racorr_fall_transition_sigma : 0.008251489875;
        cell_rise (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.6171, 13.8644, 20.1915, 32.6527, 57.4182, 107.152, 206.477", \
            "11.1085, 14.4033, 20.8307, 33.3996, 58.2144, 107.624, 206.978", \
            "11.8096, 15.1926, 21.6768, 34.4, 59.4373, 109.055, 208.754", \
            "12.2754, 16.0871, 23.1217, 35.997, 61.2511, 111.164, 210.223", \
            "12.7624, 17.0784, 24.8378, 38.9105, 64.636, 114.805, 214.411", \
            "12.5941, 17.837, 26.8827, 42.6505, 70.745, 122.011, 221.986", \
            "9.63496, 16.3788, 27.7312, 46.5739, 78.4255, 134.63, 236.827", \
            "-0.692305, 8.27138, 23.2083, 47.2795, 85.9396, 150.196, 262.522" \
          );
        }
        rise_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "16.4522, 23.572, 37.8348, 66.3789, 123.484, 237.693, 466.088", \
            "16.6394, 23.639, 37.8575, 66.3848, 123.49, 237.676, 466.12", \
            "17.731, 24.5293, 38.3939, 66.5247, 123.497, 237.678, 466.09", \
            "20.8034, 27.0998, 40.4184, 67.9578, 124.09, 237.708, 466.128", \
            "26.724, 33.4826, 46.252, 72.3952, 127.085, 239.126, 466.134", \
            "37.251, 44.6987, 58.6022, 84.7809, 136.512, 245.464, 469.17", \
            "54.5418, 63.3474, 79.5493, 108.037, 160.691, 264.741, 481.924", \
            "82.5704, 93.4845, 113.096, 147.238, 206.758, 313.473, 520.927" \
          );
        }
        cell_fall (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.8125, 7.3089, 10.1721, 15.7772, 26.9153, 49.1729, 93.6785", \
            "6.80445, 8.30108, 11.1886, 16.7888, 27.8264, 49.9774, 94.4442", \
            "8.28531, 10.1173, 13.2263, 18.8701, 29.9366, 51.9144, 96.3244", \
            "9.76069, 12.1591, 16.2307, 22.8871, 34.1278, 56.1496, 99.9405", \
            "10.7365, 13.8881, 19.2553, 28.0144, 41.9259, 64.5943, 108.444", \
            "10.0928, 14.2349, 21.3004, 32.8886, 51.2443, 79.804, 125.433", \
            "5.51555, 10.9126, 20.1787, 35.4641, 59.7476, 97.4811, 155.456", \
            "-7.84604, -0.864283, 11.2293, 31.2791, 63.292, 113.205, 189.772" \
          );
        }
        fall_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.48528, 11.3715, 17.2475, 29.1204, 52.8805, 100.605, 195.941", \
            "9.35192, 12.1022, 17.7464, 29.3377, 52.9467, 100.567, 195.914", \
            "11.5796, 14.2609, 19.5609, 30.5363, 53.4978, 100.482, 195.8", \
            "16.0617, 19.0552, 24.3801, 34.7069, 56.3824, 101.93, 195.858", \
            "23.3681, 27.0953, 33.6075, 44.6748, 65.0534, 108.062, 198.983", \
            "35.1694, 40.0901, 48.4881, 62.392, 85.2674, 125.809, 211.491", \
            "54.6655, 61.4091, 72.5807, 90.7225, 119.823, 165.936, 247.051", \
            "87.4418, 96.9374, 112.379, 136.644, 174.598, 234.03, 327.765" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.528599;
      rise_capacitance : 0.528643;
      fall_capacitance : 0.528556;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.477126;
      rise_capacitance : 0.476427;
      fall_capacitance : 0.477824;
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.489355;
      rise_capacitance : 0.488389;
      fall_capacitance : 0.490321;
    }
  }
  cell (INVx1_ASAP7_75t_L) {
    area : 0.04374;
    cell_leakage_power : 337.542;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 291.504;
      when : "(!A)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 383.579;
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
        racorr_cell_rise_t0 : -198.6013502;
        racorr_cell_rise_a : 543.3906836;
        racorr_cell_rise_mu : -1.251094281;
        racorr_cell_rise_sigma : 0.01189051271;
        racorr_rise_transition_t0 : 30.352584;
        racorr_rise_transition_a : 2.725472329;
        racorr_rise_transition_mu : 0.3674479376;
        racorr_rise_transition_sigma : 0.009927519789;
        racorr_cell_fall_t0 : -236.9091244;
        racorr_cell_fall_a : 681.8430111;
        racorr_cell_fall_mu : -1.484897661;
        racorr_cell_fall_sigma : 0.01289752664;
        racorr_fall_transition_t0 : 33.85714209;
        racorr_fall_transition_a : 0.0004193270677;
        racorr_fall_transition_mu : 0.6672347225;
        racorr_fall_transition_sigma : 0.0103923016;
        cell_rise (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "5.08598, 7.36947, 11.841, 20.6679, 38.3409, 73.8937, 144.984", \
            "6.22916, 8.49614, 12.9844, 21.8367, 39.4273, 74.7627, 145.833", \
            "7.71749, 10.6542, 15.3122, 24.2013, 41.8406, 76.9463, 147.602", \
            "9.59118, 13.4535, 19.5123, 28.944, 46.638, 81.8509, 152.01", \
            "11.7583, 16.8813, 24.9038, 37.2289, 56.2024, 91.4899, 161.851", \
            "13.8383, 20.72, 31.393, 47.7643, 72.66, 110.685, 181.16", \
            "14.7915, 24.121, 38.5062, 60.3906, 93.5233, 143.523, 219.703", \
            "12.3166, 25.0011, 44.5388, 74.07, 118.355, 184.941, 285.286" \
          );
        }
        rise_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "7.24983, 12.094, 22.1675, 42.3688, 82.7493, 163.465, 325.049", \
            "8.27189, 12.8281, 22.4618, 42.3451, 82.7584, 163.516, 324.919", \
            "10.7263, 14.9525, 24.004, 43.1461, 82.7903, 163.536, 325.008", \
            "14.9346, 19.8916, 28.3341, 46.3472, 84.5098, 163.751, 325.044", \
            "21.4739, 27.7212, 37.8746, 55.0823, 91.0383, 167.311, 325.602", \
            "31.8694, 40.236, 53.2823, 73.8503, 108.622, 180.646, 332.654", \
            "48.3092, 60.2714, 77.7657, 104.415, 145.811, 215.657, 359.493", \
            "74.5839, 91.4213, 116.235, 152.673, 206.841, 289.928, 429.916" \
          );
        }
        cell_fall (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "4.50933, 6.43813, 10.2061, 17.6764, 32.6618, 62.7843, 123.024", \
            "5.42528, 7.47162, 11.2676, 18.7566, 33.6558, 63.596, 123.835", \
            "6.37818, 9.12642, 13.3889, 20.9176, 35.8503, 65.6091, 125.486", \
            "7.18271, 10.8379, 16.5238, 25.2163, 40.2365, 70.0246, 129.504", \
            "7.22795, 12.1242, 19.7315, 31.311, 48.8484, 78.8594, 138.403", \
            "5.11936, 11.7224, 21.944, 37.4854, 60.8817, 96.0995, 156.097", \
            "-2.13025, 6.78312, 20.5952, 41.5537, 72.9951, 120.021, 190.604", \
            "-20.6234, -8.64996, 9.97217, 38.306, 80.7462, 143.986, 238.284" \
          );
        }
        fall_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "5.86261, 9.66385, 17.5971, 33.6592, 65.7155, 129.906, 258.214", \
            "7.02161, 10.4982, 18.0347, 33.6874, 65.755, 129.884, 258.358", \
            "9.38711, 12.883, 19.8282, 34.7219, 65.9902, 129.924, 258.278", \
            "13.3333, 17.5828, 24.5781, 38.4762, 68.1882, 130.446, 258.214", \
            "19.6439, 25.0743, 33.8637, 48.0548, 75.7877, 135.181, 259.566", \
            "29.777, 37.223, 48.5638, 66.3874, 95.0823, 150.675, 269.081", \
            "46.399, 56.6317, 72.2409, 95.4909, 131.278, 189.059, 299.764", \
            "74.2214, 88.6972, 110.278, 142.405, 189.34, 261.335, 377.374" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.637856;
      rise_capacitance : 0.637646;
      fall_capacitance : 0.638067;
    }
  }
  cell (NAND2xp5_ASAP7_75t_L) {
    area : 0.05832;
    cell_leakage_power : 300.139;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 114.278;
      when : "(!A * !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 291.107;
      when : "(A * !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 283.626;
      when : "(!A * B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 511.545;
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
        racorr_cell_rise_t0 : 4.401053011;
        racorr_cell_rise_a : 13.71175198;
        racorr_cell_rise_mu : 0.1318203832;
        racorr_cell_rise_sigma : 0.01595267989;
        racorr_rise_transition_t0 : 15.2784556;
        racorr_rise_transition_a : 1.536512982;
        racorr_rise_transition_mu : 0.4839865893;
        racorr_rise_transition_sigma : 0.01417108334;
        racorr_cell_fall_t0 : -90.60775018;
        racorr_cell_fall_a : 282.8130679;
        racorr_cell_fall_mu : -1.729346624;
        racorr_cell_fall_sigma : 0.01113351265;
        racorr_fall_transition_t0 : 14.50461333;
        racorr_fall_transition_a : 1.219910779;
        racorr_fall_transition_mu : 0.4673416371;
        racorr_fall_transition_sigma : 0.01165569087;
        cell_rise (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.77829, 7.46281, 10.7551, 17.2683, 30.3011, 56.5201, 108.882", \
            "6.88532, 8.5625, 11.8708, 18.4057, 31.3605, 57.3737, 109.679", \
            "8.61781, 10.6846, 14.159, 20.6977, 33.69, 59.9431, 111.692", \
            "10.8744, 13.5214, 18.0174, 25.35, 38.3522, 64.28, 116.37", \
            "13.8314, 17.2489, 23.0389, 32.5334, 47.6573, 73.6334, 125.737", \
            "17.5376, 22.0252, 29.5444, 41.819, 61.4479, 92.208, 144.316", \
            "21.829, 27.8033, 37.7581, 53.84, 79.2848, 119.225, 181.243" \
          );
        }
        rise_transition (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.1112, 11.7215, 19.1195, 34.0537, 63.876, 123.581, 242.913", \
            "9.01112, 12.4489, 19.5517, 34.1426, 63.8916, 123.535, 242.883", \
            "11.3707, 14.5525, 21.2218, 35.221, 64.2912, 123.544, 242.926", \
            "15.7547, 19.4755, 25.8033, 38.877, 66.6535, 124.462, 242.927", \
            "22.4283, 27.3022, 35.2092, 48.2317, 74.2389, 129.476, 244.505", \
            "33.0241, 39.5489, 49.8612, 66.5187, 93.1488, 144.863, 254.5", \
            "49.7302, 58.9173, 72.763, 94.7127, 129.249, 182.485, 285.244" \
          );
        }
        cell_fall (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.25421, 6.91552, 10.1366, 16.4937, 29.1326, 54.6529, 105.489", \
            "5.66977, 7.44849, 10.7499, 17.1982, 29.8824, 55.2165, 106.286", \
            "5.89758, 8.00246, 11.7287, 18.3636, 31.2534, 56.6766, 107.49", \
            "5.73707, 8.3363, 12.7173, 20.2564, 33.5803, 59.2809, 110.279", \
            "4.17834, 7.60251, 13.1704, 22.19, 37.3311, 64.0198, 115.565", \
            "-0.708106, 3.85428, 11.2545, 22.8693, 41.1897, 71.6242, 124.854", \
            "-13.104, -6.96038, 2.96394, 18.5005, 42.2636, 79.2257, 139.928" \
          );
        }
        fall_transition (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.96691, 10.454, 17.5642, 31.8234, 60.3416, 117.417, 231.578", \
            "7.64001, 10.9883, 17.886, 31.9189, 60.3448, 117.385, 231.588", \
            "9.3462, 12.524, 19.0629, 32.7211, 60.7164, 117.423, 231.54", \
            "12.5188, 16.1059, 22.5704, 35.4055, 62.4088, 118.273, 231.585", \
            "18.1279, 22.2419, 29.5136, 42.6276, 68.0228, 121.875, 233.091", \
            "28.2723, 33.0982, 41.5697, 56.3378, 82.6026, 133.386, 240.219", \
            "45.1302, 51.5528, 62.1677, 79.9514, 109.86, 162.438, 263.231" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        racorr_cell_rise_t0 : 4.903953552;
        racorr_cell_rise_a : 13.21631326;
        racorr_cell_rise_mu : 0.12450284;
        racorr_cell_rise_sigma : 0.01608802575;
        racorr_rise_transition_t0 : 15.26242635;
        racorr_rise_transition_a : 1.234594445;
        racorr_rise_transition_mu : 0.4802220855;
        racorr_rise_transition_sigma : 0.0159884373;
        racorr_cell_fall_t0 : 0.8508027441;
        racorr_cell_fall_a : 16.43012372;
        racorr_cell_fall_mu : 0.06699086965;
        racorr_cell_fall_sigma : 0.01272172569;
        racorr_fall_transition_t0 : 16.95398567;
        racorr_fall_transition_a : 0.6358562528;
        racorr_fall_transition_mu : 0.5130298859;
        racorr_fall_transition_sigma : 0.009992163637;
        cell_rise (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.20939, 6.95576, 10.3206, 16.8891, 29.9401, 56.1723, 108.531", \
            "6.28771, 7.99629, 11.3743, 17.9739, 30.989, 57.0405, 109.4", \
            "7.60647, 9.89965, 13.5921, 20.205, 33.2737, 59.5822, 111.374", \
            "9.3092, 12.2615, 17.0946, 24.7525, 37.854, 63.8597, 116.005", \
            "11.339, 15.2136, 21.4974, 31.4667, 46.9931, 73.1213, 125.309", \
            "13.3299, 18.5204, 26.8454, 39.8949, 60.1964, 91.4663, 143.769", \
            "14.3163, 21.3486, 32.5833, 49.9953, 76.6923, 117.652, 180.374" \
          );
        }
        rise_transition (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.73193, 10.3535, 17.7927, 32.7233, 62.5537, 122.221, 241.504", \
            "7.75647, 11.0957, 18.1388, 32.7122, 62.549, 122.196, 241.487", \
            "10.2201, 13.3059, 19.8735, 33.8043, 62.8381, 122.205, 241.487", \
            "14.4545, 18.2603, 24.5471, 37.4789, 65.2241, 122.991, 241.489", \
            "20.9108, 25.8391, 33.8522, 46.9508, 72.8529, 128.04, 243.027", \
            "31.2215, 37.709, 48.404, 65.1616, 91.9142, 143.477, 253", \
            "47.0996, 56.7611, 71.1534, 93.4069, 127.838, 181.493, 284.009" \
          );
        }
        cell_fall (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.0656, 6.72298, 9.95022, 16.2948, 29, 54.472, 105.334", \
            "5.92724, 7.64956, 10.8925, 17.272, 29.8936, 55.2724, 106.077", \
            "6.65506, 9.0099, 12.8305, 19.2484, 31.9301, 57.1206, 107.851", \
            "7.17886, 10.2444, 15.2138, 23.0664, 35.9566, 61.2212, 111.912", \
            "6.73239, 10.7868, 17.3388, 27.6128, 43.5185, 69.372, 120.107", \
            "3.6869, 9.10395, 17.8339, 31.45, 52.3847, 84.4357, 136.253", \
            "-5.4379, 1.85697, 13.5389, 31.781, 59.657, 101.959, 166.296" \
          );
        }
        fall_transition (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.00998, 10.4391, 17.5687, 31.8165, 60.3355, 117.426, 231.576", \
            "8.04154, 11.2828, 18.0024, 31.8999, 60.3419, 117.386, 231.587", \
            "10.441, 13.5418, 19.8849, 33.1127, 60.7789, 117.389, 231.524", \
            "14.3599, 18.2528, 24.6181, 37.1165, 63.3987, 118.395, 231.528", \
            "20.3135, 25.0371, 33.0326, 46.6203, 71.5905, 123.919, 233.35", \
            "30.2945, 36.5571, 46.6454, 62.9638, 90.3481, 140.358, 244.553", \
            "46.9156, 55.4425, 68.9895, 89.8932, 122.987, 177.653, 277.869" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.504206;
      rise_capacitance : 0.508883;
      fall_capacitance : 0.49953;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.534152;
      rise_capacitance : 0.534093;
      fall_capacitance : 0.534211;
    }
  }
  cell (NOR2xp33_ASAP7_75t_L) {
    area : 0.05832;
    cell_leakage_power : 194.177;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 194.655;
      when : "(!A * !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 246.223;
      when : "(A * !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 256.33;
      when : "(!A * B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 79.5012;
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
      capacitance : 0.340663;
      rise_capacitance : 0.339931;
      fall_capacitance : 0.341394;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.367425;
      rise_capacitance : 0.367486;
      fall_capacitance : 0.367364;
    }
  }
  cell (HB1xp67_ASAP7_75t_L) {
    area : 0.05832;
    cell_leakage_power : 338.139;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 353.816;
      when : "(!A)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 322.461;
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
        racorr_cell_rise_t0 : -23.37764565;
        racorr_cell_rise_a : 49.54155397;
        racorr_cell_rise_mu : -0.1477264509;
        racorr_cell_rise_sigma : 0.01476857347;
        racorr_rise_transition_t0 : 9.604103841;
        racorr_rise_transition_a : 3.162864693;
        racorr_rise_transition_mu : 0.3984429681;
        racorr_rise_transition_sigma : 0.01629929132;
        racorr_cell_fall_t0 : -7.313040565;
        racorr_cell_fall_a : 26.05124513;
        racorr_cell_fall_mu : 0.09252114319;
        racorr_cell_fall_sigma : 0.01441941538;
        racorr_fall_transition_t0 : 10.22403635;
        racorr_fall_transition_a : 1.632197703;
        racorr_fall_transition_mu : 0.4530390835;
        racorr_fall_transition_sigma : 0.01524577591;
        cell_rise (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.614, 13.6121, 17.2146, 24.0123, 37.4271, 64.1843, 116.897", \
            "12.5127, 14.5246, 18.1811, 25.0462, 38.402, 64.7962, 117.235", \
            "13.913, 15.968, 19.6602, 26.5896, 39.9432, 65.9258, 118.159", \
            "15.0801, 17.2236, 21.0596, 28.2599, 42.0399, 68.758, 121.343", \
            "15.3656, 17.6179, 21.5447, 28.8241, 42.9276, 70.455, 124.124", \
            "12.8173, 15.295, 19.459, 26.9191, 41.2036, 69.3034, 124.079", \
            "3.17252, 5.99511, 10.6137, 18.4599, 33.104, 61.7835, 117.605" \
          );
        }
        rise_transition (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.89019, 11.3701, 18.4848, 32.986, 62.4638, 121.755, 240.55", \
            "7.92728, 11.4092, 18.4786, 32.9986, 62.4517, 121.741, 240.532", \
            "8.23892, 11.6113, 18.6291, 33.0586, 62.471, 121.74, 240.444", \
            "9.17305, 12.4954, 19.283, 33.5046, 62.7456, 121.783, 240.497", \
            "10.5386, 13.8038, 20.3923, 34.3504, 63.288, 122.344, 240.743", \
            "12.7864, 16.0618, 22.4718, 35.8267, 64.1775, 122.996, 241.004", \
            "16.3621, 19.8469, 26.4079, 38.9681, 66.4521, 124.303, 241.666" \
          );
        }
        cell_fall (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.0843, 13.9476, 17.178, 23.0604, 34.486, 57.3152, 102.175", \
            "13.1047, 14.9856, 18.2663, 24.2205, 35.648, 58.1776, 102.763", \
            "15.0056, 16.9112, 20.2204, 26.2293, 37.624, 59.8201, 104.139", \
            "17.3016, 19.3532, 22.8608, 29.1223, 40.832, 63.4909, 108.077", \
            "19.6657, 21.8643, 25.5554, 32.0195, 44.1064, 67.5328, 113.155", \
            "21.1514, 23.5795, 27.5662, 34.3236, 46.6289, 70.5335, 117.134", \
            "19.4382, 22.1733, 26.6474, 33.9396, 46.6977, 71.0327, 118.443" \
          );
        }
        fall_transition (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.13459, 9.97144, 15.6307, 27.0934, 50.3957, 97.5312, 192.162", \
            "7.15189, 10.0198, 15.6684, 27.1014, 50.4093, 97.5358, 192.167", \
            "7.52807, 10.2636, 15.8004, 27.2243, 50.4704, 97.6006, 192.082", \
            "8.52035, 11.3095, 16.6903, 27.7962, 50.7455, 97.5818, 192.133", \
            "9.89093, 12.6878, 18.0431, 29.0377, 51.6132, 98.3675, 192.448", \
            "12.1215, 15.0044, 20.3148, 30.8529, 53.1138, 99.2967, 192.963", \
            "15.6707, 18.6663, 24.387, 34.655, 55.8396, 101.053, 193.808" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.321399;
      rise_capacitance : 0.321324;
      fall_capacitance : 0.321474;
    }
  }
}
