.include rx_slicer_nand.spice
.include rx_slicer_trimbit.spice

.subckt rx_slicer inp inn clk trim4 trim3 trim2 trim1 trim0 q qb vdd vss

* INPUT PAIR AND TAIL
xin_p xp inp tail vss sky130_fd_pr__nfet_01v8 w=6.5 l=0.18 ad=1.89 as=1.89 pd=13.58 ps=13.58  $ gm/ID 8.2 at vgs 0.9, kit table gmid_nfet_01v8 tt L=0.18; 6.5 um puts the trim step under 3.4 mV at every corner with vin's own source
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
xpre_xp xp clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ wider for the trim varactors on x
xpre_xn xn clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ as xpre_xp

* TRIM DRIVERS
* Each driver holds the channel charge of its varactors while the x node falls, so it is scaled with the bit weight.
xbit4 trim4 varn4 varp4 vdd vss rx_slicer_trimbit units=16
xbit3 trim3 varn3 varp3 vdd vss rx_slicer_trimbit units=8
xbit2 trim2 varn2 varp2 vdd vss rx_slicer_trimbit units=4
xbit1 trim1 varn1 varp1 vdd vss rx_slicer_trimbit units=2
xbit0 trim0 varn0 varp0 vdd vss rx_slicer_trimbit units=1

* TRIM VARACTORS
* Offset binary: xp carries code units and xn carries 31 - code plus one always on, so the trip point
* v(inp) - v(inn) rises linearly with the code and sits near zero at code 16. Eight more always-on units
* on each side hold the step under 3.4 mV.
* A pfet varactor inverts only while its source and drain are high and its x node is below vdd - |vtp|.
xvar_p4 varp4 xp varp4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=16 mult=16 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum unit, the finest step the kit allows
xvar_p3 varp3 xp varp3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=8 mult=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvar_p2 varp2 xp varp2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvar_p1 varp1 xp varp1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=2 mult=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvar_p0 varp0 xp varp0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvar_pc vss xp vss vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ always off, gives xp the 32 units of xn
xvar_pl vdd xp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=8 mult=8 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ always on
xvar_n4 varn4 xn varn4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=16 mult=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvar_n3 varn3 xn varn3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=8 mult=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvar_n2 varn2 xn varn2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvar_n1 varn1 xn varn1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=2 mult=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvar_n0 varn0 xn varn0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvar_nc vdd xn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=9 mult=9 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ always on, one completes the 32 units of xn

* SR LATCH
* The StrongARM outputs drive the bottom of each NAND stack, whose channel sits at vss in either state.
* On the top input the load would depend on the held state and shift the trip point by about 18 mV.
xsr_q qb outp q vdd vss rx_slicer_nand
xsr_qb q outn qb vdd vss rx_slicer_nand
.ends rx_slicer
