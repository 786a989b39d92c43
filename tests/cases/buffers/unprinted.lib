/* a buffer without a cell_footprint */
library (buffers_unprinted) {
  cell (upd_case_1) {
    area : 7.2576;
    pin (A) { direction : input; capacitance : 0.0015; }
    pin (X) { direction : output; function : "A"; }
  }
}
