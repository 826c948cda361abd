library (racorr_L_late_ff_0p77v_0c) {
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
        racorr_cell_rise_t0 : -141.7842951;
        racorr_cell_rise_a : 548.137734;
        racorr_cell_rise_mu : -2.122984103;
        racorr_cell_rise_sigma : 0.01504015717;
        racorr_rise_transition_t0 : 28.48867476;
        racorr_rise_transition_a : 0.3894436085;
        racorr_rise_transition_mu : 0.6385948147;
        racorr_rise_transition_sigma : 0.01277630794;
        racorr_cell_fall_t0 : -176.0104064;
        racorr_cell_fall_a : 634.6106113;
        racorr_cell_fall_mu : -2.138383119;
        racorr_cell_fall_sigma : 0.01175892843;
        racorr_fall_transition_t0 : 26.27291387;
        racorr_fall_transition_a : 0.6256084012;
        racorr_fall_transition_mu : 0.5664823492;
        racorr_fall_transition_sigma : 0.01343212804;
        cell_rise (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.57887, 7.00724, 9.77229, 15.1894, 26.075, 47.9722, 91.8922", \
            "7.12384, 8.54001, 11.2921, 16.7083, 27.4566, 49.134, 92.808", \
            "9.58696, 11.3563, 14.3892, 19.7454, 30.5721, 52.0592, 95.474", \
            "13.6001, 15.7204, 19.4481, 25.689, 36.7601, 58.3973, 101.834", \
            "20.4324, 23.0845, 27.7537, 35.6693, 49.1173, 71.2293, 114.38", \
            "32.3813, 35.817, 41.7506, 51.7107, 68.5447, 95.4724, 139.261", \
            "53.8719, 58.3875, 66.1813, 79.0115, 99.6267, 133.051, 186.247" \
          );
        }
        rise_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.0673, 10.031, 16.1137, 28.5572, 53.3029, 102.779, 201.748", \
            "7.97123, 10.7358, 16.4891, 28.4256, 52.8746, 102.396, 201.802", \
            "10.3173, 12.7953, 18.0752, 29.3023, 53.0852, 101.962, 201.776", \
            "14.0681, 17.0912, 22.4312, 32.6728, 55.3371, 103.048, 201.753", \
            "21.9886, 25.5332, 31.7706, 42.6463, 63.6531, 108.399, 201.626", \
            "36.4822, 40.4523, 47.6313, 60.0057, 82.9414, 124.242, 210.279", \
            "63.4415, 67.6177, 75.8449, 89.6853, 116.282, 160.378, 238.437" \
          );
        }
        cell_fall (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "4.78523, 6.18439, 8.88528, 14.2129, 24.9257, 46.572, 89.8123", \
            "5.4805, 7.03098, 9.76229, 15.113, 25.8057, 47.2268, 90.5836", \
            "6.5019, 8.24456, 11.3342, 16.8312, 27.5511, 48.8211, 91.4961", \
            "8.04224, 10.1376, 13.7182, 19.8692, 30.9761, 52.1855, 94.4633", \
            "9.93627, 12.6515, 17.2328, 24.7154, 37.345, 59.4713, 101.681", \
            "12.3655, 15.9234, 21.9375, 31.6506, 46.9614, 72.0991, 115.922", \
            "15.2245, 19.9555, 27.9699, 40.9326, 60.3676, 90.9, 140.645" \
          );
        }
        fall_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.97245, 8.8177, 14.6137, 26.5057, 50.143, 97.4797, 192.171", \
            "6.79829, 9.49684, 15.122, 26.5824, 49.9634, 97.2618, 192.095", \
            "8.75629, 11.4007, 16.5048, 27.3743, 50.4397, 97.2428, 192.153", \
            "12.2454, 14.8746, 20.0842, 30.1058, 52.2395, 98.3288, 192.299", \
            "19.9984, 22.5786, 27.7638, 38.0161, 59.0433, 102.875, 193.333", \
            "33.9438, 36.8456, 42.5461, 52.8942, 74.2423, 115.924, 200.224", \
            "59.4055, 62.5611, 69.1109, 80.7611, 102.833, 143.886, 222.963" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        racorr_cell_rise_t0 : -127.0596687;
        racorr_cell_rise_a : 465.6888945;
        racorr_cell_rise_mu : -1.905910383;
        racorr_cell_rise_sigma : 0.01517304157;
        racorr_rise_transition_t0 : 27.43062928;
        racorr_rise_transition_a : 0.4157029287;
        racorr_rise_transition_mu : 0.6201772052;
        racorr_rise_transition_sigma : 0.01422510609;
        racorr_cell_fall_t0 : -180.4165165;
        racorr_cell_fall_a : 741.2552618;
        racorr_cell_fall_mu : -2.512833519;
        racorr_cell_fall_sigma : 0.01268572753;
        racorr_fall_transition_t0 : 29.05595462;
        racorr_fall_transition_a : 0.39469197;
        racorr_fall_transition_mu : 0.5823164679;
        racorr_fall_transition_sigma : 0.0100076277;
        cell_rise (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "4.89011, 6.38594, 9.23335, 14.7463, 25.6535, 47.5836, 91.5068", \
            "6.30493, 7.87205, 10.6975, 16.2116, 27.0364, 48.7442, 92.4873", \
            "8.41004, 10.4087, 13.7079, 19.1719, 30.086, 51.6538, 95.1023", \
            "11.924, 14.3497, 18.4153, 24.982, 36.2266, 57.9124, 101.399", \
            "17.7846, 20.927, 26.1253, 34.5499, 48.3995, 70.7072, 113.882", \
            "27.8283, 32.0129, 38.8667, 49.7645, 67.3122, 94.7359, 138.698", \
            "45.5913, 51.2255, 60.4401, 74.9633, 97.0132, 131.532, 185.337" \
          );
        }
        rise_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.627, 8.56558, 14.6888, 27.1798, 51.887, 101.363, 200.313", \
            "6.64181, 9.31866, 15.0432, 26.9571, 51.4426, 100.898, 200.346", \
            "9.07618, 11.5466, 16.7091, 27.858, 51.5725, 100.438, 200.326", \
            "12.4789, 15.7379, 21.2324, 31.3104, 53.7938, 101.442, 200.27", \
            "19.7697, 23.5251, 30.0687, 41.211, 62.0799, 106.716, 200.021", \
            "33.0851, 37.4465, 45.1103, 57.8924, 81.0671, 122.388, 208.719", \
            "57.4087, 62.6263, 71.4721, 86.1023, 113.404, 158.483, 237.19" \
          );
        }
        cell_fall (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "4.7245, 6.16071, 8.91304, 14.3, 25.0507, 46.6375, 89.9526", \
            "5.83608, 7.46187, 10.2169, 15.5945, 26.265, 47.6923, 90.8231", \
            "7.25262, 9.32944, 12.7495, 18.2253, 28.9218, 50.2088, 93.0538", \
            "9.36305, 11.9204, 16.1815, 23.0292, 34.3094, 55.6446, 98.4066", \
            "12.3765, 15.6551, 21.1599, 30.0073, 44.3228, 66.7582, 109.339", \
            "16.7964, 21.0603, 28.2335, 39.7403, 58.025, 86.4605, 130.98", \
            "23.5829, 29.095, 38.4841, 53.6105, 76.7568, 112.95, 169.007" \
          );
        }
        fall_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.99696, 8.77791, 14.5592, 26.5078, 50.1455, 97.4842, 192.174", \
            "7.25234, 9.76642, 15.1615, 26.4357, 49.8061, 97.1127, 192.107", \
            "9.85393, 12.3276, 17.1915, 27.6457, 50.1407, 96.8097, 192.184", \
            "13.1361, 16.303, 22.0823, 31.5594, 52.8723, 98.1169, 192.189", \
            "20.3173, 23.8314, 30.2105, 41.4779, 62.2317, 104.47, 193.317", \
            "33.525, 37.8613, 45.209, 57.6524, 80.9971, 122.22, 204.111", \
            "58.0388, 63.2421, 72.0556, 86.8085, 112.711, 157.142, 235.757" \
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
        racorr_cell_rise_t0 : -96.01823836;
        racorr_cell_rise_a : 217.8833469;
        racorr_cell_rise_mu : -0.726755655;
        racorr_cell_rise_sigma : 0.01503837031;
        racorr_rise_transition_t0 : 15.51724338;
        racorr_rise_transition_a : 3.264367503;
        racorr_rise_transition_mu : 0.4545761663;
        racorr_rise_transition_sigma : 0.01641244883;
        racorr_cell_fall_t0 : -124.7176501;
        racorr_cell_fall_a : 320.9040669;
        racorr_cell_fall_mu : -1.056482215;
        racorr_cell_fall_sigma : 0.01421259361;
        racorr_fall_transition_t0 : 16.2983471;
        racorr_fall_transition_a : 1.647452751;
        racorr_fall_transition_mu : 0.502569956;
        racorr_fall_transition_sigma : 0.01635939786;
        cell_rise (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.1372, 12.7314, 15.6289, 21.0888, 32.0295, 54.0043, 98.0693", \
            "12.663, 14.2279, 17.114, 22.6002, 33.5372, 55.2379, 98.5132", \
            "15.3757, 16.9156, 19.7606, 25.2016, 36.0454, 57.5177, 100.25", \
            "19.3745, 20.857, 23.6598, 29.0763, 39.8489, 61.2727, 103.806", \
            "25.6368, 27.1395, 29.9479, 35.3276, 45.9372, 67.3355, 110.021", \
            "35.5935, 37.1775, 40.1212, 45.5803, 55.7991, 76.7994, 119.312", \
            "51.9508, 53.7098, 56.985, 62.8127, 72.2893, 92.6069, 134.384" \
          );
        }
        rise_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.52358, 9.38821, 15.2687, 27.3701, 51.7536, 100.853, 199.411", \
            "6.49069, 9.35323, 15.2275, 27.3367, 51.6909, 100.814, 199.37", \
            "6.82832, 9.61574, 15.3963, 27.4235, 51.7151, 100.809, 199.351", \
            "7.38076, 10.1372, 15.8822, 27.7807, 51.9174, 100.89, 199.397", \
            "8.54811, 11.2416, 16.6939, 28.2965, 52.216, 101.045, 199.582", \
            "10.5474, 13.2459, 18.4808, 29.5704, 52.9976, 101.503, 199.897", \
            "13.8334, 16.539, 21.7151, 32.3337, 55.2275, 103.049, 201.07" \
          );
        }
        cell_fall (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.4698, 13.0295, 15.7654, 20.7692, 30.6215, 50.3842, 90.0188", \
            "13.0704, 14.6044, 17.3287, 22.3527, 32.2181, 51.7743, 90.8021", \
            "16.1316, 17.6392, 20.3317, 25.3111, 35.0956, 54.4159, 92.9096", \
            "20.9074, 22.428, 25.1583, 30.177, 39.9258, 59.2184, 97.498", \
            "29.048, 30.6167, 33.4247, 38.4902, 48.184, 67.4908, 105.988", \
            "43.0045, 44.6723, 47.6644, 52.9272, 62.375, 81.3437, 119.68", \
            "67.5837, 69.4506, 72.8133, 78.5859, 87.661, 106.103, 143.73" \
          );
        }
        fall_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.02117, 8.44502, 13.3308, 23.3116, 43.5733, 84.5484, 167.012", \
            "5.98197, 8.40712, 13.2734, 23.2739, 43.5149, 84.5173, 167.002", \
            "6.30797, 8.66681, 13.4465, 23.3547, 43.5326, 84.467, 166.99", \
            "7.01773, 9.36424, 14.0898, 23.8433, 43.8082, 84.6235, 167.118", \
            "8.34577, 10.622, 15.1547, 24.531, 44.2538, 84.8526, 167.325", \
            "10.5534, 12.7642, 17.1156, 25.9965, 45.1993, 85.3791, 167.545", \
            "14.2864, 16.3981, 20.5777, 29.008, 47.6558, 87.0066, 168.648" \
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
