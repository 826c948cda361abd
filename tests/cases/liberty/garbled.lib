library (garbled) {
  nom_voltage : 0.7;
  cell (INVx1) {
    area (0.04374;
  }
}
