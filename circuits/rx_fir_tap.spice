.subckt rx_fir_tap drain gate vss units=1

* Every tap is built from this unit, so main, back, dummy and replica currents scale exactly
xm drain gate src vss sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.35 m={units} mult={units} ad={1.4*0.29} as={1.4*0.29} pd={2*(1.4+0.29)} ps={2*(1.4+0.29)}  ; 24 uA, 17 uA/um, gm/ID 8.8 at tt
xdegen src vss vss sky130_fd_pr__res_high_po w=0.69 l=34.5 m={units} mult={units}  ; 16.8 k, 0.4 V, gm x R near 3.5
.ends rx_fir_tap
