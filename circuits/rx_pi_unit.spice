.subckt rx_pi_unit ap an bp bn outp outn toa tob vbn vdd vss

* PAIR
* One pair takes either leg's phase at its gates, so its offset is the same at every code. With a
* pair on each leg the offset difference stepped the mixing node's mean whenever the unit changed
* legs, and that step passed the AC coupling.
x1 outn gp tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; 25 uA/um gives gm/ID 10, kit table gmid_nfet_01v8 tt L=0.15, linear over the phase swing
x2 outp gn tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail tail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2  ; 50 uA, two reference fingers at 12.5 uA/um

* GATE STEERING
* PMOS passes alone, because both legs stay above 1.4 V (tt and ss, scratch probes).
xgap ap tob gp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  ; minimum, 2.7 fF of leg load a unit against 4.2 fF at 0.84 um; the pair's gate lags the leg by 21 ps at 1 GHz (tt), alike for every unit
xgan an tob gn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xgbp bp toa gp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xgbn bn toa gn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* LEG LOAD
* The leg that the pair leaves takes a dummy gate in its place, so that each leg's phase cell sees
* the same load at every code. Otherwise a leg's delay would follow the number of units on it and
* bow the steps across an octant.
xdap ap toa dp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdan an toa dn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdbp bp tob dp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdbn bn tob dn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdummyp tail dp tail vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88  ; its channel at the tail's level matches the pair's gate within 1% at 1 GHz through the same switch (AC scratch run, tt)
xdummyn tail dn tail vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88

.ends rx_pi_unit
