* koibis ccomp: {{TITLE}}
* C_comp = Im(Y)/(2 pi f) at {{FREQ}} Hz, the pad held at {{VBIAS}} V by vpad with an AC magnitude of 1 V.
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
{{CONTROLS}}
vpad pad 0 dc {{VBIAS}} ac 1
xpad {{PORTS}} {{PAD}}

.control
set num_threads=1
set wr_singlescale
option numdgt=10
ac lin 1 {{FREQ}} {{FREQ}}
let ccomp = imag(-i(vpad)) / (2 * pi * frequency)
wrdata ccomp.txt ccomp
.endc
.end
