library (small_grid) {
  delay_model : table_lookup;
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
  nom_voltage : 0.7;
  cell (NOR2xp33_ASAP7_75t_R) {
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
            "900, 901, 902", \
            "910, 911, 912", \
            "920, 921, 922" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "100, 101, 102, 103, 104, 105, 106", \
            "110, 111, 112, 113, 114, 115, 116", \
            "120, 121, 122, 123, 124, 125, 126", \
            "130, 131, 132, 133, 134, 135, 136", \
            "140, 141, 142, 143, 144, 145, 146", \
            "150, 151, 152, 153, 154, 155, 156", \
            "160, 161, 162, 163, 164, 165, 166", \
            "170, 171, 172, 173, 174, 175, 176", \
            "180, 181, 182, 183, 184, 185, 186" \
          );
        }
        rise_transition (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "200, 201, 202, 203, 204, 205, 206", \
            "210, 211, 212, 213, 214, 215, 216", \
            "220, 221, 222, 223, 224, 225, 226", \
            "230, 231, 232, 233, 234, 235, 236", \
            "240, 241, 242, 243, 244, 245, 246", \
            "250, 251, 252, 253, 254, 255, 256", \
            "260, 261, 262, 263, 264, 265, 266", \
            "270, 271, 272, 273, 274, 275, 276", \
            "280, 281, 282, 283, 284, 285, 286" \
          );
        }
        cell_fall (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "300, 301, 302, 303, 304, 305, 306", \
            "310, 311, 312, 313, 314, 315, 316", \
            "320, 321, 322, 323, 324, 325, 326", \
            "330, 331, 332, 333, 334, 335, 336", \
            "340, 341, 342, 343, 344, 345, 346", \
            "350, 351, 352, 353, 354, 355, 356", \
            "360, 361, 362, 363, 364, 365, 366", \
            "370, 371, 372, 373, 374, 375, 376", \
            "380, 381, 382, 383, 384, 385, 386" \
          );
        }
        fall_transition (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "400, 401, 402, 403, 404, 405, 406", \
            "410, 411, 412, 413, 414, 415, 416", \
            "420, 421, 422, 423, 424, 425, 426", \
            "430, 431, 432, 433, 434, 435, 436", \
            "440, 441, 442, 443, 444, 445, 446", \
            "450, 451, 452, 453, 454, 455, 456", \
            "460, 461, 462, 463, 464, 465, 466", \
            "470, 471, 472, 473, 474, 475, 476", \
            "480, 481, 482, 483, 484, 485, 486" \
          );
        }
      }
    }
  }
}
