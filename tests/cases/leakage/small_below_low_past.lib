/* hv_nand2_1 !A&!B simulated at 0.0009 pW and given 3.1e-5 pW below it */
library (zeox_leakage_case) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  cell (hv_inv_1) {
    area : 9.6768;
    cell_leakage_power : 0.343819;
    leakage_power () {
      value : 0.0627472;
      when : "!A";
    }
    leakage_power () {
      value : 0.624891;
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
    cell_leakage_power : 0.326636;
    leakage_power () {
      value : 0.000869;
      when : "!A&!B";
    }
    leakage_power () {
      value : 0.0011;
      when : "!A&B";
    }
    leakage_power () {
      value : 0.0566062;
      when : "A&!B";
    }
    leakage_power () {
      value : 1.24797;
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
