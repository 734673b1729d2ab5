* koibis peer: one-supply wrappers of the output pads for CharLib

* CharLib knows one supply, so VDD is iovdd and each threshold is a fraction of it. The core supply is made inside
* from peer_vdd, and A is scaled from 0..peer_iovdd onto c2p 0..peer_vdd, so 50 % of A is 50 % of c2p. The corner's
* own include sets both parameters, because a parameter on the wrapper's first line would be read as a port.

* CharLib measures the input capacitance at A, where the scaling source draws no current. fsense draws the current
* that ec2p drives into c2p from A, times peer_iovdd/peer_vdd, so A shows the pad's own c2p capacitance. The gain is
* negative because ngspice counts ec2p's current into its + node. fsense senses ec2p itself: a 0 V sense source in
* series with c2p made the gmin stepping of the operating point fail on Out4mA at typ with c2p high.

* Tie sub! to 0 V, as in every deck
.global sub!
vsub sub! 0 0

.subckt PEER_IOPADOUT4MA A Y VDD VSS
vcore core VSS {peer_vdd}
ec2p c2p VSS A VSS {peer_vdd / peer_iovdd}
fsense A VSS ec2p {-peer_iovdd / peer_vdd}
xpad VSS core VSS VDD c2p Y sg13g2_IOPadOut4mA
.ends PEER_IOPADOUT4MA

.subckt PEER_IOPADOUT16MA A Y VDD VSS
vcore core VSS {peer_vdd}
ec2p c2p VSS A VSS {peer_vdd / peer_iovdd}
fsense A VSS ec2p {-peer_iovdd / peer_vdd}
xpad VSS core VSS VDD c2p Y sg13g2_IOPadOut16mA
.ends PEER_IOPADOUT16MA

* Enable the driver: c2p_en is tied to the core supply
.subckt PEER_IOPADTRIOUT30MA A Y VDD VSS
vcore core VSS {peer_vdd}
ec2p c2p VSS A VSS {peer_vdd / peer_iovdd}
fsense A VSS ec2p {-peer_iovdd / peer_vdd}
xpad VSS core VSS VDD c2p core Y sg13g2_IOPadTriOut30mA
.ends PEER_IOPADTRIOUT30MA

* Enable the driver and leave the receiver's p2c open
.subckt PEER_IOPADINOUT4MA A Y VDD VSS
vcore core VSS {peer_vdd}
ec2p c2p VSS A VSS {peer_vdd / peer_iovdd}
fsense A VSS ec2p {-peer_iovdd / peer_vdd}
xpad VSS core VSS VDD p2c c2p core Y sg13g2_IOPadInOut4mA
.ends PEER_IOPADINOUT4MA

.subckt PEER_IOPADINOUT30MA A Y VDD VSS
vcore core VSS {peer_vdd}
ec2p c2p VSS A VSS {peer_vdd / peer_iovdd}
fsense A VSS ec2p {-peer_iovdd / peer_vdd}
xpad VSS core VSS VDD p2c c2p core Y sg13g2_IOPadInOut30mA
.ends PEER_IOPADINOUT30MA
