slicer: four rx_slicer on rx_fir's vin and rx_ref's references, offset calibration and trip points with mismatch
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/rx_fir.spice
.include ../circuits/rx_ref.spice
.include ../circuits/rx_term.spice
.include ../circuits/pad_esd.spice
.include ../circuits/rx_slicer.spice
.option method=gear klu

* SUPPLIES
vfir_sup vdd_fir 0 {vdd}
vref_sup vdd_ref 0 {vdd}
vpad_sup vdd_pad 0 {vdd}
vsl_sup vdd_sl 0 {vdd}
vbench vbench 0 {vdd}

* CLOCKS
* Even and odd slicers resolve half a period apart, as in the lane.
vclk_even ce_src 0 pulse(0 {vdd} 0 50p 50p 450p 1n)
vclk_odd co_src 0 pulse(0 {vdd} 0.5n 50p 50p 450p 1n)
rclk_even ce_src clk_even 100
rclk_odd co_src clk_odd 100
cclk_even clk_even 0 5f  $ wire estimate
cclk_odd clk_odd 0 5f  $ wire estimate

* EQUALISER CODES
* dly 8 and wt 6, the training logic's reset codes, at which its first calibration runs
vd3 dly3 0 {vdd}
vd2 dly2 0 0
vd1 dly1 0 0
vd0 dly0 0 0
vw3 wt3 0 0
vw2 wt2 0 {vdd}
vw1 wt1 0 {vdd}
vw0 wt0 0 0

* THRESHOLD CODE
vthr5 thr5 0 0
vthr4 thr4 0 0
vthr3 thr3 0 0
vthr2 thr2 0 0
vthr1 thr1 0 0
vthr0 thr0 0 0

* PAD
* The idle transmitter, 50 ohm to mid-rail. Its source moves the pad, and so vin, for the trip points.
vtx tx_dc 0 {vdd/2}
vdata tx_src tx_dc pulse(0 0 0.5n 50p 50p 1950p 4n)
rtx tx_src pad 50
xpad_rx pad vdd_pad 0 pad_esd
xrx_term pad vdd_pad 0 rx_term

* EQUALISER AND REFERENCE
xrx_fir pad dly3 dly2 dly1 dly0 wt3 wt2 wt1 wt0 line_dc vin vdd_fir 0 rx_fir
xrx_ref thr5 thr4 thr3 thr2 thr1 thr0 vref vthr line_dc vdd_ref 0 rx_ref

* STIFF DRIVE
* Open except in the reference run of the kickback figure.
vstiff_vin stiff_vin 0 1.1
vstiff_ref stiff_ref 0 1.1
vstiff_thr stiff_thr 0 1.1
rstiff_vin stiff_vin vin 1e12
rstiff_ref stiff_ref vref 1e12
rstiff_thr stiff_thr vthr 1e12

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
let md = v(tx_dc)
let vr = v(vref)
let vt = v(vthr)
let di = v(vref) - v(vin)
let lerr = 1000*(v(xrx_fir.line5) - v(line_dc))
let iref = -1000*i(vref_sup)
let ifir = -1000*i(vfir_sup)
set vsup = "$&vs"
set half = "$&hv"
set mid = "$&md"
set vref0 = "$&vr"
set vthr0 = "$&vt"
set didle = "$&di"
set line_error = "$&lerr"
set iref = "$&iref"
set ifir = "$&ifir"
foreach node pad vin vref vthr line_dc xrx_fir.line5 xrx_ref.ref xrx_ref.thr xrx_ref.nbias xrx_ref.pgate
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
let vref_thr_move = 1000*(v(vref) - $vref0)
set lsb = "$&lsb"
set vref_thr_move = "$&vref_thr_move"
alter vthr5 dc = 0
alter vthr4 dc = 0
alter vthr3 dc = 0
alter vthr2 dc = 0
alter vthr1 dc = 0
alter vthr0 dc = 0

* PAD SOURCE GAIN
* vref - vin per volt of the transmitter's source, from 50 mV either side of mid-rail
let up = $mid + 0.05
alter vtx dc = $&up
op
let dup = v(vref) - v(vin)
set dup = "$&dup"
let down = $mid - 0.05
alter vtx dc = $&down
op
let gain = ($dup - (v(vref) - v(vin)))/0.1
set gain = "$&gain"
alter vtx dc = $mid
if $gain < 0.02
  set ok = 0
  echo "slicer: the pad source moves vref - vin by only $gain V/V"
end

