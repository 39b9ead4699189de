deser_timing: rx_deser word timing and power with PRBS7 samples
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/rx_deser.spice
.param vdd=1.8

* SUPPLY
vdeser vdd_deser 0 {vdd}

* CLOCKS
vclk_even src_clk_even 0 pulse(0 {vdd} 0.2n 50p 50p 450p 1n)
vclk_odd src_clk_odd 0 pulse(0 {vdd} 0.7n 50p 50p 450p 1n)
rclk_even src_clk_even clk_even 50
rclk_odd src_clk_odd clk_odd 50

* SAMPLES
* Each stream changes 250 ps after the 50% point of its clock's rising edge, as a
* slicer would after resolving.
vd_even src_d_even 0 pwl(
+ 0 0 0.475n 0 0.555n {vdd} 4.475n {vdd} 4.555n 0 10.475n 0
+ 10.555n {vdd} 11.475n {vdd} 11.555n 0 16.475n 0 16.555n {vdd} 18.475n {vdd}
+ 18.555n 0 22.475n 0 22.555n {vdd} 23.475n {vdd} 23.555n 0 24.475n 0
+ 24.555n {vdd} 25.475n {vdd} 25.555n 0 28.475n 0 28.555n {vdd} 32.475n {vdd}
+ 32.555n 0 34.475n 0 34.555n {vdd} 35.475n {vdd} 35.555n 0 38.475n 0
+ 38.555n {vdd} 39.475n {vdd} 39.555n 0)
vd_odd src_d_odd 0 pwl(
+ 0 0 0.975n 0 1.055n {vdd} 3.975n {vdd} 4.055n 0 6.975n 0
+ 7.055n {vdd} 7.975n {vdd} 8.055n 0 9.975n 0 10.055n {vdd} 10.975n {vdd}
+ 11.055n 0 12.975n 0 13.055n {vdd} 14.975n {vdd} 15.055n 0 15.975n 0
+ 16.055n {vdd} 17.975n {vdd} 18.055n 0 18.975n 0 19.055n {vdd} 19.975n {vdd}
+ 20.055n 0 20.975n 0 21.055n {vdd} 22.975n {vdd} 23.055n 0 23.975n 0
+ 24.055n {vdd} 27.975n {vdd} 28.055n 0 28.975n 0 29.055n {vdd} 30.975n {vdd}
+ 31.055n 0 33.975n 0 34.055n {vdd} 35.975n {vdd} 36.055n 0 36.975n 0
+ 37.055n {vdd} 37.975n {vdd} 38.055n 0 39.975n 0 40.055n {vdd})
ve_even src_e_even 0 pwl(
+ 0 0 0.475n 0 0.555n {vdd} 1.475n {vdd} 1.555n 0 3.475n 0
+ 3.555n {vdd} 4.475n {vdd} 4.555n 0 5.475n 0 5.555n {vdd} 6.475n {vdd}
+ 6.555n 0 7.475n 0 7.555n {vdd} 10.475n {vdd} 10.555n 0 12.475n 0
+ 12.555n {vdd} 14.475n {vdd} 14.555n 0 15.475n 0 15.555n {vdd} 16.475n {vdd}
+ 16.555n 0 19.475n 0 19.555n {vdd} 20.475n {vdd} 20.555n 0 22.475n 0
+ 22.555n {vdd} 26.475n {vdd} 26.555n 0 29.475n 0 29.555n {vdd} 30.475n {vdd}
+ 30.555n 0 31.475n 0 31.555n {vdd} 32.475n {vdd} 32.555n 0 36.475n 0
+ 36.555n {vdd} 38.475n {vdd} 38.555n 0)
ve_odd src_e_odd 0 pwl(
+ 0 0 1.975n 0 2.055n {vdd} 3.975n {vdd} 4.055n 0 5.975n 0
+ 6.055n {vdd} 8.975n {vdd} 9.055n 0 9.975n 0 10.055n {vdd} 12.975n {vdd}
+ 13.055n 0 13.975n 0 14.055n {vdd} 14.975n {vdd} 15.055n 0 16.975n 0
+ 17.055n {vdd} 17.975n {vdd} 18.055n 0 18.975n 0 19.055n {vdd} 20.975n {vdd}
+ 21.055n 0 23.975n 0 24.055n {vdd} 25.975n {vdd} 26.055n 0 26.975n 0
+ 27.055n {vdd} 30.975n {vdd} 31.055n 0 31.975n 0 32.055n {vdd} 33.975n {vdd}
+ 34.055n 0 34.975n 0 35.055n {vdd} 35.975n {vdd} 36.055n 0 36.975n 0
+ 37.055n {vdd} 38.975n {vdd} 39.055n 0 39.975n 0 40.055n {vdd})

