library (racorr_R_late_tt_0p335v_25c) {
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
  voltage_map (VDD, 0.335);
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
  nom_voltage : 0.335;
  operating_conditions (PVT_0P335V_25C) {
    process : 1;
    temperature : 25;
    voltage : 0.335;
  }
  default_operating_conditions : PVT_0P335V_25C;
  lu_table_template (delay_template_11x7_0) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
    index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
  }
  cell (INVx1_ASAP7_75t_R) {
    area : 0.04374;
    cell_leakage_power : 9.83547;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 8.26446;
      when : "(!A)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 11.4065;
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
        racorr_cell_rise_t0 : -5.92837652;
        racorr_cell_rise_a : 20.32788898;
        racorr_cell_rise_mu : 0.25619595;
        racorr_cell_rise_sigma : 0.01054130968;
        racorr_rise_transition_t0 : -123.183289;
        racorr_rise_transition_a : 30.84928166;
        racorr_rise_transition_mu : 0.2580142326;
        racorr_rise_transition_sigma : 0.01055961153;
        racorr_cell_fall_t0 : -5.270807098;
        racorr_cell_fall_a : 17.18790962;
        racorr_cell_fall_mu : 0.2660905609;
        racorr_cell_fall_sigma : 0.01121720352;
        racorr_fall_transition_t0 : -133.0896833;
        racorr_fall_transition_a : 26.13190412;
        racorr_fall_transition_mu : 0.2673077433;
        racorr_fall_transition_sigma : 0.01122740498;
        cell_rise (delay_template_11x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "125.923, 196.73, 337.761, 620.433, 1186.46, 2317.64, 4579.95", \
            "128.251, 199.18, 340.521, 622.336, 1187.29, 2319.36, 4581.68", \
            "132.877, 204.031, 345.477, 627.917, 1191.98, 2320.95, 4585.14", \
            "142.168, 213.632, 355.38, 637.979, 1202.37, 2331, 4588.23", \
            "160.984, 232.821, 374.929, 657.838, 1222.65, 2351.12, 4608.94", \
            "199.292, 271.455, 413.997, 697.38, 1262.76, 2391.77, 4648.53", \
            "277.23, 349.482, 492.375, 776.253, 1342.19, 2472.35, 4730.66", \
            "434.99, 507.014, 649.942, 934.186, 1500.71, 2631.82, 4891.87", \
            "743.8, 824.209, 966.714, 1250.89, 1817.79, 2949.61, 5211", \
            "1274.3, 1422.23, 1602.78, 1886.17, 2452.8, 3584.97, 5847.4", \
            "2152.95, 2434.34, 2770.27, 3158.6, 3725.1, 4856.64, 7119.38" \
          );
        }
        rise_transition (delay_template_11x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "174.255, 302.073, 557.71, 1068.98, 2091.53, 4136.62, 8226.79", \
            "174.256, 302.073, 557.706, 1068.98, 2091.52, 4136.61, 8226.79", \
            "174.255, 302.073, 557.71, 1068.98, 2091.52, 4136.59, 8226.76", \
            "174.256, 302.074, 557.711, 1068.98, 2091.52, 4136.61, 8226.73", \
            "174.257, 302.074, 557.712, 1068.98, 2091.53, 4136.6, 8226.77", \
            "174.329, 302.139, 557.713, 1068.98, 2091.52, 4136.61, 8226.76", \
            "174.353, 302.199, 557.719, 1068.99, 2091.54, 4136.63, 8226.77", \
            "165.653, 309.336, 557.849, 1069.12, 2091.55, 4136.64, 8226.81", \
            "302.84, 336.808, 589.675, 1072.34, 2091.55, 4136.65, 8226.81", \
            "572.37, 625.333, 692.473, 1157.67, 2104.17, 4136.7, 8226.78", \
            "1100.99, 1181.23, 1279.07, 1420.87, 2298.84, 4170.1, 8226.82" \
          );
        }
        cell_fall (delay_template_11x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "147.41, 229.835, 394.085, 723.277, 1382.37, 2699.64, 5334.14", \
            "149.732, 232.319, 396.968, 725.263, 1383.18, 2701.38, 5335.89", \
            "154.372, 237.253, 402, 731.017, 1388.92, 2702.93, 5339.39", \
            "163.735, 247.036, 412.14, 741.345, 1398.73, 2714.61, 5342.41", \
            "182.793, 266.616, 432.221, 761.753, 1419.61, 2734.01, 5364.74", \
            "221.846, 306.137, 472.344, 802.493, 1461.01, 2775.89, 5404.48", \
            "301.787, 386.218, 552.933, 883.76, 1542.96, 2859.18, 5489.4", \
            "464.169, 548.375, 715.198, 1046.57, 1706.58, 3023.96, 5656.03", \
            "791.089, 875.326, 1041.83, 1373.27, 2033.87, 3352.21, 5985.83", \
            "1384.9, 1522.02, 1697.9, 2028.88, 2689.48, 4008.47, 6643.48", \
            "2393.7, 2661.46, 2975.23, 3343.18, 4003.07, 5321.93, 7957.73" \
          );
        }
        fall_transition (delay_template_11x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "198.426, 344.039, 635.271, 1217.72, 2382.64, 4712.46, 9372.02", \
            "198.427, 344.041, 635.271, 1217.73, 2382.65, 4712.48, 9372.04", \
            "198.426, 344.039, 635.268, 1217.73, 2382.65, 4712.47, 9372.06", \
            "198.427, 344.041, 635.269, 1217.73, 2382.65, 4712.47, 9372.05", \
            "198.429, 344.043, 635.269, 1217.73, 2382.65, 4712.46, 9372.03", \
            "198.473, 344.083, 635.273, 1217.73, 2382.65, 4712.46, 9372.05", \
            "198.435, 344.117, 635.274, 1217.73, 2382.65, 4712.48, 9372.07", \
            "195.072, 344.932, 635.369, 1217.83, 2382.65, 4712.48, 9372.08", \
            "273.331, 317.258, 646.889, 1217.95, 2382.66, 4712.49, 9372.08", \
            "533.129, 571.864, 617.079, 1258.38, 2382.71, 4712.53, 9372.12", \
            "1040.07, 1103.59, 1174.05, 1285.13, 2486.67, 4713.63, 9372.18" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.512764;
      rise_capacitance : 0.512737;
      fall_capacitance : 0.512791;
    }
  }
  cell (NAND2xp5_ASAP7_75t_R) {
    area : 0.05832;
    cell_leakage_power : 8.79766;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 3.96085;
      when : "(!A * !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 8.15021;
      when : "(A * !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 7.84553;
      when : "(!A * B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 15.234;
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
      capacitance : 0.392464;
      rise_capacitance : 0.402304;
      fall_capacitance : 0.382624;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.429127;
      rise_capacitance : 0.429167;
      fall_capacitance : 0.429087;
    }
  }
  cell (NOR2xp33_ASAP7_75t_R) {
    area : 0.05832;
    cell_leakage_power : 5.9746;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 5.61755;
      when : "(!A * !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 7.40755;
      when : "(A * !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 7.71223;
      when : "(!A * B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 3.16106;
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
      capacitance : 0.270819;
      rise_capacitance : 0.270325;
      fall_capacitance : 0.271313;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.305221;
      rise_capacitance : 0.305122;
      fall_capacitance : 0.305319;
    }
  }
  cell (HB1xp67_ASAP7_75t_R) {
    area : 0.05832;
    cell_leakage_power : 9.82595;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 10.3591;
      when : "(!A)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 9.29276;
      when : "(A)";
      related_pg_pin : VDD;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "A";
      max_capacitance : 23.04;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.278121;
      rise_capacitance : 0.27808;
      fall_capacitance : 0.278161;
    }
  }
}
