library (racorr_L_early_ff_0p77v_0c) {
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
  lu_table_template (delay_template_8x7_0) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
    index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
  }
  lu_table_template (delay_template_7x7_1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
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
    cell_leakage_power : 122.872;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 367.751;
      when : "(!A * !B * !C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 163.172;
      when : "(A * !B * !C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 155.119;
      when : "(!A * B * !C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 40.8806;
      when : "(A * B * !C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 151.617;
      when : "(!A * !B * C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 40.618;
      when : "(A * !B * C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 40.443;
      when : "(!A * B * C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 23.3729;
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
        racorr_cell_rise_t0 : -1152.439321;
        racorr_cell_rise_a : 10570.18169;
        racorr_cell_rise_mu : -7.83746261;
        racorr_cell_rise_sigma : 0.01001915289;
        racorr_rise_transition_t0 : 35.91667086;
        racorr_rise_transition_a : 0.5562487128;
        racorr_rise_transition_mu : 0.613291202;
        racorr_rise_transition_sigma : 0.00796832382;
        racorr_cell_fall_t0 : -309.1683097;
        racorr_cell_fall_a : 1081.089907;
        racorr_cell_fall_mu : -2.093720184;
        racorr_cell_fall_sigma : 0.01459029903;
        racorr_fall_transition_t0 : 27.26196007;
        racorr_fall_transition_a : 0.06228083085;
        racorr_fall_transition_mu : 0.7124843377;
        racorr_fall_transition_sigma : 0.009934299684;
        cell_rise (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.50711, 9.75583, 14.1301, 22.7469, 39.7907, 73.9893, 142.232", \
            "8.06657, 10.3207, 14.7466, 23.4054, 40.4963, 74.5673, 143.006", \
            "8.80061, 11.4154, 15.995, 24.7025, 41.9226, 76.2287, 144.152", \
            "10.0196, 12.9137, 18.1202, 27.4245, 44.6863, 78.9087, 147.13", \
            "11.8588, 15.3087, 21.3126, 31.786, 50.3311, 84.7025, 153.084", \
            "13.9207, 18.328, 25.7669, 38.1868, 59.2518, 96.2102, 164.665", \
            "15.285, 21.0948, 30.8017, 46.4904, 71.8593, 114.218, 187.703", \
            "14.0105, 21.7896, 34.7419, 55.4065, 87.8067, 139.249, 224.048" \
          );
        }
        rise_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.2678, 17.2554, 27.2947, 47.432, 87.7577, 168.33, 329.588", \
            "12.9623, 17.7665, 27.5202, 47.4599, 87.7615, 168.348, 329.582", \
            "14.6558, 19.2409, 28.7109, 48.1926, 87.8586, 168.374, 329.539", \
            "18.651, 23.0034, 31.8162, 50.5369, 89.3721, 168.747, 329.554", \
            "23.9805, 29.1604, 38.9964, 56.8934, 94.2132, 171.772, 330.268", \
            "33.011, 39.1885, 50.231, 70.2738, 106.938, 181.542, 335.823", \
            "48.4953, 55.8013, 69.1728, 92.2905, 132.721, 206.799, 355.417", \
            "74.738, 84.1736, 100.451, 128.564, 177.181, 258.457, 405.585" \
          );
        }
        cell_fall (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "4.54612, 5.63211, 7.75137, 11.9536, 20.3236, 37.1469, 70.7077", \
            "5.27089, 6.47996, 8.62728, 12.8089, 21.108, 37.8675, 71.5208", \
            "5.95761, 7.49876, 10.152, 14.5965, 22.9407, 39.5421, 72.8935", \
            "6.30781, 8.31276, 11.7205, 17.351, 26.518, 43.1448, 76.4694", \
            "5.52291, 8.1713, 12.6608, 19.9829, 31.667, 50.3393, 83.7775", \
            "1.94988, 5.44934, 11.3942, 21.0821, 36.3703, 60.2305, 97.9666", \
            "-7.86473, -3.25081, 4.6065, 17.4704, 37.7379, 69.0507, 117.412", \
            "-30.9557, -24.8829, -14.4851, 2.48765, 29.3635, 71.0206, 134.495" \
          );
        }
        fall_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.99821, 8.18903, 12.6483, 21.7904, 40.2564, 76.9862, 150.605", \
            "6.96789, 9.08829, 13.3634, 22.2385, 40.2979, 76.9731, 150.608", \
            "9.26296, 11.388, 15.4643, 23.8438, 41.3108, 77.4268, 150.55", \
            "12.9594, 15.516, 20.0981, 28.3164, 44.8254, 79.6042, 151.072", \
            "19.2127, 22.3939, 27.9752, 37.5279, 54.1977, 86.8582, 155.519", \
            "29.698, 33.8197, 40.8288, 52.5965, 72.2633, 105.714, 169.958", \
            "47.4962, 53.2552, 62.5718, 77.5242, 101.743, 141.589, 207.925", \
            "77.9441, 86.2298, 99.4651, 119.603, 150.718, 199.487, 279.187" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        racorr_cell_rise_t0 : -782.3957162;
        racorr_cell_rise_a : 4988.42917;
        racorr_cell_rise_mu : -5.068762645;
        racorr_cell_rise_sigma : 0.009832197078;
        racorr_rise_transition_t0 : 34.80356718;
        racorr_rise_transition_a : 0.1576691701;
        racorr_rise_transition_mu : 0.7050322278;
        racorr_rise_transition_sigma : 0.007280790864;
        racorr_cell_fall_t0 : -225.4762783;
        racorr_cell_fall_a : 653.360973;
        racorr_cell_fall_mu : -1.444059688;
        racorr_cell_fall_sigma : 0.014386384;
        racorr_fall_transition_t0 : 27.82806379;
        racorr_fall_transition_a : 0.1644550414;
        racorr_fall_transition_mu : 0.6956715903;
        racorr_fall_transition_sigma : 0.009497192972;
        cell_rise (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.73969, 10.0056, 14.3916, 23.0092, 40.0232, 74.2362, 142.488", \
            "8.06309, 10.3455, 14.8109, 23.5074, 40.6101, 75.2794, 143.152", \
            "8.34038, 10.8376, 15.4209, 24.2161, 41.5132, 75.7875, 144.065", \
            "8.71432, 11.3803, 16.3269, 25.5521, 42.929, 77.3407, 145.672", \
            "9.14308, 12.2154, 17.674, 27.5504, 45.8148, 80.3332, 148.874", \
            "8.87448, 12.7083, 19.269, 30.4814, 50.1996, 86.5098, 155.101", \
            "5.99995, 10.999, 19.4224, 33.2398, 56.0554, 95.6102, 167.675", \
            "-3.27912, 3.35702, 14.5008, 32.486, 61.0597, 107.298, 186.235" \
          );
        }
        rise_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.2484, 17.2515, 27.3003, 47.425, 87.7561, 168.341, 329.588", \
            "12.6939, 17.5633, 27.4252, 47.4601, 87.7631, 168.334, 329.53", \
            "13.9046, 18.5857, 28.2552, 47.9746, 87.8622, 168.361, 329.536", \
            "16.9552, 21.5667, 30.6271, 49.7126, 89.005, 168.733, 329.578", \
            "22.1878, 27.0955, 36.6198, 54.7903, 92.6425, 171.006, 330.223", \
            "31.7219, 36.9866, 47.0836, 66.3969, 103.169, 178.736, 334.553", \
            "47.9656, 54.046, 65.3987, 86.5371, 125.952, 199.832, 349.688", \
            "76.2246, 83.5631, 97.3584, 121.53, 165.003, 243.899, 391.63" \
          );
        }
        cell_fall (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "4.79692, 5.94064, 8.12368, 12.3856, 20.8024, 37.6759, 71.2515", \
            "5.61482, 6.79859, 8.993, 13.2436, 21.5895, 38.3679, 71.9731", \
            "6.53444, 8.02548, 10.6179, 15.0301, 23.4073, 39.9697, 73.4078", \
            "7.29585, 9.19444, 12.4673, 17.9583, 27.0123, 43.6547, 76.974", \
            "7.33986, 9.76679, 13.9777, 20.9865, 32.4079, 50.8888, 84.3063", \
            "5.49967, 8.62605, 14.037, 23.0936, 37.7409, 61.1452, 98.585", \
            "-0.587493, 3.39679, 10.3406, 22.0334, 41.002, 71.0641, 118.586", \
            "-15.85, -10.8095, -1.8509, 13.1824, 37.6337, 76.7013, 137.75" \
          );
        }
        fall_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.18174, 9.38517, 13.8268, 22.9235, 41.307, 78.1103, 151.652", \
            "8.14184, 10.2375, 14.5604, 23.3042, 41.3342, 78.0684, 151.657", \
            "10.4076, 12.4622, 16.6472, 25.0076, 42.4695, 78.4287, 151.529", \
            "14.427, 16.8428, 21.3337, 29.5318, 46.0294, 80.6042, 152.076", \
            "21.0509, 24.0335, 29.4275, 38.79, 55.4043, 87.936, 156.586", \
            "32.259, 36.1011, 42.7261, 54.1419, 73.5515, 107.175, 171.156", \
            "51.536, 56.7068, 65.434, 79.6187, 103.416, 142.888, 209.218", \
            "85.3744, 92.6143, 104.711, 123.424, 153.238, 201.269, 280.29" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.585031;
      rise_capacitance : 0.585305;
      fall_capacitance : 0.584757;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.532501;
      rise_capacitance : 0.532142;
      fall_capacitance : 0.532861;
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.545392;
      rise_capacitance : 0.544974;
      fall_capacitance : 0.545809;
    }
  }
  cell (INVx1_ASAP7_75t_L) {
    area : 0.04374;
    cell_leakage_power : 174.29;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 186.02;
      when : "(!A)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 162.56;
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
        racorr_cell_rise_t0 : -18.11634506;
        racorr_cell_rise_a : 58.86169459;
        racorr_cell_rise_mu : -0.5770859352;
        racorr_cell_rise_sigma : 0.0128501999;
        racorr_rise_transition_t0 : 15.51788817;
        racorr_rise_transition_a : 0.7958631838;
        racorr_rise_transition_mu : 0.537760823;
        racorr_rise_transition_sigma : 0.01215695228;
        racorr_cell_fall_t0 : -623.2794002;
        racorr_cell_fall_a : 12947.33452;
        racorr_cell_fall_mu : -19.22321868;
        racorr_cell_fall_sigma : 0.01374587889;
        racorr_fall_transition_t0 : 15.84933128;
        racorr_fall_transition_a : 0.08917671489;
        racorr_fall_transition_mu : 0.649110077;
        racorr_fall_transition_sigma : 0.01310527034;
        cell_rise (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "3.90596, 5.51837, 8.68276, 14.9236, 27.4002, 52.5456, 102.816", \
            "4.7534, 6.57465, 9.73117, 15.983, 28.4038, 53.3469, 103.59", \
            "5.82302, 8.12536, 11.8636, 18.158, 30.6177, 55.3602, 105.211", \
            "7.22231, 10.1566, 14.8821, 22.4098, 35.0228, 59.8807, 109.27", \
            "8.87072, 12.7217, 18.8074, 28.3968, 43.5195, 68.7099, 118.373", \
            "10.4618, 15.6379, 23.676, 36.0917, 55.4264, 85.7287, 136.074", \
            "11.2533, 18.2366, 29.065, 45.5413, 70.6586, 109.491, 170.186" \
          );
        }
        rise_transition (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "5.5591, 8.97077, 16.0495, 30.5845, 59.6944, 117.935, 234.334", \
            "6.67614, 9.86169, 16.6683, 30.7746, 59.6885, 117.915, 234.353", \
            "9.02434, 12.1382, 18.4797, 32.0382, 60.1943, 117.912, 234.335", \
            "12.4258, 16.455, 23.0756, 35.7433, 62.7375, 118.998, 234.4", \
            "17.9931, 23.1119, 31.3382, 44.841, 70.2396, 124.221, 236.905", \
            "26.8741, 33.745, 44.4851, 61.2277, 88.2766, 139.262, 247.096", \
            "41.7017, 50.8423, 65.1702, 87.1753, 120.946, 175.228, 277.092" \
          );
        }
        cell_fall (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "3.59404, 5.04209, 7.88822, 13.5115, 24.7788, 47.4329, 92.7386", \
            "4.13638, 5.91207, 8.79981, 14.432, 25.6391, 48.1482, 93.4607", \
            "4.6094, 6.86651, 10.474, 16.3217, 27.5334, 49.8921, 94.9058", \
            "4.7662, 7.68865, 12.3293, 19.6178, 31.3401, 53.7532, 98.3808", \
            "3.90146, 7.76804, 13.8351, 23.2583, 37.9198, 61.3603, 106.127", \
            "0.516462, 5.66716, 13.7118, 26.0907, 45.1185, 74.5169, 121.401", \
            "-8.47694, -1.65488, 9.09573, 25.5753, 50.6051, 88.8172, 147.737" \
          );
        }
        fall_transition (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "4.82672, 7.68016, 13.6622, 25.9104, 50.6323, 100.099, 198.888", \
            "5.98673, 8.67483, 14.3656, 26.266, 50.6129, 100.06, 198.993", \
            "8.19065, 11.0728, 16.406, 27.7045, 51.4296, 100.043, 198.951", \
            "11.5679, 15.1253, 21.1457, 31.8904, 54.2944, 101.699, 199.018", \
            "16.9917, 21.5777, 29.0193, 41.2455, 62.8103, 107.621, 201.922", \
            "26.1918, 32.1934, 41.7073, 56.8504, 81.5071, 124.652, 214.763", \
            "41.8388, 49.9413, 62.5909, 81.9274, 112.531, 162.015, 248.492" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.705919;
      rise_capacitance : 0.705855;
      fall_capacitance : 0.705984;
    }
  }
  cell (NAND2xp5_ASAP7_75t_L) {
    area : 0.05832;
    cell_leakage_power : 165.186;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 78.785;
      when : "(!A * !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 185.933;
      when : "(A * !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 179.28;
      when : "(!A * B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 216.746;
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
        racorr_cell_rise_t0 : -60.82455513;
        racorr_cell_rise_a : 224.0789938;
        racorr_cell_rise_mu : -1.836654332;
        racorr_cell_rise_sigma : 0.01527183257;
        racorr_rise_transition_t0 : 15.15432685;
        racorr_rise_transition_a : 0.2953465379;
        racorr_rise_transition_mu : 0.6274391864;
        racorr_rise_transition_sigma : 0.01197395063;
        racorr_cell_fall_t0 : -87.41613221;
        racorr_cell_fall_a : 310.0606828;
        racorr_cell_fall_mu : -2.053763341;
        racorr_cell_fall_sigma : 0.01174232596;
        racorr_fall_transition_t0 : 13.50064698;
        racorr_fall_transition_a : 0.6994414252;
        racorr_fall_transition_mu : 0.4744671575;
        racorr_fall_transition_sigma : 0.01359934358;
        cell_rise (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "4.55685, 5.75412, 8.09633, 12.7152, 21.971, 40.5957, 77.7576", \
            "5.50954, 6.78322, 9.12544, 13.7517, 22.9262, 41.4241, 78.547", \
            "6.80263, 8.3883, 11.1548, 15.8833, 25.0841, 43.3947, 80.2932", \
            "8.65066, 10.6069, 14.0093, 19.7768, 29.3787, 47.7428, 84.5553", \
            "11.2343, 13.7169, 17.98, 25.1411, 36.9891, 56.3992, 93.1727", \
            "14.7345, 17.9945, 23.4841, 32.5459, 47.3199, 71.3692, 110.333", \
            "19.338, 23.6641, 30.9426, 42.7572, 61.553, 91.6321, 140.049" \
          );
        }
        rise_transition (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.38732, 8.9626, 14.2102, 24.8811, 46.4498, 89.6087, 175.975", \
            "7.38381, 9.8065, 14.8655, 25.2816, 46.4604, 89.5954, 175.963", \
            "9.71246, 12.0546, 16.8091, 26.717, 47.3354, 89.8314, 175.943", \
            "13.4787, 16.4358, 21.5396, 30.798, 50.473, 91.4915, 176.248", \
            "19.3218, 23.1232, 29.4959, 40.1621, 58.8428, 98.0129, 179.636", \
            "28.4741, 33.5327, 42.0243, 55.4465, 77.3277, 114.868, 192.122", \
            "44.0563, 50.6411, 61.4537, 79.6349, 107.421, 151.356, 225.856" \
          );
        }
        cell_fall (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "4.04632, 5.29056, 7.6953, 12.4044, 21.7771, 40.634, 78.0473", \
            "4.13167, 5.56772, 8.09647, 12.902, 22.3109, 41.1041, 78.8737", \
            "4.0197, 5.65234, 8.53498, 13.6812, 23.2318, 42.1361, 79.5928", \
            "3.30004, 5.34025, 8.76007, 14.5872, 24.8768, 43.9707, 81.6448", \
            "0.937662, 3.59118, 7.95406, 15.0054, 26.7118, 47.2832, 85.3757", \
            "-5.1574, -1.67649, 4.04946, 13.1619, 27.5282, 51.0766, 91.9239", \
            "-19.4578, -14.8375, -7.22893, 4.85261, 23.5539, 52.6095, 99.56" \
          );
        }
        fall_transition (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.70785, 8.31996, 13.6256, 24.4259, 46.1357, 89.5763, 176.514", \
            "6.50083, 8.96523, 14.1585, 24.7434, 46.1639, 89.5946, 176.463", \
            "8.21726, 10.7643, 15.5803, 25.7871, 46.9583, 89.9091, 176.52", \
            "11.0731, 13.8945, 19.1362, 28.8675, 49.073, 91.3997, 176.744", \
            "16.5278, 19.5836, 25.3004, 35.8351, 55.4447, 95.8278, 179.517", \
            "26.0873, 29.7314, 36.2772, 48.0646, 69.1737, 108.766, 188.273", \
            "41.8578, 46.761, 55.2539, 69.4003, 93.328, 135.586, 213.312" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        racorr_cell_rise_t0 : -579.6885506;
        racorr_cell_rise_a : 11320.90542;
        racorr_cell_rise_mu : -17.96733815;
        racorr_cell_rise_sigma : 0.01537231352;
        racorr_rise_transition_t0 : 14.24210133;
        racorr_rise_transition_a : 0.2747195574;
        racorr_rise_transition_mu : 0.610863015;
        racorr_rise_transition_sigma : 0.0134563529;
        racorr_cell_fall_t0 : -192.389547;
        racorr_cell_fall_a : 1350.535062;
        racorr_cell_fall_mu : -5.477911332;
        racorr_cell_fall_sigma : 0.01281100679;
        racorr_fall_transition_t0 : 14.723574;
        racorr_fall_transition_a : 0.7521685863;
        racorr_fall_transition_mu : 0.3939450396;
        racorr_fall_transition_sigma : 0.01157785626;
        cell_rise (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "4.03363, 5.27008, 7.66579, 12.3388, 21.6322, 40.2835, 77.4249", \
            "4.80606, 6.26034, 8.6449, 13.3434, 22.5684, 41.1011, 78.2744", \
            "5.74734, 7.53, 10.5177, 15.3892, 24.6683, 43.05, 79.9836", \
            "7.01656, 9.25775, 12.9805, 19.059, 28.8813, 47.3146, 84.2007", \
            "8.49448, 11.4382, 16.2199, 23.8845, 36.1628, 55.8572, 92.7411", \
            "9.82894, 13.806, 20.1544, 30.1034, 45.6791, 70.3657, 109.734", \
            "10.2342, 15.5688, 24.1746, 37.4754, 57.8219, 89.2729, 138.714" \
          );
        }
        rise_transition (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.19399, 7.71805, 12.9572, 23.7449, 45.3128, 88.4608, 174.763", \
            "6.3005, 8.63939, 13.6237, 24.0097, 45.321, 88.4337, 174.765", \
            "8.70102, 11.0512, 15.6191, 25.496, 46.094, 88.6204, 174.686", \
            "12.0767, 15.1545, 20.4869, 29.6252, 49.2295, 90.3186, 174.958", \
            "17.5794, 21.7007, 28.1859, 39.131, 57.6135, 96.7032, 178.36", \
            "26.3779, 31.7973, 40.4807, 54.2804, 76.2927, 113.804, 190.962", \
            "41.2952, 48.4575, 59.9292, 78.4445, 106.319, 150.584, 224.887" \
          );
        }
        cell_fall (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "3.9986, 5.22907, 7.608, 12.296, 21.6748, 40.4708, 77.9569", \
            "4.50314, 6.05728, 8.48819, 13.1969, 22.4925, 41.207, 78.6617", \
            "4.86014, 6.77475, 9.94677, 15.0009, 24.3512, 42.9119, 80.1991", \
            "4.86664, 7.30989, 11.3295, 17.7915, 28.0438, 46.6497, 83.9062", \
            "3.71531, 6.9197, 12.136, 20.4376, 33.5185, 54.1023, 91.4649", \
            "-0.245863, 4.00362, 10.8871, 21.7524, 38.643, 64.9718, 106.224", \
            "-10.446, -4.78119, 4.34914, 18.725, 40.9348, 75.0906, 127.949" \
          );
        }
        fall_transition (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.80663, 8.36191, 13.6182, 24.4312, 46.131, 89.564, 176.516", \
            "7.00338, 9.39654, 14.4281, 24.7989, 46.1336, 89.5956, 176.473", \
            "9.44225, 11.8248, 16.5546, 26.4792, 47.0668, 89.7325, 176.536", \
            "12.3496, 15.6466, 21.3728, 30.8729, 50.641, 91.6663, 176.81", \
            "17.6894, 21.6517, 28.4625, 39.8656, 59.4062, 98.9645, 180.547", \
            "26.9334, 31.9302, 40.3395, 54.0565, 77.0411, 116.858, 194.87", \
            "42.8807, 49.5586, 60.3643, 77.582, 105.731, 151.004, 230.03" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.561608;
      rise_capacitance : 0.566239;
      fall_capacitance : 0.556978;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.591522;
      rise_capacitance : 0.591316;
      fall_capacitance : 0.591729;
    }
  }
  cell (NOR2xp33_ASAP7_75t_L) {
    area : 0.05832;
    cell_leakage_power : 90.8654;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 124.393;
      when : "(!A * !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 103.208;
      when : "(A * !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 108.723;
      when : "(!A * B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 27.137;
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
        racorr_cell_rise_t0 : -643.4114296;
        racorr_cell_rise_a : 3624.147493;
        racorr_cell_rise_mu : -4.294444806;
        racorr_cell_rise_sigma : 0.01330292423;
        racorr_rise_transition_t0 : 34.15704735;
        racorr_rise_transition_a : 0.22069439;
        racorr_rise_transition_mu : 0.6641362741;
        racorr_rise_transition_sigma : 0.01175013119;
        racorr_cell_fall_t0 : -113.0422632;
        racorr_cell_fall_a : 276.6053382;
        racorr_cell_fall_mu : -0.6836955325;
        racorr_cell_fall_sigma : 0.0204458529;
        racorr_fall_transition_t0 : 37.18126457;
        racorr_fall_transition_a : 0.01293317923;
        racorr_fall_transition_mu : 0.7096816761;
        racorr_fall_transition_sigma : 0.01288448417;
        cell_rise (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.53869, 7.74846, 12.0717, 20.5989, 37.5952, 71.7762, 140.123", \
            "6.01586, 8.30085, 12.6866, 21.2951, 38.3224, 72.7999, 140.614", \
            "6.38588, 9.06501, 13.7893, 22.5097, 39.6942, 73.7367, 142.42", \
            "6.62759, 9.7903, 15.2329, 24.7557, 42.1444, 76.43, 144.5", \
            "6.04262, 10.0275, 16.5996, 27.617, 46.6542, 81.3896, 149.933", \
            "3.04711, 8.31198, 16.7552, 30.2572, 52.4298, 90.5269, 159.95", \
            "-5.81076, 1.30822, 12.5977, 30.1319, 57.513, 102.055, 178.161", \
            "-27.6006, -17.9081, -2.53566, 21.0369, 56.8244, 112.094, 201.354" \
          );
        }
        rise_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.77181, 13.6898, 23.7297, 43.9015, 84.2368, 164.864, 326.266", \
            "9.47701, 14.2451, 24.0201, 43.9245, 84.242, 164.902, 326.193", \
            "11.2553, 15.7552, 25.163, 44.654, 84.4272, 164.899, 326.298", \
            "14.8146, 19.563, 28.3617, 47.0639, 85.8674, 165.366, 326.207", \
            "20.6515, 26.0747, 35.721, 53.6579, 90.7749, 168.432, 327.147", \
            "30.3308, 36.9482, 48.3188, 68.1266, 104.218, 178.52, 333.421", \
            "46.086, 54.5674, 68.8925, 92.6226, 132.748, 205.554, 353.731", \
            "72.1676, 83.6153, 102.309, 132.455, 181.923, 262.026, 407.251" \
          );
        }
        cell_fall (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.72334, 7.81073, 11.9161, 20.0764, 36.3974, 69.0822, 134.488", \
            "6.48449, 8.57007, 12.6801, 20.8303, 37.0907, 69.6947, 135.065", \
            "7.45014, 9.9562, 14.2774, 22.4222, 38.6496, 71.1606, 136.549", \
            "8.47336, 11.5295, 16.794, 25.6771, 41.8988, 74.3169, 139.173", \
            "9.19965, 13.0386, 19.5315, 30.393, 48.4441, 80.8416, 145.649", \
            "8.73307, 13.66, 21.8861, 35.3872, 57.5298, 93.9296, 158.759", \
            "5.10068, 11.5315, 22.1628, 39.4132, 67.0611, 111.778, 184.94", \
            "-5.68068, 2.71504, 16.6051, 38.9754, 74.2944, 130.252, 220.321" \
          );
        }
        fall_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.54964, 12.864, 21.7388, 39.6559, 75.5307, 147.195, 290.609", \
            "9.47352, 13.6313, 22.1896, 39.7191, 75.5304, 147.227, 290.493", \
            "11.7183, 15.7344, 23.8769, 40.7936, 75.7637, 147.233, 290.646", \
            "15.8907, 20.3221, 28.3602, 44.3943, 78.0502, 147.816, 290.551", \
            "22.4347, 27.8955, 37.3119, 53.5831, 85.3638, 152.416, 291.892", \
            "32.6241, 39.7774, 51.6521, 71.0256, 104.501, 167.395, 301.461", \
            "49.2908, 58.7231, 74.2865, 99.3627, 138.318, 205.598, 331.385", \
            "77.204, 89.9855, 110.611, 142.945, 194.334, 273.227, 407.69" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.373567;
      rise_capacitance : 0.37307;
      fall_capacitance : 0.374064;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.401141;
      rise_capacitance : 0.401222;
      fall_capacitance : 0.40106;
    }
  }
  cell (HB1xp67_ASAP7_75t_L) {
    area : 0.05832;
    cell_leakage_power : 175.078;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 171.926;
      when : "(!A)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 178.229;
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
        racorr_cell_rise_t0 : -62.66751083;
        racorr_cell_rise_a : 160.5870138;
        racorr_cell_rise_mu : -0.971678932;
        racorr_cell_rise_sigma : 0.01511799191;
        racorr_rise_transition_t0 : 9.133681929;
        racorr_rise_transition_a : 1.572230967;
        racorr_rise_transition_mu : 0.475271059;
        racorr_rise_transition_sigma : 0.01563634465;
        racorr_cell_fall_t0 : -34.11314961;
        racorr_cell_fall_a : 77.63691864;
        racorr_cell_fall_mu : -0.4369191221;
        racorr_cell_fall_sigma : 0.01435113768;
        racorr_fall_transition_t0 : 9.955387246;
        racorr_fall_transition_a : 0.674020619;
        racorr_fall_transition_mu : 0.527939475;
        racorr_fall_transition_sigma : 0.01637556837;
        cell_rise (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.99068, 10.429, 13.0175, 17.8619, 27.3075, 46.1475, 83.7303", \
            "9.72389, 11.1615, 13.7668, 18.6618, 28.1471, 46.8364, 83.9122", \
            "10.519, 12.0116, 14.6949, 19.6688, 29.276, 48.0815, 85.0839", \
            "10.9844, 12.5105, 15.2264, 20.3011, 30.1223, 49.3018, 86.9178", \
            "10.336, 11.9499, 14.7493, 19.8642, 29.7528, 49.277, 87.5466", \
            "6.56432, 8.33027, 11.3317, 16.6153, 26.6378, 46.3966, 85.2656", \
            "-4.58812, -2.6075, 0.731585, 6.3748, 16.7044, 36.869, 76.3808" \
          );
        }
        rise_transition (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.89534, 8.37527, 13.459, 23.9097, 45.1259, 87.8919, 173.714", \
            "5.94927, 8.41874, 13.4901, 23.914, 45.1296, 87.8752, 173.694", \
            "6.38543, 8.78167, 13.7357, 24.0659, 45.2009, 87.9323, 173.689", \
            "7.03807, 9.40682, 14.3251, 24.467, 45.4682, 88.0918, 173.712", \
            "8.21243, 10.5837, 15.2376, 25.1308, 45.8792, 88.3312, 173.968", \
            "10.048, 12.5467, 17.1967, 26.6209, 46.8289, 88.8754, 174.238", \
            "12.7779, 15.5333, 20.4323, 29.5598, 49.0425, 90.364, 175.267" \
          );
        }
        cell_fall (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.18405, 10.5846, 13.0253, 17.4717, 26.0249, 43.0632, 77.0831", \
            "10.1082, 11.5077, 13.9681, 18.4586, 27.0574, 43.9834, 77.5627", \
            "11.4989, 12.9674, 15.4978, 20.055, 28.7339, 45.6872, 79.1578", \
            "13.1004, 14.6336, 17.2648, 21.9754, 30.8539, 48.1661, 82.1321", \
            "14.7497, 16.3863, 19.1497, 23.9668, 32.9598, 50.5924, 85.1615", \
            "15.6257, 17.4243, 20.4309, 25.5033, 34.6644, 52.4763, 87.5862", \
            "13.7487, 15.7689, 19.1429, 24.6975, 34.2997, 52.438, 87.9719" \
          );
        }
        fall_transition (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.44282, 7.59053, 11.9358, 20.7476, 38.7187, 75.097, 148.202", \
            "5.50395, 7.65738, 11.9681, 20.7744, 38.7216, 75.084, 148.198", \
            "5.9941, 8.06791, 12.2701, 20.9345, 38.7879, 75.1393, 148.235", \
            "6.65501, 8.7955, 12.9891, 21.5005, 39.1847, 75.3236, 148.305", \
            "7.81349, 10.0102, 14.0678, 22.3702, 39.7949, 75.7174, 148.555", \
            "9.63023, 11.9553, 16.155, 24.1623, 41.0015, 76.4517, 148.885", \
            "12.4659, 14.881, 19.2957, 27.5713, 43.6072, 78.1404, 149.92" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.344106;
      rise_capacitance : 0.343955;
      fall_capacitance : 0.344258;
    }
  }
}
