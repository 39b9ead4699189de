.subckt rx_pi_phase45 ap an bp bn outp outn vdd vss

* LOADS AND FILTER
* Two poles near 800 MHz and 1.1 GHz at tt leave little third harmonic, so the sum of two
* quadrature clocks crosses midway between them.
xrp vdd loadp vss sky130_fd_pr__res_high_po w=1.41 l=11.7  ; 3k, 0.75 V full swing at 250 uA
xrn vdd loadn vss sky130_fd_pr__res_high_po w=1.41 l=11.7
xclp loadp vss sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5  ; 62 fF, 200 ps with the load
xcln loadn vss sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xrsp loadp outp vss sky130_fd_pr__res_high_po w=1.41 l=11.7  ; 3k
xrsn loadn outn vss sky130_fd_pr__res_high_po w=1.41 l=11.7
xcop outp vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4.2  ; 35 fF plus the selected leg's gates, 150 ps
xcon outn vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4.2

* PAIR A
xa1 loadn ap taila vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; full CMOS input swing steers it fully
xa2 loadp an taila vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Resistor tails, because the tail node swings 0.7 V at every input crossing and a mirror gate
* would carry that kick to every other tail on the bias line.
xta taila vss vss sky130_fd_pr__res_high_po w=1.41 l=35.7  ; 8.4k, 125 uA from the 1.05 V source node

* PAIR B
xb1 loadn bp tailb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb2 loadp bn tailb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtb tailb vss vss sky130_fd_pr__res_high_po w=1.41 l=35.7

.ends rx_pi_phase45
