/* Test library with the C-element egret_c2_x1 in standard Liberty form: a statetable whose
   internal node IQ is the output Q, and timing arcs whose when condition is the state of the
   other input in which the arc switches Q. An arc carries the tables of the one edge that Q makes
   in its state. Units are ps, fF and nW, and the figures come from no simulation. */
library (egret_c2_tt) {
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
  cell (egret_c2_x1) {
    area : 21.7728;
    statetable ("A B", "IQ") {
      table : "L L : - : L, \
               H H : - : H, \
               L H : - : N, \
               H L : - : N";
    }
    pin (A) {
      direction : input;
      capacitance : 2.4;
    }
    pin (B) {
      direction : input;
      capacitance : 2.5;
    }
    pin (Q) {
      direction : output;
      internal_node : "IQ";
      max_capacitance : 180;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "B";
        sdf_cond : "B == 1'b1";
        cell_rise (delay_4x4) {
          index_1 ("18.6, 96.6, 329.4, 1263");
          index_2 ("1, 23.4, 64.8, 180");
          values ( \
            "61.0, 109.0, 180.0, 376.0", \
            "83.0, 131.0, 203.0, 399.0", \
            "142.0, 194.0, 268.0, 466.0", \
            "301.0, 379.0, 463.0, 668.0" \
          );
        }
        rise_transition (delay_4x4) {
          index_1 ("18.6, 96.6, 329.4, 1263");
          index_2 ("1, 23.4, 64.8, 180");
          values ( \
            "24.0, 86.0, 197.0, 502.0", \
            "33.0, 91.0, 199.0, 503.0", \
            "61.0, 112.0, 212.0, 509.0", \
            "128.0, 181.0, 268.0, 541.0" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!B";
        sdf_cond : "B == 1'b0";
        cell_fall (delay_4x4) {
          index_1 ("18.6, 96.6, 329.4, 1263");
          index_2 ("1, 23.4, 64.8, 180");
          values ( \
            "52.0, 88.0, 141.0, 285.0", \
            "69.0, 104.0, 158.0, 302.0", \
            "118.0, 160.0, 217.0, 364.0", \
            "253.0, 310.0, 380.0, 537.0" \
          );
        }
        fall_transition (delay_4x4) {
          index_1 ("18.6, 96.6, 329.4, 1263");
          index_2 ("1, 23.4, 64.8, 180");
          values ( \
            "17.0, 59.0, 133.0, 338.0", \
            "26.0, 63.0, 135.0, 339.0", \
            "52.0, 82.0, 148.0, 345.0", \
            "113.0, 149.0, 204.0, 380.0" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "A";
        sdf_cond : "A == 1'b1";
        cell_rise (delay_4x4) {
          index_1 ("18.6, 96.6, 329.4, 1263");
          index_2 ("1, 23.4, 64.8, 180");
          values ( \
            "70.0, 118.0, 190.0, 386.0", \
            "94.0, 142.0, 214.0, 410.0", \
            "155.0, 207.0, 281.0, 479.0", \
            "318.0, 396.0, 480.0, 685.0" \
          );
        }
        rise_transition (delay_4x4) {
          index_1 ("18.6, 96.6, 329.4, 1263");
          index_2 ("1, 23.4, 64.8, 180");
          values ( \
            "25.0, 87.0, 198.0, 503.0", \
            "34.0, 92.0, 200.0, 504.0", \
            "63.0, 114.0, 213.0, 510.0", \
            "131.0, 184.0, 271.0, 543.0" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A";
        sdf_cond : "A == 1'b0";
        cell_fall (delay_4x4) {
          index_1 ("18.6, 96.6, 329.4, 1263");
          index_2 ("1, 23.4, 64.8, 180");
          values ( \
            "63.0, 99.0, 153.0, 297.0", \
            "82.0, 117.0, 171.0, 315.0", \
            "131.0, 174.0, 231.0, 378.0", \
            "270.0, 327.0, 397.0, 554.0" \
          );
        }
        fall_transition (delay_4x4) {
          index_1 ("18.6, 96.6, 329.4, 1263");
          index_2 ("1, 23.4, 64.8, 180");
          values ( \
            "18.0, 60.0, 134.0, 339.0", \
            "27.0, 64.0, 136.0, 340.0", \
            "54.0, 84.0, 150.0, 347.0", \
            "116.0, 152.0, 207.0, 382.0" \
          );
        }
      }
    }
  }
}
