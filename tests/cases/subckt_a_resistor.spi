.subckt a p q
r1 p q 1k
.ends a
