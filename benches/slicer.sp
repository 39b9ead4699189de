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
* The idle transmitter, 50 ohm to mid-rail. Its source moves from pad_level by pad_move over 0.8 ns from
* pad_move_from, and ramps at pad_rate volts a ns from pad_from (times in ns), which moves vin for the trip
* points. Steps of the pad within 100 ps stopped a tt and an ss run with too small a time step.
vclock_ns clock_ns 0 pwl(0 0 1u 1000)  $ the time in ns
vpad_level pad_level 0 {vdd/2}
vpad_move pad_move 0 0
vpad_move_from pad_move_from 0 0
vpad_rate pad_rate 0 0
vpad_from pad_from 0 0
btx tx_set 0 v = v(pad_level) + v(pad_move)*min(max(v(clock_ns) - v(pad_move_from), 0)/0.8, 1)
+ + v(pad_rate)*max(v(clock_ns) - v(pad_from), 0)
rtx_slew tx_set tx_slew 1k  $ 100 ps
ctx_slew tx_slew 0 100f
etx tx_dc 0 tx_slew 0 1
vdata tx_src tx_dc pulse(0 0 0.5n 50p 50p 1950p 4n)
rtx tx_src pad 50
xpad_rx pad vdd_pad 0 pad_esd
xrx_term pad vdd_pad 0 rx_term

* EQUALISER AND REFERENCE
xrx_fir pad dly3 dly2 dly1 dly0 wt3 wt2 wt1 wt0 line_dc vin vdd_fir 0 rx_fir
xrx_ref thr5 thr4 thr3 thr2 thr1 thr0 vref vthr line_dc vdd_ref 0 rx_ref

* STIFF DRIVE
* Open except in the reference run of the kickback figure. 1 ohm holds a node within 0.1 mV of its source
* against the kick's tens of uA, and 0.01 ohm took about 2.5 times the CPU a ns.
vstiff_level stiff_level 0 1.1
vstiff_move stiff_move 0 0
vstiff_move_from stiff_move_from 0 0
vstiff_rate stiff_rate 0 0
bstiff_vin stiff_set 0 v = v(stiff_level) + v(stiff_move)*min(max(v(clock_ns) - v(stiff_move_from), 0)/0.8, 1)
+ + v(stiff_rate)*max(v(clock_ns) - v(pad_from), 0)
rstiff_slew stiff_set stiff_slew 1k  $ as rtx_slew
cstiff_slew stiff_slew 0 100f
estiff_vin stiff_vin 0 stiff_slew 0 1
vstiff_ref stiff_ref 0 1.1
vstiff_thr stiff_thr 0 1.1
rstiff_vin stiff_vin vin 1e12
rstiff_ref stiff_ref vref 1e12
rstiff_thr stiff_thr vthr 1e12

* TRIM CODES
* Each line is driven through 1 kohm, as from a logic output, so that a code change mid-run is an edge.
vt4de t4de_set 0 0
vt3de t3de_set 0 0
vt2de t2de_set 0 0
vt1de t1de_set 0 0
vt0de t0de_set 0 0
vt4ee t4ee_set 0 0
vt3ee t3ee_set 0 0
vt2ee t2ee_set 0 0
vt1ee t1ee_set 0 0
vt0ee t0ee_set 0 0
vt4do t4do_set 0 0
vt3do t3do_set 0 0
vt2do t2do_set 0 0
vt1do t1do_set 0 0
vt0do t0do_set 0 0
vt4eo t4eo_set 0 0
vt3eo t3eo_set 0 0
vt2eo t2eo_set 0 0
vt1eo t1eo_set 0 0
vt0eo t0eo_set 0 0
rt4de t4de_set t4de 1k
rt3de t3de_set t3de 1k
rt2de t2de_set t2de 1k
rt1de t1de_set t1de 1k
rt0de t0de_set t0de 1k
rt4ee t4ee_set t4ee 1k
rt3ee t3ee_set t3ee 1k
rt2ee t2ee_set t2ee 1k
rt1ee t1ee_set t1ee 1k
rt0ee t0ee_set t0ee 1k
rt4do t4do_set t4do 1k
rt3do t3do_set t3do 1k
rt2do t2do_set t2do 1k
rt1do t1do_set t1do 1k
rt0do t0do_set t0do 1k
rt4eo t4eo_set t4eo 1k
rt3eo t3eo_set t3eo 1k
rt2eo t2eo_set t2eo 1k
rt1eo t1eo_set t1eo 1k
rt0eo t0eo_set t0eo 1k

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

