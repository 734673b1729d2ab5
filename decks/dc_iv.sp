* koibis dc_iv: {{TITLE}}
{{MODELS}}
.include {{NETLIST}}

* Tie sub! to 0 V, because nothing drives sub!, the rppd body terminal in sg13g2_SecondaryProtection, and the DC
* matrix would be singular. The tie is a fixture, not an edit of the netlist.
.global sub!
vsub sub! 0 0

.option itl1={{ITL1}} itl2={{ITL2}} itl4={{ITL4}} gminsteps={{GMINSTEPS}} srcsteps={{SRCSTEPS}}
* Hold the supplies and the control pins
vvss vss 0 0
vvdd vdd 0 {{VDD}}
viovss iovss 0 0
viovdd iovdd 0 {{IOVDD}}
{{CONTROLS}}
* Sweep the pad with vpad. The IBIS current, into the pad, is -i(vpad).
vpad pad 0 0
xpad {{PORTS}} {{PAD}}

.control
set num_threads=1
set wr_singlescale
option numdgt=10
{{SWEEPS}}
.endc
.end
