* koibis playback: {{TITLE}}

* Tie sub! to 0 V as every deck does, though this one holds no kit netlist
.global sub!
vsub sub! 0 0

* Set rshunt, because at the first operating point the pwl() slopes sit on a breakpoint, where ngspice may take
* them as 0 and leave the pad node singular on a capacitive load. 1e12 ohm from each node to ground adds 3.6 pA
* at most.
* An [External Model] subcircuit takes gear integration, every IBIS model the default trapezoidal one.
.option rshunt=1e12 method={{METHOD}} itl1={{ITL1}} itl2={{ITL2}} itl4={{ITL4}} gminsteps={{GMINSTEPS}} srcsteps={{SRCSTEPS}} {{OP_START}}
* Place the driver. Its pwl() tables run linearly between points and on the end slope beyond them, as the IBIS
* specification has a simulator do.
{{DRIVER}}
* Switch it by Ku and Kd, or a K of each scheduled model
{{SWITCHES}}

* Attach the test load
{{LOAD}}

.control
set num_threads=1
set wr_singlescale
option numdgt=10
tran {{STEP}} {{STOP}}
wrdata wave.txt v(pad)
.endc
.end
