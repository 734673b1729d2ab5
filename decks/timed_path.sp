* koibis timed_path: {{TITLE}}

* Include the darea stand-in first, so that ngspice keeps its dantenna over the kit's.
.include {{STANDIN}}
{{MODELS}}
.include {{NETLIST}}
.include {{CELLS}}

* Tie sub! to 0 V, a fixture as in dc_iv.sp
.global sub!
vsub sub! 0 0

.option itl1={{ITL1}} itl2={{ITL2}} itl4={{ITL4}} gminsteps={{GMINSTEPS}} srcsteps={{SRCSTEPS}} {{OP_START}}
* Hold the supplies
vvss vss 0 0
vvdd vdd 0 {{VDD}}
viovss iovss 0 0
viovdd iovdd 0 {{IOVDD}}

* Clock in a 0, a 1 and a 0, the data changing at each falling clock edge
{{SOURCES}}

* Place the path as the mapped netlist holds it
{{INSTANCES}}

* Attach the lumped C
cload pad 0 {{LOAD}}

* Hold c2p low for the operating point only. The flip-flop's holding latch has two stable states there, and gmin
* stepping failed between them on Out4mA and Out16mA at min. The first clock edge clocks in the same 0.
.ic v(c2p)=0

.control
set num_threads=1
set wr_singlescale
option numdgt=10
tran {{STEP}} {{STOP}}
wrdata wave.txt v(clk) v(pad) v(c2p)
.endc
.end
