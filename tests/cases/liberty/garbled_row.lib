/* Garbled test case: the second row of values on line 19 has one value where index_2 has two. */
library (garbled) {
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  cell (egret_inv_x1) {
    area : 4.5;
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        cell_rise (delay) {
          index_1 ("0.0186, 0.3294");
          index_2 ("0.001, 0.0648");
          values ( \
            "0.02, 0.2", \
            "0.06" \
          );
        }
      }
    }
  }
}
