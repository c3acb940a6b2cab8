/* A kit-shaped flip-flop with small tables for the cell report's tests. Its constraint
   template names the constrained pin first, as the kit's does. */
library (kit_flop) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  lu_table_template (CONSTRAINT_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263");
    index_2 ("0.0186, 0.51636, 1.263");
  }
  lu_table_template (TIMING_DELAY_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0966, 0.174, 0.3294");
    index_2 ("0.001, 0.0234, 0.039");
  }
  lu_table_template (mpw_CONSTRAINT_3) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263");
  }
  cell ("sg13g2_dfrbp_1") {
    area : 52.6176;
    cell_leakage_power : 600;
    leakage_power () {
      value : 400;
      when : "!CLK&!D&!RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 500;
      when : "!CLK&!D&RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 900;
      when : "CLK&D&RESET_B&Q&!Q_N";
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (TIMING_DELAY_3x3) {
          index_1 ("0.0966, 0.174, 0.3294");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.26, 0.36, 0.44", \
            "0.30, 0.40, 0.48", \
            "0.36, 0.46, 0.54" \
          );
        }
        cell_fall (TIMING_DELAY_3x3) {
          values ( \
            "0.17, 0.25, 0.31", \
            "0.20, 0.28, 0.34", \
            "0.25, 0.33, 0.39" \
          );
        }
      }
    }
    pin (CLK) {
      clock : true;
      direction : "input";
      capacitance : 0.0028;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_3) {
          values ("0.15, 0.25, 0.40");
        }
        fall_constraint (mpw_CONSTRAINT_3) {
          values ("0.20, 0.30, 0.45");
        }
      }
    }
    pin (D) {
      direction : "input";
      capacitance : 0.0015;
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_3x3) {
          values ("-0.05, -0.03, -0.01", "-0.09, -0.07, -0.05", "-0.13, -0.11, -0.09");
        }
        fall_constraint (CONSTRAINT_3x3) {
          values ("-0.04, -0.02, 0.00", "-0.10, -0.08, -0.06", "-0.16, -0.14, -0.12");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_3x3) {
          values ("0.10, 0.06, 0.02", "0.20, 0.16, 0.12", "0.30, 0.26, 0.22");
        }
        fall_constraint (CONSTRAINT_3x3) {
          values ("0.12, 0.10, 0.08", "0.16, 0.14, 0.12", "0.20, 0.18, 0.16");
        }
      }
    }
    pin (RESET_B) {
      direction : "input";
      capacitance : 0.0051;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (CONSTRAINT_3x3) {
          values ("0.14, 0.12, 0.10", "0.18, 0.16, 0.14", "0.22, 0.20, 0.18");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (CONSTRAINT_3x3) {
          values ("-0.12, -0.10, -0.08", "-0.16, -0.14, -0.12", "-0.20, -0.18, -0.16");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_3) {
          values ("0.11, 0.31, 0.51");
        }
      }
    }
    ff (IQ,IQN) {
      clear : "!RESET_B";
      clocked_on : "CLK";
      next_state : "D";
    }
  }
}
