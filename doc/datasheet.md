# backtap-link datasheet

backtap-link is die-to-die transmit and receive IP on SKY130. One single-ended lane carries 2 Gb/s, half rate, beside a forwarded 1 GHz clock over a 40 mm organic-package route, at 1.8 V ±5% from -40 °C to 125 °C. The receiver equalises with a two-tap transversal FIR whose second tap sits at the end of a five-stage active delay line, and the training logic sets the equaliser, the slicer trims, the error threshold and the interpolator's phase from reset.

The figures, tables and eye plots below come from the clean-clone CI run on commit 8695ee2. The lane's sign-off (`signoff run signoff/lane.toml`) ended `SIGNOFF OPEN` and wrote its report at 2026-12-23 01:38 UTC, and rx_fir's (`signoff run signoff/rx_fir.toml`) ended `SIGNOFF PASS` at 2026-12-23 01:38 UTC, both with signoff 1.6c. The datasheet was written by `make datasheet` on commit e13b5f4.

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
| `eye_height` | inner eye height at the slicer input over all compared bits, transistor lane, extracted equaliser | at least 60 mV | (117.25) | 114.8 | (108.41) | extracted rx_fir | met |
| `eye_width` | eye width at the slicer reference over all compared bits, transistor lane, extracted equaliser | at least 0.5 UI | (0.98) | 0.96 | (0.96) | extracted rx_fir | met |
| `slicer_offset` | worst absolute input offset of the four StrongARMs after the 5-bit trim search, per mismatch sample | at most 15 mV | 6.7215 (sample 4) | 5.5185 (sample 1) | 7.1845 (sample 4) | extracted rx_fir | met |
| `boost_low` | lowest boost at 1 GHz over DC across the 16 weight codes (the span reaches 0 dB) | at most 0 dB | -1.12 | -1.475 | -0.8374 | extracted rx_fir | met |
| `boost_high` | highest boost at 1 GHz over DC across the 16 weight codes | at least 6 dB | 13.25 | 9.89 | 13.9 | extracted rx_fir | met |
| `tap_delay` | inter-tap delay as pulse-peak shift at the trim code nearest 500 ps | 465 to 535 ps | 500.1 | 499 | 493.3 | extracted rx_fir | met |
| `pi_backward_steps` | code steps whose sampling-clock edge moves backwards, over the 64 codes and the wrap from 63 to 0 | at most 0 steps | 0 | 0 | 0 | schematic | met |
| `pi_step_max` | largest edge step between adjacent codes, over the 64 codes and the wrap from 63 to 0 | at most 30 ps | 17.29 | 16.5 | 18.25 | schematic | met |
| `energy` | supply energy per bit of transmitter, receiver with termination, interpolator and clock buffers, transistor lane | at most 40 pJ/bit | 21.551 | (17.318) | (26.977) | extracted rx_fir | met |
| `energy_stretch` | stretch: the same energy per bit | at most 20 pJ/bit | 21.551 | (17.318) | (26.977) | extracted rx_fir | missed (stretch) |
| `train_done` | the sequencer ends training from reset with pass status, logic around the model | at least 1 flag | 1 | 1 | 1 | model | met |
| `train_clocks` | word clocks from reset to training done, logic around the model | at most 200000 word clocks | 194569 | 194569 | 194569 | model | met |
| `model_eye_height_agree` | model eye height against the transistor lane's, same codes and pattern | at most 20 % | 4.72 | 5.7 | 3.99 | model against extracted rx_fir | met |
| `model_eye_width_agree` | model eye width against the transistor lane's, same codes and pattern | at most 20 % | 1.02 | 3.13 | 1.25 | model against extracted rx_fir | met |
| `hmargin_stretch` | stretch: horizontal margin at an estimated 1e-12 error rate, model, 3 ps rms random jitter and 2 mV rms noise | at least 0.25 UI | 0.826 | 0.778 | 0.804 | model | met (stretch) |
| `logic_failures` | failed checks of the self-checking logic bench, loops closed around the model | at most 0 failed checks | 0 | n/a | n/a | logic | met |
| `logic_calfail` | the case with an offset beyond trim range ends training with fail status | at least 1 flag | 1 | n/a | n/a | logic | met |
| `logic_reset_unknowns` | outputs that are unknown after reset in the Icarus reset test | at most 0 outputs | 0 | n/a | n/a | logic | met |
| `flow_violations` | violations left by the kit's stock OpenROAD flow after detailed routing | at most 0 violations | 0 | n/a | n/a | logic, routed, Liberty timing | met |
| `flow_setup_slow` | worst setup slack at the slow corner with 5% derate, routed | at least 0 ns | -0.1337 | n/a | n/a | logic, routed, Liberty timing | missed, pending |
| `flow_hold_slow` | worst hold slack at the slow corner with 5% derate, routed | at least 0 ns | 0.3793 | n/a | n/a | logic, routed, Liberty timing | met |
| `flow_setup_fast` | worst setup slack at the fast corner with 5% derate, routed | at least 0 ns | 1.3018 | n/a | n/a | logic, routed, Liberty timing | met |
| `flow_hold_fast` | worst hold slack at the fast corner with 5% derate, routed | at least 0 ns | 0.0808 | n/a | n/a | logic, routed, Liberty timing | met |

