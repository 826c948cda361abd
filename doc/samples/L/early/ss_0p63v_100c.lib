library (racorr_L_early_ss_0p63v_100c) {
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
  lu_table_template (delay_template_8x7_0) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
    index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
  }
  lu_table_template (delay_template_8x7_1) {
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
        racorr_cell_rise_t0 : 14.0170702;
        racorr_cell_rise_a : 23.3343273;
        racorr_cell_rise_mu : 0.2040254581;
        racorr_cell_rise_sigma : 0.01339624749;
        racorr_rise_transition_t0 : 33.7778559;
        racorr_rise_transition_a : 10.36589615;
        racorr_rise_transition_mu : 0.3658522401;
        racorr_rise_transition_sigma : 0.0135423561;
        racorr_cell_fall_t0 : 9.923283256;
        racorr_cell_fall_a : 24.47459854;
        racorr_cell_fall_mu : 0.1596161207;
        racorr_cell_fall_sigma : 0.01421249936;
        racorr_fall_transition_t0 : 34.21577323;
        racorr_fall_transition_a : 4.229279639;
        racorr_fall_transition_mu : 0.4115686789;
        racorr_fall_transition_sigma : 0.01437119537;
        cell_rise (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "7.08074, 10.5853, 17.4213, 30.9086, 58.066, 112.48, 221.023", \
            "8.03526, 11.5582, 18.4967, 32.1826, 59.3122, 113.601, 222.153", \
            "10.0394, 13.6186, 20.6176, 34.5152, 61.7786, 115.849, 223.917", \
            "12.539, 17.4678, 24.9999, 39.0732, 66.3671, 120.527, 227.883", \
            "14.9945, 21.7012, 32.0128, 47.4127, 74.7686, 129.514, 238.457", \
            "16.9156, 25.949, 39.9912, 61.185, 91.798, 147.084, 257.765", \
            "16.6379, 28.9277, 47.9144, 76.8339, 119.764, 182.674, 295.276", \
            "10.2455, 27.3182, 53.3041, 92.544, 152.592, 241.499, 371.223" \
          );
        }
        rise_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "10.7286, 18.4989, 34.028, 65.0797, 127.198, 251.432, 499.828", \
            "11.4846, 18.955, 34.4386, 65.4406, 127.653, 251.884, 499.842", \
            "13.8794, 20.7835, 35.4586, 65.7946, 128.142, 252.306, 499.841", \
            "19.6469, 25.6683, 39.1522, 67.7895, 128.767, 252.804, 499.83", \
            "27.7013, 35.7641, 48.6232, 75.8035, 134.214, 256.398, 504.797", \
            "40.3127, 51.2468, 68.4696, 95.5476, 150.263, 267.013, 510.811", \
            "61.1134, 75.8636, 99.3154, 135.769, 189.639, 298.803, 531.386", \
            "96.6382, 116.896, 148.893, 198.904, 269.093, 376.74, 593.685" \
          );
        }
        cell_fall (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "5.90915, 8.61499, 13.9047, 24.3606, 45.4653, 87.784, 172.174", \
            "6.85138, 9.59575, 14.9872, 25.6341, 46.6883, 88.8857, 173.323", \
            "8.55219, 11.6219, 17.1182, 28.0005, 49.162, 91.1326, 175.139", \
            "10.3916, 14.8218, 21.4628, 32.6301, 53.7973, 95.8339, 179.152", \
            "11.8275, 17.9389, 27.155, 40.7136, 62.0179, 104.5, 189.019", \
            "11.7264, 20.1341, 32.8549, 51.6653, 78.2851, 121.541, 207.514", \
            "7.4169, 18.9338, 36.4218, 62.3959, 100.349, 155.261, 243.745", \
            "-6.88976, 8.86317, 32.7771, 68.4546, 123.041, 201.992, 315.651" \
          );
        }
        fall_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "7.78182, 13.3889, 24.5892, 46.9461, 91.7596, 181.42, 360.686", \
            "8.57905, 13.8988, 24.9678, 47.3689, 92.3333, 181.922, 360.768", \
            "10.9758, 15.7898, 26.1983, 47.8946, 92.8561, 182.549, 360.7", \
            "16.2364, 20.8274, 30.128, 50.3861, 93.8645, 183.049, 360.744", \
            "23.8447, 29.9213, 39.7634, 58.4742, 99.6541, 186.812, 366.311", \
            "36.5323, 44.7473, 57.7472, 78.5222, 116.318, 198.842, 374.077", \
            "57.8143, 69.6252, 87.5431, 115.349, 156.727, 232.778, 398.655", \
            "94.2243, 111.818, 137.967, 176.913, 230.367, 314.217, 467.797" \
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
        racorr_cell_rise_t0 : -61.74421329;
        racorr_cell_rise_a : 106.4229012;
        racorr_cell_rise_mu : -0.1627472868;
        racorr_cell_rise_sigma : 0.01393042481;
        racorr_rise_transition_t0 : 15.29873781;
        racorr_rise_transition_a : 12.69680675;
        racorr_rise_transition_mu : 0.3200669777;
        racorr_rise_transition_sigma : 0.01650022458;
        racorr_cell_fall_t0 : -26.12492873;
        racorr_cell_fall_a : 57.29418534;
        racorr_cell_fall_mu : 0.04088413991;
        racorr_cell_fall_sigma : 0.01377246991;
        racorr_fall_transition_t0 : 18.14320184;
        racorr_fall_transition_a : 6.348644382;
        racorr_fall_transition_mu : 0.3673972429;
        racorr_fall_transition_sigma : 0.01660612668;
        cell_rise (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "15.9334, 18.902, 24.3061, 34.6493, 54.8448, 95.375, 175.984", \
            "16.6949, 19.71, 25.1893, 35.6453, 55.8423, 96.264, 176.942", \
            "18.3077, 21.3804, 26.9523, 37.5781, 57.8242, 97.9244, 177.849", \
            "21.0592, 24.2759, 29.9841, 40.7788, 61.0338, 101.091, 180.457", \
            "23.01, 26.428, 32.2823, 43.1353, 63.458, 103.952, 184.31", \
            "22.771, 26.5628, 32.6804, 43.556, 64.2694, 105.152, 186.525", \
            "16.0853, 20.5315, 27.3044, 38.5568, 60.3968, 102.422, 185.15", \
            "-6.43702, -1.09197, 6.84021, 19.0963, 44.2421, 89.7023, 175.94" \
          );
        }
        rise_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.7391, 17.1058, 28.111, 50.3758, 95.7351, 186.746, 368.895", \
            "11.9013, 17.2661, 28.2386, 50.4056, 95.7616, 186.792, 368.923", \
            "12.0993, 17.4605, 28.3848, 50.4436, 95.7884, 186.833, 368.841", \
            "12.9566, 18.1433, 28.8372, 50.6232, 95.9063, 186.887, 368.881", \
            "14.7132, 19.7532, 30.2355, 51.9737, 97.0941, 187.894, 369.128", \
            "17.6568, 22.46, 32.5778, 54.033, 98.7604, 189.216, 369.603", \
            "22.4148, 27.2052, 36.919, 57.7619, 101.738, 191.331, 370.457", \
            "29.876, 35.059, 44.6849, 64.933, 107.741, 196.008, 373.227" \
          );
        }
        cell_fall (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "17.2048, 19.8745, 24.4413, 32.7207, 48.467, 80.0246, 143.134", \
            "18.0553, 20.7614, 25.3935, 33.7715, 49.5232, 81.0517, 144.249", \
            "19.8812, 22.6345, 27.352, 35.8874, 51.7692, 83.1913, 145.782", \
            "23.4526, 26.2865, 31.1015, 39.7557, 55.5567, 86.7854, 148.761", \
            "26.6176, 29.7197, 34.8107, 43.6703, 59.567, 91.1086, 153.653", \
            "28.4109, 31.8655, 37.3397, 46.4761, 62.8146, 94.786, 158.235", \
            "25.8991, 29.8976, 36.0344, 45.7991, 63.2225, 96.0904, 160.754", \
            "11.9958, 16.8154, 24.0267, 35.0253, 55.5753, 91.3778, 158.815" \
          );
        }
        fall_transition (delay_template_8x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.3018, 14.241, 22.1388, 38.1157, 70.5597, 136.085, 267.461", \
            "10.5266, 14.4647, 22.3109, 38.1736, 70.6268, 136.083, 267.397", \
            "10.7822, 14.703, 22.5159, 38.1958, 70.6606, 136.175, 267.536", \
            "11.6874, 15.4276, 23.0053, 38.464, 70.8666, 136.3, 267.594", \
            "13.7166, 17.4302, 24.9148, 40.3325, 72.4163, 137.56, 267.87", \
            "16.5944, 20.3205, 27.7363, 43.1661, 74.851, 139.465, 268.9", \
            "21.0463, 24.9054, 32.3739, 47.6092, 78.4578, 142.218, 270.082", \
            "28.1345, 32.2813, 40.0078, 55.3577, 85.3869, 147.731, 273.461" \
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
