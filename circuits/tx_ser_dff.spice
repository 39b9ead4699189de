.subckt tx_ser_dff d ck ckb q qb vdd vss

* MASTER, OPEN WHILE CK LOW
xmp_d mp d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26     $ stacked pair at twice the nfet
xmp_c m ck mp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmn_c m ckb mn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42      $ minimum, m only drives the slave's gates
xmn_d mn d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* SLAVE, OPEN WHILE CK HIGH
xsp_d sp m vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58          $ stack about as strong as a 0.5/1 inverter
xsp_c q ckb sp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsn_c q ck sn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsn_d sn m vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* q floats while ck is low and may only drive gates. qb is static.
xqb q qb vdd vss tx_ser_inv wn=0.5 wp=1
.ends tx_ser_dff
