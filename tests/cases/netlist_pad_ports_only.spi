.subckt {pad} vss vdd iovss iovdd c2p pad
.ends {pad}
