* koibis load: {{TITLE}}
* The pad netlist on a test load: one core-side edge of {{TEDGE}} s at {{T0}} s; v(pad) is written.
* The darea stand-in (section 9 of the plan) comes first, so ngspice keeps its dantenna over the kit's.
.include {{STANDIN}}
{{MODELS}}
.include {{NETLIST}}

* Fixture, not an edit of the netlist: sub! is tied to 0 V (see dc_iv.sp).
.global sub!
vsub sub! 0 0

.option itl1={{ITL1}} itl2={{ITL2}} itl4={{ITL4}} gminsteps={{GMINSTEPS}} srcsteps={{SRCSTEPS}}
vvss vss 0 0
vvdd vdd 0 {{VDD}}
viovss iovss 0 0
viovdd iovdd 0 {{IOVDD}}
vc2p c2p 0 pwl(0 {{V0}} {{T0}} {{V0}} {{T1}} {{V1}})
{{CONTROLS}}
xpad {{PORTS}} {{PAD}}

* The test load.
{{LOAD}}

.control
set num_threads=1
set wr_singlescale
option numdgt=10
tran {{STEP}} {{STOP}}
wrdata wave.txt v(pad)
.endc
.end
