/* wplatch D at its closed-latch capacitance */
library (urlac_typ_1p20V_3p30V_25C) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  cell (wplatch) {
    pin (D) {
      direction : input;
      capacitance : 0.0055458;
      rise_capacitance : 0.0055458;
      fall_capacitance : 0.00551288;
    }
  }
}
