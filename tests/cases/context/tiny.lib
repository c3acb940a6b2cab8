library (ta_tiny) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  nom_voltage : 3.3;
  cell (ta_inv) {
    area : 2.5;
    leakage_power () {
      value : 1.0;
      when : "!A";
    }
    leakage_power () {
      value : 3.0;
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
  cell (ta_nand) {
    area : 4.0;
    leakage_power () {
      value : 1.0;
      when : "!A&!B";
    }
    leakage_power () {
      value : 2.0;
      when : "!A&B";
    }
    leakage_power () {
      value : 6.0;
      when : "A&!B";
    }
    pin (A) {
      direction : input;
    }
    pin (B) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "!(A&B)";
    }
  }
  cell (ta_dff) {
    area : 10.0;
    leakage_power () {
      value : 8.0;
      when : "!D";
    }
    leakage_power () {
      value : 4.0;
      when : "D";
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (CLK) {
      direction : input;
      clock : true;
    }
    pin (D) {
      direction : input;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
  }
  cell (ta_tiehi) {
    area : 1.5;
    cell_leakage_power : 0.5;
    pin (L_HI) {
      direction : output;
      function : "1";
    }
  }
  cell (ta_bare) {
    leakage_power () {
      value : 1.0;
    }
    pin (A) {
      direction : input;
    }
    pin (X) {
      direction : output;
      function : "A";
    }
  }
}
