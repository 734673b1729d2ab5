* tied
.global sub!
vsub sub! 0 0
vpad pad 0 0
r1 pad 0 1k
.end
