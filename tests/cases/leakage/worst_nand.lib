/* small.lib with hv_inv_1's A state 1 % high and hv_nand2_1's A&B state 2 % low, means to match */
library (zeox_leakage_case) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  cell (hv_inv_1) {
    area : 9.6768;
    cell_leakage_power : 0.346944;
    leakage_power () {
      value : 0.0627472;
      when : "!A";
    }
    leakage_power () {
      value : 0.63114;
      when : "A";
    }
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "!A";
    }
  }
  cell (hv_nand2_1) {
    area : 14.5152;
    cell_leakage_power : 0.341281;
    leakage_power () {
      value : 0.022761;
      when : "!A&!B";
    }
    leakage_power () {
      value : 0.0627472;
      when : "!A&B";
    }
    leakage_power () {
      value : 0.0566062;
      when : "A&!B";
    }
    leakage_power () {
      value : 1.22301;
      when : "A&B";
    }
  }
  cell (hv_tiehi) {
    area : 9.6768;
    cell_leakage_power : 0;
    leakage_power () {
      value : 0;
    }
  }
  cell (hv_tap) {
    area : 9.6768;
    dont_use : true;
    cell_leakage_power : 0;
  }
}
