.include rx_slicer_nand.spice
.include rx_slicer_trimbit.spice

.subckt rx_slicer inp inn clk trim4 trim3 trim2 trim1 trim0 q qb vdd vss

* INPUT PAIR AND TAIL
xin_p xp inp tail vss sky130_fd_pr__nfet_01v8 w=6.5 l=0.18 ad=1.89 as=1.89 pd=13.58 ps=13.58  $ gm/ID 8.2 at vgs 0.9, kit table gmid_nfet_01v8 tt L=0.18; 6.5 um sets the input gm against which the trim varactors' charge is weighed
xin_n xn inn tail vss sky130_fd_pr__nfet_01v8 w=6.5 l=0.18 ad=1.89 as=1.89 pd=13.58 ps=13.58  $ as xin_p
xtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58  $ 450 uA/um at vgs 1.8, kit table gmid_nfet_01v8 tt L=0.15, holds the tail low under the pair's 300 uA peak

* CROSS-COUPLED PAIR
xlatn_p outp outn xp vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58  $ fastest resolve in a sweep of 1 to 2.5 um
xlatn_n outn outp xn vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58  $ as xlatn_p
xlatp_p outp outn vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58  $ as xlatn_p
xlatp_n outn outp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58  $ as xlatn_p

* PRECHARGE
xpre_op outp clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.2 as=0.2 pd=1.98 ps=1.98  $ settles within the 450 ps low phase at ss
xpre_on outn clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.2 as=0.2 pd=1.98 ps=1.98  $ as xpre_op
xpre_xp xp clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58  $ recharges x and its trim varactors within the low phase at slow and cold; 0.84 um left a memory of the last decision there
xpre_xn xn clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58  $ as xpre_xp

* TRIM DRIVERS
* Each driver holds the channel charge of its varactors while the x node falls, so it is scaled with the bit weight.
xbit4 trim4 varn4 varp4 vdd vss rx_slicer_trimbit units=16
xbit3 trim3 varn3 varp3 vdd vss rx_slicer_trimbit units=8
xbit2 trim2 varn2 varp2 vdd vss rx_slicer_trimbit units=4
xbit1 trim1 varn1 varp1 vdd vss rx_slicer_trimbit units=2
xbit0 trim0 varn0 varp0 vdd vss rx_slicer_trimbit units=1

* TRIM VARACTORS
* Offset binary: xp carries code units and xn carries 32 - code, so the trip point v(inp) - v(inn)
* rises linearly with the code and sits near zero at code 16; 32 units are on at every code.
* An nfet varactor with its gate on x and its source and drain low is inverted from the start of
* evaluation, when x is still at vdd, so it acts at every corner (a pfet varactor inverts only once x
* falls below vdd - |vtp|, which comes late at slow and cold). Off, its source and drain sit at vdd.
* lvt keeps the channel on until x falls to about 0.4 V; L 0.25 um gives each unit enough gate
* capacitance that 16 units reach +-52 mV at slow and cold (kit table, slicer_trim at the crossings).
xvar_p4 varn4 xp varn4 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.25 m=16 mult=16 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum width; on when trim4 is 1
xvar_p3 varn3 xp varn3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.25 m=8 mult=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvar_p2 varn2 xp varn2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.25 m=4 mult=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvar_p1 varn1 xp varn1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.25 m=2 mult=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvar_p0 varn0 xp varn0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.25 m=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvar_pc vdd xp vdd vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ always off, matches xn's always-on unit in wiring load
xvar_n4 varp4 xn varp4 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.25 m=16 mult=16 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ on when trim4 is 0
xvar_n3 varp3 xn varp3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.25 m=8 mult=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvar_n2 varp2 xn varp2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.25 m=4 mult=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvar_n1 varp1 xn varp1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.25 m=2 mult=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvar_n0 varp0 xn varp0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.25 m=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvar_nc vss xn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ always on, completes xn's 32 - code units

* SR LATCH
* The StrongARM outputs drive the bottom of each NAND stack, whose channel sits at vss in either state.
* On the top input the load would depend on the held state and shift the trip point by about 18 mV.
xsr_q qb outp q vdd vss rx_slicer_nand
xsr_qb q outn qb vdd vss rx_slicer_nand
.ends rx_slicer
