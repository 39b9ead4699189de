fir_boost: boost against weight code, sum-node pole

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/rx_fir.spice
.include ../circuits/rx_ref.spice
.include ../circuits/rx_term.spice
.include ../circuits/pad_esd.spice
.include ../circuits/rx_slicer.spice

.param vdd=1.8
.param dcode=8 wcode=0

* SUPPLIES
vfir vdd_fir 0 {vdd}
vref_sup vdd_ref 0 {vdd}
vpad vdd_pad 0 {vdd}
vbench vdd_bench 0 {vdd}

* PAD DRIVE
vtx tx 0 dc {vdd/2} ac 1
rtx tx pad 50
isum 0 vin dc 0 ac 0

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
op
let rail = v(vdd_fir)
set rail = "$&rail"

* BOOST AGAINST WEIGHT
* The low-frequency gain is read at 1 kHz, where the FIR is flat to DC
set boost_min = 1000
set boost_max = -1000
set dcgain_min = 1000
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let b3 = $rail * floor($code / 8)
  let b2 = $rail * (floor($code / 4) - 2 * floor($code / 8))
  let b1 = $rail * (floor($code / 2) - 2 * floor($code / 4))
  let b0 = $rail * ($code - 2 * floor($code / 2))
  alter vw3 dc = $&b3
  alter vw2 dc = $&b2
  alter vw1 dc = $&b1
  alter vw0 dc = $&b0
  ac lin 3 1k 1g
  let h = v(vin) / v(pad)
  let low = -real(h[0])
  let boost = db(mag(h[2])) - db(mag(h[0]))
  echo "wt $code: low-frequency gain $&low, boost $&boost dB"
  if boost < $boost_min
    set boost_min = "$&boost"
  end
  if boost > $boost_max
    set boost_max = "$&boost"
  end
  if low < $dcgain_min
    set dcgain_min = "$&low"
  end
end
echo "boost_min_db = $boost_min"
echo "boost_max_db = $boost_max"
echo "dcgain_sign_min = $dcgain_min"

* SUM NODE POLE
* Current into vin at weight 15, pad quiet
alter vtx ac = 0
alter isum ac = 1
ac dec 100 100meg 20g
let z = mag(v(vin))
let k = 0
let found = 0
while k < length(z)
  if found = 0
    if z[k] < z[0] / sqrt(2)
      let pole = frequency[k] / 1e9
      let found = 1
    end
  end
  let k = k + 1
end
echo "sum_pole_ghz = $&pole"
.endc

.end
