/* Written for tests/test_toggle.py: two cells whose first-slew rows give a hand-checked estimate. */
library (toggle_case) {
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966");
    index_2 ("0.001, 0.0234");
  }
  cell (etl_case) {
    pin (X) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (delay_2x2) { index_1 ("0.0186, 0.0966"); index_2 ("0.001, 0.0234"); values ("0.14, 0.16", "0.9, 0.9"); }
        cell_fall (delay_2x2) { index_1 ("0.0186, 0.0966"); index_2 ("0.001, 0.0234"); values ("0.16, 0.18", "0.9, 0.9"); }
        rise_transition (delay_2x2) { index_1 ("0.0186, 0.0966"); index_2 ("0.001, 0.0234"); values ("0.05, 0.07", "0.9, 0.9"); }
        fall_transition (delay_2x2) { index_1 ("0.0186, 0.0966"); index_2 ("0.001, 0.0234"); values ("0.04, 0.06", "0.9, 0.9"); }
      }
    }
  }
  cell (etl_case_no_slew) {
    pin (X) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (delay_2x2) { index_1 ("0.0186, 0.0966"); index_2 ("0.001, 0.0234"); values ("0.14, 0.16", "0.9, 0.9"); }
        cell_fall (delay_2x2) { index_1 ("0.0186, 0.0966"); index_2 ("0.001, 0.0234"); values ("0.16, 0.18", "0.9, 0.9"); }
        fall_transition (delay_2x2) { index_1 ("0.0186, 0.0966"); index_2 ("0.001, 0.0234"); values ("0.04, 0.06", "0.9, 0.9"); }
      }
    }
  }
}
