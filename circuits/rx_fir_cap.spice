.subckt rx_fir_cap out sel vdd vss units=1

* DRIVE
* The pfet lifts the plate to vdd when deselected, so the channel empties and only the overlaps remain
xdrvp plate sel vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m={units} mult={units} ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
xdrvn plate sel vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m={units} mult={units} ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)}  ; 2 k on, about 10 ps with the cap

* MOS CAP
* Inverted at the 1.2 V line bias when the plate is low, 5.3 fF on and 1.1 fF off
xcap plate out plate vss sky130_fd_pr__nfet_01v8 w=0.5 l=1.35 m={units} mult={units} ad={0.5*0.29} as={0.5*0.29} pd={2*(0.5+0.29)} ps={2*(0.5+0.29)}
.ends rx_fir_cap
