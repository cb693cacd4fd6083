/* Test library standing in for the kit's shipped Liberty, with figures unlike kit_tt.lib. Its figures come from no simulation. */
library (kit_shipped_tt) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_voltage : 1.2;
  nom_temperature : 25;
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.3294, 1.263");
    index_2 ("0.001, 0.0648, 0.18");
  }
  power_lut_template (power_3x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.3294, 1.263");
    index_2 ("0.001, 0.0648, 0.18");
  }
  cell (sg13g2_inv_1) {
    area : 5.4432;
    cell_leakage_power : 64.12;
    pin (A) {
      direction : input;
      capacitance : 0.00287;
    }
    pin (Y) {
      direction : output;
      function : "!(A)";
      max_capacitance : 0.18;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.001, 0.0648, 0.18");
          values ( \
            "0.0211, 0.2046, 0.5301", \
            "0.0633, 0.3712, 0.7082", \
            "0.0931, 0.6780, 1.1687" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.001, 0.0648, 0.18");
          values ( \
            "0.0131, 0.2733, 0.7450", \
            "0.0601, 0.3177, 0.7549", \
            "0.1372, 0.5451, 0.9628" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.001, 0.0648, 0.18");
          values ( \
            "0.0204, 0.1681, 0.4270", \
            "0.0657, 0.3449, 0.6272", \
            "0.1096, 0.6478, 1.0893" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.001, 0.0648, 0.18");
          values ( \
            "0.0107, 0.2037, 0.5563", \
            "0.0543, 0.2636, 0.5778", \
            "0.1292, 0.4797, 0.8164" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.001, 0.0648, 0.18");
          values ( \
            "0.00156, 0.00195, 0.00167", \
            "0.00226, 0.00173, 0.00164", \
            "0.00593, 0.00299, 0.00197" \
          );
        }
        fall_power (power_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.001, 0.0648, 0.18");
          values ( \
            "0.00159, 0.00198, 0.00174", \
            "0.00209, 0.00176, 0.00194", \
            "0.00564, 0.00284, 0.00232" \
          );
        }
      }
    }
  }
  cell (sg13g2_buf_2) {
    area : 9.072;
    cell_leakage_power : 183.2;
    pin (A) {
      direction : input;
      capacitance : 0.00265;
    }
    pin (X) {
      direction : output;
      function : "A";
      max_capacitance : 0.18;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.001, 0.0648, 0.18");
          values ( \
            "0.0462, 0.1847, 0.3489", \
            "0.1077, 0.2770, 0.4412", \
            "0.2155, 0.3899, 0.5643" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.001, 0.0648, 0.18");
          values ( \
            "0.0164, 0.1334, 0.3181", \
            "0.0267, 0.1334, 0.3181", \
            "0.0421, 0.1436, 0.3283" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.001, 0.0648, 0.18");
          values ( \
            "0.0513, 0.1949, 0.3694", \
            "0.1180, 0.2975, 0.4720", \
            "0.2462, 0.4207, 0.6053" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.001, 0.0648, 0.18");
          values ( \
            "0.0154, 0.1129, 0.2668", \
            "0.0257, 0.1129, 0.2668", \
            "0.0400, 0.1231, 0.2770" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.001, 0.0648, 0.18");
          values ( \
            "0.0043, 0.0045, 0.0046", \
            "0.0047, 0.0046, 0.0045", \
            "0.0064, 0.0053, 0.0048" \
          );
        }
        fall_power (power_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.001, 0.0648, 0.18");
          values ( \
            "0.0041, 0.0043, 0.0044", \
            "0.0045, 0.0044, 0.0043", \
            "0.0062, 0.0051, 0.0046" \
          );
        }
      }
    }
  }
}
