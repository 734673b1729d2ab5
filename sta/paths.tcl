# OpenSTA: clock to pad on the timed paths

# The caller sets these before it sources this file:
#   koibis_liberties           the standard-cell Liberty and the pad Liberty of one corner
#   koibis_netlist             the netlist that sta/map.tcl wrote
#   koibis_top                 its top module
#   koibis_clock_port          the clock port
#   koibis_clock_transition_ns the clock port's input transition, in the standard-cell Liberty's slew thresholds
#   koibis_loads_pf            lumped C on each pad's output port, in pF
#   koibis_paths               one {pad_cell output_port} pair for each pad to time
# Each arrival is printed on a line of its own that starts with "koibis-path", which koibis/timed_paths.py reads,
# after the report_checks text it was taken from.
foreach name {koibis_liberties koibis_netlist koibis_top koibis_clock_port koibis_clock_transition_ns
              koibis_loads_pf koibis_paths} {
  if {![info exists $name]} {
    error "koibis: $name is not set; set it before sourcing sta/paths.tcl"
  }
}

# Read the arrival of one report_checks text, and fail on anything but one path to the port on the edge
proc koibis_arrival {text port edge} {
  set mark [expr {$edge eq "rise" ? "^" : "v"}]
  if {![regexp -line {^Startpoint: \S+ \(rising edge-triggered flip-flop clocked by \S+\)$} $text]} {
    error "koibis: the path to $port ($edge) does not start at a flip-flop on a rising clock edge:\n$text"
  }
  if {![regexp -line "^Endpoint: $port \\(output port" $text]} {
    error "koibis: the path ($edge) does not end at $port:\n$text"
  }
  if {[regexp -all -line {^\s*([0-9.]+)\s+data arrival time$} $text] != 1} {
    error "koibis: the report to $port ($edge) holds no single data arrival time:\n$text"
  }
  regexp -line {^\s*([0-9.]+)\s+data arrival time$} $text -> arrival
  if {![regexp -line "^\[-0-9. \]+ [string map {^ \\^} $mark] $port \\(out\\)$" $text]} {
    error "koibis: the report to $port does not end on a $edge edge:\n$text"
  }
  return $arrival
}

# Read the libraries and the netlist
foreach liberty $koibis_liberties {
  if {[llength [read_liberty $liberty]] == 0} {
    error "koibis: OpenSTA read no library from $liberty"
  }
}
read_verilog $koibis_netlist
if {![link_design $koibis_top]} {
  error "koibis: $koibis_top did not link"
}
puts "koibis-path liberties=[join $koibis_liberties ,] netlist=$koibis_netlist"

# Set the clock and its transition, in ns and pF whatever the libraries use
set_cmd_units -time ns -capacitance pF
create_clock -name clk -period 1000 [get_ports $koibis_clock_port]
set_propagated_clock [all_clocks]
set_input_transition $koibis_clock_transition_ns [get_ports $koibis_clock_port]
set count 0

foreach load $koibis_loads_pf {
  foreach pair $koibis_paths {
    lassign $pair cell port
    set_load $load [get_ports $port]
    set_output_delay 0 -clock clk [get_ports $port]

    foreach edge {rise fall} {
      # Report the path from the rising clock edge, and read the arrival by report_checks and by the Tcl API
      sta::redirect_string_begin
      report_checks -rise_from [get_clocks clk] -${edge}_to [get_ports $port] -path_delay max -format full \
        -digits 4 -fields {slew cap}
      set text [sta::redirect_string_end]
      puts $text
      set arrival [koibis_arrival $text $port $edge]
      set ends [find_timing_paths -rise_from [get_clocks clk] -${edge}_to [get_ports $port] -path_delay max]
      if {[llength $ends] != 1} {
        error "koibis: [llength $ends] paths to $port ($edge), not one"
      }
      set end [lindex $ends 0]

      # The path end's method gives seconds, whatever set_cmd_units says
      set api_ns [expr {[$end data_arrival_time] * 1e9}]
      if {abs($api_ns - $arrival) > 1e-4} {
        error "koibis: $port ($edge): report_checks gives $arrival ns, the Tcl API $api_ns ns"
      }
      set pins {}
      foreach pin [[$end path] pins] {
        set pins [linsert $pins 0 [get_full_name $pin]]
      }
      puts "koibis-path pad=$cell port=$port load_pf=$load edge=$edge arrival_ns=$arrival\
            clock_transition_ns=$koibis_clock_transition_ns path=[join $pins ,]"
      incr count
    }
  }
}
puts "koibis-path done lines=$count"
