# backtap-link datasheet

backtap-link is die-to-die transmit and receive IP on SKY130. One single-ended lane carries 2 Gb/s, half rate, beside a forwarded 1 GHz clock over a 40 mm organic-package route, at 1.8 V ±5% from -40 °C to 125 °C. The receiver equalises with a two-tap transversal FIR whose second tap sits at the end of a five-stage active delay line, and the training logic sets the equaliser, the slicer trims, the error threshold and the interpolator's phase from reset.

The figures, tables and eye plots below come from the clean-clone CI run on commit df69858. The lane's sign-off (`signoff run signoff/lane.toml`) ended `SIGNOFF PASS` and wrote its report at 2026-12-22 02:51 UTC, and rx_fir's (`signoff run signoff/rx_fir.toml`) ended `SIGNOFF PASS` at 2026-12-22 02:08 UTC, both with signoff 1.6c. The datasheet was written by `make datasheet` on commit 16cef55.

## Specification rows

Each row is the specification's, locked in the sign-off configuration. A corner the row does not judge shows in parentheses what the bench printed there, and n/a where the bench did not run. A row with mismatch samples gives the worst sample of each corner. The source names the netlists that the row's bench simulated, read from the cell list of each run folder. Cells not named as extracted are schematic netlists.

### Lane

