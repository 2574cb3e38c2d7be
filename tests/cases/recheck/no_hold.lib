library (recheck_case) {
  time_unit : "1ns";
  lu_table_template (constraint_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.51636, 2.5074");
    index_2 ("0.0186, 0.51636, 2.5074");
  }
  lu_table_template (pulse_3) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 0.51636, 2.5074");
  }
  cell (rh_dlhq_1) {
    pin (D) {
      direction : "input";
      timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ("0.101, 0.102, 0.103", "0.111, 0.112, 0.113", "0.121, 0.122, 0.123");
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ("0.201, 0.202, 0.203", "0.211, 0.212, 0.213", "0.221, 0.222, 0.223");
        }
      }
    }
    pin (GATE) {
      direction : "input";
      clock : true;
      timing () {
        related_pin : "GATE";
        timing_type : min_pulse_width;
        rise_constraint (pulse_3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          values ("0.501, 0.502, 0.503");
        }
      }
    }
  }
}
