fir_wt: vin against vref over the 16 weight codes, pad idle, middle delay code

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/rx_fir.spice
.include ../circuits/rx_ref.spice
.include ../circuits/rx_term.spice
.include ../circuits/pad_esd.spice
.include ../circuits/rx_slicer.spice

.param vdd=1.8
.param dcode=8 wcode=0 tcode=0

* SUPPLIES
vfir vdd_fir 0 {vdd}
vref_sup vdd_ref 0 {vdd}
vpad vdd_pad 0 {vdd}
vbench vdd_bench 0 {vdd}

* IDLE TRANSMITTER
* 50 ohm to mid-rail, as the SST driver idles
vtx tx 0 {vdd/2}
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
* Clocks held low, so every slicer sits in precharge
xsl_de vref vin 0 0 0 0 0 0 q_de qb_de vdd_bench 0 rx_slicer
xsl_ee vthr vin 0 0 0 0 0 0 q_ee qb_ee vdd_bench 0 rx_slicer
xsl_do vref vin 0 0 0 0 0 0 q_do qb_do vdd_bench 0 rx_slicer
xsl_eo vthr vin 0 0 0 0 0 0 q_eo qb_eo vdd_bench 0 rx_slicer

.control
set num_threads=1
op
let rail = v(vdd_fir)
set rail = "$&rail"
set worst = 0
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let b3 = $rail * floor($code / 8)
  let b2 = $rail * (floor($code / 4) - 2 * floor($code / 8))
  let b1 = $rail * (floor($code / 2) - 2 * floor($code / 4))
  let b0 = $rail * ($code - 2 * floor($code / 2))
  alter vw3 dc = $&b3
  alter vw2 dc = $&b2
  alter vw1 dc = $&b1
  alter vw0 dc = $&b0
  op
  let diff = (v(vin) - v(vref)) * 1000
  let size = abs(diff)
  echo "wt $code: vin $&v(vin) V, vref $&v(vref) V, difference $&diff mV"
  if size > $worst
    set worst = "$&size"
  end
end
echo "vin_vref_max_mv = $worst"
.endc

.end
