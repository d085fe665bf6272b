library (tiny) {
  cell (tiny_icg) {
    area : 8;
    clock_gating_integrated_cell : "latch_posedge";
    dont_use : true;
    statetable ("CLK GATE", "int_GATE") {
      table : "L L : - : L,\
               L H H : - : H,\
               H - : - : N";
    }
    leakage_power () {
      value : 50;
      when : "!GATE&!GCLK";
    }
    leakage_power () {
      value : 60;
      when : "(CLK & GATE) | GCLK";
    }
    pin (int_GATE) {
      direction : internal;
      internal_node : "int_GATE";
    }
    pin (GCLK) {
      clock_gate_out_pin : true;
      direction : output;
      state_function : "CLK * int_GATE";
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        cell_rise (delay_2x2) {
          values ("0.1, 0.2", "0.3, 0.4");
        }
      }
    }
    pin (CLK) {
      clock : true;
      clock_gate_clock_pin : true;
      direction : input;
    }
    pin (GATE) {
      clock_gate_enable_pin : "true";
      direction : input;
    }
  }
}
