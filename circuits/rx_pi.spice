.include rx_pi_bias.spice
.include rx_pi_phase0.spice
.include rx_pi_phase45.spice
.include rx_pi_mux.spice
.include rx_pi_decode.spice
.include rx_pi_unit.spice
.include rx_pi_gain.spice
.include rx_pi_trip.spice
.include rx_pi_convert.spice
.include rx_pi_dff.spice
.include rx_pi_sync.spice
.include rx_pi_steer_high.spice
.include rx_pi_steer_low.spice

.subckt rx_pi ck_i ck_q ck_ib ck_qb code5 code4 code3 code2 code1 code0 rst clk clkb vdd vss

* BIAS
xbias vbn vdd vss rx_pi_bias

* WIRE LOADS
cwire_i ck_i vss 10f  ; estimated route to three phase cells
cwire_q ck_q vss 10f  ; estimated route to three phase cells
cwire_ib ck_ib vss 10f  ; estimated route to three phase cells
cwire_qb ck_qb vss 10f  ; estimated route to three phase cells
cwire_ap ap vss 5f  ; estimated route along eight units
cwire_an an vss 5f  ; estimated route along eight units
cwire_bp bp vss 5f  ; estimated route along eight units
cwire_bn bn vss 5f  ; estimated route along eight units
cwire_clk clk vss 5f  ; estimated route to rx_clkbuf
cwire_clkb clkb vss 5f  ; estimated route to rx_clkbuf

* EIGHT PHASES
xp0 ck_i ck_ib p0p p0n vdd vss rx_pi_phase0
xp45 ck_i ck_ib ck_q ck_qb p45p p45n vdd vss rx_pi_phase45
xp90 ck_q ck_qb p90p p90n vdd vss rx_pi_phase0
xp135 ck_q ck_qb ck_ib ck_i p135p p135n vdd vss rx_pi_phase45

* RESET
* While rst is high the register clock is held low and both ranks preset to code 0, whose one
* phase a leg and eight units on leg A make a clock from the first forwarded edges. rx_core drives
* code 0 out of reset too, so the first update after release changes nothing.
xrstb rst rstb vdd vss rx_pi_inv  ; 17 inputs, about 20 fF, rises in 0.15 ns at 0.15 mA/um (kit table gmid_pfet_01v8 tt)

* CODE RANKS
* The first rank takes the Gray code from the logic, whose bits change one at a time, so it holds
* either neighbour of a step. The second rank is clocked one period later on the same edge, so the
* decode has a whole period, and every steering line then changes within one clock-to-q and one
* driver of the others.
xcap5 code5 rck rstb g5 gb5 vdd vss rx_pi_sync
xcap4 code4 rck rstb g4 gb4 vdd vss rx_pi_sync
xcap3 code3 rck rstb g3 gb3 vdd vss rx_pi_sync
xcap2 code2 rck rstb g2 gb2 vdd vss rx_pi_sync
xcap1 code1 rck rstb g1 gb1 vdd vss rx_pi_sync
xcap0 code0 rck rstb g0 gb0 vdd vss rx_pi_sync
xdecode g5 g4 g3 g2 g1 g0 gb5 gb4 gb3 gb2 gb1 gb0
+ dsa0b dsa1b dsa2b dsa3b dsb0b dsb1b dsb2b dsb3b
+ dtoa1 dtoa2 dtoa3 dtoa4 dtoa5 dtoa6 dtoa7 dtoa8 dtob1 dtob2 dtob3 dtob4 dtob5 dtob6 dtob7 dtob8 vdd vss rx_pi_decode
xs_sa0b dsa0b rck rstb sa0b vdd vss rx_pi_steer_low
xs_sa1b dsa1b rck rst sa1b vdd vss rx_pi_steer_high
xs_sa2b dsa2b rck rst sa2b vdd vss rx_pi_steer_high
xs_sa3b dsa3b rck rst sa3b vdd vss rx_pi_steer_high
xs_sb0b dsb0b rck rstb sb0b vdd vss rx_pi_steer_low
xs_sb1b dsb1b rck rst sb1b vdd vss rx_pi_steer_high
xs_sb2b dsb2b rck rst sb2b vdd vss rx_pi_steer_high
xs_sb3b dsb3b rck rst sb3b vdd vss rx_pi_steer_high
xs_toa1 dtoa1 rck rst toa1 vdd vss rx_pi_steer_high
xs_toa2 dtoa2 rck rst toa2 vdd vss rx_pi_steer_high
xs_toa3 dtoa3 rck rst toa3 vdd vss rx_pi_steer_high
xs_toa4 dtoa4 rck rst toa4 vdd vss rx_pi_steer_high
xs_toa5 dtoa5 rck rst toa5 vdd vss rx_pi_steer_high
xs_toa6 dtoa6 rck rst toa6 vdd vss rx_pi_steer_high
xs_toa7 dtoa7 rck rst toa7 vdd vss rx_pi_steer_high
xs_toa8 dtoa8 rck rst toa8 vdd vss rx_pi_steer_high
xs_tob1 dtob1 rck rstb tob1 vdd vss rx_pi_steer_low
xs_tob2 dtob2 rck rstb tob2 vdd vss rx_pi_steer_low
xs_tob3 dtob3 rck rstb tob3 vdd vss rx_pi_steer_low
xs_tob4 dtob4 rck rstb tob4 vdd vss rx_pi_steer_low
xs_tob5 dtob5 rck rstb tob5 vdd vss rx_pi_steer_low
xs_tob6 dtob6 rck rstb tob6 vdd vss rx_pi_steer_low
xs_tob7 dtob7 rck rstb tob7 vdd vss rx_pi_steer_low
xs_tob8 dtob8 rck rstb tob8 vdd vss rx_pi_steer_low

