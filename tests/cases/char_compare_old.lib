library (case) {
  cell (nokit_dff_1) {
    pin (D) {
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (c2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.0186, 2.5074");
          values ("0.100, 0.050", "0.300, 0.200");
        }
      }
    }
    pin (Q) {
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (d2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.001, 0.3");
          values ("0.200, 1.000", "0.400, 1.200");
        }
        rise_transition (d2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.001, 0.3");
          values ("0.020, 1.200", "0.030, 1.210");
        }
      }
    }
  }
}
