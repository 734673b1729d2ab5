.SUBCKT sg13g2_IOPadTriOut30mA vss vdd iovss iovdd c2p c2p_en pad
Xgatedec vdd vss iovdd c2p c2p_en ngate_core pgate_core sg13g2_GateDecode
Xngatelu vdd vss iovdd ngate_core c2p_en ngate sg13g2_LevelUpN
Xpgatelu vdd vss iovdd pgate_core c2p_en pgate sg13g2_LevelUpP
Xnclamp iovss iovdd pad ngate sg13g2_Clamp_N15N15D
Xpclamp iovss iovdd pad pgate sg13g2_Clamp_P15N15D
Xdcndiode iovss pad iovdd sg13g2_DCNDiode
.ENDS
