/* Cells whose tables the writer must refuse, and one with arcs under two when conditions */
library (zeox_tables) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.2, 0.4");
    index_2 ("0.005, 0.01, 0.02");
  }
  cell (hv_rows_short) {
    pin (Y) {
      direction : "output";
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_3x3) {
          values ("0.06, 0.09, 0.14", "0.07, 0.10, 0.15");
        }
        cell_fall (delay_3x3) {
          values ("0.04, 0.06, 0.10", "0.05, 0.07, 0.11", "0.07, 0.10, 0.14");
        }
      }
    }
    pin (A) {
      direction : "input";
    }
  }
  cell (hv_outside) {
    pin (Y) {
      direction : "output";
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_3x3) {
          index_2 ("0.02, 0.04, 0.08");
          values ("0.06, 0.09, 0.14", "0.07, 0.10, 0.15", "0.09, 0.13, 0.18");
        }
        cell_fall (delay_3x3) {
          index_2 ("0.02, 0.04, 0.08");
          values ("0.04, 0.06, 0.10", "0.05, 0.07, 0.11", "0.07, 0.10, 0.14");
        }
      }
    }
    pin (A) {
      direction : "input";
    }
  }
  cell (hv_no_fall) {
    pin (Y) {
      direction : "output";
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_3x3) {
          values ("0.06, 0.09, 0.14", "0.07, 0.10, 0.15", "0.09, 0.13, 0.18");
        }
      }
    }
    pin (A) {
      direction : "input";
    }
  }
  cell (hv_when) {
    pin (Y) {
      direction : "output";
      function : "!(A & B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        when : "B";
        cell_rise (delay_3x3) {
          values ("0.3, 0.3, 0.3", "0.3, 0.3, 0.3", "0.3, 0.3, 0.3");
        }
        cell_fall (delay_3x3) {
          values ("0.1, 0.1, 0.1", "0.1, 0.1, 0.1", "0.1, 0.1, 0.1");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        when : "!B";
        cell_rise (delay_3x3) {
          values ("0.2, 0.2, 0.2", "0.2, 0.2, 0.2", "0.2, 0.2, 0.2");
        }
        cell_fall (delay_3x3) {
          values ("0.4, 0.4, 0.4", "0.4, 0.4, 0.4", "0.4, 0.4, 0.4");
        }
      }
    }
    pin (A) {
      direction : "input";
    }
    pin (B) {
      direction : "input";
    }
  }
  cell (hv_mux_default_last) {
    pin (X) {
      direction : "output";
      function : "(A0&!S)|(A1&S)";
      timing () {
        related_pin : "S";
        timing_sense : positive_unate;
        when : "!A0&A1";
        cell_rise (delay_3x3) {
          values ("0.3, 0.3, 0.3", "0.3, 0.3, 0.3", "0.3, 0.3, 0.3");
        }
        cell_fall (delay_3x3) {
          values ("0.1, 0.1, 0.1", "0.1, 0.1, 0.1", "0.1, 0.1, 0.1");
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : negative_unate;
        when : "A0&!A1";
        cell_rise (delay_3x3) {
          values ("0.2, 0.2, 0.2", "0.2, 0.2, 0.2", "0.2, 0.2, 0.2");
        }
        cell_fall (delay_3x3) {
          values ("0.4, 0.4, 0.4", "0.4, 0.4, 0.4", "0.4, 0.4, 0.4");
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        cell_rise (delay_3x3) {
          values ("0.25, 0.25, 0.25", "0.25, 0.25, 0.25", "0.25, 0.25, 0.25");
        }
        cell_fall (delay_3x3) {
          values ("0.35, 0.35, 0.35", "0.35, 0.35, 0.35", "0.35, 0.35, 0.35");
        }
      }
    }
    pin (A0) {
      direction : "input";
    }
    pin (A1) {
      direction : "input";
    }
    pin (S) {
      direction : "input";
    }
  }
  cell (hv_mux_default_first) {
    pin (X) {
      direction : "output";
      function : "(A0&!S)|(A1&S)";
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        cell_rise (delay_3x3) {
          values ("0.25, 0.25, 0.25", "0.25, 0.25, 0.25", "0.25, 0.25, 0.25");
        }
        cell_fall (delay_3x3) {
          values ("0.35, 0.35, 0.35", "0.35, 0.35, 0.35", "0.35, 0.35, 0.35");
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : negative_unate;
        when : "A0&!A1";
        cell_rise (delay_3x3) {
          values ("0.2, 0.2, 0.2", "0.2, 0.2, 0.2", "0.2, 0.2, 0.2");
        }
        cell_fall (delay_3x3) {
          values ("0.4, 0.4, 0.4", "0.4, 0.4, 0.4", "0.4, 0.4, 0.4");
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : positive_unate;
        when : "!A0&A1";
        cell_rise (delay_3x3) {
          values ("0.3, 0.3, 0.3", "0.3, 0.3, 0.3", "0.3, 0.3, 0.3");
        }
        cell_fall (delay_3x3) {
          values ("0.1, 0.1, 0.1", "0.1, 0.1, 0.1", "0.1, 0.1, 0.1");
        }
      }
    }
    pin (A0) {
      direction : "input";
    }
    pin (A1) {
      direction : "input";
    }
    pin (S) {
      direction : "input";
    }
  }
}
