.subckt c p
r1 p 0 1k
