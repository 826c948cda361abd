library (racorr_R_late_tt_0p70v_25c) {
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
  lu_table_template (delay_template_9x7_0) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
    index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
  }
  lu_table_template (delay_template_7x7_1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
  }
  cell (INVx1_ASAP7_75t_R) {
    area : 0.04374;
    cell_leakage_power : 36.6072;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 35.493;
      when : "(!A)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 37.7213;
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
      capacitance : 0.614929;
      rise_capacitance : 0.614851;
      fall_capacitance : 0.615007;
    }
  }
  cell (NAND2xp5_ASAP7_75t_R) {
    area : 0.05832;
    cell_leakage_power : 35.0155;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 21.8051;
      when : "(!A * !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 35.1747;
      when : "(A * !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 32.7873;
      when : "(!A * B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 50.2951;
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
      capacitance : 0.482258;
      rise_capacitance : 0.488466;
      fall_capacitance : 0.47605;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.514579;
      rise_capacitance : 0.514366;
      fall_capacitance : 0.514791;
    }
  }
  cell (NOR2xp33_ASAP7_75t_R) {
    area : 0.05832;
    cell_leakage_power : 20.3926;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 23.9538;
      when : "(!A * !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 24.113;
      when : "(A * !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 25.4659;
      when : "(!A * B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 8.03766;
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
        racorr_cell_rise_t0 : -557.3002098;
        racorr_cell_rise_a : 2355.124429;
        racorr_cell_rise_mu : -2.935707339;
        racorr_cell_rise_sigma : 0.01064051677;
        racorr_rise_transition_t0 : 36.41791817;
        racorr_rise_transition_a : 2.700669359;
        racorr_rise_transition_mu : 0.5046290715;
        racorr_rise_transition_sigma : 0.01078272717;
        racorr_cell_fall_t0 : -503.8724876;
        racorr_cell_fall_a : 2470.075053;
        racorr_cell_fall_mu : -3.430450344;
        racorr_cell_fall_sigma : 0.01893049725;
        racorr_fall_transition_t0 : 42.176986;
        racorr_fall_transition_a : 0.3117833312;
        racorr_fall_transition_mu : 0.5981008315;
        racorr_fall_transition_sigma : 0.01538803211;
        cell_rise (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.3725, 16.2339, 25.8543, 45.0071, 83.3601, 160.479, 314.583", \
            "12.7988, 17.6638, 27.323, 46.513, 84.8309, 161.306, 315.582", \
            "15.5539, 20.3696, 30.0013, 49.2377, 87.6235, 164.084, 318.76", \
            "20.6634, 25.855, 35.3641, 54.47, 92.8335, 169.437, 322.405", \
            "28.5386, 35.2579, 46.2138, 65.2821, 103.366, 179.94, 333.269", \
            "39.8271, 49.4319, 64.076, 86.7505, 125.075, 201.01, 354.067", \
            "55.9918, 69.8744, 90.8789, 121.569, 167.873, 244.64, 396.459", \
            "81.4013, 100.23, 129.762, 173.492, 236.49, 329.891, 483.798", \
            "123.119, 148.261, 188.285, 249.574, 339.186, 466.427, 654.442" \
          );
        }
        rise_transition (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "16.2212, 26.2591, 46.3461, 86.509, 166.87, 327.578, 648.958", \
            "16.2401, 26.2635, 46.3455, 86.5253, 166.851, 327.569, 648.993", \
            "17.0685, 26.7195, 46.4151, 86.527, 166.872, 327.549, 648.943", \
            "19.8442, 28.9042, 47.8581, 86.9849, 166.875, 327.578, 648.965", \
            "26.4124, 35.5616, 52.9841, 90.3277, 168.095, 327.585, 648.905", \
            "38.2153, 48.3608, 66.5089, 101.135, 175.334, 330.42, 649.059", \
            "59.6511, 71.9392, 92.5603, 129.089, 198.426, 345.521, 654.917", \
            "93.9364, 111.481, 138.532, 181.231, 254.27, 391.544, 685.82", \
            "144.579, 171.717, 212.222, 270.547, 358.023, 504.573, 780.734" \
          );
        }
        cell_fall (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.8771, 16.3961, 25.2679, 42.8395, 78.1248, 149.207, 291.146", \
            "13.5823, 18.1426, 27.0841, 44.7565, 79.8408, 150.402, 292.456", \
            "17.089, 21.6775, 30.681, 48.4614, 83.7416, 153.895, 294.972", \
            "24.2365, 28.8723, 37.9046, 55.7626, 91.208, 161.694, 301.998", \
            "36.238, 42.6158, 52.4805, 70.3685, 105.92, 176.69, 317.586", \
            "54.9682, 64.3661, 78.6898, 99.6789, 135.291, 206.229, 347.63", \
            "84.5407, 98.4128, 119.595, 150.344, 193.954, 265.138, 406.834", \
            "132.541, 152.618, 183.724, 229.261, 293.338, 382.348, 524.796", \
            "213.882, 242.101, 286.709, 353.411, 448.315, 579.157, 759.125" \
          );
        }
        fall_transition (delay_template_9x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "15.3027, 23.9823, 41.3384, 76.032, 145.419, 284.132, 561.512", \
            "15.3041, 23.9781, 41.3346, 76.0403, 145.429, 284.117, 561.574", \
            "15.9275, 24.2053, 41.3357, 76.0425, 145.426, 284.166, 561.512", \
            "18.8573, 26.3492, 42.4258, 76.1334, 145.415, 284.127, 561.572", \
            "26.7615, 33.4481, 47.771, 79.1155, 145.914, 284.18, 561.543", \
            "40.0513, 48.8832, 62.9802, 90.7171, 152.6, 285.412, 561.609", \
            "61.1865, 73.7141, 92.9099, 122.278, 176.983, 299.672, 564.623", \
            "93.731, 112.61, 140.37, 180.741, 240.799, 349.22, 593.635", \
            "143.179, 172.297, 214.391, 273.229, 356.303, 477.773, 694.149" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.326943;
      rise_capacitance : 0.326384;
      fall_capacitance : 0.327501;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.356496;
      rise_capacitance : 0.356509;
      fall_capacitance : 0.356484;
    }
  }
  cell (HB1xp67_ASAP7_75t_R) {
    area : 0.05832;
    cell_leakage_power : 37.0846;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 37.8805;
      when : "(!A)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 36.2888;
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
        racorr_cell_rise_t0 : -0.6693273994;
        racorr_cell_rise_a : 18.73933523;
        racorr_cell_rise_mu : 0.2432944546;
        racorr_cell_rise_sigma : 0.01114746893;
        racorr_rise_transition_t0 : 8.054937626;
        racorr_rise_transition_a : 4.099015313;
        racorr_rise_transition_mu : 0.4362303477;
        racorr_rise_transition_sigma : 0.01220357356;
        racorr_cell_fall_t0 : 5.65377409;
        racorr_cell_fall_a : 13.15330276;
        racorr_cell_fall_mu : 0.3266466908;
        racorr_cell_fall_sigma : 0.01110236205;
        racorr_fall_transition_t0 : 7.545320951;
        racorr_fall_transition_a : 3.146191838;
        racorr_fall_transition_mu : 0.4387619195;
        racorr_fall_transition_sigma : 0.01200378682;
        cell_rise (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "18.3231, 21.0402, 26.0504, 35.7469, 55.3568, 95.1801, 174.834", \
            "19.9961, 22.712, 27.7178, 37.4077, 56.8669, 96.3626, 175.958", \
            "23.4355, 26.1254, 31.1042, 40.8056, 60.3297, 99.4184, 177.941", \
            "30.3815, 33.0381, 37.9301, 47.4246, 66.4939, 105.14, 183.249", \
            "42.2278, 44.9672, 49.8697, 59.193, 77.8543, 115.938, 193.737", \
            "60.5909, 63.5555, 68.5632, 77.7554, 96.0587, 133.112, 209.185", \
            "88.9205, 92.4376, 97.9022, 107.199, 125.089, 161.209, 235.163" \
          );
        }
        rise_transition (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.6414, 15.7272, 26.0659, 47.063, 89.3215, 174.285, 344.354", \
            "10.6487, 15.7343, 26.0758, 47.0644, 89.357, 174.243, 344.365", \
            "10.6781, 15.7557, 26.0996, 47.0374, 89.3258, 174.26, 344.31", \
            "11.0687, 16.0617, 26.2853, 47.1778, 89.4071, 174.345, 344.252", \
            "12.2706, 17.0963, 27.1281, 47.7575, 89.7259, 174.42, 344.37", \
            "14.4984, 18.8615, 28.4141, 48.6607, 90.4046, 174.898, 344.741", \
            "19.2152, 22.904, 31.1656, 50.3702, 91.5546, 175.688, 345.232" \
          );
        }
        cell_fall (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "19.7396, 22.2901, 26.7318, 34.9365, 51.3398, 84.8051, 152.083", \
            "21.3914, 23.945, 28.3915, 36.6163, 52.864, 86.0136, 153.319", \
            "24.853, 27.3928, 31.8347, 40.0759, 56.4487, 89.4929, 156.11", \
            "31.9606, 34.4886, 38.9079, 47.099, 63.2228, 95.8329, 161.274", \
            "44.4798, 47.146, 51.6553, 59.7432, 75.5346, 107.624, 172.859", \
            "63.4264, 66.3987, 71.215, 79.4461, 95.0656, 126.335, 190.531", \
            "91.8598, 95.3951, 100.844, 109.543, 125.076, 155.61, 217.985" \
          );
        }
        fall_transition (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.60766, 13.5379, 21.4983, 37.6333, 70.3469, 136.191, 268.412", \
            "9.62139, 13.54, 21.5155, 37.6145, 70.3331, 136.231, 268.436", \
            "9.65691, 13.5878, 21.5143, 37.6264, 70.3181, 136.168, 268.383", \
            "9.86765, 13.7712, 21.6836, 37.7639, 70.37, 136.288, 268.506", \
            "11.411, 15.1829, 22.8327, 38.579, 70.9335, 136.477, 268.593", \
            "14.0611, 17.5101, 24.6721, 40.0277, 72.0349, 137.28, 269.049", \
            "19.2507, 22.3697, 28.6632, 42.6847, 73.918, 138.581, 269.883" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.313458;
      rise_capacitance : 0.313664;
      fall_capacitance : 0.313251;
    }
  }
}
