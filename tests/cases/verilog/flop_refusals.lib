/* Flip-flops whose ff group, arcs or constraints the writer must refuse */
library (zeox_flop_refusals) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.4");
    index_2 ("0.005, 0.02");
  }
  lu_table_template (constraint_2x2) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.1, 0.4");
    index_2 ("0.1, 0.4");
  }
  lu_table_template (pulse_2) {
    variable_1 : related_pin_transition;
    index_1 ("0.1, 0.4");
  }
  /* an ff group without its clock */
  cell (hv_no_clocked_on) {
    ff (IQ,IQN) {
      next_state : "D";
      clear : "!RESET_B";
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
    pin (D) {
      direction : input;
    }
    pin (CLK) {
      direction : input;
    }
    pin (RESET_B) {
      direction : input;
    }
  }
  /* an ff group without its next state */
  cell (hv_no_next_state) {
    ff (IQ,IQN) {
      clocked_on : "CLK";
      clear : "!RESET_B";
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
    pin (D) {
      direction : input;
    }
    pin (CLK) {
      direction : input;
    }
    pin (RESET_B) {
      direction : input;
    }
  }
  /* a clock that is no single input */
  cell (hv_gated_clock) {
    ff (IQ,IQN) {
      next_state : "D";
      clocked_on : "CLK & RESET_B";
      clear : "!RESET_B";
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
    pin (D) {
      direction : input;
    }
    pin (CLK) {
      direction : input;
    }
    pin (RESET_B) {
      direction : input;
    }
  }
  /* a clear that cannot be read */
  cell (hv_garbled_clear) {
    ff (IQ,IQN) {
      next_state : "D";
      clocked_on : "CLK";
      clear : "!RESET_B %";
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
    pin (D) {
      direction : input;
    }
    pin (CLK) {
      direction : input;
    }
    pin (RESET_B) {
      direction : input;
    }
  }
  /* a next state that names no input */
  cell (hv_garbled_next_state) {
    ff (IQ,IQN) {
      next_state : "DATA";
      clocked_on : "CLK";
      clear : "!RESET_B";
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
    pin (D) {
      direction : input;
    }
    pin (CLK) {
      direction : input;
    }
    pin (RESET_B) {
      direction : input;
    }
  }
  /* clear and preset, with no clear_preset_var */
  cell (hv_clear_and_preset) {
    ff (IQ,IQN) {
      next_state : "D";
      clocked_on : "CLK";
      clear : "!RESET_B";
      preset : "!D";
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
    pin (D) {
      direction : input;
    }
    pin (CLK) {
      direction : input;
    }
    pin (RESET_B) {
      direction : input;
    }
  }
  /* an ff group with one state variable */
  cell (hv_one_variable) {
    ff (IQ) {
      next_state : "D";
      clocked_on : "CLK";
      clear : "!RESET_B";
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
    pin (D) {
      direction : input;
    }
    pin (CLK) {
      direction : input;
    }
    pin (RESET_B) {
      direction : input;
    }
  }
  /* two ff groups in one cell */
  cell (hv_two_flops) {
    ff (IQ,IQN) {
      next_state : "D";
      clocked_on : "CLK";
      clear : "!RESET_B";
    }
    ff (IR,IRN) {
      next_state : "D";
      clocked_on : "CLK";
      clear : "!RESET_B";
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
    pin (D) {
      direction : input;
    }
    pin (CLK) {
      direction : input;
    }
    pin (RESET_B) {
      direction : input;
    }
  }
  /* a latch */
  cell (hv_latch) {
    latch (IQ,IQN) {
      data_in : "D";
      enable : "CLK";
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
    pin (D) {
      direction : input;
    }
    pin (CLK) {
      direction : input;
    }
    pin (RESET_B) {
      direction : input;
    }
  }
  /* an output that follows an input, not the state */
  cell (hv_output_of_input) {
    ff (IQ,IQN) {
      next_state : "D";
      clocked_on : "CLK";
      clear : "!RESET_B";
    }
    pin (Q) {
      direction : output;
      function : "D";
    }
    pin (D) {
      direction : input;
    }
    pin (CLK) {
      direction : input;
    }
    pin (RESET_B) {
      direction : input;
    }
  }
  /* an arc with no timing_type, so combinational */
  cell (hv_output_combinational) {
    ff (IQ,IQN) {
      next_state : "D";
      clocked_on : "CLK";
      clear : "!RESET_B";
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        cell_rise (delay_2x2) { values ("0.30, 0.34", "0.33, 0.37"); }
        cell_fall (delay_2x2) { values ("0.30, 0.34", "0.33, 0.37"); }
      }
    }
    pin (D) {
      direction : input;
    }
    pin (CLK) {
      direction : input;
    }
    pin (RESET_B) {
      direction : input;
    }
  }
  /* a falling_edge arc of a flop clocked on the rising edge */
  cell (hv_falling_arc) {
    ff (IQ,IQN) {
      next_state : "D";
      clocked_on : "CLK";
      clear : "!RESET_B";
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        cell_rise (delay_2x2) { values ("0.30, 0.34", "0.33, 0.37"); }
        cell_fall (delay_2x2) { values ("0.30, 0.34", "0.33, 0.37"); }
      }
    }
    pin (D) {
      direction : input;
    }
    pin (CLK) {
      direction : input;
    }
    pin (RESET_B) {
      direction : input;
    }
  }
  /* two rising_edge arcs from CLK to Q */
  cell (hv_second_arc) {
    ff (IQ,IQN) {
      next_state : "D";
      clocked_on : "CLK";
      clear : "!RESET_B";
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay_2x2) { values ("0.30, 0.34", "0.33, 0.37"); }
        cell_fall (delay_2x2) { values ("0.30, 0.34", "0.33, 0.37"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay_2x2) { values ("0.30, 0.34", "0.33, 0.37"); }
        cell_fall (delay_2x2) { values ("0.30, 0.34", "0.33, 0.37"); }
      }
    }
    pin (D) {
      direction : input;
    }
    pin (CLK) {
      direction : input;
    }
    pin (RESET_B) {
      direction : input;
    }
  }
  /* a timing_sense that cannot be read */
  cell (hv_bad_sense) {
    ff (IQ,IQN) {
      next_state : "D";
      clocked_on : "CLK";
      clear : "!RESET_B";
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : posative_unate;
        cell_rise (delay_2x2) { values ("0.30, 0.34", "0.33, 0.37"); }
        cell_fall (delay_2x2) { values ("0.30, 0.34", "0.33, 0.37"); }
      }
    }
    pin (D) {
      direction : input;
    }
    pin (CLK) {
      direction : input;
    }
    pin (RESET_B) {
      direction : input;
    }
  }
  /* a clear arc with a cell_rise and no cell_fall */
  cell (hv_clear_arc_no_fall) {
    ff (IQ,IQN) {
      next_state : "D";
      clocked_on : "CLK";
      clear : "!RESET_B";
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "RESET_B";
        timing_type : clear;
        cell_rise (delay_2x2) { values ("0.30, 0.34", "0.33, 0.37"); }
      }
    }
    pin (D) {
      direction : input;
    }
    pin (CLK) {
      direction : input;
    }
    pin (RESET_B) {
      direction : input;
    }
  }
  /* the arc of a clear to Q called preset */
  cell (hv_clear_as_preset) {
    ff (IQ,IQN) {
      next_state : "D";
      clocked_on : "CLK";
      clear : "!RESET_B";
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "RESET_B";
        timing_type : preset;
        cell_rise (delay_2x2) { values ("0.30, 0.34", "0.33, 0.37"); }
      }
    }
    pin (D) {
      direction : input;
    }
    pin (CLK) {
      direction : input;
    }
    pin (RESET_B) {
      direction : input;
    }
  }
  /* a clear arc from D, which clears nothing */
  cell (hv_clear_from_data) {
    ff (IQ,IQN) {
      next_state : "D";
      clocked_on : "CLK";
      clear : "!RESET_B";
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "D";
        timing_type : clear;
        cell_fall (delay_2x2) { values ("0.30, 0.34", "0.33, 0.37"); }
      }
    }
    pin (D) {
      direction : input;
    }
    pin (CLK) {
      direction : input;
    }
    pin (RESET_B) {
      direction : input;
    }
  }
  /* an arc from a pin the cell lacks */
  cell (hv_arc_from_nothing) {
    ff (IQ,IQN) {
      next_state : "D";
      clocked_on : "CLK";
      clear : "!RESET_B";
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "SET_B";
        timing_type : clear;
        cell_fall (delay_2x2) { values ("0.30, 0.34", "0.33, 0.37"); }
      }
    }
    pin (D) {
      direction : input;
    }
    pin (CLK) {
      direction : input;
    }
    pin (RESET_B) {
      direction : input;
    }
  }
  /* a nochange check on D */
  cell (hv_unknown_check) {
    ff (IQ,IQN) {
      next_state : "D";
      clocked_on : "CLK";
      clear : "!RESET_B";
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : nochange_high_high;
        rise_constraint (constraint_2x2) { values ("0.11, 0.13", "0.10, 0.12"); }
        fall_constraint (constraint_2x2) { values ("0.11, 0.13", "0.10, 0.12"); }
      }
    }
    pin (CLK) {
      direction : input;
    }
    pin (RESET_B) {
      direction : input;
    }
  }
  /* a setup group without related_pin */
  cell (hv_no_related_pin) {
    ff (IQ,IQN) {
      next_state : "D";
      clocked_on : "CLK";
      clear : "!RESET_B";
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
    pin (D) {
      direction : input;
      timing () {
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) { values ("0.11, 0.13", "0.10, 0.12"); }
        fall_constraint (constraint_2x2) { values ("0.11, 0.13", "0.10, 0.12"); }
      }
    }
    pin (CLK) {
      direction : input;
    }
    pin (RESET_B) {
      direction : input;
    }
  }
  /* a setup group with its rise_constraint alone */
  cell (hv_setup_no_fall) {
    ff (IQ,IQN) {
      next_state : "D";
      clocked_on : "CLK";
      clear : "!RESET_B";
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) { values ("0.11, 0.13", "0.10, 0.12"); }
      }
    }
    pin (CLK) {
      direction : input;
    }
    pin (RESET_B) {
      direction : input;
    }
  }
  /* a recovery group of an active-low reset with a fall_constraint alone */
  cell (hv_recovery_no_rise) {
    ff (IQ,IQN) {
      next_state : "D";
      clocked_on : "CLK";
      clear : "!RESET_B";
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
    pin (D) {
      direction : input;
    }
    pin (CLK) {
      direction : input;
    }
    pin (RESET_B) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        fall_constraint (constraint_2x2) { values ("0.11, 0.13", "0.10, 0.12"); }
      }
    }
  }
  /* a clock with its high pulse width alone */
  cell (hv_clock_width_no_fall) {
    ff (IQ,IQN) {
      next_state : "D";
      clocked_on : "CLK";
      clear : "!RESET_B";
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
    pin (D) {
      direction : input;
    }
    pin (CLK) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_2) { values ("0.21, 0.25"); }
      }
    }
    pin (RESET_B) {
      direction : input;
    }
  }
  /* an active-low reset with its high pulse width alone */
  cell (hv_reset_width_no_fall) {
    ff (IQ,IQN) {
      next_state : "D";
      clocked_on : "CLK";
      clear : "!RESET_B";
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
    pin (D) {
      direction : input;
    }
    pin (CLK) {
      direction : input;
    }
    pin (RESET_B) {
      direction : input;
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        rise_constraint (pulse_2) { values ("0.21, 0.25"); }
      }
    }
  }
  /* a pulse width on D with no table */
  cell (hv_width_no_table) {
    ff (IQ,IQN) {
      next_state : "D";
      clocked_on : "CLK";
      clear : "!RESET_B";
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
    pin (D) {
      direction : input;
      timing () {
        related_pin : "D";
        timing_type : min_pulse_width;
      }
    }
    pin (CLK) {
      direction : input;
    }
    pin (RESET_B) {
      direction : input;
    }
  }
  /* a pulse width of CLK taken against RESET_B */
  cell (hv_width_other_pin) {
    ff (IQ,IQN) {
      next_state : "D";
      clocked_on : "CLK";
      clear : "!RESET_B";
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
    pin (D) {
      direction : input;
    }
    pin (CLK) {
      direction : input;
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        rise_constraint (pulse_2) { values ("0.21, 0.25"); }
        fall_constraint (pulse_2) { values ("0.21, 0.25"); }
      }
    }
    pin (RESET_B) {
      direction : input;
    }
  }
  /* a setup against the falling clock of a flop clocked on the rising edge */
  cell (hv_setup_falling) {
    ff (IQ,IQN) {
      next_state : "D";
      clocked_on : "CLK";
      clear : "!RESET_B";
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_2x2) { values ("0.11, 0.13", "0.10, 0.12"); }
        fall_constraint (constraint_2x2) { values ("0.11, 0.13", "0.10, 0.12"); }
      }
    }
    pin (CLK) {
      direction : input;
    }
    pin (RESET_B) {
      direction : input;
    }
  }
  /* a recovery group of an active-low reset with a table for its falling edge as well */
  cell (hv_recovery_asserting) {
    ff (IQ,IQN) {
      next_state : "D";
      clocked_on : "CLK";
      clear : "!RESET_B";
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
    pin (D) {
      direction : input;
    }
    pin (CLK) {
      direction : input;
    }
    pin (RESET_B) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_2x2) { values ("0.11, 0.13", "0.10, 0.12"); }
        fall_constraint (constraint_2x2) { values ("0.11, 0.13", "0.10, 0.12"); }
      }
    }
  }
  /* a recovery check on D, which is no clear or preset */
  cell (hv_recovery_of_data) {
    ff (IQ,IQN) {
      next_state : "D";
      clocked_on : "CLK";
      clear : "!RESET_B";
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_2x2) { values ("0.11, 0.13", "0.10, 0.12"); }
      }
    }
    pin (CLK) {
      direction : input;
    }
    pin (RESET_B) {
      direction : input;
    }
  }
  /* a setup with no hold */
  cell (hv_setup_alone) {
    ff (IQ,IQN) {
      next_state : "D";
      clocked_on : "CLK";
      clear : "!RESET_B";
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) { values ("0.11, 0.13", "0.10, 0.12"); }
        fall_constraint (constraint_2x2) { values ("0.11, 0.13", "0.10, 0.12"); }
      }
    }
    pin (CLK) {
      direction : input;
    }
    pin (RESET_B) {
      direction : input;
    }
  }
  /* a removal with no recovery */
  cell (hv_removal_alone) {
    ff (IQ,IQN) {
      next_state : "D";
      clocked_on : "CLK";
      clear : "!RESET_B";
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
    pin (D) {
      direction : input;
    }
    pin (CLK) {
      direction : input;
    }
    pin (RESET_B) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint_2x2) { values ("0.11, 0.13", "0.10, 0.12"); }
      }
    }
  }
  /* two setup groups of D against CLK */
  cell (hv_second_setup) {
    ff (IQ,IQN) {
      next_state : "D";
      clocked_on : "CLK";
      clear : "!RESET_B";
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) { values ("0.11, 0.13", "0.10, 0.12"); }
        fall_constraint (constraint_2x2) { values ("0.11, 0.13", "0.10, 0.12"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) { values ("0.11, 0.13", "0.10, 0.12"); }
        fall_constraint (constraint_2x2) { values ("0.11, 0.13", "0.10, 0.12"); }
      }
    }
    pin (CLK) {
      direction : input;
    }
    pin (RESET_B) {
      direction : input;
    }
  }
  /* a related transition index that starts just above 0.2 ns */
  cell (hv_constraint_outside) {
    ff (IQ,IQN) {
      next_state : "D";
      clocked_on : "CLK";
      clear : "!RESET_B";
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) { index_1 ("0.21, 0.4"); values ("0.11, 0.13", "0.10, 0.12"); }
        fall_constraint (constraint_2x2) { values ("0.11, 0.13", "0.10, 0.12"); }
      }
    }
    pin (CLK) {
      direction : input;
    }
    pin (RESET_B) {
      direction : input;
    }
  }
  /* a constraint on a delay template */
  cell (hv_constraint_delay_template) {
    ff (IQ,IQN) {
      next_state : "D";
      clocked_on : "CLK";
      clear : "!RESET_B";
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (delay_2x2) { values ("0.11, 0.13", "0.10, 0.12"); }
        fall_constraint (delay_2x2) { values ("0.11, 0.13", "0.10, 0.12"); }
      }
    }
    pin (CLK) {
      direction : input;
    }
    pin (RESET_B) {
      direction : input;
    }
  }
  /* a constraint on a template the library lacks */
  cell (hv_constraint_no_template) {
    ff (IQ,IQN) {
      next_state : "D";
      clocked_on : "CLK";
      clear : "!RESET_B";
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_9x9) { values ("0.11, 0.13", "0.10, 0.12"); }
        fall_constraint (constraint_9x9) { values ("0.11, 0.13", "0.10, 0.12"); }
      }
    }
    pin (CLK) {
      direction : input;
    }
    pin (RESET_B) {
      direction : input;
    }
  }
  /* a constraint value that is no number */
  cell (hv_constraint_garbled) {
    ff (IQ,IQN) {
      next_state : "D";
      clocked_on : "CLK";
      clear : "!RESET_B";
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) { values ("0.11, 0.13", "0.10, 0.1x2"); }
        fall_constraint (constraint_2x2) { values ("0.11, 0.13", "0.10, 0.12"); }
      }
    }
    pin (CLK) {
      direction : input;
    }
    pin (RESET_B) {
      direction : input;
    }
  }
  /* a constraint table with one row for two points */
  cell (hv_constraint_short) {
    ff (IQ,IQN) {
      next_state : "D";
      clocked_on : "CLK";
      clear : "!RESET_B";
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) { values ("0.11, 0.13"); }
        fall_constraint (constraint_2x2) { values ("0.11, 0.13", "0.10, 0.12"); }
      }
    }
    pin (CLK) {
      direction : input;
    }
    pin (RESET_B) {
      direction : input;
    }
  }
  /* a pulse width with one value for two points */
  cell (hv_width_short) {
    ff (IQ,IQN) {
      next_state : "D";
      clocked_on : "CLK";
      clear : "!RESET_B";
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
    pin (D) {
      direction : input;
    }
    pin (CLK) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_2) { values ("0.21"); }
        fall_constraint (pulse_2) { values ("0.21, 0.25"); }
      }
    }
    pin (RESET_B) {
      direction : input;
    }
  }
}
