.subckt rx_ref_tap drain gate vss units=1

* Same unit as the equaliser's taps
xm drain gate src vss sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.35 m={units} mult={units} ad={1.4*0.29} as={1.4*0.29} pd={2*(1.4+0.29)} ps={2*(1.4+0.29)}
xdegen src vss vss sky130_fd_pr__res_high_po w=0.69 l=34.5 m={units} mult={units}  ; 16.8 k
.ends rx_ref_tap