* SAVED NODES
* Only what the control section reads is saved. With every node saved, the reads took about 12 CPU s a sample.
.save v(vdd_sl) v(tx_dc) v(pad) v(vin) v(vref) v(vthr) v(line_dc) v(xrx_fir.line5) v(xrx_ref.ref)
+ v(xrx_ref.thr) v(xrx_ref.nbias) v(xrx_ref.pgate) v(qde) v(qee) v(qdo) v(qeo) i(vref_sup) i(vfir_sup)
+ i(vsl_sup)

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
alter vpad_level dc = $&up
op
let dup = v(vref) - v(vin)
set dup = "$&dup"
let down = $mid - 0.05
alter vpad_level dc = $&down
op
let gain = ($dup - (v(vref) - v(vin)))/0.1
set gain = "$&gain"
alter vpad_level dc = $mid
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
* Kept in the const plot, which every later plot falls back on.
setplot const
foreach s de ee do eo
  let code$s = 0
  let qzero$s = 0
  let ones0$s = 0
  let ones31$s = 0
  let idle$s = 0
  let off$s = 0
  let lo$s = 0
  let hi$s = 0
  let dlo$s = 0
  let dhi$s = 0
  let klo$s = 0
  let khi$s = 0
  let found$s = 0
  let runcode$s = 0
  let xlo$s = 0
  let xhi$s = 0
  let moved_lo$s = 0
  let moved_hi$s = 0
  foreach run 0 31 16 48 99
    let trip$run$s = 0
  end
end
foreach s ee eo
  let thr$s = 0
  let last$s = 0
  let trial$s = 0
end
let lagde = 0
let lagee = 0
let lagdo = 500e-12
let lageo = 500e-12
let stlevel = 1.1
let stmove = 0
let strate = 0
let stfrom = 0
let padlevel = $mid
let padmove = 0
let padmf = 0
let padrate = 0
let padfrom = 0
let refde = $vref0
let refdo = $vref0
let refee = $vthr0
let refeo = $vthr0

* ONE TRANSIENT
* The run pauses at set times, where the trims and the pad are changed and the decisions read. Even slicers
* decide on each whole ns and odd ones half a ns later. A decision's input (vref or vthr less vin) is read
* 50 ps before its edge, and its output 550 ps after, once the SR latch holds it. Pauses fall 100 or 200 ps
* after a whole ns, in the odd slicers' precharge, and the even decision that one interrupts is never read.
* Inputs are read at their decisions, because rx_ref's decoupled nodes are still settling.

* END-CODE READS
* thr is 0 and the pad idles, as the training logic calibrates. Three decisions at code 0 (4 to 6.5 ns) and
* three at code 31 (8 to 10.5 ns) are counted. benches/slicer_post.py applies rule T3 to the counts, and the
* search below starts from the majority at code 0.
let now = 7.1e-9
stop when time = $&now
tran 10p 600n
foreach code 0 31
  foreach s de ee do eo
    let const.ones$code$s = 0
  end
  foreach n 0 1 2
    let te = (4 + 4*floor($code/16) + $n)*1e-9
    let tin = te - 50e-12
    meas tran ref_even find v(vref) at=$&tin
    meas tran thr_even find v(vthr) at=$&tin
    meas tran vin_even find v(vin) at=$&tin
    foreach s de ee do eo
      let tq = te + lag$s + 550e-12
      meas tran qavg find v(q$s) at=$&tq
      if qavg > $half
        let const.ones$code$s = ones$code$s + 1
      end
    end
  end
  if $code = 0
    foreach s de ee do eo
      if ones0$s > 1
        let const.qzero$s = 1
      end
    end
    let bit = $vsup
    foreach s de ee do eo
      alter vt4$s dc = $&bit
      alter vt3$s dc = $&bit
      alter vt2$s dc = $&bit
      alter vt1$s dc = $&bit
      alter vt0$s dc = $&bit
    end
    let now = 11.1e-9
    stop when time = $&now
    resume
  end
