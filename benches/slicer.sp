slicer: four rx_slicer against rx_ref, offset calibration and trip points with mismatch
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/rx_ref.spice
.include ../circuits/rx_slicer.spice
.option method=gear

* SUPPLIES
vref_sup vdd_ref 0 {vdd}
vsl_sup vdd_sl 0 {vdd}
vbench vbench 0 {vdd}

* CLOCKS
* Even and odd slicers resolve half a period apart, as in the lane.
vclk_even ce_src 0 pulse(0 {vdd} 0.5n 50p 50p 450p 1n)
vclk_odd co_src 0 pulse(0 {vdd} 1n 50p 50p 450p 1n)
rclk_even ce_src clk_even 100
rclk_odd co_src clk_odd 100
cclk_even clk_even 0 5f  $ wire estimate
cclk_odd clk_odd 0 5f  $ wire estimate

* THRESHOLD CODE
vthr5 thr5 0 0
vthr4 thr4 0 0
vthr3 thr3 0 0
vthr2 thr2 0 0
vthr1 thr1 0 0
vthr0 thr0 0 0

* REFERENCE
xrx_ref thr5 thr4 thr3 thr2 thr1 thr0 vref vthr line_dc vdd_ref 0 rx_ref

* EQUALISER OUTPUT
* Thevenin model of rx_fir's output with an idle pad: the sum resistor's own geometry, so it follows the
* corner (805, 960 and 674 ohm measured at tt, ss and ff with the taps), and 70 fF (67 to 72 fF).
vvin vin_dc 0 1.1
vdata vin_src vin_dc pulse(0 0 1n 50p 50p 950p 2n)
xrvin vin_src vin 0 sky130_fd_pr__res_high_po w=2.85 l=5.91
cvin vin 0 70f

* STIFF DRIVE
* Open except in the reference run of the kickback figure.
vstiff vin_stiff 0 1.1
rstiff vin_stiff vin 1e12

* TRIM CODES
vt4de t4de 0 0
vt3de t3de 0 0
vt2de t2de 0 0
vt1de t1de 0 0
vt0de t0de 0 0
vt4ee t4ee 0 0
vt3ee t3ee 0 0
vt2ee t2ee 0 0
vt1ee t1ee 0 0
vt0ee t0ee 0 0
vt4do t4do 0 0
vt3do t3do 0 0
vt2do t2do 0 0
vt1do t1do 0 0
vt0do t0do 0 0
vt4eo t4eo 0 0
vt3eo t3eo 0 0
vt2eo t2eo 0 0
vt1eo t1eo 0 0
vt0eo t0eo 0 0

* SLICERS
xde vref vin clk_even t4de t3de t2de t1de t0de qde qbde vdd_sl 0 rx_slicer
xee vthr vin clk_even t4ee t3ee t2ee t1ee t0ee qee qbee vdd_sl 0 rx_slicer
xdo vref vin clk_odd t4do t3do t2do t1do t0do qdo qbdo vdd_sl 0 rx_slicer
xeo vthr vin clk_odd t4eo t3eo t2eo t1eo t0eo qeo qbeo vdd_sl 0 rx_slicer

* DESERIALISER INPUT ESTIMATE
xlde_p lde qde vbench vbench sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
xlde_n lde qde 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xlee_p lee qee vbench vbench sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
xlee_n lee qee 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xldo_p ldo qdo vbench vbench sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
xldo_n ldo qdo 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xleo_p leo qeo vbench vbench sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
xleo_n leo qeo 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
cwde qde 0 5f  $ wire estimate
cwee qee 0 5f  $ wire estimate
cwdo qdo 0 5f  $ wire estimate
cweo qeo 0 5f  $ wire estimate

.control
set num_threads=1
set ok = 1

* OPERATING POINT
* Every node that a false operating point would show is checked against the rails.
op
let vs = v(vdd_sl)
let hv = vs/2
let vr = v(vref)
let vt = v(vthr)
set vsup = "$&vs"
set half = "$&hv"
set vref0 = "$&vr"
set vthr0 = "$&vt"
foreach node vref vthr vin line_dc xrx_ref.nbias
  if v($node) < -0.3
    set ok = 0
    echo "slicer: $node below vss at the operating point"
  end
  if v($node) > vs + 0.3
    set ok = 0
    echo "slicer: $node above vdd at the operating point"
  end
end

* DAC STEP
alter vthr5 dc = $vsup
alter vthr4 dc = $vsup
alter vthr3 dc = $vsup
alter vthr2 dc = $vsup
alter vthr1 dc = $vsup
alter vthr0 dc = $vsup
op
let lsb = ($vthr0 - v(vthr))/63
set lsb = "$&lsb"
alter vthr5 dc = 0
alter vthr4 dc = 0
alter vthr3 dc = 0
alter vthr2 dc = 0
alter vthr1 dc = 0
alter vthr0 dc = 0

* PER-SLICER STATE
* Kept in the const plot, because every tran starts a new plot.
setplot const
foreach s de ee do eo
  let code$s = 0
  let qzero$s = 0
  foreach run 0 31 16 48 99
    let trip$run$s = 0
  end
