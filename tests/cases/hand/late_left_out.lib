library (small_late) {
  delay_model : table_lookup;
  define (racorr_rise_transition_sigma, timing, float);
  capacitive_load_unit (1,ff);
  time_unit : "1ps";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 10;
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_fall : 90;
  slew_upper_threshold_pct_rise : 90;
  nom_voltage : 0.285;
  cell (NOR2xp33_ASAP7_75t_L) {
    pin (Y) {
      direction : output;
      function : "(!A * !B)";
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        rise_transition (delay_template_3x3) {
          index_1 ("320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44");
          values ( \
            "901, 902, 903", \
            "904, 905, 906", \
            "907, 908, 909" \
          );
        }
      }
    }
  }
}
