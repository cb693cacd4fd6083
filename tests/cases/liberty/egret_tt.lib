/* Test library in the characteriser's format, with units in ps, fF and nW. Its figures are set
   so that egret_inv_x1 lies above sg13g2_inv_1 of kit_tt.lib in some figures and below it in
   others, and egret_buf_x2 lies below sg13g2_buf_2 in every figure. They come from no simulation. */
library (egret_tt) {
  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  current_unit : "1uA";
  leakage_power_unit : "1nW";
  time_unit : "1ps";
  voltage_unit : "1V";
  nom_voltage : 1.2;
  nom_temperature : 25;
  lu_table_template (delay_4x4) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("18.6, 96.6, 329.4, 1263");
    index_2 ("1, 23.4, 64.8, 180");
  }
  power_lut_template (power_4x4) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("18.6, 96.6, 329.4, 1263");
    index_2 ("1, 23.4, 64.8, 180");
  }
  cell (egret_inv_x1) {
    area : 4.5;
    cell_leakage_power : 0.05;
    leakage_power () {
      value : 0.062;
      when : "A";
    }
    leakage_power () {
      value : 0.038;
      when : "!A";
    }
    pin (A) {
      direction : input;
      capacitance : 3.1;
      rise_capacitance : 3.2;
      fall_capacitance : 3.0;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 180;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_4x4) {
          index_1 ("18.6, 96.6, 329.4, 1263");
          index_2 ("1, 23.4, 64.8, 180");
          values ( \
            "22.0, 88.0, 205.0, 540.0", \
            "41.0, 127.0, 248.0, 580.0", \
            "64.0, 215.0, 370.0, 700.0", \
            "95.0, 390.0, 670.0, 1160.0" \
          );
        }
        rise_transition (delay_4x4) {
          index_1 ("18.6, 96.6, 329.4, 1263");
          index_2 ("1, 23.4, 64.8, 180");
          values ( \
            "12.6, 100.0, 267.1, 729.7", \
            "29.4, 110.2, 268.4, 730.6", \
            "58.5, 167.6, 310.4, 739.3", \
            "133.7, 345.9, 533.8, 942.7" \
          );
        }
        cell_fall (delay_4x4) {
          index_1 ("18.6, 96.6, 329.4, 1263");
          index_2 ("1, 23.4, 64.8, 180");
          values ( \
            "18.0, 70.0, 160.0, 410.0", \
            "36.0, 83.0, 210.0, 460.0", \
            "60.0, 200.0, 330.0, 600.0", \
            "100.0, 375.0, 620.0, 1050.0" \
          );
        }
        fall_transition (delay_4x4) {
          index_1 ("18.6, 96.6, 329.4, 1263");
          index_2 ("1, 23.4, 64.8, 180");
          values ( \
            "10.4, 75.1, 198.9, 544.0", \
            "25.1, 88.9, 202.9, 544.0", \
            "53.0, 145.1, 257.6, 565.0", \
            "126.0, 310.1, 469.4, 799.4" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_4x4) {
          index_1 ("18.6, 96.6, 329.4, 1263");
          index_2 ("1, 23.4, 64.8, 180");
          values ( \
            "1.52, 1.95, 1.90, 1.63", \
            "1.52, 1.71, 1.75, 1.68", \
            "2.20, 1.81, 1.80, 1.60", \
            "5.79, 3.86, 2.92, 1.93" \
          );
        }
        fall_power (power_4x4) {
          index_1 ("18.6, 96.6, 329.4, 1263");
          index_2 ("1, 23.4, 64.8, 180");
          values ( \
            "1.55, 2.00, 1.93, 1.70", \
            "1.43, 1.75, 1.84, 1.59", \
            "2.04, 1.76, 1.75, 1.90", \
            "5.50, 3.57, 2.77, 2.27" \
          );
        }
      }
    }
  }
  cell (egret_buf_x2) {
    area : 7.2576;
    cell_leakage_power : 0.15;
    leakage_power () {
      value : 0.16;
      when : "A";
    }
    leakage_power () {
      value : 0.14;
      when : "!A";
    }
    pin (A) {
      direction : input;
      capacitance : 2.5;
      rise_capacitance : 2.6;
      fall_capacitance : 2.4;
    }
    pin (X) {
      direction : output;
      function : "A";
      max_capacitance : 180;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_4x4) {
          index_1 ("18.6, 96.6, 329.4, 1263");
          index_2 ("1, 23.4, 64.8, 180");
          values ( \
            "40.0, 100.0, 170.0, 330.0", \
            "60.0, 152.0, 200.0, 360.0", \
            "100.0, 180.0, 260.0, 420.0", \
            "200.0, 290.0, 370.0, 540.0" \
          );
        }
        rise_transition (delay_4x4) {
          index_1 ("18.6, 96.6, 329.4, 1263");
          index_2 ("1, 23.4, 64.8, 180");
          values ( \
            "15.0, 60.0, 120.0, 300.0", \
            "18.0, 62.0, 121.0, 301.0", \
            "25.0, 66.0, 125.0, 305.0", \
            "40.0, 75.0, 133.0, 312.0" \
          );
        }
        cell_fall (delay_4x4) {
          index_1 ("18.6, 96.6, 329.4, 1263");
          index_2 ("1, 23.4, 64.8, 180");
          values ( \
            "45.0, 110.0, 180.0, 350.0", \
            "65.0, 171.0, 215.0, 380.0", \
            "110.0, 200.0, 280.0, 450.0", \
            "230.0, 320.0, 400.0, 580.0" \
          );
        }
        fall_transition (delay_4x4) {
          index_1 ("18.6, 96.6, 329.4, 1263");
          index_2 ("1, 23.4, 64.8, 180");
          values ( \
            "14.0, 50.0, 100.0, 250.0", \
            "17.0, 52.0, 101.0, 251.0", \
            "24.0, 56.0, 105.0, 255.0", \
            "38.0, 65.0, 113.0, 262.0" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_4x4) {
          index_1 ("18.6, 96.6, 329.4, 1263");
          index_2 ("1, 23.4, 64.8, 180");
          values ( \
            "4.00, 4.10, 4.20, 4.30", \
            "4.05, 4.15, 4.25, 4.35", \
            "4.50, 4.40, 4.30, 4.20", \
            "6.00, 5.50, 5.00, 4.50" \
          );
        }
        fall_power (power_4x4) {
          index_1 ("18.6, 96.6, 329.4, 1263");
          index_2 ("1, 23.4, 64.8, 180");
          values ( \
            "3.80, 3.90, 4.00, 4.10", \
            "3.85, 3.95, 4.05, 4.15", \
            "4.30, 4.20, 4.10, 4.00", \
            "5.80, 5.30, 4.80, 4.30" \
          );
        }
      }
    }
  }
}