rd_even src_d_even d_even 1k
re_even src_e_even e_even 1k
rd_odd src_d_odd d_odd 1k
re_odd src_e_odd e_odd 1k

* DUT
xrx_deser d_even e_even d_odd e_odd clk_even clk_odd
+ dq7 dq6 dq5 dq4 dq3 dq2 dq1 dq0 eq7 eq6 eq5 eq4 eq3 eq2 eq1 eq0
+ clk250 clk125 vdd_deser 0 rx_deser

* LOGIC LOAD
* One 5 fF input plus 10 fF of wire on each output, 30 fF on each clock.
cdq7 dq7 0 15f
cdq6 dq6 0 15f
cdq5 dq5 0 15f
cdq4 dq4 0 15f
cdq3 dq3 0 15f
cdq2 dq2 0 15f
cdq1 dq1 0 15f
cdq0 dq0 0 15f
ceq7 eq7 0 15f
ceq6 eq6 0 15f
ceq5 eq5 0 15f
ceq4 eq4 0 15f
ceq3 eq3 0 15f
ceq2 eq2 0 15f
ceq1 eq1 0 15f
ceq0 eq0 0 15f
cclk250 clk250 0 30f
cclk125 clk125 0 30f

* START STATE OF EVERY FLIP-FLOP AND LATCH
.ic v(xrx_deser.div0m)={vdd} v(xrx_deser.xdiv0m.x)=0 v(xrx_deser.div0)=0 v(xrx_deser.xdiv0s.x)={vdd}
.ic v(xrx_deser.div1m)=0 v(xrx_deser.xdiv1m.x)={vdd} v(xrx_deser.div1)=0 v(xrx_deser.xdiv1s.x)={vdd}
.ic v(xrx_deser.div2m)=0 v(xrx_deser.xdiv2m.x)={vdd} v(xrx_deser.div2)=0 v(xrx_deser.xdiv2s.x)={vdd}
.ic v(xrx_deser.dor)=0 v(xrx_deser.xdor.m)={vdd} v(xrx_deser.eor)=0 v(xrx_deser.xeor.m)={vdd}
.ic v(xrx_deser.de0)=0 v(xrx_deser.xde0.m)={vdd} v(xrx_deser.de1)=0 v(xrx_deser.xde1.m)={vdd}
.ic v(xrx_deser.de2)=0 v(xrx_deser.xde2.m)={vdd} v(xrx_deser.de3)=0 v(xrx_deser.xde3.m)={vdd}
.ic v(xrx_deser.de4)=0 v(xrx_deser.xde4.m)={vdd} v(xrx_deser.do0)=0 v(xrx_deser.xdo0.m)={vdd}
.ic v(xrx_deser.do1)=0 v(xrx_deser.xdo1.m)={vdd} v(xrx_deser.do2)=0 v(xrx_deser.xdo2.m)={vdd}
.ic v(xrx_deser.do3)=0 v(xrx_deser.xdo3.m)={vdd} v(xrx_deser.ee0)=0 v(xrx_deser.xee0.m)={vdd}
.ic v(xrx_deser.ee1)=0 v(xrx_deser.xee1.m)={vdd} v(xrx_deser.ee2)=0 v(xrx_deser.xee2.m)={vdd}
.ic v(xrx_deser.ee3)=0 v(xrx_deser.xee3.m)={vdd} v(xrx_deser.ee4)=0 v(xrx_deser.xee4.m)={vdd}
.ic v(xrx_deser.eo0)=0 v(xrx_deser.xeo0.m)={vdd} v(xrx_deser.eo1)=0 v(xrx_deser.xeo1.m)={vdd}
.ic v(xrx_deser.eo2)=0 v(xrx_deser.xeo2.m)={vdd} v(xrx_deser.eo3)=0 v(xrx_deser.xeo3.m)={vdd}
.ic v(dq0)=0 v(eq0)=0 v(xrx_deser.xdq0.m)={vdd} v(xrx_deser.xeq0.m)={vdd} v(dq1)=0
.ic v(eq1)=0 v(xrx_deser.xdq1.m)={vdd} v(xrx_deser.xeq1.m)={vdd} v(dq2)=0 v(eq2)=0
.ic v(xrx_deser.xdq2.m)={vdd} v(xrx_deser.xeq2.m)={vdd} v(dq3)=0 v(eq3)=0 v(xrx_deser.xdq3.m)={vdd}
.ic v(xrx_deser.xeq3.m)={vdd} v(dq4)=0 v(eq4)=0 v(xrx_deser.xdq4.m)={vdd} v(xrx_deser.xeq4.m)={vdd}
.ic v(dq5)=0 v(eq5)=0 v(xrx_deser.xdq5.m)={vdd} v(xrx_deser.xeq5.m)={vdd} v(dq6)=0
.ic v(eq6)=0 v(xrx_deser.xdq6.m)={vdd} v(xrx_deser.xeq6.m)={vdd} v(dq7)=0 v(eq7)=0
.ic v(xrx_deser.xdq7.m)={vdd} v(xrx_deser.xeq7.m)={vdd}

