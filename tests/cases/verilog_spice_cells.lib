/* Converter test: Liberty pin directions */
library (test) {
  cell ("test_inv") {
    pin ("A") {
      direction : "input";
    }
    pin ("Y") {
      direction : "output";
      function : "!A";
    }
  }
  cell ("test_iso") {
    pin ("A") {
      direction : "input";
    }
    pin ("SLEEP") {
      direction : "input";
    }
    pin ("X") {
      direction : "output";
    }
  }
}
