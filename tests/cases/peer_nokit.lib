/* koibis test Liberty, written by hand: made-up values that all differ, two pads, one table on a load-first template */
library (nokit_peer_typ) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_rise : 90;
  slew_lower_threshold_pct_fall : 10;
  slew_upper_threshold_pct_fall : 90;
  lu_table_template (transition_first) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.2, 0.8");
    index_2 ("1, 4, 10");
  }
  lu_table_template (load_first) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("1, 4, 10");
    index_2 ("0.05, 0.2, 0.8");
  }
  cell (sg13g2_IOPadOut4mA) {
    pin (c2p) {
      direction : input;
      capacitance : 0.03;
    }
    pin (pad) {
      direction : output;
      function : "c2p";
      timing () {
        related_pin : "c2p";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (transition_first) {
          values ( \
            "1.10, 1.90, 3.70", \
            "1.25, 2.08, 3.95", \
            "1.70, 2.60, 4.65" \
          );
        }
        rise_transition (transition_first) {
          values ( \
            "0.90, 2.30, 5.10", \
            "0.94, 2.36, 5.22", \
            "1.06, 2.51, 5.47" \
          );
        }
        cell_fall (transition_first) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("1, 4, 10");
          values ( \
            "1.05, 1.81, 3.52", \
            "1.19, 1.98, 3.76", \
            "1.61, 2.47, 4.42" \
          );
        }
        fall_transition (transition_first) {
          values ( \
            "0.85, 2.17, 4.81", \
            "0.89, 2.23, 4.93", \
            "1.00, 2.37, 5.16" \
          );
        }
      }
    }
  }
  cell (sg13g2_IOPadTriOut30mA) {
    pin (c2p) {
      direction : input;
      capacitance : 0.027;
    }
    pin (c2p_en) {
      direction : input;
      capacitance : 0.026;
    }
    pin (pad) {
      direction : output;
      function : "c2p";
      three_state : "c2p_en'";
      capacitance : 0.3;
      rise_capacitance : 0.3;
      rise_capacitance_range (0.3, 0.3);
      fall_capacitance : 0.35;
      fall_capacitance_range (0.35, 0.35);
      timing () {
        related_pin : "c2p";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (load_first) {
          values ( \
            "0.71, 0.76, 0.93", \
            "0.98, 1.04, 1.22", \
            "1.52, 1.59, 1.80" \
          );
        }
        rise_transition (load_first) {
          values ( \
            "0.33, 0.35, 0.41", \
            "0.79, 0.82, 0.89", \
            "1.71, 1.75, 1.84" \
          );
        }
        cell_fall (load_first) {
          values ( \
            "0.66, 0.72, 0.90", \
            "0.92, 0.99, 1.18", \
            "1.43, 1.51, 1.73" \
          );
        }
        fall_transition (load_first) {
          values ( \
            "0.31, 0.34, 0.40", \
            "0.74, 0.78, 0.86", \
            "1.62, 1.67, 1.77" \
          );
        }
      }
      timing () {
        related_pin : "c2p_en";
        timing_sense : positive_unate;
        timing_type : three_state_enable;
        cell_rise (transition_first) {
          values ( \
            "2.11, 2.32, 2.63", \
            "2.17, 2.39, 2.71", \
            "2.34, 2.57, 2.92" \
          );
        }
        cell_fall (transition_first) {
          values ( \
            "2.01, 2.21, 2.52", \
            "2.08, 2.29, 2.61", \
            "2.23, 2.46, 2.83" \
          );
        }
        rise_transition (transition_first) {
          values ( \
            "0.36, 0.84, 1.79", \
            "0.38, 0.87, 1.83", \
            "0.42, 0.93, 1.91" \
          );
        }
        fall_transition (transition_first) {
          values ( \
            "0.34, 0.80, 1.70", \
            "0.36, 0.83, 1.74", \
            "0.40, 0.88, 1.82" \
          );
        }
      }
    }
  }
}
