* koibis playback: {{TITLE}}
* An IBIS model played back as a behavioural driver (section 6 of the plan), current into the pad:
*   I(pad) = Ku(t) Ipu(Vcc - V) + Kd(t) Ipd(V) + Ipc(Vcc - V) + Igc(V) + C_comp dV/dt
* The I-V tables are pwl() functions of B-sources: linear between points, the end slope beyond them, as the
* IBIS specification has a simulator do. Ku and Kd are held by voltage sources as functions of time.

* Every deck ties sub!, though this one holds no kit netlist.
.global sub!
vsub sub! 0 0

* rshunt: at the first operating point the pwl() slopes sit on a breakpoint, where ngspice may take them as 0 and
* leave the pad node singular on a capacitive load. 1e12 ohm from each node to ground adds 3.6 pA at most.
.option rshunt=1e12 itl1={{ITL1}} itl2={{ITL2}} itl4={{ITL4}} gminsteps={{GMINSTEPS}} srcsteps={{SRCSTEPS}}
{{DRIVER}}
vku ku 0 pwl({{KU}})
vkd kd 0 pwl({{KD}})
xdrv pad ku kd ibis_driver

* The test load.
{{LOAD}}

.control
set num_threads=1
set wr_singlescale
option numdgt=10
tran {{STEP}} {{STOP}}
wrdata wave.txt v(pad)
.endc
.end
