/* A hand-written library for the parser tests. */
library (tiny) {
  // line comment
  time_unit : "1ns" ;
  delay_model : table_lookup;
  capacitive_load_unit (1, pf);
  nom_voltage : 1.5;
  voltage_map ( VDD , 1.5 );
  voltage_map ( VSS , 0 );
  lu_table_template (t2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2");
    index_2 ("1, 2");
  }
  cell (INV) {
    area : 1.25;
    pin (A, B) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (t2) {
          index_1 ("0.1, 0.2");
          index_2 ("0.01, 0.02");
          values ("1.0, 2.0", \
                  "3.0, -4.5e-1");
        }
      }
    }
  }
}
