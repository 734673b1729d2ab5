.SUBCKT b p
c1 p 0 1p
.ends
