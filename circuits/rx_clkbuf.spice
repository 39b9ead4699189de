.subckt rx_clkbuf clk clkb clk_even clk_odd vdd vss

* EVEN
xn1e mid_even clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; fanout 3.5 into the driver
xp1e mid_even clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2e clk_even mid_even vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.02 as=1.02 pd=7.58 ps=7.58  ; about 40 fF of load, 66 ps rise and 53 ps fall (10 to 90%) at tt
xp2e clk_even mid_even vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58

* ODD
* Same devices as the even side, so the half-period spacing is set by clk and clkb alone.
xn1o mid_odd clkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1o mid_odd clkb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2o clk_odd mid_odd vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.02 as=1.02 pd=7.58 ps=7.58
xp2o clk_odd mid_odd vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58

* WIRE LOADS
cwire_even clk_even vss 10f  ; estimated route to two slicers and the deserialiser
cwire_odd clk_odd vss 10f  ; estimated route to two slicers and the deserialiser

.ends rx_clkbuf
