* two fingers with drain and source swapped, one lone device, two resistors and a capacitor
.subckt cell a b out vdd vss
X0 out a src vss sky130_fd_pr__nfet_01v8_lvt ad=0.8 pd=4.0 as=1.2 ps=6.0 w=4.5 l=0.15
X1 src a out vss sky130_fd_pr__nfet_01v8_lvt ad=0.2 pd=1.0 as=0.4 ps=2.0 w=4.5 l=0.15
X2 out b src vss sky130_fd_pr__nfet_01v8_lvt ad=0.5 pd=3.0 as=0.5 ps=3.0 w=4.5 l=0.15
X3 src vss vss sky130_fd_pr__res_high_po_0p69 l=34.5
X4 vss src vss sky130_fd_pr__res_high_po_0p69 l=34.5
X5 out vdd vss sky130_fd_pr__res_high_po_2p85 l=5.91
C0 out vss 12.5f
.ends
