library (racorr_L_mean_ff_0p77v_0c) {
  comment : "mean view (typical plus the second-order mean addition of the local threshold shift) written by racorr char from its own ngspice runs";
  delay_model : table_lookup;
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
        cell_rise (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.99332, 10.3783, 15.0309, 24.2221, 42.436, 78.9722, 151.958", \
            "8.72653, 11.1032, 15.7871, 25.0017, 43.2406, 79.646, 152.941", \
            "10.0123, 12.6849, 17.3559, 26.5776, 44.8841, 81.6313, 154.295", \
            "12.1825, 15.1368, 20.474, 29.9701, 48.2257, 84.6546, 157.53", \
            "16.1178, 19.5678, 25.6463, 36.3431, 55.2995, 91.5635, 164.269", \
            "22.5308, 26.8709, 34.2596, 46.748, 68.2272, 106.024, 178.203", \
            "32.7251, 38.4135, 47.9512, 63.5152, 88.9898, 132.034, 207.32", \
            "49.3154, 56.8995, 69.5283, 89.8367, 121.912, 173.412, 259.647" \
          );
        }
        rise_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.6241, 17.832, 28.3154, 49.32, 91.3657, 175.452, 343.565", \
            "13.2276, 18.2438, 28.4438, 49.3566, 91.3855, 175.496, 343.637", \
            "14.877, 19.6331, 29.5675, 49.9354, 91.423, 175.514, 343.699", \
            "18.7705, 23.2788, 32.4436, 52.087, 92.7542, 175.689, 343.622", \
            "24.1832, 29.3669, 39.4387, 58.0438, 97.1841, 178.262, 343.966", \
            "34.605, 40.1716, 50.7762, 71.137, 109.234, 187.188, 348.817", \
            "53.6593, 60.1214, 72.0123, 93.6154, 134.428, 211.217, 366.716", \
            "88.9745, 96.3238, 110.406, 135.351, 179.334, 260.999, 414.407" \
          );
        }
        cell_fall (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.04798, 6.21793, 8.49305, 12.9683, 21.949, 40.0067, 76.0691", \
            "6.10559, 7.30608, 9.61415, 14.1082, 23.0033, 40.893, 77.1939", \
            "7.49582, 9.08465, 11.7912, 16.3981, 25.3458, 43.0994, 79.0132", \
            "9.16116, 11.2392, 14.7802, 20.5667, 29.9488, 47.7754, 83.6755", \
            "10.9306, 13.6835, 18.3448, 25.9493, 38.0076, 57.089, 93.0234", \
            "12.3162, 15.968, 22.1727, 32.2919, 48.2154, 72.8756, 111.4", \
            "12.1994, 17.0479, 25.3204, 38.8442, 60.0787, 92.6177, 142.524", \
            "8.16344, 14.6209, 25.624, 43.5442, 71.7814, 115.273, 181.368" \
          );
        }
        fall_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.21658, 8.54797, 13.3032, 23.0062, 42.3859, 81.1591, 158.56", \
            "7.09362, 9.28997, 13.8553, 23.2853, 42.4424, 81.1662, 158.609", \
            "9.40433, 11.4593, 15.646, 24.5403, 43.1551, 81.3737, 158.675", \
            "13.2937, 15.7854, 20.4017, 28.6112, 46.1006, 82.9852, 158.815", \
            "20.2949, 23.3163, 28.644, 37.8482, 54.3294, 88.9932, 161.979", \
            "32.6567, 36.6024, 43.1274, 53.7238, 72.343, 105.825, 174.462", \
            "54.6522, 59.9737, 68.655, 82.0292, 103.724, 141.658, 208.447", \
            "94.0975, 101.699, 113.901, 132.441, 160.591, 204.825, 280.231" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.22472, 10.6176, 15.2799, 24.4622, 42.6394, 79.1927, 152.188", \
            "8.77238, 11.1619, 15.8643, 25.0989, 43.3272, 79.6699, 153.059", \
            "9.5943, 12.1552, 16.8591, 26.1268, 44.4827, 81.1471, 154.109", \
            "10.9157, 13.6421, 18.7333, 28.2017, 46.505, 83.0267, 155.948", \
            "13.4071, 16.5083, 22.0539, 32.1425, 50.9277, 87.1841, 159.93", \
            "17.3752, 21.2074, 27.7907, 39.0752, 59.1916, 96.5293, 168.542", \
            "23.0411, 28.0182, 36.423, 50.2891, 73.2915, 113.467, 187.583", \
            "30.9575, 37.5272, 48.5848, 66.5352, 95.1272, 141.602, 221.888" \
          );
        }
        rise_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.6199, 17.8338, 28.3116, 49.3232, 91.3713, 175.465, 343.564", \
            "13.0005, 18.08, 28.3834, 49.3434, 91.3691, 175.484, 343.614", \
            "14.1566, 19.0468, 29.1504, 49.7463, 91.3935, 175.446, 343.713", \
            "17.2263, 21.9189, 31.2886, 51.3097, 92.4662, 175.77, 343.725", \
            "23.0708, 27.6749, 37.173, 56.0812, 95.7864, 177.822, 344.166", \
            "34.6431, 39.3075, 48.68, 67.7904, 105.899, 184.838, 348.005", \
            "56.1288, 61.2753, 71.2465, 90.5986, 128.961, 205.178, 361.941", \
            "98.8161, 103.176, 113.722, 134.72, 173.891, 250.568, 402.686" \
          );
        }
        cell_fall (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.35218, 6.57771, 8.90991, 13.4528, 22.4815, 40.5603, 76.6504", \
            "6.46406, 7.68261, 10.0367, 14.5786, 23.5077, 41.4425, 77.6494", \
            "8.12895, 9.6517, 12.279, 16.8844, 25.8672, 43.6082, 79.4915", \
            "10.2039, 12.168, 15.5568, 21.189, 30.4988, 48.333, 84.1916", \
            "12.7176, 15.2555, 19.6546, 26.969, 38.7435, 57.6844, 93.6011", \
            "15.6632, 18.9255, 24.6088, 34.0769, 49.3986, 73.6924, 112.031", \
            "18.8263, 23.0405, 30.3752, 42.6145, 62.5083, 94.1073, 143.527", \
            "21.5615, 27.0284, 36.5916, 52.5239, 78.4233, 119.52, 183.76" \
          );
        }
        fall_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.47533, 9.82157, 14.5129, 24.1751, 43.5078, 82.158, 159.685", \
            "8.33093, 10.5044, 15.044, 24.3626, 43.4748, 82.2731, 159.692", \
            "10.6462, 12.6231, 16.7909, 25.6591, 44.2686, 82.3899, 159.758", \
            "14.8283, 17.1569, 21.4874, 29.6362, 47.2455, 84.0133, 159.906", \
            "22.3399, 25.0725, 30.0437, 39.0586, 55.5955, 90.3185, 163.073", \
            "35.8696, 39.3076, 45.2583, 55.7003, 74.2237, 107.49, 175.606", \
            "60.4826, 65.1773, 72.9103, 85.7204, 107.168, 144.196, 209.692", \
            "107.114, 113.21, 123.163, 139.703, 165.743, 208.267, 282.038" \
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
        cell_rise (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.02794, 6.3221, 8.84494, 13.7964, 23.7694, 43.7927, 83.8527", \
            "6.26987, 7.56039, 10.0886, 15.0881, 24.9542, 44.8208, 84.7357", \
            "8.16432, 9.80931, 12.6339, 17.6491, 27.5801, 47.2864, 87.0145", \
            "11.0931, 13.1534, 16.7313, 22.7016, 32.7728, 52.5662, 92.2939", \
            "15.7981, 18.4003, 22.9032, 30.4558, 42.7394, 63.0635, 102.816", \
            "23.5348, 26.915, 32.6419, 42.1619, 57.7816, 82.8241, 123.577", \
            "36.646, 41.0778, 48.5793, 60.8711, 80.6391, 112.388, 162.8" \
          );
        }
        rise_transition (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.67886, 9.42137, 15.0417, 26.5088, 49.4679, 95.3779, 187.206", \
            "7.58553, 10.1778, 15.5731, 26.7142, 49.4395, 95.3736, 187.24", \
            "9.8871, 12.2449, 17.274, 27.8844, 50.0131, 95.3227, 187.201", \
            "13.6366, 16.5457, 21.6875, 31.506, 52.6115, 96.7885, 187.235", \
            "19.9785, 23.509, 29.649, 40.3538, 60.0605, 102.135, 189.703", \
            "31.0965, 35.4457, 42.9408, 55.7203, 77.6539, 117.381, 200.493", \
            "50.922, 56.5163, 66.1292, 81.7544, 108.033, 151.935, 230.427" \
          );
        }
        cell_fall (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "4.40928, 5.71504, 8.24525, 13.2453, 23.2312, 43.3465, 83.3668", \
            "4.82496, 6.28293, 8.85335, 13.8927, 23.8777, 43.8703, 84.2535", \
            "5.2839, 6.95506, 9.89906, 15.117, 25.1528, 45.1039, 85.1157", \
            "5.6605, 7.75488, 11.2595, 17.2067, 27.6777, 47.7048, 87.6327", \
            "5.44734, 8.18082, 12.6747, 19.9042, 31.8848, 52.8581, 92.8375", \
            "3.64568, 7.23722, 13.1284, 22.4858, 37.2151, 61.2737, 103.083", \
            "-2.05679, 2.69444, 10.4962, 22.9165, 42.1175, 71.8809, 119.995" \
          );
        }
        fall_transition (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.82526, 8.55415, 14.1013, 25.3937, 47.973, 93.1995, 183.611", \
            "6.53002, 9.13058, 14.5524, 25.5775, 47.91, 93.0948, 183.532", \
            "8.28484, 10.8636, 15.8401, 26.4545, 48.4775, 93.1805, 183.579", \
            "11.4381, 14.079, 19.2671, 29.3281, 50.5724, 94.5603, 183.713", \
            "17.7495, 20.4765, 25.7422, 36.1911, 56.5257, 98.714, 185.941", \
            "28.6735, 32.089, 38.2407, 49.223, 70.1314, 110.874, 193.936", \
            "47.8758, 52.4107, 60.2803, 73.508, 95.8655, 137.174, 217.504" \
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
        cell_rise (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.06511, 8.44385, 13.1134, 22.3824, 40.8505, 78.0657, 152.466", \
            "6.84129, 9.22715, 13.9322, 23.2359, 41.7019, 78.6732, 153.014", \
            "7.89895, 10.652, 15.5051, 24.8436, 43.3995, 80.9377, 155.072", \
            "9.4325, 12.6731, 18.2802, 28.0589, 46.6607, 83.6977, 157.538", \
            "11.514, 15.5555, 22.2763, 33.5907, 53.1799, 90.3139, 164.322", \
            "13.9252, 19.2042, 27.7397, 41.4692, 64.2447, 103.482, 177.54", \
            "15.9744, 23.0547, 34.3632, 52.0586, 79.9419, 125.598, 203.955", \
            "16.1813, 25.7106, 40.9354, 64.5568, 100.662, 156.766, 248.323" \
          );
        }
        rise_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.12315, 14.3798, 25.0613, 46.4322, 89.1781, 174.705, 345.644", \
            "9.74852, 14.8405, 25.2634, 46.4447, 89.1693, 174.693, 345.748", \
            "11.4698, 16.2026, 26.2552, 47.0108, 89.245, 174.678, 345.663", \
            "14.9699, 19.8803, 29.1868, 49.1119, 90.4772, 174.86, 345.582", \
            "21.3329, 26.4555, 36.3038, 55.1589, 94.7985, 177.291, 346.007", \
            "32.7811, 38.6197, 49.226, 69.2526, 107.332, 186.531, 351.273", \
            "52.7439, 60.1643, 72.8022, 94.808, 135.205, 211.713, 369.607", \
            "89.3632, 98.2956, 114.313, 140.86, 185.691, 266.804, 419.575" \
          );
        }
        cell_fall (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.55938, 8.86989, 13.3937, 22.3565, 40.3157, 76.3715, 148.543", \
            "7.64382, 9.95926, 14.5103, 23.4863, 41.3477, 77.3014, 149.546", \
            "9.58367, 12.2054, 16.7782, 25.7959, 43.6975, 79.4978, 151.723", \
            "12.2596, 15.5672, 21.1421, 30.4302, 48.3518, 84.1924, 155.682", \
            "16.0731, 20.2349, 27.2988, 38.9, 57.7085, 93.5317, 164.968", \
            "21.5857, 26.91, 35.8663, 50.6022, 74.3583, 112.331, 183.835", \
            "29.7295, 36.6591, 48.2081, 66.9543, 97.1424, 145.222, 221.385", \
            "42.0974, 51.1852, 66.2507, 90.5373, 129.031, 190.001, 286.678" \
          );
        }
        fall_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.03788, 13.7588, 23.3635, 42.6143, 81.1271, 158.068, 312.067", \
            "9.8016, 14.2841, 23.5634, 42.6276, 81.1588, 158.137, 311.969", \
            "11.92, 16.0635, 24.8573, 43.2478, 81.1577, 158.179, 312.112", \
            "16.1236, 20.5602, 28.7144, 46.0773, 82.5657, 158.301, 312.023", \
            "23.132, 28.2827, 37.4652, 54.0598, 88.5606, 161.299, 312.584", \
            "35.4905, 41.745, 52.4949, 71.3188, 104.844, 173.568, 318.784", \
            "57.3563, 65.5118, 78.8521, 100.856, 138.878, 206.21, 343.523", \
            "97.0595, 107.904, 125.319, 152.893, 197.696, 274.057, 408.874" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.98246, 8.3954, 13.091, 22.3508, 40.8863, 78.0723, 152.462", \
            "7.08518, 9.48431, 14.202, 23.4927, 41.9262, 78.9317, 153.196", \
            "8.77128, 11.7194, 16.5054, 25.8331, 44.3235, 81.0568, 155.774", \
            "11.0689, 14.7863, 20.8505, 30.5673, 49.0796, 85.9432, 159.367", \
            "14.3414, 19.067, 26.8015, 39.1363, 58.6612, 95.5683, 169.252", \
            "18.8527, 25.033, 34.9695, 50.7874, 75.7243, 114.913, 188.585", \
            "24.913, 33.167, 46.2562, 66.727, 98.8108, 148.907, 227.281", \
            "32.9354, 43.9931, 61.503, 88.6362, 130.259, 194.711, 295.143" \
          );
        }
        rise_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.09882, 14.3741, 25.0602, 46.431, 89.179, 174.705, 345.642", \
            "10.0167, 14.9391, 25.2113, 46.4273, 89.1314, 174.606, 345.576", \
            "12.3858, 16.9141, 26.6238, 46.9858, 89.1333, 174.517, 345.457", \
            "16.4873, 21.767, 30.7073, 50.0237, 90.5133, 174.651, 345.576", \
            "22.7038, 28.8852, 39.7377, 58.2739, 96.7602, 177.765, 346.023", \
            "34.0902, 41.3635, 53.8845, 75.6556, 113.395, 190.466, 352.372", \
            "54.123, 63.5348, 78.7789, 104.11, 147.477, 223.512, 377.675", \
            "89.761, 102.185, 122.062, 153.49, 204.682, 291.729, 444.174" \
          );
        }
        cell_fall (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.98611, 8.37061, 12.965, 21.9734, 39.9604, 75.9994, 148.185", \
            "7.00518, 9.38394, 14.0115, 23.072, 40.9872, 76.793, 148.567", \
            "8.60349, 11.4787, 16.1905, 25.3008, 43.2846, 78.7645, 150.245", \
            "10.7281, 14.3741, 20.306, 29.8269, 47.8589, 83.5495, 154.581", \
            "13.6129, 18.2932, 25.8827, 37.9576, 57.0817, 93.029, 164.553", \
            "17.2958, 23.4666, 33.3362, 48.8807, 73.2806, 111.647, 183.308", \
            "21.7055, 29.9465, 43.0406, 63.3602, 94.8879, 143.914, 220.65", \
            "26.5221, 37.5522, 55.0183, 82.0986, 123.458, 186.795, 284.998" \
          );
        }
        fall_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.49097, 12.2899, 21.8899, 41.1445, 79.6162, 156.582, 310.536", \
            "8.29773, 12.7349, 21.9994, 41.1451, 79.6361, 156.568, 310.489", \
            "10.521, 14.5647, 23.3037, 41.6572, 79.6462, 156.583, 310.546", \
            "14.4384, 19.1127, 27.2163, 44.5218, 80.9737, 156.713, 310.422", \
            "21.0581, 26.4656, 35.9218, 52.5298, 86.9459, 159.749, 310.978", \
            "32.7623, 39.411, 50.5302, 69.7313, 103.305, 172.02, 317.182", \
            "52.9877, 61.9518, 75.9857, 98.7576, 137.296, 204.86, 341.93", \
            "88.7532, 100.861, 119.783, 149.268, 195.536, 273.042, 407.767" \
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
        cell_rise (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.97281, 11.4865, 14.2157, 19.3452, 29.41, 49.5913, 89.9771", \
            "11.0207, 12.524, 15.2555, 20.4117, 30.4994, 50.5188, 90.4312", \
            "12.812, 14.3314, 17.0605, 22.1977, 32.2498, 52.1789, 91.8717", \
            "15.0929, 16.6421, 19.412, 24.6038, 34.7252, 54.7991, 94.6571", \
            "17.9616, 19.5878, 22.4096, 27.5938, 37.707, 57.8509, 97.8877", \
            "21.1122, 22.8823, 25.8842, 31.1747, 41.2962, 61.3989, 101.537", \
            "23.7162, 25.6907, 29.0236, 34.6595, 44.9857, 65.3068, 105.554" \
          );
        }
        rise_transition (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.17231, 8.82732, 14.2674, 25.4203, 48.0236, 93.5468, 184.892", \
            "6.1707, 8.82957, 14.2748, 25.4171, 48.0148, 93.5667, 184.886", \
            "6.52328, 9.11398, 14.4797, 25.5259, 48.0869, 93.6189, 184.9", \
            "7.16897, 9.71014, 15.0054, 25.9048, 48.3268, 93.7512, 184.972", \
            "8.29983, 10.7673, 15.7745, 26.4742, 48.7083, 94.0053, 185.184", \
            "10.1457, 12.6325, 17.4748, 27.7657, 49.5404, 94.5216, 185.444", \
            "13.1836, 15.7055, 20.5469, 30.4701, 51.7327, 96.0526, 186.499" \
          );
        }
        cell_fall (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.2283, 11.7101, 14.287, 18.9882, 28.066, 46.2569, 82.7038", \
            "11.4159, 12.8922, 15.4767, 20.2128, 29.3369, 47.414, 83.4847", \
            "13.6633, 15.1517, 17.7436, 22.4717, 31.5705, 49.521, 85.2954", \
            "16.9518, 18.5167, 21.2087, 26.0385, 35.1952, 53.2618, 89.0966", \
            "21.8978, 23.5548, 26.3565, 31.2458, 40.4505, 58.6131, 94.7048", \
            "29.382, 31.1885, 34.2069, 39.3137, 48.5941, 66.7243, 102.913", \
            "40.821, 42.8447, 46.2242, 51.8233, 61.513, 79.894, 116.134" \
          );
        }
        fall_transition (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.68693, 7.95201, 12.5146, 21.8325, 40.8224, 79.1524, 156.239", \
            "5.73355, 7.99485, 12.524, 21.8465, 40.8155, 79.1784, 156.264", \
            "6.13595, 8.32393, 12.7519, 21.9722, 40.8799, 79.1864, 156.287", \
            "6.87084, 9.04373, 13.4242, 22.4844, 41.212, 79.377, 156.303", \
            "7.98507, 10.1213, 14.3812, 23.2236, 41.7565, 79.7067, 156.478", \
            "9.87094, 12.0204, 16.2288, 24.7363, 42.7406, 80.3166, 156.798", \
            "13.0677, 15.2643, 19.4957, 27.7427, 45.1611, 81.9656, 157.946" \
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
