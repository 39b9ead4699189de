.include rx_ref_tap.spice
.include rx_ref_stage.spice

.subckt rx_ref thr5 thr4 thr3 thr2 thr1 thr0 vref vthr line_dc vdd vss

* MID-RAIL DIVIDER
* Stands in for the idle pad
xmid_up vdd mid vss sky130_fd_pr__res_high_po w=1.41 l=42.15  ; 10 k
xmid_dn mid vss vss sky130_fd_pr__res_high_po w=1.41 l=42.15  ; 10 k

* LEVEL SHIFT
* The pad arm is four times the equaliser's less the divider's 5 k, plus four times the pad's 25 ohm
xls_pad mid ls vss sky130_fd_pr__res_high_po w=2.85 l=8.39  ; 1.1 k
xls_up1 vdd up1 vss sky130_fd_pr__res_high_po w=2.85 l=11.3
xls_up2 up1 up2 vss sky130_fd_pr__res_high_po w=2.85 l=11.3
xls_up3 up2 up3 vss sky130_fd_pr__res_high_po w=2.85 l=11.3
xls_up4 up3 ls vss sky130_fd_pr__res_high_po w=2.85 l=11.3
xls_dn1 ls dn1 vss sky130_fd_pr__res_high_po w=1.41 l=18.80
xls_dn2 dn1 dn2 vss sky130_fd_pr__res_high_po w=1.41 l=18.80
xls_dn3 dn2 dn3 vss sky130_fd_pr__res_high_po w=1.41 l=18.80
xls_dn4 dn3 vss vss sky130_fd_pr__res_high_po w=1.41 l=18.80

* DELAY LINE BIAS
xst1 ls line1 vdd vss rx_ref_stage
xst2 line1 line2 vdd vss rx_ref_stage
xst3 line2 line3 vdd vss rx_ref_stage
xst4 line3 line4 vdd vss rx_ref_stage
xst5 line4 line_dc vdd vss rx_ref_stage

* REFERENCE BRANCH
* Quarter of the main tap (20 units) and of the back tap's 16 units
xmain vref ls vss rx_ref_tap units=5
xback dback line_dc vss rx_ref_tap units=4
xback_casc vref vdd dback vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=4 mult=4 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}  ; copies the steering switch in series with every back-tap unit
xsum1 vdd sum1 vss sky130_fd_pr__res_high_po w=2.85 l=5.91
xsum2 sum1 sum2 vss sky130_fd_pr__res_high_po w=2.85 l=5.91
xsum3 sum2 sum3 vss sky130_fd_pr__res_high_po w=2.85 l=5.91
xsum4 sum3 vref vss sky130_fd_pr__res_high_po w=2.85 l=5.91

* THRESHOLD BRANCH
* A second quarter-scale copy of the sum node, pulled down by the DAC at 1.2 uA a code
xtmain vthr ls vss rx_ref_tap units=5
xtback dtback line_dc vss rx_ref_tap units=4
xtback_casc vthr vdd dtback vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=4 mult=4 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
xtsum1 vdd tsum1 vss sky130_fd_pr__res_high_po w=2.85 l=5.91
xtsum2 tsum1 tsum2 vss sky130_fd_pr__res_high_po w=2.85 l=5.91
xtsum3 tsum2 tsum3 vss sky130_fd_pr__res_high_po w=2.85 l=5.91
xtsum4 tsum3 vthr vss sky130_fd_pr__res_high_po w=2.85 l=5.91

* DAC BIAS
xbias_r vdd nbias vss sky130_fd_pr__res_high_po w=0.35 l=91.5  ; 92 k, 9.8 uA into eight units
xbias nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 m=8 mult=8 ad={0.5*0.29} as={0.5*0.29} pd={2*(0.5+0.29)} ps={2*(0.5+0.29)}  ; long units for matching, 1.2 uA each

* DAC
xcur5 dac5 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 m=32 mult=32 ad={0.5*0.29} as={0.5*0.29} pd={2*(0.5+0.29)} ps={2*(0.5+0.29)}
xcur4 dac4 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 m=16 mult=16 ad={0.5*0.29} as={0.5*0.29} pd={2*(0.5+0.29)} ps={2*(0.5+0.29)}
xcur3 dac3 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 m=8 mult=8 ad={0.5*0.29} as={0.5*0.29} pd={2*(0.5+0.29)} ps={2*(0.5+0.29)}
xcur2 dac2 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 m=4 mult=4 ad={0.5*0.29} as={0.5*0.29} pd={2*(0.5+0.29)} ps={2*(0.5+0.29)}
xcur1 dac1 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 m=2 mult=2 ad={0.5*0.29} as={0.5*0.29} pd={2*(0.5+0.29)} ps={2*(0.5+0.29)}
xcur0 dac0 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 m=1 ad={0.5*0.29} as={0.5*0.29} pd={2*(0.5+0.29)} ps={2*(0.5+0.29)}
xsw5 vthr thr5 dac5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
xsw4 vthr thr4 dac4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
xsw3 vthr thr3 dac3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
xsw2 vthr thr2 dac2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
xsw1 vthr thr1 dac1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
xsw0 vthr thr0 dac0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}

* DECOUPLING
* Holds both references against slicer kickback, and line_dc against the back tap's
* drain coupling, 1.7 pF each
xdec_ref vss vref vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 m=2 mult=2 ad={10*0.29} as={10*0.29} pd={2*(10+0.29)} ps={2*(10+0.29)}
xdec_thr vss vthr vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 m=2 mult=2 ad={10*0.29} as={10*0.29} pd={2*(10+0.29)} ps={2*(10+0.29)}
xdec_line vss line_dc vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 m=2 mult=2 ad={10*0.29} as={10*0.29} pd={2*(10+0.29)} ps={2*(10+0.29)}
.ends rx_ref
