.subckt rx_pi_phase ap an bp bn outp outn vbn vdd vss

* LOADS
* The load pole sits near 480 MHz at tt so that the 8 phases come out close to sinusoids and the 45 degree phases land midway.
xrp vdd outp vss sky130_fd_pr__res_high_po w=1 l=5  ; 2k, 0.5 V swing at 250 uA
xrn vdd outn vss sky130_fd_pr__res_high_po w=1 l=5
xcp outp vss sky130_fd_pr__cap_mim_m3_1 w=8 l=9  ; 148 fF, 330 ps with the load
xcn outn vss sky130_fd_pr__cap_mim_m3_1 w=8 l=9

* PAIR A
xa1 outn ap taila vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; full CMOS input swing steers it fully
xa2 outp an taila vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xta taila vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=5  ; 125 uA, five reference fingers

* PAIR B
xb1 outn bp tailb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb2 outp bn tailb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtb tailb vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=5

.ends rx_pi_phase
