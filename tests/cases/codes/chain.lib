/* a delay cell without select pins */
library (codes_chain) {
  cell (upd_case_1) {
    pin (A) { direction : input; capacitance : 0.0015; }
    pin (X) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        cell_rise (delay) { index_1 ("0.1, 0.2"); index_2 ("0.01, 0.02"); values ("0.5, 0.6", "0.6, 0.7"); }
        cell_fall (delay) { index_1 ("0.1, 0.2"); index_2 ("0.01, 0.02"); values ("0.4, 0.5", "0.5, 0.6"); }
      }
    }
  }
}
