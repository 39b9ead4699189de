.subckt rx_pi_convert in out vtrip vdd vss

* AC COUPLING
* The gate is held at the replica's trip point, so a symmetric input crosses it at 50% duty over corners.
xcouple in gate sky130_fd_pr__cap_mim_m3_1 w=5 l=5  ; 51 fF, ten times the inverter gate
* A 1 ns coupling time constant keeps the gate's mean in place when the clock phase steps. With
* 0.26 ns the gate drooped within each half period, and a live step moved clk and clkb unequally.
xbias vtrip gate vss sky130_fd_pr__res_high_po w=0.35 l=19.1  ; 20k, kit table res_sheet tt

* INVERTERS
xn1 first gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; same devices as rx_pi_trip
xp1 first gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2 second first vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 second first vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn3 out second vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; drives rx_clkbuf and the route
xp3 out second vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends rx_pi_convert
