.subckt rx_fir_stage in out d3 d2 d1 d0 vdd vss

* LOAD AND DEGENERATION
* Same width and type, so the gain is a length ratio that holds over corners
xload vdd out vss sky130_fd_pr__res_high_po w=2.85 l=10.1   ; 1.3 k, 0.6 V drop at 0.46 mA
xdegen src vss vss sky130_fd_pr__res_high_po w=2.85 l=6.52  ; tuned for a stage gain of 1.0 at tt

* GAIN DEVICE
* lvt L=0.35 at 19 uA/um, gm/ID 10 with 1/gm a fifth of the degeneration, kit gm/ID sweep nfet_01v8_lvt tt
xm out in src vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.35 m=4 ad={6*0.29} as={6*0.29} pd={2*(6+0.29)} ps={2*(6+0.29)}

* SWITCHED LOAD
* MOS caps in inversion at the 1.2 V output, binary units of about 3.5 fF
xc3 out x3 x3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.42 m=8 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
xc2 out x2 x2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.42 m=4 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
xc1 out x1 x1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.42 m=2 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
xc0 out x0 x0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.42 m=1 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
xs3 x3 d3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=8 ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)}
xs2 x2 d2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=4 ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)}
xs1 x1 d1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=2 ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)}
xs0 x0 d0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=1 ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)}

cwire out vss 4f  ; estimated wire load, stage to stage
.ends rx_fir_stage
