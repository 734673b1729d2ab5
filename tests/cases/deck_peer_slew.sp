* Direct deck: {pad} {edge} into {load_pf:g} pF, c2p from {v0:g} to {v1:g} V over {ramp_ns:g} ns, measured by .meas
.include {standin}
{models}
.temp {temp:g}
.include {netlist}
.global sub!
vsub sub! 0 0
.option itl1=200 itl2=100 itl4=20 gminsteps=20 srcsteps=20 noopiter
vvss vss 0 0
vvdd vdd 0 {vdd:g}
viovss iovss 0 0
viovdd iovdd 0 {iovdd:g}
vc2p c2p 0 pwl(0 {v0:g} 1n {v0:g} {end_ns:.6g}n {v1:g})
xpad {ports} {pad}
cload pad 0 {load_pf:g}p
.control
set num_threads=1
tran 5p 30n 0 10p
meas tran t_input when v(c2p)={input_level:.6g} {sense}=1
meas tran t_output when v(pad)={output_level:.6g} {sense}=1
meas tran t_first when v(pad)={first_level:.6g} {sense}=1
meas tran t_second when v(pad)={second_level:.6g} {sense}=1
.endc
.end
