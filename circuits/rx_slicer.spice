.include rx_slicer_nand.spice
.include rx_slicer_inv.spice

.subckt rx_slicer inp inn clk trim4 trim3 trim2 trim1 trim0 q qb vdd vss

* INPUT PAIR AND TAIL
xin_p xp inp tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
xin_n xn inn tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* CROSS-COUPLED PAIR
xlatn_p outp outn xp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlatn_n outn outp xn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlatp_p outp outn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlatp_n outn outp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PRECHARGE
xpre_op outp clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.2 as=0.2 pd=1.98 ps=1.98
xpre_on outn clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.2 as=0.2 pd=1.98 ps=1.98
xpre_xp xp clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xpre_xn xn clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* OUTPUT BUFFERS
xbuf1_p outp setp vdd vss rx_slicer_inv
xbuf1_n outn setn vdd vss rx_slicer_inv
xbuf2_p setp setpb vdd vss rx_slicer_inv
xbuf2_n setn setnb vdd vss rx_slicer_inv

* SR LATCH
xsr_q setpb qb q vdd vss rx_slicer_nand
xsr_qb setnb q qb vdd vss rx_slicer_nand
.ends rx_slicer
