.include tx_ser_inv.spice
.include tx_ser_nor.spice
.include tx_ser_dff.spice
.include tx_ser_latch.spice
.include tx_ser_mux.spice

.subckt tx_ser d7 d6 d5 d4 d3 d2 d1 d0 clk1g clk1gb dout clk250 clk125 vdd vss

* CLOCK INPUT BUFFERS
xck1 clk1g ckn vdd vss tx_ser_inv wn=1 wp=2          $ 4.5 fF on the bench's 50 ohm source
xck2 ckn ck vdd vss tx_ser_inv wn=2 wp=4             $ 15 um of TG gate and wire, fanout 4
xckb1 clk1gb ckbn vdd vss tx_ser_inv wn=1 wp=2
xckb2 ckbn ckb vdd vss tx_ser_inv wn=2 wp=4
cck ck vss 15f         $ estimated wire load
cckb ckb vss 15f       $ estimated wire load

* DIVIDER
* The counter has no reset. A deck starts it with clk1g low at t = 0 and div0,
* div1 and div2 low, with every flip-flop and latch node set by .ic, so that
* clk250 and clk125 first rise after the 2nd clk1g rising edge and clk250 first
* falls after the 4th, where the first word is captured. The flip-flop outputs
* q float while their clock is low, so the toggle muxes take static copies.
xdiv0 div0b ck ckb div0 div0b vdd vss tx_ser_dff
xnext1 div1b div1s div0 div0b next1 vdd vss tx_ser_mux    $ div1 toggles when div0 is high
xdiv1 next1 ck ckb div1 div1b vdd vss tx_ser_dff
xdiv1s div1b div1s vdd vss tx_ser_inv                     $ static copy for the mux input
xcarry div0b div1 carry vdd vss tx_ser_nor                $ div2 toggles as div1 rises
xcarryb carry carryb vdd vss tx_ser_inv
xnext2 div2b div2s carry carryb next2 vdd vss tx_ser_mux
xdiv2 next2 ck ckb div2 div2b vdd vss tx_ser_dff
xdiv2s div2b div2s vdd vss tx_ser_inv

* DIVIDED CLOCKS
xk500a div0 k500b vdd vss tx_ser_inv wn=1 wp=2             $ 15 um of TG gate a phase
xk500b k500b k500 vdd vss tx_ser_inv wn=1.5 wp=3
ck500 k500 vss 8f      $ estimated wire load
ck500b k500b vss 8f    $ estimated wire load
xk250a div1 k250b vdd vss tx_ser_inv wn=1.5 wp=3           $ 25 um of TG gate a phase
xk250b k250b k250 vdd vss tx_ser_inv wn=2 wp=4
ck250 k250 vss 10f     $ estimated wire load
ck250b k250b vss 10f   $ estimated wire load
xo250 k250b clk250 vdd vss tx_ser_inv wn=1 wp=2            $ 20 fF logic clock pin, in step with k250
xo125a div2 k125b vdd vss tx_ser_inv wn=0.5 wp=1
xo125b k125b clk125 vdd vss tx_ser_inv wn=1 wp=2

* WORD CAPTURE ON CLK250 FALLING
xcap0 d0 k250b k250 cq0 c0 vdd vss tx_ser_dff
xcap1 d1 k250b k250 cq1 c1 vdd vss tx_ser_dff
xcap2 d2 k250b k250 cq2 c2 vdd vss tx_ser_dff
xcap3 d3 k250b k250 cq3 c3 vdd vss tx_ser_dff
xcap4 d4 k250b k250 cq4 c4 vdd vss tx_ser_dff
xcap5 d5 k250b k250 cq5 c5 vdd vss tx_ser_dff
xcap6 d6 k250b k250 cq6 c6 vdd vss tx_ser_dff
xcap7 d7 k250b k250 cq7 c7 vdd vss tx_ser_dff

* 8:4 MUX
xm40 c0 c4 k250 k250b a0 vdd vss tx_ser_mux
xm42 c2 c6 k250 k250b a1 vdd vss tx_ser_mux
xm41 c1 c5 k250 k250b b0 vdd vss tx_ser_mux
xm43 c3 c7 k250 k250b b1 vdd vss tx_ser_mux

* 4:2 MUX
xra0 a0 k500 k500b ra0q ra0 vdd vss tx_ser_dff
xra1 a1 k500 k500b ra1q ra1h vdd vss tx_ser_dff
xla1 ra1h k500b k500 ra1 la1qb vdd vss tx_ser_latch
xm2a ra0 ra1 k500 k500b sa vdd vss tx_ser_mux
xrb0 b0 k500 k500b rb0q rb0 vdd vss tx_ser_dff
xrb1 b1 k500 k500b rb1q rb1h vdd vss tx_ser_dff
xlb1 rb1h k500b k500 rb1 lb1qb vdd vss tx_ser_latch
xm2b rb0 rb1 k500 k500b sb vdd vss tx_ser_mux

* RETIMING AND 2:1 MUX
xfa sa ck ckb faq fa0 vdd vss tx_ser_dff
xfb sb ck ckb fbq fbh vdd vss tx_ser_dff
xlfb fbh ckb ck fb0 lfbqb vdd vss tx_ser_latch

* Each retimed input is delayed by a long-channel inverter, so it changes well
* inside the clk1g phase that deselects it and hold survives ff. The second
* inverter restores a strong, balanced edge for the mux node.
xdfa1 fa0 fa1 vdd vss tx_ser_inv wn=0.42 wp=1.5 len=0.35   $ pfet widened until rise and fall match
xdfa2 fa1 fa vdd vss tx_ser_inv wn=1 wp=2.6                $ drives the TG and 5.5 um of gate
xdfb1 fb0 fb1 vdd vss tx_ser_inv wn=0.42 wp=1.5 len=0.35
xdfb2 fb1 fb vdd vss tx_ser_inv wn=1 wp=2.6

xm1 fa fb ck ckb dout vdd vss tx_ser_mux wn=1.5 wp=4 tn=0.6 tp=1.8   $ wide TG pfet evens the mux node edges, output drives tx_sst din
cdout dout vss 10f     $ estimated wire load
.ends tx_ser
