/* a stand-in for the kit's delay cell and 4:1 multiplexer, whose A2 input is slow in rise only */
library (kit_chain) {
  nom_voltage : 1.2;
  nom_temperature : 25;
  cell (sg13g2_dlygate4sd1_1) {
    area : 14.5;
    pin (A) { direction : input; capacitance : 0.0016; }
    pin (X) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        cell_rise (delay) { index_1 ("0.0966"); index_2 ("0.0234"); values ("0.2"); }
        cell_fall (delay) { index_1 ("0.0966"); index_2 ("0.0234"); values ("0.3"); }
      }
    }
  }
  cell (sg13g2_mux4_1) {
    area : 38.1;
    pin (X) {
      direction : output;
      timing () {
        related_pin : "A0";
        cell_rise (delay) { index_1 ("0.0966"); index_2 ("0.0234"); values ("0.1"); }
        cell_fall (delay) { index_1 ("0.0966"); index_2 ("0.0234"); values ("0.1"); }
      }
      timing () {
        related_pin : "A1";
        cell_rise (delay) { index_1 ("0.0966"); index_2 ("0.0234"); values ("0.1"); }
        cell_fall (delay) { index_1 ("0.0966"); index_2 ("0.0234"); values ("0.1"); }
      }
      timing () {
        related_pin : "A2";
        cell_rise (delay) { index_1 ("0.0966"); index_2 ("0.0234"); values ("0.9"); }
        cell_fall (delay) { index_1 ("0.0966"); index_2 ("0.0234"); values ("0.1"); }
      }
      timing () {
        related_pin : "A3";
        cell_rise (delay) { index_1 ("0.0966"); index_2 ("0.0234"); values ("0.1"); }
        cell_fall (delay) { index_1 ("0.0966"); index_2 ("0.0234"); values ("0.1"); }
      }
    }
  }
}
