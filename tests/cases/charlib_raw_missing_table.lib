/* Made by CharLib 1.0.0's Library, Cell and TimingData classes in .venv-charlib, with made-up values that all differ, the TriOut30mA wrapper given no fall_transition table */
library (charlib_peer_typ) {
  technology : cmos;
  delay_model : table_lookup;
  bus_naming_style : "%s[%d]";

  /* Units */
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1Ohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit : "1pF";

  /* Slew characteristics */
  slew_upper_threshold_pct_rise : 90;
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_fall : 90;
  slew_lower_threshold_pct_fall : 10;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;

  /* Operating Conditions */
  nom_process : 1;
  nom_voltage : 3.3;
  nom_temperature : 25;

  /* Table Templates */
  lu_table_template (delay_template_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.125, 0.625");
    index_2 ("1.0, 5.0, 20.0");
  }

  /* SG13G2_IOPADOUT4MA_WRAP */
  cell (SG13G2_IOPADOUT4MA_WRAP) {
    area : 0;
    pin (A) {
      direction : input;
      capacitance : 0.012300;
      rise_capacitance : 0.000000;
      fall_capacitance : 0.000000;
    }
    pin (Y) {
      direction : output;
      capacitance : 0.000000;
      rise_capacitance : 0.000000;
      fall_capacitance : 0.000000;
      function : "A";
      timing () {
        related_pin : "A";
        cell_rise (delay_template_2x3) {
          index_1 ("0.125, 0.625");
          index_2 ("1.0, 5.0, 20.0");
          values ( \
            "1.000000, 1.013000, 1.026000", \
            "1.110000, 1.124700, 1.139400");
        }
        rise_transition (delay_template_2x3) {
          index_1 ("0.125, 0.625");
          index_2 ("1.0, 5.0, 20.0");
          values ( \
            "1.400000, 1.413000, 1.426000", \
            "1.510000, 1.524700, 1.539400");
        }
        cell_fall (delay_template_2x3) {
          index_1 ("0.125, 0.625");
          index_2 ("1.0, 5.0, 20.0");
          values ( \
            "1.800000, 1.813000, 1.826000", \
            "1.910000, 1.924700, 1.939400");
        }
        fall_transition (delay_template_2x3) {
          index_1 ("0.125, 0.625");
          index_2 ("1.0, 5.0, 20.0");
          values ( \
            "2.200000, 2.213000, 2.226000", \
            "2.310000, 2.324700, 2.339400");
        }
      }
    }
  }

  /* SG13G2_IOPADTRIOUT30MA_WRAP */
  cell (SG13G2_IOPADTRIOUT30MA_WRAP) {
    area : 0;
    pin (A) {
      direction : input;
      capacitance : 0.013300;
      rise_capacitance : 0.000000;
      fall_capacitance : 0.000000;
    }
    pin (Y) {
      direction : output;
      capacitance : 0.000000;
      rise_capacitance : 0.000000;
      fall_capacitance : 0.000000;
      function : "A";
      timing () {
        related_pin : "A";
        cell_rise (delay_template_2x3) {
          index_1 ("0.125, 0.625");
          index_2 ("1.0, 5.0, 20.0");
          values ( \
            "3.000000, 3.013000, 3.026000", \
            "3.110000, 3.124700, 3.139400");
        }
        rise_transition (delay_template_2x3) {
          index_1 ("0.125, 0.625");
          index_2 ("1.0, 5.0, 20.0");
          values ( \
            "3.400000, 3.413000, 3.426000", \
            "3.510000, 3.524700, 3.539400");
        }
        cell_fall (delay_template_2x3) {
          index_1 ("0.125, 0.625");
          index_2 ("1.0, 5.0, 20.0");
          values ( \
            "3.800000, 3.813000, 3.826000", \
            "3.910000, 3.924700, 3.939400");
        }
      }
    }
  }
}