end

* TRIM SEARCH
* Successive approximation from code 16, all four slicers at once, 2 ns a bit. A bit stays set while the
* output still reads as at code 0. The read is the decision 1.9 ns (even) or 2.4 ns (odd) after the change.
foreach s de ee do eo
  alter vt4$s dc = $vsup
  alter vt3$s dc = 0
  alter vt2$s dc = 0
  alter vt1$s dc = 0
  alter vt0$s dc = 0
end
foreach bit 4 3 2 1 0
  let now = now + 2e-9
  stop when time = $&now
  resume
  let te = now - 1.1e-9
  let tin = te - 50e-12
  meas tran ref_even find v(vref) at=$&tin
  meas tran thr_even find v(vthr) at=$&tin
  meas tran vin_even find v(vin) at=$&tin
  let tin = te + 450e-12
  meas tran ref_odd find v(vref) at=$&tin
  meas tran thr_odd find v(vthr) at=$&tin
  meas tran vin_odd find v(vin) at=$&tin
  let dde = ref_even - vin_even
  let dee = thr_even - vin_even
  let ddo = ref_odd - vin_odd
  let deo = thr_odd - vin_odd
  foreach s de ee do eo
    let tq = te + lag$s + 550e-12
    meas tran qavg find v(q$s) at=$&tq
    let qbit = 0
    if qavg > $half
      let qbit = 1
    end
    if qbit = qzero$s
      let const.code$s = code$s + 2^$bit
    end
    let const.idle$s = d$s
    let code = code$s
    if $bit > 0
      let code = code$s + 2^($bit - 1)
    end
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

* TRIP POINTS
* A ramp of the pad source, or of vin itself in run 48, passes every slicer's window at once. A slicer's
* trip point is the middle of the highest input that read 0 and the lowest that read 1. Runs: the searched
* codes (99), code 16 (16), codes 0 and 31, and code 16 with vin, vref and vthr held by bench sources (48).
* Windows come from the earlier runs. The searched code trips below the idle input by at most a step, code
* 16 lies 4 to 11 mV a code from it, and codes 0 and 31 lie 58 to 162 mV below and 45 to 128 mV above code
* 16, because the kick makes the law steeper below code 16. Where a slicer's window is wider than 30 mV, a
* first ramp of 10 mV a decision finds its bracket, and the second ramp covers the pad levels of that
* bracket with 6.5 mV to spare below and 3.5 mV above (9.5 mV after a falling first ramp), for the lag of
* vin behind the faster ramp and the slicer's memory of its last decision. Second ramps step 1.5 mV a
* decision at the searched codes, 2 mV at code 16 and 3 mV at codes 0 and 31, whose trip points only set
* the step and the reach. A ramp starts 2.85 ns after the pad starts to move. The settled input read just
* before it maps the pad to each slicer's input for the next ramp; the odd slicers take the even read,
* because their own would come too soon after the move. A slicer that never reads one side of its trip
* point fails the bench.
foreach s de ee do eo
  let const.off$s = idle$s
