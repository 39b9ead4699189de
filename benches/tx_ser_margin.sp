tx_ser final mux setup and hold margin
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/tx_ser.spice

* SUPPLIES
vdd vdd 0 {vdd}

* CLOCKS, 1 GHZ BEHIND 50 OHM
vclk clks 0 PULSE(0 {vdd} 0.5n 50p 50p 450p 1n)
rclk clks clk1g 50
vclkb clkbs 0 PULSE({vdd} 0 0.5n 50p 50p 450p 1n)
rclkb clkbs clk1gb 50

* WORDS, EACH 0.9 NS AFTER THE CLK1G EDGE THAT RAISES CLK250
vd0 ds0 0 PWL(0 0 2.400n 0 2.480n {vdd} 6.400n {vdd} 6.480n 0 10.400n 0 10.480n {vdd} 14.400n {vdd} 14.480n 0 18.400n 0 18.480n {vdd})
rd0 ds0 d0 1k
vd1 ds1 0 PWL(0 0 2.400n 0 2.480n {vdd} 6.400n {vdd} 6.480n 0 14.400n 0 14.480n {vdd})
rd1 ds1 d1 1k
vd2 ds2 0 PWL(0 0 6.400n 0 6.480n {vdd} 10.400n {vdd} 10.480n 0 14.400n 0 14.480n {vdd} 18.400n {vdd} 18.480n 0)
rd2 ds2 d2 1k
vd3 ds3 0 PWL(0 0 6.400n 0 6.480n {vdd} 14.400n {vdd} 14.480n 0)
rd3 ds3 d3 1k
vd4 ds4 0 PWL(0 0 2.400n 0 2.480n {vdd} 6.400n {vdd} 6.480n 0 10.400n 0 10.480n {vdd} 14.400n {vdd} 14.480n 0 18.400n 0 18.480n {vdd})
rd4 ds4 d4 1k
vd5 ds5 0 PWL(0 0 2.400n 0 2.480n {vdd} 6.400n {vdd} 6.480n 0 14.400n 0 14.480n {vdd})
rd5 ds5 d5 1k
vd6 ds6 0 PWL(0 0 6.400n 0 6.480n {vdd} 14.400n {vdd} 14.480n 0)
rd6 ds6 d6 1k
vd7 ds7 0 PWL(0 0 6.400n 0 6.480n {vdd} 10.400n {vdd} 10.480n 0 14.400n 0 14.480n {vdd} 18.400n {vdd} 18.480n 0)
rd7 ds7 d7 1k

xtx_ser d7 d6 d5 d4 d3 d2 d1 d0 clk1g clk1gb dout clk250 clk125 vdd 0 tx_ser

* LOADS
cl250 clk250 0 20f     $ logic clock pin and route, estimated
cl125 clk125 0 20f     $ logic clock pin and route, estimated
cdin dout 0 15f        $ tx_sst din input and route, estimated

* START STATE OF EVERY FLIP-FLOP AND LATCH
.ic v(xtx_ser.div0)=0 v(xtx_ser.div1)=0 v(xtx_ser.div2)=0 v(xtx_ser.xdiv0.m)=0
.ic v(xtx_ser.xdiv1.m)={vdd} v(xtx_ser.xdiv2.m)={vdd} v(xtx_ser.la1qb)=0 v(xtx_ser.lb1qb)=0
.ic v(xtx_ser.lfbqb)=0 v(xtx_ser.cq0)=0 v(xtx_ser.xcap0.m)={vdd} v(xtx_ser.cq1)=0
.ic v(xtx_ser.xcap1.m)={vdd} v(xtx_ser.cq2)=0 v(xtx_ser.xcap2.m)={vdd} v(xtx_ser.cq3)=0
.ic v(xtx_ser.xcap3.m)={vdd} v(xtx_ser.cq4)=0 v(xtx_ser.xcap4.m)={vdd} v(xtx_ser.cq5)=0
.ic v(xtx_ser.xcap5.m)={vdd} v(xtx_ser.cq6)=0 v(xtx_ser.xcap6.m)={vdd} v(xtx_ser.cq7)=0
.ic v(xtx_ser.xcap7.m)={vdd} v(xtx_ser.ra0q)=0 v(xtx_ser.xra0.m)={vdd} v(xtx_ser.ra1q)=0
.ic v(xtx_ser.xra1.m)={vdd} v(xtx_ser.rb0q)=0 v(xtx_ser.xrb0.m)={vdd} v(xtx_ser.rb1q)=0
.ic v(xtx_ser.xrb1.m)={vdd} v(xtx_ser.faq)=0 v(xtx_ser.xfa.m)={vdd} v(xtx_ser.fbq)=0
.ic v(xtx_ser.xfb.m)={vdd}

.control
set num_threads=1
tran 5p 27n
rusage trantime
meas tran vsup find v(vdd) at=1n
let vh = vsup/2

* Input fa is selected while ck is low and fb while ck is high. In each
* clk1g cycle every change is timed against the ck edge that deselected that
* input (hold) and the edge that next selects it (setup). The last word keeps
* both inputs toggling to the end of the run, so every search finds a crossing.
let setup_min = 1
let hold_min = 1
let count = 0
let n = 7
while n le 22
  let tstart = n*1e-9 + 0.3e-9
  meas tran trise when v(xtx_ser.ck)=$&vh rise=1 td=$&tstart
  meas tran tfall when v(xtx_ser.ck)=$&vh fall=1 td=$&trise
  meas tran tnext when v(xtx_ser.ck)=$&vh rise=1 td=$&tfall
  meas tran tnextfall when v(xtx_ser.ck)=$&vh fall=1 td=$&tnext
  meas tran ta when v(xtx_ser.fa)=$&vh cross=1 td=$&trise
  meas tran tb when v(xtx_ser.fb)=$&vh cross=1 td=$&tfall

  * FA, DESELECTED AT TRISE, SELECTED AT TFALL
  if ta lt tnext
    if tfall - ta lt setup_min
      let setup_min = tfall - ta
    end
    if ta - trise lt hold_min
      let hold_min = ta - trise
    end
    let count = count + 1
  end

  * FB, DESELECTED AT TFALL, SELECTED AT TNEXT
  if tb lt tnextfall
    if tnext - tb lt setup_min
      let setup_min = tnext - tb
    end
    if tb - tfall lt hold_min
      let hold_min = tb - tfall
    end
    let count = count + 1
  end
  let n = n + 1
end

let setup_ps = setup_min*1e12
let hold_ps = hold_min*1e12
echo "transitions timed: $&count"
echo "setup_margin_ps = $&setup_ps"
echo "hold_margin_ps = $&hold_ps"
.endc
.end
