* koibis dc_iv: {{TITLE}}
* The pad is held by vpad and swept with .dc; control pins are held at the state's levels.
* IBIS current is the current into the pad: -i(vpad).
{{MODELS}}
.include {{NETLIST}}

* Fixture, not an edit of the netlist: the rppd body terminal sub! (sg13g2_SecondaryProtection) is driven by
* nothing, which leaves the DC matrix singular. It is tied to 0 V here.
.global sub!
vsub sub! 0 0

.option itl1={{ITL1}} itl2={{ITL2}} itl4={{ITL4}} gminsteps={{GMINSTEPS}} srcsteps={{SRCSTEPS}}
vvss vss 0 0
vvdd vdd 0 {{VDD}}
viovss iovss 0 0
viovdd iovdd 0 {{IOVDD}}
{{CONTROLS}}
vpad pad 0 0
xpad {{PORTS}} {{PAD}}

.control
set num_threads=1
set wr_singlescale
option numdgt=10
{{SWEEPS}}
.endc
.end
