slicer_thr: error and data slicers on rx_fir's vin and rx_ref's references with vin 100 mV below vref
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/rx_fir.spice
.include ../circuits/rx_ref.spice
.include ../circuits/rx_term.spice
.include ../circuits/pad_esd.spice
.include ../circuits/rx_slicer.spice
.option method=gear

* SUPPLIES
vfir_sup vdd_fir 0 {vdd}
vref_sup vdd_ref 0 {vdd}
vpad_sup vdd_pad 0 {vdd}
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

* EQUALISER CODES
* dly 8 and wt 6, the training logic's reset codes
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
* The idle transmitter, 50 ohm to mid-rail, its source moved to put vin 100 mV below vref
vtx tx 0 {vdd/2}
rtx tx pad 50
xpad_rx pad vdd_pad 0 pad_esd
xrx_term pad vdd_pad 0 rx_term

* EQUALISER AND REFERENCE
xrx_fir pad dly3 dly2 dly1 dly0 wt3 wt2 wt1 wt0 line_dc vin vdd_fir 0 rx_fir
xrx_ref thr5 thr4 thr3 thr2 thr1 thr0 vref vthr line_dc vdd_ref 0 rx_ref

* SLICERS AT THE NOMINAL TRIM CODE
vtrim_hi trim_hi 0 {vdd}
xsl_de vref vin clk_even trim_hi 0 0 0 0 d_even db_even vdd_sl 0 rx_slicer
xsl_ee vthr vin clk_even trim_hi 0 0 0 0 e_even eb_even vdd_sl 0 rx_slicer
xsl_do vref vin clk_odd trim_hi 0 0 0 0 d_odd db_odd vdd_sl 0 rx_slicer
xsl_eo vthr vin clk_odd trim_hi 0 0 0 0 e_odd eb_odd vdd_sl 0 rx_slicer

* DESERIALISER INPUT ESTIMATE
xld_de_p d_even_l d_even vbench vbench sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
xld_de_n d_even_l d_even 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xld_ee_p e_even_l e_even vbench vbench sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
xld_ee_n e_even_l e_even 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xld_do_p d_odd_l d_odd vbench vbench sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
xld_do_n d_odd_l d_odd 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xld_eo_p e_odd_l e_odd vbench vbench sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
xld_eo_n e_odd_l e_odd 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
cw_de d_even 0 5f  $ wire estimate
cw_ee e_even 0 5f  $ wire estimate
cw_do d_odd 0 5f  $ wire estimate
cw_eo e_odd 0 5f  $ wire estimate

.control
set num_threads=1

* VIN 100 MV BELOW VREF
* The pad source's gain from two operating points 50 mV apart, then one correction step
op
let vs = v(vdd_sl)
let hv = vs/2
let md = v(tx)
set vsup = "$&vs"
set half = "$&hv"
set mid = "$&md"
let up = $mid + 0.05
alter vtx dc = $&up
op
let dup = v(vref) - v(vin)
set dup = "$&dup"
let down = $mid - 0.05
alter vtx dc = $&down
op
let gain = ($dup - (v(vref) - v(vin)))/0.1
let xone = -0.05 + (0.1 - v(vref) + v(vin))/gain
set gain = "$&gain"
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
let vr = v(vref)
set vref0 = "$&vr"

* DAC STEP
alter vthr5 dc = $vsup
alter vthr4 dc = $vsup
alter vthr3 dc = $vsup
alter vthr2 dc = $vsup
alter vthr1 dc = $vsup
alter vthr0 dc = $vsup
op
let lsb = ($vref0 - v(vthr))/63
let expected = floor($done/lsb) + 1
set lsb = "$&lsb"
set expected = "$&expected"

* THRESHOLD SWEEP
* Each code reads the decisions of the second even and odd edges, which start from a settled operating point.
* Even and odd slicers resolve at different times against each other's kickback, so each keeps its own toggle code.
set toggle_even = -1
set toggle_odd = -1
set changes_even = 0
set changes_odd = 0
set last_even = 1
set last_odd = 1
set dataq = 1
set code = 0
repeat 64
  let v5 = $vsup*floor($code/32)
  let v4 = $vsup*(floor($code/16) - 2*floor($code/32))
  let v3 = $vsup*(floor($code/8) - 2*floor($code/16))
  let v2 = $vsup*(floor($code/4) - 2*floor($code/8))
  let v1 = $vsup*(floor($code/2) - 2*floor($code/4))
  let v0 = $vsup*($code - 2*floor($code/2))
  alter vthr5 dc = $&v5
  alter vthr4 dc = $&v4
  alter vthr3 dc = $&v3
  alter vthr2 dc = $&v2
  alter vthr1 dc = $&v1
  alter vthr0 dc = $&v0
  tran 10p 2.4n
  meas tran qe find v(e_even) at=2.4n
  meas tran qo find v(e_odd) at=2.4n
  meas tran qd find v(d_even) at=2.4n
  meas tran qdo find v(d_odd) at=2.4n
  let bite = 0
  let bito = 0
  if qe > $half
    let bite = 1
  end
  if qo > $half
    let bito = 1
  end
  if qd < $half
    set dataq = 0
  end
  if qdo < $half
    set dataq = 0
  end
  if bite ne $last_even
    let changes = $changes_even + 1
    set changes_even = "$&changes"
    if $toggle_even < 0
      set toggle_even = "$code"
    end
  end
  if bito ne $last_odd
    let changes = $changes_odd + 1
    set changes_odd = "$&changes"
    if $toggle_odd < 0
      set toggle_odd = "$code"
    end
  end
  set last_even = "$&bite"
  set last_odd = "$&bito"
  let next = $code + 1
  set code = "$&next"
end

let spread = abs($toggle_even - $toggle_odd)
set ok = 1
if $changes_even <> 1
  set ok = 0
end
if $changes_odd <> 1
  set ok = 0
end
if spread > 1
  set ok = 0
end
echo "even slicer toggles at $toggle_even ($changes_even changes), odd at $toggle_odd ($changes_odd changes)"
if $ok = 1
  echo "thr_toggle_code = $toggle_even"
else
  echo "slicer_thr: error slicers do not toggle once each within one code of each other"
end
let dmv = 1000*$done
let lsbmv = 1000*$lsb
echo "vref_vin_mv = $&dmv"
echo "thr_lsb_mv = $&lsbmv"
echo "thr_expected_code = $expected"
echo "data_q = $dataq"
.endc
.end
