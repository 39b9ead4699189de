.subckt rx_deser_latch d q en enb vdd vss

* INPUT CLOCKED INVERTER
* x floats while en is low and only drives the output inverter.
xin_pd n1 d vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 ad=0.183 as=0.183 pd=1.84 ps=1.84 $ 1.5x the nfet stack
xin_pc x enb n1 vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 ad=0.183 as=0.183 pd=1.84 ps=1.84
xin_nc x en n2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xin_nd n2 d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* OUTPUT INVERTER
xout_n q x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xout_p q x vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2x nfet for equal edges
.ends rx_deser_latch
