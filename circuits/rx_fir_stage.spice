.subckt rx_fir_stage in out d3 d2 d1 d0 vdd vss

* LOAD AND DEGENERATION
* Same width and type, so the gain is a length ratio that holds over corners
xload vdd out vss sky130_fd_pr__res_high_po w=2.85 l=10.27  ; 1.33 k, 0.6 V drop at 0.46 mA
xdegen src vss vss sky130_fd_pr__res_high_po w=2.85 l=6.55  ; line gain 1.04 at tt

* GAIN DEVICE
* At L = 0.15 um the loss of gm at ss is offset by the device's own drain feedback,
* so the line gain holds 0.97 to 1.04 over the corners, where L = 0.35 um gave 0.83
* to 1.16. Fingers of 4 to 5 um keep it within 0.96 to 1.06. The replica uses one
* finger of the same width, so both sit in the same model bin.
* Four 4.5 um fingers, each drain strip shared by two, so junctions are per finger
xm out in src vss sky130_fd_pr__nfet_01v8_lvt w=4.5 l=0.15 m=4 mult=4 ad={4.5*0.29/2} as={4.5*0.29*3/4} pd={0.29} ps={(2*4.5+4.5*0.29)/4}

* SWITCHED LOAD
* A code bit of one pulls the plates low and switches its caps in
xcap3 out d3 vdd vss rx_fir_cap units=8
xcap2 out d2 vdd vss rx_fir_cap units=4
xcap1 out d1 vdd vss rx_fir_cap units=2
xcap0 out d0 vdd vss rx_fir_cap units=1
.ends rx_fir_stage
