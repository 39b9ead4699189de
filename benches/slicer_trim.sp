slicer_trim: rx_slicer trip point at trim codes 0, 16 and 31, and resolve time
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/rx_slicer.spice
.option method=gear

* SUPPLIES
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* CLOCK
vclk clk_src 0 pulse(0 {vdd} 0.5n 50p 50p 450p 1n)
rclk clk_src clk 100
cclk clk 0 5f  $ wire estimate

* INPUTS
vcm cm 0 1.1
vdp pdc cm 0
vdn ndc cm 0
vsp psrc pdc pulse(0 0 1n 50p 50p 950p 2n)
vsn nsrc ndc pulse(0 0 1n 50p 50p 950p 2n)
rinp psrc inp 1k
rinn nsrc inn 1k
cinp inp 0 20f
cinn inn 0 20f

* TRIM CODE
vtrim4 trim4 0 0
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

xdut inp inn clk trim4 trim3 trim2 trim1 trim0 q qb vdd 0 rx_slicer

* DESERIALISER INPUT ESTIMATE
xlq_p qload q vbench vbench sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
xlq_n qload q 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xlqb_p qbload qb vbench vbench sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
xlqb_n qbload qb 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
cq q 0 5f  $ wire estimate
cqb qb 0 5f  $ wire estimate

.control
set num_threads=1
op
let vs = v(vdd)
let hv = vs/2
set vsup = "$&vs"
set half = "$&hv"
set ok = 1

* TRIP POINT BY BISECTION
* Each test reads the decision of the fourth clock edge just before the fifth, from a settled DC input.
* Control vectors are kept as strings because every tran starts a new plot.
foreach code 0 16 31
  let v4 = $vsup*floor($code/16)
  let v3 = $vsup*(floor($code/8) - 2*floor($code/16))
  let v2 = $vsup*(floor($code/4) - 2*floor($code/8))
  let v1 = $vsup*(floor($code/2) - 2*floor($code/4))
  let v0 = $vsup*($code - 2*floor($code/2))
  alter vtrim4 dc = $&v4
  alter vtrim3 dc = $&v3
  alter vtrim2 dc = $&v2
  alter vtrim1 dc = $&v1
  alter vtrim0 dc = $&v0

  set lo = -0.15
  set hi = 0.15
  alter vdp dc = -0.075
  alter vdn dc = 0.075
  tran 10p 4.4n
  meas tran qlo find v(q) at=4.4n
  if qlo > $half
    set ok = 0
  end
  alter vdp dc = 0.075
  alter vdn dc = -0.075
  tran 10p 4.4n
  meas tran qhi find v(q) at=4.4n
  if qhi < $half
    set ok = 0
  end

  repeat 13
    let mid = ($lo + $hi)/2
    let dp = mid/2
    let dn = -mid/2
    set mid = "$&mid"
    alter vdp dc = $&dp
    alter vdn dc = $&dn
    tran 10p 4.4n
    meas tran qmid find v(q) at=4.4n
    if qmid > $half
      set hi = "$mid"
    else
      set lo = "$mid"
    end
  end
  let trip = 500*($lo + $hi)
  if $code = 0
    set trip0 = "$&trip"
  end
  if $code = 16
    set trip16 = "$&trip"
  end
  if $code = 31
    set trip31 = "$&trip"
  end
end

* RESOLVE TIME
* The input alternates 5 mV either side of the code 16 trip point, so q toggles on every edge.
alter vtrim4 dc = $vsup
alter vtrim3 dc = 0
alter vtrim2 dc = 0
alter vtrim1 dc = 0
alter vtrim0 dc = 0
let dp = $trip16/2000
let dn = -$trip16/2000
alter vdp dc = $&dp
alter vdn dc = $&dn
alter @vsp[pulse] = [ -2.5m 2.5m 1n 50p 50p 950p 2n ]
alter @vsn[pulse] = [ 2.5m -2.5m 1n 50p 50p 950p 2n ]
tran 5p 9n
meas tran tclk6 when v(clk)=$half rise=6
meas tran tclk7 when v(clk)=$half rise=7
meas tran tqrise when v(q)=$half rise=1 td=5.5n
meas tran tqfall when v(q)=$half fall=1 td=6.5n
let resolve = 1e12*(tqrise - tclk6)
let resolve_fall = 1e12*(tqfall - tclk7)
if resolve_fall > resolve
  let resolve = resolve_fall
end

if $ok = 1
  let step = ($trip31 - $trip0)/31
  echo "trim_min_mv = $trip0"
  echo "trim_max_mv = $trip31"
  echo "trim_step_mv = $&step"
  echo "offset_nom_mv = $trip16"
  echo "resolve_ps = $&resolve"
else
  echo "slicer_trim: trip point outside the search range of +-150 mV"
end
.endc
.end
