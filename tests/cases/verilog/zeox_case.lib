/* Small hand-made library for the Verilog writer's tests */
library (zeox_case) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1,pf);
  nom_voltage : 3.3;
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.2, 0.4");
    index_2 ("0.005, 0.01, 0.02");
  }
  power_lut_template (energy_3x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.2, 0.4");
    index_2 ("0.005, 0.01, 0.02");
  }
  cell (hv_inv_1) {
    area : 9.6768;
    pin (Y) {
      direction : "output";
      function : "!A";
      max_capacitance : 0.1;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          index_1 ("0.1, 0.2, 0.4");
          index_2 ("0.005, 0.01, 0.02");
          values ( \
            "0.0610, 0.0870, 0.1380", \
            "0.0740, 0.1010, 0.1530", \
            "0.0990, 0.1290, 0.1840" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.1, 0.2, 0.4");
          index_2 ("0.005, 0.01, 0.02");
          values ("0.05, 0.08, 0.14", "0.07, 0.10, 0.16", "0.11, 0.14, 0.20");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.1, 0.2, 0.4");
          index_2 ("0.005, 0.01, 0.02");
          values ( \
            "0.0450, 0.0640, 0.1020", \
            "0.0560, 0.0760, 0.1150", \
            "0.0780, 0.1000, 0.1420" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.1, 0.2, 0.4");
          index_2 ("0.005, 0.01, 0.02");
          values ("0.04, 0.06, 0.11", "0.06, 0.08, 0.13", "0.09, 0.11, 0.16");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_3x3) {
          values ("0.010, 0.011, 0.012", "0.011, 0.012, 0.013", "0.013, 0.014, 0.015");
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.0021;
    }
    leakage_power () {
      value : 12.5;
      when : "!A";
    }
  }
  /* inputs ahead of the output here, and tables on a grid of their own */
  cell (hv_nand2_1) {
    area : 14.5152;
    pin (A) {
      direction : "input";
      capacitance : 0.0023;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.0024;
    }
    pin (Y) {
      direction : "output";
      function : "!(A & B)";
      max_capacitance : 0.1;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          index_1 ("0.1, 0.5, 0.9");
          index_2 ("0.002, 0.042, 0.082");
          values ("0.1000, 0.3000, 0.5000", "0.2000, 0.4400, 0.6800", "0.3000, 0.5800, 0.8600");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.1, 0.5, 0.9");
          index_2 ("0.002, 0.042, 0.082");
          values ("0.0800, 0.2200, 0.3600", "0.1600, 0.3400, 0.5200", "0.2400, 0.4600, 0.6800");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          index_1 ("0.1, 0.5, 0.9");
          index_2 ("0.002, 0.042, 0.082");
          values ("0.1200, 0.3400, 0.5600", "0.2200, 0.4800, 0.7400", "0.3200, 0.6200, 0.9200");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.1, 0.5, 0.9");
          index_2 ("0.002, 0.042, 0.082");
          values ("0.0900, 0.2500, 0.4100", "0.1700, 0.3700, 0.5700", "0.2500, 0.4900, 0.7300");
        }
      }
    }
  }
  cell (hv_tiehi) {
    area : 9.6768;
    pin (L_HI) {
      direction : "output";
      function : "1";
    }
  }
  cell (hv_fill_1) {
    area : 2.4192;
    dont_use : true;
  }
}
