* koibis op_points: {{TITLE}}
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
* Step vpad through the pad voltages with a fresh operating point at each. The IBIS current, into the pad, is
* -i(vpad).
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
