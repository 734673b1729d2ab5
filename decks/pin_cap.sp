* koibis pin capacitance: {{TITLE}}

* Include the darea stand-in first, so that ngspice keeps its dantenna over the kit's.
.include {{STANDIN}}
{{MODELS}}
.include {{NETLIST}}

* Tie sub! to 0 V, a fixture as in dc_iv.sp
.global sub!
vsub sub! 0 0

.option itl1={{ITL1}} itl2={{ITL2}} itl4={{ITL4}} gminsteps={{GMINSTEPS}} srcsteps={{SRCSTEPS}}
* Hold the supplies and every other input pin
vvss vss 0 0
vvdd vdd 0 {{VDD}}
viovss iovss 0 0
viovdd iovdd 0 {{IOVDD}}
{{HELD}}
* Bias {{PIN}} at {{VBIAS}} V with an AC magnitude of {{VAC}} V
vmeasured {{PIN}} 0 dc {{VBIAS}} ac {{VAC}}
xpad {{PORTS}} {{PAD}}

.control
set num_threads=1
set wr_singlescale
option numdgt=10
ac lin 1 {{FREQ}} {{FREQ}}
* Write the current into the pin, whose imaginary part over 2 pi f V_ac is its capacitance
let current = -i(vmeasured)
wrdata current.txt current
.endc
.end