end
foreach run 99 16 0 31 48
  foreach s de ee do eo
    let const.found$s = 0
    if $run = 99
      if qzero$s = 1
        let const.lo$s = idle$s - 0.016
        let const.hi$s = idle$s + 0.003
      else
        let const.lo$s = idle$s - 0.003
        let const.hi$s = idle$s + 0.016
      end
    end
    if $run = 16
      let away = 16 - code$s
      let near = trip99$s/1000 + 0.004*away
      let far = trip99$s/1000 + 0.011*away
      let const.lo$s = near - 0.006
      let const.hi$s = far + 0.003
      if away < 0
        let const.lo$s = far - 0.006
        let const.hi$s = near + 0.003
      end
    end
    if $run = 0
      let const.lo$s = trip16$s/1000 - 0.162
      let const.hi$s = trip16$s/1000 - 0.058
    end
    if $run = 31
      let const.lo$s = trip16$s/1000 + 0.045
      let const.hi$s = trip16$s/1000 + 0.128
    end
    if $run = 48
      let const.lo$s = trip16$s/1000 - 0.013
      let const.hi$s = trip16$s/1000 + 0.010
    end
    let const.runcode$s = code$s
    if $run < 99
      let const.runcode$s = $run - 32*floor($run/32)
    end
  end

* search variable x: the pad source's step from mid-rail, or vin itself in run 48, where each slicer's
* input is its held reference less vin
  let slope = $gain
  if $run = 48
    let slope = -1
    alter vstiff_ref dc = $vref0
    alter vstiff_thr dc = $vthr0
    alter rstiff_vin = 1
    alter rstiff_ref = 1
    alter rstiff_thr = 1
    let target = $mid
    let newrate = 0
    let newfrom = 0
    let tns = now*1e9
    let frac = (tns - padmf)/0.8
    if frac > 1
      let frac = 1
    end
    let held = tns - padfrom
    if held < 0
      let held = 0
    end
    let padnow = padlevel + padmove*frac + padrate*held
    let const.padlevel = padnow
    let const.padmove = target - padnow
    let const.padmf = tns
    let const.padrate = newrate
    let const.padfrom = newfrom
    alter vpad_level dc = $&padlevel
    alter vpad_move dc = $&padmove
    alter vpad_move_from dc = $&padmf
    alter vpad_rate dc = $&padrate
    alter vpad_from dc = $&padfrom
    let tns = now*1e9
    let const.stlevel = v(vin)[length(v(vin)) - 1]
    alter vstiff_level dc = $&stlevel
  end
  foreach phase 1 2
    let xa = 1e3
    let xb = -1e3
    foreach s de ee do eo
      let origin = off$s
      if $run = 48
        let origin = ref$s
      end
      let x1 = (lo$s - origin)/slope
      let x2 = (hi$s - origin)/slope
      if found$s = 1
        let x1 = xlo$s
        let x2 = xhi$s
      end
      if x1 < xa
        let xa = x1
      end
      if x2 < xa
        let xa = x2
      end
      if x1 > xb
        let xb = x1
      end
      if x2 > xb
        let xb = x2
      end
    end

    let rate = 0.002
    if $run = 99
      let rate = 0.0015
    end
    if $run < 48
      if $run <> 16
        let rate = 0.003
      end
    end
    let ramp = 1
    if $phase = 1
      let rate = 0.010
      let widest = 0
      foreach s de ee do eo
        if hi$s - lo$s > widest
          let widest = hi$s - lo$s
        end
      end
      if widest <= 0.030
        let ramp = 0
      end
    end
    if ramp = 1

