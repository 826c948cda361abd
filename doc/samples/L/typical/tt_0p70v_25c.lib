library (racorr_L_typical_tt_0p70v_25c) {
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
  lu_table_template (delay_template_7x7_0) {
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
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.86041, 13.417, 20.306, 33.8767, 60.8061, 114.516, 221.85", \
            "10.7905, 14.3114, 21.2115, 34.8377, 61.8187, 115.566, 222.924", \
            "13.037, 16.4615, 23.2761, 36.8777, 63.8884, 117.679, 225.07", \
            "16.3843, 20.6762, 27.8723, 41.301, 68.2101, 121.98, 229.383", \
            "21.4264, 26.7409, 35.8145, 50.7678, 77.3764, 130.894, 238.165", \
            "29.3142, 35.9381, 47.2599, 66.0624, 96.453, 149.549, 256.266", \
            "41.824, 50.3252, 64.6021, 88.1444, 126.519, 187.807, 293.901" \
          );
        }
        rise_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "17.2107, 24.7124, 39.7571, 69.8856, 130.126, 250.632, 491.647", \
            "17.5243, 24.7607, 39.7396, 69.8855, 130.126, 250.632, 491.647", \
            "19.4753, 26.227, 40.4313, 69.8944, 130.123, 250.632, 491.647", \
            "23.802, 30.2188, 43.6643, 71.8552, 130.411, 250.632, 491.646", \
            "30.1458, 38.4334, 51.6651, 78.6147, 134.695, 251.479, 491.646", \
            "39.7915, 49.1085, 65.8654, 94.3896, 148.459, 260.429, 493.606", \
            "57.4864, 68.3482, 87.5745, 121.426, 179.658, 288.14, 511.895" \
          );
        }
        cell_fall (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.6964, 7.32501, 10.448, 16.6304, 28.9172, 53.4395, 102.474", \
            "6.89012, 8.5309, 11.6891, 17.8878, 30.2021, 54.7391, 103.778", \
            "8.6938, 10.8021, 14.1712, 20.4043, 32.7324, 57.2868, 106.338", \
            "10.7817, 13.6648, 18.2942, 25.4395, 37.7951, 62.3638, 111.421", \
            "13.1844, 17.0866, 23.4079, 33.1753, 47.9152, 72.5796, 121.62", \
            "15.4006, 20.7489, 29.3779, 42.7421, 62.882, 92.8214, 142.144", \
            "16.2643, 23.571, 35.3954, 53.7221, 81.3183, 122.247, 182.618" \
          );
        }
        fall_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.56252, 9.75624, 16.0181, 28.7815, 54.3241, 105.432, 207.655", \
            "7.37647, 10.2769, 16.2374, 28.7988, 54.3328, 105.429, 207.654", \
            "9.60307, 12.1433, 17.6665, 29.5558, 54.4544, 105.437, 207.651", \
            "13.6808, 16.7353, 22.0568, 32.9142, 56.4111, 105.805, 207.656", \
            "20.2853, 24.2364, 30.7631, 41.9856, 63.6026, 110.156, 208.57", \
            "31.9885, 37.1256, 45.4882, 59.2204, 82.1304, 125.153, 217.817", \
            "52.1501, 59.2835, 70.5289, 88.1196, 116.209, 162.444, 248.337" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.0278, 14.4854, 21.3242, 34.8437, 61.7484, 115.458, 222.8", \
            "11.8389, 15.2957, 22.1783, 35.74, 62.687, 116.425, 223.786", \
            "13.4653, 16.9415, 23.7792, 37.3608, 64.3505, 118.124, 225.509", \
            "15.8089, 19.9317, 27.2542, 40.7616, 67.7153, 121.498, 228.902", \
            "19.8161, 24.6403, 33.1283, 47.9672, 74.8273, 128.463, 235.789", \
            "26.3984, 32.3045, 42.4687, 59.786, 89.4937, 143.073, 250.006", \
            "36.5659, 44.1692, 56.9764, 78.1183, 113.233, 172.723, 279.645" \
          );
        }
        rise_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "17.2319, 24.7356, 39.7757, 69.8688, 130.127, 250.629, 491.645", \
            "17.4129, 24.7837, 39.7856, 69.8764, 130.128, 250.628, 491.646", \
            "18.9593, 25.9839, 40.4308, 69.9442, 130.128, 250.63, 491.647", \
            "22.8095, 29.2005, 42.9477, 71.5945, 130.552, 250.63, 491.645", \
            "29.2365, 36.5948, 49.6814, 76.8916, 133.914, 251.616, 491.645", \
            "39.584, 47.6208, 62.7554, 90.4506, 144.743, 258.526, 493.687", \
            "57.9285, 67.1844, 84.0707, 115.023, 171.537, 280.407, 507.719" \
          );
        }
        cell_fall (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.23393, 7.82998, 10.9589, 17.1292, 29.4187, 53.9627, 103.035", \
            "7.45003, 9.05722, 12.2082, 18.3941, 30.6953, 55.2466, 104.324", \
            "9.5195, 11.4618, 14.7202, 20.9228, 33.2347, 57.7974, 106.878", \
            "12.1549, 14.7526, 19.0945, 26.0011, 38.3301, 62.8913, 111.967", \
            "15.334, 18.8623, 24.7375, 34.0976, 48.525, 73.1366, 122.185", \
            "18.9391, 23.6689, 31.6167, 44.3162, 63.9131, 93.483, 142.744", \
            "22.3489, 28.741, 39.4628, 56.6543, 83.2396, 123.428, 183.352" \
          );
        }
        fall_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.92608, 10.9276, 17.3648, 30.1495, 55.785, 107.084, 209.683", \
            "8.70594, 11.5324, 17.5923, 30.1547, 55.7828, 107.082, 209.682", \
            "10.8198, 13.3781, 19.0116, 30.9593, 55.9164, 107.077, 209.68", \
            "15.0994, 18.0871, 23.277, 34.269, 57.8934, 107.471, 209.68", \
            "22.2979, 25.8517, 32.3126, 43.3614, 65.1143, 111.878, 210.629", \
            "34.7153, 39.452, 47.4457, 60.8754, 83.5777, 126.844, 219.898", \
            "56.1476, 62.7371, 73.3478, 90.3277, 118.026, 164.042, 250.377" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.3508, 14.8305, 21.6725, 35.2147, 62.1377, 115.871, 223.237", \
            "12.1093, 15.5841, 22.4693, 36.0516, 63.0159, 116.776, 224.16", \
            "13.3343, 16.823, 23.6752, 37.2849, 64.3019, 118.105, 225.52", \
            "14.9311, 18.8345, 26.048, 39.5863, 66.5793, 120.399, 227.842", \
            "17.5015, 21.9036, 29.8731, 44.3835, 71.3319, 124.995, 232.36", \
            "21.8277, 27.0774, 36.2389, 52.3293, 81.2757, 134.92, 241.821", \
            "28.1991, 34.8999, 46.2392, 65.1803, 97.576, 155.328, 262.227" \
          );
        }
        rise_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "17.2492, 24.7349, 39.7694, 69.8778, 130.122, 250.632, 491.645", \
            "17.3114, 24.7726, 39.7806, 69.8703, 130.126, 250.631, 491.645", \
            "18.3434, 25.5512, 40.1929, 69.9291, 130.128, 250.631, 491.647", \
            "21.2824, 27.871, 41.9776, 71.1544, 130.49, 250.632, 491.647", \
            "27.1683, 34.055, 47.5064, 75.192, 133.098, 251.567, 491.646", \
            "38.2077, 45.3203, 59.3508, 86.7894, 141.698, 257.04, 493.679", \
            "57.7526, 65.6925, 80.7216, 109.423, 164.822, 274.71, 504.939" \
          );
        }
        cell_fall (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.56926, 8.21556, 11.4194, 17.6602, 30.0038, 54.5893, 103.682", \
            "7.80484, 9.46633, 12.6748, 18.9231, 31.2725, 55.8627, 104.957", \
            "10.0887, 11.9615, 15.2059, 21.4617, 33.8205, 58.4105, 107.505", \
            "13.1036, 15.6093, 19.8042, 26.5732, 38.9349, 63.5107, 112.598", \
            "16.9655, 20.2679, 25.8903, 34.9928, 49.1859, 73.7817, 122.826", \
            "21.7679, 26.1385, 33.6134, 45.8133, 64.9758, 94.2204, 143.417", \
            "27.7042, 33.4488, 43.2996, 59.5071, 85.1803, 124.678, 184.163" \
          );
        }
        fall_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.19087, 12.2989, 18.6168, 31.3977, 57.0186, 108.318, 210.928", \
            "9.8651, 12.9096, 18.8624, 31.4189, 57.0264, 108.32, 210.929", \
            "11.9329, 14.6167, 20.3671, 32.2857, 57.1899, 108.323, 210.93", \
            "16.5144, 19.349, 24.6334, 35.6132, 59.1799, 108.734, 210.929", \
            "24.2331, 27.5991, 33.8667, 44.6743, 66.4158, 113.166, 211.898", \
            "37.431, 41.8437, 49.4745, 62.5381, 84.9145, 128.145, 221.191", \
            "60.6842, 66.584, 76.5097, 92.753, 119.824, 165.369, 251.646" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.52715;
      rise_capacitance : 0.52799;
      fall_capacitance : 0.52631;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.476989;
      rise_capacitance : 0.475663;
      fall_capacitance : 0.478314;
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.490361;
      rise_capacitance : 0.488049;
      fall_capacitance : 0.492673;
    }
  }
}