* WEIGHT CODES
* vin - vref with the pad idle at every wt code, the same rx_fir and rx_ref sample
let wmax = -1
let wmin = 1
set wmax = "$&wmax"
set wmin = "$&wmin"
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let b3 = $vsup*floor($code/8)
  let b2 = $vsup*(floor($code/4) - 2*floor($code/8))
  let b1 = $vsup*(floor($code/2) - 2*floor($code/4))
  let b0 = $vsup*($code - 2*floor($code/2))
  alter vw3 dc = $&b3
  alter vw2 dc = $&b2
  alter vw1 dc = $&b1
  alter vw0 dc = $&b0
  op
  let diff = v(vin) - v(vref)
  if diff > $wmax
    set wmax = "$&diff"
  end
  if diff < $wmin
    set wmin = "$&diff"
  end
end
alter vw3 dc = 0
alter vw2 dc = $vsup
alter vw1 dc = $vsup
alter vw0 dc = 0

* PER-SLICER STATE
* Kept in the const plot, because every tran starts a new plot.
setplot const
foreach s de ee do eo
  let code$s = 0
  let qzero$s = 0
  let idle$s = 0
  let toggle$s = 0
  foreach run 0 31 16 48 99
    let trip$run$s = 0
  end
end
foreach s ee eo
  let thr$s = 0
  let expect$s = 0
  let last$s = 0
  let trial$s = 0
end

* CALIBRATION READS
* thr is 0 and the pad idles, as the training logic calibrates. Each slicer is read at codes 0 and 31.
* As in the training logic, a slicer whose trip lies within noise of its idle input at one end code
* toggles there: with the input quiet, as here, it is in reach and its majority at that end is read.
* A slicer that toggles at both end codes fails.
foreach code 0 31
  let bit = $vsup*floor($code/16)
  foreach s de ee do eo
    alter vt4$s dc = $&bit
    alter vt3$s dc = $&bit
    alter vt2$s dc = $&bit
    alter vt1$s dc = $&bit
    alter vt0$s dc = $&bit
  end
  tran 10p 3n
  foreach s de ee do eo
    meas tran qavg avg v(q$s) from=2n to=3n
    let level = qavg/$vsup
    if level > 0.2
      if level < 0.8
        if $code = 0
          let const.toggle$s = 1
          echo "slicer $s: toggles at code 0 with a quiet input, majority read"
        else
          if toggle$s = 1
            set ok = 0
            echo "slicer $s: toggles at codes 0 and 31 with a quiet input"
          else
            echo "slicer $s: toggles at code 31 with a quiet input, majority read"
          end
        end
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
  tran 10p 3n
  meas tran ref_even find v(vref) at=1.95n
  meas tran thr_even find v(vthr) at=1.95n
  meas tran vin_even find v(vin) at=1.95n
  meas tran ref_odd find v(vref) at=1.45n
  meas tran thr_odd find v(vthr) at=1.45n
  meas tran vin_odd find v(vin) at=1.45n
  let dde = ref_even - vin_even
  let dee = thr_even - vin_even
  let ddo = ref_odd - vin_odd
  let deo = thr_odd - vin_odd
  foreach s de ee do eo
    meas tran qavg avg v(q$s) from=2n to=3n
    let qbit = 0
    if qavg > $half
      let qbit = 1
    end
    if qbit = qzero$s
      let const.code$s = code$s + 2^$bit
    else
      alter vt$bit$s dc = 0
    end
    let const.idle$s = d$s
  end
end

* TRIP POINTS
* Bisection for each slicer in turn, at codes 16, 0 and 31, at 16 with stiff inputs (run 48), and at the
* searched codes (run 99). The trip point is the slicer's own input (vref or vthr less vin) where the
* output changes, read just before the clock edge of the decision that the output holds. The pad source
* moves vin, except in run 48, where vin, vref and vthr are held by bench sources and vin itself is the
* search variable.
* Each run starts from the operating point with every slicer precharged. Their inputs' charge once the
* clocks run is drawn through rx_ref's decoupled nodes, whose 6 ns time constants have not settled by the
* decisions read, so an input is read at its decision rather than taken from the operating point.
* Each window is mapped to the pad source from the slicer's idle input. Run 16 is centred where the
* calibration result and a 6 mV step put the trip point (the step is 5.0 to 8.7 mV over the corners,
* crossings and samples); runs 0 and 31 are centred 112 mV below and 75 mV above the code-16 trip, since
* the kick makes the law steeper below code 16 than above, and are 128 mV wide to hold the reach from
* slow and cold (67 mV) to fast (112 mV). A search whose output never changed sides leaves its trip point
* outside the window, and fails the bench.
foreach run 16 0 31 48 99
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
  set stiff = 0
  if $run = 48
    set stiff = 1
    alter vstiff_ref dc = $vref0
    alter vstiff_thr dc = $vthr0
    alter rstiff_vin = 0.01
    alter rstiff_ref = 0.01
    alter rstiff_thr = 0.01
  else
    alter rstiff_vin = 1e12
    alter rstiff_ref = 1e12
    alter rstiff_thr = 1e12
  end