| row | figure | limit | tt | ss | ff | source | status |
|---|---|---|---|---|---|---|---|
| `prbs_bits_tt` | PRBS7 bits compared after training codes are applied, transistor lane, typical corner alone | at least 127 bits | 128 | (128) | (128) | extracted rx_fir | met |
| `prbs_errors_tt` | bit errors of the PRBS7 at 2 Gb/s, transistor lane, typical corner alone | at most 0 errors | 0 | (0) | (0) | extracted rx_fir | met |
| `prbs_bits` | PRBS7 bits compared, transistor lane, every corner | at least 127 bits | 128 | 128 | 128 | extracted rx_fir | met |
| `prbs_errors` | PRBS7 error-free at 2 Gb/s, transistor lane (schematic until the equaliser is drawn, then extracted), every corner | at most 0 errors | 0 | 0 | 0 | extracted rx_fir | met |
| `lane_rate` | line rate of the simulated lane, from the 1 GHz clock that the bench supplies (half rate) | at least 2 Gb/s | 2 | 2 | 2 | extracted rx_fir | met |
| `channel_loss` | insertion loss of the victim line at 1 GHz in a 50 ohm system, pads excluded | at least 7 dB | 7.207 | n/a | n/a | channel model | met |
| `channel_pulse_agree` | largest difference between the ngspice pulse response of the channel and the one from an FFT of its S21 | at most 5 % of peak | 0.01 | n/a | n/a | channel model | met |
| `eye_height` | inner eye height at the slicer input over all compared bits, transistor lane, extracted equaliser | at least 60 mV | (114.65) | 113.75 | (111.27) | extracted rx_fir | met |
| `eye_width` | eye width at the slicer reference over all compared bits, transistor lane, extracted equaliser | at least 0.5 UI | (0.98) | 0.95 | (0.95) | extracted rx_fir | met |
| `slicer_offset` | worst absolute input offset of the four StrongARMs after the 5-bit trim search, per mismatch sample | at most 15 mV | 3.8115 (sample 1) | 2.9565 (sample 2) | 3.465 (sample 3) | extracted rx_fir | met |
| `boost_low` | lowest boost at 1 GHz over DC across the 16 weight codes (the span reaches 0 dB) | at most 0 dB | -1.12 | -1.475 | -0.8374 | extracted rx_fir | met |
| `boost_high` | highest boost at 1 GHz over DC across the 16 weight codes | at least 6 dB | 13.25 | 9.89 | 13.9 | extracted rx_fir | met |
| `tap_delay` | inter-tap delay as pulse-peak shift at the trim code nearest 500 ps | 465 to 535 ps | 500.1 | 499 | 493.3 | extracted rx_fir | met |
| `pi_backward_steps` | code steps whose sampling-clock edge moves backwards, over the 64 codes and the wrap from 63 to 0 | at most 0 steps | 0 | 0 | 0 | schematic | met |
| `pi_step_max` | largest edge step between adjacent codes, over the 64 codes and the wrap from 63 to 0 | at most 30 ps | 17.36 | 16.46 | 18.2 | schematic | met |
| `energy` | supply energy per bit of transmitter, receiver with termination, interpolator and clock buffers, transistor lane | at most 40 pJ/bit | 21.489 | (17.279) | (26.94) | extracted rx_fir | met |
| `energy_stretch` | stretch: the same energy per bit | at most 20 pJ/bit | 21.489 | (17.279) | (26.94) | extracted rx_fir | missed (stretch) |
| `train_done` | the sequencer ends training from reset with pass status, logic around the model | at least 1 flag | 1 | 1 | 1 | model | met |
| `train_clocks` | word clocks from reset to training done, logic around the model | at most 200000 word clocks | 194569 | 194569 | 194569 | model | met |
| `model_eye_height_agree` | model eye height against the transistor lane's, same codes and pattern | at most 20 % | 7.1 | 7.59 | 3.66 | model against extracted rx_fir | met |
| `model_eye_width_agree` | model eye width against the transistor lane's, same codes and pattern | at most 20 % | 1.02 | 1.68 | 1.26 | model against extracted rx_fir | met |
| `hmargin_stretch` | stretch: horizontal margin at an estimated 1e-12 error rate, model, 3 ps rms random jitter and 2 mV rms noise | at least 0.25 UI | 0.826 | 0.784 | 0.796 | model | met (stretch) |
| `logic_failures` | failed checks of the self-checking logic bench, loops closed around the model | at most 0 failed checks | 0 | n/a | n/a | logic | met |
| `logic_calfail` | the case with an offset beyond trim range ends training with fail status | at least 1 flag | 1 | n/a | n/a | logic | met |
| `logic_reset_unknowns` | outputs that are unknown after reset in the Icarus reset test | at most 0 outputs | 0 | n/a | n/a | logic | met |
| `flow_violations` | violations left by the kit's stock OpenROAD flow after detailed routing | at most 0 violations | 0 | n/a | n/a | logic, routed, Liberty timing | met |
| `flow_setup_slow` | worst setup slack at the slow corner with 5% derate, routed | at least 0 ns | 0.1973 | n/a | n/a | logic, routed, Liberty timing | met |
| `flow_hold_slow` | worst hold slack at the slow corner with 5% derate, routed | at least 0 ns | 0.2152 | n/a | n/a | logic, routed, Liberty timing | met |
| `flow_setup_fast` | worst setup slack at the fast corner with 5% derate, routed | at least 0 ns | 1.3172 | n/a | n/a | logic, routed, Liberty timing | met |
| `flow_hold_fast` | worst hold slack at the fast corner with 5% derate, routed | at least 0 ns | 0.0641 | n/a | n/a | logic, routed, Liberty timing | met |

### Drawn rx_fir alone

| row | figure | limit | tt | ss | ff | source | status |
|---|---|---|---|---|---|---|---|
| `tap_delay` | inter-tap delay as pulse-peak shift at the trim code nearest 500 ps, drawn rx_fir extracted, driven through the pad's source impedance and loaded as in the lane | 465 to 535 ps | 505 | 503.3 | 498.4 | extracted rx_fir | met |

The drawn rx_fir covers 16,460 um² and carries 894.6 fF of extracted wiring capacitance (capacitance only). The runs' other checks:

