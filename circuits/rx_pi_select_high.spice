.subckt rx_pi_select_high d ck rst line vdd vss
xdff d ck held vdd vss rx_pi_dff

* Reset holds ck low, which leaves held floating in the flop, so a lone device sets it.
xset held rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  ; minimum, about 5 fF of held in 30 ps at 0.45 mA/um (kit table gmid_nfet_01v8 tt)

xn line held vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  ; two mux gates and route, about 8 fF, 40 ps at tt
xp line held vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42  ; weak, so the rise that turns the old phase off trails the units' lines by 40 to 70 ps
.ends rx_pi_select_high