* windows: the searched codes to 0.8 mV, the end codes to 0.5 mV, the others to 0.75 mV
  set window = 0.024
  set steps = 6
  if $run = 0
    set window = 0.064
    set steps = 8
  end
  if $run = 31
    set window = 0.064
    set steps = 8
  end
  if $run = 99
    set window = 0.012
    set steps = 5
  end

  foreach s de ee do eo
    if $run = 16
      let centre = idle$s + (16 - code$s)*0.006
    end
    if $run = 0
      let centre = trip16$s/1000 - 0.112
    end
    if $run = 31
      let centre = trip16$s/1000 + 0.075
    end
    if $run = 48
      let centre = trip16$s/1000
    end
    if $run = 99
      let centre = idle$s
    end

* search variable x: the pad source's step from mid-rail, or vin's step from vref in run 48
    if $stiff = 1
      let xlow = $window - centre
      let xhigh = -$window - centre
    else
      let xlow = (centre - $window - idle$s)/$gain
      let xhigh = (centre + $window - idle$s)/$gain
    end
    set lo = "$&xlow"
    set hi = "$&xhigh"
    set dlo = 0
    set dhi = 0
    set moved_lo = 0
    set moved_hi = 0
    set count = 0
    repeat 8
      if $count = $steps
        break
      end
      let next = $count + 1
      set count = "$&next"
      let xmid = ($lo + $hi)/2
      set x = "$&xmid"
      if $stiff = 1
        let vset = $vref0 + $x
        alter vstiff_vin dc = $&vset
      else
        let vset = $mid + $x
        alter vtx dc = $&vset
      end
      tran 10p 3n
      meas tran ref_even find v(vref) at=1.95n
      meas tran thr_even find v(vthr) at=1.95n
      meas tran vin_even find v(vin) at=1.95n
      meas tran ref_odd find v(vref) at=1.45n
      meas tran thr_odd find v(vthr) at=1.45n
      meas tran vin_odd find v(vin) at=1.45n
      let dde = ref_even - vin_even
      let dee = thr_even - vin_even
      let ddo = ref_odd - vin_odd
      let deo = thr_odd - vin_odd
      let dmid = d$s
      meas tran qavg avg v(q$s) from=2n to=3n
      if qavg > $half
        set hi = "$x"
        set dhi = "$&dmid"
        set moved_hi = 1
      else
        set lo = "$x"
        set dlo = "$&dmid"
        set moved_lo = 1
      end
    end
    if $moved_lo = 0
      set ok = 0
      echo "slicer $s: trip point below its window at run $run"
    end
    if $moved_hi = 0
      set ok = 0
      echo "slicer $s: trip point above its window at run $run"
    end
    let trip = 500*($dlo + $dhi)
    let const.trip$run$s = trip
  end
end
alter rstiff_vin = 1e12
alter rstiff_ref = 1e12
alter rstiff_thr = 1e12
alter vtx dc = $mid

* THRESHOLD KNOWN ANSWER
* vin about 100 mV below vref is a one, and the data slicers must read 1. The error slicers should change
* where their input, read at the last trial code and stepped by lsb a code, passes their trimmed trip
* point; the codes they are off by are the kickback of this state, where the data slicers decide hard.
let xone = (0.1 - $didle)/$gain
set xone = "$&xone"
let vset = $mid + $xone
alter vtx dc = $&vset
op
let xone = $xone + (0.1 - v(vref) + v(vin))/$gain
let vset = $mid + xone
alter vtx dc = $&vset
op
let done = v(vref) - v(vin)
set done = "$&done"
setplot const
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
    tran 10p 3n
    meas tran thr_even find v(vthr) at=1.95n
    meas tran vin_even find v(vin) at=1.95n
    meas tran thr_odd find v(vthr) at=1.45n
    meas tran vin_odd find v(vin) at=1.45n
    let dee = thr_even - vin_even
    let deo = thr_odd - vin_odd
    let const.last$s = d$s
    let const.trial$s = $trial
    meas tran qavg avg v(q$s) from=2n to=3n
    if qavg > $half
      let const.thr$s = $trial
    end
    foreach d de do
      meas tran qdata avg v(q$d) from=2n to=3n
      if qdata < $half
        set ok = 0
        echo "slicer $d: reads 0 with vin 100 mV below vref"
      end
    end
  end
  let const.thr$s = thr$s + 1
  let const.expect$s = floor(trial$s + (last$s - trip99$s/1000)/$lsb) + 1
  if thr$s > 63
    set ok = 0
    echo "slicer $s: error output never changes over the thr range"
  end
