/* A small library of one cell, written here for the drift tests. */
library (drift_case) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  cell (etl_case_cell) {
    area : 7.2576;
    cell_leakage_power : 80.0;
    leakage_power () {
      value : 100.0;
      when : "!A";
    }
    leakage_power () {
      value : 60.0;
      when : "A";
    }
    pin (A) {
      direction : "input";
      capacitance : 0.002;
      rise_capacitance : 0.002;
      fall_capacitance : 0.002;
    }
    pin (T) {
      direction : "input";
      capacitance : 0.001;
      rise_capacitance : 0.001;
      fall_capacitance : 0.001;
      internal_power () {
        when : "A";
        rise_power (passive_POWER_2x1) {
          index_1 ("0.0186, 2.5074");
          values ("0.004, 0.005");
        }
        fall_power (passive_POWER_2x1) {
          index_1 ("0.0186, 2.5074");
          values ("0.006, 0.007");
        }
      }
    }
    pin (X) {
      direction : "output";
      function : "A";
      timing () {
        related_pin : "A";
        when : "!T";
        cell_rise (DELAY_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.001, 0.3");
          values ("0.200, 0.900", "0.400, 1.100");
        }
        cell_fall (DELAY_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.001, 0.3");
          values ("0.250, 0.950", "0.450, 1.150");
        }
        rise_transition (DELAY_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.001, 0.3");
          values ("0.030, 1.200", "0.035, 1.210");
        }
        fall_transition (DELAY_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.001, 0.3");
          values ("0.028, 0.900", "0.032, 0.910");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.001, 0.3");
          values ("0.0030, 0.0031", "0.0032, 0.0033");
        }
        fall_power (POWER_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.001, 0.3");
          values ("0.0070, 0.0071", "0.0072, 0.0073");
        }
      }
    }
  }
}
