/* Derate tests, aged side of fresh.lib: the same cells and groups. */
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
  cell (INVx1_ASAP7_75t_R) {
    area : 0.04374;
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
      function : "!A";
      max_capacitance : 46.08;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_2x2) {
          index_1 ("5, 320");
          index_2 ("0.72, 46.08");
          values ( \
            "12.6, 21", \
            "15.5, 31" \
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
            "11.9, 18.75", \
            "14.5, 28" \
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
      capacitance : 0.61947;
      max_transition : 320;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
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
            "9.9, 19.8", \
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
  cell (NOR2xp33_ASAP7_75t_R) {
    area : 0.05832;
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
      function : "(!A * !B)";
      max_capacitance : 46.08;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_2x2) {
          index_1 ("5, 320");
          index_2 ("0.72, 46.08");
          values ( \
            "5.4, 9.5", \
            "7.5, 15" \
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
            "5.7, 10.75", \
            "1, 16.25" \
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
      capacitance : 0.326684;
      max_transition : 320;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (B) {
      direction : input;
      capacitance : 0.3582;
      max_transition : 320;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
  }
  cell (AND2x2_ASAP7_75t_R) {
    area : 0.08748;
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
      function : "(B * A)";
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
            "16.5, 25.75", \
            "35.7, 45.45" \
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
            "13.44, 24.24", \
            "34.68, 45.32" \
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
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_2x2) {
          index_1 ("5, 320");
          index_2 ("0.72, 46.08");
          values ( \
            "16.64, 26.52", \
            "36.36, 44.62" \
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
            "17.17, 27.54", \
            "38.11, 52.64" \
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
    pin (B) {
      direction : input;
      capacitance : 0.504577;
      max_transition : 320;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (A) {
      direction : input;
      capacitance : 0.486077;
      max_transition : 320;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
  }
  cell (DFFHQNx2_ASAP7_75t_R) {
    area : 0.30618;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    pin (QN) {
      direction : output;
      function : "IQN";
      max_capacitance : 46.08;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_template_2x2) {
          index_1 ("5, 320");
          index_2 ("0.72, 46.08");
          values ( \
            "42, 57.2", \
            "53.56, 70.04" \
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
            "39.14, 51", \
            "50.47, 64.26" \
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
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.465803;
      max_transition : 320;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_constraint_template_2) {
          index_1 ("5, 320");
          values ( \
            "21, 36.5" \
          );
        }
        fall_constraint (mpw_constraint_template_2) {
          index_1 ("5, 320");
          values ( \
            "16.75, 31.5" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.541796;
      max_transition : 320;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_2x2) {
          index_1 ("5, 320");
          index_2 ("5, 320");
          values ( \
            "1, 0.9", \
            "-2.9, 13" \
          );
        }
        fall_constraint (constraint_template_2x2) {
          index_1 ("5, 320");
          index_2 ("5, 320");
          values ( \
            "3.25, 6.5", \
            "-0.9, 10.5" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template_2x2) {
          index_1 ("5, 320");
          index_2 ("5, 320");
          values ( \
            "-2, 2.75", \
            "7.6, -4.4" \
          );
        }
        fall_constraint (constraint_template_2x2) {
          index_1 ("5, 320");
          index_2 ("5, 320");
          values ( \
            "0.25, 4", \
            "8.7, -2.1" \
          );
        }
      }
    }
    ff (IQN,IQNN) {
      clocked_on : "CLK";
      next_state : "!D";
    }
  }
}
