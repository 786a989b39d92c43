/* the arc of code 3 (S1&S0) is left out */
library (codes_missing) {
  cell (upd_case_1) {
    pin (A) { direction : input; capacitance : 0.003; }
    pin (S0) { direction : input; capacitance : 0.0066; }
    pin (S1) { direction : input; capacitance : 0.0037; }
    pin (X) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        when : "S1&!S0";
        cell_rise (delay) { index_1 ("0.1, 0.2"); index_2 ("0.01, 0.02"); values ("0.9, 1.0", "1.0, 1.1"); }
        cell_fall (delay) { index_1 ("0.1, 0.2"); index_2 ("0.01, 0.02"); values ("0.8, 0.9", "0.9, 1.0"); }
      }
      timing () {
        related_pin : "A";
        when : "!S1&!S0";
        cell_rise (delay) { index_1 ("0.1, 0.2"); index_2 ("0.01, 0.02"); values ("0.5, 0.6", "0.6, 0.7"); }
        cell_fall (delay) { index_1 ("0.1, 0.2"); index_2 ("0.01, 0.02"); values ("0.4, 0.5", "0.5, 0.6"); }
      }
      timing () {
        related_pin : "A";
        when : "!S1&S0";
        cell_rise (delay) { index_1 ("0.1, 0.2"); index_2 ("0.01, 0.02"); values ("0.7, 0.8", "0.8, 0.9"); }
        cell_fall (delay) { index_1 ("0.1, 0.2"); index_2 ("0.01, 0.02"); values ("0.6, 0.7", "0.7, 0.8"); }
      }
      timing () {
        related_pin : "A";
        cell_rise (delay) { index_1 ("0.1, 0.2"); index_2 ("0.01, 0.02"); values ("0.9001, 1.2", "1.2, 1.3"); }
        cell_fall (delay) { index_1 ("0.1, 0.2"); index_2 ("0.01, 0.02"); values ("1.0, 1.1", "1.1, 1.2"); }
      }
    }
  }
}
