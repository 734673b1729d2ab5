* C_comp by charge: {pad} off, typ
{models}
.temp {temp:g}
.include {netlist}
.global sub!
vsub sub! 0 0
.option itl1=200 itl2=100 itl4=20 gminsteps=20 srcsteps=20
vvss vss 0 0
vvdd vdd 0 {vdd:g}
viovss iovss 0 0
viovdd iovdd 0 {iovdd:g}
{controls}
vpad pad 0 pwl(0 {v0:.6f} 1n {v0:.6f} 2n {v1:.6f})
xpad {ports} {pad}
.control
set num_threads=1
set wr_singlescale
option numdgt=10
tran 5p 5n
wrdata charge.txt -i(vpad)
.endc
.end
