tx_sst output resistance, all segments on
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/tx_sst.spice
.include ../circuits/pad_esd.spice
.include ../circuits/rx_term.spice

* SUPPLIES
vtx vtx 0 {vdd}
vrx vrx 0 {vdd}

* STATIC INPUTS
vdin dins 0 dc {vdd}
rdin dins din 1k
vseg seg 0 {vdd}
vidle idle 0 0

xtx_sst din seg seg seg seg seg seg seg seg idle pad vtx 0 tx_sst
xpad_tx pad vtx 0 pad_esd

* The termination stands in for the line, so the driver sits at its real
* operating point. Its current is sensed so that it can be taken out.
vsense pad padt 0
xrx_term padt vrx 0 rx_term

* TEST CURRENT INTO THE PAD, 1 MA STEP
iinj 0 inj dc 0
vinj inj pad 0

.control
set num_threads=1

* DRIVING HIGH
dc iinj -0.5m 0.5m 1m
let idrv = i(vinj) - i(vsense)
let rout_high = (v(pad)[1] - v(pad)[0])/(idrv[1] - idrv[0])
echo "rout_high_ohm = $&rout_high"

* DRIVING LOW
alter vdin dc = 0
dc iinj -0.5m 0.5m 1m
let idrv = i(vinj) - i(vsense)
let rout_low = (v(pad)[1] - v(pad)[0])/(idrv[1] - idrv[0])
echo "rout_low_ohm = $&rout_low"
.endc
.end
