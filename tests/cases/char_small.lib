library (char_small) {
  /* units of the tables below */
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  nom_voltage : 1.2;
  lu_table_template (delay_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.05");
    index_2 ("0.001, 0.004");
  }
  cell (char_buf) {
    area : 10.5;
    pin (A) {
      direction : "input";
      capacitance : 0.0021;
    }
    pin (Y) {
      direction : "output";
      function : "(CK & A)";
      timing () {
        related_pin : "A";
        cell_rise (delay_template) {
          values ( \
            "0.031, 0.052", \
            "0.043, 0.064" \
          );
        }
      }
    }
  }
}
