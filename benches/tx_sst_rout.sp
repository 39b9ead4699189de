tx_sst output resistance and idle balance at 10, 8 and 6 segments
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
vidle idles 0 dc 0
ridle idles idle 1k
vseg9 seg9 0 {vdd}
vseg8 seg8 0 {vdd}
vseg7 seg7 0 {vdd}
vseg6 seg6 0 {vdd}
vseg5 seg5 0 {vdd}
vseg4 seg4 0 {vdd}
vseg3 seg3 0 {vdd}
vseg2 seg2 0 {vdd}
vseg1 seg1 0 {vdd}
vseg0 seg0 0 {vdd}

xtx_sst din seg9 seg8 seg7 seg6 seg5 seg4 seg3 seg2 seg1 seg0 idle pad vtx 0 tx_sst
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
op
let supply = v(vtx)
set vsup = "$&supply"

* Pairs of segments go off from the top, 4 and 9 first, then 3 and 8. At each
* code the output resistance is taken driving high and low, and the idle level
* against mid-rail with the termination alone on the pad.
foreach segments 10 8 6
  if $segments = 8
    alter vseg4 dc = 0
    alter vseg9 dc = 0
  end
  if $segments = 6
    alter vseg3 dc = 0
    alter vseg8 dc = 0
  end

  alter vidle dc = 0
  alter vdin dc = $vsup
  dc iinj -0.5m 0.5m 1m
  let idrv = i(vinj) - i(vsense)
  let rout = (v(pad)[1] - v(pad)[0])/(idrv[1] - idrv[0])
  echo "rout_high_ohm_$segments = $&rout"

  alter vdin dc = 0
  dc iinj -0.5m 0.5m 1m
  let idrv = i(vinj) - i(vsense)
  let rout = (v(pad)[1] - v(pad)[0])/(idrv[1] - idrv[0])
  echo "rout_low_ohm_$segments = $&rout"

  alter vidle dc = $vsup
  dc iinj -0.5m 0.5m 1m
  let idrv = i(vinj) - i(vsense)
  let rout = (v(pad)[1] - v(pad)[0])/(idrv[1] - idrv[0])
  let offset = 1000*((v(pad)[0] + v(pad)[1])/2 - $vsup/2)
  echo "rout_idle_ohm_$segments = $&rout"
  echo "idle_offset_mv_$segments = $&offset"
end
.endc
.end
