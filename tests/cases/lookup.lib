/* One pin with two setup groups that differ only in when; no two table entries are equal. */
library (lookup) {
  time_unit : "1ps";
  capacitive_load_unit (1,ff);
  lu_table_template (constraint_template_2x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("5, 20");
    index_2 ("5, 20, 80");
  }
  cell (lookup_cell) {
    pin (D) {
      direction : input;
      capacitance : 0.5;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        when : "EN";
        rise_constraint (constraint_template_2x3) {
          index_1 ("10, 40");
          index_2 ("10, 40, 160");
          values ( \
            "1.5, 2.5, 3.5", \
            "4.5, 5.5, 6.5" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        when : "!EN";
        rise_constraint (constraint_template_2x3) {
          index_1 ("15, 45");
          index_2 ("15, 45, 165");
          values ( \
            "7.5, 8.5, 9.5", \
            "10.5, 11.5, 12.5" \
          );
        }
      }
    }
  }
}
