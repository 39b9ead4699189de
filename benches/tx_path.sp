tx_ser and tx_sst from word to pad
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/tx_ser.spice
.include ../circuits/tx_sst.spice
.include ../circuits/pad_esd.spice
.include ../circuits/rx_term.spice

* SUPPLIES
vser vser 0 {vdd}
vsst vsst 0 {vdd}
vpad vpad 0 {vdd}
vterm vterm 0 {vdd}

* CLOCKS, 1 GHZ BEHIND 50 OHM
vclk clks 0 PULSE(0 {vdd} 0.5n 50p 50p 450p 1n)
rclk clks clk1g 50
vclkb clkbs 0 PULSE({vdd} 0 0.5n 50p 50p 450p 1n)
rclkb clkbs clk1gb 50

* FOUR WORDS OF PRBS7, EACH 0.9 NS AFTER THE CLK1G EDGE THAT RAISES CLK250
vd0 ds0 0 PWL(0 0 2.400n 0 2.480n {vdd} 14.400n {vdd} 14.480n 0)
rd0 ds0 d0 1k
vd1 ds1 0 PWL(0 0 2.400n 0 2.480n {vdd} 10.400n {vdd} 10.480n 0 14.400n 0 14.480n {vdd})
rd1 ds1 d1 1k
vd2 ds2 0 PWL(0 0 14.400n 0 14.480n {vdd})
rd2 ds2 d2 1k
vd3 ds3 0 PWL(0 0 2.400n 0 2.480n {vdd} 6.400n {vdd} 6.480n 0 10.400n 0 10.480n {vdd})
rd3 ds3 d3 1k
vd4 ds4 0 PWL(0 0 2.400n 0 2.480n {vdd} 6.400n {vdd} 6.480n 0)
rd4 ds4 d4 1k
vd5 ds5 0 PWL(0 0 2.400n 0 2.480n {vdd} 14.400n {vdd} 14.480n 0)
rd5 ds5 d5 1k
vd6 ds6 0 PWL(0 0 2.400n 0 2.480n {vdd})
rd6 ds6 d6 1k
vd7 ds7 0 PWL(0 0 10.400n 0 10.480n {vdd})
rd7 ds7 d7 1k

* CODES
* The seg code of the corner, as in the lane deck's table: 10 segments at ss,
* 8 at tt and 6 at ff. The deck knows its corner only by the supply, so the
* pairs are switched on the supply.
vseg_on seg_on 0 {vdd}
vseg_mid seg_mid 0 {vdd < 1.85 ? vdd : 0}      $ pair 3 and 8, off at ff
vseg_top seg_top 0 {vdd < 1.75 ? vdd : 0}      $ pair 4 and 9, on at ss only
vidle idle 0 0

xtx_ser d7 d6 d5 d4 d3 d2 d1 d0 clk1g clk1gb dout clk250 clk125 vser 0 tx_ser
xtx_sst dout seg_top seg_mid seg_on seg_on seg_on seg_top seg_mid seg_on seg_on seg_on idle pad vsst 0 tx_sst
xpad_tx pad vpad 0 pad_esd

* LOADS
cl250 clk250 0 20f     $ logic clock pin and route, estimated
cl125 clk125 0 20f     $ logic clock pin and route, estimated
xrx_term pad vterm 0 rx_term    $ stands in for the channel and the far termination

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
tran 5p 25n
rusage trantime
meas tran vsup find v(vser) at=1n
let vh = vsup/2

* Bit k of the stream starts at the clk1g edge at 7.025 + 0.5k ns. The pad
* delay is taken from the falling edge between bits 1 and 2.
let pad_delay = -1
let tclk = -1
let tpad = -1
meas tran tclk when v(clk1g)=$&vh fall=1 td=7.9n
meas tran tpad when v(pad)=$&vh fall=1 td=7.5n
if tclk > 0 and tpad > 0
  let pad_delay = tpad - tclk
end

compose sent values 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1
let errors = 32
let ones = 0
let zeros = 0
let vone = 0
let vzero = 0
if pad_delay > 0 and pad_delay < 1.5e-9
  let errors = 0
  let k = 0
  while k < 32
    let ts = tclk - 1e-9 + 0.5e-9*k + pad_delay + 0.25e-9
    meas tran vs find v(pad) at=$&ts
    let got = vs gt vh
    if got ne sent[k]
      let errors = errors + 1
    end
    if sent[k] > 0.5
      let vone = vone + vs
      let ones = ones + 1
    else
      let vzero = vzero + vs
      let zeros = zeros + 1
    end
    let k = k + 1
  end
end
let swing_mv = 1000*(vone/max(ones,1) - vzero/max(zeros,1))

* POWER OVER THE 32 BITS
let tstart = tclk - 1e-9 + pad_delay
let tend = tstart + 16e-9
let ptx = -(i(vser) + i(vsst))*vsup
meas tran ptx_avg avg ptx from=$&tstart to=$&tend
meas tran iser avg i(vser) from=$&tstart to=$&tend
meas tran isst avg i(vsst) from=$&tstart to=$&tend
meas tran iterm avg i(vterm) from=$&tstart to=$&tend
let pser = -iser*vsup*1000
let psst = -isst*vsup*1000
let sst_term_mw = -(isst + iterm)*vsup*1000
let power_mw = ptx_avg*1000
let delay_ps = pad_delay*1e12
echo "tx_ser $&pser mW, tx_sst $&psst mW"
echo "pad_delay_ps = $&delay_ps"
echo "pad_swing_mv = $&swing_mv"
echo "tx_power_mw = $&power_mw"
echo "sst_term_power_mw = $&sst_term_mw"
echo "pattern_errors = $&errors"
.endc
.end
