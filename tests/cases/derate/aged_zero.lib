/* As aged.lib for BUFx2 alone, with an aged delay of 0 where the fresh one is 20 ps. */
library (rudas_tt_aged) {
  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  time_unit : "1ps";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_max_transition : 320;
  default_output_pin_cap : 0;
  in_place_swap_mode : match_footprint;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 0.7;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 10;
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_fall : 90;
  slew_upper_threshold_pct_rise : 90;
  voltage_map (VDD, 0.7);
  voltage_map (VSS, 0);
  voltage_map (GND, 0);
  operating_conditions (PVT_0P7V_25C) {
    process : 1;
    temperature : 25;
    voltage : 0.7;
  }
  default_operating_conditions : PVT_0P7V_25C;
  lu_table_template (constraint_template_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("5, 320");
    index_2 ("5, 320");
  }
  lu_table_template (delay_template_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 320");
    index_2 ("0.72, 46.08");
  }
  lu_table_template (mpw_constraint_template_2) {
    variable_1 : constrained_pin_transition;
    index_1 ("5, 320");
  }
  cell (BUFx2_ASAP7_75t_R) {
    area : 0.0729;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    pin (Y) {
      direction : output;
      function : "A";
      max_capacitance : 46.08;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_2x2) {
          index_1 ("5, 320");
          index_2 ("0.72, 46.08");
          values ( \
            "9.9, 0", \
            "29.7, 39.6" \
          );
        }
        rise_transition (delay_template_2x2) {
          index_1 ("5, 320");
          index_2 ("0.72, 46.08");
          values ( \
            "8.5, 60.25", \
            "45.5, 95.75" \
          );
        }
        cell_fall (delay_template_2x2) {
          index_1 ("5, 320");
          index_2 ("0.72, 46.08");
          values ( \
            "11.11, 21.21", \
            "31.31, 41.41" \
          );
        }
        fall_transition (delay_template_2x2) {
          index_1 ("5, 320");
          index_2 ("0.72, 46.08");
          values ( \
            "7.25, 48.5", \
            "38.75, 80.5" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.528257;
      max_transition : 320;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
  }
}
