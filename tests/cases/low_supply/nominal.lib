library (tiny) {
  cell (cellx) {
    leakage_power () {
      when : "D";
      value : 2.0;
    }
    pin (D) {
      capacitance : 0.002;
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (t2) {
          values ("0.1, 0.004", "-0.2, 0.3");
        }
      }
    }
    pin (Q) {
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (t2) {
          values ("0.1, 0.2", "0.3, 0.4");
        }
      }
    }
  }
}
