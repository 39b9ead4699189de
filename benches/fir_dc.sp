fir_dc: delay-line bias and DC gain, pad at mid-rail through the termination

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/rx_fir.spice
.include ../circuits/rx_ref.spice
.include ../circuits/rx_term.spice
.include ../circuits/pad_esd.spice
.include ../circuits/rx_slicer.spice

.param vdd=1.8
.param dcode=8 wcode=8

* SUPPLIES
vfir vdd_fir 0 {vdd}
vref_sup vdd_ref 0 {vdd}
vpad vdd_pad 0 {vdd}
vbench vdd_bench 0 {vdd}

* PAD
* A small DC current into the pad moves the line input for the gain
ipad 0 pad dc 0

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
echo "stage1_dc_v = $&v(xrx_fir.line1)"
echo "stage2_dc_v = $&v(xrx_fir.line2)"
echo "stage3_dc_v = $&v(xrx_fir.line3)"
echo "stage4_dc_v = $&v(xrx_fir.line4)"
echo "stage5_dc_v = $&v(xrx_fir.line5)"
echo "line input $&v(xrx_fir.ls) V, pad $&v(pad) V, vin $&v(vin) V, vref $&v(vref) V"
let dc_error = (v(xrx_fir.line5) - v(line_dc)) * 1000
echo "line_dc_error_mv = $&dc_error"

* Gain from 0.4 mA either way, about 8 mV at the line input
alter ipad dc = 0.4m
op
let in_high = v(xrx_fir.ls)
let out_high = v(xrx_fir.line5)
set in_high = "$&in_high"
set out_high = "$&out_high"
alter ipad dc = -0.4m
op
let gain = abs((v(xrx_fir.line5) - $out_high) / (v(xrx_fir.ls) - $in_high))
echo "line_dc_gain = $&gain"
.endc

.end
