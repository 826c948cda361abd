library (racorr_R_typical_ff_0p77v_0c) {
  comment : "typical view written by racorr char from its own ngspice runs";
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
  lu_table_template (delay_template_7x7_0) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
  }
  lu_table_template (delay_template_8x7_1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
    index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
  }
  cell (INVx1_ASAP7_75t_R) {
    area : 0.04374;
    cell_leakage_power : 25.0799;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 37.2916;
      when : "(!A)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 12.8682;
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
        cell_rise (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "4.93424, 6.93621, 10.8397, 18.5246, 33.779, 64.5492, 126.006", \
            "6.3813, 8.37286, 12.2973, 20.0247, 35.3326, 65.8385, 127.328", \
            "8.60883, 11.2016, 15.2516, 23.0127, 38.3918, 68.9582, 129.947", \
            "11.7414, 15.3796, 20.8024, 29.0134, 44.443, 75.1434, 136.233", \
            "16.0527, 21.1929, 28.8645, 39.9906, 56.5163, 87.3224, 148.641", \
            "22.0741, 29.1905, 40.005, 55.7887, 78.3514, 111.513, 173.066", \
            "30.7053, 40.4281, 55.3537, 77.5773, 109.624, 155.073, 221.561" \
          );
        }
        rise_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "6.15142, 10.3363, 18.9442, 36.1692, 70.5692, 139.486, 277.186", \
            "7.01549, 10.8849, 19.111, 36.1478, 70.6086, 139.442, 277.277", \
            "9.34775, 12.7799, 20.4006, 36.7228, 70.5954, 139.466, 277.234", \
            "13.2428, 17.4266, 24.379, 39.4703, 71.9098, 139.618, 277.18", \
            "19.0206, 24.6533, 33.3657, 47.6007, 77.7089, 142.217, 277.552", \
            "27.752, 35.5242, 47.3787, 65.1776, 93.9328, 154.047, 283.346", \
            "41.537, 52.1621, 68.5835, 92.9233, 128.996, 186.844, 307.108" \
          );
        }
        cell_fall (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "4.60052, 6.38274, 9.86002, 16.7206, 30.3531, 57.8123, 112.724", \
            "5.90827, 7.74079, 11.2456, 18.1386, 31.8115, 59.0772, 113.963", \
            "7.74146, 10.2391, 14.0342, 20.9655, 34.7006, 62.0131, 116.521", \
            "10.1675, 13.6626, 18.8833, 26.6222, 40.421, 67.8387, 122.429", \
            "13.2117, 18.1075, 25.4538, 36.1601, 51.7938, 79.3323, 134.104", \
            "16.8088, 23.6121, 33.9096, 49.0193, 70.7072, 102.13, 157.139", \
            "20.6048, 29.9974, 44.3011, 65.4625, 96.0918, 139.796, 202.821" \
          );
        }
        fall_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "5.1774, 8.59722, 15.7551, 30.0927, 58.7855, 116.048, 230.783", \
            "6.05365, 9.23091, 16.0136, 30.1055, 58.7894, 116.141, 230.698", \
            "8.30691, 11.2048, 17.4302, 30.7928, 58.8604, 116.182, 230.8", \
            "11.6857, 15.4143, 21.5, 33.889, 60.4867, 116.33, 230.912", \
            "17.0896, 21.9476, 29.6593, 42.1522, 66.7534, 119.876, 231.483", \
            "25.7045, 32.2477, 42.4304, 58.1433, 83.4231, 132.543, 238.46", \
            "39.7761, 48.8636, 62.6195, 83.37, 115.108, 165.959, 263.81" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.677777;
      rise_capacitance : 0.677549;
      fall_capacitance : 0.678005;
    }
  }
  cell (NOR2xp33_ASAP7_75t_R) {
    area : 0.05832;
    cell_leakage_power : 11.1612;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 25.3863;
      when : "(!A * !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 8.22865;
      when : "(A * !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 9.10404;
      when : "(!A * B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1.92585;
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
        cell_rise (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.27859, 10.1206, 15.7352, 26.927, 49.0101, 93.6539, 182.72", \
            "8.36416, 11.2208, 16.8583, 28.0491, 50.3666, 94.5359, 183.737", \
            "10.2312, 13.3372, 18.9995, 30.2104, 52.5146, 97.0881, 185.491", \
            "12.877, 16.6922, 23.137, 34.4977, 56.8566, 101.419, 190.381", \
            "16.395, 21.4496, 29.5328, 42.6907, 65.4793, 110.105, 199.183", \
            "20.7781, 27.6819, 38.4873, 55.1947, 81.8104, 127.419, 216.631", \
            "25.9845, 35.4181, 50.1546, 72.5502, 106.542, 160.07, 251.342", \
            "31.1633, 44.1498, 64.3922, 95.029, 140.703, 209.262, 316.63" \
          );
        }
        rise_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.2431, 16.3506, 28.5826, 53.0638, 102.018, 199.955, 395.787", \
            "10.6342, 16.5523, 28.6029, 53.066, 101.995, 199.946, 395.808", \
            "11.956, 17.5894, 29.2916, 53.2652, 102.03, 199.923, 395.806", \
            "15.3338, 20.7047, 31.6675, 54.7899, 102.563, 199.901, 395.812", \
            "21.0386, 27.1253, 38.3067, 59.9433, 105.865, 201.192, 395.797", \
            "30.6469, 37.8921, 50.6018, 73.2251, 116.519, 208.076, 398.33", \
            "45.8504, 55.2373, 70.8764, 97.2997, 143.04, 229.739, 412.236", \
            "70.1041, 82.7834, 103.378, 136.521, 190.484, 282.714, 455.845" \
          );
        }
        cell_fall (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.56617, 10.2104, 15.4004, 25.6818, 46.1321, 87.2883, 169.538", \
            "8.9006, 11.5628, 16.7845, 27.1029, 47.622, 88.5669, 170.776", \
            "11.591, 14.34, 19.5779, 29.935, 50.5064, 91.4821, 173.28", \
            "15.6152, 19.3023, 25.2276, 35.6148, 56.227, 97.2925, 179.19", \
            "21.1784, 26.2507, 34.3721, 46.8814, 67.6763, 108.812, 190.891", \
            "28.8898, 35.8002, 46.9934, 64.2474, 90.0767, 131.807, 213.984", \
            "39.8286, 49.1551, 64.3476, 88.1134, 123.835, 176.417, 260.057", \
            "55.7874, 68.3361, 88.8006, 120.986, 170.123, 242.911, 349.053" \
          );
        }
        fall_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.72292, 15.0499, 25.7316, 47.1296, 89.8658, 175.459, 346.523", \
            "10.1688, 15.2615, 25.7516, 47.1273, 89.9054, 175.42, 346.558", \
            "11.9125, 16.6317, 26.5677, 47.2892, 89.8867, 175.403, 346.522", \
            "16.0385, 20.6122, 29.7812, 49.2901, 90.4012, 175.471, 346.459", \
            "22.4844, 28.2916, 38.0363, 56.1534, 94.8718, 176.664, 346.537", \
            "32.4927, 40.1154, 52.5913, 72.7853, 108.975, 186.044, 349.38", \
            "48.2859, 58.5461, 75.0431, 100.978, 142.23, 214.819, 367.954", \
            "73.7078, 87.7832, 110.066, 144.546, 197.651, 280.96, 426.411" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.1529, 10.0457, 15.6892, 26.8435, 49.0271, 93.582, 182.637", \
            "8.40138, 11.3072, 16.9888, 28.193, 50.4357, 94.7848, 183.845", \
            "10.8346, 13.9629, 19.6479, 30.891, 53.19, 97.6, 186.302", \
            "14.0932, 18.4137, 25.097, 36.3507, 58.6969, 103.196, 191.928", \
            "18.3235, 24.293, 33.4895, 47.2477, 69.7644, 114.321, 203.226", \
            "23.6889, 31.8087, 44.5226, 63.5835, 91.5425, 136.587, 225.55", \
            "30.4165, 41.3127, 58.5468, 84.8791, 123.728, 180.128, 270.19", \
            "38.3934, 53.0804, 76.2564, 111.889, 165.527, 244.001, 357.297" \
          );
        }
        rise_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.2302, 16.3493, 28.5808, 53.0619, 102.017, 199.954, 395.789", \
            "10.7575, 16.5391, 28.5892, 53.0629, 101.998, 199.941, 395.808", \
            "12.8493, 18.1254, 29.4333, 53.1722, 102.033, 199.907, 395.799", \
            "17.5427, 22.5947, 32.968, 55.3066, 102.504, 199.955, 395.783", \
            "23.6391, 30.6561, 41.9699, 62.7208, 107.129, 201.1, 395.679", \
            "33.3919, 42.4989, 57.1121, 80.5051, 122.199, 210.712, 398.304", \
            "49.0444, 61.0138, 80.1227, 110.079, 157.43, 241.083, 417.7", \
            "74.5503, 90.5708, 115.978, 155.309, 215.942, 310.935, 478.888" \
          );
        }
        cell_fall (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.929, 9.65519, 14.9105, 25.2438, 45.74, 86.8844, 169.133", \
            "8.17699, 10.9202, 16.2308, 26.6219, 47.2028, 88.1275, 170.388", \
            "10.6223, 13.596, 18.9284, 29.3802, 50.0219, 91.0536, 172.896", \
            "14.0356, 18.1215, 24.4394, 34.9545, 55.6632, 96.8102, 178.761", \
            "18.7361, 24.3584, 33.0336, 46.0206, 67.0034, 108.252, 190.412", \
            "25.1888, 32.8722, 44.843, 62.7909, 89.1699, 131.131, 213.418", \
            "34.0518, 44.546, 60.9161, 85.7267, 122.285, 175.466, 259.367", \
            "46.2011, 60.5385, 82.9094, 116.855, 167.425, 241.239, 348.06" \
          );
        }
        fall_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.29994, 13.6356, 24.3186, 45.7019, 88.4675, 174.01, 345.054", \
            "8.73313, 13.7798, 24.3335, 45.7078, 88.4393, 173.993, 345.074", \
            "10.6474, 15.226, 25.0766, 45.8178, 88.4802, 173.94, 345.057", \
            "14.7878, 19.4017, 28.3753, 47.8244, 88.9254, 174.02, 345.016", \
            "20.9073, 26.9456, 36.8676, 54.7726, 93.3053, 175.2, 345.028", \
            "30.5362, 38.4646, 51.2234, 71.558, 107.619, 184.508, 347.77", \
            "45.9937, 56.6167, 73.4703, 99.6944, 141.09, 213.332, 366.471", \
            "71.0355, 85.8034, 108.489, 143.269, 196.657, 279.775, 425.006" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.357486;
      rise_capacitance : 0.356844;
      fall_capacitance : 0.358129;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.387584;
      rise_capacitance : 0.387601;
      fall_capacitance : 0.387568;
    }
  }
}