end
foreach s ee eo
  let thr$s = 0
  let expect$s = 0
end

* CALIBRATION READS
* thr is 0 and vin sits at vref, as with an idle pad. Each slicer is read at codes 0 and 31.
alter vvin dc = $vref0
alter vstiff dc = $vref0
foreach code 0 31
  let bit = $vsup*floor($code/16)
  foreach s de ee do eo
    alter vt4$s dc = $&bit
    alter vt3$s dc = $&bit
    alter vt2$s dc = $&bit
    alter vt1$s dc = $&bit
    alter vt0$s dc = $&bit
  end
  tran 10p 3.5n
  foreach s de ee do eo
    meas tran qavg avg v(q$s) from=2.5n to=3.5n
    let level = qavg/$vsup
    if level > 0.2
      if level < 0.8
        set ok = 0
        echo "slicer $s: toggles at code $code with a quiet input"
      end
    end
    let qbit = 0
    if level > 0.5
      let qbit = 1
    end
    if $code = 0
      let const.qzero$s = qbit
    else
      if qbit = qzero$s
        set ok = 0
        echo "slicer $s: equal outputs at codes 0 and 31, offset beyond the trim range"
      end
    end
  end
end

* TRIM SEARCH
* Successive approximation from code 0. A bit stays set while the output still reads as at code 0.
foreach s de ee do eo
  alter vt4$s dc = 0
  alter vt3$s dc = 0
  alter vt2$s dc = 0
  alter vt1$s dc = 0
  alter vt0$s dc = 0
end
foreach bit 4 3 2 1 0
  foreach s de ee do eo
    alter vt$bit$s dc = $vsup
  end
  tran 10p 3.5n
  foreach s de ee do eo
    meas tran qavg avg v(q$s) from=2.5n to=3.5n
    let qbit = 0
    if qavg > $half
      let qbit = 1
    end
    if qbit = qzero$s
      let const.code$s = code$s + 2^$bit
    else
      alter vt$bit$s dc = 0
    end
  end
end

* TRIP POINTS
* Bisection on vin for each slicer in turn, at codes 0, 31 and 16, at 16 with the stiff drive (run 48),
* and at the searched codes (run 99). The trip point is vref less vin where the output changes. The error
* slicers are referred to vref too, because calibration at thr 0 trims out vthr's own offset.
foreach run 0 31 16 48 99
  if $run < 99
    let code = $run - 32*floor($run/32)
    let b4 = $vsup*floor(code/16)
    let b3 = $vsup*(floor(code/8) - 2*floor(code/16))
    let b2 = $vsup*(floor(code/4) - 2*floor(code/8))
    let b1 = $vsup*(floor(code/2) - 2*floor(code/4))
    let b0 = $vsup*(code - 2*floor(code/2))
    foreach s de ee do eo
      alter vt4$s dc = $&b4
      alter vt3$s dc = $&b3
      alter vt2$s dc = $&b2
      alter vt1$s dc = $&b1
      alter vt0$s dc = $&b0
    end
  else
    foreach s de ee do eo
      let code = code$s
      let b4 = $vsup*floor(code/16)
      let b3 = $vsup*(floor(code/8) - 2*floor(code/16))
      let b2 = $vsup*(floor(code/4) - 2*floor(code/8))
      let b1 = $vsup*(floor(code/2) - 2*floor(code/4))
      let b0 = $vsup*(code - 2*floor(code/2))
      alter vt4$s dc = $&b4
      alter vt3$s dc = $&b3
      alter vt2$s dc = $&b2
      alter vt1$s dc = $&b1
      alter vt0$s dc = $&b0
    end
  end
  if $run = 48
    alter rstiff = 0.01
  else
    alter rstiff = 1e12
  end
  set window = 0.06
  if $run = 0
    set window = 0.16
  end
  if $run = 31
    set window = 0.16
  end

* range ends: vin below the window reads 1 on every slicer, above it 0
  let vlow = $vref0 - $window
  let vhigh = $vref0 + $window
  set vlow = "$&vlow"
  set vhigh = "$&vhigh"
  foreach side 0 1
    if $side = 0
      alter vvin dc = $vlow
      alter vstiff dc = $vlow
    else
      alter vvin dc = $vhigh
      alter vstiff dc = $vhigh
    end
    tran 10p 3.5n
    foreach s de ee do eo
      meas tran qavg avg v(q$s) from=2.5n to=3.5n
      let qbit = 0
      if qavg > $half
        let qbit = 1
      end
      if qbit = $side
        set ok = 0
        echo "slicer $s: trip point outside +-$window V at run $run"
      end
    end
  end

  foreach s de ee do eo
    set lo = -$window
    set hi = $window
    repeat 8
      let mid = ($lo + $hi)/2
      let vmid = $vref0 + mid
      set mid = "$&mid"
      alter vvin dc = $&vmid
      alter vstiff dc = $&vmid
      tran 10p 3.5n
      meas tran qavg avg v(q$s) from=2.5n to=3.5n
      if qavg > $half
        set lo = "$mid"
      else
        set hi = "$mid"
      end
    end
    let trip = -500*($lo + $hi)
    let const.trip$run$s = trip
  end