* every slicer's input rises on the ramp, except on the first ramp of run 0, which comes down from code
* 16 and stops once each slicer has read both sides, as does the first ramp of run 31 going up; a ramp to
* the far end of run 0's window stopped an ss run with too small a time step in the pad's ESD diode
      let down = 0
      if $phase = 1
        if $run = 0
          let down = 1
        end
      end
      let xrate = rate/slope
      let xfirst = xa
      if slope < 0
        let xfirst = xb
      end
      if down = 1
        let xrate = -xrate
        let xfirst = xb
      end
      let tns = now*1e9
      let frac = (tns - padmf)/0.8
      if frac > 1
        let frac = 1
      end
      let held = tns - padfrom
      if held < 0
        let held = 0
      end
      let padnow = padlevel + padmove*frac + padrate*held
      let start = tns + 2.85
      let span = (xb - xa)/abs(xrate)
      if span < 2
        let span = 2
      end
      let kfirst = ceil(start)
      let klast = floor(start + span - 0.5)
      if $run = 48
        let tns = now*1e9
        let held = tns - stfrom
        if held < 0
          let held = 0
        end
        let stnow = stlevel + stmove + strate*held
        let const.stlevel = stnow
        let const.stmove = xfirst - stnow
        let const.strate = xrate
        let const.stfrom = start
        alter vstiff_level dc = $&stlevel
        alter vstiff_move dc = $&stmove
        alter vstiff_move_from dc = $&tns
        alter vstiff_rate dc = $&strate
        alter vpad_from dc = $&stfrom
      else
        let target = $mid + xfirst
        let newrate = xrate
        let newfrom = start
        let const.padlevel = padnow
        let const.padmove = target - padnow
        let const.padmf = tns
        let const.padrate = newrate
        let const.padfrom = newfrom
        alter vpad_level dc = $&padlevel
        alter vpad_move dc = $&padmove
        alter vpad_move_from dc = $&padmf
        alter vpad_rate dc = $&padrate
        alter vpad_from dc = $&padfrom
      end

* the far end code, where every slicer reads 0, until 800 ps before the first decision on the ramp, so
* that each slicer comes to its trip point from below with 0 as its last decision
      foreach pass 0 1
        foreach s de ee do eo
          let code = runcode$s
          if $pass = 0
            let code = 31*qzero$s
          end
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
        if $pass = 0
          let now = (kfirst - 0.8)*1e-9
          stop when time = $&now
          resume
        end
      end
      let chunk = klast - kfirst + 1
      if $phase = 1
        if $run <> 16
          let chunk = 2
        end
      end
      let kread = kfirst
      let going = 1
      while going = 1
        let kend = kread + chunk - 1
        if kend > klast
          let kend = klast
        end
        let now = (kend + 1.1)*1e-9
        if now > 590e-9
          set ok = 0
          echo "slicer: the schedule runs past the transient's end at run $run"
          let now = 590e-9
        end
        stop when time = $&now
        resume

* settled input before the ramp
        if kread = kfirst
          let te = (kfirst - 1)*1e-9
          let tin = te - 50e-12
          meas tran ref_even find v(vref) at=$&tin
          meas tran thr_even find v(vthr) at=$&tin
          meas tran vin_even find v(vin) at=$&tin
          let dde = ref_even - vin_even
          let dee = thr_even - vin_even
          let ddo = dde + idledo - idlede
          let deo = dee + idleeo - idleee
          foreach s de ee do eo
            if $run < 48
              let const.off$s = d$s - slope*xfirst
            end
            let const.klo$s = kfirst
            let const.khi$s = kfirst
            let const.moved_lo$s = 0
            let const.moved_hi$s = 0
          end
        end

* decisions on the ramp; where the input comes down, the bracket is the first 0 and the last 1
        let k = kread
        while k <= kend
          foreach s de ee do eo
            let tq = k*1e-9 + lag$s + 550e-12
            meas tran qavg find v(q$s) at=$&tq
            if qavg > $half
              if moved_hi$s = 0
                let const.khi$s = k
              end
              if down = 1
                let const.khi$s = k
              end
              let const.moved_hi$s = 1
            else
              if down = 0
                let const.klo$s = k
              end
              if moved_lo$s = 0
                let const.klo$s = k
              end
              let const.moved_lo$s = 1
            end
          end
          let k = k + 1
        end
        let kread = kend + 1
        if kread > klast
          let going = 0
        end
        if chunk = 2
          let done = 1
          foreach s de ee do eo
            if moved_lo$s + moved_hi$s < 2
              let done = 0
            end
          end
          if done = 1
            let going = 0
          end
        end
      end

