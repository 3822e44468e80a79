/* Case for the Verilog generator: rise and fall differ at the read point */
library (case_tt) {
  time_unit : "1ns";
  cell (tumble_maj3_1) {
    area : 16.3296;
    pin (X) {
      direction : "output";
      function : "(A&B)|(A&C)|(B&C)";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.011, 0.012", \
            "0.021, 0.111" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.031, 0.032", \
            "0.041, 0.222" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
    }
    pin (B) {
      direction : "input";
    }
    pin (C) {
      direction : "input";
    }
  }
}
