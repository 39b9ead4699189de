.subckt tx_ser_latch d en enb q qb vdd vss
xin_pd np d vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58        $ as the flip-flop's slave
xin_pc qb enb np vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin_nc qb en nn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xin_nd nn d vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* qb floats while en is low and may only drive gates. q is static.
xqo qb q vdd vss tx_ser_inv wn=0.5 wp=1
.ends tx_ser_latch
