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
  lu_table_template (delay_template_8x7_0) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
    index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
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
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        racorr_cell_rise_t0 : 17.26126965;
        racorr_cell_rise_a : 19.67230912;
        racorr_cell_rise_mu : 0.27495587;
        racorr_cell_rise_sigma : 0.01053504112;
        racorr_rise_transition_t0 : 30.8686982;
        racorr_rise_transition_a : 5.393461167;
        racorr_rise_transition_mu : 0.4793036704;
        racorr_rise_transition_sigma : 0.01054529396;
        racorr_cell_fall_t0 : 13.49918203;
        racorr_cell_fall_a : 21.93260585;
        racorr_cell_fall_mu : 0.220915425;
        racorr_cell_fall_sigma : 0.01122314405;
        racorr_fall_transition_t0 : 30.14108162;
        racorr_fall_transition_a : 2.734467209;
        racorr_fall_transition_mu : 0.5013863153;
        racorr_fall_transition_sigma : 0.01122071962;
        cell_rise (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "7.38669, 10.7123, 17.1688, 29.9432, 55.4787, 107.062, 210.461", \
            "9.16778, 12.4894, 18.9553, 31.6734, 56.9399, 107.968, 211.355", \
            "12.6688, 16.1156, 22.5433, 35.2038, 60.5946, 111.221, 213.746", \
            "17.8845, 22.6942, 29.7371, 42.2622, 67.9304, 118.924, 220.882", \
            "25.6748, 32.7439, 42.9209, 57.3879, 83.1163, 134, 235.171", \
            "37.058, 47.3751, 62.3541, 83.332, 113.271, 163.849, 264.076", \
            "54.223, 68.8537, 90.5924, 121.446, 163.88, 222.662, 321.4", \
            "81.363, 101.52, 132.123, 176.755, 236.935, 319.582, 433.669" \
          );
        }
        rise_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "9.63703, 16.5867, 30.5031, 58.3377, 113.984, 225.274, 447.889", \
            "9.8891, 16.4365, 30.15, 58.0767, 113.659, 224.933, 447.933", \
            "11.6631, 17.5877, 30.4855, 57.8668, 113.289, 224.644, 447.852", \
            "16.3168, 21.6994, 33.4458, 59.3964, 113.277, 224.282, 447.895", \
            "24.4591, 31.7396, 42.9715, 66.1523, 116.314, 223.047, 443.707", \
            "36.918, 47.2043, 62.3453, 84.9971, 130.037, 229.228, 440.863", \
            "55.8181, 70.5589, 91.9669, 122.321, 167.61, 256.747, 453.376", \
            "85.2622, 105.841, 136.15, 178.799, 240.979, 331.362, 507.493" \
          );
        }
        cell_fall (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "6.60988, 9.40147, 14.814, 25.5334, 46.9957, 90.4474, 177.602", \
            "8.38751, 11.1885, 16.6137, 27.2768, 48.4958, 91.4145, 178.486", \
            "11.6669, 14.7965, 20.1893, 30.7869, 52.1325, 94.6492, 180.888", \
            "16.4703, 20.8443, 27.2735, 37.74, 59.3749, 102.261, 187.881", \
            "23.6835, 30.047, 39.3181, 52.5587, 74.465, 117.313, 202.39", \
            "34.4211, 43.6531, 57.1758, 76.3343, 103.958, 147.021, 231.341", \
            "50.7807, 64.008, 83.6055, 111.57, 150.368, 204.5, 288.405", \
            "76.5444, 95.2825, 123.315, 163.848, 217.932, 293.198, 397.87" \
          );
        }
        fall_transition (delay_template_8x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "7.49731, 12.8841, 23.6873, 45.305, 88.5338, 175.077, 348.132", \
            "7.89895, 12.8835, 23.3894, 45.0131, 88.186, 174.633, 348.239", \
            "9.7124, 14.1783, 23.9849, 44.854, 87.7798, 174.345, 348.123", \
            "13.6877, 18.3123, 27.123, 46.7185, 87.9018, 173.882, 348.16", \
            "20.4836, 26.5601, 36.2313, 53.713, 91.6595, 173.262, 343.85", \
            "31.3431, 39.6368, 52.2371, 71.6858, 105.802, 180.773, 342.182", \
            "48.6852, 60.3266, 77.5284, 102.85, 141.462, 209.077, 356.897", \
            "76.5717, 93.1315, 117.159, 151.706, 202.737, 279.342, 412.904" \
          );
        }
      }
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
        racorr_cell_rise_t0 : -80.49280608;
        racorr_cell_rise_a : 149.865077;
        racorr_cell_rise_mu : -0.3141508081;
        racorr_cell_rise_sigma : 0.01134811223;
        racorr_rise_transition_t0 : 13.23035124;
        racorr_rise_transition_a : 8.273719253;
        racorr_rise_transition_mu : 0.4174640841;
        racorr_rise_transition_sigma : 0.01292292543;
        racorr_cell_fall_t0 : -28.93629037;
        racorr_cell_fall_a : 65.45787865;
        racorr_cell_fall_mu : 0.01808658024;
        racorr_cell_fall_sigma : 0.01132984523;
        racorr_fall_transition_t0 : 16.69090929;
        racorr_fall_transition_a : 4.033386635;
        racorr_fall_transition_mu : 0.469281749;
        racorr_fall_transition_sigma : 0.0131506153;
        cell_rise (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "18.3221, 21.0961, 26.1425, 35.7494, 55.3985, 95.2046, 174.849", \
            "20.0772, 22.8224, 27.8422, 37.4272, 56.963, 96.2893, 175.567", \
            "23.7154, 26.4124, 31.4043, 40.997, 60.6192, 99.3708, 177.11", \
            "30.3814, 33.0413, 37.9555, 47.4141, 67.0931, 105.822, 183.493", \
            "41.8532, 44.5907, 49.6055, 59.2191, 78.9291, 117.771, 194.903", \
            "59.9335, 62.8319, 67.9226, 77.4937, 96.6913, 135.001, 211.268", \
            "88.9316, 92.1979, 97.6053, 107.224, 124.727, 161.165, 235.177" \
          );
        }
        rise_transition (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.6423, 15.6927, 25.9814, 47.0596, 89.2722, 174.168, 344.385", \
            "10.5893, 15.6369, 25.9523, 47.0406, 89.1946, 174.146, 344.316", \
            "10.5744, 15.6096, 25.9294, 46.9983, 89.2075, 174.097, 344.308", \
            "11.108, 16.0176, 26.1801, 47.1714, 89.285, 174.124, 344.273", \
            "12.4468, 17.1324, 27.0257, 47.5421, 89.3303, 173.945, 344.263", \
            "14.9494, 19.3145, 28.4847, 48.4802, 89.7038, 174.116, 344.71", \
            "19.2362, 23.3875, 31.8304, 50.5245, 90.7725, 174.685, 345.243" \
          );
        }
        cell_fall (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "19.739, 22.2965, 26.7523, 34.9372, 51.4776, 84.9598, 152.094", \
            "21.4185, 23.9592, 28.4085, 36.5818, 53.0062, 86.1302, 152.989", \
            "25.0136, 27.5366, 31.9875, 40.2163, 56.8559, 89.6635, 155.436", \
            "31.9496, 34.4812, 38.9235, 47.0908, 63.7456, 96.431, 161.41", \
            "44.1612, 46.8899, 51.553, 59.9578, 76.6661, 109.381, 174.328", \
            "62.8125, 65.8003, 70.7419, 79.3189, 95.7362, 128.063, 192.267", \
            "91.8643, 95.2193, 100.627, 109.568, 124.815, 155.559, 217.99" \
          );
        }
        fall_transition (delay_template_7x7_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.60601, 13.5777, 21.5161, 37.6459, 70.2247, 136.081, 268.417", \
            "9.53031, 13.4938, 21.4596, 37.6557, 70.1878, 135.996, 268.394", \
            "9.47627, 13.4226, 21.4075, 37.6532, 70.2016, 136.051, 268.497", \
            "9.8966, 13.7657, 21.565, 37.7787, 70.3558, 136.142, 268.528", \
            "11.6865, 15.46, 22.9327, 38.4897, 70.433, 135.874, 268.4", \
            "14.7145, 18.2532, 25.2448, 39.9565, 71.2853, 136.341, 269.183", \
            "19.3339, 22.8985, 29.4253, 42.8973, 73.0736, 137.204, 269.894" \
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
