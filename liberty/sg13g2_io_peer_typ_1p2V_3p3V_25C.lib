/* sg13g2_io_peer_typ_1p2V_3p3V_25C: the kit's output pads as CharLib characterised them.
   Written by koibis/peer_liberty.py from CharLib 1.0.0 runs by `make study`.
   index_1 (input_net_transition) is CharLib's input ramp, which spans 0 to 100 %, times 0.8, so that it is
   the transition between this library's slew thresholds (10 % and 90 %). CharLib's ramp is index_1 / 0.8.
   c2p and c2p_en carry their charge over swing in transients of the kit's netlist (a 0.125 ns ramp, the pad
   into 1 pF, the mean of both edges); the three-state pad carries its capacitance with the driver off at
   iovdd/2, from an AC run at 1 MHz. */
library (sg13g2_io_peer_typ_1p2V_3p3V_25C) {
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
  nom_voltage : 1.2;
  nom_temperature : 25;
  operating_conditions (sg13g2_io_peer_typ_1p2V_3p3V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : sg13g2_io_peer_typ_1p2V_3p3V_25C;
  voltage_map (vdd, 1.2);
  voltage_map (vss, 0);
  voltage_map (iovdd, 3.3);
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
            "1.345822, 1.782125, 3.077174, 9.535275", \
            "1.537657, 1.973968, 3.269022, 9.727135");
        }
        rise_transition (delay_template_2x4) {
          index_1 ("0.1, 0.5");
          index_2 ("1, 2, 5, 20");
          values ( \
            "1.033526, 1.917955, 4.594305, 17.995680", \
            "1.033396, 1.917959, 4.594297, 17.995680");
        }
        cell_fall (delay_template_2x4) {
          index_1 ("0.1, 0.5");
          index_2 ("1, 2, 5, 20");
          values ( \
            "1.157693, 1.582280, 2.857648, 9.241025", \
            "1.194155, 1.618694, 2.894042, 9.277403");
        }
        fall_transition (delay_template_2x4) {
          index_1 ("0.1, 0.5");
          index_2 ("1, 2, 5, 20");
          values ( \
            "0.942649, 1.758777, 4.235798, 16.633420", \
            "0.942459, 1.758667, 4.235808, 16.633430");
        }
      }
    }
    pin (c2p) {
      direction : input;
      related_power_pin : vdd;
      related_ground_pin : vss;
      capacitance : 0.040363;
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
            "1.354880, 1.512291, 1.878584, 3.509165", \
            "1.546826, 1.704177, 2.070485, 3.701056");
        }
        rise_transition (delay_template_2x4) {
          index_1 ("0.1, 0.5");
          index_2 ("1, 2, 5, 20");
          values ( \
            "0.470578, 0.683198, 1.304755, 4.581837", \
            "0.471485, 0.683324, 1.304759, 4.581895");
        }
        cell_fall (delay_template_2x4) {
          index_1 ("0.1, 0.5");
          index_2 ("1, 2, 5, 20");
          values ( \
            "1.138202, 1.259867, 1.571328, 3.101628", \
            "1.175082, 1.296724, 1.608127, 3.138270");
        }
        fall_transition (delay_template_2x4) {
          index_1 ("0.1, 0.5");
          index_2 ("1, 2, 5, 20");
          values ( \
            "0.581674, 0.730814, 1.248273, 4.223459", \
            "0.582388, 0.731270, 1.248814, 4.223581");
        }
      }
    }
    pin (c2p) {
      direction : input;
      related_power_pin : vdd;
      related_ground_pin : vss;
      capacitance : 0.040363;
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
      capacitance : 0.211381;
      timing () {
        related_pin : "c2p";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_2x4) {
          index_1 ("0.1, 0.5");
          index_2 ("1, 2, 5, 20");
          values ( \
            "1.594268, 1.740461, 2.042402, 3.030717", \
            "1.648327, 1.794308, 2.096143, 3.084395");
        }
        rise_transition (delay_template_2x4) {
          index_1 ("0.1, 0.5");
          index_2 ("1, 2, 5, 20");
          values ( \
            "0.456745, 0.621329, 0.993072, 2.661812", \
            "0.456178, 0.620734, 0.993036, 2.661855");
        }
        cell_fall (delay_template_2x4) {
          index_1 ("0.1, 0.5");
          index_2 ("1, 2, 5, 20");
          values ( \
            "1.485452, 1.569347, 1.782855, 2.619858", \
            "1.575123, 1.658889, 1.872263, 2.708898");
        }
        fall_transition (delay_template_2x4) {
          index_1 ("0.1, 0.5");
          index_2 ("1, 2, 5, 20");
          values ( \
            "0.881603, 0.928539, 1.152987, 2.526935", \
            "0.893660, 0.938542, 1.161645, 2.532088");
        }
      }
    }
    pin (c2p) {
      direction : input;
      related_power_pin : vdd;
      related_ground_pin : vss;
      capacitance : 0.033255;
    }
    pin (c2p_en) {
      direction : input;
      related_power_pin : vdd;
      related_ground_pin : vss;
      capacitance : 0.027088;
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
      capacitance : 0.122036;
      timing () {
        related_pin : "c2p";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_2x4) {
          index_1 ("0.1, 0.5");
          index_2 ("1, 2, 5, 20");
          values ( \
            "1.399704, 1.836110, 3.131264, 9.589441", \
            "1.453377, 1.889795, 3.184948, 9.643124");
        }
        rise_transition (delay_template_2x4) {
          index_1 ("0.1, 0.5");
          index_2 ("1, 2, 5, 20");
          values ( \
            "1.049850, 1.934554, 4.610840, 18.012170", \
            "1.049889, 1.934608, 4.610860, 18.012220");
        }
        cell_fall (delay_template_2x4) {
          index_1 ("0.1, 0.5");
          index_2 ("1, 2, 5, 20");
          values ( \
            "1.261774, 1.689842, 2.968190, 9.353483", \
            "1.347433, 1.774721, 3.052390, 9.437255");
        }
        fall_transition (delay_template_2x4) {
          index_1 ("0.1, 0.5");
          index_2 ("1, 2, 5, 20");
          values ( \
            "0.950551, 1.771964, 4.249681, 16.647780", \
            "0.951739, 1.771957, 4.249683, 16.647790");
        }
      }
    }
    pin (c2p) {
      direction : input;
      related_power_pin : vdd;
      related_ground_pin : vss;
      capacitance : 0.033255;
    }
    pin (c2p_en) {
      direction : input;
      related_power_pin : vdd;
      related_ground_pin : vss;
      capacitance : 0.027088;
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
      capacitance : 0.227533;
      timing () {
        related_pin : "c2p";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_2x4) {
          index_1 ("0.1, 0.5");
          index_2 ("1, 2, 5, 20");
          values ( \
            "1.596819, 1.742351, 2.043749, 3.031689", \
            "1.650813, 1.796214, 2.097485, 3.085385");
        }
        rise_transition (delay_template_2x4) {
          index_1 ("0.1, 0.5");
          index_2 ("1, 2, 5, 20");
          values ( \
            "0.461028, 0.624092, 0.995048, 2.663994", \
            "0.459897, 0.623703, 0.995201, 2.663949");
        }
        cell_fall (delay_template_2x4) {
          index_1 ("0.1, 0.5");
          index_2 ("1, 2, 5, 20");
          values ( \
            "1.487000, 1.570732, 1.784035, 2.620838", \
            "1.576617, 1.660281, 1.873450, 2.709876");
        }
        fall_transition (delay_template_2x4) {
          index_1 ("0.1, 0.5");
          index_2 ("1, 2, 5, 20");
          values ( \
            "0.881973, 0.929456, 1.154216, 2.528613", \
            "0.894076, 0.939502, 1.162793, 2.533739");
        }
      }
    }
    pin (c2p) {
      direction : input;
      related_power_pin : vdd;
      related_ground_pin : vss;
      capacitance : 0.033255;
    }
    pin (c2p_en) {
      direction : input;
      related_power_pin : vdd;
      related_ground_pin : vss;
      capacitance : 0.027088;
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
