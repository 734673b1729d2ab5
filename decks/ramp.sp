* koibis ramp: {{TITLE}}
* One core-side edge of {{TEDGE}} s at {{T0}} s into R_load to {{VTERM}} V; v(pad) is written for the 20-80 slope.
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
vterm term 0 {{VTERM}}
rload pad term {{RLOAD}}
xpad {{PORTS}} {{PAD}}

.control
set num_threads=1
set wr_singlescale
option numdgt=10
tran {{STEP}} {{STOP}}
wrdata wave.txt v(pad)
.endc
.end
