* koibis op_points: {{TITLE}}
* A fresh operating point at each pad voltage, for the judge; IBIS current into the pad is -i(vpad).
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
vpad pad 0 0
xpad {{PORTS}} {{PAD}}

.control
set num_threads=1
set wr_singlescale
set appendwrite
option numdgt=10
foreach vp {{VOLTAGES}}
  alter vpad dc = $vp
  op
  let ipad = -i(vpad)
  wrdata points.txt v(pad) ipad
end
.endc
.end
