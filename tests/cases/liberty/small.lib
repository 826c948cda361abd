library (small) {
  nom_voltage : 0.7;
  capacitive_load_unit (1,ff);
  cell (INVx1_ASAP7_75t_L) {
    area : 0.04374;
    pin (A) {
      direction : input;
      capacitance : 0.5;
    }
    pin (Y) {
      direction : output;
      function : "(!A)";
    }
  }
}
