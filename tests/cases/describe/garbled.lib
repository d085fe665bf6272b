library (garbled) {
  time_unit : "1ns";
  cell (tiny_dfr) {
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin "CLK";
        timing_type : rising_edge;
      }
    }
  }
}
