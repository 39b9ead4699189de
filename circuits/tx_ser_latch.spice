.subckt tx_ser_latch d en enb q qb vdd vss
xtin_n d en m vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58     $ same TG as the flip-flop
xtin_p d enb m vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi m qb vdd vss tx_ser_inv wn=0.5 wp=1
xmf qb mf vdd vss tx_ser_inv wn=0.42 wp=0.42                                                  $ keeper, minimum width
xtmf_n mf enb m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtmf_p mf en m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xqo qb q vdd vss tx_ser_inv wn=0.5 wp=1
.ends tx_ser_latch
