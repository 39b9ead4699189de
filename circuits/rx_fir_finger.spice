.subckt rx_fir_finger line copy sel out vdd vss units=1

* SELECT
xinvp selb sel vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m={units} ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)}
xinvn selb sel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m={units} ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}

* TAP UNITS
xline dline line vss rx_fir_tap units={units}
xcopy dcopy copy vss rx_fir_tap units={units}

* CURRENT STEERING
* Exactly one unit reaches the sum node, so its DC current never moves with the code
xsl_out out sel dline vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m={units} ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
xsl_dump vdd selb dline vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m={units} ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
xsc_out out selb dcopy vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m={units} ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
xsc_dump vdd sel dcopy vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m={units} ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
.ends rx_fir_finger
