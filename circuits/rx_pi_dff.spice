.subckt rx_pi_dff d ck qb vdd vss

* Single-phase dynamic flop: qb takes the inverse of d at the rising ck. Every node is refreshed each
* period because the interpolator's own clock never stops once reset has set a legal code. While
* reset holds ck low, qb floats and the steering cell's preset device sets it.

* INPUT, OPEN WHILE CK LOW
xp1a n1 d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  ; two in series, so twice the nfet
xp1b x ck n1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn1 x d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* PRECHARGED STAGE
xp2 y ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn2a y x n2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  ; two in series, so y falls within one FO4
xn2b n2 ck vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* OUTPUT, HELD WHILE CK LOW
xp3 qb y vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn3a qb ck n3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn3b n3 y vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

.ends rx_pi_dff
