/* The leakage states of kit_flop.lib written in nW */
library (kit_leakage_nw) {
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1nW";
  time_unit : "1ns";
  cell ("sg13g2_dfrbp_1") {
    leakage_power () {
      value : 0.4;
      when : "!CLK&!D&!RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 0.5;
      when : "!CLK&!D&RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 0.9;
      when : "CLK&D&RESET_B&Q&!Q_N";
    }
  }
}
