.subckt rx_fir_stage in out d3 d2 d1 d0 vdd vss

* LOAD AND DEGENERATION
* Same width and type, so the gain is a length ratio that holds over corners
xload vdd out vss sky130_fd_pr__res_high_po w=2.85 l=7.7  ; 1.0 k, 0.6 V drop at 0.58 mA, about 75 ps with the code 0 load
xdegen src vss vss sky130_fd_pr__res_high_po w=2.85 l=4.56  ; stage gain 1.0 at tt

* GAIN DEVICE
* The lvt device keeps its source 0.38 V up at 24 uA/um and gm/ID 7.6 (nfet_01v8_lvt L=0.35 sweep, tt), so gm x Rs is near 3
* Four 6 um fingers, each drain strip shared by two, so junctions are per finger
xm out in src vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.35 m=4 ad={6*0.29/2} as={6*0.29*3/4} pd={0.29} ps={(2*6+6*0.29)/4}

* SWITCHED LOAD
* A code bit of one pulls the plates low and switches its caps in
xcap3 out d3 vdd vss rx_fir_cap units=8
xcap2 out d2 vdd vss rx_fir_cap units=4
xcap1 out d1 vdd vss rx_fir_cap units=2
xcap0 out d0 vdd vss rx_fir_cap units=1

cwire out vss 4f  ; estimated wire load, stage to stage
.ends rx_fir_stage
