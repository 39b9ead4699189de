pi_steps: interpolator delay against code, rx_pi into rx_clkbuf

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/rx_pi.spice
.include ../circuits/rx_clkbuf.spice

.param vdd=1.8
.param tedge=30p

* SUPPLIES
vpi vdd_pi 0 {vdd}
vcb vdd_cb 0 {vdd}
vbench vdd_bench 0 {vdd}

* QUADRATURE CLOCKS
* The clocks leave mid-rail at time zero, so the operating point finds every CML stage balanced
* and the coupling caps charged close to their steady state.
vi src_i 0 pwl(0 {vdd/2} {tedge/2} {vdd} 0.5n {vdd} {0.5n+tedge} 0 1n 0 {1n+tedge} {vdd} 1.5n {vdd} {1.5n+tedge} 0 2n 0) r=1n
vib src_ib 0 pwl(0 {vdd/2} {tedge/2} 0 0.5n 0 {0.5n+tedge} {vdd} 1n {vdd} {1n+tedge} 0 1.5n 0 {1.5n+tedge} {vdd} 2n {vdd}) r=1n
vq src_q 0 pwl(0 {vdd/2} {tedge/2} 0 0.25n 0 {0.25n+tedge} {vdd} 0.75n {vdd} {0.75n+tedge} 0 1.25n 0 {1.25n+tedge} {vdd} 1.75n {vdd} {1.75n+tedge} 0 2.25n 0) r=1.25n
vqb src_qb 0 pwl(0 {vdd/2} {tedge/2} {vdd} 0.25n {vdd} {0.25n+tedge} 0 0.75n 0 {0.75n+tedge} {vdd} 1.25n {vdd} {1.25n+tedge} 0 1.75n 0 {1.75n+tedge} {vdd} 2.25n {vdd}) r=1.25n
ri src_i ck_i 100
rq src_q ck_q 100
rib src_ib ck_ib 100
rqb src_qb ck_qb 100

* CODE
* Each bit is set from the .control loop, 0 or vdd.
vc5 code5 0 0
vc4 code4 0 0
vc3 code3 0 0
vc2 code2 0 0
vc1 code1 0 0
vc0 code0 0 0

* DEVICES UNDER TEST
xrx_pi ck_i ck_q ck_ib ck_qb code5 code4 code3 code2 code1 code0 clk clkb vdd_pi 0 rx_pi
xrx_clkbuf clk clkb clk_even clk_odd vdd_cb 0 rx_clkbuf

* SLICER AND DESERIALISER LOADS
* Clocked tail and precharge gates of a slicer, and the clock gates of a deserialiser chain
.subckt bench_slicer_clock ck vdd vss
xtail vss ck vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpre vdd ck vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.7 as=0.7 pd=5.38 ps=5.38
.ends bench_slicer_clock
.subckt bench_deser_clock ck vdd vss
xn vss ck vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp vdd ck vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends bench_deser_clock
xld_de clk_even vdd_bench 0 bench_slicer_clock
xld_ee clk_even vdd_bench 0 bench_slicer_clock
xld_deser_e clk_even vdd_bench 0 bench_deser_clock
xld_do clk_odd vdd_bench 0 bench_slicer_clock
xld_eo clk_odd vdd_bench 0 bench_slicer_clock
xld_deser_o clk_odd vdd_bench 0 bench_deser_clock

.control
set num_threads=1
option noinit

* SUPPLY AND THRESHOLD
op
let supply = v(vdd_pi)
set supply = "$&supply"
setplot const
let vsup = $supply
let vhalf = vsup/2
let per = 1e-9

* CODE SWEEP
* The delay is taken in the last period of each run, once the filters and the coupling bias have settled.
* Measures land in each run's own plot, so they are carried back to the constants plot as strings.
let delay = vector(64)
let ppi = 0
let pcb = 0
let code = 0
while code < 64
  setplot const
  let bit5 = floor(code/32)
  let bit4 = floor(code/16) - 2*floor(code/32)
  let bit3 = floor(code/8) - 2*floor(code/16)
  let bit2 = floor(code/4) - 2*floor(code/8)
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit0 = code - 2*floor(code/2)
  alter vc5 dc = bit5*vsup
  alter vc4 dc = bit4*vsup
  alter vc3 dc = bit3*vsup
  alter vc2 dc = bit2*vsup
  alter vc1 dc = bit1*vsup
  alter vc0 dc = bit0*vsup
  tran 10p 7.1n
  meas tran tref when v(ck_i)=$&const.vhalf rise=1 from=6n
  meas tran tclk when v(clk_even)=$&const.vhalf rise=1 from=6.05n
  meas tran ipi avg i(vpi) from=6.05n to=7.05n
  meas tran icb avg i(vcb) from=6.05n to=7.05n
  let lag = tclk - tref
  set lag = "$&lag"
  set ipi = "$&ipi"
  set icb = "$&icb"
  setplot const
  destroy all
  let lag = $lag
  let delay[code] = lag - per*floor(lag/per)
  let ppi = ppi - $ipi*vsup/64
  let pcb = pcb - $icb*vsup/64
  let code = code + 1
end

* UNWRAP AND STEPS
let step_max = 0
let backward = 0
let unwrapped = delay
let code = 0
while code < 64
  if code < 63
    let next = delay[code+1]
  else
    let next = delay[0] + per
  end
  let step = next - delay[code]
  let step = step - per*floor(step/per + 0.5)
  if step > step_max
    let step_max = step
  end
  if step < 0
    let backward = backward + 1
  end
  if code < 63
    let unwrapped[code+1] = unwrapped[code] + step
  end
  let code = code + 1
end

* TABLE
let code = 0
while code < 64
  let shown = floor(unwrapped[code]*1e13 + 0.5)/10
  echo "code $&code delay_ps $&shown"
  let code = code + 1
end

* FIGURES
let step_max_ps = floor(step_max*1e13 + 0.5)/10
let pi_power_mw = floor(ppi*1e5 + 0.5)/100
let clkbuf_power_mw = floor(pcb*1e5 + 0.5)/100
echo "step_max_ps = $&step_max_ps"
echo "backward_steps = $&backward"
echo "pi_power_mw = $&pi_power_mw"
echo "clkbuf_power_mw = $&clkbuf_power_mw"
.endc

.end
