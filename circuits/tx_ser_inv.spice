.subckt tx_ser_inv a y vdd vss wn=0.5 wp=1 len=0.15
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={len} ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l={len} ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends tx_ser_inv
