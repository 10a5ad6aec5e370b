/* Liberty case for the Verilog and reader tests: rise entries are 1.ij, fall entries 2.ij */
library (etl_case_typ) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  lu_table_template (TIMING_DELAY_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1, 1");
    index_2 ("0.001, 0.01, 0.1");
  }
  cell (etl_case_cell) {
    area : 7.2576;
    pin (A) { direction : "input"; capacitance : 0.002; }
    pin (X) {
      direction : "output";
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (TIMING_DELAY_3x3) {
          values ("1.00, 1.01, 1.02", "1.10, 1.11, 1.12", "1.20, 1.21, 1.22");
        }
        cell_fall (TIMING_DELAY_3x3) {
          values ("2.00, 2.01, 2.02", "2.10, 2.11, 2.12", "2.20, 2.21, 2.22");
        }
      }
    }
  }
  cell (etl_case_test_mode) {
    area : 8;
    pin (A) { direction : "input"; capacitance : 0.002; }
    pin (T) { direction : "input"; capacitance : 0.001; }
    pin (X) {
      direction : "output";
      function : "A";
      timing () {
        related_pin : "A";
        when : "!T";
        timing_sense : positive_unate;
        cell_rise (TIMING_DELAY_3x3) { values ("1, 1, 1", "1, 1.5, 1", "1, 1, 1"); }
        cell_fall (TIMING_DELAY_3x3) { values ("2, 2, 2", "2, 2.5, 2", "2, 2, 2"); }
      }
      timing () {
        related_pin : "A";
        when : "T";
        timing_sense : positive_unate;
        cell_rise (TIMING_DELAY_3x3) { values ("3, 3, 3", "3, 3.5, 3", "3, 3, 3"); }
        cell_fall (TIMING_DELAY_3x3) { values ("4, 4, 4", "4, 4.5, 4", "4, 4, 4"); }
      }
    }
  }
}
