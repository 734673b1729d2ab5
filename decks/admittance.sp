* koibis admittance: {{TITLE}}
{{MODELS}}
.include {{NETLIST}}

* Tie sub! to 0 V, a fixture as in dc_iv.sp
.global sub!
vsub sub! 0 0

.option itl1={{ITL1}} itl2={{ITL2}} itl4={{ITL4}} gminsteps={{GMINSTEPS}} srcsteps={{SRCSTEPS}}
* Hold the supplies and the control pins
vvss vss 0 0
vvdd vdd 0 {{VDD}}
viovss iovss 0 0
viovdd iovdd 0 {{IOVDD}}
{{CONTROLS}}
* Hold the pad at {{VBIAS}} V with an AC magnitude of 1 V, and write its admittance Y = -i(vpad) at each frequency
vpad pad 0 dc {{VBIAS}} ac 1
xpad {{PORTS}} {{PAD}}

.control
set num_threads=1
set wr_singlescale
option numdgt=10
ac dec {{POINTS}} {{FSTART}} {{FSTOP}}
let y = -i(vpad)
wrdata admittance.txt y
.endc
.end
