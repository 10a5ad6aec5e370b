/* Written for tests/test_kitfigures.py: two kit-like cells at tt on a 3 by 3 table. At entry (2, 2) the arc
   from A holds 0.15, 0.25, 0.35 and 0.45 ns (cell_rise, cell_fall, rise_transition, fall_transition). */
library (kit_typ_1p20V_25C) {
  cell (sg13g2_case_buf) {
    pin (A) { direction : input; capacitance : 0.0015; }
    pin (X) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_3x3) { index_1 ("0.0186, 0.0966, 0.174"); index_2 ("0.001, 0.0234, 0.039"); values ("0.09, 0.11, 0.13", "0.1, 0.12, 0.14", "0.11, 0.13, 0.15"); }
        cell_fall (delay_3x3) { index_1 ("0.0186, 0.0966, 0.174"); index_2 ("0.001, 0.0234, 0.039"); values ("0.19, 0.21, 0.23", "0.2, 0.22, 0.24", "0.21, 0.23, 0.25"); }
        rise_transition (delay_3x3) { index_1 ("0.0186, 0.0966, 0.174"); index_2 ("0.001, 0.0234, 0.039"); values ("0.29, 0.31, 0.33", "0.3, 0.32, 0.34", "0.31, 0.33, 0.35"); }
        fall_transition (delay_3x3) { index_1 ("0.0186, 0.0966, 0.174"); index_2 ("0.001, 0.0234, 0.039"); values ("0.39, 0.41, 0.43", "0.4, 0.42, 0.44", "0.41, 0.43, 0.45"); }
      }
    }
  }
  cell (sg13g2_case_mux) {
    pin (A0) { direction : input; capacitance : 0.0015; }
    pin (A1) { direction : input; capacitance : 0.0015; }
    pin (S0) { direction : input; capacitance : 0.0015; }
    pin (X) {
      direction : output;
      function : "(A0&!S0) | (A1&S0)";
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        cell_rise (delay_3x3) { index_1 ("0.0186, 0.0966, 0.174"); index_2 ("0.001, 0.0234, 0.039"); values ("0.14, 0.16, 0.18", "0.15, 0.17, 0.19", "0.16, 0.18, 0.2"); }
        cell_fall (delay_3x3) { index_1 ("0.0186, 0.0966, 0.174"); index_2 ("0.001, 0.0234, 0.039"); values ("0.24, 0.26, 0.28", "0.25, 0.27, 0.29", "0.26, 0.28, 0.3"); }
        rise_transition (delay_3x3) { index_1 ("0.0186, 0.0966, 0.174"); index_2 ("0.001, 0.0234, 0.039"); values ("0.34, 0.36, 0.38", "0.35, 0.37, 0.39", "0.36, 0.38, 0.4"); }
        fall_transition (delay_3x3) { index_1 ("0.0186, 0.0966, 0.174"); index_2 ("0.001, 0.0234, 0.039"); values ("0.44, 0.46, 0.48", "0.45, 0.47, 0.49", "0.46, 0.48, 0.5"); }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        cell_rise (delay_3x3) { index_1 ("0.0186, 0.0966, 0.174"); index_2 ("0.001, 0.0234, 0.039"); values ("0.19, 0.21, 0.23", "0.2, 0.22, 0.24", "0.21, 0.23, 0.25"); }
        cell_fall (delay_3x3) { index_1 ("0.0186, 0.0966, 0.174"); index_2 ("0.001, 0.0234, 0.039"); values ("0.29, 0.31, 0.33", "0.3, 0.32, 0.34", "0.31, 0.33, 0.35"); }
        rise_transition (delay_3x3) { index_1 ("0.0186, 0.0966, 0.174"); index_2 ("0.001, 0.0234, 0.039"); values ("0.39, 0.41, 0.43", "0.4, 0.42, 0.44", "0.41, 0.43, 0.45"); }
        fall_transition (delay_3x3) { index_1 ("0.0186, 0.0966, 0.174"); index_2 ("0.001, 0.0234, 0.039"); values ("0.49, 0.51, 0.53", "0.5, 0.52, 0.54", "0.51, 0.53, 0.55"); }
      }
    }
  }
}
