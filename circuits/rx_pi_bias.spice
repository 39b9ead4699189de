.subckt rx_pi_bias vbn vdd vss

* REFERENCE
xref vdd vbn vss sky130_fd_pr__res_high_po w=0.35 l=18.2  ; 19k sets 50 uA from (vdd - vgs)
xdiode vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2  ; 12.5 uA/um, vgs 0.85 and gm/gds 65, kit table gmid_nfet_01v8 tt L=0.5

* DECOUPLING
* The unit and gain tails kick vbn through their gate overlap every half period, so vbn is held by a gate cap.
xdecap vss vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; about 300 fF

.ends rx_pi_bias
