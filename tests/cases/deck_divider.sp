* koibis {name}: divider
.global sub!
vsub sub! 0 0
vin in 0 {vin:g}
r1 in pad 1k
r2 pad 0 1k
.control
op
wrdata out.txt v(pad)
.endc
.end
