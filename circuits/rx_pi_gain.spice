.subckt rx_pi_gain inp inn outp outn vbn vdd vss

* LOADS
xrp vdd outp vss sky130_fd_pr__res_high_po w=1.41 l=11.7  ; 3k, 0.9 V swing at 300 uA
xrn vdd outn vss sky130_fd_pr__res_high_po w=1.41 l=11.7

* PAIR
xinp outn inp tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; 37.5 uA/um gives gm/ID 8, kit table gmid_nfet_01v8 tt L=0.15, so a gain of 3.6 with the load
xinn outp inn tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail tail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=12 mult=12  ; 300 uA, twelve reference fingers

.ends rx_pi_gain
