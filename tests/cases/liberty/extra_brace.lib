library (zeox_case) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  cell (hv_tiehi) {
    area : 9.6768;
    pin (L_HI) {
      direction : "output";
      function : "1";
    }
  }
  }
}
