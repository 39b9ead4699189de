.subckt rx_pi_phase0 ap an outp outn vdd vss

* LOADS AND FILTER
xrp vdd loadp vss sky130_fd_pr__res_high_po w=1.41 l=11.7  ; 3k, 0.5 V full swing at 175 uA
xrn vdd loadn vss sky130_fd_pr__res_high_po w=1.41 l=11.7
xclp loadp vss sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5  ; 62 fF, 200 ps with the load
xcln loadn vss sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xrsp loadp outp vss sky130_fd_pr__res_high_po w=1.41 l=11.7  ; 3k
xrsn loadn outn vss sky130_fd_pr__res_high_po w=1.41 l=11.7
xcop outp vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4.2  ; 35 fF plus the selected leg's gates, 150 ps
xcon outn vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4.2

* PAIR
* The tail current is 0.7 of the 45 degree cells' total, because a sum of two quadrature clocks has 0.71
* of the amplitude of one. Equal amplitudes keep the interpolation steps even across an octant.
xa1 loadn ap tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xa2 loadp an tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt tail vss vss sky130_fd_pr__res_high_po w=1.41 l=25.3  ; 6.0k, 1.4 times the current of one 45 degree tail

.ends rx_pi_phase0