### Drawn rx_fir alone

| row | figure | limit | tt | ss | ff | source | status |
|---|---|---|---|---|---|---|---|
| `tap_delay` | inter-tap delay as pulse-peak shift at the trim code nearest 500 ps, drawn rx_fir extracted, driven through the pad's source impedance and loaded as in the lane | 465 to 535 ps | 505 | 503.3 | 498.4 | extracted rx_fir | met |

The drawn rx_fir covers 16,460 um² and carries 894.6 fF of extracted wiring capacitance (capacitance only). The runs' other checks:

| run | check | status | result |
|---|---|---|---|
| lane | lock | pass | 0 of 3 locked files are missing or changed; 0 locked limits files of this name are not included |
| lane | faults | pass | thr_step_reversed caught by spec:logic_failures; rx_fir_stage_resistors_swapped caught by spec:boost_high |
| rx_fir | lock | pass | 0 of 3 locked files are missing or changed; 0 locked limits files of this name are not included |
| rx_fir | drc | pass | no violation |
| rx_fir | lvs | pass | 124 devices and 13 ports match |
| rx_fir | pex | pass | 894.6 fF and 0 resistors of wiring in build/signoff/rx_fir/netlists/rx_fir.spice |
| rx_fir | faults | pass | rx_fir_layout_open_source caught by lvs:rx_fir; rx_fir_cap_unit_short caught by spec:tap_delay |

## Trained codes

The codes that the training logic chose on the model at each corner and that the lane bench applied to the transistor lane, with the driver's segment mask beside them:

| corner | dly | wt | thr | code | slicer trims | seg |
|---|---|---|---|---|---|---|
| tt | 5 | 5 | 16 | 37 | 16/16/16/16 | 0x1ef |
| ss | 3 | 6 | 18 | 5 | 16/16/16/16 | 0x3ff |
| ff | 11 | 4 | 15 | 6 | 16/16/16/16 | 0xe7 |

The segment mask (seg) is a transmit register that the host sets, and nothing in the IP chooses it because no impedance calibration is built. The lane bench takes it from a table by corner, chosen with the driver's output-resistance deck (`tx_sst_rout`) at that corner, which gives segment counts of 8 at tt, 10 at ss, 6 at ff.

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
| slicers | 0.455 | 0.419 | 0.484 |
| rx_pi | 2.018 | 1.607 | 2.590 |
| rx_clkbuf | 0.217 | 0.199 | 0.237 |
| rx_deser | 0.388 | 0.345 | 0.403 |
| total | 21.551 | 17.318 | 26.977 |

## Eye at vin

