library (test_L_tt_0p70v_25c) {
  time_unit : "1ps";
  lu_table_template (delay_template_2x2) {
    variable_1 : input_net_transition;
    index_1 ("5, 10");
  }
  cell (NOR2xp33_ASAP7_75t_L) {
    area : 0.05;
    leakage_power () {
      value : 35.5;
      when : "(!A)";
    }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        timing_type : combinational;
        cell_rise (delay_template_2x2) {
          index_1 ("5, 10");
          index_2 ("0.72, 1.44");
          values ( \
            "6.7, 9.7", \
            "8.2, 11.2" \
          );
        }
        rise_transition (delay_template_2x2) {
          index_1 ("5, 10");
          index_2 ("0.72, 1.44");
          values ( \
            "6.7, 9.7", \
            "8.2, 11.2" \
          );
        }
        cell_fall (delay_template_2x2) {
          index_1 ("5, 10");
          index_2 ("0.72, 1.44");
          values ( \
            "6.7, 9.7", \
            "8.2, 11.2" \
          );
        }
        fall_transition (delay_template_2x2) {
          index_1 ("5, 10");
          index_2 ("0.72, 1.44");
          values ( \
            "6.7, 9.7", \
            "8.2, 11.2" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_type : combinational;
        cell_rise (delay_template_2x2) {
          index_1 ("5, 10");
          index_2 ("0.72, 1.44");
          values ( \
            "6.7, 9.7", \
            "8.2, 11.2" \
          );
        }
        rise_transition (delay_template_2x2) {
          index_1 ("5, 10");
          index_2 ("0.72, 1.44");
          values ( \
            "6.7, 9.7", \
            "8.2, 11.2" \
          );
        }
        cell_fall (delay_template_2x2) {
          index_1 ("5, 10");
          index_2 ("0.72, 1.44");
          values ( \
            "6.7, 9.7", \
            "8.2, 11.2" \
          );
        }
        fall_transition (delay_template_2x2) {
          index_1 ("5, 10");
          index_2 ("0.72, 1.44");
          values ( \
            "6.7, 9.7", \
            "8.2, 11.2" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
    }
    pin (B) {
      direction : input;
