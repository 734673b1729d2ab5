* koibis gate cell: {{TITLE}}
{{MODELS}}
.include {{NETLIST}}

* Tie sub! to 0 V, a fixture as in dc_iv.sp
.global sub!
vsub sub! 0 0

.option itl1={{ITL1}} itl2={{ITL2}} itl4={{ITL4}} gminsteps={{GMINSTEPS}} srcsteps={{SRCSTEPS}}
* Hold the rails, the gate and the pad of one output cell
viovss iovss 0 0
viovdd iovdd 0 {{IOVDD}}
vgate gate 0 0
vpad pad 0 0
xcell iovss iovdd pad gate {{CELL}}

* Sweep the pad at each gate level. Currents into the pad and into the gate are -i(vpad) and -i(vgate).
.control
set num_threads=1
set wr_singlescale
set appendwrite
option numdgt=10
foreach level {{LEVELS}}
  alter vgate dc = $level
  dc vpad {{START}} {{STOP}} {{STEP}}
  let ipad = -i(vpad)
  let igate = -i(vgate)
  wrdata surface.txt ipad igate v(gate)
  destroy all
end
.endc
.end
