.subckt rx_ref_stage in out vdd vss

* Quarter of an equaliser delay stage, each resistor four of the equaliser's in series
xload1 vdd load1 vss sky130_fd_pr__res_high_po w=2.85 l=10.27
xload2 load1 load2 vss sky130_fd_pr__res_high_po w=2.85 l=10.27
xload3 load2 load3 vss sky130_fd_pr__res_high_po w=2.85 l=10.27
xload4 load3 out vss sky130_fd_pr__res_high_po w=2.85 l=10.27
xm out in src vss sky130_fd_pr__nfet_01v8_lvt w=4.5 l=0.15 ad={4.5*0.29} as={4.5*0.29} pd={2*(4.5+0.29)} ps={2*(4.5+0.29)}  ; one finger of the equaliser's four
xdegen1 src degen1 vss sky130_fd_pr__res_high_po w=2.85 l=6.55
xdegen2 degen1 degen2 vss sky130_fd_pr__res_high_po w=2.85 l=6.55
xdegen3 degen2 degen3 vss sky130_fd_pr__res_high_po w=2.85 l=6.55
xdegen4 degen3 vss vss sky130_fd_pr__res_high_po w=2.85 l=6.55
.ends rx_ref_stage