| run | check | status | result |
|---|---|---|---|
| lane | lock | pass | 0 of 2 locked files are missing or changed; 0 locked limits files of this name are not included |
| lane | faults | pass | thr_step_reversed caught by spec:logic_failures; rx_fir_stage_resistors_swapped caught by spec:train_done |
| rx_fir | lock | pass | 0 of 2 locked files are missing or changed; 0 locked limits files of this name are not included |
| rx_fir | drc | pass | no violation |
| rx_fir | lvs | pass | 124 devices and 13 ports match |
| rx_fir | pex | pass | 894.6 fF and 0 resistors of wiring in build/signoff/rx_fir/netlists/rx_fir.spice |
| rx_fir | faults | pass | rx_fir_layout_open_source caught by lvs:rx_fir; rx_fir_cap_unit_short caught by spec:tap_delay |

## Trained codes

The codes that the training logic chose on the model at each corner and that the lane bench applied to the transistor lane (seg is tx_sst's segment mask, set by corner):

| corner | dly | wt | thr | code | slicer trims | seg |
|---|---|---|---|---|---|---|
| tt | 5 | 5 | 16 | 36 | 16/16/17/17 | 0x1ef |
| ss | 2 | 6 | 18 | 5 | 15/15/16/16 | 0x3ff |
| ff | 13 | 5 | 14 | 37 | 17/17/17/17 | 0xe7 |

## Energy by block

Supply energy per bit of each block in the whole-lane window (pJ/bit):

| block | tt | ss | ff |
|---|---|---|---|
| tx_ser | 0.331 | 0.307 | 0.360 |
| tx_sst | 4.098 | 4.012 | 4.045 |
| pad_tx | 0.000 | 0.000 | 0.000 |
| pad_rx | 0.000 | 0.000 | 0.000 |
| rx_term | 7.978 | 5.990 | 10.578 |
| rx_fir | 3.533 | 2.599 | 4.793 |
| rx_ref | 2.533 | 1.841 | 3.485 |
| slicers | 0.412 | 0.380 | 0.446 |
| rx_pi | 2.017 | 1.607 | 2.591 |
| rx_clkbuf | 0.207 | 0.189 | 0.227 |
| rx_deser | 0.379 | 0.355 | 0.414 |
| total | 21.489 | 17.279 | 26.940 |

## Eye at vin

The eyes below were drawn by `make datasheet` (`tools/datasheet.py` with the code of `lane/plot_eye.py`) from the `lane0` folder of each corner's lane bench in the clean-clone CI run on commit df69858. Each shows the 128 bits of the corner's whole-lane window. The margin scan, drawn by the same command from the same waveforms and bits, gives at each sampling phase twice the smaller of the ones' and zeros' margins against vref. Its peak is the eye height of the table, which the command checks, and the dot on each curve marks the lane's mean sampling phase with the trained code.

![eye at vin, tt, extracted rx_fir](datasheet_eye_tt.png)

![eye at vin, ss, extracted rx_fir](datasheet_eye_ss.png)

![eye at vin, ff, extracted rx_fir](datasheet_eye_ff.png)

![eye height against sampling phase](datasheet_eye_margin.png)

## Other plots

These plots are not redrawn by `make datasheet`. Each was drawn by the command named, and the commit given is the last one that changed it.

- `channel_loss.png`, the channel's loss and crosstalk, drawn by `python3 channel/plot.py` (commit 16797ff).

  ![the channel's loss and crosstalk](channel_loss.png)

- `bathtub_tt.png`, the model's bathtub at tt, drawn by `python3 model/plot_bathtub.py` from `tests/cases/model_tt.json` (commit bae7974).

  ![the model's bathtub at tt](bathtub_tt.png)

- `training_trace.png`, the training trace at tt (code, thr and sweep margin against word clocks), drawn by `logic/plot_trace.py` from `logic/train.py --trace` (commit 7c1f2f8).

  ![the training trace at tt (code, thr and sweep margin against word clocks)](training_trace.png)

- `rx_fir_layout.png`, rx_fir's layout, drawn by `$PYTHON_EXE layout/plot.py` from the GDS that `make layout-gds` writes (commit 36cb739).

  ![rx_fir's layout](rx_fir_layout.png)

## Open items

Listed in `signoff/pending` when the datasheet was written:

- `pi_mismatch`: with mismatch (two samples at tt, signoff sim signoff/lane.toml pi --corner tt --samples 2 on commit 8dec6c8) the settled steps stay within 17.44 and 18.26 ps with none backward, but the live sweep steps backward 8 and 3 times on the way down, against the code by up to 7.6 ps, and its largest live step is 47.9 and 45.4 ps against the 30 ps that the architecture allows with mismatch and a live step; the nominal run beside them gave 0 steps backward and 28.7 ps; the cause is not yet found, and the pi rows are judged without samples; no attempt yet
- `fir_line_gain_crossed`: the delay line's DC gain is 0.819 at ff 1.71 V 125 C with low passives, 0.833 at ss 1.71 V 125 C with low passives and 1.157 at ff 1.89 V -40 C with high passives, against 1 +- 15% (fir_dc, crossed corners); 1/gm is still 0.30 to 0.35 of each stage's source impedance, and temperature and the resistor corner move that share, which only the locked corners' pairing cancels
- `fir_swing_crossed`: at wt 15 the one and zero levels for a full pad step differ by 51% at ss 1.71 V -40 C with high passives and 46% at ff 1.89 V -40 C with high passives (15.7 and 12.2 mV, fir_swing, crossed corners), where the line gain is above 1.12 and the DC gain at wt 15 is under 0.05 of the pad
- `slicer_offset_cold`: at ss 1.71 V -40 C three of the four mismatch samples fail offset calibration (slicer bench, crossed corner): the trim step falls to 1.25 to 1.45 mV and the reach to 14.5 to 16.6 mV against untrimmed offsets of 18.5 to 38.7 mV, because the pfet varactors leave too little headroom below vdd - |vtp|; at ff 1.71 V 125 C the step is 3.79 mV against 3.4
- `fir_swing_ff`: the one and zero levels at wt 15 for a full pad step differ by 20.8% at ff and 15.9% at ss against 7.1% at tt (fir_swing), 6.6 and 6.9 mV in absolute terms
- `fir_sum_pole`: the sum-node pole of the drawn rx_fir is 1.56 GHz at ss (1.92 at tt, 2.34 at ff) against 1.6 GHz, read on a 2 MHz grid from the fir_boost deck on the extracted block (the deck itself prints 1.587 on its 100-point-a-decade grid, layout commit 35d3cd3); out carries 38.6 fF of wiring against the 20 fF estimate, and about 14 fF of it is the contact metal on its 51 drains; three layout attempts (metal3 track on via stacks, 42.1 fF and 1.50 GHz; track raised and narrowed, 41.0 fF and 1.52 GHz; metal2 main track with the vdd rail lowered, 38.6 fF and 1.56 GHz) and one measured, not kept (out port moved off the edge, 36.4 fF and 1.59 GHz); the highest boost at ss is 9.86 dB
- `fir_data_offset`: with PRBS7 at the pad the eye centre at vin sits up to 1.80, 3.15 and 3.27 mV from vref at tt, ss and ff (wt 15, fir bench on the extracted rx_fir, the clean-clone CI run on commit 109a721) against one trim step of 3.4 mV, so the budget holds by 0.13 mV at ff; the level shift tracks the supply faster than the line's bias
- `tx_sst_ff_margin`: at ff the six-segment code gives 56.9 ohm driving high against the 57.5 ohm end of 50 ohm +- 15% (tx_sst_rout), and eight segments give 41.4 ohm driving low, so no ff code has margin on both sides
- `slicer_trim_range`: the trim step is 2.67 to 2.72 mV at tt, 2.27 to 2.34 at ss and 3.13 to 3.16 at ff, within 3.4 mV, but the trim reaches only 36.6 to 37.6, 25.1 to 29.8 and 43.5 to 44.7 mV from a slicer's code-16 trip against +-52 mV (slicer bench, four samples a corner, the clean-clone CI run on commit 109a721); the eight balanced always-on units a side that hold the ff step under 3.4 mV cost the ss reach, and with none the tt step is 3.52 to 3.62 mV with 48 to 51 mV of reach
- `slicer_power`: a slicer draws 0.216 to 0.217 mW at tt with half of its decisions changing (slicer bench, four samples, the clean-clone CI run on commit 109a721) against 0.2 mW, after the balanced always-on trim units were added
- `slicer_bench_tests`: the slicer bench's calibration search, bisection and checks live in the ngspice deck and have no unit test of their own
- `lane_error_slicer_ones`: the error slicers' ones are unchecked in the lane: sign-sign adaptation puts vthr among the ones, and every one lay within the 38 mV guard at every corner, so no sample lies below vthr beyond it (zeros checked, no mismatch)
- `energy_stretch_tt`: the lane draws 21.49 pJ/bit at tt against the 20 pJ/bit stretch (lane bench, signoff sim on commit 352fda6 with the pipelined logic's codes; 21.48 in the clean-clone CI run on e2b5d21); the termination and the SST driver take 12.08 of it at the far-pad swing; attempts at tt on scratch copies (Energy in the design notes): the replica line at half current 20.44, the delay line at half current 20.45 (schematic), the interpolator's phase cells and gain stages at half current 20.96, the replica line with the whole interpolator core at half current 19.74, and with its register clock drivers doubled 19.78 pJ/bit; the last reaches the stretch with 0 errors at tt, but its interpolator's live steps and fall-back at ss and ff are worse than the drawn ones (23.60 and 20.65 ps against 21.33 and 20.06), so no change is kept; best figure kept 21.49 pJ/bit
- `logic_offset_cases`: the sixteen word-offset cases of the logic bench run a shortened sweep dwell and skew padding through module parameters, not product values, to fit the bench's CPU time (sixteen product trainings would take about 1,100 CPU s)
- `model_cpu_budget`: the model bench took 479, 470 and 645 CPU s at tt, ss and ff in the clean-clone CI run on commit df69858 and 401, 410 and 540 in the run on e2b5d21 with the same cells, against 600 a corner, so the ff budget is missed; its interpolator delays come from a live sweep of 221 to 244 CPU s
- `lane_runtime`: the whole-lane window costs 8.02, 7.90 and 9.27 CPU s a simulated ns at tt, ss and ff in the clean-clone CI run on commit df69858, with the stock flow's two threads beside the benches, and 6.87, 6.19 and 8.40 in the run on e2b5d21 with the same cells, against 8 at tt, so the budget holds only on a machine with room to spare; a corner's lane bench took 1,075, 1,057 and 1,562 CPU s against 2,000; the ff window spends about 5 minutes of its operating point in dynamic gmin stepping (op_clock_trip_point)
- `ci_time`: the clean-clone CI run on commit df69858 took 2,775 s (46.3 minutes) and 17,184 CPU s on a quiet machine, with memory at 15.68 GB above the idle machine, against 30 minutes (40 at most), 12,000 CPU s and 18 GB: the sign-off's spec benches took 2,145 s and its faults 608 s after them, the planted equaliser fault running the model bench at tt, ss and ff with the ff one last; the run on e2b5d21, without that fault and with the flow after the logic bench, took 2,090 s and 13,056 CPU s, and its spec benches 2,059 s (40721a1 2,082 s and 13,120 CPU s); starting the flow with the CI moved its two threads beside the benches, whose CPU a simulated ns rose by 10 to 20%, and did not shorten the spec benches, which took 1,908 s in the release check on the same tree with the flow already built; attempts: the clean-clone run on 39c5e0a (stopped after about 60 minutes, two windows killed for memory), the landing of 5a46f22 (2,646 s), hsa and KLU in every run, one lane window of 20 words, the interpolator sweep first in the characterisation, the settling sweep in two runs side by side, the extracted rx_fir merged to 126 instances, rx_fir's own sign-off beside the lane's (runs on e2b5d21, 4c50bbf and 40721a1, 2,082 to 2,170 s), and the flow started with the CI (df69858); the slicer bench's twelve samples (about 4,800 CPU s) and the characterisation repeated in the lane and model benches are the largest shares left
- `line_dc_wt_move`: with mismatch, vin - vref spreads by up to 10.27, 8.59 and 11.29 mV over the 16 wt codes at tt, ss and ff (pad idle, four samples, fir bench on the extracted rx_fir, the clean-clone CI run on commit 109a721) against one trim step of 3.4 mV, and line5 - line_dc is -16.6 to +16.8 mV (slicer bench, same run); on the schematic with estimated wire loads the spread was 5.66, 4.45 and 6.62 mV with the same seeds, and the extracted netlist orders its devices differently, so each seed draws another sample; a trim of line_dc at idle (about +-24 mV in 3 mV steps, set by comparing a data slicer's decisions at wt 0 and wt 15) would close it, and it needs new rx_ref ports and a calibration step in rx_core, not built
- `model_pi_settled`: the model's interpolator delay table comes from the 1.2 ns live sweep, not from settled edges like the pi bench's step row, because the settling sweep costs about 1,300 to 1,500 CPU s a run and the characterisation runs twice at every corner; at tt the settled table sits 0.7 to 3.0 ps earlier on clk_even and 0.7 to 5.0 ps later on clk_odd than the live one, and it moved the model's trained codes from dly 3 code 3 to dly 1 code 36 (model bench, commit 114c38f)
- `pi_capture_kick`: rx_pi's first rank taking the next code moves the clock edge after it by up to 1.1 ps at ss and 0.2 to 0.3 ps at tt and ff (pi bench scratch runs with 8 ns holds); the settling sweep reads each code's edges only up to 1 ns before the next update to leave it out
- `pi_bench_cpu`: the pi bench costs 1,187, 1,215 and 1,343 CPU s at tt, ss and ff in the clean-clone CI run on commit df69858 (989, 970 and 1,045 in the run on e2b5d21) against 801, 1,181 and 1,246 before the settling sweep; the settling sweep runs as two runs side by side and takes about 10 minutes of wall time at tt, the live sweep down about 4.5 more; holds of 3 ns failed the fit at ss
- `slicer_bench_end_code`: the slicer bench fails a slicer that toggles at trim code 0 or 31 on a quiet input, while rx_core now takes such a slicer as in reach and trims it there or fails it with cause offset; no sample has toggled at an end code, so the bench's stricter rule has not fired
- `slicer_bench_cpu`: the slicer bench on rx_fir's vin and rx_ref's references costs 359, 377 and 468 CPU s a sample at tt, ss and ff (loaded machine) against 253 at tt before
- `op_clock_trip_point`: at ss and ff the operating point is not unique where the idle forwarded clocks leave clk and clkb at rx_pi's converter trip point: between the two ngspice modes it differed by 20 to 26 mV at clk, clkb and rx_clkbuf and by 0.89 V at the slicer output e_odd at ss, moving the first clock edges by up to 3 ps; the converters' gates sit at the trip replica's level through their 20 kohm bias whatever the clocks' idle level, and with .ic on both gates (0 and vdd) the ff lane window's operating point still went to dynamic gmin stepping (scratch), so the cause is not yet found; the ff window spends about 5 minutes there
- `flow_port_budgets`: the host, register and control ports of lane_logic take an assumed 1.0 ns input and output budget in flow/constraint.sdc, and the resets are timed as synchronous inputs; only the dq, eq and d ports carry delays measured on rx_deser and tx_ser (deser_timing and tx_ser_capture decks at ss and ff, whose setup figure is resolved to at most 48 ps)
- `flow_multicycle_netlist`: the word-tick multicycle paths of flow/constraint.sdc are proved on the RTL (flow/tick_check.py: 62 registers, 716 flip-flop bits hold with tick low), not on the synthesised netlist, where logic that folds tick in ahead of a listed flip-flop rather than a multiplexer would leave the held value exposed to a path that settles only within two periods; the asynchronous reset lies outside the proof; no attempt yet
