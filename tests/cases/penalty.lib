/* Penalty case: a test-mode cell with its two arcs and the cell without the test path */
library (penalty_case) {
  cell (etl_dlyt2_1) {
    pin (X) {
      direction : "output";
      timing () {
        related_pin : "A";
        when : "T";
        cell_rise (t) { index_1 ("0.0186, 0.0966"); index_2 ("0.001, 0.0234"); values ("0.3, 0.3", "0.3, 0.3"); }
        cell_fall (t) { index_1 ("0.0186, 0.0966"); index_2 ("0.001, 0.0234"); values ("0.4, 0.4", "0.4, 0.4"); }
      }
      timing () {
        related_pin : "A";
        when : "!T";
        cell_rise (t) { index_1 ("0.0186, 0.0966"); index_2 ("0.001, 0.0234"); values ("0.1, 0.1", "0.1, 0.21"); }
        cell_fall (t) { index_1 ("0.0186, 0.0966"); index_2 ("0.001, 0.0234"); values ("0.1, 0.1", "0.1, 0.22"); }
      }
    }
  }
  cell (etl_dly2_1) {
    pin (X) {
      direction : "output";
      timing () {
        related_pin : "A";
        cell_rise (t) { index_1 ("0.0186, 0.0966"); index_2 ("0.001, 0.0234"); values ("0.1, 0.1", "0.1, 0.2"); }
        cell_fall (t) { index_1 ("0.0186, 0.0966"); index_2 ("0.001, 0.0234"); values ("0.1, 0.1", "0.1, 0.2"); }
      }
    }
  }
}
