/* Hold figure cases, written for tests/test_hold_bench.py: row one of each table at loads 0.001 and
   0.011 pF, so that a pin of 0.002 pF reads a tenth of the way along. */
library (hold_cases) {
  lu_table_template (TIMING_DELAY_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.1");
    index_2 ("0.001, 0.011");
  }
  cell (etl_case_rise_slower) {
    area : 10;
    pin (A) {
      direction : "input";
      capacitance : 0.002;
    }
    pin (X) {
      direction : "output";
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.001, 0.011");
          values ("0.40, 0.60", "0.9, 0.9");
        }
        cell_fall (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.001, 0.011");
          values ("0.30, 0.50", "0.9, 0.9");
        }
      }
    }
  }
  cell (etl_case_fall_slower) {
    area : 10;
    pin (A) {
      direction : "input";
      capacitance : 0.002;
    }
    pin (X) {
      direction : "output";
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.001, 0.011");
          values ("0.30, 0.50", "0.9, 0.9");
        }
        cell_fall (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.001, 0.011");
          values ("0.40, 0.60", "0.9, 0.9");
        }
      }
    }
  }
  cell (etl_case_other_pin) {
    area : 10;
    pin (A) {
      direction : "input";
      capacitance : 0.002;
    }
    pin (X) {
      direction : "output";
      function : "A";
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        cell_rise (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.001, 0.011");
          values ("0.40, 0.60", "0.9, 0.9");
        }
        cell_fall (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.001, 0.011");
          values ("0.30, 0.50", "0.9, 0.9");
        }
      }
    }
  }
  cell (etl_case_pin_past_table) {
    area : 10;
    pin (A) {
      direction : "input";
      capacitance : 0.0111;
    }
    pin (X) {
      direction : "output";
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.001, 0.011");
          values ("0.40, 0.60", "0.9, 0.9");
        }
        cell_fall (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.001, 0.011");
          values ("0.30, 0.50", "0.9, 0.9");
        }
      }
    }
  }
  cell (etl_case_no_capacitance) {
    area : 10;
    pin (A) {
      direction : "input";
    }
    pin (X) {
      direction : "output";
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.001, 0.011");
          values ("0.40, 0.60", "0.9, 0.9");
        }
        cell_fall (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.001, 0.011");
          values ("0.30, 0.50", "0.9, 0.9");
        }
      }
    }
  }
  cell (etl_case_zero_area) {
    area : 0;
    pin (A) {
      direction : "input";
      capacitance : 0.002;
    }
    pin (X) {
      direction : "output";
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.001, 0.011");
          values ("0.40, 0.60", "0.9, 0.9");
        }
        cell_fall (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.001, 0.011");
          values ("0.30, 0.50", "0.9, 0.9");
        }
      }
    }
  }
}
