/* Reader case: a two-axis table whose values all differ, a one-axis table, a when, a quoted
   and an unquoted value, and a line continuation. */
library (small) {
  time_unit : "1ps";
  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  voltage_map (VDD, 0.7);
  lu_table_template (delay_template_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 40");
    index_2 ("0.72, 2.88, 11.52");
  }
  lu_table_template (mpw_constraint_template_3) {
    variable_1 : constrained_pin_transition;
    index_1 ("5, 20, 80");
  }
  cell (DFFcase) {
    area : 0.30618;
    pin (QN) {
      direction : output;
      function : "IQN";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_template_2x3) {
          values ( \
            "11, 12, 13", \
            "21, 22, 23" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        when : "D * !QN";
        rise_constraint (mpw_constraint_template_3) {
          index_1 ("5, 20, 80");
          values ("30.5, 31, 40");
        }
      }
    }
  }
}
