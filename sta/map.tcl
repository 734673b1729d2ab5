# Yosys mapping onto the kit's standard cells

# Run as: yosys -c sta/map.tcl -- DESIGN TOP CELL_LIBERTY PAD_LIBERTY NETLIST_STEM
# It writes NETLIST_STEM.v for OpenSTA and NETLIST_STEM.json for koibis/timed_paths.py, which checks that every
# cell left is a cell of the two Liberty files.
if {[llength $argv] != 5} {
  error "koibis: map.tcl takes DESIGN TOP CELL_LIBERTY PAD_LIBERTY NETLIST_STEM, not: $argv"
}
lassign $argv design top cell_liberty pad_liberty stem

# Read both libraries as black boxes and the design
yosys read_liberty -lib $cell_liberty
yosys read_liberty -lib $pad_liberty
yosys read_verilog $design
yosys hierarchy -check -top $top

# Flatten without scope cells, which no Liberty holds
yosys proc
yosys flatten -noscopeinfo
yosys synth -top $top

# Map flip-flops, logic and constants
yosys dfflibmap -liberty $cell_liberty
yosys abc -liberty $cell_liberty
yosys hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys opt_clean

# Name the cells alike in both netlists, since write_verilog would rename only its own
yosys rename -enumerate

# Write the netlist
yosys stat -liberty $cell_liberty
yosys write_verilog -noattr -noexpr $stem.v
yosys write_json $stem.json