.control
set num_threads=1
tran 5p 42n
rusage trantime

meas tran vsup avg v(vdd_deser) from=1n to=2n > /dev/null
let vmid = vsup/2

* CLK250 EDGES
let n = length(time)
let v0 = v(clk250)[0,n-2]
let v1 = v(clk250)[1,n-1]
let nrise = floor(mean((v0 lt vmid)*(v1 ge vmid))*(n-1) + 0.5)
let nfall = floor(mean((v0 gt vmid)*(v1 le vmid))*(n-1) + 0.5)
let trise = 0*vector(nrise)
let tfall = 0*vector(nfall)
let r = 1
while r <= nrise
  meas tran tedge when v(clk250)=$&vmid rise=$&r > /dev/null
  let trise[r-1] = tedge
  let r = r + 1
end
let r = 1
while r <= nfall
  meas tran tedge when v(clk250)=$&vmid fall=$&r > /dev/null
  let tfall[r-1] = tedge
  let r = r + 1
end

* WORDS AT RISING EDGES
* The word at 3.7 ns holds the start state, and the one at 7.7 ns carries the
* first bits of the streams, so words before 6 ns are skipped.
let tstart = 6n
let nwords = 0
let r = 0
while r < nrise
  if trise[r] > tstart
    let nwords = nwords + 1
  end
  let r = r + 1
end
let rx_d = 0*vector(8*nwords)
let rx_e = 0*vector(8*nwords)
let m = 0
let r = 0
while r < nrise
  if trise[r] > tstart
    let tnow = trise[r]
    let i = 0
    foreach pos 0 1 2 3 4 5 6 7
      meas tran vbit find v(dq$pos) at=$&tnow > /dev/null
      let rx_d[8*m+i] = vbit gt vmid
      meas tran vbit find v(eq$pos) at=$&tnow > /dev/null
      let rx_e[8*m+i] = vbit gt vmid
      let i = i + 1
    end
    let m = m + 1
  end
  let r = r + 1
end

