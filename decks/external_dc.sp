* koibis external dc: {{TITLE}}

* Tie sub! to 0 V as every deck does, though this one holds no kit netlist
.global sub!
vsub sub! 0 0

.option rshunt=1e12 itl1={{ITL1}} itl2={{ITL2}} itl4={{ITL4}} gminsteps={{GMINSTEPS}} srcsteps={{SRCSTEPS}}
{{DRIVER}}
* Hold D_drive and D_enable at the state's levels, and sweep the pad. The IBIS current is -i(vpad).
{{CONTROLS}}
vpad pad 0 0
{{INSTANCE}}

.control
set num_threads=1
set wr_singlescale
option numdgt=10
dc vpad {{START}} {{STOP}} {{STEP}}
let ipad = -i(vpad)
wrdata sweep.txt ipad
.endc
.end
