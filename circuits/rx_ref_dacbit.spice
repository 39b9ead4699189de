.subckt rx_ref_dacbit sel ref thr nbias von vss units=1

* SELECT
* Both switch gates swing to von, so the on switch works as a cascode and the unit's drain sits at the
* same level on either side
xselb_p selb sel von von sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
xselb_n selb sel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
xsela_p sela selb von von sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
xsela_n sela selb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}

* CURRENT STEERING
* The bit's current leaves ref either straight or through the threshold resistor, so ref's load never
* moves with the code
xcur src nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 m={units} mult={units} ad={0.5*0.29} as={0.5*0.29} pd={2*(0.5+0.29)} ps={2*(0.5+0.29)}
xsw_thr thr sela src vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m={units} mult={units} ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}  ; one per unit, so every bit's source sits at one level
xsw_ref ref selb src vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m={units} mult={units} ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
.ends rx_ref_dacbit
