/* small.lib with a cell_rise entry that is not a number; its figures mean nothing */
library (small) {
  time_unit : "1ns";
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  lu_table_template (t3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1, 1");
    index_2 ("0.001, 0.01, 0.1");
  }
  cell (BUF_FAKE) {
    area : 5.4432;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (t3) {
          values ( \
            "0.1, 0.2, 0.3", \
            "0.15, 0.2x5, 0.35", \
            "0.2, 0.3, 0.4" \
          );
        }
        cell_fall (t3) {
          values ("0.11, 0.21, 0.31", "0.16, 0.26, 0.36", "0.21, 0.31, 0.41");
        }
      }
    }
  }
}
