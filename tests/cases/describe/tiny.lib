/* Two small cells in the shape of the kit's, for tools/describe_cell.py */
library (tiny) {
  delay_model : table_lookup;
  time_unit : "1ns";
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.5");
    index_2 ("0.001, 0.01");
  }
  cell (tiny_dfr) {
    area : 12.5;
    cell_footprint : "dfr";
    cell_leakage_power : 100.5;
    leakage_power () {
      value : 90;
      when : "!CLK&!D&!RESET_B&!Q";
    }
    leakage_power () {
      value : 111;
      when : "CLK&D&RESET_B*Q";
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        sdf_edges : start_edge;
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_2x2) {
          index_1 ("0.1, 0.5");
          index_2 ("0.001, 0.01");
          values ("0.1, 0.2", \
                  "0.3, 0.4");
        }
        cell_fall (delay_2x2) {
          values ("0.1, 0.2", "0.3, 0.4");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay_2x2) {
          values ("0.1, 0.2", "0.3, 0.4");
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        rise_power (scalar) {
          values ("0");
        }
        fall_power (delay_2x2) {
          values ("0.1, 0.2", "0.3, 0.4");
        }
      }
    }
    pin (CLK) {
      clock : true;
      direction : input;
      capacitance : 0.002;
      rise_capacitance_range (0.001, 0.003);
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (scalar) {
          values ("0.05");
        }
      }
    }
    pin (D) {
      direction : input;
      nextstate_type : "data";
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        sdf_cond : "RESET_B == 1'b1";
        when : "RESET_B";
        rise_constraint (scalar) {
          values ("0.02");
        }
      }
      internal_power () {
        when : "(!CLK * RESET_B)";
        rise_power (scalar) {
          values ("0.001");
        }
      }
    }
    pin (RESET_B) {
      direction : input;
    }
    ff (IQ,IQN) {
      clear : "!RESET_B";
      clocked_on : "CLK";
      next_state : "D";
    }
  }
  cell (tiny_icg) {
    area : 8;
    clock_gating_integrated_cell : "latch_posedge";
    dont_use : true;
    statetable ("CLK GATE", "int_GATE") {
      table : "L L : - : L,\
               L H : - : H,\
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
