/* A latch whose constraints take Q's load, with round figures, for the tests of uttile.lookup. Every entry differs. */
library (cases) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  lu_table_template (setup_2x2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    variable_3 : related_out_total_output_net_capacitance;
    index_1 ("0.1, 0.5");
    index_2 ("0.2, 0.6");
    index_3 ("0.001, 0.201");
  }
  lu_table_template (hold_2x2) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.2, 0.6");
    index_2 ("0.1, 0.5");
  }
  lu_table_template (pulse_2x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_out_total_output_net_capacitance;
    index_1 ("0.2, 0.6");
    index_2 ("0.001, 0.101, 0.301");
  }
  cell (case_latch) {
    area : 12.5;
    latch (IQ,IQN) {
      data_in : "D";
      enable : "CLK";
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      max_capacitance : 0.301;
    }
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        related_output_pin : "Q";
        timing_type : setup_falling;
        rise_constraint (setup_2x2x2) {
          values ("1.0, 3.0", "1.2, 3.4", "1.8, 4.2", "2.4, 5.0");
        }
        fall_constraint (setup_2x2x2) {
          index_1 ("0.1, 0.5");
          index_2 ("0.2, 0.6");
          index_3 ("0.001, 0.201");
          values ("0.5, 0.7", "0.6, 0.9", "0.8, 1.1", "1.0, 1.6");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (hold_2x2) {
          values ("-0.1, -0.3", "-0.2, -0.6");
        }
        fall_constraint (hold_2x2) {
          values ("-0.15, -0.35", "-0.25, -0.65");
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      timing () {
        related_pin : "CLK";
        related_output_pin : "Q";
        timing_type : min_pulse_width;
        rise_constraint (pulse_2x3) {
          values ("0.1, 0.3, 0.9", "0.2, 0.5, 1.3");
        }
      }
    }
  }
  cell (case_plain) {
    area : 10.0;
    latch (IQ,IQN) {
      data_in : "D";
      enable : "CLK";
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      max_capacitance : 0.301;
    }
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (hold_2x2) {
          values ("0.31, 0.33", "0.32, 0.36");
        }
        fall_constraint (hold_2x2) {
          values ("0.41, 0.43", "0.42, 0.46");
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
    }
  }
}
