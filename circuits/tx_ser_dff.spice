.subckt tx_ser_dff d ck ckb q qb vdd vss

* MASTER, OPEN WHILE CK LOW
xtin_n d ckb m vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58    $ TG about one FO4 (72.7 ps tt, kit table delay_fo4)
xtin_p d ck m vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58         $ twice the nfet for a level-balanced pass
xmi m mb vdd vss tx_ser_inv wn=0.5 wp=1
xmf mb mf vdd vss tx_ser_inv wn=0.42 wp=0.42                                                  $ keeper, minimum width
xtmf_n mf ck m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42     $ clocked keeper, minimum width
xtmf_p mf ckb m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* SLAVE, OPEN WHILE CK HIGH
xtsl_n mb ck s vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58    $ as the master TG
xtsl_p mb ckb s vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsi s q vdd vss tx_ser_inv wn=0.5 wp=1
xsf q sf vdd vss tx_ser_inv wn=0.42 wp=0.42
xtsf_n sf ckb s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtsf_p sf ck s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

xqb q qb vdd vss tx_ser_inv wn=0.5 wp=1                                                       $ output buffer keeps the load off the slave
.ends tx_ser_dff
