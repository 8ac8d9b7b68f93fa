  cell (sg13g2_inv_1) {
    area : 5.4432;
    pin (Y) {
      direction : "output";
      function : "!(A)";
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00296021;
      rise_capacitance : 0.0030o999;
      fall_capacitance : 0.00291042;
    }
  }
