.subckt rx_ref_stage in out vdd vss

* The equaliser's own stage without its switched caps: same load, degeneration and fingers,
* so line_dc carries the line's device area and current density
xload vdd out vss sky130_fd_pr__res_high_po w=2.85 l=10.27  ; 1.33 k
xm out in src vss sky130_fd_pr__nfet_01v8_lvt w=4.5 l=0.15 m=4 mult=4 ad={4.5*0.29/2} as={4.5*0.29*3/4} pd={0.29} ps={(2*4.5+4.5*0.29)/4}
xdegen src vss vss sky130_fd_pr__res_high_po w=2.85 l=6.55
.ends rx_ref_stage
