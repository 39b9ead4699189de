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

The lane trains itself. At each corner the lane bench characterises the blocks (far-pad pulse, the equaliser's response at all 256 delay and weight codes, the interpolator's delay at every code, the slicers' trip points and trim law, the threshold ladder), builds the bit-by-bit model from them, runs the training logic (`rtl/`) in cocotb around the model from reset, and then runs the whole transistor lane with the codes that the logic chose. Both neighbour lines are driven by their own tx_sst on their own supply, with kit MiM capacitors of 200 fF as their pads and rx_term at their far ends. Each corner's 128 compared bits come from two whole-lane runs side by side, each from reset with three settling words and 64 compared bits, the second following on from the first in the PRBS7 stream. The eye is taken over all 128 bits on one time grid, its height as twice the smaller of the ones' and zeros' margins against vref at the best phase. CPU time a simulated ns is ngspice's own count for the transient analysis of a window. Transient devices in ngspice are silent, so a short error-free run proves no error rate.

The lane, model, fir, slicer and logic figures below come from the clean-clone CI run of `signoff run signoff/lane.toml` on commit 3ffa77c, on the schematic netlists of every cell (no block is drawn yet), or from the model built from them. The slicer figures are the worst of four mismatch samples a corner, the sign-off tool's own. The review-deck figures come from `signoff sim signoff/lane.toml DECK --corner CORNER` on the same cells, and the channel figures from the channel model.

| figure | tt | ss | ff | source | run |
|---|---|---|---|---|---|
| trained codes (dly, wt, thr, code, trims) | 3, 5, 15, 8, 18 | 0, 5, 17, 9, 17 | 6, 5, 14, 40, 19 | model and logic | lane bench |
| PRBS7 bits compared, bit offset | 128, 10 | 128, 4 | 128, 11 | schematic | lane bench |
| bit errors | 0 | 0 | 0 | schematic | lane bench |
| line rate (Gb/s) | 2.000 | 2.000 | 2.000 | schematic | lane bench |
| eye at vin about vref, height (mV) | 111.9 | 111.9 | 102.2 | schematic | lane bench |
| eye opening, offset from vref (mV) | 114.6, -1.4 | 112.4, +0.2 | 105.7, +1.7 | schematic | lane bench |
| eye at vin, width (UI) | 0.92 | 0.95 | 0.84 | schematic | lane bench |
| model eye, height (mV) and width (UI) | 120.3, 0.974 | 122.5, 0.958 | 109.7, 0.950 | model | lane bench |
| model against lane, height and width (%) | 7.6, 5.9 | 9.5, 0.8 | 7.3, 13.1 | model, schematic | lane bench |
| sampling phase from the eye's best, model and lane (ps) | +3, -2 | +32, -4 | -3, +27 | model, schematic | lane bench |
| error slicers: samples beyond the 38 mV guard, mismatches | 64 zeros, 0 | 64 zeros, 0 | 64 zeros, 0 | schematic | lane bench |
| energy (pJ/bit) | 19.56 | 15.80 | 24.38 | schematic | lane bench |
| CPU s a simulated ns, whole-lane window | 27.4 | 28.2 | 20.8 | schematic | lane bench |
| lane bench CPU s (characterisation and windows) | 3,165 | 3,285 | 3,000 | schematic | lane bench |
| training done, word clocks from reset | 1, 194,568 | 1, 194,568 | 1, 194,568 | model and logic | model bench |
| horizontal margin at an estimated 1e-12 (UI) | 0.84 | 0.82 | 0.81 | model (estimate) | model bench |
| model bench CPU s | 500 | 498 | 699 | schematic | model bench |
| logic bench: failures, fail status flagged, unknown outputs after reset | 0, 1, 0 | | | logic | logic bench (23 cases) |
| FIR boost at 1 GHz, lowest and highest code (dB) | -0.97, 13.79 | -1.31, 10.52 | -0.71, 14.19 | schematic | fir bench |
| inter-tap delay at the trimmed code (ps) | 507 (code 7) | 495 (code 2) | 503 (code 12) | schematic | fir bench |
| eye centre against vref with PRBS7, worst of 16 wt codes (mV) | 1.88 | 3.39 | 3.35 | schematic | fir bench |
| vin drift from 20 ns to 1 us of equal bits (% of the eye) | 0.0005 | 0.0008 | 0.0003 | schematic | fir bench |
| delay line DC gain | 1.040 | 0.966 | 1.031 | schematic | `fir_dc` |
| slicer offset after trim, worst of four slicers and four samples (mV) | 2.58 | 2.58 | 3.52 | schematic | slicer bench |
| slicer trim step (mV) | 3.06 to 3.19 | 2.82 to 2.98 | 3.47 to 3.63 | schematic | slicer bench |
| SST output resistance at the corner's code, high and low (ohm) | 50.3, 50.3 (8 segments) | 47.7, 48.9 (10) | 56.9, 55.3 (6) | schematic | `tx_sst_rout` |
| final mux setup and hold margin (ps) | 269, 199 | 202, 285 | 320, 146 | schematic | `tx_ser_margin` |
| deserialiser clk250 to data, margin to capture (ps) | 139, 1939 | 161, 1929 | 118, 1940 | schematic | `deser_timing` |
| interpolator largest step (ps), backward steps, static codes | 17.4, 0 | 16.9, 0 | 19.5, 0 | schematic | `pi_steps` (30 ps edges) |
| channel loss at 1 GHz (dB) | 7.21 | | | model | channel bench |
| channel pulse against FFT of S21 (% of peak) | 0.01 | | | model | channel bench |

Energy at tt by block (pJ/bit): tx_ser 0.33, tx_sst 4.08, pads 0.00, rx_term 8.02, rx_fir 3.53, rx_ref 1.08, slicers 0.38, rx_pi 1.56, rx_clkbuf 0.21, rx_deser 0.38.

The error slicers are checked against vin and vthr at the sampling instants, outside a 38 mV guard (the residual offset after trim and the kickback through rx_fir's output resistance). Sign-sign adaptation puts vthr among the ones, and every one lay within the guard at every corner, so their ones' side is unchecked and listed (`lane_error_slicer_ones`).

The lane's rx_pi still takes a binary code, and the pi rows wait for the retimed interpolator, which was tried and still steps backwards (`pi_bench` in `signoff/pending`). The equaliser's and the interpolator's delay tables in the model come from block runs of the same cells. The windows with driven neighbours run with a 10 aF capacitor from every node to ground (ngspice's cshunt), without which one ss window stopped with a time step too small; on a 12 ns tt window it moved clock edges by at most 0.9 ps and vin by 2.8 mV. The fir bench's PRBS7 and drift runs use Gear integration, because the trapezoidal rule rang at tt (20 Newton iterations a point); vin moved by 0.06 mV on average.

What is not built or not met is listed in `signoff/pending`: the interpolator's retimed code and its live-step bench, the logic's flow, the layout of rx_fir and the extracted lane, three of the four planted faults, the crossed corners, and the figures that miss their budget (among them the lane's and the model bench's CPU time). Sign-off ends `SIGNOFF OPEN` until they are done.


## What is needed

| tool | use |
|---|---|
| ngspice 45 | every simulation (one thread a run) |
| SKY130 under `$PDK_ROOT` | models from `libs.tech/combined` |
| `signoff` | the project's sign-off command; `signoff run signoff/lane.toml` judges every locked row |
| Python 3.11 with numpy, scipy, scikit-rf, matplotlib, pytest, cocotb 2.x | lane, model, fir and channel benches, the logic's benches, kit tables, tests (`requirements.txt`) |
| Icarus Verilog 13 | the logic bench, the training run and the reset test |
| Yosys with `read_slang` | the logic's synthesis test (no latch inferred) |

Only a run whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means every failing item is listed in `signoff/pending`, which CI prints.

## Commands

| command | what it does |
|---|---|
| `make lane` | the lane bench at `CORNER=tt` (or `ss`, `ff`): characterises the blocks, trains the logic on the model, runs the whole transistor lane on the trained codes, prints bits compared, errors, the slicer-input eye, energy per bit and the model's eye beside the lane's |
| `make train` | the model bench at `CORNER`: characterises the blocks, builds the model, trains the logic on it in cocotb, prints the chosen codes, the word clocks taken and the estimated horizontal margin |
| `make fir` | the fir bench at `CORNER`, then boost per weight code and delay per trim code |
| `make logic` | the self-checking logic bench (23 cases around the model) and the Icarus reset test |
| `make model-case` | regenerates `tests/cases/model_tt.json`, the tt parameters for the model's tests |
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
| `benches/` | plain ngspice decks of single blocks, the fir bench and the slicer bench |
| `lane/` | the lane bench (deck generator, training on the model, eye, error and energy measurement) |
| `model/` | the bit-by-bit model, its characterisation from block runs, eye and bathtub (`doc/model.md`) |
| `rtl/` | tx_core, rx_core, the PRBS7 checker and lane_logic in SystemVerilog |
| `logic/` | the cocotb harness around the model, the training run, the logic bench and the reset test |
| `channel/` | the channel generator, its netlist and its bench |
| `kit/`, `tools/` | kit tables and their generator |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, design notes, plots |
| `tests/` | unit tests, with inputs in `tests/cases/` and the planted faults in `tests/faults/` |

Plots in `doc/`: the eye at vin at tt (`eye_tt.png`, the first window's 64 bits, drawn by `python3 lane/plot_eye.py RUN doc/eye_tt.png` from the `lane0` folder of the tt lane bench of a `signoff sim` run on commit f14d938, whose windows had three settling words; its title gives the eye over both windows of that run), the training trace at tt (`training_trace.png`, code, thr and sweep margin against word clocks, drawn by `logic/plot_trace.py` from `logic/train.py --trace` on the parameters that the same tt lane bench characterised), the model's bathtub at tt (`bathtub_tt.png`, from `tests/cases/model_tt.json`, characterised before the equaliser's line_dc revision) and the channel's loss (`channel_loss.png`).
