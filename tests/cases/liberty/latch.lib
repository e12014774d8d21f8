/* A latch with round figures, for the tests of uttile.compare. */
library (cases) {
  time_unit : "1ns";
  cell (case_latch) {
    area : 12.5;
    latch (IQ,IQN) {
      data_in : "D";
      enable : "G";
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "G";
        timing_type : rising_edge;
        cell_rise (delay) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.1, 0.2", \
            "0.3, 0.4" \
          );
        }
        cell_fall (delay) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.1, 0.2", "0.5, 0.6");
        }
      }
      internal_power () {
        related_pin : "G";
        rise_power (energy) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("1, 2", "3, 0.010");
        }
        fall_power (energy) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("1, 2", "3, 0.030");
        }
      }
    }
    pin (G) {
      direction : input;
      clock : true;
      internal_power () {
        rise_power (passive) {
          index_1 ("0.0186, 0.0966");
          values ("0.5, 0.004");
        }
        fall_power (passive) {
          index_1 ("0.0186, 0.0966");
          values ("0.5, 0.002");
        }
      }
    }
  }
}
