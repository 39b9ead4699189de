fir_swing: one and zero levels at vin for full pad steps, weight codes 0 and 15

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/rx_fir.spice
.include ../circuits/rx_ref.spice
.include ../circuits/rx_term.spice
.include ../circuits/pad_esd.spice
.include ../circuits/rx_slicer.spice

.param vdd=1.8
.param dcode=8 wcode=0
.param tedge=50p

* SUPPLIES
vfir vdd_fir 0 {vdd}
vref_sup vdd_ref 0 {vdd}
vpad vdd_pad 0 {vdd}
vbench vdd_bench 0 {vdd}

* PAD DRIVE
* Rail to rail behind 50 ohm gives mid-rail +-450 mV at the terminated pad
vtx tx 0 pwl(0 {vdd/2} 2n {vdd/2} {2n+tedge} {vdd} 7n {vdd} {7n+tedge} 0 12n 0)
rtx tx pad 50

* CODES
vd3 dly3 0 {vdd*floor(dcode/8)}
vd2 dly2 0 {vdd*(floor(dcode/4)-2*floor(dcode/8))}
vd1 dly1 0 {vdd*(floor(dcode/2)-2*floor(dcode/4))}
vd0 dly0 0 {vdd*(dcode-2*floor(dcode/2))}
vw3 wt3 0 {vdd*floor(wcode/8)}
vw2 wt2 0 {vdd*(floor(wcode/4)-2*floor(wcode/8))}
vw1 wt1 0 {vdd*(floor(wcode/2)-2*floor(wcode/4))}
vw0 wt0 0 {vdd*(wcode-2*floor(wcode/2))}
vt5 thr5 0 0
vt4 thr4 0 0
vt3 thr3 0 0
vt2 thr2 0 0
vt1 thr1 0 0
vt0 thr0 0 0

* DEVICES UNDER TEST
xpad_rx pad vdd_pad 0 pad_esd
xrx_term pad vdd_pad 0 rx_term
xrx_fir pad dly3 dly2 dly1 dly0 wt3 wt2 wt1 wt0 line_dc vin vdd_fir 0 rx_fir
xrx_ref thr5 thr4 thr3 thr2 thr1 thr0 vref vthr line_dc vdd_ref 0 rx_ref

* SLICER LOADS
xsl_de vref vin 0 0 0 0 0 0 q_de qb_de vdd_bench 0 rx_slicer
xsl_ee vthr vin 0 0 0 0 0 0 q_ee qb_ee vdd_bench 0 rx_slicer
xsl_do vref vin 0 0 0 0 0 0 q_do qb_do vdd_bench 0 rx_slicer
xsl_eo vthr vin 0 0 0 0 0 0 q_eo qb_eo vdd_bench 0 rx_slicer

.control
set num_threads=1
set worst = 0
foreach code 0 15
  let rail = 0
  op
  let rail = v(vdd_fir)
  let b3 = rail * floor($code / 8)
  let b2 = rail * (floor($code / 4) - 2 * floor($code / 8))
  let b1 = rail * (floor($code / 2) - 2 * floor($code / 4))
  let b0 = rail * ($code - 2 * floor($code / 2))
  alter vw3 dc = $&b3
  alter vw2 dc = $&b2
  alter vw1 dc = $&b1
  alter vw0 dc = $&b0
  tran 5p 12n 0 25p
  * Settled levels 100 ps before each edge, on a 5 ps grid
  linearize v(vin) v(vref)
  let one = (v(vref)[1380] - v(vin)[1380]) * 1000
  let zero = (v(vin)[2380] - v(vref)[2380]) * 1000
  let asym = abs(one - zero) / ((one + zero) / 2) * 100
  echo "one_mv_wt$code = $&one"
  echo "zero_mv_wt$code = $&zero"
  echo "asym_pct_wt$code = $&asym"
  if asym > $worst
    set worst = "$&asym"
  end
end
echo "asym_pct = $worst"
.endc

.end
