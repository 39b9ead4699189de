.subckt rx_pi_nand3 a b c y vdd vss
xna y a mid1 vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.18 as=0.18 pd=1.86 ps=1.86  ; three in series, 1.5 times the inverter nfet
xnb mid1 b mid2 vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.18 as=0.18 pd=1.86 ps=1.86
xnc mid2 c vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.18 as=0.18 pd=1.86 ps=1.86
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpc y c vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends rx_pi_nand3
