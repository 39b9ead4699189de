.subckt tx_ser_mux a b sel selb zb vdd vss wn=0.5 wp=1 tn=0.5 tp=1
xta_n a selb x vss sky130_fd_pr__nfet_01v8 w={tn} l=0.15 ad={tn*0.29} as={tn*0.29} pd={2*(tn+0.29)} ps={2*(tn+0.29)}
xta_p a sel x vdd sky130_fd_pr__pfet_01v8 w={tp} l=0.15 ad={tp*0.29} as={tp*0.29} pd={2*(tp+0.29)} ps={2*(tp+0.29)}
xtb_n b sel x vss sky130_fd_pr__nfet_01v8 w={tn} l=0.15 ad={tn*0.29} as={tn*0.29} pd={2*(tn+0.29)} ps={2*(tn+0.29)}
xtb_p b selb x vdd sky130_fd_pr__pfet_01v8 w={tp} l=0.15 ad={tp*0.29} as={tp*0.29} pd={2*(tp+0.29)} ps={2*(tp+0.29)}
xo x zb vdd vss tx_ser_inv wn={wn} wp={wp}
.ends tx_ser_mux
