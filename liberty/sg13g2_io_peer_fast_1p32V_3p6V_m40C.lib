/* sg13g2_io_peer_fast_1p32V_3p6V_m40C: the kit's output pads as CharLib characterised them.
   Written by koibis/peer_liberty.py from CharLib 1.0.0 runs by `make study`.
   index_1 (input_net_transition) is CharLib's input ramp, which spans 0 to 100 %, times 0.8, so that it is
   the transition between this library's slew thresholds (10 % and 90 %). CharLib's ramp is index_1 / 0.8.
   c2p and c2p_en carry their charge over swing in transients of the kit's netlist (a 0.125 ns ramp, the pad
   into 1 pF, the mean of both edges); the three-state pad carries its capacitance with the driver off at
   iovdd/2, from an AC run at 1 MHz. */
library (sg13g2_io_peer_fast_1p32V_3p6V_m40C) {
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
  nom_voltage : 1.32;
  nom_temperature : -40;
  operating_conditions (sg13g2_io_peer_fast_1p32V_3p6V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : sg13g2_io_peer_fast_1p32V_3p6V_m40C;
  voltage_map (vdd, 1.32);
  voltage_map (vss, 0);
  voltage_map (iovdd, 3.6);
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
            "0.930702, 1.235055, 2.137004, 6.630982", \
            "1.094186, 1.398588, 2.300537, 6.794505");
        }
        rise_transition (delay_template_2x4) {
          index_1 ("0.1, 0.5");
          index_2 ("1, 2, 5, 20");
          values ( \
            "0.721145, 1.337687, 3.205136, 12.557420", \
            "0.720835, 1.337720, 3.205141, 12.557420");
        }
        cell_fall (delay_template_2x4) {
          index_1 ("0.1, 0.5");
          index_2 ("1, 2, 5, 20");
          values ( \
            "0.712515, 1.017331, 1.932403, 6.511520", \
            "0.736081, 1.040953, 1.956075, 6.535217");
        }
        fall_transition (delay_template_2x4) {
          index_1 ("0.1, 0.5");
          index_2 ("1, 2, 5, 20");
          values ( \
            "0.662625, 1.240613, 2.993210, 11.764460", \
            "0.662576, 1.240540, 2.993205, 11.764450");
        }
      }
    }
    pin (c2p) {
      direction : input;
      related_power_pin : vdd;
      related_ground_pin : vss;
      capacitance : 0.042667;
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
            "0.960956, 1.076180, 1.337180, 2.474305", \
            "1.124503, 1.239748, 1.500753, 2.637844");
        }
        rise_transition (delay_template_2x4) {
          index_1 ("0.1, 0.5");
          index_2 ("1, 2, 5, 20");
          values ( \
            "0.344748, 0.497073, 0.927279, 3.203665", \
            "0.345244, 0.497267, 0.927312, 3.203719");
        }
        cell_fall (delay_template_2x4) {
          index_1 ("0.1, 0.5");
          index_2 ("1, 2, 5, 20");
          values ( \
            "0.702778, 0.790579, 1.014110, 2.105582", \
            "0.726383, 0.814027, 1.037667, 2.129057");
        }
        fall_transition (delay_template_2x4) {
          index_1 ("0.1, 0.5");
          index_2 ("1, 2, 5, 20");
          values ( \
            "0.429779, 0.532820, 0.892927, 2.987770", \
            "0.429476, 0.534010, 0.893295, 2.987808");
        }
      }
    }
    pin (c2p) {
      direction : input;
      related_power_pin : vdd;
      related_ground_pin : vss;
      capacitance : 0.042666;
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
      capacitance : 0.201591;
      timing () {
        related_pin : "c2p";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_2x4) {
          index_1 ("0.1, 0.5");
          index_2 ("1, 2, 5, 20");
          values ( \
            "1.140028, 1.247485, 1.470706, 2.177033", \
            "1.172165, 1.279188, 1.502145, 2.208311");
        }
        rise_transition (delay_template_2x4) {
          index_1 ("0.1, 0.5");
          index_2 ("1, 2, 5, 20");
          values ( \
            "0.334659, 0.459930, 0.732834, 1.888803", \
            "0.334033, 0.459228, 0.732317, 1.888835");
        }
        cell_fall (delay_template_2x4) {
          index_1 ("0.1, 0.5");
          index_2 ("1, 2, 5, 20");
          values ( \
            "0.948443, 1.008384, 1.161735, 1.761840", \
            "1.017399, 1.077241, 1.230431, 1.830322");
        }
        fall_transition (delay_template_2x4) {
          index_1 ("0.1, 0.5");
          index_2 ("1, 2, 5, 20");
          values ( \
            "0.667877, 0.696547, 0.851368, 1.806240", \
            "0.673673, 0.702044, 0.855640, 1.808688");
        }
      }
    }
    pin (c2p) {
      direction : input;
      related_power_pin : vdd;
      related_ground_pin : vss;
      capacitance : 0.035156;
    }
    pin (c2p_en) {
      direction : input;
      related_power_pin : vdd;
      related_ground_pin : vss;
      capacitance : 0.028443;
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
      capacitance : 0.117292;
      timing () {
        related_pin : "c2p";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_2x4) {
          index_1 ("0.1, 0.5");
          index_2 ("1, 2, 5, 20");
          values ( \
            "0.959239, 1.263685, 2.165753, 6.659808", \
            "0.990512, 1.294943, 2.196986, 6.691068");
        }
        rise_transition (delay_template_2x4) {
          index_1 ("0.1, 0.5");
          index_2 ("1, 2, 5, 20");
          values ( \
            "0.733020, 1.349783, 3.217096, 12.569360", \
            "0.733342, 1.349776, 3.217064, 12.569370");
        }
        cell_fall (delay_template_2x4) {
          index_1 ("0.1, 0.5");
          index_2 ("1, 2, 5, 20");
          values ( \
            "0.777771, 1.084853, 2.001866, 6.582187", \
            "0.844837, 1.151444, 2.068032, 6.648121");
        }
        fall_transition (delay_template_2x4) {
          index_1 ("0.1, 0.5");
          index_2 ("1, 2, 5, 20");
          values ( \
            "0.669208, 1.250062, 3.003559, 11.775390", \
            "0.669671, 1.250066, 3.003605, 11.775370");
        }
      }
    }
    pin (c2p) {
      direction : input;
      related_power_pin : vdd;
      related_ground_pin : vss;
      capacitance : 0.035156;
    }
    pin (c2p_en) {
      direction : input;
      related_power_pin : vdd;
      related_ground_pin : vss;
      capacitance : 0.028443;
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
      capacitance : 0.21795;
      timing () {
        related_pin : "c2p";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_2x4) {
          index_1 ("0.1, 0.5");
          index_2 ("1, 2, 5, 20");
          values ( \
            "1.142030, 1.248950, 1.471689, 2.177749", \
            "1.174127, 1.280727, 1.503123, 2.209020");
        }
        rise_transition (delay_template_2x4) {
          index_1 ("0.1, 0.5");
          index_2 ("1, 2, 5, 20");
          values ( \
            "0.336626, 0.462147, 0.734293, 1.890319", \
            "0.336687, 0.460952, 0.733885, 1.890374");
        }
        cell_fall (delay_template_2x4) {
          index_1 ("0.1, 0.5");
          index_2 ("1, 2, 5, 20");
          values ( \
            "0.949546, 1.009387, 1.162603, 1.762553", \
            "1.018467, 1.078265, 1.231313, 1.831035");
        }
        fall_transition (delay_template_2x4) {
          index_1 ("0.1, 0.5");
          index_2 ("1, 2, 5, 20");
          values ( \
            "0.668202, 0.697145, 0.852213, 1.807438", \
            "0.673946, 0.702751, 0.856567, 1.809933");
        }
      }
    }
    pin (c2p) {
      direction : input;
      related_power_pin : vdd;
      related_ground_pin : vss;
      capacitance : 0.035156;
    }
    pin (c2p_en) {
      direction : input;
      related_power_pin : vdd;
      related_ground_pin : vss;
      capacitance : 0.028443;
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
