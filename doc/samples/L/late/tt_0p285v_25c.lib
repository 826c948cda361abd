library (racorr_L_late_tt_0p285v_25c) {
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
  voltage_map (VDD, 0.285);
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
  nom_voltage : 0.285;
  operating_conditions (PVT_0P285V_25C) {
    process : 1;
    temperature : 25;
    voltage : 0.285;
  }
  default_operating_conditions : PVT_0P285V_25C;
  lu_table_template (delay_template_11x7_0) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
    index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
  }
  cell (NOR3xp33_ASAP7_75t_L) {
    area : 0.0729;
    cell_leakage_power : 72.0127;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 161.145;
      when : "(!A * !B * !C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 92.1801;
      when : "(A * !B * !C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 89.5071;
      when : "(!A * B * !C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 40.0959;
      when : "(A * B * !C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 88.0004;
      when : "(!A * !B * C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 39.9339;
      when : "(A * !B * C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 39.6099;
      when : "(!A * B * C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 25.629;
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
      capacitance : 0.431949;
      rise_capacitance : 0.431793;
      fall_capacitance : 0.432105;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.376635;
      rise_capacitance : 0.375147;
      fall_capacitance : 0.378123;
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.385926;
      rise_capacitance : 0.384716;
      fall_capacitance : 0.387137;
    }
  }
  cell (INVx1_ASAP7_75t_L) {
    area : 0.04374;
    cell_leakage_power : 86.4857;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 81.2125;
      when : "(!A)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 91.7589;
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
        racorr_cell_rise_t0 : 15.92611808;
        racorr_cell_rise_a : 15.59993426;
        racorr_cell_rise_mu : 0.2004824547;
        racorr_cell_rise_sigma : 0.01354877467;
        racorr_rise_transition_t0 : -77.62508507;
        racorr_rise_transition_a : 22.7765284;
        racorr_rise_transition_mu : 0.2031575616;
        racorr_rise_transition_sigma : 0.01360883268;
        racorr_cell_fall_t0 : 31.27424081;
        racorr_cell_fall_a : 11.07172938;
        racorr_cell_fall_mu : 0.2072761961;
        racorr_cell_fall_sigma : 0.01439910781;
        racorr_fall_transition_t0 : -56.66940333;
        racorr_fall_transition_a : 15.02083628;
        racorr_fall_transition_mu : 0.2109964743;
        racorr_fall_transition_sigma : 0.01443241975;
        cell_rise (delay_template_11x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "107.184, 167.243, 286.703, 526.125, 1005.6, 1963.72, 3879.49", \
            "109.221, 169.489, 289.264, 528.008, 1006.41, 1965.38, 3881.56", \
            "113.316, 173.916, 293.922, 533.185, 1010.95, 1966.93, 3884.91", \
            "121.739, 182.735, 303.161, 542.725, 1020.73, 1976.61, 3887.96", \
            "139.253, 200.613, 321.511, 561.533, 1040.08, 1995.68, 3907.87", \
            "175.637, 237.117, 358.415, 598.998, 1078.27, 2034.77, 3945.49", \
            "250.335, 311.613, 432.998, 674.027, 1153.95, 2111.58, 4024.56", \
            "401.883, 462.702, 583.772, 824.84, 1305.26, 2263.83, 4178.45", \
            "673.727, 763.844, 887.666, 1128.2, 1608.57, 2567.73, 4483.67", \
            "1112.47, 1279.57, 1482.73, 1737.62, 2217.12, 3176.07, 5092.72", \
            "1805.61, 2110.26, 2484.28, 2917.65, 3437.75, 4394.99, 6311.13" \
          );
        }
        rise_transition (delay_template_11x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "149.297, 258.757, 477.68, 915.526, 1791.21, 3542.59, 7045.35", \
            "149.297, 258.757, 477.68, 915.522, 1791.2, 3542.6, 7045.33", \
            "149.296, 258.758, 477.68, 915.522, 1791.22, 3542.59, 7045.36", \
            "149.297, 258.757, 477.68, 915.52, 1791.22, 3542.58, 7045.35", \
            "149.299, 258.761, 477.684, 915.526, 1791.22, 3542.59, 7045.31", \
            "145.935, 257.256, 477.684, 915.521, 1791.23, 3542.6, 7045.33", \
            "144.432, 253.368, 477.679, 915.518, 1791.21, 3542.57, 7045.36", \
            "192.926, 283.024, 481.254, 914.318, 1791.23, 3542.6, 7045.36", \
            "341.909, 384.387, 544.491, 932.616, 1791.28, 3542.61, 7045.32", \
            "645.573, 700.874, 785.821, 1068.77, 1811.35, 3524.16, 7045.43", \
            "1241.04, 1340.18, 1448.41, 1580.59, 2077.15, 3597.59, 7045.71" \
          );
        }
        cell_fall (delay_template_11x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "100.03, 155.453, 265.721, 486.903, 929.978, 1815.27, 3585.82", \
            "102.192, 157.801, 268.457, 488.889, 930.78, 1817.16, 3587.53", \
            "106.53, 162.447, 273.24, 494.256, 935.62, 1818.49, 3588.91", \
            "115.361, 171.675, 282.866, 504.128, 945.614, 1829.07, 3593.91", \
            "133.537, 190.282, 301.948, 523.621, 965.617, 1848.18, 3614.16", \
            "171.083, 228.068, 340.215, 562.462, 1005.16, 1888.59, 3653.23", \
            "248.093, 304.954, 417.332, 640.119, 1083.48, 1968.06, 3735.1", \
            "404.339, 460.797, 572.963, 795.965, 1239.95, 2125.51, 3894.16", \
            "690.011, 772.586, 886.486, 1109.13, 1553.3, 2439.61, 4209.67", \
            "1159.25, 1316.7, 1504.17, 1737.95, 2181.54, 3067.99, 4839", \
            "1913.4, 2208.36, 2562.93, 2964.41, 3441.06, 4326.43, 6097.47" \
          );
        }
        fall_transition (delay_template_11x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280, 2560, 5120");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "135.136, 234.262, 432.511, 829.006, 1622, 3207.96, 6379.92", \
            "135.138, 234.26, 432.508, 829.001, 1622, 3207.99, 6379.89", \
            "135.137, 234.259, 432.51, 829.002, 1622, 3207.99, 6379.93", \
            "135.139, 234.264, 432.512, 829.009, 1622, 3207.99, 6379.91", \
            "135.137, 234.261, 432.509, 829.01, 1622.01, 3207.99, 6379.93", \
            "120.043, 227.813, 432.508, 829.013, 1622.01, 3207.97, 6379.9", \
            "103.827, 208.964, 432.502, 829.015, 1622.01, 3207.98, 6379.94", \
            "175.85, 244.791, 376.777, 798.922, 1622.03, 3207.97, 6379.87", \
            "313.698, 353.837, 388.367, 734.616, 1622.07, 3208.05, 6379.9", \
            "606.315, 649.074, 722.172, 975.597, 1564.52, 3153.09, 6380.04", \
            "1186.67, 1268.68, 1349.36, 1437.45, 1721.06, 3108.97, 6380.17" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.521242;
      rise_capacitance : 0.521189;
      fall_capacitance : 0.521295;
    }
  }
  cell (NAND2xp5_ASAP7_75t_L) {
    area : 0.05832;
    cell_leakage_power : 79.8192;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 36.2889;
      when : "(!A * !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 81.1315;
      when : "(A * !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 79.5114;
      when : "(!A * B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 122.345;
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
      capacitance : 0.4016;
      rise_capacitance : 0.408463;
      fall_capacitance : 0.394737;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.436133;
      rise_capacitance : 0.436172;
      fall_capacitance : 0.436095;
    }
  }
  cell (NOR2xp33_ASAP7_75t_L) {
    area : 0.05832;
    cell_leakage_power : 50.4318;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 54.2713;
      when : "(!A * !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 59.5202;
      when : "(A * !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 61.3508;
      when : "(!A * B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 26.5848;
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
      capacitance : 0.279231;
      rise_capacitance : 0.278241;
      fall_capacitance : 0.28022;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.309629;
      rise_capacitance : 0.309589;
      fall_capacitance : 0.30967;
    }
  }
  cell (HB1xp67_ASAP7_75t_L) {
    area : 0.05832;
    cell_leakage_power : 86.4776;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 88.2596;
      when : "(!A)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 84.6956;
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
      capacitance : 0.282321;
      rise_capacitance : 0.282278;
      fall_capacitance : 0.282364;
    }
  }
}