end

* POWER AND KICKBACK
* The pad source steps so that vin moves 20 mV either side of its idle level every 2 ns, and every
* slicer changes its output on half of its decisions, as with PRBS7 data. The kick on vin, vref and
* vthr is the dip after the even edge at 2 ns from the level just before it.
alter vthr5 dc = 0
alter vthr4 dc = 0
alter vthr3 dc = 0
alter vthr2 dc = 0
alter vthr1 dc = 0
alter vthr0 dc = 0
alter vtx dc = $mid
let swing = 0.02/$gain
alter @vdata[pulse] = [ -$&swing $&swing 0.5n 50p 50p 1950p 4n ]
tran 10p 10n
meas tran isl avg i(vsl_sup) from=2n to=10n
meas tran vin_before find v(vin) at=1.95n
meas tran vin_least min v(vin) from=2n to=2.45n
meas tran vref_before find v(vref) at=1.95n
meas tran vref_least min v(vref) from=2n to=2.45n
meas tran vthr_before find v(vthr) at=1.95n
meas tran vthr_least min v(vthr) from=2n to=2.45n
let power = -1000*isl*$vsup/4
let kvin = 1000*(vin_before - vin_least)
let kvref = 1000*(vref_before - vref_least)
let kvthr = 1000*(vthr_before - vthr_least)
set power = "$&power"
set kvin = "$&kvin"
set kvref = "$&kvref"
set kvthr = "$&kvthr"

* FIGURES
* Untrimmed and trimmed offsets are taken against each slicer's idle input in the last calibration read,
* which it is trimmed to, so the untrimmed offset carries rx_fir's and rx_ref's own offsets as well as
* the slicer's.
setplot const
let offset_trimmed = 0
let offset_vref = 0
let offset_untrimmed = 0
let step = 0
let reach = 1
let kick = 0
let idle = 1000*$didle
foreach s de ee do eo
  let s0 = trip0$s
  let s16 = trip16$s
  let s31 = trip31$s
  let sfin = trip99$s
  let sstiff = trip48$s
  let c = code$s
  let own = 1000*idle$s
  let st = (s31 - s0)/31
  echo "slicer $s: trip $&s0 $&s16 $&s31 mV at codes 0 16 31, $&sstiff mV at 16 with stiff inputs, code $&c trims it to $&sfin mV against an idle input of $&own mV"
  if abs(sfin - own) > offset_trimmed
    let offset_trimmed = abs(sfin - own)
  end
  if abs(sfin) > offset_vref
    let offset_vref = abs(sfin)
  end
  if abs(s16 - own) > offset_untrimmed
    let offset_untrimmed = abs(s16 - own)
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
let wt_move = 1000*($wmax - $wmin)
let known_error = abs(three - expectee)
if abs(threo - expecteo) > known_error
  let known_error = abs(threo - expecteo)
end

echo "vin_vref_idle_mv = $&idle"
echo "line_dc_error_mv = $line_error"
echo "wt_move_mv = $&wt_move"
echo "offset_untrimmed_mv = $&offset_untrimmed"
echo "offset_vref_mv = $&offset_vref"
echo "trim_step_mv = $&step"
echo "trim_reach_mv = $&reach"
echo "kickback_mv = $&kick"
echo "kick_vin_mv = $kvin"
echo "kick_vref_mv = $kvref"
echo "kick_vthr_mv = $kvthr"
echo "vthr_offset_mv = $&vthr_offset"
echo "vthr_offset_steps = $&vthr_steps"
echo "thr_lsb_mv = $&lsbmv"
echo "vref_thr_move_mv = $vref_thr_move"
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
echo "rx_ref_ma = $iref"
echo "rx_fir_ma = $ifir"
if $ok = 1
  echo "offset_trimmed_mv = $&offset_trimmed"
else
  echo "slicer: a check failed, so no trimmed offset is given"
end
.endc
.end
