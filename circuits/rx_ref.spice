.include rx_ref_tap.spice
.include rx_ref_stage.spice
.include rx_ref_dacbit.spice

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
* Full-size stages: a quarter-size line put line_dc 18 mV rms from line5 under mismatch
xst1 ls line1 vdd vss rx_ref_stage
xst2 line1 line2 vdd vss rx_ref_stage
xst3 line2 line3 vdd vss rx_ref_stage
xst4 line3 line4 vdd vss rx_ref_stage
xst5 line4 line_dc vdd vss rx_ref_stage

* REFERENCE BRANCH
* Quarter of the main tap (20 units) and of the back tap's 16 units
xmain ref ls vss rx_ref_tap units=5
xback dback line_dc vss rx_ref_tap units=4
xback_casc ref vdd dback vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=4 mult=4 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}  ; copies the steering switch in series with every back-tap unit
xsum1 vdd sum1 vss sky130_fd_pr__res_high_po w=2.85 l=5.91
xsum2 sum1 sum2 vss sky130_fd_pr__res_high_po w=2.85 l=5.91
xsum3 sum2 sum3 vss sky130_fd_pr__res_high_po w=2.85 l=5.91
xsum4 sum3 ref vss sky130_fd_pr__res_high_po w=2.85 l=5.91

* DAC BIAS
xbias_r vdd nbias vss sky130_fd_pr__res_high_po w=0.35 l=91.5  ; 92 k, 9.8 uA into sixteen units
xbias nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 m=16 mult=16 ad={0.5*0.29} as={0.5*0.29} pd={2*(0.5+0.29)} ps={2*(0.5+0.29)}  ; long units for matching, 0.61 uA each

* DAC
* A set bit draws its current from ref through the threshold resistor, a clear bit straight from ref.
* At thr 0 no current flows in the resistor, so vthr sits on vref.
xbit5 thr5 ref thr nbias von vss rx_ref_dacbit units=32
xbit4 thr4 ref thr nbias von vss rx_ref_dacbit units=16
xbit3 thr3 ref thr nbias von vss rx_ref_dacbit units=8
xbit2 thr2 ref thr nbias von vss rx_ref_dacbit units=4
xbit1 thr1 ref thr nbias von vss rx_ref_dacbit units=2
xbit0 thr0 ref thr nbias von vss rx_ref_dacbit units=1
xthr1 ref rt1 vss sky130_fd_pr__res_high_po w=2.85 l=6.07
xthr2 rt1 rt2 vss sky130_fd_pr__res_high_po w=2.85 l=6.07
xthr3 rt2 rt3 vss sky130_fd_pr__res_high_po w=2.85 l=6.07
xthr4 rt3 rt4 vss sky130_fd_pr__res_high_po w=2.85 l=6.07
xthr5 rt4 rt5 vss sky130_fd_pr__res_high_po w=2.85 l=6.07
xthr6 rt5 rt6 vss sky130_fd_pr__res_high_po w=2.85 l=6.07
xthr7 rt6 thr vss sky130_fd_pr__res_high_po w=2.85 l=6.07  ; 5.8 k, 4 mV a code at tt

* CASCODE LEVEL
xvon_up vdd von vss sky130_fd_pr__res_high_po w=0.35 l=27
xvon_dn von vss vss sky130_fd_pr__res_high_po w=0.35 l=71  ; 1.3 V at tt, 18 uA
xdec_von vss von vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}

* DAC RETURN
* A copy of the DAC's 63 units, cascoded as an on switch, is sourced back into ref, so the replica alone
* sets vref. The resistor puts the mirror's input drain near ref, so both pfets see the same drop.
xret_n rsrc nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 m=63 mult=63 ad={0.5*0.29} as={0.5*0.29} pd={2*(0.5+0.29)} ps={2*(0.5+0.29)}
xret_c pgate von rsrc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=63 mult=63 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
xret_r pdrain pgate vss sky130_fd_pr__res_high_po w=2.85 l=25
xret_pd pdrain pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 m=8 mult=8 ad={8*0.29} as={8*0.29} pd={2*(8+0.29)} ps={2*(8+0.29)}
xret_p ref pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 m=8 mult=8 ad={8*0.29} as={8*0.29} pd={2*(8+0.29)} ps={2*(8+0.29)}

* DECOUPLING
* Holds ref against slicer kickback, and line_dc against the back tap's drain coupling, 1.7 pF each
xdec_ref vss ref vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 m=2 mult=2 ad={10*0.29} as={10*0.29} pd={2*(10+0.29)} ps={2*(10+0.29)}
xdec_thr vss thr vss vss sky130_fd_pr__nfet_01v8 w=10 l=6 m=2 mult=2 ad={10*0.29} as={10*0.29} pd={2*(10+0.29)} ps={2*(10+0.29)}   ; 1 pF, settles a code in 6 ns
xdec_line vss line_dc vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 m=2 mult=2 ad={10*0.29} as={10*0.29} pd={2*(10+0.29)} ps={2*(10+0.29)}

* OUTPUTS
* Each clock edge kicks vin through two slicers and vref and vthr through one each. A resistor of about
* 1.5 times vin's 820 ohm sum resistor and a gate capacitor of about half vin's load give them vin's own
* kick, fitted on the waveforms at tt, so that the kick is common mode to the slicers.
xout_ref vss vref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}  ; 34 fF
xrout_ref ref vref vss sky130_fd_pr__res_high_po w=2.85 l=10.3  ; 1.27 k
xout_thr vss vthr vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
xrout_thr thr vthr vss sky130_fd_pr__res_high_po w=2.85 l=10.3
.ends rx_ref
