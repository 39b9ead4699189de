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
   rx_ref: replica (line at full size) --> vref, line_dc; vthr = vref - thr[5:0] x 4 mV, taken from vref
   rx_slicer x4: data and error, even and odd, 5-bit trim each
   rx_pi: ck_i ck_q ck_ib ck_qb --> 8 phases --> octant select, 8-unit interpolator --> rx_clkbuf --> clk_even, clk_odd
          Gray code[5:0] --> two register ranks on its own clock, preset by rst --> steering lines
   rx_deser: four 1:4 chains --> dq[7:0], eq[7:0] @250 MHz, clk250, clk125 --> rx_core (logic)
```

## Results

The lane trains itself. At each corner the lane bench characterises the blocks (far-pad pulse, the equaliser's response at all 256 delay and weight codes, the interpolator's delay at every code, the slicers' trip points and trim law, the threshold ladder), builds the bit-by-bit model from them, runs the training logic (`rtl/`) in cocotb around the model from reset, and then runs the whole transistor lane with the codes that the logic chose. Both neighbour lines are driven by their own tx_sst on their own supply, with kit MiM capacitors of 200 fF as their pads and rx_term at their far ends. Each corner's 128 compared bits come from one whole-lane run from reset, with four settling words before them. The eye is taken over all 128 bits on one time grid, its height as twice the smaller of the ones' and zeros' margins against vref at the best phase. CPU time a simulated ns is ngspice's own count for the transient analysis of a window. Transient devices in ngspice are silent, so a short error-free run proves no error rate.

rx_fir is drawn (`layout/rx_fir.tcl`) and every bench that holds it simulates its extracted netlist, capacitance only, with parallel devices merged. The other blocks are schematic netlists. The figures below come from the clean-clone CI run on commit 8695ee2 (`.ci/run` with a copy of the shared folder beside it, on a quiet machine) unless the row names another run. Its equaliser, interpolator, transmitter and deserialiser cells are those of the run on 7d3eb1e, and its fir and pi figures are that run's. The slicer bench now reads every slicer on ramps in one transient a sample, rx_core is pipelined for the cold slow library, and the model bench reads the lane bench's characterisation of its corner, so the slicer, logic, lane and CPU figures moved. CPU times depend on the host and on what runs beside a bench, and the stock flow runs beside the benches from the start. The slicer figures are the worst of four mismatch samples a corner, the sign-off tool's own. The review-deck figures come from `signoff sim signoff/lane.toml DECK --corner CORNER` on the schematic, and the channel figures from the channel model.

| figure | tt | ss | ff | source | run |
|---|---|---|---|---|---|
| trained codes (dly, wt, thr, code, trims) | 5, 5, 16, 37, 16 | 3, 6, 18, 5, 16 | 11, 4, 15, 6, 16 | model and logic | lane bench |
| PRBS7 bits compared | 128 | 128 | 128 | extracted rx_fir | lane bench |
| bit errors | 0 | 0 | 0 | extracted rx_fir | lane bench |
| line rate (Gb/s) | 2.000 | 2.000 | 2.000 | extracted rx_fir | lane bench |
| eye at vin about vref, height (mV) | 117.3 | 114.8 | 108.4 | extracted rx_fir | lane bench |
| eye opening, offset from vref (mV) | 120.1, +1.4 | 114.8, -0.0 | 111.0, +1.3 | extracted rx_fir | lane bench |
| eye at vin, width (UI) | 0.98 | 0.96 | 0.96 | extracted rx_fir | lane bench |
| model eye, height (mV) and width (UI) | 122.8, 0.970 | 121.4, 0.930 | 112.7, 0.948 | model | lane bench |
| model against lane, height and width (%) | 4.7, 1.0 | 5.7, 3.1 | 4.0, 1.3 | model, extracted rx_fir | lane bench |
| sampling phase from the eye's best, model and lane (ps) | +7, +11 | +0, +9 | +32, +15 | model, extracted rx_fir | lane bench |
| error slicers: samples beyond the 38 mV guard, mismatches | 64 zeros, 0 | 64 zeros, 0 | 64 zeros, 0 | extracted rx_fir | lane bench |
| energy (pJ/bit) | 21.55 | 17.32 | 26.98 | extracted rx_fir | lane bench |
| CPU s a simulated ns, whole-lane window | 8.27 | 8.43 | 7.98 | extracted rx_fir | lane bench |
| lane bench CPU s (characterisation and window) | 1,193 | 1,141 | 1,288 | extracted rx_fir | lane bench |
| training done, word clocks from reset | 1, 194,569 | 1, 194,569 | 1, 194,569 | model and logic | lane bench |
| interpolator largest settled code step (ps), backward code steps, live through the wrap | 17.29, 0 | 16.50, 0 | 18.25, 0 | schematic | pi bench (30 ps clock edges at ff) |
| interpolator largest live step, fall-back in the cycle after a step (ps), rx_pi power (mW) | 28.71, 2.99, 4.09 | 21.42, 5.43, 3.26 | 20.06, 1.80, 5.28 | schematic | pi bench |
| pi bench CPU s | 1,143 | 1,111 | 1,187 | schematic | pi bench |
| horizontal margin at an estimated 1e-12 (UI) | 0.826 | 0.778 | 0.804 | model (estimate) | model bench |
| model bench CPU s (characterisation read from the lane bench) | 0 | 0 | 0 | extracted rx_fir | model bench |
| logic bench: failures, fail status flagged, unknown outputs after reset | 0, 1, 0 | | | logic | logic bench (27 cases, 588 CPU s) |
| stock flow: route violations; setup and hold slack at ss_100C_1v60, ss_n40C_1v60 and ff_n40C_1v95 (ns) | 0; 0.354, 0.379; -0.134, 0.416; 1.302, 0.081 | | | logic (routed, Liberty) | flow bench (`flow/run.sh`: 1,755 CPU s, with the word-tick proof on both netlists) |
| FIR boost at 1 GHz, lowest and highest code (dB) | -1.12, 13.25 | -1.48, 9.89 | -0.84, 13.90 | extracted rx_fir | fir bench |
| inter-tap delay as pulse-peak shift at the trimmed code (ps) | 500.1 (code 7) | 499.0 (code 2) | 493.3 (code 12) | extracted rx_fir | fir bench |
| inter-tap delay, rx_fir alone (ps) | 505.0 (code 7) | 503.3 (code 2) | 498.4 (code 12) | extracted rx_fir | fir_cell bench of `signoff run signoff/rx_fir.toml` |
| eye centre against vref with PRBS7, worst of 16 wt codes (mV) | 1.80 | 3.15 | 3.27 | extracted rx_fir | fir bench |
| vin - vref spread over the 16 wt codes, idle pad, worst of four mismatch samples (mV) | 10.27 | 8.59 | 11.29 | extracted rx_fir | fir bench |
| vin drift from 20 ns to 1 us of equal bits (% of the eye) | 0 | 0.000008 | 0 | extracted rx_fir | fir bench |
| slicer offset after trim, worst of four slicers and four samples (mV) | 6.72 | 5.52 | 7.18 | extracted rx_fir | slicer bench |
| slicer offset before trim, worst (mV) | 26.5 | 27.7 | 26.4 | extracted rx_fir | slicer bench |
| slicer trim step and reach from code 16 (mV), vthr - vref at thr 0 (mV) | 7.07 to 7.20, 91.5 to 94.4, 0 | 6.07 to 6.18, 80.9 to 81.6, -0.01 to 0 | 8.61 to 8.72, 108.8 to 112.4, 0 | extracted rx_fir | slicer bench |
| delay line DC gain | 1.040 | 0.966 | 1.031 | schematic | `fir_dc` |
| SST output resistance at the corner's code, high and low (ohm) | 50.3, 50.3 (8 segments) | 47.7, 48.9 (10) | 56.9, 55.3 (6) | schematic | `tx_sst_rout` |
| final mux setup and hold margin (ps) | 269, 199 | 202, 285 | 320, 146 | schematic | `tx_ser_margin` |
| deserialiser clk250 to data, margin to capture (ps) | 139, 1939 | 161, 1929 | 118, 1940 | schematic | `deser_timing` |
| channel loss at 1 GHz (dB) | 7.21 | | | model | channel bench |
| channel pulse against FFT of S21 (% of peak) | 0.01 | | | model | channel bench |

The drawn rx_fir is 203.5 by 80.9 um (16,460 um²) and carries 894.6 fF of extracted wiring (`signoff run signoff/rx_fir.toml` in the CI run on df69858, DRC clean in Magic and the kit's KLayout deck, LVS matched). Its schematic lost its estimated wire loads, which LVS refuses as ideal capacitors, so a `--schematic` run now simulates rx_fir with no wiring at all. Side by side, schematic and extracted:

| figure | schematic, tt | extracted, tt | schematic, ss | extracted, ss | schematic, ff | extracted, ff |
|---|---|---|---|---|---|---|
| FIR boost, lowest and highest code (dB) | -0.60, 14.31 | -1.12, 13.25 | -0.80, 11.28 | -1.48, 9.89 | -0.44, 14.47 | -0.84, 13.90 |
| pulse-peak shift at the code nearest 500 ps (ps) | 497.3 (code 12) | 500.1 (code 7) | 493.4 (code 7) | 499.0 (code 2) | 455.3 (code 15) | 493.3 (code 12) |
| vin - vref spread over the wt codes, four samples (mV) | 6.27 | 10.27 | 5.55 | 8.59 | 6.70 | 11.29 |
| ss lane: codes (dly, wt, thr, code) | | | 6, 5, 18, 4 | 2, 6, 18, 5 | | |
| ss lane: bits, errors, eye height (mV) and width (UI) | | | 128, 0, 119.95, 0.96 | 128, 0, 113.75, 0.95 | | |
| ss lane: energy (pJ/bit) | | | 17.28 | 17.28 | | |

The schematic columns come from `signoff sim signoff/lane.toml fir --corner C --schematic` on commit 995c4de and `signoff sim signoff/lane.toml lane --corner ss --schematic` on commit 192364a (the same cells as the CI run's, the schematic fir bench at 205 to 276 CPU s a corner), and the extracted columns from the CI run on df69858, whose block figures equal those of the run on e2b5d21. The schematic ss lane ran the logic as it was before its pipelining. Without wiring the line is fast, so ff reaches only 455.3 ps at its last code; with it, every corner trims near the middle of its range. The sum-node pole of the extracted block is 1.56 GHz at ss against 1.6 GHz (`fir_sum_pole`).

Energy at tt by block (pJ/bit, the CI run on 8695ee2): tx_ser 0.33, tx_sst 4.10, pads 0.00, rx_term 7.98, rx_fir 3.53, rx_ref 2.53, slicers 0.46, rx_pi 2.02, rx_clkbuf 0.22, rx_deser 0.39. The 20 pJ/bit stretch at tt is missed by 1.55 pJ/bit. The termination and the SST driver take 12.08 pJ/bit at the far-pad swing, and the attempts on the receiver's blocks are in the design notes (`energy_stretch_tt`).

The error slicers are checked against vin and vthr at the sampling instants, outside a 38 mV guard (the residual offset after trim and the kickback through rx_fir's output resistance). Sign-sign adaptation puts vthr among the ones, and every one lay within the guard at every corner, so their ones' side is unchecked and listed (`lane_error_slicer_ones`). The slicers' kickback pulls vin down by 40 to 50 mV after each decision. vref and vthr sit behind an impedance fitted to vin's own, so they are kicked alike and the trip points move by -4.1 to +4.9 mV (slicer bench); the ff eye at vin against vref is 0.93 UI, where it was 0.81 UI with a stiff vref.

rx_pi takes the logic's Gray code and registers it twice on its own clock. rx_core's reset holds the register clock low and presets both ranks to code 0, so the interpolator makes a clock from the first forwarded edges after power-up, and no deck gives rx_pi a start state (`pi_power_up` ramps the supply from 0 at codes 0 and 42). The pi bench steps the code through all 64 codes and the wrap in both directions, with the changing bit 300 ps late, on rx_pi and rx_clkbuf loaded by the four slicers and the deserialiser's clock inputs. The sweep up holds each code six or seven periods and extrapolates each code's settled edge, which gives the step row; it runs as two runs of 32 codes side by side, each from reset, with one decay time fitted to both. The sweep down steps every 1.2 ns. Both are judged live, each code step by every clock edge from the old code's edge to the new code's, so a glitch in the cycle after an update counts. The forwarded clocks idle at mid-supply until they start, so that the interpolator's coupling capacitors start settled. The windows with driven neighbours run with a 10 aF capacitor from every node to ground (ngspice's cshunt), without which one ss window stopped with a time step too small; on a 12 ns tt window it moved clock edges by at most 0.9 ps and vin by 2.8 mV. pad_esd uses the kit's ESD diode devices, because the plain junction diodes' nano-ohm series resistance tripled the Newton iterations of every deck with a pad.

What is not built or not met is listed in `signoff/pending`: the interpolator's live steps with mismatch (three attempts, Interpolator and clock buffers in the design notes), the logic's setup at the cold slow library, the energy stretch at tt (its attempts are in the design notes), and the figures that miss their budget, among them the CI's time and CPU, the pi and logic benches' CPU time and the sum-node pole. The flow now times the logic at ss_100C_1v60, ss_n40C_1v60 and ff_n40C_1v95, and its slow setup row, which takes the worse ss library, misses by 0.134 ns at the cold one, so the lane's sign-off in the CI run on 8695ee2 ended `SIGNOFF OPEN` with that row on the pending list (`lane:spec:flow_setup_slow`) and every other row met, and rx_fir's ended `SIGNOFF PASS`. Four planted faults, two in the circuits, one in the logic and one in the layout, are caught there (`tests/faults/`). The release checks (`signoff run CONFIG --release`) of 8695ee2, run outside CI, ended `SIGNOFF PASS` for rx_fir and `SIGNOFF FAIL` for the lane, whose 27 other rows and both faults passed, because a release admits no open row and `flow_setup_slow` is open. The CI run printed 1,884 s of wall time, 12,894 CPU s and a peak of 16.27 GB, with its CPU by bench (CI cost by bench in the design notes). The lane and model benches share one characterisation a corner, the first of them to reach the corner making it under a lock in build/characterised. The whole-lane windows and the characterisation's AC runs find their operating points by source stepping.

### Crossed corners

The blocks' shortest decks were run again, outside CI, at the four crossings that the specification's ranges allow and the locked corners do not cover, from a scratch configuration with those four corners (the kit's res_high__cap_high and res_low__cap_low passive files). The transmitter, serialiser and deserialiser decks ran on the cells of commit a73f354, which this tree keeps; the decks that hold rx_slicer (`fir_dc`, `fir_swing`, `fir_boost`, `slicer_trim`, `pi_power_up`) and the slicer, pi and lane benches ran on commit 935cd1f, whose equaliser figures are the same as a73f354's. The equaliser decks simulated the extracted rx_fir and the others the schematic. Every run's operating point lay within the rails and no log showed an error or a truncated run.

| crossing | transistors | passives | supply | temperature |
|---|---|---|---|---|
| slow and cold | ss | high | 1.71 V | -40 °C |
| fast and hot at low supply | ff | low | 1.71 V | 125 °C |
| slow transistors, low passives | ss | low | 1.71 V | 125 °C |
| fast transistors, high passives | ff | high | 1.89 V | -40 °C |

| figure | slow and cold | fast and hot, low supply | ss, low passives | ff, high passives | source | run |
|---|---|---|---|---|---|---|
| SST output resistance, high and low (ohm), segments nearest 50 ohm | 45.3, 44.0 (10) | 46.4, 46.8 (8) | 50.0, 46.5 (8) | 51.2, 54.5 (8) | schematic | `tx_sst_rout` |
| transmit path errors in 32 bits, pad delay (ps) | 0, 816.3 | 0, 602.3 | 0, 811.5 | 0, 496.1 | schematic | `tx_path` (10 segments below 1.75 V, 6 above 1.85 V) |
| delay line DC gain | 1.126 | 0.819 | 0.833 | 1.157 | extracted rx_fir | `fir_dc` |
| one and zero levels at wt 15 (mV), asymmetry (%) | 21.8, 39.4, 57.4 | 47.8, 41.8, 13.4 | 42.7, 49.1, 14.0 | 32.7, 20.1, 47.5 | extracted rx_fir | `fir_swing` |
| FIR boost, lowest and highest code (dB) | -1.27, 15.63 | -1.01, 8.55 | -1.00, 8.24 | -1.30, 16.88 | extracted rx_fir | `fir_boost` |
| final mux setup and hold margin (ps) | 194.1, 254.7 | 281.6, 190.2 | 201.7, 285.3 | 320.5, 146.2 | schematic | `tx_ser_margin` |
| deserialiser word errors, clk250 to data, margin to capture (ps) | 0, 198.1, 1924.3 | 0, 121.1, 1943.1 | 0, 161.1, 1928.7 | 0, 117.9, 1940.2 | schematic | `deser_timing` |
| clk_even after reset release with early and late clocks (ns), at codes 0 and 42 | 3.95, 1.95 | 1.77, 0.58 | 2.01, 0.10 | 2.68, 0.68 | schematic | `pi_power_up` (supply ramped from 0, no start state) |
| slicer trim step (mV), trip at codes 0 and 31 (mV) | 4.60, -73.6 and 68.8 | 6.53, -104.6 and 97.8 | 5.72, -91.7 and 85.6 | 6.56, -105.1 and 98.2 | schematic | `slicer_trim` |
| slicer offset before and after trim (mV), four samples | 18.5 to 25.0, 2.98 to 5.24 | 17.0 to 25.4, 1.43 to 6.09 | not run | not run | schematic | slicer bench (`--samples 4`) |
| slicer trim step and reach in the samples (mV) | 4.98 to 5.08, 67.3 to 68.3 | 7.08 to 7.20, 93.4 to 94.9 | not run | not run | schematic | slicer bench |
| interpolator largest settled step (ps), backward code steps, largest live step (ps) | 16.94, 0, 21.38 | not run | not run | not run | schematic | pi bench (1,231 CPU s, machine shared with CI) |
| lane: trained dly, wt, thr, code, trims | 2, 5, 20, 3, 15 15 15 15 | 8, 6, 15, 8, 16 16 16 16 | not run | not run | model | lane bench |
| lane: bits, errors, eye height (mV) and width (UI), energy (pJ/bit) | 128, 0, 114.5, 0.97, 17.67 | 128, 0, 91.6, 0.97, 20.81 | not run | not run | transistor lane, extracted rx_fir | lane bench (954 and 1,095 CPU s) |

The transmit path and the deserialiser make no error at any crossing, the final mux keeps over 100 ps of setup and hold, a seg code within 50 ohm ± 15% exists at each (8 segments), rx_pi's clock starts within 4 ns of reset release at codes 0 and 42 at every crossing, and the equaliser's boost span is met. The slicer trim reaches at least 67.3 mV from code 16 at slow and cold and steps by at most 6.56 mV at the crossings, and every mismatch sample calibrates there. The lane bench trained on the model and carried the transistor lane with 0 errors at slow and cold (ss, high passives, 1.71 V, -40 °C) and at fast and hot at low supply (ff, low passives, 1.71 V, 125 °C), each a `signoff sim signoff/lane.toml lane` run with `--at temp` and `--at vdd`. The `fir_boost` deck no longer prints the inter-tap delay, and the fir bench was not run at the crossings; the slicer and lane benches were not run at the two crossings of mixed passives. One result misses, listed in `signoff/pending`:

- The delay line's DC gain leaves 1 ± 15% at three crossings, because 1/gm is still about a third of each stage's source impedance and temperature and the resistor corner move that share (`fir_line_gain_crossed`, `fir_swing_crossed`). The two crossed lanes trained away from wt 15 and kept eyes of 114.5 and 91.6 mV, so neither lost its eye by it.

The driver's segment code (seg) is a transmit register set by the host, and nothing in the IP chooses it because no impedance calibration is built (`tx_seg_calibration`). The lane bench takes it from a table by corner, chosen with the driver's output-resistance deck (`tx_sst_rout`) at that corner: 8 segments at tt, 10 at ss and 6 at ff.

## What is needed

| tool | use |
|---|---|
| ngspice 45 | every simulation (one thread a run) |
| SKY130 under `$PDK_ROOT` | models from `libs.tech/combined` |
| `signoff` | the project's sign-off command; `signoff run signoff/lane.toml` judges the lane's locked rows and `signoff run signoff/rx_fir.toml` the drawn equaliser's |
| Python 3.11 with numpy, scipy, scikit-rf, matplotlib, pytest, cocotb 2.x | lane, model, fir and channel benches, the logic's benches, kit tables, tests (`requirements.txt`) |
| Icarus Verilog 13 | the logic bench, the training run and the reset test |
| Yosys with `read_slang` | the logic's synthesis test (no latch inferred) |
| OpenROAD-flow-scripts at `$FLOW_HOME` (sky130hd) | the logic's stock flow (`flow/run.sh`) |
| Magic and netgen | drawing rx_fir from `layout/rx_fir.tcl`, its DRC, LVS and extraction (through `signoff`) |
| KLayout's Python module (`$PYTHON_EXE`) | the layout plot |

Only a run whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means every failing item is listed in `signoff/pending`, which CI prints.

## Commands

| command | what it does |
|---|---|
| `make lane` | the lane bench at `CORNER=tt` (or `ss`, `ff`): characterises the blocks, trains the logic on the model, runs the whole transistor lane on the trained codes, prints bits compared, errors, the slicer-input eye, energy per bit and the model's eye beside the lane's |
| `make train` | the model bench at `CORNER`: characterises the blocks, builds the model, trains the logic on it in cocotb, prints the chosen codes, the word clocks taken and the estimated horizontal margin |
| `make fir` | the fir bench at `CORNER`, then boost per weight code and delay per trim code |
| `make pi` | the pi bench at `CORNER`: the interpolator stepped live through every code and the wrap in both directions |
| `make logic` | the self-checking logic bench (26 cases around the model) and the Icarus reset test |
| `make flow` | lane_logic through the stock OpenROAD flow on sky130hd from scratch (`flow/run.sh`, into `build/flow`), then the flow bench, which prints route violations and setup and hold slack at the slow and fast corners from the routed design's reports and fails on reports made from other sources than the tree's |
| `make model-case` | regenerates `tests/cases/model_tt.json`, the tt parameters for the model's tests |
| `make test` | unit tests of the measurement, channel and kit-table code |
| `make channel` | the channel bench (loss at 1 GHz, ngspice pulse against the FFT of S21) |
| `make review` | the design-review decks at `CORNER`, `pi_power_up` among them |
| `make kit` | regenerates the gm/ID, FO4 and stage-delay tables in `kit/` |
| `make channel-netlist` | regenerates `channel/channel_40mm.spice` |
| `make signoff` | both sign-off runs, rx_fir's and the lane's, with the stock flow beside them, as CI does them |
| `make datasheet` | writes `doc/datasheet.md` and its eye plots from the last sign-off runs in `build/signoff`, with every locked row at each corner, its source and status, the trained codes, energy by block and the open items (`RUN="..."` names the run) |
| `make layout-netlist` | draws rx_fir (`make layout-gds`), extracts it with `signoff extract` and merges its parallel devices into the netlist that the lane and the benches simulate |
| `make layout` | draws and extracts rx_fir (`make layout-netlist`), signs the drawn block off alone (`signoff run signoff/rx_fir.toml`), then runs the lane bench at `CORNER=ss` (or `tt`, `ff`) |

`make lane` and `make test` install the Python packages on a fresh machine.

## Layout of the repository

| folder | contents |
|---|---|
| `circuits/` | one SPICE subcircuit a cell, private sub-cells beside it |
| `benches/` | plain ngspice decks of single blocks, the fir bench and the slicer bench |
| `sim/` | deck builders, the ngspice runner, PRBS7 and the measurements that the lane, model, pi and fir benches share |
| `lane/` | the lane bench (training on the model, the whole-lane windows, the eye plot) |
| `pi/` | the pi bench |
| `model/` | the bit-by-bit model, its characterisation from block runs, eye and bathtub (`doc/model.md`) |
| `rtl/` | tx_core, rx_core, the PRBS7 checker and lane_logic in SystemVerilog |
| `logic/` | the cocotb harness around the model, the training run, the logic bench and the reset test |
| `channel/` | the channel generator, its netlist and its bench |
| `layout/` | rx_fir's layout script (Magic), the parallel-device merge of its extracted netlist, the layout plot |
| `kit/`, `tools/` | kit tables and their generator |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, design notes, plots |
| `tests/` | unit tests, with inputs in `tests/cases/` and the planted faults in `tests/faults/` |

Plots in `doc/`: the eye at vin at tt (`eye_tt.png`, the first window's 64 bits, drawn by `python3 lane/plot_eye.py RUN doc/eye_tt.png` from the `lane0` folder of the tt lane bench of a `signoff sim` run on commit b6a715a; its title gives the eye over both windows of that run), the training trace at tt (`training_trace.png`, code, thr and sweep margin against word clocks, drawn by `logic/plot_trace.py` from `logic/train.py --trace` on `tests/cases/model_tt.json`, the model's tt parameters of commit 935cd1f's cells), the model's bathtub at tt (`bathtub_tt.png`, from `tests/cases/model_tt.json`, characterised on commit 935cd1f's cells by `make model-case`), the channel's loss (`channel_loss.png`), rx_fir's layout (`rx_fir_layout.png`, drawn by `$PYTHON_EXE layout/plot.py` from the GDS that `make layout-gds` writes), and the datasheet's eyes at tt, ss and ff and margin scan (`datasheet_eye_*.png`, drawn by `tools/datasheet.py` from the clean-clone CI run on df69858). The datasheet itself, `doc/datasheet.md`, is written by `make datasheet` from the same run.
