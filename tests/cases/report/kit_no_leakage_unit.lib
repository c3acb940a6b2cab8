/* A library header with no leakage_power_unit */
library (kit_no_leakage_unit) {
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
}
