.subckt rx_deser_dff d q ck ckb vdd vss wn=0.42 wp=0.63

* MASTER, OPEN WHILE CK LOW
xmp_d mp d vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 ad=0.183 as=0.183 pd=1.84 ps=1.84     $ 1.5x the nfet stack
xmp_c m ck mp vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 ad=0.183 as=0.183 pd=1.84 ps=1.84
xmn_c m ckb mn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42    $ minimum, m only drives the slave's gates
xmn_d mn d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* SLAVE, OPEN WHILE CK HIGH
* q floats while ck is low, so it may only drive gates and the logic's inputs.
xsp_d sp m vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ minimum by default, one chain input and one word-register input
xsp_c q ckb sp vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xsn_c q ck sn vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xsn_d sn m vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends rx_deser_dff
