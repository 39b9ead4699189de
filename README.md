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

The lane figures come from the clean-clone CI run of `signoff run signoff/lane.toml` on commit 95bf6d4 (later commits change only README, doc/ and rows of `signoff/pending` that the sign-off does not read), on the schematic netlists of every cell (no block is drawn yet). Both neighbour lines are driven by their own tx_sst on their own supply, each from a PRBS7 source of its own seed through a kit inverter, with kit MiM capacitors of 200 fF as their pads and rx_term at their far ends. Each corner's 128 compared bits come from two whole-lane runs side by side, each from reset with five settling words and 64 compared bits, the second following on from the first in the PRBS7 stream; the eye is the smaller of the two, energy and CPU time their mean. CPU time is ngspice's own count for the transient analysis of a window, divided by the simulated time. Block figures come from `signoff sim signoff/lane.toml DECK --corner CORNER` on the same netlists. The channel figures come from the channel model. Transient devices in ngspice are silent, so a short error-free run proves no error rate.

| figure | tt | ss | ff | source | run |
|---|---|---|---|---|---|
| PRBS7 bits compared | 128 | 128 | 128 | schematic | lane bench |
| bit errors | 0 | 0 | 0 | schematic | lane bench |
| line rate (Gb/s) | 2.000 | 2.000 | 2.000 | schematic | lane bench |
| eye at vin, height (mV) | 112.5 | 95.4 | 109.4 | schematic | lane bench |
| eye at vin, width (UI) | 0.91 | 0.92 | 0.87 | schematic | lane bench |
| energy (pJ/bit) | 20.6 | 16.1 | 26.2 | schematic | lane bench |
| CPU s a simulated ns, whole-lane window | 24.3 | 30.4 | 21.9 | schematic | lane bench |
| channel loss at 1 GHz (dB) | 7.21 | | | model | channel bench |
| channel pulse against FFT of S21 (% of peak) | 0.01 | | | model | channel bench |
| FIR boost at 1 GHz, lowest and highest code (dB) | -1.00, 12.7 | -1.34, 8.06 | -0.74, 18.6 | schematic | `fir_boost` |
| inter-tap delay at the nearest code (ps) | 509 | 505 | 493 | schematic | `fir_boost` |
| delay line DC gain | 0.998 | 0.832 | 1.159 | schematic | `fir_dc` |
| interpolator largest step (ps), backward steps | 17.4, 0 | 16.9, 0 | 19.5, 0 | schematic | `pi_steps` (30 ps edges) |
| slicer trim range (mV) | -63 to +59 | -74 to +68 | -61 to +56 | schematic | `slicer_trim` |
| slicer clock to q, 5 mV input (ps) | 296 | 382 | 226 | schematic | `slicer_trim` |
| final mux setup and hold margin (ps) | 247, 228 | 164, 310 | 307, 176 | schematic | `tx_ser_margin` |
| SST output resistance (ohm) | 50.2 | 59.9 to 61.1 | 41.4 to 42.2 | schematic | `tx_sst_rout` |
| deserialiser clk250 to data, margin to capture (ps) | 231, 1876 | 320, 1806 | 167, 1911 | schematic | `deser_timing` |

The codes of the lane runs came from a short search on block runs at each corner (two data-path runs across the weight code with quiet neighbours and four interpolator runs), not from the training logic, which is not built yet. They were `dly=8 wt=6 thr=15 code=36 trim=16,16,16,16` at tt, `dly=8 wt=3 thr=10 code=39 trim=16,16,16,16` at ss and `dly=8 wt=3 thr=15 code=36 trim=16,16,16,16` at ff. At ss the search's wt 6 run had a closed eye at vin, with the mean of vin 91 mV above vref with data (`fir_data_offset` in `signoff/pending`).

Energy at tt by block (pJ/bit): tx_ser 0.39, tx_sst 4.05, pad_tx 0.00, pad_rx 0.00, rx_term 8.10, rx_fir 4.11, rx_ref 1.22, slicers 0.33, rx_pi 1.57, rx_clkbuf 0.21, rx_deser 0.58.

The windows with driven neighbours run with a 10 aF capacitor from every node to ground (ngspice's cshunt), without which one ss window stopped with a time step too small; on a 12 ns tt window it moved clock edges by at most 0.9 ps and vin by 2.8 mV. With quiet neighbours (the clean-clone CI run on commit 34897e4) the eyes were 115.2, 97.4 and 111.5 mV and 0.91, 0.94 and 0.88 UI at tt, ss and ff, at 18.2, 29.0 and 17.0 CPU s a simulated ns.

What is not built or not met is listed in `signoff/pending`: the model and training, the logic and its flow, the fir, pi and slicer benches of the locked rows, the layout of rx_fir and the extracted lane, the four planted faults, and the figures above that miss their block budget. Sign-off ends `SIGNOFF OPEN` until they are done.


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

The eye at vin at tt (`doc/eye_tt.png`, the first window's 64 bits) is drawn by `python3 lane/plot_eye.py RUN doc/eye_tt.png` from the `lane0` run folder of the tt lane in the clean-clone CI run.
