library (tiny) {
  cell (cellx) {
    leakage_power () {
      when : "D";
      value : 0.5;
    }
    pin (D) {
      capacitance : 0.0018;
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (t2) {
          values ("3.0, 1.0", "-4.0, 12.0");
        }
      }
    }
    pin (Q) {
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (t2) {
          values ("3.0, 8.0", "6.0, 10.0");
        }
      }
    }
  }
}