end
alter rstiff = 1e12

* THRESHOLD KNOWN ANSWER
* vin 100 mV below vref is a one. The error slicers must change where vthr = vref - thr*lsb passes vin,
* less their trimmed trip point, and the data slicers must read 1.
let vone = $vref0 - 0.1
alter vvin dc = $&vone
alter vstiff dc = $&vone
foreach s ee eo
  let const.thr$s = 0
  foreach bit 5 4 3 2 1 0
    let code = thr$s + 2^$bit
    set trial = "$&code"
    let b5 = $vsup*floor(code/32)
    let b4 = $vsup*(floor(code/16) - 2*floor(code/32))
    let b3 = $vsup*(floor(code/8) - 2*floor(code/16))
    let b2 = $vsup*(floor(code/4) - 2*floor(code/8))
    let b1 = $vsup*(floor(code/2) - 2*floor(code/4))
    let b0 = $vsup*(code - 2*floor(code/2))
    alter vthr5 dc = $&b5
    alter vthr4 dc = $&b4
    alter vthr3 dc = $&b3
    alter vthr2 dc = $&b2
    alter vthr1 dc = $&b1
    alter vthr0 dc = $&b0
    tran 10p 3.5n
    meas tran qavg avg v(q$s) from=2.5n to=3.5n
    if qavg > $half
      let const.thr$s = $trial
    end
    foreach d de do
      meas tran qdata avg v(q$d) from=2.5n to=3.5n
      if qdata < $half
        set ok = 0
        echo "slicer $d: reads 0 with vin 100 mV below vref"
      end
    end
  end
  let const.thr$s = thr$s + 1
  let const.expect$s = floor((0.1 - trip99$s/1000)/$lsb) + 1
  if thr$s > 63
    set ok = 0
    echo "slicer $s: error output never changes over the thr range"
  end
end

* POWER
* vin steps 20 mV either side of vref every 2 ns, so every slicer changes its output on half of its
* decisions, as with PRBS7 data.
alter vthr5 dc = 0
alter vthr4 dc = 0
alter vthr3 dc = 0
alter vthr2 dc = 0
alter vthr1 dc = 0
alter vthr0 dc = 0
alter vvin dc = $vref0
alter vstiff dc = $vref0
alter @vdata[pulse] = [ -20m 20m 1n 50p 50p 1950p 4n ]
tran 10p 10.5n
meas tran isl avg i(vsl_sup) from=2.5n to=10.5n
let power = -1000*isl*$vsup/4
set power = "$&power"

* FIGURES
setplot const
let offset_trimmed = 0
let offset_untrimmed = 0
let step = 0
let reach = 1
let kick = 0
foreach s de ee do eo
  let s0 = trip0$s
  let s16 = trip16$s
  let s31 = trip31$s
  let sfin = trip99$s
  let sstiff = trip48$s
  let c = code$s
  let st = (s31 - s0)/31
  echo "slicer $s: trip $&s0 $&s16 $&s31 mV at codes 0 16 31, $&sstiff mV at 16 with a stiff vin, code $&c trims it to $&sfin mV"
  if abs(sfin) > offset_trimmed
    let offset_trimmed = abs(sfin)
  end
  if abs(s16) > offset_untrimmed
    let offset_untrimmed = abs(s16)
  end
  if st > step
    let step = st
  end
  if (s16 - s0)/1000 < reach
    let reach = (s16 - s0)/1000
  end
  if (s31 - s16)/1000 < reach
    let reach = (s31 - s16)/1000
  end
  if abs(s16 - sstiff) > abs(kick)
    let kick = s16 - sstiff
  end
end
let reach = 1000*reach
let vthr_offset = 1000*($vthr0 - $vref0)
let vthr_steps = abs(vthr_offset)/step
let lsbmv = 1000*$lsb
let known_error = abs(three - expectee)
if abs(threo - expecteo) > known_error
  let known_error = abs(threo - expecteo)
end

echo "offset_untrimmed_mv = $&offset_untrimmed"
echo "trim_step_mv = $&step"
echo "trim_reach_mv = $&reach"
echo "kickback_mv = $&kick"
echo "vthr_offset_mv = $&vthr_offset"
echo "vthr_offset_steps = $&vthr_steps"
echo "thr_lsb_mv = $&lsbmv"
let toggle_even = three
let toggle_odd = threo
let expect_even = expectee
let expect_odd = expecteo
echo "thr_toggle_even = $&toggle_even"
echo "thr_toggle_odd = $&toggle_odd"
echo "thr_expected_even = $&expect_even"
echo "thr_expected_odd = $&expect_odd"
echo "thr_known_error_codes = $&known_error"
echo "power_mw = $power"
if $ok = 1
  echo "offset_trimmed_mv = $&offset_trimmed"
else
  echo "slicer: a check failed, so no trimmed offset is given"
end
.endc
.end
