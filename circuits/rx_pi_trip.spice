.subckt rx_pi_trip vtrip vdd vss

* Copy of the converter inverter with its input tied to its output, so vtrip sits at the inverter's trip point
xn vtrip vtrip vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp vtrip vtrip vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends rx_pi_trip
