.subckt sg13g2_IOPadIn vss vdd iovss iovdd p2c pad
.ends
