* koibis load: {{TITLE}}

* Include the darea stand-in first, so that ngspice keeps its dantenna over the kit's.
.include {{STANDIN}}
{{MODELS}}
.include {{NETLIST}}

* Tie sub! to 0 V, a fixture as in dc_iv.sp
.global sub!
vsub sub! 0 0

.option itl1={{ITL1}} itl2={{ITL2}} itl4={{ITL4}} gminsteps={{GMINSTEPS}} srcsteps={{SRCSTEPS}} {{OP_START}}
* Hold the supplies
vvss vss 0 0
vvdd vdd 0 {{VDD}}
viovss iovss 0 0
viovdd iovdd 0 {{IOVDD}}
* Drive one core-side edge of {{TEDGE}} s at {{T0}} s
vc2p c2p 0 pwl(0 {{V0}} {{T0}} {{V0}} {{T1}} {{V1}})
{{CONTROLS}}
xpad {{PORTS}} {{PAD}}

* Attach the test load
{{LOAD}}

.control
set num_threads=1
set wr_singlescale
option numdgt=10
tran {{STEP}} {{STOP}}
wrdata wave.txt {{PROBES}}
.endc
.end
