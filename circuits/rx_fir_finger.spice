.subckt rx_fir_finger line copy sel drain source vdd vss

* SELECT
xinvp selb sel vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)}
xinvn selb sel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}

* GATE STEERING
* The pfet carries most of the conduction because the gate sits near 1.2 V
xtlp gate selb line vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
xtln gate sel line vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
xtcp gate sel copy vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
xtcn gate selb copy vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}

* TAP UNIT
* Same unit as the main tap, at the same current density
xm drain gate source vss sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.35 ad={1.4*0.29} as={1.4*0.29} pd={2*(1.4+0.29)} ps={2*(1.4+0.29)}
.ends rx_fir_finger