* the inputs at the two decisions that bracket each trip point
      foreach side lo hi
        foreach s de ee
          let tin = k$side$s*1e-9 - 50e-12
          meas tran ref_even find v(vref) at=$&tin
          meas tran thr_even find v(vthr) at=$&tin
          meas tran vin_even find v(vin) at=$&tin
          let dde = ref_even - vin_even
          let dee = thr_even - vin_even
          let const.d$side$s = d$s
        end
        foreach s do eo
          let tin = k$side$s*1e-9 + 450e-12
          meas tran ref_odd find v(vref) at=$&tin
          meas tran thr_odd find v(vthr) at=$&tin
          meas tran vin_odd find v(vin) at=$&tin
          let ddo = ref_odd - vin_odd
          let deo = thr_odd - vin_odd
          let const.d$side$s = d$s
        end
      end

      foreach s de ee do eo
        if $phase = 1
          let tlo = klo$s + 1e9*lag$s - start
          let thi = khi$s + 1e9*lag$s - start
          if moved_lo$s = 0
            let thi = tlo
          end
          if moved_hi$s = 0
            let tlo = thi
          end
          if thi < tlo
            let tnow = tlo
            let tlo = thi
            let thi = tnow
          end
          let const.found$s = 1
          let const.xlo$s = xfirst + xrate*tlo - 0.0065/abs(slope)
          let const.xhi$s = xfirst + xrate*thi + 0.0035/abs(slope)
          if down = 1
            let const.xlo$s = xfirst + xrate*thi - 0.0065/abs(slope)
            let const.xhi$s = xfirst + xrate*tlo + 0.0095/abs(slope)
          end
        else
          if moved_lo$s = 0
            set ok = 0
            echo "slicer $s: trip point below its window at run $run"
          end
          if moved_hi$s = 0
            set ok = 0
            echo "slicer $s: trip point above its window at run $run"
          end
          let const.trip$run$s = 500*(dlo$s + dhi$s)
        end
      end
    end
  end
  if $run = 48
    alter rstiff_vin = 1e12
    alter rstiff_ref = 1e12
    alter rstiff_thr = 1e12
    alter vstiff_rate dc = 0
  end
end

* POWER AND KICKBACK
* Back at the searched codes, the pad source steps so that vin moves 20 mV either side of its idle level
* every 2 ns from p + 0.5 ns, and every slicer changes its output on half of its decisions, as with PRBS7
* data. The kick on vin, vref and vthr is the dip after the even edge at p + 2 ns from the level just
* before it.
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
let target = $mid
let newrate = 0
let newfrom = 0
let tns = now*1e9
let frac = (tns - padmf)/0.8
if frac > 1
  let frac = 1
end
let held = tns - padfrom
if held < 0
  let held = 0
end
let padnow = padlevel + padmove*frac + padrate*held
let const.padlevel = padnow
let const.padmove = target - padnow
let const.padmf = tns
let const.padrate = newrate
let const.padfrom = newfrom
alter vpad_level dc = $&padlevel
alter vpad_move dc = $&padmove
alter vpad_move_from dc = $&padmf
alter vpad_rate dc = $&padrate
alter vpad_from dc = $&padfrom
let p = now + 0.9e-9
let swing = 0.02/$gain
let first = p + 0.5e-9
alter @vdata[pulse] = [ -$&swing $&swing $&first 50p 50p 1950p 4n ]
let now = p + 6.05e-9
stop when time = $&now
resume
let t1 = p + 2e-9
let t2 = p + 6e-9
let t3 = p + 1.95e-9
let t4 = p + 2.45e-9
meas tran isl avg i(vsl_sup) from=$&t1 to=$&t2
meas tran vin_before find v(vin) at=$&t3
meas tran vin_least min v(vin) from=$&t1 to=$&t4
meas tran vref_before find v(vref) at=$&t3
meas tran vref_least min v(vref) from=$&t1 to=$&t4
meas tran vthr_before find v(vthr) at=$&t3
meas tran vthr_least min v(vthr) from=$&t1 to=$&t4
let power = -1000*isl*$vsup/4
let kvin = 1000*(vin_before - vin_least)
let kvref = 1000*(vref_before - vref_least)
let kvthr = 1000*(vthr_before - vthr_least)
set power = "$&power"
set kvin = "$&kvin"
set kvref = "$&kvref"
set kvthr = "$&kvthr"
delete all
alter @vdata[pulse] = [ 0 0 0.5n 50p 50p 1950p 4n ]
alter vpad_move dc = 0
alter vpad_rate dc = 0

