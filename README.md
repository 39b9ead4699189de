# backtap-link

backtap-link is die-to-die transmit and receive IP on SKY130. One single-ended
lane carries 2 Gb/s, half rate, beside a forwarded 1 GHz clock, at 1.8 V ±5%
from -40 °C to 125 °C, for chiplets that exchange 16-bit words at 125 MHz over
a 40 mm organic-package route. The receiver equalises with a two-tap
transversal FIR whose second tap sits at the back of a five-stage active delay
line (the back tap). Every block of the data path and the clock path is a
hand-written SPICE subcircuit of kit devices, sized from gm/ID and delay tables
tabulated from the kit.

```
 tx_core (logic)     tx_ser                   tx_sst         pad_esd   channel (3 coupled lines, 40 mm)   pad_esd, rx_term
 PRBS7 words --8b@250M--> latch/mux 8:4:2 --> retimed 2:1 @1G --> 8 SST segments --> == victim == --> far pad (50 ohm to vdd/2)
               <-- clk250, clk125 -- dividers <-- clk1g                        neighbours on both sides          |
                                                                                                                  v
   rx_fir: level shift --> main tap ------------------------------------------+--> sum resistor --> vin (inverted)
           level shift --> 5 degenerated stages (dly[3:0] caps) --> back tap (wt[3:0]) --+
   rx_ref: quarter-scale replica --> vref, and vref - thr[5:0] x 4 mV --> vthr
   rx_slicer x4: data and error, even and odd, 5-bit trim each
   rx_pi: ck_i ck_q ck_ib ck_qb --> 8 phases --> octant select, 8-unit interpolator --> rx_clkbuf --> clk_even, clk_odd
   rx_deser: four 1:4 chains --> dq[7:0], eq[7:0] @250 MHz, clk250, clk125 --> rx_core (logic)
```

## Results

RESULTS_TABLE

## What is needed

| tool | use |
|---|---|
| ngspice 45 | every simulation (one thread a run) |
| SKY130 under `$PDK_ROOT` | models from `libs.tech/combined` |
| `signoff` | the project's sign-off command; `signoff run signoff/lane.toml` judges every locked row |
| Python 3.11 with numpy, scipy, scikit-rf, matplotlib, pytest | lane and channel benches, kit tables, tests (`requirements.txt`) |

Only a run whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means every failing item is listed in `signoff/pending`, which CI prints.
cocotb is not installed yet, because the training bench it serves is not built.

## Commands

| command | what it does |
|---|---|
| `make lane` | the lane bench at `CORNER=tt` (or `ss`, `ff`): finds the codes, runs the whole transistor lane, prints bits compared, errors, the slicer-input eye and energy per bit |
| `make test` | unit tests of the measurement, channel and kit-table code |
| `make channel` | the channel bench (loss at 1 GHz, ngspice pulse against the FFT of S21) |
| `make review` | the design-review decks at `CORNER` |
| `make kit` | regenerates the gm/ID, FO4 and stage-delay tables in `kit/` |
| `make channel-netlist` | regenerates `channel/channel_40mm.spice` |
| `make signoff` | the whole sign-off run, as CI does it |

`make lane` and `make test` install the Python packages on a fresh machine.

## Layout of the repository

| folder | contents |
|---|---|
| `circuits/` | one SPICE subcircuit a cell, private sub-cells beside it |
| `benches/` | plain ngspice decks of single blocks |
| `lane/` | the lane bench (deck generator, code search, eye, error and energy measurement) |
| `channel/` | the channel generator, its netlist and its bench |
| `kit/`, `tools/` | kit tables and their generator |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, design notes, plots |
| `tests/` | unit tests, with inputs in `tests/cases/` |
