* koibis pin charge: {{TITLE}}

* Include the darea stand-in first, so that ngspice keeps its dantenna over the kit's.
.include {{STANDIN}}
{{MODELS}}
.include {{NETLIST}}

* Tie sub! to 0 V, a fixture as in dc_iv.sp
.global sub!
vsub sub! 0 0

.option itl1={{ITL1}} itl2={{ITL2}} itl4={{ITL4}} gminsteps={{GMINSTEPS}} srcsteps={{SRCSTEPS}} {{OP_START}}
* Hold the supplies and every other input pin
vvss vss 0 0
vvdd vdd 0 {{VDD}}
viovss iovss 0 0
viovdd iovdd 0 {{IOVDD}}
{{HELD}}
* Ramp {{PIN}} from 0 to {{VDD}} V at {{T0}} s and back at {{T2}} s, each ramp {{TRAMP}} s from rail to rail
vmeasured {{PIN}} 0 pwl(0 0 {{T0}} 0 {{T1}} {{VDD}} {{T2}} {{VDD}} {{T3}} 0)
xpad {{PORTS}} {{PAD}}

* Attach the load
cload pad 0 {{LOAD}}

.control
set num_threads=1
set wr_singlescale
option numdgt=10
tran {{STEP}} {{STOP}}
* Write the pin's voltage and the current into it, whose integral over each edge is the edge's charge
let current = -i(vmeasured)
wrdata charge.txt v({{PIN}}) current
.endc
.end
