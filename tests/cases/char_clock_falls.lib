library (char_clock_falls) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  lu_table_template (delay_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.05");
    index_2 ("0.001, 0.004");
  }
  cell (ectel_buf_1) {
    pin (A) {
      direction : "input";
      capacitance : 0.0021;
    }
    pin (Y) {
      direction : "output";
      timing () {
        related_pin : "A";
        cell_rise (delay_template) {
          values ("0.08, 0.4", "0.9, 0.4");
        }
      }
      timing () {
        related_pin : "CK";
        cell_fall (delay_template) {
          values ("0.07, 0.4", "@Y@, 0.4");
        }
      }
    }
    pin (Y_N) {
      direction : "output";
      timing () {
        related_pin : "CK";
        cell_fall (delay_template) {
          values ("0.07, 0.4", "@Y_N@, 0.4");
        }
      }
    }
  }
  cell (char_other) {
    pin (Z) {
      direction : "output";
      timing () {
        related_pin : "CK";
        cell_fall (delay_template) {
          values ("0.07, 0.4", "@Z@, 0.4");
        }
      }
    }
  }
}
