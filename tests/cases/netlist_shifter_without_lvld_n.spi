* made-up io netlist: the level shifters name their latch node shift_n, where the kit's name it lvld_n
.subckt sg13g2_IOPadInOut4mA vss vdd iovss iovdd p2c c2p c2p_en pad
Xnclamp iovss iovdd pad ngate madeup_clamp_n
Xpclamp iovss iovdd pad pgate madeup_clamp_p
Xgatedec vdd vss iovdd c2p c2p_en ngate pgate madeup_gate_decode
.ends sg13g2_IOPadInOut4mA

.subckt madeup_gate_decode vdd vss iovdd core en ngate pgate
Xngate_levelup vdd iovdd vss core ngate madeup_level_up
Xpgate_levelup vdd iovdd vss core pgate madeup_level_up
.ends madeup_gate_decode

.subckt madeup_level_up vdd iovdd vss i o
Xn_i_inv i_n i vss vss sg13_lv_nmos l=0.13um w=2.75um
Xp_i_inv i_n i vdd vdd sg13_lv_pmos l=0.13um w=4.75um
Xn_shift_n vss i shift_n vss sg13_hv_nmos l=0.45um w=1.9um
Xn_shift shift i_n vss vss sg13_hv_nmos l=0.45um w=1.9um
Xp_shift_n iovdd shift shift_n iovdd sg13_hv_pmos l=0.45um w=0.3um
Xp_shift shift shift_n iovdd iovdd sg13_hv_pmos l=0.45um w=0.3um
Xn_shift_n_inv vss shift_n o vss sg13_hv_nmos l=0.45um w=1.9um
Xp_shift_n_inv iovdd shift_n o iovdd sg13_hv_pmos l=0.45um w=3.9um
.ends madeup_level_up