* EXPECTED STREAMS
* Data is PRBS7, b[n] = b[n-6] xor b[n-7] from seven ones. Error is the reversed
* sequence, e[n] = e[n-1] xor e[n-7] from 1001011.
* The even sources carry bits 0, 2, 4 and the odd sources bits 1, 3, 5.
compose bits_d values 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1
compose bits_e values 1 0 0 1 0 1 1 0 0 0 1 1 0 1 1 1 1 0 1 1 0 1 0 1 1 0 1 1 0 0 1 0 0 1 0 0 0 1 1 1 0 0 0 0 1 0 1 1 1 1 1 0 0 1 0 1 0 1 1 1 0 0 1 1 0 1 0 0 0 1 0 0 1 1 1 1 0 0 0 1
let nbits = length(bits_d)

* ALIGNMENT FROM THE FIRST WORD
let align = -1
let s = 0
while s <= nbits - 8
  let hits = 0
  let i = 0
  while i < 8
    if rx_d[i] = bits_d[s+i]
      let hits = hits + 1
    end
    let i = i + 1
  end
  if hits = 8
    if align < 0
      let align = s
    end
  end
  let s = s + 1
end

* WORD COMPARISON
* Nine rising edges of clk250 come after 6 ns. A missing word, a word with no alignment
* found or one running past the sent stream counts as an error in both dq and eq.
let words_expected = 9
let word_errors = 0
if nwords < words_expected
  let word_errors = 2*(words_expected - nwords)
end
let m = 0
while m < nwords
  let base = align + 8*m
  let bad_d = 0
  let bad_e = 0
  if align < 0
    let bad_d = 1
    let bad_e = 1
  else
    if base + 8 > nbits
      let bad_d = 1
      let bad_e = 1
    else
      let i = 0
      while i < 8
        if rx_d[8*m+i] ne bits_d[base+i]
          let bad_d = 1
        end
        if rx_e[8*m+i] ne bits_e[base+i]
          let bad_e = 1
        end
        let i = i + 1
      end
    end
  end
  let word_errors = word_errors + bad_d + bad_e
  let m = m + 1
end

* OUTPUT TIMING
* The last crossing of any dq or eq output in the period after each falling edge
* of clk250, interpolated between time points.
let t0 = time[0,n-2]
let t1 = time[1,n-1]
let tlast = 0*vector(nfall)
foreach out dq7 dq6 dq5 dq4 dq3 dq2 dq1 dq0 eq7 eq6 eq5 eq4 eq3 eq2 eq1 eq0
  let y0 = v($out)[0,n-2]
  let y1 = v($out)[1,n-1]
  let hit = ((y0 lt vmid)*(y1 ge vmid)) + ((y0 gt vmid)*(y1 le vmid))
  let tx = hit*(t0 + (vmid - y0)*(t1 - t0)/((y1 - y0)*hit + 1 - hit))
  let f = 0
  while f < nfall
    let inwin = (tx gt tfall[f])*(tx lt tfall[f] + 3.9n)
    let tcross = vecmax(tx*inwin)
    if tcross > tlast[f]
      let tlast[f] = tcross
    end
    let f = f + 1
  end
end
let clk_to_q = 0
let margin = 1
let timed = 0
let f = 0
while f < nfall
  if tfall[f] > tstart
    if tlast[f] > 0
      let timed = timed + 1
      let cq = tlast[f] - tfall[f]
      if cq > clk_to_q
        let clk_to_q = cq
      end
      let r = 0
      while r < nrise
        if trise[r] > tlast[f]
          let gap = trise[r] - tlast[f]
          if gap < margin
            let margin = gap
          end
          let r = nrise
        end
        let r = r + 1
      end
    end
  end
  let f = f + 1
end

* POWER
* Four clk125 periods after the chains have filled.
meas tran ideser avg i(vdeser) from=10n to=42n > /dev/null
let power = -ideser*vsup

let clk_to_q_ps = clk_to_q*1e12
let capture_margin_ps = margin*1e12
let deser_power_mw = power*1e3
echo "compared $&nwords word clocks of dq and eq, with $&timed falling edges timed"
echo "word_errors = $&word_errors"
if timed > 0
  echo "clk_to_q_ps = $&clk_to_q_ps"
  echo "capture_margin_ps = $&capture_margin_ps"
end
echo "deser_power_mw = $&deser_power_mw"
.endc

.end
