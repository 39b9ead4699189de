.include rx_pi_bias.spice
.include rx_pi_phase0.spice
.include rx_pi_phase45.spice
.include rx_pi_mux.spice
.include rx_pi_decode.spice
.include rx_pi_unit.spice
.include rx_pi_gain.spice
.include rx_pi_trip.spice
.include rx_pi_convert.spice

.subckt rx_pi ck_i ck_q ck_ib ck_qb code5 code4 code3 code2 code1 code0 clk clkb vdd vss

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

* CODE DECODE
xdecode code5 code4 code3 code2 code1 code0
+ sa0b sa1b sa2b sa3b sb0b sb1b sb2b sb3b
+ toa1 toa2 toa3 toa4 toa5 toa6 toa7 toa8 tob1 tob2 tob3 tob4 tob5 tob6 tob7 tob8 vdd vss rx_pi_decode

* PHASE SELECT
xmuxa p0p p0n p90p p90n sa0b sa1b sa2b sa3b ap an vdd vss rx_pi_mux
xmuxb p45p p45n p135p p135n sb0b sb1b sb2b sb3b bp bn vdd vss rx_pi_mux

* INTERPOLATOR
xrp vdd mixp vss sky130_fd_pr__res_high_po w=1 l=5  ; 2k, 0.8 V swing at 400 uA
xrn vdd mixn vss sky130_fd_pr__res_high_po w=1 l=5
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
xsensep mixp mixcm vss sky130_fd_pr__res_xhigh_po w=1 l=19  ; 40k, 5% of the mixing load
xsensen mixn mixcm vss sky130_fd_pr__res_xhigh_po w=1 l=19
xcouplep mixp ginp sky130_fd_pr__cap_mim_m3_1 w=7 l=7  ; 100 fF, twelve times the gain stage's gate
xcouplen mixn ginn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xbiasp mixcm ginp vss sky130_fd_pr__res_xhigh_po w=1 l=2.3  ; 5k, corner near 300 MHz
xbiasn mixcm ginn vss sky130_fd_pr__res_xhigh_po w=1 l=2.3

* CML TO CMOS
xgain1 ginp ginn amp1p amp1n vbn vdd vss rx_pi_gain
xgain2 amp1p amp1n gainp gainn vbn vdd vss rx_pi_gain
xtrip vtrip vdd vss rx_pi_trip
xconv_clk gainn clk vtrip vdd vss rx_pi_convert
xconv_clkb gainp clkb vtrip vdd vss rx_pi_convert

.ends rx_pi
