/* Test library standing in for the kit cells as the characteriser measures them. Its figures come from no simulation. */
library (kit_tt) {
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
    cell_leakage_power : 63.0032;
    pin (A) {
      direction : input;
      capacitance : 0.0029;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.18;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.001, 0.0648, 0.18");
          values ( \
            "0.0205, 0.1995, 0.5182", \
            "0.0615, 0.3633, 0.6931", \
            "0.0905, 0.6631, 1.1435" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.001, 0.0648, 0.18");
          values ( \
            "0.0150, 0.2671, 0.7297", \
            "0.0585, 0.2900, 0.7393", \
            "0.1337, 0.5338, 0.9500" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.001, 0.0648, 0.18");
          values ( \
            "0.0199, 0.1635, 0.4177", \
            "0.0640, 0.3373, 0.6136", \
            "0.1069, 0.6337, 1.0659" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.001, 0.0648, 0.18");
          values ( \
            "0.0110, 0.2600, 0.5700", \
            "0.0550, 0.2700, 0.5800", \
            "0.1300, 0.4800, 0.8100" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.001, 0.0648, 0.18");
          values ( \
            "0.00152, 0.00190, 0.00163", \
            "0.00220, 0.00169, 0.00160", \
            "0.00579, 0.00292, 0.00193" \
          );
        }
        fall_power (power_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.001, 0.0648, 0.18");
          values ( \
            "0.00155, 0.00193, 0.00170", \
            "0.00204, 0.00172, 0.00190", \
            "0.00550, 0.00277, 0.00227" \
          );
        }
      }
    }
  }
  cell (sg13g2_buf_2) {
    area : 9.072;
    cell_leakage_power : 181.545;
    pin (A) {
      direction : input;
      capacitance : 0.00262;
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
            "0.0450, 0.1800, 0.3400", \
            "0.1050, 0.2700, 0.4300", \
            "0.2100, 0.3800, 0.5500" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.001, 0.0648, 0.18");
          values ( \
            "0.0160, 0.1300, 0.3100", \
            "0.0260, 0.1300, 0.3100", \
            "0.0410, 0.1400, 0.3200" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.001, 0.0648, 0.18");
          values ( \
            "0.0500, 0.1900, 0.3600", \
            "0.1150, 0.2900, 0.4600", \
            "0.2400, 0.4100, 0.5900" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.001, 0.0648, 0.18");
          values ( \
            "0.0150, 0.1100, 0.2600", \
            "0.0250, 0.1100, 0.2600", \
            "0.0390, 0.1200, 0.2700" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.001, 0.0648, 0.18");
          values ( \
            "0.0042, 0.0044, 0.0045", \
            "0.0046, 0.0045, 0.0044", \
            "0.0062, 0.0052, 0.0047" \
          );
        }
        fall_power (power_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.001, 0.0648, 0.18");
          values ( \
            "0.0040, 0.0042, 0.0043", \
            "0.0044, 0.0043, 0.0042", \
            "0.0060, 0.0050, 0.0045" \
          );
        }
      }
    }
  }
}
