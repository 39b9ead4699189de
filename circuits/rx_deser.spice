.include rx_deser_latch.spice
.include rx_deser_dff.spice

.subckt rx_deser d_even e_even d_odd e_odd clk_even clk_odd
+ dq7 dq6 dq5 dq4 dq3 dq2 dq1 dq0 eq7 eq6 eq5 eq4 eq3 eq2 eq1 eq0
+ clk250 clk125 vdd vss

* EVEN CLOCK
xbuf_e1_n ckeb0 clk_even vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 6 fF on clk_even, fanout 3.8 into the driver (delay_fo4 73 ps at tt)
xbuf_e1_p ckeb0 clk_even vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
xbuf_e2_n cke ckeb0 vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ about 100 fF of clock gates and wire, 100 ps edges at tt
xbuf_e2_p cke ckeb0 vdd vdd sky130_fd_pr__pfet_01v8 w=9.0 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
xbuf_e3_n ckeb cke vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbuf_e3_p ckeb cke vdd vdd sky130_fd_pr__pfet_01v8 w=8.0 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
cwire_cke cke vss 15f $ estimated wire load
cwire_ckeb ckeb vss 15f $ estimated wire load

* ODD CLOCK
* Three stages like the even clock, so both first samples land at the same point
* of their half period.
xbuf_o1_n ckob0 clk_odd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ two flops only
xbuf_o1_p ckob0 clk_odd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbuf_o2_n cko ckob0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuf_o2_p cko ckob0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbuf_o3_n ckob cko vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuf_o3_p ckob cko vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ODD RETIMING
* Samples are taken on the falling edge of their own clock, half a period from
* the slicer's decision. The odd ones then join the even chains on the falling
* edge of clk_even, half a period later again.
xdor d_odd dor ckob cko vdd vss rx_deser_dff
xeor e_odd eor ckob cko vdd vss rx_deser_dff

* SHIFT CHAINS
* The even chains are one stage longer to match the latency of the odd retiming.
xde0 d_even de0 ckeb cke vdd vss rx_deser_dff
xde1 de0 de1 ckeb cke vdd vss rx_deser_dff
xde2 de1 de2 ckeb cke vdd vss rx_deser_dff
xde3 de2 de3 ckeb cke vdd vss rx_deser_dff
xde4 de3 de4 ckeb cke vdd vss rx_deser_dff
xdo0 dor do0 ckeb cke vdd vss rx_deser_dff
xdo1 do0 do1 ckeb cke vdd vss rx_deser_dff
xdo2 do1 do2 ckeb cke vdd vss rx_deser_dff
xdo3 do2 do3 ckeb cke vdd vss rx_deser_dff

xee0 e_even ee0 ckeb cke vdd vss rx_deser_dff
xee1 ee0 ee1 ckeb cke vdd vss rx_deser_dff
xee2 ee1 ee2 ckeb cke vdd vss rx_deser_dff
xee3 ee2 ee3 ckeb cke vdd vss rx_deser_dff
xee4 ee3 ee4 ckeb cke vdd vss rx_deser_dff
xeo0 eor eo0 ckeb cke vdd vss rx_deser_dff
xeo1 eo0 eo1 ckeb cke vdd vss rx_deser_dff
xeo2 eo1 eo2 ckeb cke vdd vss rx_deser_dff
xeo3 eo2 eo3 ckeb cke vdd vss rx_deser_dff

* DIVIDE BY 4
* Johnson pair on the rising edge of clk_even, half a period away from the chains.
* It has no reset, so every deck sets the divider's nodes with .ic, and the
* chains' and the word register's as well.
xdiv0m div1b div0m ckeb cke vdd vss rx_deser_latch
xdiv0s div0m div0 cke ckeb vdd vss rx_deser_latch
xdiv1m div0 div1m ckeb cke vdd vss rx_deser_latch
xdiv1s div1m div1 cke ckeb vdd vss rx_deser_latch
xbuf_w1_n div1b div1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xbuf_w1_p div1b div1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xbuf_w2_n ldclk div1b vss vss sky130_fd_pr__nfet_01v8 w=5.0 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 17 flops and wire, about 130 fF
xbuf_w2_p ldclk div1b vdd vdd sky130_fd_pr__pfet_01v8 w=10.0 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xbuf_w3_n clk250 ldclk vss vss sky130_fd_pr__nfet_01v8 w=5.0 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 17 flops, wire and the logic's clock input
xbuf_w3_p clk250 ldclk vdd vdd sky130_fd_pr__pfet_01v8 w=10.0 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
cwire_ldclk ldclk vss 20f $ estimated wire load
cwire_clk250 clk250 vss 20f $ estimated wire load

* DIVIDE BY 8
* Toggles on the rising edge of clk250.
xdiv2m div2b div2m ldclk clk250 vdd vss rx_deser_latch
xdiv2s div2m div2 clk250 ldclk vdd vss rx_deser_latch
xbuf_t1_n div2b div2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuf_t1_p div2b div2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbuf_t2_n clk125 div2b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ the logic's clock input and wire
xbuf_t2_p clk125 div2b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* WORD REGISTER
* Loaded on the falling edge of clk250. A 0.84/1.68 um output stack drives the
* 15 fF of logic load about as a 0.42/0.84 inverter would.
xdq7 do0 dq7 ldclk clk250 vdd vss rx_deser_dff wn=0.84 wp=1.68
xdq6 de1 dq6 ldclk clk250 vdd vss rx_deser_dff wn=0.84 wp=1.68
xdq5 do1 dq5 ldclk clk250 vdd vss rx_deser_dff wn=0.84 wp=1.68
xdq4 de2 dq4 ldclk clk250 vdd vss rx_deser_dff wn=0.84 wp=1.68
xdq3 do2 dq3 ldclk clk250 vdd vss rx_deser_dff wn=0.84 wp=1.68
xdq2 de3 dq2 ldclk clk250 vdd vss rx_deser_dff wn=0.84 wp=1.68
xdq1 do3 dq1 ldclk clk250 vdd vss rx_deser_dff wn=0.84 wp=1.68
xdq0 de4 dq0 ldclk clk250 vdd vss rx_deser_dff wn=0.84 wp=1.68

xeq7 eo0 eq7 ldclk clk250 vdd vss rx_deser_dff wn=0.84 wp=1.68
xeq6 ee1 eq6 ldclk clk250 vdd vss rx_deser_dff wn=0.84 wp=1.68
xeq5 eo1 eq5 ldclk clk250 vdd vss rx_deser_dff wn=0.84 wp=1.68
xeq4 ee2 eq4 ldclk clk250 vdd vss rx_deser_dff wn=0.84 wp=1.68
xeq3 eo2 eq3 ldclk clk250 vdd vss rx_deser_dff wn=0.84 wp=1.68
xeq2 ee3 eq2 ldclk clk250 vdd vss rx_deser_dff wn=0.84 wp=1.68
xeq1 eo3 eq1 ldclk clk250 vdd vss rx_deser_dff wn=0.84 wp=1.68
xeq0 ee4 eq0 ldclk clk250 vdd vss rx_deser_dff wn=0.84 wp=1.68

.ends rx_deser
