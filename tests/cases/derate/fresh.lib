/* Derate tests, fresh side: INVx1 (hand ratio, edge), BUFx2 (0.99 and 1.01), NOR2xp33 (5 ps floor), AND2x2 (largest and smallest), DFFHQNx2 (constraint shifts). */
library (rudas_tt) {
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
            "12, 20.5", \
            "15.25, 30.75" \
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
            "12, 18.5", \
            "14.25, 27.5" \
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
            "10, 20", \
            "30, 40" \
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
            "11, 21", \
            "31, 41" \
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
            "5, 9.25", \
            "4.9, 14.5" \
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
            "6, 10.5", \
            "-2, 16" \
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
            "15, 25", \
            "35, 45" \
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
            "14, 24", \
            "34, 44" \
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
            "16, 26", \
            "36, 46" \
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
            "17, 27", \
            "37, 47" \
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
            "40, 55", \
            "52, 68" \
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
            "38, 50", \
            "49, 63" \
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
            "20, 35" \
          );
        }
        fall_constraint (mpw_constraint_template_2) {
          index_1 ("5, 320");
          values ( \
            "16, 30" \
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
            "0, 0.055", \
            "-3.5, 12.25" \
          );
        }
        fall_constraint (constraint_template_2x2) {
          index_1 ("5, 320");
          index_2 ("5, 320");
          values ( \
            "2.5, 6", \
            "-1.25, 9.5" \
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
            "-1.5, 3", \
            "8, -4.25" \
          );
        }
        fall_constraint (constraint_template_2x2) {
          index_1 ("5, 320");
          index_2 ("5, 320");
          values ( \
            "0.5, 4.5", \
            "9, -2" \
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
