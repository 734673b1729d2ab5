* koibis gate charge: {{TITLE}}
{{MODELS}}
.include {{NETLIST}}

* Tie sub! to 0 V, a fixture as in dc_iv.sp
.global sub!
vsub sub! 0 0

.option itl1={{ITL1}} itl2={{ITL2}} itl4={{ITL4}} gminsteps={{GMINSTEPS}} srcsteps={{SRCSTEPS}}
* Hold the rails, and bias the gate and the pad of one output cell
viovss iovss 0 0
viovdd iovdd 0 {{IOVDD}}
vgate gate 0 dc 0 ac 0
vpad pad 0 dc 0 ac 0
xcell iovss iovdd pad gate {{CELL}}

* Drive the gate, then the pad, with 1 V AC at each bias, the gate's levels outer and the pad's biases inner.
* C = Im(I)/(2 pi f) of the current into each node.
.control
set num_threads=1
set wr_singlescale
set appendwrite
option numdgt=10
foreach level {{LEVELS}}
  alter vgate dc = $level
  foreach bias {{BIASES}}
    alter vpad dc = $bias
    alter vgate ac = 1
    alter vpad ac = 0
    ac lin 1 {{FREQ}} {{FREQ}}
    let cgg = imag(-i(vgate)) / (2 * pi * frequency)
    let cpg = imag(-i(vpad)) / (2 * pi * frequency)
    wrdata gate_driven.txt cgg cpg
    alter vgate ac = 0
    alter vpad ac = 1
    ac lin 1 {{FREQ}} {{FREQ}}
    let cgp = imag(-i(vgate)) / (2 * pi * frequency)
    let cpp = imag(-i(vpad)) / (2 * pi * frequency)
    wrdata pad_driven.txt cgp cpp
    * Drop the plots, because every plot kept slows the next analysis
    destroy all
  end
end
.endc
.end
