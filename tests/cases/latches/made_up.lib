/* Two made-up cells with 2 by 2 tables, for interpolation by hand */
library (made_up) {
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.3");
    index_2 ("0.01, 0.05");
  }
  lu_table_template (clock_first) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.1, 0.3");
    index_2 ("0.1, 0.3");
  }
  lu_table_template (d_first) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.1, 0.3");
    index_2 ("0.1, 0.3");
  }
  cell (wplatch) {
    pin (D) {
      capacitance : 0.02;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (clock_first) {
          index_2 ("0.2, 0.4");
          values ("1, 2", "3, 4");
        }
        fall_constraint (clock_first) {
          values ("1, 2", "3, 4");
        }
      }
    }
    pin (CLK) {
      capacitance : 0.007;
    }
    pin (Q) {
      timing () {
        related_pin : "D";
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ("1, 2", "3, 6");
        }
        cell_fall (delay_2x2) {
          values ("2, 4", "6, 12");
        }
      }
    }
  }
  cell (sg13g2_dlhq_1) {
    pin (D) {
      timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
        rise_constraint (d_first) {
          index_1 ("0.2, 0.4");
          values ("1, 2", "5, 10");
        }
        fall_constraint (d_first) {
          values ("1, 2", "5, 10");
        }
      }
    }
  }
}
