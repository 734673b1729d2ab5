/* koibis test Liberty, written by hand: a few standard cells of a made-up kit, and a statetable string continued
   over three lines */
library (nokit_stdcell_typ) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  operating_conditions (nokit_stdcell_typ) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : nokit_stdcell_typ;
  cell (nokit_inv) {
    area : 5.4432;
    pin (A) {
      direction : "input";
      capacitance : 0.0031;
    }
    pin (Y) {
      direction : "output";
      function : "!A";
    }
  }
  cell (nokit_dff) {
    area : 48.9888;
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (CLK) {
      clock : true;
      direction : "input";
      capacitance : 0.0017;
    }
    pin (D) {
      direction : "input";
      capacitance : 0.0023;
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
    }
  }
  cell (nokit_tiehi) {
    area : 7.2576;
    pin (L_HI) {
      direction : "output";
      function : "1";
    }
  }
  cell (nokit_tielo) {
    area : 7.2577;
    pin (L_LO) {
      direction : output;
      function : " 0 ";
    }
  }
  cell (nokit_icg) {
    area : 25.4016;
    statetable ("CLK GATE", "int_GATE") {
      table : "L L : - : L ,\
               L H : - : H ,\
               H - : - : N ";
    }
    pin (int_GATE) {
      direction : "internal";
      internal_node : "int_GATE";
    }
    pin (CLK) {
      clock : true;
      direction : "input";
      capacitance : 0.0019;
    }
    pin (GATE) {
      direction : "input";
      capacitance : 0.0013;
    }
    pin (GCLK) {
      direction : "output";
      state_function : "CLK * int_GATE";
    }
  }
}