* THRESHOLD KNOWN ANSWER
* Each read is its own short run from the operating point, so that vthr has settled at the trial code.
* vin about 100 mV below vref is a one, and the data slicers must read 1. The error slicers should change
* where their input, read at the last trial code and stepped by lsb a code, passes their trimmed trip
* point; the codes they are off by are the kickback of this state, where the data slicers decide hard.
* The two error slicers share a run while their trial codes agree.
let xone = (0.1 - $didle)/$gain
set xone = "$&xone"
let vset = $mid + $xone
alter vpad_level dc = $&vset
op
let xone = $xone + (0.1 - v(vref) + v(vin))/$gain
let vset = $mid + xone
alter vpad_level dc = $&vset
op
let done = v(vref) - v(vin)
set done = "$&done"
setplot const
foreach bit 5 4 3 2 1 0
  let ran = -1
  foreach s ee eo
    let code = thr$s + 2^$bit
    set trial = "$&code"
    if code <> ran
      let ran = code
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
      foreach d de do
        meas tran qdata avg v(q$d) from=2n to=3n
        if qdata < $half
          set ok = 0
          echo "slicer $d: reads 0 with vin 100 mV below vref"
        end
      end
    end
    let dee = thr_even - vin_even
    let deo = thr_odd - vin_odd
    let const.last$s = d$s
    let const.trial$s = $trial
    meas tran qavg avg v(q$s) from=2n to=3n
    if qavg > $half
      let const.thr$s = $trial
    end
  end
end
foreach s ee eo
  let const.thr$s = thr$s + 1
end
* RAW RESULTS
* benches/slicer_post.py prints the figures from these lines.
setplot const
foreach s de ee do eo
  let own = 1000*idle$s
  let c = code$s
  let n0 = ones0$s
  let n31 = ones31$s
  let s0 = trip0$s
  let s16 = trip16$s
  let s31 = trip31$s
  let sstiff = trip48$s
  let sfin = trip99$s
  echo "slicer $s: trip $&s0 $&s16 $&s31 mV at codes 0 16 31, $&sstiff mV at 16 with stiff inputs, code $&c trims it to $&sfin mV against an idle input of $&own mV"
  echo "raw slicer $s ones0 $&n0 ones31 $&n31 reads 3 code $&c idle_mv $&own trip0 $&s0 trip16 $&s16 trip31 $&s31 trip48 $&sstiff trip99 $&sfin"
end
foreach s ee eo
  let toggle = thr$s
  let trial = trial$s
  let lastmv = 1000*last$s
  echo "raw thr $s toggle $&toggle trial $&trial last_mv $&lastmv"
end
let idle = 1000*$didle
let wt_move = 1000*($wmax - $wmin)
let vthr_offset = 1000*($vthr0 - $vref0)
let lsbmv = 1000*$lsb
echo "raw bench vin_vref_idle_mv $&idle line_dc_error_mv $line_error wt_move_mv $&wt_move kick_vin_mv $kvin kick_vref_mv $kvref kick_vthr_mv $kvthr vthr_offset_mv $&vthr_offset thr_lsb_mv $&lsbmv vref_thr_move_mv $vref_thr_move power_mw $power rx_ref_ma $iref rx_fir_ma $ifir"
if $ok = 0
  echo "raw failed a check in the deck, named above"
end
.endc
.end
