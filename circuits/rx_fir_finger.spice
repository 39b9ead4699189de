.subckt rx_fir_finger line line_dc sel out vdd vss units=1

* SELECT
xinvp selb sel vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m={units} mult={units} ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)}
xinvn selb sel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m={units} mult={units} ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}

* TAP UNITS
xline dline line vss rx_fir_tap units={units}
xdc ddc line_dc vss rx_fir_tap units={units}

* CURRENT STEERING
* Exactly one unit reaches the sum node, so its DC current never moves with the code
xsl_out out sel dline vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m={units} mult={units} ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
xsl_dump vdd selb dline vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m={units} mult={units} ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
xsd_out out selb ddc vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m={units} mult={units} ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
xsd_dump vdd sel ddc vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m={units} mult={units} ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
.ends rx_fir_finger
