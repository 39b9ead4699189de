.include rx_fir_cap.spice
.include rx_fir_stage.spice
.include rx_fir_tap.spice
.include rx_fir_finger.spice

.subckt rx_fir in dly3 dly2 dly1 dly0 wt3 wt2 wt1 wt0 line_dc out vdd vss

* LEVEL SHIFT
* Attenuates the pad by 0.4 and lifts it to about 1.18 V from 600 ohm. The line's own
* bias moves with the supply less than this divider does, so the level is set a little
* under the line's tt bias, which balances the eye-centre error between ss and ff.
xls_pad in ls vss sky130_fd_pr__res_high_po w=2.85 l=11.89  ; 1.5 k, pad load
xls_up vdd ls vss sky130_fd_pr__res_high_po w=2.85 l=11.3  ; 1.46 k
xls_dn ls vss vss sky130_fd_pr__res_high_po w=1.41 l=18.80  ; 4.62 k

* MAIN TAP
xmain out ls vss rx_fir_tap units=20  ; 0.47 mA, weight range 15/20 for 6 dB at the lowest line gain

* DELAY LINE
xst1 ls line1 dly3 dly2 dly1 dly0 vdd vss rx_fir_stage
xst2 line1 line2 dly3 dly2 dly1 dly0 vdd vss rx_fir_stage
xst3 line2 line3 dly3 dly2 dly1 dly0 vdd vss rx_fir_stage
xst4 line3 line4 dly3 dly2 dly1 dly0 vdd vss rx_fir_stage
xst5 line4 line5 dly3 dly2 dly1 dly0 vdd vss rx_fir_stage

* BACK TAP
* Binary fingers steer between a unit on the line and a unit on line_dc, the
* replica's own line output. line_dc carries no signal at any frequency, so the
* back tap's DC current is fixed and the FIR stays flat to DC.
xwt3 line5 line_dc wt3 out vdd vss rx_fir_finger units=8
xwt2 line5 line_dc wt2 out vdd vss rx_fir_finger units=4
xwt1 line5 line_dc wt1 out vdd vss rx_fir_finger units=2
xwt0 line5 line_dc wt0 out vdd vss rx_fir_finger units=1
xdummy ddummy line_dc vss rx_fir_tap units=1  ; rounds the back tap's DC to 16 units, a multiple of four for the replica
xdummy_casc out vdd ddummy vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}  ; same drop as a steering switch

* SUM
xsum vdd out vss sky130_fd_pr__res_high_po w=2.85 l=5.91  ; 820 ohm, vin near 1.1 V, pole 1.9 GHz at ss
.ends rx_fir
