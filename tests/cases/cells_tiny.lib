library (tiny) {
  cell (inv_a) {
    area : 1;
    pin (A) {
      direction : "input";
      capacitance : 0.002;
    }
    pin (Y) {
      direction : "output";
      function : "!A";
    }
  }
  cell (ff_a) {
    pin (CLK) {
      clock : true;
      direction : "input";
      capacitance : 0.003;
    }
    pin (D) {
      direction : "input";
      internal_power () {
        rise_power (scalar) { values ("0"); }
      }
      capacitance : 0.001;
    }
  }
}
