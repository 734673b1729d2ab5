* koibis surface: {{TITLE}}
{{MODELS}}
.include {{NETLIST}}

* Tie sub! to 0 V, a fixture as in dc_iv.sp
.global sub!
vsub sub! 0 0

.option itl1={{ITL1}} itl2={{ITL2}} itl4={{ITL4}} gminsteps={{GMINSTEPS}} srcsteps={{SRCSTEPS}}
* Hold the supplies and both gates
vvss vss 0 0
vvdd vdd 0 {{VDD}}
viovss iovss 0 0
viovdd iovdd 0 {{IOVDD}}
vngate ngate 0 {{NGATE}}
vpgate pgate 0 {{PGATE}}
* Sweep the pad at each level of one gate. The IBIS current, into the pad, is -i(vpad).
vpad pad 0 0
xstage {{PORTS}} {{PAD}}

.control
set num_threads=1
set wr_singlescale
set appendwrite
option numdgt=10
foreach level {{LEVELS}}
  alter v{{GATE}} dc = $level
  dc vpad {{START}} {{STOP}} {{STEP}}
  wrdata surface.txt -i(vpad) v({{GATE}})
end
.endc
.end
