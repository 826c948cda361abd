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
            "4.89045, 6.89691, 10.7847, 18.4969, 33.779, 64.5492, 126.006", \
            "6.37879, 8.37883, 12.2901, 20.0219, 35.3326, 65.8385, 127.328", \
            "8.61537, 11.2139, 15.2551, 23.015, 38.3918, 68.9582, 129.947", \
            "11.7278, 15.3695, 20.8031, 29.0134, 44.443, 75.1434, 136.233", \
            "16.034, 21.1909, 28.8624, 39.9906, 56.5163, 87.3224, 148.641", \
            "22.0641, 29.1917, 40.0046, 55.7887, 78.3514, 111.513, 173.066", \
            "30.7053, 40.4281, 55.3537, 77.5773, 109.624, 155.073, 221.561" \
          );
        }
        rise_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "6.45218, 10.4382, 18.9936, 36.1722, 70.5692, 139.486, 277.186", \
            "7.3547, 11.0989, 19.2142, 36.1582, 70.6086, 139.442, 277.277", \
            "9.63556, 12.9905, 20.4708, 36.7409, 70.5954, 139.466, 277.234", \
            "13.4305, 17.544, 24.4878, 39.4703, 71.9098, 139.618, 277.18", \
            "19.1888, 24.7982, 33.399, 47.6007, 77.7089, 142.217, 277.552", \
            "27.8603, 35.6291, 47.4068, 65.1776, 93.9328, 154.047, 283.346", \
            "41.537, 52.1621, 68.5835, 92.9233, 128.996, 186.844, 307.108" \
          );
        }
        cell_fall (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "4.53279, 6.33942, 9.81484, 16.7068, 30.3531, 57.8123, 112.724", \
            "5.88606, 7.71988, 11.2167, 18.1382, 31.8115, 59.0772, 113.963", \
            "7.69726, 10.2265, 14.0341, 20.9687, 34.7006, 62.0131, 116.521", \
            "10.1501, 13.6429, 18.8749, 26.6222, 40.421, 67.8387, 122.429", \
            "13.1983, 18.088, 25.4494, 36.1601, 51.7938, 79.3323, 134.104", \
            "16.8062, 23.6052, 33.9082, 49.0193, 70.7072, 102.13, 157.139", \
            "20.6048, 29.9974, 44.3011, 65.4625, 96.0918, 139.796, 202.821" \
          );
        }
        fall_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "5.4378, 8.76243, 15.8196, 30.1144, 58.7855, 116.048, 230.783", \
            "6.22263, 9.45399, 16.0653, 30.1102, 58.7894, 116.141, 230.698", \
            "8.76296, 11.3597, 17.4951, 30.8196, 58.8604, 116.182, 230.8", \
            "12.0289, 15.6718, 21.6202, 33.889, 60.4867, 116.33, 230.912", \
            "17.2797, 22.0653, 29.6856, 42.1522, 66.7534, 119.876, 231.483", \
            "25.7987, 32.3687, 42.4062, 58.1433, 83.4231, 132.543, 238.46", \
            "39.7761, 48.8636, 62.6195, 83.37, 115.108, 165.959, 263.81" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.677531;
      rise_capacitance : 0.674281;
      fall_capacitance : 0.680782;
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
            "7.27831, 10.0728, 15.6967, 26.8618, 49.0101, 93.6539, 182.72", \
            "8.39536, 11.2182, 16.8595, 28.0416, 50.3666, 94.5359, 183.737", \
            "10.2516, 13.3488, 19.0075, 30.2146, 52.5146, 97.0881, 185.491", \
            "12.8886, 16.7052, 23.1484, 34.4977, 56.8566, 101.419, 190.381", \
            "16.3883, 21.4496, 29.535, 42.6907, 65.4793, 110.105, 199.183", \
            "20.7727, 27.6753, 38.4852, 55.1947, 81.8104, 127.419, 216.631", \
            "25.9844, 35.4181, 50.1546, 72.5502, 106.542, 160.07, 251.342", \
            "31.1633, 44.1498, 64.3922, 95.029, 140.703, 209.262, 316.63" \
          );
        }
        rise_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.2731, 16.3989, 28.5865, 53.0647, 102.018, 199.955, 395.787", \
            "10.7569, 16.6162, 28.6066, 53.0667, 101.995, 199.946, 395.808", \
            "12.1373, 17.6951, 29.3415, 53.2564, 102.03, 199.923, 395.806", \
            "15.5132, 20.8192, 31.7045, 54.7899, 102.563, 199.901, 395.812", \
            "21.1661, 27.2105, 38.3394, 59.9433, 105.865, 201.192, 395.797", \
            "30.7529, 37.9434, 50.5834, 73.2251, 116.519, 208.076, 398.33", \
            "45.8236, 55.2373, 70.8764, 97.2997, 143.04, 229.739, 412.236", \
            "70.1041, 82.7834, 103.378, 136.521, 190.484, 282.714, 455.845" \
          );
        }
        cell_fall (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.50005, 10.1373, 15.3456, 25.6623, 46.1321, 87.2883, 169.538", \
            "8.87506, 11.5384, 16.76, 27.0948, 47.622, 88.5669, 170.776", \
            "11.5665, 14.34, 19.5714, 29.9342, 50.5064, 91.4821, 173.28", \
            "15.5899, 19.2827, 25.227, 35.6148, 56.227, 97.2925, 179.19", \
            "21.1682, 26.2343, 34.3641, 46.8814, 67.6763, 108.812, 190.891", \
            "28.8837, 35.7901, 47.0001, 64.2474, 90.0767, 131.807, 213.984", \
            "39.8287, 49.1551, 64.3476, 88.1134, 123.835, 176.417, 260.057", \
            "55.7874, 68.3361, 88.8006, 120.986, 170.123, 242.911, 349.053" \
          );
        }
        fall_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.89713, 15.155, 25.7777, 47.1101, 89.8658, 175.459, 346.523", \
            "10.4595, 15.4075, 25.7994, 47.1192, 89.9054, 175.42, 346.558", \
            "12.1069, 16.7057, 26.6291, 47.3221, 89.8867, 175.403, 346.522", \
            "16.2673, 20.7474, 29.851, 49.2901, 90.4012, 175.471, 346.459", \
            "22.6858, 28.4378, 38.0845, 56.1534, 94.8718, 176.664, 346.537", \
            "32.5865, 40.1892, 52.5765, 72.7853, 108.975, 186.044, 349.38", \
            "48.2989, 58.5461, 75.0431, 100.978, 142.23, 214.819, 367.954", \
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
            "7.13331, 9.98243, 15.6418, 26.8263, 49.0271, 93.582, 182.637", \
            "8.41128, 11.2814, 16.9691, 28.188, 50.4357, 94.7848, 183.845", \
            "10.8546, 13.9612, 19.6432, 30.8918, 53.19, 97.6, 186.302", \
            "14.0891, 18.4123, 25.0975, 36.3507, 58.6969, 103.196, 191.928", \
            "18.305, 24.2823, 33.4871, 47.2477, 69.7644, 114.321, 203.226", \
            "23.68, 31.7999, 44.5212, 63.5835, 91.5425, 136.587, 225.55", \
            "30.4138, 41.3127, 58.5468, 84.8791, 123.728, 180.128, 270.19", \
            "38.3934, 53.0804, 76.2564, 111.889, 165.527, 244.001, 357.297" \
          );
        }
        rise_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.2884, 16.3885, 28.591, 53.0636, 102.017, 199.954, 395.789", \
            "10.9059, 16.6495, 28.5764, 53.0699, 101.998, 199.941, 395.808", \
            "13.0017, 18.2376, 29.5065, 53.2219, 102.033, 199.907, 395.799", \
            "17.7777, 22.6795, 33.0274, 55.3066, 102.504, 199.955, 395.783", \
            "23.7111, 30.7664, 42.0402, 62.7208, 107.129, 201.1, 395.679", \
            "33.5143, 42.5734, 57.1179, 80.5051, 122.199, 210.712, 398.304", \
            "49.0231, 61.0138, 80.1227, 110.079, 157.43, 241.083, 417.7", \
            "74.5503, 90.5708, 115.978, 155.309, 215.942, 310.935, 478.888" \
          );
        }
        cell_fall (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.92468, 9.62051, 14.8798, 25.2329, 45.74, 86.8844, 169.133", \
            "8.1796, 10.9094, 16.2187, 26.6163, 47.2028, 88.1275, 170.388", \
            "10.6276, 13.5978, 18.9276, 29.3753, 50.0219, 91.0536, 172.896", \
            "14.0306, 18.1198, 24.4394, 34.9545, 55.6632, 96.8102, 178.761", \
            "18.7245, 24.3453, 33.033, 46.0206, 67.0034, 108.252, 190.412", \
            "25.1838, 32.8704, 44.8464, 62.7909, 89.1699, 131.131, 213.418", \
            "34.0508, 44.546, 60.9161, 85.7267, 122.285, 175.466, 259.367", \
            "46.2011, 60.5385, 82.9094, 116.855, 167.425, 241.239, 348.06" \
          );
        }
        fall_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.3401, 13.6673, 24.3539, 45.7204, 88.4675, 174.01, 345.054", \
            "8.81165, 13.8391, 24.337, 45.7177, 88.4393, 173.993, 345.074", \
            "10.9204, 15.3392, 25.1372, 45.8361, 88.4802, 173.94, 345.057", \
            "15.0074, 19.4935, 28.4519, 47.8244, 88.9254, 174.02, 345.016", \
            "21.0994, 27.0632, 36.9069, 54.7726, 93.3053, 175.2, 345.028", \
            "30.6284, 38.5069, 51.201, 71.558, 107.619, 184.508, 347.77", \
            "45.9639, 56.6167, 73.4703, 99.6944, 141.09, 213.332, 366.471", \
            "71.0355, 85.8034, 108.489, 143.269, 196.657, 279.775, 425.006" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.35754;
      rise_capacitance : 0.356143;
      fall_capacitance : 0.358938;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.38747;
      rise_capacitance : 0.388106;
      fall_capacitance : 0.386834;
    }
  }
}
