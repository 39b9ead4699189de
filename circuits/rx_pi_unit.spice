.subckt rx_pi_unit ap an bp bn outp outn toa tob vbn vdd vss

* LEG A PAIR
xa1 outn ap sa vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; 25 uA/um gives gm/ID 10, kit table gmid_nfet_01v8 tt L=0.15, linear over the phase swing
xa2 outp an sa vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* LEG B PAIR
xb1 outn bp sb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb2 outp bn sb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* STEERING
xsa sa toa tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; 20 mV drop at 50 uA
xsb sb tob tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail tail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2  ; 50 uA, two reference fingers at 12.5 uA/um

.ends rx_pi_unit
