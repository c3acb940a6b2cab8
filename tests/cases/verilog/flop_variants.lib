/* A flip-flop on the falling clock edge with an active-high preset, to show that the
   writer follows the ff group. Delays lie between grid points, constraints on them. */
library (zeox_flop_variants) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.4");
    index_2 ("0.005, 0.02");
  }
  lu_table_template (constraint_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.02, 0.2, 2");
    index_2 ("0.02, 0.2, 2");
  }
  lu_table_template (pulse_3) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.02, 0.2, 2");
  }
  cell (hv_dfnsbp_1) {
    ff (IQ,IQN) {
      next_state : "D";
      clocked_on : "!CLK";
      preset : "SET";
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        cell_rise (delay_2x2) { values ("0.30, 0.36", "0.45, 0.51"); }
        cell_fall (delay_2x2) { values ("0.24, 0.33", "0.36, 0.45"); }
      }
      timing () {
        related_pin : "SET";
        timing_sense : positive_unate;
        timing_type : preset;
        cell_rise (delay_2x2) { values ("0.18, 0.27", "0.27, 0.36"); }
      }
    }
    pin (Q_N) {
      direction : output;
      function : "IQN";
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        cell_rise (delay_2x2) { values ("0.21, 0.30", "0.30, 0.39"); }
        cell_fall (delay_2x2) { values ("0.27, 0.36", "0.36, 0.45"); }
      }
      timing () {
        related_pin : "SET";
        timing_sense : negative_unate;
        timing_type : clear;
        cell_fall (delay_2x2) { values ("0.15, 0.24", "0.27, 0.36"); }
      }
    }
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_3x3) { values ("0.1, 0.1, 0.1", "0.2, 0.21, 0.2", "0.3, 0.3, 0.3"); }
        fall_constraint (constraint_3x3) { values ("0.1, 0.1, 0.1", "0.2, 0.23, 0.2", "0.3, 0.3, 0.3"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_3x3) { values ("0, 0, 0", "0, -0.02, 0", "0, 0, 0"); }
        fall_constraint (constraint_3x3) { values ("0, 0, 0", "0, 0.03, 0", "0, 0, 0"); }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_3) { values ("0.3, 0.31, 0.4"); }
        fall_constraint (pulse_3) { values ("0.3, 0.33, 0.4"); }
      }
    }
    pin (SET) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_falling;
        fall_constraint (constraint_3x3) { values ("0.1, 0.1, 0.1", "0.1, 0.14, 0.1", "0.1, 0.1, 0.1"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_falling;
        fall_constraint (constraint_3x3) { values ("0.1, 0.1, 0.1", "0.1, 0.05, 0.1", "0.1, 0.1, 0.1"); }
      }
      timing () {
        related_pin : "SET";
        timing_type : min_pulse_width;
        rise_constraint (pulse_3) { values ("0.2, 0.26, 0.3"); }
      }
    }
  }
}
