/* Made by CharLib 1.0.0's Library, Cell and TimingData classes in .venv-charlib, with made-up values that all differ (slews 0.1/0.8 and 0.5/0.8 ns, loads 1, 5 and 20 pF) */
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

  /* SG13G2_IOPADOUT16MA_WRAP */
  cell (SG13G2_IOPADOUT16MA_WRAP) {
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
        fall_transition (delay_template_2x3) {
          index_1 ("0.125, 0.625");
          index_2 ("1.0, 5.0, 20.0");
          values ( \
            "4.200000, 4.213000, 4.226000", \
            "4.310000, 4.324700, 4.339400");
        }
      }
    }
  }

  /* SG13G2_IOPADTRIOUT30MA_WRAP */
  cell (SG13G2_IOPADTRIOUT30MA_WRAP) {
    area : 0;
    pin (A) {
      direction : input;
      capacitance : 0.014300;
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
            "5.000000, 5.013000, 5.026000", \
            "5.110000, 5.124700, 5.139400");
        }
        rise_transition (delay_template_2x3) {
          index_1 ("0.125, 0.625");
          index_2 ("1.0, 5.0, 20.0");
          values ( \
            "5.400000, 5.413000, 5.426000", \
            "5.510000, 5.524700, 5.539400");
        }
        cell_fall (delay_template_2x3) {
          index_1 ("0.125, 0.625");
          index_2 ("1.0, 5.0, 20.0");
          values ( \
            "5.800000, 5.813000, 5.826000", \
            "5.910000, 5.924700, 5.939400");
        }
        fall_transition (delay_template_2x3) {
          index_1 ("0.125, 0.625");
          index_2 ("1.0, 5.0, 20.0");
          values ( \
            "6.200000, 6.213000, 6.226000", \
            "6.310000, 6.324700, 6.339400");
        }
      }
    }
  }

  /* SG13G2_IOPADINOUT4MA_WRAP */
  cell (SG13G2_IOPADINOUT4MA_WRAP) {
    area : 0;
    pin (A) {
      direction : input;
      capacitance : 0.015300;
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
            "7.000000, 7.013000, 7.026000", \
            "7.110000, 7.124700, 7.139400");
        }
        rise_transition (delay_template_2x3) {
          index_1 ("0.125, 0.625");
          index_2 ("1.0, 5.0, 20.0");
          values ( \
            "7.400000, 7.413000, 7.426000", \
            "7.510000, 7.524700, 7.539400");
        }
        cell_fall (delay_template_2x3) {
          index_1 ("0.125, 0.625");
          index_2 ("1.0, 5.0, 20.0");
          values ( \
            "7.800000, 7.813000, 7.826000", \
            "7.910000, 7.924700, 7.939400");
        }
        fall_transition (delay_template_2x3) {
          index_1 ("0.125, 0.625");
          index_2 ("1.0, 5.0, 20.0");
          values ( \
            "8.200000, 8.213000, 8.226000", \
            "8.310000, 8.324700, 8.339400");
        }
      }
    }
  }

  /* SG13G2_IOPADINOUT30MA_WRAP */
  cell (SG13G2_IOPADINOUT30MA_WRAP) {
    area : 0;
    pin (A) {
      direction : input;
      capacitance : 0.016300;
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
            "9.000000, 9.013000, 9.026000", \
            "9.110000, 9.124700, 9.139400");
        }
        rise_transition (delay_template_2x3) {
          index_1 ("0.125, 0.625");
          index_2 ("1.0, 5.0, 20.0");
          values ( \
            "9.400000, 9.413000, 9.426000", \
            "9.510000, 9.524700, 9.539400");
        }
        cell_fall (delay_template_2x3) {
          index_1 ("0.125, 0.625");
          index_2 ("1.0, 5.0, 20.0");
          values ( \
            "9.800000, 9.813000, 9.826000", \
            "9.910000, 9.924700, 9.939400");
        }
        fall_transition (delay_template_2x3) {
          index_1 ("0.125, 0.625");
          index_2 ("1.0, 5.0, 20.0");
          values ( \
            "10.200000, 10.213000, 10.226000", \
            "10.310000, 10.324700, 10.339400");
        }
      }
    }
  }
}
