/* sg13g2_io_peer_slow_1p08V_3p0V_125C: the kit's output pads as CharLib characterised them.
   Written by koibis/peer_liberty.py from CharLib 1.0.0 runs by `make study`.
   index_1 (input_net_transition) is CharLib's input ramp, which spans 0 to 100 %, times 0.8, so that it is
   the transition between this library's slew thresholds (10 % and 90 %). CharLib's ramp is index_1 / 0.8.
   c2p and c2p_en carry their charge over swing in transients of the kit's netlist (a 0.125 ns ramp, the pad
   into 1 pF, the mean of both edges); the three-state pad carries its capacitance with the driver off at
   iovdd/2, from an AC run at 1 MHz. */
library (sg13g2_io_peer_slow_1p08V_3p0V_125C) {
  comment : "koibis/peer_liberty.py from CharLib 1.0.0 runs by `make study`";
  delay_model : table_lookup;
  bus_naming_style : "%s[%d]";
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
  nom_process : 1;
  nom_voltage : 1.08;
  nom_temperature : 125;
  operating_conditions (sg13g2_io_peer_slow_1p08V_3p0V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : sg13g2_io_peer_slow_1p08V_3p0V_125C;
  voltage_map (vdd, 1.08);
  voltage_map (vss, 0);
  voltage_map (iovdd, 3);
  voltage_map (iovss, 0);
  lu_table_template (delay_template_2x4) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.5");
    index_2 ("1, 2, 5, 20");
  }
  cell (sg13g2_IOPadOut4mA) {
    pad_cell : true;
    area : 14400;
    pg_pin (vdd) {
      pg_type : primary_power;
      voltage_name : "vdd";
    }
    pg_pin (vss) {
      pg_type : primary_ground;
      voltage_name : "vss";
    }
    pg_pin (iovdd) {
      pg_type : primary_power;
      voltage_name : "iovdd";
    }
    pg_pin (iovss) {
      pg_type : primary_ground;
      voltage_name : "iovss";
    }
    pin (pad) {
      direction : output;
      is_pad : true;
      related_power_pin : iovdd;
      related_ground_pin : iovss;
      function : "c2p";
      timing () {
        related_pin : "c2p";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_2x4) {
          index_1 ("0.1, 0.5");
          index_2 ("1, 2, 5, 20");
          values ( \
            "2.327959, 2.997388, 4.989714, 14.932560", \
            "2.516883, 3.186291, 5.178640, 15.121480");
        }
        rise_transition (delay_template_2x4) {
          index_1 ("0.1, 0.5");
          index_2 ("1, 2, 5, 20");
          values ( \
            "1.600763, 2.968071, 7.106069, 27.827570", \
            "1.600533, 2.968056, 7.106027, 27.827580");
        }
        cell_fall (delay_template_2x4) {
          index_1 ("0.1, 0.5");
          index_2 ("1, 2, 5, 20");
          values ( \
            "2.298656, 2.953027, 4.923358, 14.791220", \
            "2.335144, 2.989496, 4.959807, 14.827650");
        }
        fall_transition (delay_template_2x4) {
          index_1 ("0.1, 0.5");
          index_2 ("1, 2, 5, 20");
          values ( \
            "1.495373, 2.778491, 6.677087, 26.196890", \
            "1.495479, 2.778453, 6.677095, 26.196920");
        }
      }
    }
    pin (c2p) {
      direction : input;
      related_power_pin : vdd;
      related_ground_pin : vss;
      capacitance : 0.038342;
    }
  }
  cell (sg13g2_IOPadOut16mA) {
    pad_cell : true;
    area : 14400;
    pg_pin (vdd) {
      pg_type : primary_power;
      voltage_name : "vdd";
    }
    pg_pin (vss) {
      pg_type : primary_ground;
      voltage_name : "vss";
    }
    pg_pin (iovdd) {
      pg_type : primary_power;
      voltage_name : "iovdd";
    }
    pg_pin (iovss) {
      pg_type : primary_ground;
      voltage_name : "iovss";
    }
    pin (pad) {
      direction : output;
      is_pad : true;
      related_power_pin : iovdd;
      related_ground_pin : iovss;
      function : "c2p";
      timing () {
        related_pin : "c2p";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_2x4) {
          index_1 ("0.1, 0.5");
          index_2 ("1, 2, 5, 20");
          values ( \
            "2.308195, 2.544642, 3.103509, 5.611703", \
            "2.497181, 2.733635, 3.292497, 5.800694");
        }
        rise_transition (delay_template_2x4) {
          index_1 ("0.1, 0.5");
          index_2 ("1, 2, 5, 20");
          values ( \
            "0.707751, 1.033682, 2.000064, 7.075111", \
            "0.707825, 1.034006, 1.999747, 7.075246");
        }
        cell_fall (delay_template_2x4) {
          index_1 ("0.1, 0.5");
          index_2 ("1, 2, 5, 20");
          values ( \
            "2.264288, 2.449326, 2.928189, 5.306683", \
            "2.301429, 2.486448, 2.965243, 5.343480");
        }
        fall_transition (delay_template_2x4) {
          index_1 ("0.1, 0.5");
          index_2 ("1, 2, 5, 20");
          values ( \
            "0.874515, 1.113722, 1.944716, 6.652246", \
            "0.874982, 1.114125, 1.945362, 6.652323");
        }
      }
    }
    pin (c2p) {
      direction : input;
      related_power_pin : vdd;
      related_ground_pin : vss;
      capacitance : 0.038342;
    }
  }
  cell (sg13g2_IOPadTriOut30mA) {
    pad_cell : true;
    area : 14400;
    pg_pin (vdd) {
      pg_type : primary_power;
      voltage_name : "vdd";
    }
    pg_pin (vss) {
      pg_type : primary_ground;
      voltage_name : "vss";
    }
    pg_pin (iovdd) {
      pg_type : primary_power;
      voltage_name : "iovdd";
    }
    pg_pin (iovss) {
      pg_type : primary_ground;
      voltage_name : "iovss";
    }
    pin (pad) {
      /* The c2p_en to pad arcs (three_state_enable and three_state_disable) are not characterised: the CharLib wrapper ties c2p_en high. */
      direction : output;
      is_pad : true;
      related_power_pin : iovdd;
      related_ground_pin : iovss;
      function : "c2p";
      three_state : "!c2p_en";
      capacitance : 0.221926;
      timing () {
        related_pin : "c2p";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_2x4) {
          index_1 ("0.1, 0.5");
          index_2 ("1, 2, 5, 20");
          values ( \
            "2.664549, 2.881099, 3.330225, 4.834941", \
            "2.738190, 2.954672, 3.403679, 4.908374");
        }
        rise_transition (delay_template_2x4) {
          index_1 ("0.1, 0.5");
          index_2 ("1, 2, 5, 20");
          values ( \
            "0.682549, 0.920897, 1.483287, 4.078572", \
            "0.681994, 0.920789, 1.483306, 4.078579");
        }
        cell_fall (delay_template_2x4) {
          index_1 ("0.1, 0.5");
          index_2 ("1, 2, 5, 20");
          values ( \
            "2.792829, 2.921846, 3.248170, 4.537064", \
            "2.899453, 3.028223, 3.354439, 4.642423");
        }
        fall_transition (delay_template_2x4) {
          index_1 ("0.1, 0.5");
          index_2 ("1, 2, 5, 20");
          values ( \
            "1.293021, 1.376401, 1.737845, 3.943454", \
            "1.310948, 1.392302, 1.751078, 3.950701");
        }
      }
    }
    pin (c2p) {
      direction : input;
      related_power_pin : vdd;
      related_ground_pin : vss;
      capacitance : 0.031542;
    }
    pin (c2p_en) {
      direction : input;
      related_power_pin : vdd;
      related_ground_pin : vss;
      capacitance : 0.025792;
    }
  }
  cell (sg13g2_IOPadInOut4mA) {
    pad_cell : true;
    area : 14400;
    pg_pin (vdd) {
      pg_type : primary_power;
      voltage_name : "vdd";
    }
    pg_pin (vss) {
      pg_type : primary_ground;
      voltage_name : "vss";
    }
    pg_pin (iovdd) {
      pg_type : primary_power;
      voltage_name : "iovdd";
    }
    pg_pin (iovss) {
      pg_type : primary_ground;
      voltage_name : "iovss";
    }
    pin (pad) {
      /* The c2p_en to pad arcs (three_state_enable and three_state_disable) are not characterised: the CharLib wrapper ties c2p_en high. */
      direction : inout;
      is_pad : true;
      related_power_pin : iovdd;
      related_ground_pin : iovss;
      function : "c2p";
      three_state : "!c2p_en";
      capacitance : 0.12637;
      timing () {
        related_pin : "c2p";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_2x4) {
          index_1 ("0.1, 0.5");
          index_2 ("1, 2, 5, 20");
          values ( \
            "2.430061, 3.099721, 5.092146, 15.035030", \
            "2.503455, 3.173124, 5.165520, 15.108420");
        }
        rise_transition (delay_template_2x4) {
          index_1 ("0.1, 0.5");
          index_2 ("1, 2, 5, 20");
          values ( \
            "1.625572, 2.992899, 7.130958, 27.852210", \
            "1.625439, 2.992975, 7.130916, 27.852280");
        }
        cell_fall (delay_template_2x4) {
          index_1 ("0.1, 0.5");
          index_2 ("1, 2, 5, 20");
          values ( \
            "2.463353, 3.123056, 5.098016, 14.968910", \
            "2.563896, 3.222400, 5.196334, 15.066560");
        }
        fall_transition (delay_template_2x4) {
          index_1 ("0.1, 0.5");
          index_2 ("1, 2, 5, 20");
          values ( \
            "1.507711, 2.798779, 6.698451, 26.219040", \
            "1.509132, 2.798739, 6.698414, 26.219040");
        }
      }
    }
    pin (c2p) {
      direction : input;
      related_power_pin : vdd;
      related_ground_pin : vss;
      capacitance : 0.031542;
    }
    pin (c2p_en) {
      direction : input;
      related_power_pin : vdd;
      related_ground_pin : vss;
      capacitance : 0.025792;
    }
    pin (p2c) {
      /* The pad to p2c arc is not characterised: the CharLib wrapper leaves p2c open. */
      direction : output;
      related_power_pin : vdd;
      related_ground_pin : vss;
      function : "pad";
    }
  }
  cell (sg13g2_IOPadInOut30mA) {
    pad_cell : true;
    area : 14400;
    pg_pin (vdd) {
      pg_type : primary_power;
      voltage_name : "vdd";
    }
    pg_pin (vss) {
      pg_type : primary_ground;
      voltage_name : "vss";
    }
    pg_pin (iovdd) {
      pg_type : primary_power;
      voltage_name : "iovdd";
    }
    pg_pin (iovss) {
      pg_type : primary_ground;
      voltage_name : "iovss";
    }
    pin (pad) {
      /* The c2p_en to pad arcs (three_state_enable and three_state_disable) are not characterised: the CharLib wrapper ties c2p_en high. */
      direction : inout;
      is_pad : true;
      related_power_pin : iovdd;
      related_ground_pin : iovss;
      function : "c2p";
      three_state : "!c2p_en";
      capacitance : 0.237891;
      timing () {
        related_pin : "c2p";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_2x4) {
          index_1 ("0.1, 0.5");
          index_2 ("1, 2, 5, 20");
          values ( \
            "2.668219, 2.883873, 3.332172, 4.836423", \
            "2.741775, 2.957408, 3.405642, 4.909854");
        }
        rise_transition (delay_template_2x4) {
          index_1 ("0.1, 0.5");
          index_2 ("1, 2, 5, 20");
          values ( \
            "0.687788, 0.924909, 1.486783, 4.081770", \
            "0.687773, 0.924628, 1.486430, 4.081762");
        }
        cell_fall (delay_template_2x4) {
          index_1 ("0.1, 0.5");
          index_2 ("1, 2, 5, 20");
          values ( \
            "2.795172, 2.923952, 3.249942, 4.538556", \
            "2.901779, 3.030317, 3.356208, 4.643913");
        }
        fall_transition (delay_template_2x4) {
          index_1 ("0.1, 0.5");
          index_2 ("1, 2, 5, 20");
          values ( \
            "1.293815, 1.377798, 1.739714, 3.946008", \
            "1.311666, 1.393668, 1.752946, 3.953263");
        }
      }
    }
    pin (c2p) {
      direction : input;
      related_power_pin : vdd;
      related_ground_pin : vss;
      capacitance : 0.031542;
    }
    pin (c2p_en) {
      direction : input;
      related_power_pin : vdd;
      related_ground_pin : vss;
      capacitance : 0.025792;
    }
    pin (p2c) {
      /* The pad to p2c arc is not characterised: the CharLib wrapper leaves p2c open. */
      direction : output;
      related_power_pin : vdd;
      related_ground_pin : vss;
      function : "pad";
    }
  }
}