The eyes below were drawn by `make datasheet` (`tools/datasheet.py` with the code of `lane/plot_eye.py`) from the `lane0` folder of each corner's lane bench in the clean-clone CI run on commit 8695ee2. Each shows the 128 bits of the corner's whole-lane window. The margin scan, drawn by the same command from the same waveforms and bits, gives at each sampling phase twice the smaller of the ones' and zeros' margins against vref. Its peak is the eye height of the table, which the command checks, and the dot on each curve marks the lane's mean sampling phase with the trained code.

![eye at vin, tt, extracted rx_fir](datasheet_eye_tt.png)

![eye at vin, ss, extracted rx_fir](datasheet_eye_ss.png)

![eye at vin, ff, extracted rx_fir](datasheet_eye_ff.png)

![eye height against sampling phase](datasheet_eye_margin.png)

## Other plots

These plots are not redrawn by `make datasheet`. Each was drawn by the command named, and the commit given is the last one that changed it.

- `channel_loss.png`, the channel's loss and crosstalk, drawn by `python3 channel/plot.py` (commit 16797ff).

  ![the channel's loss and crosstalk](channel_loss.png)

- `bathtub_tt.png`, the model's bathtub at tt, drawn by `python3 model/plot_bathtub.py` from `tests/cases/model_tt.json` (commit ce26981).

  ![the model's bathtub at tt](bathtub_tt.png)

- `training_trace.png`, the training trace at tt (code, thr and sweep margin against word clocks), drawn by `logic/plot_trace.py` from `logic/train.py --trace` (commit ce26981).

  ![the training trace at tt (code, thr and sweep margin against word clocks)](training_trace.png)

- `rx_fir_layout.png`, rx_fir's layout, drawn by `$PYTHON_EXE layout/plot.py` from the GDS that `make layout-gds` writes (commit 36cb739).

  ![rx_fir's layout](rx_fir_layout.png)

## Open items

Listed in `signoff/pending` when the datasheet was written:

- `fir_line_gain_crossed`: the delay line's DC gain is 1.126 at ss 1.71 V -40 C with high passives, 0.819 at ff 1.71 V 125 C with low passives, 0.833 at ss 1.71 V 125 C with low passives and 1.157 at ff 1.89 V -40 C with high passives, against 1 +- 15% (fir_dc on the extracted rx_fir, scratch configuration with the four crossings, the same on the cells of commits a73f354 and 935cd1f); 1/gm is still 0.30 to 0.35 of each stage's source impedance, and temperature and the resistor corner move that share, which only the locked corners' pairing cancels; the lane bench at ss 1.71 V -40 C with high passives carried 128 bits with 0 errors and an eye of 114.5 mV and 0.97 UI at wt 5, and at ff 1.71 V 125 C with low passives 128 bits with 0 errors and 91.6 mV and 0.97 UI at wt 6, against 60 mV and 0.5 UI (signoff sim of commit 935cd1f, extracted rx_fir), so neither crossing loses its eye by this; the lane was not run at the other two crossings
- `fir_swing_crossed`: at wt 15 the one and zero levels for a full pad step differ by 57.4% at ss 1.71 V -40 C with high passives (21.8 and 39.4 mV) and 47.5% at ff 1.89 V -40 C with high passives (32.7 and 20.1 mV), and by 13.4 and 14.0% at the other two crossings (fir_swing on the extracted rx_fir, scratch configuration, the same on the cells of commits a73f354 and 935cd1f), where the line gain is above 1.12 and the DC gain at wt 15 is under 0.05 of the pad; the lanes at ss 1.71 V -40 C and ff 1.71 V 125 C trained to wt 5 and 6, away from wt 15, and kept eyes of 114.5 and 91.6 mV with 0 errors in 128 bits (signoff sim of commit 935cd1f), and the lane was not run at ff 1.89 V -40 C with high passives, where the asymmetry is 47.5%
- `fir_swing_ff`: the one and zero levels at wt 15 for a full pad step differ by 20.8% at ff and 15.9% at ss against 7.1% at tt (fir_swing), 6.6 and 6.9 mV in absolute terms
- `fir_sum_pole`: the sum-node pole of the drawn rx_fir is 1.56 GHz at ss (1.92 at tt, 2.34 at ff) against 1.6 GHz, read on a 2 MHz grid from the fir_boost deck on the extracted block (the deck itself prints 1.587 on its 100-point-a-decade grid, layout commit 35d3cd3); out carries 38.6 fF of wiring against the 20 fF estimate, and about 14 fF of it is the contact metal on its 51 drains; three layout attempts (metal3 track on via stacks, 42.1 fF and 1.50 GHz; track raised and narrowed, 41.0 fF and 1.52 GHz; metal2 main track with the vdd rail lowered, 38.6 fF and 1.56 GHz) and one measured, not kept (out port moved off the edge, 36.4 fF and 1.59 GHz); the highest boost at ss is 9.86 dB
- `fir_data_offset`: with PRBS7 at the pad the eye centre at vin sits up to 1.80, 3.15 and 3.27 mV from vref at tt, ss and ff (wt 15, fir bench on the extracted rx_fir, the clean-clone CI run on commit 109a721) against one trim step of 3.4 mV, so the budget holds by 0.13 mV at ff; the level shift tracks the supply faster than the line's bias
- `tx_sst_ff_margin`: at ff the six-segment code gives 56.9 ohm driving high against the 57.5 ohm end of 50 ohm +- 15% (tx_sst_rout), and eight segments give 41.4 ohm driving low, so no ff code has margin on both sides
- `slicer_power`: a slicer draws 0.236 to 0.237, 0.221 and 0.254 to 0.255 mW at tt, ss and ff with half of its decisions changing (slicer bench, four samples, the clean-clone CI run on commit 935cd1f) against 0.2 mW, and 0.206 and 0.221 mW at ss 1.71 V -40 C and ff 1.71 V 125 C (scratch signoff sim); the lvt varactor trim's 32 on-units and the 1.5 um x precharge raised it from 0.216 mW at tt on the pfet-varactor cell
- `slicer_bench_tests`: the slicer bench's trim search, the placing of its ramps and the reading of their decisions live in the ngspice deck and have no unit test of their own; rule T3 on the end-code reads, the figures and the deck's failed checks are in benches/slicer_post.py, which tests/test_slicer_post.py covers
- `slicer_memory`: a slicer on rx_fir's vin and rx_ref's references trips 0.7 to 3.0 mV higher at tt and 2.4 to 4.7 mV higher at ff with its input rising than falling (slicer bench ramps of 1.5 to 2 mV a decision, four samples a corner, scratch signoff sim), where with stiff inputs its trips agree with fresh-start bisections within -0.9 to +2.6 mV, so the kick on the shared inputs is the likely carrier; the bench's ramps approach every trip from 0, and the trimmed offsets (3.13 to 7.18 mV against 15) are read that way, while the cause and the bias that rx_core's trim search and the lane's decisions see are not yet measured
- `lane_error_slicer_ones`: the error slicers' ones are unchecked in the lane: sign-sign adaptation puts vthr among the ones, and every one lay within the 38 mV guard at every corner, so no sample lies below vthr beyond it (zeros checked, no mismatch)
- `energy_stretch_tt`: the lane draws 21.55 pJ/bit at tt against the 20 pJ/bit stretch (lane bench, the clean-clone CI run on commit 8695ee2; 21.52 on 935cd1f, 21.49 on commit 352fda6 and 21.48 on e2b5d21); the termination and the SST driver take 12.08 of it at the far-pad swing; attempts at tt on scratch copies (Energy in the design notes): the replica line at half current 20.44, the delay line at half current 20.45 (schematic), the interpolator's phase cells and gain stages at half current 20.96, the replica line with the whole interpolator core at half current 19.74, and with its register clock drivers doubled 19.78 pJ/bit; the last reaches the stretch with 0 errors at tt, but its interpolator's live steps and fall-back at ss and ff are worse than the drawn ones (23.60 and 20.65 ps against 21.33 and 20.06), so no change is kept; best figure kept 21.49 pJ/bit
- `logic_offset_cases`: the sixteen word-offset cases of the logic bench run a shortened sweep dwell and skew padding through module parameters, not product values, to fit the bench's CPU time (sixteen product trainings would take about 1,100 CPU s)
- `ci_time`: the clean-clone CI run on commit 8695ee2 on a quiet machine took 1,884 s (31.4 minutes) and 12,894 CPU s with memory peaking at 16.27 GB, against 30 minutes, 12,000 CPU s and 18 GB; by bench: lane 3,622, pi 3,441, fir 818, logic 588, model 0 (the lane bench's characterisation shared), the flow run 1,755, and about 2,670 for the rest (slicer bench, channel, rx_fir's own sign-off, the unit tests, the layout, the trainings' Icarus time and the fault phase), its spec benches 1,673 s and its faults 187 s; the changes since 7d3eb1e were the slicer bench in one transient a sample, one characterisation a corner shared by the lane and model benches, source stepping for the lane windows' and AC runs' operating points, and, adding CPU, the flow at three libraries and the pipelined rx_core; the run on b102495 (with an interpolator taken out since) took 1,688 s and 11,410 CPU s having lost the ss lane and model benches; earlier runs: the clean-clone CI run on commit df69858 took 2,775 s (46.3 minutes) and 17,184 CPU s on a quiet machine, with memory at 15.68 GB above the idle machine, against 30 minutes (40 at most), 12,000 CPU s and 18 GB: the sign-off's spec benches took 2,145 s and its faults 608 s after them, the planted equaliser fault running the model bench at tt, ss and ff with the ff one last; the run on e2b5d21, without that fault and with the flow after the logic bench, took 2,090 s and 13,056 CPU s, and its spec benches 2,059 s (40721a1 2,082 s and 13,120 CPU s); starting the flow with the CI moved its two threads beside the benches, whose CPU a simulated ns rose by 10 to 20%, and did not shorten the spec benches, which took 1,908 s in the release check on the same tree with the flow already built; attempts: the clean-clone run on 39c5e0a (stopped after about 60 minutes, two windows killed for memory), the landing of 5a46f22 (2,646 s), hsa and KLU in every run, one lane window of 20 words, the interpolator sweep first in the characterisation, the settling sweep in two runs side by side, the extracted rx_fir merged to 126 instances, rx_fir's own sign-off beside the lane's (runs on e2b5d21, 4c50bbf and 40721a1, 2,082 to 2,170 s), and the flow started with the CI (df69858); the slicer bench's twelve samples (about 4,800 CPU s) and the characterisation repeated in the lane and model benches are the largest shares left; the clean-clone CI run on commit 2e59df1 (the cells of a73f354) took 2,658 s (44.3 minutes) and 16,731 CPU s with memory peaking at 15.52 GB, with the whole-lane window at 8.26, 7.75 and 9.61 CPU s a simulated ns at tt, ss and ff; the clean-clone CI run on commit 935cd1f (the lvt varactor trim, the second calibration's wait, the equaliser fault aimed at the fir bench) took 2,795 s (46.6 minutes) and 17,592 CPU s with memory peaking at 15.70 GB, on a machine that for the run's first 27 minutes also ran two lane benches, a pi bench and a slicer scan; its spec benches took 2,544 s and its faults 226 s (608 s on df69858, when the equaliser fault ran the model bench at three corners); the clean-clone CI run on commit 7d3eb1e on a quiet machine took 2,091 s (34.9 minutes) and 14,407 CPU s with memory peaking at 15.14 GB, its spec benches 1,893 s and its faults 169 s, within the 40-minute ceiling but over the 30-minute aim and the 12,000 CPU s budget; by bench: lane 3,489, pi 2,674, model 1,205, fir 598, logic 387 and the flow 1,595 CPU s, and the slicer bench's twelve samples about 3,100 (scratch runs, its deck prints no CPU time)
- `line_dc_wt_move`: with mismatch, vin - vref spreads by up to 10.27, 8.59 and 11.29 mV over the 16 wt codes at tt, ss and ff (pad idle, four samples, fir bench on the extracted rx_fir, the clean-clone CI run on commit 109a721) against one trim step of 3.4 mV, and line5 - line_dc is -16.6 to +16.8 mV (slicer bench, same run); on the schematic with estimated wire loads the spread was 5.66, 4.45 and 6.62 mV with the same seeds, and the extracted netlist orders its devices differently, so each seed draws another sample; a trim of line_dc at idle (about +-24 mV in 3 mV steps, set by comparing a data slicer's decisions at wt 0 and wt 15) would close it, and it needs new rx_ref ports and a calibration step in rx_core, not built
- `model_pi_settled`: the model's interpolator delay table comes from the 1.2 ns live sweep, not from settled edges like the pi bench's step row, because the settling sweep costs about 1,300 to 1,500 CPU s a run and the characterisation runs twice at every corner; at tt the settled table sits 0.7 to 3.0 ps earlier on clk_even and 0.7 to 5.0 ps later on clk_odd than the live one, and it moved the model's trained codes from dly 3 code 3 to dly 1 code 36 (model bench, commit 114c38f)
- `pi_mismatch`: with mismatch the live sweep down of the drawn rx_pi steps backward 8 and 3 times in two tt samples and its largest live step is 47.9 and 45.4 ps against the 30 ps that the architecture allows with mismatch and a live step (signoff sim signoff/lane.toml pi --corner tt --samples 2 on commit 8dec6c8), while its settled steps stay within 17.44 and 18.26 ps and the pi rows are judged without samples; cause (Interpolator and clock buffers in the design notes): each unit's offset between its two pairs steps the mixing node's one-period mean by 5 to 25 mV whenever the unit changes legs, and the step passes the AC coupling and decays over 2 ns; attempt 1 (40 fF mixing capacitors, a 0.34 ns coupling): 0 backward steps, 30.74 ps on clk_odd of tt sample 1; attempt 2 (one pair a unit, its gates steered between the legs, a dummy gate on the leg it leaves): 0 and 1 backward steps and 30.23 and 29.65 ps with mismatch at tt, 31.9 ps without (scratch live sweep down); attempt 3 (attempt 2 with the phase selects registered two inverters ahead of the units): the pi bench gave 0 backward steps and 24.44 and 25.25 ps in two tt samples, 26.07, 23.11 and 20.47 ps without mismatch at tt, ss and ff, but an early select gives the last unit on a leg the new phase for about 250 ps at an octant boundary going up, and the characterisation's live sweep up stopped at ss in the clean-clone CI run on commit b102495, so it was taken out; best figure kept 45.4 ps (drawn circuit)
- `pi_capture_kick`: rx_pi's first rank taking the next code moves the clock edge after it by up to 1.1 ps at ss and 0.2 to 0.3 ps at tt and ff (pi bench scratch runs with 8 ns holds); the settling sweep reads each code's edges only up to 1 ns before the next update to leave it out
- `pi_bench_cpu`: the pi bench costs 1,143, 1,111 and 1,187 CPU s at tt, ss and ff in the clean-clone CI run on commit 8695ee2 (3,441 in all, 862, 882 and 930 on 7d3eb1e with fewer benches beside it) against the architecture's 1,800; the settling sweep runs as two runs side by side and takes about 10 minutes of wall time at tt, the live sweep down about 4.5 more; holds of 3 ns failed the fit at ss; a shorter settling sweep has not been tried
- `slicer_bench_cpu`: the slicer bench runs one transient a sample with the trims and the pad stepped inside it; its deck prints no CPU time in a sign-off run (ngspice's rusage goes to the log the sign-off does not keep), so the CI run on commit 8695ee2 did not measure it; scratch runs took 935 CPU s for the twelve samples at tt, ss and ff (63 to 91 CPU s a sample, signoff sim with -j 2 on a machine at a load average of 5 to 7) against 800, and 705 CPU s (48 to 74 a sample) for the same schedule with 3 mV narrower ramp margins on a lighter load, against 3,015 CPU s (209 to 286 a sample) for the deck of a separate run for every read; it is not yet measured on a quiet machine or in the CI
- `flow_port_budgets`: the host, register and control ports of lane_logic take an assumed 1.0 ns input and output budget in flow/constraint.sdc, and the resets are timed as synchronous inputs; only the dq, eq and d ports carry delays measured on rx_deser and tx_ser (deser_timing and tx_ser_capture decks at ss and ff, whose setup figure is resolved to at most 48 ps)
- `rx_slicer`: the drawn slicer's own configuration (signoff/rx_slicer.toml, kind analog, with the locked signoff/rx_slicer.limits.toml) is not built yet: rx_slicer has no layout, so its locked row slicer_offset of that file is not judged; the lane's slicer bench judges the schematic slicer on rx_fir's vin and rx_ref's references
- `signoff_table_netlist`: tool: the sign-off's spec/values.csv and table.md give "schematic" as the netlist of eye_height, tap_delay and every other row whose bench simulated the extracted rx_fir, while each run folder's cells.spice begins with "rx_fir, extracted by the project"; the datasheet's own source column, read from each run folder's cells.spice by tools/datasheet.py, stands in
- `tx_seg_calibration`: nothing in the product chooses tx_sst's segment code: it is a transmit register that the host sets, and the lane bench takes it from a table by corner chosen with the output-resistance deck tx_sst_rout (8 segments at tt, 10 at ss, 6 at ff); an impedance calibration against a kit resistor of the termination's type, run by the logic, is not built
- `flow_setup_cold`: the flow now repairs and reports at ss_100C_1v60, ss_n40C_1v60 and ff_n40C_1v95 and the slow rows take the worse of the two ss libraries, so flow_setup_slow is judged at the cold library, where it misses: attempt 1 (flow alone, commit 935cd1f) left -0.634 ns over 387 endpoints; attempt 2 (rx_core pipelined further, tick copies, unbuffered outputs, Logic flow in the design notes) leaves -0.134 ns over 22 endpoints at the cold library with +0.354 ns hot and +1.302 ns fast and hold met at all three (flow/run.sh on commit 8a93f7c with the change, 15.6 minutes, 1,692 CPU s); the worst are the phase filter's accumulator (-0.134), the PRBS checker's error count (-0.117), the search's margin (-0.114) and thr (-0.103); banning slow or3, or4, nor3, nor4 and a2111o cells (-0.274) and a one-hot read select (-0.234) were worse; best figure -0.134 ns
- `lane:spec:flow_setup_slow`: the flow's slow setup row now takes the worse of ss_100C_1v60 and ss_n40C_1v60, and the cold library leaves -0.134 ns on 22 endpoints after two recorded attempts (flow_setup_cold); at ss_100C_1v60 alone it is +0.354 ns
- `logic_bench_cpu`: the logic bench's 27 cases took 588 CPU s in the clean-clone CI run on commit 8695ee2 (742 in a scratch signoff sim on two cores beside other work) against the architecture's 450 and 387 on 7d3eb1e, because Icarus takes about 35% longer on the sequencer's next state kept as nets for the cold library's timing; no attempt yet
- `lane_runtime`: the whole-lane window cost 8.27, 8.43 and 7.98 CPU s a simulated ns at tt, ss and ff in the clean-clone CI run on commit 8695ee2 (7.05, 6.87 and 7.18 on 7d3eb1e and 8.71, 8.56 and 10.59 on 597d770, each on a machine running CI alone) against 8 at tt, so the budget holds on some runs of the same host and not on others; the ff window's operating point, which took about 5 minutes of dynamic gmin stepping, now takes source stepping (27 s of analysis against 219 s, scratch), and a scratch ff lane bench gave 5.96 CPU s a simulated ns beside less work