* REGISTER CLOCK
* Both converter outputs carry one tap each, so clk and clkb stay equally loaded. Eight inverters
* place the second rank's update about 200 ps after a rising crossing of the mixing node (tt), so
* it falls midway between the crossings of the unit currents, which lead the mixing node by its
* RC lag.
xtap_n tap clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  ; 2 fF on clk
xtap_p tap clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdummy_n dummy clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdummy_p dummy clkb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* The first stage is a NAND that reset holds high. Its nfets are sized so that the steering lines,
* slowed by their preset devices, still change within 2 ps of the plain chain's timing at tt, ss
* and ff (live-step scratch runs). rck falls 6 to 14 ps later, which only lengthens its high phase.
xgate_na delay1 tap gate vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.2 as=0.2 pd=1.98 ps=1.98  ; with the foot it conducts as a 0.53 um nfet, 0.24 mA at full drive against the inverters' 0.19 mA (kit table gmid_nfet_01v8 tt)
xgate_nb gate rstb vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 ad=0.64 as=0.64 pd=4.98 ps=4.98  ; wide, so it adds little series drop under the clocked device
xgate_pa delay1 tap vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  ; the inverters' pull-up
xgate_pb delay1 rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  ; holds delay1 only, so minimum
xdelay2 delay1 delay2 vdd vss rx_pi_inv  ; about 27 ps each at tt
xdelay3 delay2 delay3 vdd vss rx_pi_inv
xdelay4 delay3 delay4 vdd vss rx_pi_inv
xdelay5 delay4 delay5 vdd vss rx_pi_inv
xdelay6 delay5 delay6 vdd vss rx_pi_inv
xdelay7 delay6 delay7 vdd vss rx_pi_inv
xdelay8 delay7 delay8 vdd vss rx_pi_inv
xrck1_n rckb delay8 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; fanout 3
xrck1_p rckb delay8 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrck2_n rck rckb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  ; 30 flops, about 130 fF with the route
xrck2_p rck rckb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
cwire_rck rck vss 20f  ; estimated route along the two ranks

* PHASE SELECT
xmuxa p0p p0n p90p p90n sa0b sa1b sa2b sa3b ap an vdd vss rx_pi_mux
xmuxb p45p p45n p135p p135n sb0b sb1b sb2b sb3b bp bn vdd vss rx_pi_mux

* INTERPOLATOR
xrp vdd mixp vss sky130_fd_pr__res_high_po w=1.41 l=7.5  ; 2k, 0.8 V swing at 400 uA
xrn vdd mixn vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xcp mixp vss sky130_fd_pr__cap_mim_m3_1 w=8 l=7.6  ; 125 fF, 300 ps with the load
xcn mixn vss sky130_fd_pr__cap_mim_m3_1 w=8 l=7.6
xu1 ap an bp bn mixp mixn toa1 tob1 vbn vdd vss rx_pi_unit
xu2 ap an bp bn mixp mixn toa2 tob2 vbn vdd vss rx_pi_unit
xu3 ap an bp bn mixp mixn toa3 tob3 vbn vdd vss rx_pi_unit
xu4 ap an bp bn mixp mixn toa4 tob4 vbn vdd vss rx_pi_unit
xu5 ap an bp bn mixp mixn toa5 tob5 vbn vdd vss rx_pi_unit
xu6 ap an bp bn mixp mixn toa6 tob6 vbn vdd vss rx_pi_unit
xu7 ap an bp bn mixp mixn toa7 tob7 vbn vdd vss rx_pi_unit
xu8 ap an bp bn mixp mixn toa8 tob8 vbn vdd vss rx_pi_unit

* OFFSET BLOCKING
* The unit pairs' offsets see the full DC gain of the mixing load but the signal sees its pole,
* so a unit moving between legs would shift the crossing by several ps. The gain stages are
* AC coupled to remove that, and biased at the mixing node's own common mode.
xsensep mixp mixcm vss sky130_fd_pr__res_high_po w=0.35 l=39.5  ; 40k, 5% of the mixing load
xsensen mixn mixcm vss sky130_fd_pr__res_high_po w=0.35 l=39.5
xcouplep mixp ginp sky130_fd_pr__cap_mim_m3_1 w=7 l=7  ; 100 fF, twelve times the gain stage's gate
xcouplen mixn ginn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xbiasp mixcm ginp vss sky130_fd_pr__res_high_po w=0.35 l=19.1  ; 20k at 995 ohm/um and a 963 ohm head (kit table res_sheet tt), corner near 80 MHz
xbiasn mixcm ginn vss sky130_fd_pr__res_high_po w=0.35 l=19.1

* CML TO CMOS
xgain1 ginp ginn amp1p amp1n vbn vdd vss rx_pi_gain
xgain2 amp1p amp1n gainp gainn vbn vdd vss rx_pi_gain
xtrip vtrip vdd vss rx_pi_trip
xconv_clk gainn clk vtrip vdd vss rx_pi_convert
xconv_clkb gainp clkb vtrip vdd vss rx_pi_convert

.ends rx_pi
