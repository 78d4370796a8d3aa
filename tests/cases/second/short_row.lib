/* As derated.lib with one value a row in a 2 x 2 setup table. */
library (second_derated) {
  time_unit : "1ps";
  capacitive_load_unit (1,ff);
  nom_voltage : 0.7;
  slew_derate_from_library : 0.3;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  lu_table_template (constraint_template_2x2) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("10, 40");
    index_2 ("10, 40");
  }
  cell (DFFHQNx2_ASAP7_75t_R) {
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.4;
    }
    pin (D) {
      direction : input;
      capacitance : 0.5;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_2x2) {
          values ( \
            "4", \
            "9" \
          );
        }
      }
    }
  }
}
