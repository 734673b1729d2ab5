# OpenSTA: pad delay and transition at each load and input transition

# Check the caller's settings
# sta takes no arguments, so the caller sets koibis_liberty (one corner's pad Liberty), koibis_pads (kit cell names),
# koibis_loads_pf, koibis_transitions_ns (in the Liberty's own slew thresholds) and koibis_work (a folder for the
# one-pad Verilog files) before it sources this file. Every figure goes on a line of its own that starts with
# "koibis-sta", which koibis/peer_compare.py reads.
foreach name {koibis_liberty koibis_pads koibis_loads_pf koibis_transitions_ns koibis_work} {
  if {![info exists $name]} {
    error "koibis: $name is not set; set it before sourcing sta/transition.tcl"
  }
}

# Write a one-pad design, c2p and pad as its ports and the enable tied high
proc koibis_verilog {cell folder} {
  set connections [list ".c2p(c2p)" ".pad(pad)"]
  if {[llength [get_lib_pins -quiet "*/$cell/c2p_en"]] > 0} {
    lappend connections ".c2p_en(1'b1)"
  }
  set module "koibis_peer_$cell"
  set path [file join $folder "$module.v"]
  set stream [open $path w]
  puts $stream "module $module (c2p, pad);"
  puts $stream "  input c2p;"
  puts $stream "  output pad;"
  puts $stream "  $cell pad_cell ([join $connections {, }]);"
  puts $stream "endmodule"
  close $stream
  return [list $path $module]
}

# Read one figure of report_dcalc for an edge, and fail if it is absent
proc koibis_dcalc {text edge name} {
  set mark [expr {$edge eq "rise" ? {c2p \^ -> pad \^} : {c2p v -> pad v}}]
  set pattern "${mark}\n.*?total_output_net_capacitance = (\[-+0-9.eE\]+)\n.*?\n$name = (\[-+0-9.eE\]+)\n"
  if {$name eq "Slew"} {
    set pattern "${mark}\n.*?\nDelay = \[^\n\]*\n.*?total_output_net_capacitance = (\[-+0-9.eE\]+)\n"
    append pattern ".*?\nSlew = (\[-+0-9.eE\]+)\n"
  }
  if {![regexp $pattern $text -> load value]} {
    error "koibis: report_dcalc gave no $name for the $edge edge of c2p to pad"
  }
  return [list $load $value]
}

file mkdir $koibis_work
if {[llength [read_liberty $koibis_liberty]] == 0} {
  error "koibis: OpenSTA read no library from $koibis_liberty"
}
puts "koibis-sta liberty=$koibis_liberty"
set count 0

foreach cell $koibis_pads {
  if {[llength [get_lib_cells -quiet "*/$cell"]] == 0} {
    error "koibis: $koibis_liberty has no cell $cell"
  }
  lassign [koibis_verilog $cell $koibis_work] verilog module
  read_verilog $verilog
  link_design $module

  # Give every figure in ns and pF, whatever units the Liberty uses
  set_cmd_units -time ns -capacitance pF
  set arc [get_timing_edges -from [get_pins pad_cell/c2p] -to [get_pins pad_cell/pad]]
  if {[llength $arc] != 1} {
    error "koibis: $cell has [llength $arc] timing arcs from c2p to pad, not one"
  }

  foreach load $koibis_loads_pf {
    foreach transition $koibis_transitions_ns {
      set_load $load [get_ports pad]
      set_input_transition $transition [get_ports c2p]

      # Read both edges by the Tcl API and by report_dcalc, which must agree
      sta::redirect_string_begin
      report_dcalc -from [get_pins pad_cell/c2p] -to [get_pins pad_cell/pad] -digits 8
      set text [sta::redirect_string_end]
      foreach edge {rise fall} {
        set delay [get_property $arc "delay_max_$edge"]
        set slew [get_property [get_pins pad_cell/pad] "slew_max_$edge"]
        lassign [koibis_dcalc $text $edge Delay] total dcalc_delay
        lassign [koibis_dcalc $text $edge Slew] slew_total dcalc_slew
        if {abs($delay - $dcalc_delay) > 1e-6 || abs($slew - $dcalc_slew) > 1e-6 || $total != $slew_total} {
          error "koibis: $cell $edge at $load pF, $transition ns: the Tcl API gives $delay and $slew ns,\
                 report_dcalc $dcalc_delay and $dcalc_slew ns"
        }
        puts "koibis-sta pad=$cell load_pf=$load transition_ns=$transition edge=$edge delay_ns=$delay\
              transition_out_ns=$slew total_load_pf=$total"
        incr count
      }
    }
  }
}
puts "koibis-sta done lines=$count"
