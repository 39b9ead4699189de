.subckt rx_pi_steer d ck line vdd vss
xdff d ck held vdd vss rx_pi_dff
xn line held vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  ; about 8 fF of steering gates and route, 40 ps at tt
xp line held vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
.ends rx_pi_steer
