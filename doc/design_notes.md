# Design notes

Each failure met while the blocks, the logic, the model and the lane were built, with its cause and its fix. Each figure names the deck, bench or run that gave it and the corner, and it is a schematic figure unless it is marked as coming from the model. A "scratch" run is a committed deck run by hand outside the sign-off tool.

## Kit tables

- fT from the operating point's cgg came out about 1.6 times too high at L = 0.15 um, because BSIM4's cgg leaves out the gate overlap. The tables now divide gm by cgg plus cgso and cgdo, which matches the gate current of an AC run within 1%.
- The first stage decks failed with "Undefined parameter" because the stage subcircuit used instance parameters that had no default on its .subckt line. Every parameter now has a default there.
- The first FO4 measurement found no crossing, because the inverter under test sees a rising input at the first source edge (two inverters ahead of it), not a falling one. The edges were swapped in the measurement, and a unit test now checks rise and fall against a waveform with unequal delays.
- A degenerated stage with rs equal to rl and its output at 1.1 V has a gain of only 0.68 at tt and needs its gate at 1.68 V (1.77 V at ff), because gm times rs is only about 2 and the source sits at 0.7 V with body effect. The committed stage table uses rs = rl / 2 (gain 1.13 to 1.24, gate at 1.18 to 1.31 V).

## Channel

- The first ladder (0.72 ohm/mm at DC, skin onset at 0.66 GHz) lost only 2.7 dB at 1 GHz, because 7 dB over 40 mm needs about 2 ohm/mm of series resistance at 1 GHz. The DC resistance was raised to 1.0 ohm/mm and the skin onset moved down to 69 MHz, which gives 7.2 dB at 1 GHz with 2.9 dB at DC.
- With that much series loss the victim's impedance at 1 GHz is about 79 ohm and its phase delay about 9.8 ps/mm, although the lossless values stay at 50 ohm and 6.5 ps/mm. Lowering the lossless impedance to 40 ohm only brought the 1 GHz value down to 65 ohm, so the lossless 50 ohm was kept.
- The channel bench read whatever waveform ngspice left, and ngspice exits 0 after a time step too small, so a transient stopped at 2 ns of 8 would have read 4.28% against the 5% row. The bench now fails when its log holds a failure message or its transient ends before the 8 ns stop (unit test on a waveform ending at 2 ns). At tt it still gives 7.207 dB at 1 GHz and 0.01% pulse error.

## Transmitter and pads

- tx_sst with res_xhigh_po series resistors converged to a false operating point (pad near -42 V, resistor nodes above 100 V) under ngspice's default Newton start. The kit's xhigh_po body is a behavioural resistor whose voltage-coefficient factor turns negative at a few volts across it, and the first Newton steps reach that region. The segments and rx_term now use res_high_po, a plain resistor, at the cost of a wider corner spread.
- The first final-mux retimers changed 105 to 125 ps after the clk1g edge, so the hold margin at ff sat near 100 ps. A long-channel inverter and a driving inverter were added behind each retimed input, which gave 176 ps of hold at ff and 164 ps of setup at ss. With the lean flip-flops the retimed input follows the clk1g edge by two stages instead of three, and the margins are 146.2 ps of hold at ff and 201.7 ps of setup at ss (tx_ser_margin).
- With the long-channel inverters driving the final TG mux directly, their weak pull-up made the mux node rise 58 ps later than it fell, and dout carried the same duty-cycle error to the pad. The delay pair now ends in a normal-length inverter (1 um / 2.6 um), and dout rising and falling edges agree within 3 ps at tt.
- The SST predrivers first switched the pull-up and pull-down gates together, and with a 48 um pull-up the predriver and crowbar share was about 3.9 mW at tt. The last two stages are now skewed so that each output device turns off before the other turns on, and the pull-up is 32 um, which brings the share to 2.4 mW.
- Eight 400 ohm segments could not reach 50 ohm within 15% at ss: with every segment on they gave 59.9 and 61.1 ohm driving high and low, and the code could only raise it. res_high_po alone moves +17% at ss and -15% at ff against tt. The driver now has ten segments, switched in pairs n and n + 5 so that idle stays balanced at every code, and the seg code is chosen per corner. tx_sst_rout gives 50.27 and 50.25 ohm at tt with 8 segments, 47.65 and 48.86 ohm at ss with 10 and 56.87 and 55.30 ohm at ff with 6. At ff only 0.6 ohm is left driving high, and 8 segments there give 41.4 ohm driving low, so no ff code has margin on both sides.
- The first ten-segment tx_sst_rout deck printed empty figures at every corner, with "no such variable" in the log, because a vector made by `let` in one analysis's plot is not seen once the next analysis has made its own plot. The supply now reaches the loop as a string variable (`set vsup`), and each figure is printed in the plot that made it.
- The tx_path deck at ss with the old flip-flops and eight segments never finished. Its time step stuck at 12.5247 to 12.5248 ns, once after 677 CPU s and once after 1,150 CPU s. The cause was not looked for. With the lean flip-flops and ten segments the deck runs through in 239 CPU s.
- tx_ser's new C2MOS flip-flops and latches leave one output floating for half a clock period. A floating node must not feed a transmission gate, because it would share charge with the mux node, so the divider's toggle muxes take static copies of div1 and div2 and each latch takes its flip-flop's static output. Leakage at ss and 125 C moves a floating node by about 0.4 mV in the longest hold of 2 ns (hand estimate from the kit's gm/ID tables).
- An ngspice control line `let got = vs > vh` was read as output redirection into a file named vh, so every sampled bit compared as wrong. The comparison now uses `gt`.
- The fir bench's PRBS7 run at tt took about 20 Newton iterations a time point under the trapezoidal rule, and a 20 ns lane window 9.6. The cause was pad_esd's kit junction diodes, whose model puts a series resistance near 1e-9 ohm behind an internal node. With a diode on each side of the pad, the solver's error across them drew 3.5 uA from the pad in the operating point (0.35 mV at the pad), and Newton needed many iterations a point. pad_esd now uses the kit's ESD diode devices, which carry their 1.11 ohm stripe resistance instead, at 1.3 x 35 um so that the pad stays at 200 fF. A one-receiver fir deck at tt went from 12.4 to 2.75 iterations a point, and a 20 ns tt lane window from 30.9 to 10.4 CPU s a simulated ns (ss 20.0 to 10.2) with clock edges within 0.51 ps (scratch runs of the generated decks with fixed codes, on a shared machine). The fir bench runs the trapezoidal rule again, with its figures equal to the Gear runs within 0.03 mV. The same diodes are the likely reason the driven neighbours' pads needed 27 iterations a point and became MiM capacitors; one tt window with pad_esd on the neighbours ran through at 3.75 iterations a point, but the ss windows that stopped were not rerun, so the neighbours keep their capacitors.

## Equaliser and replica

- The switched delay caps had no effect on delay. The MOS caps were instanced with the line on the drain instead of the gate (SPICE order is d g s b); swapping the pins restored the steps.
- With the cap plates switched to ground by a lone nfet, the off plate leaked down to ground, the channel stayed inverted and the off caps added about 90 ps to code 0. Each unit now has an inverter that lifts its plate to vdd when deselected, so only the overlaps remain.
- Steering the back-tap gates with transmission gates at the 1.2 V line bias delayed the back tap by about 180 ps and lost 20% of its amplitude, because neither device of the gate is well on at that level. The back tap now steers drain currents instead, one unit on the line and one on a DC level per finger, with the gates wired permanently.
- A multiplier `m=` on an instance of our own sub-cell did not scale the kit devices inside it in every case, so a 24-unit main tap drew the current of one unit. Every sub-cell now takes a `units` parameter passed to the kit devices' own `m`.
- vref sat 3.5 mV below vin at every weight code. The back-tap units in the equaliser drain through a steering switch and the replica's did not, so their drain voltages and currents differed. The replica now has an always-on copy of the switch above each back-tap unit, and so has the equaliser's dummy unit.
- The first full line ran 507 ps at ss code 0, outside the trim range it was meant to cover, because the off-state MOS caps (about 22% of their on value, from the depleted gate) and the stage's own drain junctions made most of the code 0 delay. Sharing drain strips between fingers, shortening the cap units and a 4% lower load resistor brought ss code 0 to 465 ps while ff code 15 still reaches 542 ps.
- With the main tap at 24 units the back tap's 15 units gave only 6.0 dB of boost at ss, with no margin. The main tap is now 20 units (weight range 15/20). With the present line this gives 10.52 dB at ss and keeps the DC gain positive at every corner (0.066, 0.081 and 0.069 of the pad at weight 15 at tt, ss and ff, fir bench).
- The line's DC gain was 0.832 at ss and 1.159 at ff against 1 +- 15% (fir_dc). The spread was the 1/gm part of each stage's gain, about a quarter of the source impedance. A 30 um device narrowed it only to 0.85 to 1.14. With ideal resistors the L = 0.35 um stage alone spread 0.70 to 1.33, doubling its width gave 0.87 to 1.12 at twice the gate load, and tying body to source gave 0.89 to 1.09. At L = 0.15 um the lvt device's drain feedback offsets its loss of gm at ss, and stages of 4 x 4.5 um nfet_01v8_lvt give 1.040, 0.966 and 1.031 at tt, ss and ff (fir_dc). In a single-stage sweep, fingers of 4 and 5 um gave 0.98 to 1.04 and 0.96 to 1.06, so the result does not rest on one model bin. The replica stage uses one finger of the same width.
- The shorter device made the line too fast, 289 to 519 ps at tt with the old load. The load was raised to 1.33 kohm at 0.46 mA a stage and two always-on cap units were added, which gives 449 ps at ss code 0 and 551 ps at ff code 15, in steps of 16 to 23 ps (fir bench).
- The back tap's deselected units first drained into a DC copy of the line, a 220 kohm res_xhigh_po and 6.7 pF low-pass. Below its corner of about 0.11 MHz every unit followed the line, so a long run of equal bits would have moved vin's baseline by about 51 mV at ss wt 3 (hand estimate). The copy node could also settle at a false operating point (last entry of this section). The copy is removed. The deselected units and the dummy unit now sit on line_dc, the replica's fifth stage output, decoupled by 1.7 pF in rx_ref. The fir bench's drift run, 1.05 us of ones after PRBS7, moves vin by 0.0005, 0.0008 and 0.0003% of the eye from 20 ns to 1 us at tt, ss and ff. With the pad on rx_term alone, line5 sits 2.07, 1.42 and 2.11 mV below line_dc (fir_dc).
- With PRBS7 at the pad the eye centre at vin moved away from vref as wt rose, by about 0.14 mV a code, -2.80 mV at tt and +0.62 mV at ss at wt 15 with the level shift at 1.206 V, and -3.65 mV at ff with it at 1.19 V (fir bench). Most of it is the line's own even-order response to data, which moves line5's mean away from line_dc. The line's bias follows the supply by about 0.4 V/V and the level shift by 0.68 V/V, so the stages alternate about their bias by +-25 mV at ss and ff and the error changes sign between them. Level-shift pull-ups of l 11.2 and 11.3 um gave 3.19 and 3.404 mV at ss and 3.42 and 3.33 mV at ff, and 11.3 um is kept. The fir bench now gives a worst eye centre of 1.88 mV at tt (wt 1), +3.404 mV at ss and -3.33 mV at ff (wt 15), against one trim step of 3.4 mV, so ss is 0.004 mV over. A bias taken from a self-biased replica stage was considered and not tried.
- With a full pad step at wt 15 the one and zero levels differ by 7.1%, 15.9% and 20.8% at tt, ss and ff (fir_swing), 6.9 and 6.6 mV apart at ss and ff. The taps cancel at DC at high weight, while their second-order terms add. This is open (fir_swing_ff).
- The threshold DAC's step grew from 4 mV to 4.9 mV when the sum resistor was raised from 665 to 820 ohm to bring vin near 1.1 V, because the threshold branch copies the sum resistor and the DAC current was set for the old value. The DAC bias resistor was lengthened to match, giving 3.8 to 4.3 mV a code over the corners. It is now a res_high_po (w 0.35, l 91.5, 92 kohm) in place of the res_xhigh_po, so rx_fir and rx_ref hold only res_high_po at generator widths.
- Our own corner runs first disagreed with the sign-off tool by 5 ps of delay and 0.2 dB of boost. The tool runs ngspice in HSPICE compatibility mode (ngbehavior=hsa), in which the low-frequency figures agreed and the high-frequency ones did not, so every block-deck figure is now taken in that mode. The lane bench is not yet: it writes its own .spiceinit into each run folder, which ngspice reads before the tool's, and in HSPICE compatibility mode a 20 ns ss lane with driven neighbours stopped at 11 ps with a time step too small. With a 10 aF shunt capacitor on every node the same 20 ns ran through, at about twice the time on a loaded machine; no whole corner has been run that way yet. Listed in signoff/pending as lane_spice_mode.

- The fir_boost review deck timed its pulses with `let above = main > half`, which ngspice reads as output redirection into a file named half, so it took the centroid of the whole response. It now uses `gt`, as does the fir bench.
- fir_boost and fir_swing ran their transients at ngspice's default largest step, which is the 2 ps or 5 ps print step, and took 255 and 356 CPU s at tt. They now have largest steps of 10 ps and 25 ps (fir_swing 15 CPU s).
- The fir bench's data run at tt did not finish in 13 CPU minutes at a 25 ps largest step or in 10 minutes at 20 ps, and its ss drift run crawled at a 200 ps step. With the trapezoidal rule the tt run rang at 20 Newton iterations a time point, with vin moving by 0.06 mV on average and 2.5 mV at its edges, and 20 ns of four receivers took 191 CPU s against 7 with Gear integration. The PRBS7 and drift runs now use Gear, and the drift run a 100 ps largest step. The tt fir bench then took 243 CPU s, and ss and ff 269 and 275 CPU s on a loaded machine.
- With PRBS7 at the pad the lane bench's search runs showed vin's mean above vref by about 9 mV at tt and ff and by 30 mV (wt 3) and 91 mV (wt 6) at ss, although the idle-pad fir_wt deck held it within 0.1 mV. At ss the DC copy node sat at 5.98e6 V, a false operating point of its res_xhigh_po, so the back tap was dead and wt 6 read as a closed eye. With a nodeset the same decks gave 104.7 mV and 0.95 UI at wt 6. The copy is gone, every operating point is checked against the rails, and the fir bench measures the eye centre with data, as above.

- At the crossed corners the line's DC gain left 1 +- 15% on the side of the passives: 0.819 (ff, 1.71 V, 125 C, low passives), 0.833 (ss, 1.71 V, 125 C, low passives) and 1.157 (ff, 1.89 V, -40 C, high passives), with 1.125 at ss, 1.71 V, -40 C (`fir_dc` from a scratch configuration with those corners). The load-to-degeneration ratio held within 0.5% at every corner, and the spread is the 1/gm share of each stage's source impedance, 0.30 to 0.35 (stage 1's source gain printed, scratch). Hot silicon and low resistors each raise the share by about 3% a stage, and the locked corners pair hot with high resistors and cold with low ones, so the two cancel only there. Not mended, because the share falls only with a faster device or a bias that holds gm Rs, which moves the line's current, delay and trim (fir_line_gain_crossed).
- Where the line gain is above 1.12 (ss and ff at -40 C with high passives) the DC gain at wt 15 falls to 0.044 to 0.048 of the pad, and the one and zero levels for a full pad step differ by 51% and 46% (`fir_swing`, scratch crossings), the same cause (fir_swing_crossed).
- `fir_boost` at ss, 1.71 V, -40 C with high passives sat in its first 6 ns transient for 16 CPU minutes under the trapezoidal rule and was stopped; a Gear copy ran through. That run had the plain junction diodes in pad_esd (see Transmitter and pads) and was not repeated with the ESD devices.
- Every kit device instanced with `m` greater than 1 carried the mismatch of one finger, because the kit scales mismatch by 1/sqrt(l w mult) and `m` leaves `mult` at 1. Every such instance now carries `mult` equal to `m`. With that, the quarter-size replica line put line_dc 51 mV from line5 at worst over four seeds, and vin - vref moved up to 27 mV between wt 0 and wt 15 (scratch decks). The replica line is now the equaliser's own stage at the same current (+1.6 mA at tt), and line5 - line_dc is -4.8 to +7.8 mV with a move of 0.8 to 5.2 mV over the wt codes. The rest is rx_fir's own line mismatch (line5 alone moves -22 to -2 mV over four tt seeds), which only a trim of line_dc at idle would close.
- vthr was a second quarter-size copy of the reference branch pulled down by the DAC, so thr 0 left it up to 24.6 mV from vref under mismatch. The DAC now steers each unit either straight from vref's node or through one 5.8 kohm resistor to vthr, and a cascoded copy of the full DAC current is sourced back into the node. thr 0 gives vthr within 0.01 mV of vref in every sample, and vref moves 0.1 to 0.3 mV between thr 0 and 63.
- The fir bench timed each tap by the centroid above half height of its response to a 500 ps rectangle from 50 ohm. At tt dly 7 that read 507 ps, while the pulse-peak shift of the channel's own pulse was 419 ps, so tap_delay was judged on the wrong quantity. The bench now sends one UI from tx_sst at the corner's seg code through the pads and the channel, takes vin at wt 0 (main tap alone) and wt 15 less wt 0 (back tap alone), and times each peak on a cubic spline. The shift depends on the pulse's shape: 330 ps with the old rectangle, 503 ps from a 50 ohm source with 50 ps edges and 519 ps from tx_sst, whose pad edges take about 190 ps. With the old capacitors ff reached only 455 ps at code 15, so the line now has three always-on capacitor units a stage at 1.35 um, which spans ss code 0 at 448 ps to ff code 15 at 552 ps (fir bench, schematic, commit bbf5508).
- ngspice's operating point after a transient is wrong while the channel's mutual inductors are in the circuit (4 mV at the pad at tt), and the next transient then settles through its first nanosecond. The fir bench resets the circuit before every transient.

## Slicer

- Trim by binary-weighted long-channel nfets from the x nodes to the tail (gate on the trim bit) failed. Their channel charge added about 100 fF to each x node, so the precharge did not finish in half a period and the step was far too coarse. The trim is now capacitive, on minimum-size varactors.
- With the StrongARM outputs on the top input of the SR latch NANDs, the trip point moved by about 18 mV with the held state, because the load on each output depended on the NAND's middle node. The outputs now drive the bottom device of each stack, whose channel sits at vss in both states, and the shift is below the 1 mV resolution of the ramp.
- Sign-magnitude trim on the x nodes compressed strongly at the ends of the range (steps from 8 mV near code 16 down to 3 mV at the ends) and gave only about 35 mV of range with pfet units. Offset-binary weighting keeps the total varactor load on each node constant, so the law is linear.
- The trim was non-monotonic between codes 15 and 16 while one side's varactors were driven straight from the bench and the other's through a minimum inverter, which let the source and drain bounce with the channel charge. Both sides now have drivers of equal strength, scaled with the bit weight.
- A multiplier `m=` on an instance of our own trim driver sub-cell did not scale the kit devices inside it, so every driver was minimum size. The driver now takes a `units` parameter that is passed to the kit devices' own `m`.
- Code 16 sat 4 mV off zero because one x node carried one more off-state varactor than the other. An always-off dummy unit balanced them, and it has since been replaced by the lifting units below.
- Transient runs stopped with "timestep too small" on the trim nets once the pfet varactors (source tied to drain) were in. The benches use Gear integration.
- The first cut met the trim range but took 470 ps from clock to q at tt for a 5 mV input, because the output path had two buffer inverters and a lightly sized latch, and each gate of the kit costs 40 to 60 ps. Removing the buffers, a wider input pair and tail, and a NAND with a strong pull-up on the StrongARM input bring it to about 300 ps at tt and 380 ps at ss.
- With a stiff reference on one input and 1 kohm on the other, the tail node falling at the clock edge kicks the soft input down through the pair's gate capacitance and moves the trip point by -25 to -36 mV. Clock-driven nfet capacitors of 3 um on each input cancelled it to within 5 mV with that source, but with vin from a model of rx_fir's output (820 ohm and 70 fF) they moved the trip by under 1 mV at tt, because their charge arrives early in the clock edge and decays through vin's 56 ps time constant before the pair's own kick. They are not in the cell.
- With a 4 um input pair the trim step was 3.9, 4.6 and 3.8 mV a code at tt, ss and ff against 3.4 mV. The step is the x-node capacitance imbalance of two varactor units a code times the pair's I/gm. A 6 um pair gave 3.07, 3.31 and 3.07 mV with symmetric 1 kohm sources (slicer_trim, scratch), and wider varactor units lowered the step instead of raising it, because the varactors are most of the x-node capacitance.
- With vin from the rx_fir model the clock edge kicks vin down by about 32 mV at tt, while vref on rx_ref's 1.7 pF moves by under 5 mV. Code 16 then tripped at -21 mV at tt and -36 mV at ff with 6.5 to 7 um pairs, and code 31 reached only +29 mV at tt and +14.5 mV at ff, so a slicer with a larger offset would fail calibration. Six always-on varactor units on xp lift the law by about 20 mV (code 16 at -1.2 mV at tt, slicer bench). Twelve units lifted it by 38 mV, too far.
- The kickback also stretches the law, because a higher vin discharges its own x node faster and kicks itself harder. The step with the rx_fir model was 14% above the symmetric-source step (3.51 against 3.07 mV at tt, 6 um pair). A 6.5 um pair with the six lifting units gives 2.93, 2.78 and 3.27 mV at tt, ss and ff (one slicer, scratch), and was kept. The trim then reaches 37.0 to 45.4 mV from a slicer's code-16 trip at the nearer end over the corners and mismatch samples (slicer bench, scratch seeds 1 to 4), against 52 mV. This is open (slicer_trim_range).
- With mismatch the binary-weighted law has its largest step at the major carry. At tt seed 3 one slicer trips at -5.39 mV at code 15 and +0.23 mV at code 16, a 5.6 mV step against a 2.94 mV mean, and the search, which keeps the highest code that still reads as code 0, leaves it at -5.39 mV. The residual lies between minus one local step and zero, so the worst single step sets it. A segmented MSB or a last comparison of the found code and the next would bound it by the mean step, and neither is built.
- rx_ref's vthr at thr 0 sits 2.4 to 24.7 mV from vref in the mismatch samples (slicer bench, scratch), from the threshold branch's own mismatch. Calibration trims it out of the error slicers with their own offset, at the cost of their range.
- The first slicer bench numbered the stiff-vin run 116, which fell into the branch for the searched codes, so that trip was taken at code 22 and the kickback read -44 mV. The runs are now numbered below 99 except the searched one, and the kickback reads -24.8 mV at tt.
- The first reads averaged q from 2.0 ns, which still held the first odd decision, whose state came from the operating point, and read 0.30 to 0.36 V for a 0. Reads now start at 2.5 ns.

- At ss, 1.71 V, -40 C the trim step fell to 1.09 mV (`slicer_trim`) and three of four mismatch samples failed calibration, with a reach of 14.5 to 16.6 mV against untrimmed offsets of 18.5 to 38.7 mV (slicer bench, scratch crossing). A pfet varactor inverts only while the x node is below vdd - |vtp|, and cold ss devices at the low supply leave the least headroom, so the varactors switch in late in the evaluation. At ff, 1.71 V, 125 C the step is 3.79 mV. Not mended, because a trim device that acts early at cold ss (an nfet varactor or lvt pfets) moves the step that is already near its budget at ff (slicer_offset_cold).
- Four slicers kicked vin through its 820 ohm sum node against a stiff, decoupled vref, which moved trips by about -26 mV, and six lifting varactors offset that at the cost of trim range. vref and vthr now sit behind 1.27 kohm and 34 fF, fitted to vin's own kick, so the kick is common mode. The trip shift against stiff inputs is -6.4 to +4.1 mV over the corners and samples, and the lifting varactors are gone. Eight balanced always-on units a side hold the ff step at 3.28 mV, at the cost of the ss reach (29 mV); no extra units give a tt step of 3.52 to 3.62 mV with 48 to 51 mV of reach, and six a side an ff step of 3.31 to 3.47 mV (slicer bench, schematic).
- The slicer bench held vin at exactly vref, so rx_fir's and rx_ref's own offsets never added to the slicers'. It now takes vin from rx_fir with the pad held by an idle transmitter and vref and vthr from rx_ref of the same mismatch sample. rx_ref's decoupled nodes take about 6 ns to settle in every run, so every input is read just before its decision's clock edge rather than from the operating point, which differed by 6 to 12 mV.
- The pfet varactors gave a trim step of 0.44 mV at ss, 1.71 V, -40 C against 3.42 mV at ff, 1.71 V, 125 C (a scratch copy of `slicer_trim` with the search widened to 300 mV, on the pfet-varactor cell of commit a73f354), a spread of 7.8 over the corners and crossings against the 3.35 that the step window allows. We tried an offset-binary trim on nfet varactors instead, whose source and drain sit low when on, so each unit is inverted from the precharged x node down to its threshold and acts from the start of the evaluation. With standard-threshold units (0.42 by 0.15 um) the step spread 1.01 to 3.81 mV, a ratio of 3.8, because the units leave inversion near the end of the x swing at slow-cold. lvt units brought it to 1.51 to 4.28 mV (2.8).
- Larger lvt units raised the step at ff but lowered it at slow-cold, and at 0.5 um the law turned over there (code 31 tripped 21 mV below code 16). The 0.84 um x precharge devices no longer recharged x and its varactors within the 450 ps low phase at slow-cold, so each decision moved the next trip. With 1.5 um precharge devices and lvt units of 0.42 by 0.25 um (16, 8, 4, 2 and 1 on each x node, source and drain on varn for xp and varp for xn, one unit always on at xn and one always off at xp), `slicer_trim` gives a step of 6.02, 5.72, 6.56, 4.60 and 6.53 mV at tt, ss, ff, slow-cold and fast-hot at low supply, a spread of 1.43, with the trip at code 16 within 0.13 mV of zero and a clock-to-q at 5 mV of 293, 381 and 222 ps at tt, ss and ff (schematic; `signoff sim signoff/lane.toml slicer_trim --corner tt` and the scratch four-crossing configuration, commit 935cd1f). This cell is in the tree. Three things that it moved had to change with it:
  - The slicer bench's trip windows. A run-31 window centred on a straight law missed at tt, where the kick makes the law steeper below code 16 than above (code 0 tripping 124 mV below code 16 in one sample, code 31 under 60 mV above it). Runs 0 and 31 are now centred 112 mV below and 75 mV above code 16 in 128 mV windows of eight bisection steps.
  - The model's trip ramp. At codes 0 and 31 it needed its bench source 0.05 V below vss at ff, 125 C, 1.71 V. The model now reads the law at codes 3 and 28 in a 6 mV-a-period up ramp from -140 to +130 mV, and extends the line through code 16 to the ends.
  - The planted equaliser fault, which no longer fails training at tt on the wider trim (the model bench trained in 194,568 word clocks with a horizontal margin of 0 UI). The fir bench with the fault at tt gives a highest boost of -0.87 dB and an inter-tap delay of 16.2 ps (scratch), so the fault is now aimed at `boost_high` (Planted circuit faults).
- With the new cell the fast-hot lane's training at first ended with cause no_data, every trim at 23 (model bench, ff, 125 C, 1.71 V). The cause lay in rx_core, not the cell: the second calibration ran on data (Logic).
- A current trim by thick-oxide nfets (0.42 by 4 um) from the x nodes to the tail, gates on the trim bits, was tried again. The law was not monotonic (code 31 tripped below code 16 at ff) and the slicer drew 0.37 to 0.43 mW with its input toggling, because the on units pull the tail up to the precharge level every cycle through their channel capacitance. It was dropped.
- The slicer bench made 152 transient runs a sample, each from the operating point (463 simulated ns, 209 to 286 CPU s a sample, 3,015 CPU s for the twelve). It now runs one transient a sample that pauses at set times to step the trims and the pad source, reads every slicer at once on ramps in place of bisections, and leaves rule T3 and the figures to `benches/slicer_post.py`, which fails the run on a missing, repeated or garbled record or on a check the deck failed. The twelve samples then took 935 CPU s, 63 to 91 a sample (`signoff sim ... slicer --corner tt,ss,ff --samples 4 -j 2` beside other work at a load of 5 to 7). The offsets after trim moved by up to 2.7 mV and stay within 3.13 to 7.18 mV, step within 0.09 mV and reach within 2.6 mV of the old deck on the same samples. Most of the move is the idle input, which the old deck read 1.95 ns after the operating point while rx_ref's decoupled nodes still settled, and the new one reads about 20 ns in, as the training logic reads a long idle phase (up to 8.2 mV, so about half the searched codes moved by one).
- Building the one-transient slicer deck met these failures, each fixed before its figures were kept (scratch `signoff sim` runs of the deck, schematic slicers on the extracted rx_fir). Pad-source steps within 100 ps stopped tt and ss runs with a time step too small, so the source now moves over 0.8 ns through a 100 ps RC and each trim line has 1 kohm in series. A ramp starting about 55 mV below the ss trips drove the pad near -0.9 V and stopped a run in the pad's ESD diode, so the first ramps of runs 0 and 31 now start from code 16's trip and stop once every slicer has read both sides. The first decision came 0.9 ns after its ramp began, so the ramp now starts 50 ps ahead of it. The odd slicers read vin 1.4 ns after the pad moved, before its 25% overshoot settled, so they take the even read plus the difference of the idle inputs. The pad gain compresses to about 0.1 V/V at -1.35 V, so the fine windows of runs 0 and 31 are placed from the first ramp's own pad levels. A slicer that entered a ramp at 1 never read a 0, so every slicer is parked at the far end code until 800 ps before its first decision. The stiff run at 0.01 ohm cost 2.5 times the CPU a ns and now uses 1 ohm, and saving every node cost about 12 CPU s a sample, so only the read nodes are saved.
- ngspice's `rusage` report goes to a stream the sign-off does not keep in a deck's run.log, so the slicer bench prints no CPU time in a sign-off run and `.ci/run`'s table shows it as not reported (scratch, commit 8695ee2).
- The ramps found that a slicer on rx_fir's vin and rx_ref's references remembers its last decision. With the input rising its trip sat 0.7 to 3.0 mV above the falling trip at tt and 2.4 to 4.7 mV at ff, and with stiff inputs the trips agreed with the old fresh-start bisections within -0.9 to +2.6 mV, so the kick on the inputs is the likely carrier. Every ramp now starts with each slicer parked at the far end code, so it approaches its trip from 0 (`slicer_memory`).

## Interpolator and clock buffers

- The first phase cells had a single RC pole, and the 45 degree phases came out 27 ps late at tt (152 ps after the 0 degree phase, 95 ps before the 90 degree one), because a sum of two filtered square waves is not a delayed copy of one. Interpolator steps rose towards the 45 degree phases and reached 19.6 ps at tt. A second RC pole was added to every phase cell, and the 0 and 90 degree cells were run at 0.7 of the current of the 45 degree cells so that all eight phases have one amplitude, which brought the tt steps to 13 to 17 ps.
- The CML-to-CMOS converter first used a resistor from the inverter's output back to its own input. The square-wave current through that resistor fought the input, and at ss the gate swing was only 50 mV, so clk missed edges for 3 ns after start-up and the duty cycle drifted. The CML swing was raised (3 kohm loads, a second gain stage) and the coupled gate is now biased from a replica inverter through a plain resistor.
- The phase cells first had mirror tails on the common bias line. Their source nodes swing 0.7 V at every input crossing, which kicked vbn by 24 mV peak to peak, moved every unit and gain-stage current with the input phase, and at ff left two codes 8 ps early with clk missing edges for 4 ns after start-up. The phase cells now have kit-resistor tails, and the vbn ripple is below 3 mV.
- With a 20 kohm bias resistor the coupled gates took about 1.5 ns to settle, which left several ps of error in a 6 ns run at ss. The resistor was cut to 5 kohm, and the bench clocks now leave mid-rail at time zero so that the operating point is close to the steady state.
- The first bench took the first clk_even edge after 5 ns of a 6 ns run. At ss one code's edge fell just after 5 ns, a period less settled than its neighbours, and a false 5.9 ps step appeared. The bench now runs 7.1 ns and takes the clk_even edge in the last nanosecond, where every code at ss is within about 1 ps of its steady state.
- A tt mismatch sample (seed 1) gave a 35 ps step and 4 backward steps with a pattern that repeated in every octant. The unit pairs' offsets reached the gain stages with the full DC gain of the mixing load while the 1 GHz signal sees its pole, so each unit moving between legs shifted the crossing by up to 13 ps. The gain stages are now AC coupled from the mixing node and biased at its own common mode, and the same sample gives an 18 ps largest step with none backward.
- In a second tt mismatch sample (seed 2) the transient of several codes stopped at its first time step. The converters sit at their trip point in the operating point, and the weak cross-coupled keeper between clk and clkb made that a metastable latch, whose first step into regeneration did not converge. The failed measure kept the previous code's value and showed as a 0 ps step. The keeper was removed (clk and clkb stay 500 ps apart without it), and ngspice's device bypass, which made the failures more frequent, was dropped from the bench.
- The retimed rx_pi registers the Gray code in a static first rank and every steering line again in a dynamic second rank, both clocked from its own output. The first live-step bench counted every clock cycle whose edge moved against the code, and found 15 at tt and 25 at ff. Each was the cycle after a step with no update of its own, falling back 1 to 3 ps, because the mixing node (2 kohm, 125 fF) carries part of the previous crossing into the first crossing after a step. No code step left the edge behind the previous code's. The bench now judges each code step by every edge from the old code's settled edge up to the new code's, measured from the old settled edge, and prints the cycle-to-cycle fall-back beside it (cycle_rebound_ps: 3.19, 5.02 and 2.01 ps at tt, ss and ff). The row counts code steps, and 0 of 256 went backwards at any corner (pi bench, schematic, `signoff sim` on commit fb1f374).
- Judged a code step at a time, the largest step at tt is 28.99 ps, on clk_odd in the down sweep at an octant boundary: code 8k - 1 takes only 4 to 7 ps in its single governed cycle and the next step 22 to 29 ps. The up sweep gives 14 to 16 ps across the same boundaries, so the octant change going down settles more slowly, in the cycle where the empty leg's phase select changes together with the unit moving onto it. The row is met with 1 ps to spare at tt (21.14 ps at ss, 20.21 ps at ff).
- At ss the interpolator's clock started at 6.7 ns and its phase was still moving 19 ps a ns at 10.7 ns, so a sweep of 64 steps moved clk_even by 946 ps instead of a period, and the bench stopped. The bench clocks were static through the operating point, which charged the coupling capacitors ahead of the gain stages to the full mixing swing, and they discharge through 20 kohm. The forwarded clocks now idle at mid-supply until their first edge, so the mixing node is balanced in the operating point. At ss clk then starts at 2.6 ns and its phase is within 2 ps of its final value by 8.6 ns (scratch run of the pi deck at code 0).
- With the clocks idling balanced the converters sit at their trip point in the operating point, the register clock is high, and the second rank's output stage is open. The start state set only the flops' outputs, which the open stage overrode, so every steering line came out low, no unit carried current, the clock never started and the registers were never clocked again (pi bench at tt stopped on an undecodable steering state). The start state now sets every node of both ranks. The same lock-up could follow power-up on silicon, because the second rank is clocked only by the interpolator's own output and nothing resets it (pi_power_up in signoff/pending).

- A run from the lane decks' static start state at the crossed corners (before the start state set every node) started rx_pi's clock at tt at codes 0, 8, 16 and 21, but not at 24, 32, 40, 42, 48 or 56, by the lock-up described above.
- From a supply ramped from 0 with no start state rx_pi never made a clock: all eight phase selects stayed high, so neither leg carried a phase, and the register clock, which comes from the interpolator's own output, never toggled to load a code. The benches had hidden this with a start state on every node of both ranks. rx_pi now takes rx_core's reset, which holds the register clock low through a NAND at the head of its delay chain, presets the first rank to Gray 0 through a NAND in each slave's feedback, and sets each floating second-rank output with one minimum device. The steering lines then hold code 0 and the interpolator runs from the first forwarded edges. The 40 added devices slowed each steering line by 2 to 4 ps, which the NAND's sizing wins back to within 2 ps. The clock starts 0.5 to 3.2 ns after release at tt, ss and ff (`pi_power_up`).
- The start state was also what made the ff operating point slow: the pi deck's went from 211 s of true gmin and source stepping to 10 s of dynamic gmin stepping, and a lane window's from 620 s to 206 s (scratch runs side by side). The rest of a window's operating point is mostly rx_deser's start state (about 130 s at ff).
- The pi bench stepped the code every 1.2 ns, so its largest step at tt (28.99 ps on clk_odd going down) was no settled step. Held 8 ns a code, the edges settle after an update with a decay of about 1.2 ns at tt and ff and 2.3 ns at ss, and the first edge after an update comes from a crossing that the old code still shapes (10 to 11 ps late on clk_odd at tt going down into another octant). The first rank's capture of the next code also moves the edge after it, by up to 1.1 ps at ss. The step row now comes from a settling sweep up through every code and the wrap that holds each code six or seven periods and extrapolates each code's settled edge with one decay time for the sweep. Against the 8 ns holds the settled steps agreed within 0.43, 0.78 and 0.26 ps at tt, ss and ff. The largest settled steps are 17.32, 16.34 and 18.04 ps (pi bench, schematic, commits 51c1a90 and 114c38f). Holds of 3 ns failed the bench at ss.
- The settling sweep costs about 1,300 to 1,500 CPU s, so the model's delay table, which the characterisation builds twice at every corner, still comes from the 1.2 ns live sweep (411 CPU s at tt). The settled table moved clk_even 0.7 to 3.0 ps earlier and clk_odd 0.7 to 5.0 ps later than the live one at tt, and with it the model trained to dly 1 and code 36 where the live table gives dly 3 and code 3 (model bench, commit 114c38f).
- With mismatch the settled steps hold but the live ones do not. Two tt samples (`signoff sim signoff/lane.toml pi --corner tt --samples 2` on commit 8dec6c8) gave largest settled steps of 18.26 and 17.44 ps with none backward, as the nominal run's 17.36 ps. In the live sweep down, clk_even stepped backward 6 and 3 times and clk_odd 2 and 0 times, against the code by up to 7.6 ps, and the largest live step was 47.9 and 45.4 ps against 28.7 ps nominal. The sweep up had no backward step but 28 to 60 cycles against the code by up to 8.6 ps, where the nominal run had none. The cause is not found yet (`pi_mismatch`).
- With mismatch the live sweep down stepped backward 8 and 2 times in two tt samples and its largest live step was 47.7 and 45.4 ps, while the settling sweep showed none of it. Probes on a scratch copy of the live sweep put the backward moves at the mixing node's crossing and at the gain stages' inputs already. Each unit had a pair on each leg, and their offset difference moved the mixing node's one-period mean by 5 to 25 mV whenever the unit changed legs, by the same amount in every octant, with the crossing error following that mean (correlation 0.98 and 0.975). The step passed the AC coupling and decayed with its 2 ns time constant, so the 1.2 ns live sweep saw nearly all of it. A 40 fF mixing capacitor with a 0.34 ns coupling removed every backward step but left 30.74 ps on clk_odd in one sample (attempt 1, scratch, not kept).
- In attempt 2 each unit had one pair whose gates were steered between the legs by minimum PMOS passes, with a dummy gate on the leg it left, so both legs carried the same load at every code. With the register clock as drawn this gave no backward step and 30.23 and 29.65 ps with mismatch, but 31.9 ps without at tt (attempt 2, scratch live sweep). Each leg then carried about 29 fF of passes and gates against about 15 fF, and at an octant boundary going down the update came 90 ps before the gate signal's crossing, when the empty leg's old and new phases still differed by about 130 mV. Stiffer phase cells (1.5 kohm and 70 fF) and a slower switch-on of the units changed nothing, so the lag was set by when the empty leg's select changes.
- Moving the whole update earlier could not serve tt and ss together: four inverters fewer gave 19.9 ps at tt but 48.6 ps and 10 backward steps at ss, because the path from the mixing node to the steering lines is about 270 ps longer at ss, so an update placed for tt lands 100 to 160 ps before a crossing at ss and pushes it back by up to 16 ps. Chains two and six inverters shorter, or two longer, each failed at one of the two corners. In attempt 3 the phase selects alone were registered on their own clock two inverters ahead of rck. With plain drivers the old phase then turned off 88 ps ahead of the units' lines at ss and a code governed no clk_odd edge in the bench, so the select drivers pulled up through a weak 0.42/0.3 um pfet, the old phase turning off 40 to 70 ps after the units' lines and the new one turning on 20 to 50 ps ahead of them.
- On that circuit the pi bench gave no backward step at any corner, largest live steps of 26.07 ps at tt (24.44 and 25.25 ps in two mismatch samples), 23.11 ps at ss and 20.47 ps at ff, and largest settled steps of 17.04 (17.59 and 17.24), 19.09 and 18.78 ps (`signoff sim signoff/lane.toml pi`, schematic). The whole bench with two ss samples gave 24.0 ps live and 20.02 ps settled on sample 2 and stopped on sample 1, whose settling fit left code 0's edge moving 0.50 ps a period at the end, at the bench's limit. rx_pi drew 4.155 mW at tt against 4.09, and the tt lane trained with 0 errors to an eye of 117.22 mV and 0.98 UI at 21.585 pJ/bit.
- The clean-clone CI run on commit b102495 then lost the ss lane and model benches: the characterisation's live sweep, which steps up through the codes every 1.2 ns, stopped with "code 7 governs no edge" at ss. Going up through an octant boundary the leg whose select changes still holds its last unit until that unit moves, so a select registered ahead of the units gives that unit the new phase for about 250 ps at ss. The pi bench never stepped up live (its sweep up is the settling sweep), so it did not see it. Early selects serve only the sweep down, and attempt 3 was taken out, so rx_pi is again the circuit of commit 8a93f7c (`pi_mismatch`). Giving the steer cells width parameters had stopped ngspice with "Undefined parameter [swx_nrds]", so attempt 3's select drivers were cells of their own.

## Deserialiser

- The first clock buffers were sized from an estimate of 50 fF of latch clock gates a phase. The real load was near 100 fF, so cke and ckeb had 280 ps edges and every flop slowed down. The even clock now goes through a small input inverter and two 4 to 4.5 um drivers, giving 100 ps edges at tt.
- The first cut shifted the chains on the rising edge of clk_even and ran the divider on the falling edge, expecting the word load half a period after the chains. The divider and clk250 buffers took about 630 ps, so the load landed 60 ps after the chains' rising-data change and 95 ps before their falling-data change, and it passed only by luck. The chains now shift on the falling edge and the divider runs on the rising edge, with the load clock two stages after the divider, so the load sits 580 ps after the last chain change and 380 ps before the next at tt (610 and 340 ps at ss).
- Sampling the slicer outputs on the rising edge of their own clock left only the slicer's clock-to-q minus the deserialiser's clock insertion delay as hold margin, which a fast slicer at ff would eat. The first flop of each chain now samples on the falling edge of its own clock, half a period after the slicer decides.
- A stress run at ss with the samples arriving 550 ps after their clock showed the odd first flop sampling within about 30 ps of the data edge at its clock's midpoint, while the even one still had 120 ps. The odd clock had one buffer stage against the even clock's three, so the odd samples were taken earlier in their half period. The odd clock now has three stages as well.
- rx_deser held 802 of the lane's 1,901 transistors, and the lane cost about 19 CPU s a simulated ns at tt. Its flip-flops are now C2MOS master-slave cells of 8 transistors (20 before) and its divider latches a clocked inverter with an output inverter (6 against 10), which takes rx_deser to 346 transistors and, with the same change in tx_ser (426 to 282) and ten driver segments, the lane to 1,357. The word register keeps an output stack of 0.84/1.68 um for the 15 fF of logic load. Its slave now drives dq directly, so clk250 to data fell from 230.9 to 139.0 ps at tt, with 1939 ps of margin to the next rising edge (deser_timing). A 12 ns tt window with driven neighbours cost 18.9 CPU s a simulated ns against 24.4 with the old cells (scratch), 23% less for 29% fewer transistors, and still above the 8 of the budget (lane_runtime).
- rx_deser's outputs now float between clock edges and move from 57 mV below ground to 136 mV above vdd at the slave's clock edges by clock feedthrough (12 ns tt lane window, scratch), inside the 0.3 V rail check.
- With only the dividers given a start state, the first word out of rx_deser came from the solver (dq and eq all ones at 3.7 ns). Every flip-flop's output and master node, every latch's floating node and the dividers are now set by `.ic` to values that agree with the clock levels at t = 0, in the lane deck and the block decks. The first word is then all zeros, the samples taken before the streams start, and the first word carrying stream bits is still the one at 7.7 ns. deser_timing now compares 9 words from 6 ns instead of 7 words from 12 ns.
## Layout

rx_fir is drawn by layout/rx_fir.tcl. Figures in this section come from `signoff run` of a scratch configuration with the drawn block (DRC, LVS and extraction) or of signoff/rx_fir.toml, with the capacitance-only extraction, unless marked otherwise.

- A variable reused in the stage loop put the `in` label on a line track, and LVS found the port open. It now has its own name.
- The rail-to-track via stacks sat 0.5 um beyond the rail ends, so 25 pfet sources and wells of the capacitor drivers were not on vdd. The rails now run over the stacks. The vss rail had the same gap but reached vss through the substrate taps, which LVS does not flag.
- The generator's unused gate pads on the four-finger gain device were under metal1's minimum area (30 errors). They are joined by a metal1 bar.
- Single-unit group straps in metal3 had zero length and broke the minimum area; they extend 0.4 um past their end vias. Via enclosures grown across a strip's end broke metal1 spacing and are now grown along it.
- The devices sat 45 to 50 um from the nearest substrate tap (latch-up rule LU.2). A substrate-tap strip now runs between the resistor row and the devices.
- The line first ran on its own tracks, reached by 18 risers a stage 0.4 um from line_dc, and each line node carried 27 fF of wiring against the 4 fF estimate. The ss group delay at code 0 and 500 MHz went from 420 to 562 ps. The line now runs in metal3 straight over the capacitor gate contacts, and the gain devices are turned so that each stage's bus ends on the next stage's gate, which gives 20 fF and 517 ps.
- line5 coupled 14 fF to line_dc along the whole back tap while the line and line_dc units alternated. They now stand in separate groups, with 1.5 fF of coupling and 33 fF in all on line5.
- out carried 75 fF, mostly from the vdd track beside it and the switch-gate and vdd risers crossing it. It now runs below the steering switches with a metal1 vdd rail under them, 55 fF in all. The sum-node pole at ss is then 1.41 GHz against the 1.6 GHz asked for (fir_boost on the extracted block), and the highest boost at ss 9.07 dB.
- From 55 fF, out was redrawn on its own tracks: metal2 just above the main-tap devices with a short stub to each drain, a 0.3 um metal3 track on via stacks along the steering switches, no other wire of its layer beside it, the tap gate risers moved to the source side of each unit and the steering pairs' vdd rail lowered 1.6 um below it. out then carries 38.6 fF and the ss pole is 1.56 GHz (1.92 and 2.34 GHz at tt and ff, read on a 2 MHz grid from a scratch copy of fir_boost), with the highest boost at ss 9.86 dB. A metal4 track needed padded vias that cost more than it saved (44.2 against 43.6 fF), and the metal2 track first shorted out to vss through a dummy's drain via, which LVS caught. About 14 fF of what remains is the contact metal on out's 51 drains (fir_sum_pole).
- With the extracted wiring the line was too slow for its trim range: the pulse-peak shift was 567.3 ps at ss code 0, and tt and ff trimmed at codes 2 and 8 (fir_cell, extracted). The extra wiring, about 16 fF a line node, is close to the 16 fF of each stage's three always-on capacitor units, which are removed. The block then trims at codes 7, 2 and 12 to 510.4, 508.1 and 503.6 ps at tt, ss and ff, the codes of the schematic with its estimated loads.
- The estimated wire loads of the schematic (10 fF on ls, 20 fF on out, 4 fF on each line node) were ideal capacitors, which LVS refuses. They are gone, so a `--schematic` run now has no wiring at all, and every lane, fir, slicer and model figure comes from the extracted block.

## Planted circuit faults

The sign-off plants two sizing slips in the drawn equaliser, each in a copy of the project. Each slip is made in the schematic and in `layout/rx_fir.tcl` alike, so LVS still matches and DRC stays clean (checked on a scratch copy with each patch), and each build runs `make layout-netlist` because the benches simulate the merged extraction. With `make layout-gds` alone the copy kept the clean extraction, and the tool refused it as no extraction of the patched schematic, so nothing was caught.

| Patch | Slip | Configuration | Row |
|---|---|---|---|
| rx_fir_stage_resistors_swapped | delay-stage load drawn at 6.55 um and degeneration at 10.27 um, each other's length | signoff/lane.toml | boost_high |
| rx_fir_cap_unit_short | switched unit's MOS capacitor drawn at l 0.5 um, its width, instead of 1.35 um | signoff/rx_fir.toml | tap_delay |

- With the resistors swapped, the line's gain and bias no longer follow the replica stage in rx_ref. On the pfet-varactor trim, vin moved away from vref by more than the trim could reach, and the figures of this bullet are of that cell; on the lvt varactor trim, which reaches 67 mV at the least, the model trains through the fault (at tt with 0 UI of horizontal margin), so the fault is aimed at the fir bench's highest boost. In the clean-clone CI run on commit 935cd1f the sign-off caught it there with highest boosts of -0.58 to -1.31 dB over tt, ss and ff against 6 dB, and the fault phase took 226 s against 608 s when the fault ran the model bench at the three corners (df69858). The model bench fails training with cause offset at every corner, every slicer's trim ending at 31. At tt and ff the first calibration fails after 360 word clocks, with the model's trip points +36.2 to +38.2 and +41.7 to +43.8 mV. At ss the first calibration passes, and the second, after the sweep chose dly 11 and wt 13, fails after 174,212 word clocks, with trip points +31.8 to +33.5 mV. Without the patch the same runs train in 194,568 word clocks with trims 15 to 17 and horizontal margins of 0.826, 0.784 and 0.792 UI at tt, ss and ff. A model bench cost 354, 344 and 491 CPU s with the patch and 366, 336 and 522 without (`signoff sim signoff/lane.toml model` on commit f8b99f8 and a scratch copy of it). The sign-off has not judged this fault itself yet: `signoff run signoff/lane.toml --only faults` starts the lane bench in its clean pass, and was stopped there.
- With the short capacitor unit, every code step falls to about a third (8.0, 9.6 and 6.5 ps against 21.9, 26.5 and 18.1 ps from code 7 to 8 at tt, ss and ff) and the delay falls at every code, 345.8, 440.5 and 277.5 ps at code 7 against 505.0, 635.4 and 407.5. The codes still rise, so the trim search runs through. The trimmed delay is 409.4 ps at tt and 329.9 ps at ff, both at code 15, while ss still trims at code 13 to 498.2 ps. Without the patch the block trims at codes 7, 2 and 12 to 505.0, 503.3 and 498.4 ps. A fir_cell run cost 20.1, 22.2 and 30.4 CPU s with the patch and 15.7, 22.7 and 35.6 without (`signoff sim signoff/rx_fir.toml fir_cell`, same commits). `signoff run signoff/rx_fir.toml` ends SIGNOFF PASS with this fault and the open-source layout fault both caught.
- The bank's most significant group drawn at a lower bit's weight was not planted. Any weight under 7 units makes code 8 shorter than code 7, and the fir_cell search starts at those two codes and stops with an error on a shift that does not rise, which is a crash and not a failed row (read from the bench, not run).

## Lane bench

Figures in this section are schematic, from the lane bench in a clean-clone CI run (commit named) or from scratch runs of the same generated deck at the corner and length named.


- The first lane deck started clk1gb as a pulse delayed by half a period, so both transmit clocks sat low for the first half nanosecond. tx_ser's dividers then started one clk1g period late, d[7:0] changed 170 ps before its capturing clk250 edge, and 16 of 52 bits were already wrong at the transmit pad. Complementary clocks (clk1gb, ck_ib, ck_qb) now start from the opposite level at t = 0, and the bench fails when any d[7:0] edge lies within 1 ns of a capturing clk250 edge.
- ngspice ended a run with "timestep too small" and still exited 0 with a partial waveform, which the first bench would have measured. The bench now fails on that message and on a waveform that stops before the requested time.
- With Gear integration the data path with both neighbours driven stopped at 1.1 ns with a time step too small. Trapezoidal integration with gmin of 1e-11 and a 1e10 ohm shunt on every node ran the same deck through, with 20% fewer time points than plain trapezoidal.
- With the neighbours' SST drivers added to the whole lane (receiver clocking included), ngspice stopped at 7.4 ns with a time step too small, with trapezoidal and with Gear integration, after crawling for more than half an hour. In a later try the data path alone with driven neighbours stopped with a time step too small at tt at 14.28 ns with the bench's options, and at ss at 8 ps. With a 10 aF shunt capacitor on every node it stopped at tt at 34.26 ns, at the same time point again with 100 Newton iterations allowed a time point, and again with a second reltol option added (the run was unchanged by it). Newton took 27 iterations a time point against 4 without the neighbours. With the neighbours' pad_esd cells taken out the same deck ran through at 7 iterations a point. The neighbours' pads are now kit MiM capacitors of about the pad's 200 fF, and the whole lane with driven neighbours runs 20 ns at tt, ss and ff at 6 to 8 iterations a time point and about 27% more time than with quiet neighbours at tt. Crosstalk moved pad_rx by up to 13 mV and vin by up to 3 mV in that tt run. In the clean-clone CI run that followed, the tt and ff lanes with driven neighbours ran their 128 bits without error (eye 114.5 and 111.8 mV), but one ss window stopped at 44.55 ns with a time step too small, the trouble at the first neighbour's data source, which drives its tx_sst through 1 kohm. The lane bench terminates the neighbours quietly again, and the item stays open in signoff/pending as aggressors. In a scratch run with a kit inverter (2 um nfet, 4 um pfet) between each neighbour's data source and its tx_sst, the same ss window ran its whole 66 ns (64 bits, 0 errors, eye at vin 95.7 mV and 0.93 UI); it has not yet run at every corner in a CI run, so the bench does not use it yet.
- The latency search first returned the first delay without errors, which is the edge of the eye, not its middle. A unit test with a known delay caught it, and the search now returns the middle of the longest run of best delays.
- A whole-lane corner costs about 20 CPU seconds a simulated nanosecond (148 time points a nanosecond at 0.13 s each) and 130 s of netlist expansion, against the 2 s a nanosecond planned. The data path alone (transmitter, channel, equaliser and replica) ran at about 5 s a nanosecond on a loaded machine, so the receiver's clocked blocks (interpolator, slicers and deserialiser) take most of the rest. With ngspice's resource report a 10 ns tt run of the whole lane held 12,732 equations and spent 167 s of its 282 s in device evaluation, 62 s in factoring and 38 s in solving.
- The first clean-clone CI run was killed part way: eight code-search runs a corner, three corners side by side, held about 24 ngspice processes of 1.3 GB each and exhausted the machine's memory. The bench now runs three workers a corner.
- In the next CI run the sign-off's spec group took 3,284 s with the three lanes side by side, close to the lane bench's 60-minute limit. The 128 compared bits are now split over two whole-lane runs side by side, each starting from reset with its own five settling words and 64 compared bits, the second window's compared bits following on from the first's in the PRBS7 stream. Each window simulates 66 ns instead of 98 ns. The first clean-clone CI run with windows and quiet neighbours (commit 7fc57f5) took 4,253 s in the spec group, the ss lane about 69 minutes, while two 66 ns scratch runs shared the eight cores; the lane bench's limit is now 100 minutes.
- The KLU solver cut a 10 ns lane run's factor and solve time from 100 s to 28 s, with vin within 1.5 mV of the Sparse run, but with the neighbours driven it stopped every corner's data-path run with a time step too small in a neighbour's pad diodes, so the Sparse solver stays. A 20 ps or 50 ps largest time step saved a third of the time points but moved the sampling clock's edges by 1.6 ps and 7 ps and vin by 5 mV and 13 mV, so the step stays at 10 ps.
- The CI run after the first whole-corner run failed although every lane row was met: five rows of signoff/pending (prbs_bits, prbs_errors, lane_rate, eye_height, eye_width) had been written for corners not yet run, and the sign-off fails a pending row under which nothing fails. The rows went as soon as the run showed them met.
- With the run split into 13-word windows, the eye at vin covered only 48 of each window's 64 compared bits, because the bit count was cut by a fixed 40-bit allowance for the latency search before the latency was known. The count is now taken again from the found latency, and a unit test on a synthetic waveform (48 against 64 bits on the old code) holds it.
- The neighbours' data was first launched 100 ps after a clk1g edge, meant to switch their pads with the victim's, but their pads crossed mid-swing about 100 ps earlier than the victim's (84 against 186 ps after a clk1g edge modulo a UI, tt lane of CI commit faeb0d0); the delays of the two paths were not measured apart. The launch is now 200 ps after the edge; no run with driven neighbours has used it yet.
- The KLU solver was tried again once the neighbours' pads were capacitors. A 12 ns ss lane with driven neighbours ran through under it in 387 CPU s against 485 s with the Sparse solver, clock edges within 0.4 ps and vin within 1.4 mV. Whole corners then stopped with a time step too small (a step of 1.25e-23 s) in every run: the ss search's two data-path runs at 0.50 and 0.65 ns in pad_tx's diodes, and the whole-lane windows at 3.1 to 3.4 ns and 14.0 to 14.2 ns at tt, ss and ff, in the victim's pad diodes or at the first neighbour's far pad. The same decks run through with the Sparse solver, which stays.
- With a kit inverter (2 um nfet, 4 um pfet) between each neighbour's data source and its tx_sst, whole-lane windows with driven neighbours were run at every corner, Sparse solver, from the generated deck with the codes of the last CI run. With the neighbours launched 200 ps after a clk1g edge, both tt and ff windows and the second ss window ran through, and the first ss window stopped at 55.14 ns with a time step too small. With a 100 ps launch, both tt and ff windows and the first ss window ran through (ss eye 95.8 mV and 0.93 UI over 64 bits, 0 errors), and the second ss window stopped at 27.65 ns. The stopping runs crawl first: 3,287 and 6,211 CPU s of transient analysis to reach 27.65 and 55.14 ns, against about 35 CPU s a simulated ns in the ss windows that ran through. The node named at the stop is the first unknown that fails Newton's test (a source's branch current, vclk1g or vagg2), not the device at fault, and the cause is not found yet. Trapezoidal damping (xmu 0.49) stopped both ss windows earlier, at 38.6 and 18.9 ns, and cost about four times the CPU.
- A 10 aF capacitor from every node to ground (ngspice's cshunt option) ran both stopping ss windows through at the usual cost: the second window with the 100 ps launch (0 errors, eye 94.9 mV and 0.93 UI over 64 bits, 33.4 CPU s a simulated ns) and the first with the 200 ps launch (0 errors, 95.6 mV and 0.92 UI, 33.7 CPU s a simulated ns). On a 12 ns tt window it moved clock edges by at most 0.9 ps and vin by 2.8 mV and cost 15% more transient time. The node at fault was not found. cshunt helps where a node holds no capacitance of its own, and the channel ladder's series nodes are such nodes.
- The clean-clone CI run on commit 34897e4 (quiet neighbours, window tail 8 ns) took 43 minutes, with one scratch ss window sharing the machine for its first 35 minutes. Its lane figures equal those of the run on commit 7fc57f5, because the shorter tail leaves every time point before it unchanged.
- With the 10 aF shunt capacitors in every run of the bench, the ss search's wt 6 data-path run (quiet neighbours, the run whose DC copy node sat at a false operating point) stopped at 38.5 ns with a time step too small in a dummy device of rx_fir, where without them it runs through and prints a closed eye. The shunt capacitors belong only to the windows with driven neighbours.
- The clean-clone CI run on commit 95bf6d4 drove both neighbours in every window, with the shunt capacitors in the windows alone, and every corner compared its 128 bits without error: eye 112.5, 95.4 and 109.4 mV and 0.91, 0.92 and 0.87 UI at tt, ss and ff, against 115.2, 97.4 and 111.5 mV with quiet neighbours. The run took 41 minutes, the ss lane bench 4,693 CPU s.
- The search runs at ss whose DC copy node sat at 5.98e6 V passed the bench, which never looked at the operating point. Every ngspice run of the lane bench now has its log searched for failure messages, and every node of the initial transient solution that ngspice writes into the batch log, the neighbours' supply and inner nodes included, must lie within -0.3 V and vdd + 0.3 V. A missing, repeated or garbled table fails the run (tests/test_runlog.py). Both tt windows of the old cells held their 2,760 rows inside the rails (scratch).
- The eye height was the sum of the ones' and zeros' margins, so an eye 19 mV off vref read as 80.8 mV at ss wt 3 where the slicer saw 40.6 mV. The height is now twice the smaller margin at the best delay, and the opening and the offset from vref are printed beside it. One tt window of the old cells reads 111.49 mV where the old code printed 115.30 mV (scratch).
- Two windows were combined by the smaller of their figures, so two windows each 0.798 UI wide whose bits together open 0.598 UI read 0.798 UI, and a unit test asserted that rule. The margins of every compared bit of both windows are now taken on one grid of delays after each bit's launch. Two tt windows of the old cells give 0.900 UI together against 0.920 UI each (scratch).
- Each window was aligned with the bits sent on its own, so offsets of 20 and 21 bits both passed and 40 was accepted. One causal offset is now shared by both windows, the earliest with the fewest errors, and printed. A one-bit slip in either window gives over 20 errors in the unit test, and the tt windows of the old cells give offset 19 against a causal limit of 40 (scratch).
- eqo was saved and never read, so a dead or swapped error pair passed. eq is now compared with vin against vthr at each bit's sampling edge of clk_even or clk_odd, outside a guard of 38 mV (1.7 mV of residual offset after trim and up to 36 mV of kickback, rounded up). On the two tt windows of the old cells every one lay within -2.9 to +4.4 mV of vthr, because sign-sign adaptation puts vthr among the ones, so no one lay beyond the guard. The 64 zeros beyond it gave no mismatch. With no guard the same samples gave 46 mismatches, ones just above vthr called 1, which agrees with the slicer's trip being moved by its own kickback. A mismatch beyond the guard or an empty zeros' side fails the bench, and an empty ones' side is reported as unchecked (lane_error_slicer_ones in signoff/pending).
- The codes came from a short search on block runs at each corner, not from the training logic. The lane bench now characterises the model at its corner, trains the logic on it with logic/train.py and runs the transistor lane on the trained codes, and prints the model's eye, sampling phase and trip points beside the lane's.
- The first lane runs on trained codes stopped after training at every corner, because the training run prints seg in decimal and the model bench read it only in hex. The reader takes both now, with a unit test on the training run's own format.
- With start states on every latch and divider, the windows were cut to three settling words and eleven words. tt and ff ran without error (bit offsets 2 and 3), but at ss the first compared word carried bits from before the stream, so no causal offset fitted and 60 of 128 bits were wrong (signoff sim, trained codes). Read again with four settling words, the same ss waveforms gave 0 errors at offset 4, 0 error-slicer mismatches and an eye of 111.9 mV and 0.95 UI over 112 bits. The windows now have four settling words and twelve words, so each still compares 64 bits.
- The tt windows on trained codes cost 36.9 CPU s a simulated ns, against 24.3 with the old equaliser and 18.9 in a 12 ns tt lane with the lean flip-flops and the old equaliser. The revised equaliser's own PRBS7 run at tt takes 20 Newton iterations a time point under the trapezoidal rule, which is the likely cause; Gear integration, which cures it in the fir bench, moves the lane's clock edges by 2 to 4 ps and stays out of the lane.
- The likely cause named above was wrong. The extra Newton iterations came from pad_esd's junction diodes (Transmitter and pads), not from rx_fir. With the ESD diode devices the lane bench's windows cost 9.8, 10.3 and 9.6 CPU s a simulated ns at tt, ss and ff, against 27.4, 28.2 and 20.8 in the clean-clone CI run on commit 3ffa77c, and a corner's lane bench 2,186, 2,386 and 3,380 CPU s (signoff sim on commit b6a715a, retimed rx_pi, shared machine). The ff runs spend about 600 CPU s each in gmin stepping for the operating point, which was not looked into.
- With the retimed rx_pi and the earlier pads (commit a2f2f1f) the ff lane trained to code 33 and carried its 128 bits without error, but its eye at vin was 0.48 UI wide against the model's 0.948 (97.5% apart, model_eye_width_agree missed at ff). The slicers' kickback pulls vin down by about 50 mV some 40 ps after each decision, and at ff it took a one below vref, which splits the eye measured on vin into two runs. The kick follows the decision, so it moves no decision, and the model does not carry it. At the old codes the same dip had stopped about 3 mV above vref. With the ESD diode devices the ff lane trained to code 2 and its eye is 0.81 UI (16.5% from the model), so the row is met with the dip still within a few mV of vref (lane_kickback_ff).
- The first clean-clone CI run with the pi bench (commit 80233b5) lost the tt and ss lane benches: the kernel killed two windows' ngspice processes for memory. At that moment four lane windows held 2.5 GB each, the pi bench's six sweeps 1.2 GB each and the model bench's block runs up to 1.9 GB each, 23.4 GB in all on a 23 GB machine. The ff lane ran through and gave the figures of its `signoff sim` run. The model bench now makes one block run at a time and the pi bench one sweep at a time, and both are listed right after the lane, so that they run beside the lanes' block runs rather than beside their windows. The run took 44 minutes (2,628 s), over the 40 of the budget, with the ff lane as its longest chain (its windows spend about 600 CPU s each in gmin stepping for the operating point).
- The lane bench runs ngspice in its own mode because a 20 ns ss lane once stopped at 11 ps in the HSPICE compatibility mode (ngbehavior=hsa) that the sign-off tool sets for the block decks. With the ESD pads the 20 ns tt window of the CI deck (commit 0f5153e) runs through in both modes. They differ by up to 8.9 ps on clk_even and clk_odd, 13.9 ps at pad_rx's rising crossings and 1.8 mV on average (22.3 mV at most, at edges) in vin - vref after 5 ns, and give the same dq words; hsa took 278 against 197 CPU s of transient analysis (scratch runs side by side). The difference is larger than the 1 ps the lane's step and tolerance are held to, so one mode for every run is still to be chosen (lane_spice_mode).
- The lane, model and pi benches ran ngspice in its own mode, and the fir bench and the sign-off tool's decks in the HSPICE compatibility mode (ngbehavior=hsa). The difference is the kit's poly resistor, which puts half of its parasitic capacitance at each end through two instances with m = 0.5. In ngspice's own mode an m on any res_high_po instance in a deck (rx_term's legs, the rx_fir and rx_ref taps) makes ngspice pass m={m} to every line inside that subcircuit, which replaces the 0.5, so every poly resistor of the deck carries its whole capacitance at each end (a w = 0.69 um, l = 34.5 um resistor shows 2.67 fF at one end against 1.34 fF in hsa). Device currents at every size we use and the tt operating point were equal in both modes, and our own mode with the halves set through the width in a scratch copy of the kit reproduced the hsa tt window exactly. hsa also keeps only the bin each device uses, which takes 110 to 180 CPU s of netlist expansion and 0.4 GB from each lane window. In hsa the interpolator's delays are 8, 12 and 6 ps shorter at tt, ss and ff and the slicers' trip points move by up to 4.2 mV (20 ns scratch windows and model runs, cells of commit cf99d10). Every bench is to take hsa; the change is measured but not yet in a CI run (lane_spice_mode).
- KLU ran 20 ns lane windows through at every corner in both modes, with the Sparse solver's time points, clock edges within 0.05 ps and vin within 0.002 mV on average, now that the pads use the kit's ESD diode devices and the neighbours' pads are MiM capacitors. In hsa it cut the transient from 14.3, 12.7 and 15.6 to 9.7, 8.5 and 8.3 CPU s a simulated ns at tt, ss and ff, the matrix factor and solve time to about a quarter, and the ff gmin stepping by 60%. The model's trip, pulse and live interpolator runs agreed within 0.001 mV and 0.001 ps, the trip runs taking 22 to 44% less CPU and the interpolator run 25 to 31% less (scratch, loaded machine, not all pairs side by side). Not yet in a CI run (lane_runtime).
- At ss and ff the operating point is not unique where the idle forwarded clocks leave clk and clkb at the converters' trip point: across the two modes it differed by 20 to 26 mV at clk, clkb and rx_clkbuf and by 0.89 V at the slicer output e_odd at ss, which moves the first clock edges by up to 3 ps. It was taken for the reason why ff still needed gmin stepping, which the `.ic` start states turned out to be (below).
- The clean-clone CI run on commit 39c5e0a lost the tt and ss lanes' first windows to the kernel's memory killer (exit -9). Six lane windows of 2.6 GB, the pi bench's two sweeps a corner side by side at 1.3 GB each, the slicer bench's samples at about 1 GB each (now with rx_fir and rx_ref in every sample) and two scratch windows of other work took the machine to 23.4 GB. The ff lane ran through and met every row, and the tt and ss second windows read again from their waveforms gave 0 errors in 64 bits each. The lane windows and the pi sweeps now run one at a time; the clean-clone run on that change (8a8a7d2) had peaked at 15.5 GB half an hour in.
- The lane, model and pi benches now run in hsa with KLU (commits 504f48a and 7d997a2). The ff lane bench with two windows then cost 2,335 CPU s against 4,173 in the clean-clone CI run on 39c5e0a, at 7.72 and 8.18 CPU s a simulated ns, and carried its 128 bits without error (eye 110.95 mV and 0.90 UI, signoff sim on commit 8e7ee2f, schematic with the estimated wire loads). Its wall time was still 35 minutes: the characterisation took 9.5 minutes, because the interpolator's live sweep waited behind the first AC piece, and each window about 12.5 minutes, of which 5 went to the operating point.
- The characterisation now starts the interpolator sweep first, and the 128 compared bits come from one window of 20 words, which saves one operating point and four settling words (commits 3012c44 and 2cf86ef). The tt lane bench then took 17.4 minutes and 1,231 CPU s (characterisation 4.2 minutes, window 7.79 CPU s a simulated ns), with 128 bits, 0 errors and an eye of 113.1 mV and 0.96 UI (signoff sim on the schematic with the estimated wire loads).
- KLU in the slicer bench gave the same decisions and trip points to the printed digits in all four tt samples, for 1,190 CPU s against 1,436 in the clean-clone CI run on 39c5e0a (scratch signoff sim, less loaded machine).
- The pi bench's settling sweep took 25.6 minutes of wall time at ss as one run (1,529 CPU s for the bench, signoff sim on commit 192364a), and the sign-off starts the pi bench only after the slicer and fir benches, because it takes benches in the locked file's row order eight at a time. The sweep now runs as two runs of 32 codes side by side, each from reset, with one decay time fitted to both. The tt pi bench then took 14.7 minutes and 1,483 CPU s, with a largest settled step of 17.36 ps against 17.32 from one run (signoff sim on commit afa688d).
- Magic's netlist of the drawn rx_fir holds 456 devices, one a finger or unit, which LVS counts as 139 once parallel ones are merged. The fir bench at ss then cost 1,057 CPU s against 214 on the schematic, most of it in the 16 receivers of its PRBS7 run. The lane and rx_fir's own sign-off now simulate that netlist with parallel devices merged (layout/merge_parallel.py, 126 instances with m and mult), which gave the pulse-peak shifts of the unmerged netlist to 0.1 ps at every corner; the tt fir bench takes 325 CPU s on it.
- The clean-clone CI run on commit 109a721, the first with the extracted rx_fir, took 43.8 minutes and 18,293 CPU s, with memory at 15.73 GB above the idle machine. The next, on 4c50bbf, differed only in running rx_fir's own sign-off beside the lane's, and took 36.2 minutes and 11,516 CPU s with every figure but the CPU times equal. Every bench took 35 to 40% less CPU in the second run, so the host's speed, not the change, made most of the difference. In both, the sign-off started the pi bench 15 to 18 minutes in, after the twelve slicer samples, because it takes benches in the locked rows' order eight at a time, and the pi and ff model benches ended last.
- With the stock flow added, the clean-clone CI run on e2b5d21 took 34.8 minutes and 13,056 CPU s on a quiet machine, 1,521 CPU s of them in the flow, which starts after the logic bench 19 minutes in and ended last.
- CI now starts `flow/run.sh` with its own first step, and the flow bench waits on the flow's lock and reads reports stamped with a digest of the RTL, the SDC and the flow's configuration, failing on reports made from other sources. In the clean-clone CI run on commit df69858 the flow ended 16 minutes in, but its two threads ran beside eight benches, whose CPU a simulated ns rose from 6.87, 6.19 and 8.40 to 8.02, 7.90 and 9.27 at tt, ss and ff, and the spec benches took 2,145 s against 2,059 s on e2b5d21. The machine has no idle core in the first 25 minutes, so moving the flow only moved its CPU. The release check on the same tree (`signoff run signoff/lane.toml --release`, the flow already built and only read) took 1,908 s for its spec benches and 590 s for its faults, so the flow beside the benches cost them about four minutes.
- Three `signoff sim signoff/lane.toml lane` runs started side by side, one a corner, share the bench's run folder, and each emptied it at its start, so only the last corner's folder was left. They were stopped, and the three corners now run as one command (`--corner tt,ss,ff`) or each with its own `--out`.
- The planted equaliser fault reruns the model bench at tt, ss and ff after every spec bench has ended, and took 608 s of that run, most of it the ff characterisation at one worker. The whole run took 46.3 minutes and 17,184 CPU s with memory at 15.68 GB above the idle machine, against 40 minutes at most (`ci_time`).
- In the clean-clone CI run on commit 7d3eb1e on a quiet machine the whole-lane window cost 7.05, 6.87 and 7.18 CPU s a simulated ns at tt, ss and ff and the lane bench 1,057, 1,037 and 1,395 CPU s, and the model bench 358, 359 and 488 CPU s, so the 8 CPU s a ns and 600 CPU s a corner budgets were met and `lane_runtime` and `model_cpu_budget` left the pending list. The same benches took 8.66, 8.59 and 9.75 CPU s a ns in the run on 935cd1f, with two lane benches, a pi bench and a flow beside them.
- The ff window spent about 5 minutes of its operating point in dynamic gmin stepping. The cause was the `.ic` start states of tx_ser and rx_deser, not the idle clocks at the converters' trip point. The same ff window's operating point took 30 s of analysis with no `.ic`, 83 s with tx_ser's alone and 219 s with both, and idle clocks offset by 50 mV still took 206 s (scratch runs one at a time beside other work). A raised iteration limit still fell back to gmin stepping. With gmin stepping off, source stepping finds it in 27 s, within 0.1 mV of the gmin-stepped solution on every node but the error slicers' output latches, which with the slicer clocks low rest at either state or at mid-rail, as the data slicers' latches already did. The ff lane bench then repeated the figures of the last CI run to the printed digits (0 errors in 128 bits, eye 107.74 mV and 0.95 UI, 27.005 pJ/bit) for 1,221 CPU s in 15.8 minutes (`signoff sim` beside other work, extracted rx_fir).

### CI cost by bench

CPU seconds of each bench over its corners and samples, from the runs' own printed totals in two clean-clone CI runs on a quiet machine (`.ci/run` prints this table), with the architecture's shares. The slicer deck prints no CPU time in a sign-off run, so its figures come from scratch runs.

| bench | 7d3eb1e | 8695ee2 | share | change between the runs |
|---|---|---|---|---|
| lane | 3,489 | 3,622 | 3,600 | windows by source stepping, pipelined rx_core |
| pi | 2,674 | 3,441 | 1,800 | none; more benches beside it from the start |
| model | 1,205 | 0 | 1,350 | characterisation shared with the lane bench |
| slicer | about 3,100 | not printed (935 scratch) | 800 | one transient a sample |
| fir | 598 | 818 | 1,000 | none |
| logic | 387 | 588 | 450 | sequencer's next state kept as nets |
| flow run | 1,595 | 1,755 | 1,700 | three libraries |
| whole CI | 14,407 | 12,894 | 12,000 | |
| wall time (s) | 2,091 | 1,884 | 1,800 | |
| peak memory (GB) | 15.14 | 16.27 | 18 | |

- The levers were measured one at a time before the run. The slicer bench went from 3,015 to 935 CPU s for twelve samples. Sharing the characterisation saved the model bench's 437 CPU s at tt, and about 400 to 650 a corner in all. Source stepping cut an ff window's operating point from 219 to 27 s of analysis and one ff AC piece from 125 to 78 CPU s. The flow run took 1,755 CPU s at three libraries on the pipelined rx_core against 1,595 at two on the logic before.
- The spec phase took 1,673 s against 1,893 s on 7d3eb1e, and the fault phase 187 s against 169 s. The pi bench took 30% more CPU than in the run on 7d3eb1e, with the same circuit, because more benches ran beside it from the start.

## Energy

The lane draws 21.48 pJ/bit at tt against the 20 pJ/bit stretch. The termination and the SST driver take 12.08 pJ/bit between them, and the far-pad swing sets both, so we tried three receiver blocks, each scaled to half its current with every voltage and time constant held. Each figure in the table comes from `signoff sim` of a scratch configuration whose bench runs lane/lane.py with `--codes-file` on the trained tt codes (dly 3, wt 5, thr 16, code 6, trims 16, 16, 17 and 17), at tt, on the cells of commit f8b99f8 with the one block changed in a scratch copy of the circuits. The circuits of f8b99f8 are those of the clean-clone CI run on e2b5d21. rx_fir is the extracted netlist unless the row says schematic (`--schematic`). Every run compared 128 bits at bit offset 10 with 0 errors and 0 error-slicer mismatches. In this section a scratch figure comes from a deck under build/scratch, which is not committed.

| rx_fir | change | energy (pJ/bit) | rx_fir | rx_ref | rx_pi | eye at vin (mV, UI) |
|---|---|---|---|---|---|---|
| extracted | none | 21.482 | 3.533 | 2.533 | 2.015 | 114.31, 0.97 |
| schematic | none | 21.489 | 3.533 | 2.533 | 2.015 | 112.86, 0.95 |
| extracted | replica line at half current | 20.439 | 3.533 | 1.490 | 2.015 | 114.30, 0.97 |
| schematic | delay line at half current | 20.454 | 2.488 | 2.533 | 2.015 | 117.90, 0.96 |
| extracted | interpolator phase cells and gain stages at half current | 20.959 | 3.533 | 2.533 | 1.490 | 113.31, 0.97 |
| extracted | replica line, phase cells and gain stages | 19.916 | 3.533 | 1.490 | 1.490 | 113.30, 0.97 |
| extracted | replica line and the whole interpolator core | 19.741 | 3.533 | 1.490 | 1.316 | 113.35, 0.98 |
| extracted | the same with the register clock drivers doubled | 19.781 | 3.533 | 1.490 | 1.356 | 113.35, 0.98 |

The other shares did not move beyond 0.02 pJ/bit (tx_ser 0.331, tx_sst 4.098, rx_term 7.978, slicers 0.411 to 0.414, rx_clkbuf 0.207, rx_deser 0.375 to 0.388). No change is kept, and the circuits are as they were. The stretch is reached only with the interpolator at half current. Retimed, it matches the drawn interpolator's steps at tt but not at ss and ff.

- Replica line. The five-stage line in rx_ref draws 2.32 mA at tt (operating point of rx_ref alone, scratch), not the 1.6 mA that its move to full size added. Each stage became two of the equaliser's four 4.5 um fingers with two of its load and degeneration resistors in series, so the current density and the resistor ratio hold at every corner. line_dc, vref and vthr stayed at 1.20222, 1.13027 and 1.06624 V in the lane's operating point. The fir bench (tt, extracted) gave the figures of the full line (boost -1.12 to 13.25 dB, 500.0 ps at dly 7, eye centre within 1.77 mV of vref), and a vin - vref spread over the wt codes of 2.26 to 9.46 mV over its four seeds against 2.15 to 10.27 mV before. Adding resistors changes which device each seed's draw lands on, so we ran the fir bench's idle-pad offset deck on 120 seeds for both lines (scratch). The spread averaged 6.49 mV against 6.87, and vin - vref moved between wt 0 and 15 by 7.82 mV rms against 8.15, so the equaliser's own line and taps set the spread, and the smaller replica does not measurably add to it. It saves 1.04 pJ/bit, short of the 1.48 needed, so it is not kept alone.
- Delay line. Each rx_fir stage took the same halving, with cap units of half the gate area (0.42 by 0.8 um) and a half-width pull-down in their plate drivers, so the RC delay and the line gain hold. Only the schematic was run, because the drawn block would need its layout redrawn. It saved 1.04 pJ/bit against the schematic lane, short of the stretch, and it is not kept. On the schematic the fir bench gave 283.2 to 595.6 ps over the dly codes against 247.6 to 562.4 ps as drawn, 510.2 ps at dly 11 against 497.3 ps at dly 12, and a boost of -0.52 to 14.09 dB against -0.60 to 14.31 dB (tt, `--schematic`). The line is about 35 ps slower at every code, because the half cap units keep most of their overlap capacitance (0.42 um wide against 0.5 um) and the back tap's gates on line5 do not halve. The drawn block's wiring would not halve either.
- Interpolator. rx_pi's analog core draws 1.74 mA at tt (in mA, phase cells 0.58, units 0.39, gain stages 0.57, converters and trip replica 0.14, bias 0.05, from a 20 ns scratch run of its sections on their own supplies), and its register ranks about 0.5 mA. The phase cells and both gain stages at half current, with loads of two resistors in series, half-width pairs and half the filter capacitance, saved 0.52 pJ/bit. The pi bench (`signoff sim` of the scratch configuration, tt, schematic) gave a largest settled step of 17.32 ps and no backward step, but a largest live step of 35.03 ps against 28.70 ps as drawn and a cycle-to-cycle fall-back of 5.67 ps against 3.12, all on clk_odd in the sweep down. In that cut the phase cells' output capacitor fell to 8 fF against the full-size unit gates behind the mux, so selecting a cell moved its own pole more than before. Halving the whole core (phase cells with every capacitor scaled, mux pass devices, units, mixing load at 4 kohm and 62 fF, gain stages) gave 17.11 ps settled, no backward step, 32.18 ps live and 4.19 ps of fall-back, with rx_pi at 2.69 mW against 4.09 in the clean-clone CI run on e2b5d21 (pi bench). Runs of the sweep down alone gave 28.70 ps as drawn, 31.91 ps with the second gain stage as drawn and 30.15 ps with both gain stages as drawn (scratch). The first gain stage at half current adds about 21 ps from the mixing node's crossing to clk's (scratch run of the sections), which moves the register update against the unit currents, and the half-size core adds about 1.5 ps more for a reason not found. The register clock's two drivers at twice their width (rck1 2 and 4 um, rck2 6 and 12 um) take that time back. With them the half-size core gave 17.12 ps settled, no backward step, 28.69 ps live and 3.46 ps of fall-back at tt, with rx_pi at 2.77 mW (pi bench). The sweep down alone then gave 23.60 ps at ss and 20.65 ps at ff against 21.33 and 20.06 ps as drawn, with fall-backs of 8.09 and 2.15 ps against 5.31 and 1.87 (scratch, the drawn interpolator run the same way), so the retiming found at tt does not hold the margin at the other corners, and the change is not kept.
- Together, the replica line and the retimed half-size interpolator core reach 19.78 pJ/bit with 128 bits, no error and an eye of 113.35 mV and 0.98 UI against 114.31 mV and 0.97 UI. At the fixed code 6 clk_even now follows ck_i by 837.96 ps against 815.24, so the slicers sample 22.7 ps later than the training chose, which likely accounts for the 1 mV of eye. The whole lane bench with training (a scratch configuration running lane/lane.py as the sign-off's lane bench does, tt, extracted rx_fir, 1,008 CPU s) chose code 3 with the other codes unchanged and gave 128 bits, 0 errors, an eye of 114.94 mV and 0.98 UI, 19.780 pJ/bit and a model agreement of 6.47% in height and 1.02% in width, so at tt no row or margin of the lane is lowered. It would hold the stretch by 0.22 pJ/bit once the register update also suits ss and ff, for example by taking it from a point that tracks the gain path. Still to be run on it are the lane at ss and ff, the pi bench at ss and ff, the slicer bench, the pi_power_up deck and a pi bench with mismatch, in which half-size units carry 1.4 times the offset of the drawn ones (pi_mismatch).

## Logic

Figures in this section come from the logic bench or logic/train.py on the bit-by-bit model with its synthetic tt parameters, unless marked otherwise.

- The PI filter ran away. The signed accumulator was compared with a step cast from an unsigned parameter, so the comparison was unsigned and every negative sum stepped the code up, nearly every word clock. The step is now a signed localparam, and the accumulator is clamped to one step after a step.
- With one sign-sign step a word clock, thr wandered from 37 to 44 codes about a target of 40, because the ones' levels spread by about 6 codes either way, and the skew cases ended at 37, outside the two-code check against h0. The votes of the ones are now summed and thr steps when the sum reaches 32 either way, and the skew cases end at 40 against 40.
- The checker counted the alignment words. With its counts cleared only until pass, the last two FF00 words reached it and every passing case read 11 to 19 errors. The counts are now held clear for 15 word clocks after pass.
- With one settling word in a calibration read, every read saw the previous trim, because the slicer bytes reach the sequencer up to five word clocks after a trim changes. Every skew case timed out in calibration. The fastest calibration in the bench is now 6 settling words, and the product value 8.
- The model keeps its sampling phase unwrapped, so each turn of the code in the sweep slips the received stream by two bits, and sixteen latencies trained only 11, then 13, of the 16 word boundaries. The harness now clears the model's phase once the sweep is over and sets its latency against the main cursor of the chosen code, and the bench aims further runs at any boundary still untrained. All sixteen are trained. The word-offset cases run a shortened sweep dwell and skew padding to fit the bench's CPU time (logic_offset_cases), because sixteen trainings at product values would cost about 1,100 CPU s against 600.
- Icarus 13 returned wrong values for an automatic function with a loop called twice in one expression. The monitor's Gray decode then flagged steps between codes 2 and 3 as jumps, 192 in one training. The decode is now an XOR of shifts, and the difference is assigned first.
- yosys-slang turns an incomplete `always_comb` into a combinational loop, not a latch cell, so the synthesis test runs `check -assert` after `proc` and after `synth` as well as looking for latch cells.
- Icarus spent about 225 us a clk250 period in rx_core while its per-bit figures were `always_comb` loops. As continuous assignments with constant indices it takes about 86 us. The logic bench now takes 428 CPU s for its 23 cases against 600, and a training run 68 CPU s.

- tx_core's seg register first set segments 2k and 2k + 1 together, while tx_sst pairs segment n (idle high) with n + 5 (idle low), so a write could unbalance idle. A write now sets n and n + 5 from bit n, the reset value is the tt code 0x1EF, and an Icarus unit test reads back two writes.
- With the model's 2 mV rms noise a slicer whose trip at an end code lay within about three sigma of idle read both ones and zeros there, was taken as live input, and calibration restarted until it timed out with cause cal_timeout. A toggle at one end code is now checked ten codes inward, where an idle line reads constant, and on a quiet line the end codes are read again and judged by majority, so the slicer trims at the end code or fails with cause offset. The fresh reads are needed because a read taken on the last of the data can fail every slicer by majority. Trips 2 mV inside the ends now train with trims 30 and 0, and trips 2 mV beyond fail with cause offset after 360 word clocks.
- The sweep kept the first of equal margins, so ties went to the lowest dly (ss trained dly 0). rx_core now keeps a map of the points at the best margin, takes the dly row that holds the middle such point in sweep order, then the middle point of that row, and settles the loops there for one dwell to get code and thr. On a plateau of dly 3 to 10 and wt 4 to 10 it chooses dly 6 and wt 7.
- Icarus 13 miscounts `$countones` of an expression (11, 4 and 2 for one flipped bit), and the training bench's code monitor flagged single steps as jumps. The monitor now stores the flipped bits first and checks for a single one without `$countones`.
- With the lvt varactor trim the model's training failed at ff, 125 C, 1.71 V with cause no_data and every trim at 23, and at tt with trims 24 and 25 (`logic/train.py --trace` on the parameters of the model bench and on `tests/cases/model_tt.json`). The sweep ends about 3,600 word clocks before the transmitter's second idle phase, so the second calibration starts on data. With the old trim, whose ends lay inside the data's swing, the end codes toggled on data and the calibration read again until the line went idle; the new trim reaches 94 to 112 mV, past the data's swing, so both ends read constant and the search settled at the data's median, anywhere in the eye. The error slicers then sat 73 mV above vref, beyond every one, and no data was ever detected. rx_core now waits in a state of its own after the sweep, with the first calibration's trims and thr at the detection level, for 32 words in a row with no one beyond it, as the plan finds live input by amplitude, and then calibrates; with no idle line within the detection time-out it fails with cause cal_timeout. Both runs then trained in 194,569 word clocks with trims 16. The logic bench's case `second_cal_model_tt` trains on the model's tt parameters and fails with cause no_data without the wait.

## Logic flow

lane_logic goes through the stock OpenROAD flow on sky130hd (`flow/run.sh`) at the slow and fast Liberty corners with a 5% derate. Figures in this section come from the flow bench (`signoff sim signoff/lane.toml flow`, commit 8ae2530), from `flow/run.sh` on the commits named, or from the tx_ser_capture deck.

- The tx_ser_margin deck times the final 2:1 mux's retimed inputs against ck at 1 GHz, not d[7:0] against clk250, so it cannot constrain the logic's output ports. The tx_ser_capture deck sweeps one d bit across the falling clk250 and finds where the capture flip-flop takes the wrong value or settles more than 10% late: setup 254.4 and 164.7 ps, hold -118.3 and -47.8 ps at ss and ff.
- The capture deck first counted the 10% push-out from the clk250 pin's edge. The flip-flops are clocked by k250b, an inverter ahead of the pin, so their output moved only 5 to 27 ps after the pin edge, and 10% of that was under 3 ps. The push-out is now counted from k250b and the figures stay relative to the pin. Its first sweep also missed small setup leads, because clk250 falls about 0.3 ns later at ss than estimated, and it now sweeps 0.6 ns either side.
- The router leaves its DRC report empty when the route is clean, so an empty report could not be told from a lost one. The reader now also takes the router log's last violation count, and the two must agree.
- The routed design had 0 violations and met hold at both corners (0.232 and 0.105 ns), but missed setup by 20.92 ns at the slow corner and 3.89 ns at the fast one (CI run on e2b5d21). rx_core's phase filter ran the data history, the word phase, the integral's add and clamp, the phase sum and the code step, about twenty adders, in one clk250 cycle (26.0 ns at the slow corner against 4 ns). The vote counts now take two clk250 stages, nibbles and then chunks, the word's counts are registered at the word tick, and the word's phase is registered once more before the filter, whose accumulator takes the integral of the word before. The sequencer, the filter and the word figures load only at the word tick from registers that also load only then, so the SDC gives those paths two periods and keeps hold at the launching edge. The names of these registers are listed in the SDC, and a register missing from the list only keeps one period.
- The two-period paths rest on the word-tick registers loading only at the tick, which `flow/tick_check.py` proves on rx_core with Yosys. It reads the register list from the SDC itself, elaborates rx_core with read_slang and prep (flattened, every wire kept), cuts every flip-flop so that its present value is free, and proves with `sat` that with tick low and the resets released each listed bit's next value equals its present value. It also proves that tick toggles at every rx_clk250 edge. The proof covers every state, not only the reachable ones. Reset is asserted asynchronously and lies outside it. A name that is not a flip-flop, a garbled list and a failed or undecided proof fail the check, and a register that loads off the tick is named with its flip-flop. On commit 44f6c47 it proves 63 registers, 722 flip-flop bits, in about 2 s (`tests/test_tick_check.py` runs it). The proof is made on the RTL, not on the synthesised netlist.
- The platform's adder map made every adder and counter a ripple chain of fa and ha cells, about 0.4 ns a bit at the slow corner, so a 26-bit increment took 10.8 ns in OpenSTA on the synthesised netlist at the slow corner. The flow configuration now leaves adders to ABC, which keeps Yosys's parallel-prefix carry.
- ABC folded the word tick's enable into the carry chains of the incrementers (timer, elapsed, best_count, tx_core's count), so half, a one-period path, went through the whole chain. These increments and the sweep point's map bit are now kept nets.
- The PRBS7 checker took dq straight from its port, which settles 0.16 ns after the falling clk250, and added its mismatches into 32-bit counters in the same half period (6.83 ns short). It now reads the newest chunk from the history and counts in nibble and chunk stages, so its verdict on a chunk comes two clocks late and keeps the chunk's place in the word. Each 32-bit counter is a low part with a carry bit and three 9-bit slices whose increments are prepared a clock ahead, and a read takes a pending carry from those prepared slices. An Icarus test checks the clean count, three errors a flipped bit, a carry through two full slices and the stop short of wrapping.
- tx_core's count was compared with the phase length and incremented in one clock (1.39 ns short). The comparison and the low half's carry are now registered in the clock between word ticks.
- rx_rst_n reached about 1,400 flip-flops through delay cells that hold repair had added against its zero minimum input delay, and missed recovery by 0.46 ns. rx_core now releases its reset through two flip-flops, which keeps the word phase of half.
- Once the adders met, the ports were the worst paths, because the rx clock tree's 1.5 ns latency counts against their quarter-period budgets. After clock tree synthesis (commit e8926e1, placement parasitics) rx_reg_rdata's multiplexer missed by 1.39 ns, the analog codes by 0.40 ns and the received word's 16:1 multiplexer by 1.14 ns. Both cores' read data, the analog codes and the received word are now registered. A read returns the register addressed two clocks before in rx_core and one clock before in tx_core, and the received word leaves a word clock later, from the tick's copy of the history.
- Registering rx_reg_rdata straight from rx_reg_addr gave 32 flip-flops whose hold needs 1.5 ns of delay from the port, and in the run on commit 587219e hold repair left -0.22 ns at the slow corner, because the delay it could add pushed the same paths past setup. The address is now registered on its own first.
- d[7:0] missed tx_ser's setup by 0.25 ns (CI run on e2b5d21), because it left on the rising clk250 half a period before the falling-edge capture. d now leaves from the falling edge a whole period ahead, loaded from a byte that the rising edge before prepares, and reaches tx_ser at the same edges as before. The training testbench now asserts both resets with an edge, because the falling-edge register otherwise stayed unknown until the model first read d.
- The search's inside flag went from the history through thr's whole next-state logic in one period, 1.7 ns short in OpenSTA on the synthesised netlist. The middle chunk's flag is now registered a clock earlier from the newest chunk, the search's thr has its own register, the best map takes a point's margin one word clock after its search, and the plateau pick judges a row three word clocks after choosing it. Lengthening each search step by a word to register the flag instead took tx_after_rx to 200,201 word clocks against 200,000 in the logic bench.
- With these stages the phase loop sees a word's phase three word clocks later than before, and thr's loop two. Over the last half of each of the two lock steps of a tt training (logic/train.py on the lane_tt parameters of the CI run on e2b5d21) the code moves by 0.46 and 0.51 codes rms against 0.39 and 0.48 before, within three codes. The loops' changed paths move 96 of the 255 sweep margins by one or two codes, so the chosen point moves among points near the best margin, which stays 15, 15 and 13 codes at tt, ss and ff. The trainings on that run's lane and model files, which agree, end as below, each in 194,569 word clocks against 194,568 (the reset synchroniser's word). The final code is the lock's dither point, and 32 codes are one unit interval, so tt's code 36 samples 2 codes before code 6 within the unit interval and ff's 37 one code after code 4. The transistor lane has not been run at the new codes.

| corner | dly | wt | thr | code | trims | margin | source |
|---|---|---|---|---|---|---|---|
| tt | 3 | 5 | 16 | 6 | 16, 16, 17, 17 | 15 | before, commit f8b99f8 |
| tt | 5 | 5 | 16 | 36 | 16, 16, 17, 17 | 15 | after, commit db8e244 |
| ss | 2 | 6 | 17 | 5 | 15, 15, 16, 16 | 15 | before |
| ss | 2 | 6 | 18 | 5 | 15, 15, 16, 16 | 15 | after, commit db8e244 |
| ff | 14 | 5 | 15 | 4 | 17, 17, 17, 17 | 13 | before |
| ff | 13 | 5 | 14 | 37 | 17, 17, 17, 17 | 13 | after, commit db8e244 |

- With placement alone the slow corner's worst slack moved by about 0.2 ns between versions of the logic. `flow/run.sh` ended at 0.072 ns on commit 6031ccc, at -0.008 ns with hold -0.216 ns on commit 587219e, and 0.153 ns short after global routing on commit 5e6c9b3. The flow configuration now repairs setup to 0.2 ns over zero.
- On commit db8e244 `flow/run.sh` routes lane_logic with 0 violations, setup slack 0.167 and 1.328 ns and hold slack 0.311 and 0.079 ns at the slow and fast corners. The worst setup paths are the rx analog code ports (wt and dly, 0.17 to 0.20 ns), whose quarter-period budget the rx clock tree's latency of about 1.5 ns mostly takes.
- The planted reversed-thr fault no longer applied once rx_core was pipelined, because its context named `thr`, which the loop now sets through `thr_code`. The new patch test (`tests/test_fault_patches.py`) failed on it before any sign-off ran. The patch was made again on the pipelined rx_core with the same two swapped comparisons, and the logic bench in a patched copy still reports 23 failures (`signoff sim signoff/lane.toml logic` on commit 352fda6).
- The flow repaired and reported at ss_100C_1v60 and ff_n40C_1v95 only, and OpenSTA on its routed design gave -1.142 ns of setup slack at ss_n40C_1v60, where the cells are slower than hot at the same 1.60 V. With a third corner in `flow/config.mk` (`CORNERS = slow cold fast`, `COLD_LIB_FILES` the ss_n40C_1v60 library) and the slow rows taking the worse slow library, the flow on commit 935cd1f left -0.634 ns at the cold library, +0.057 ns at the hot one and +1.333 ns at the fast one, in 19.9 minutes and 2,159 CPU s (attempt 1). Its worst path was the threshold loop's vote sum into thr_code, a two-period path through four maj3 stages of 0.85 ns each, and 236 of its 387 failing endpoints were best_map's enables from half.
- At -40 C a clk250 period leaves about 2.6 ns of logic after the rx clock tree's 1.9 ns. rx_core was pipelined further (attempt 2). The sequencer and the best map load on registered copies of half, each toggling from its own output, because synthesis merged copies loaded from ~half into one flip-flop, and with every tick register on copies half drove nothing and was removed. The sequencer's next state is kept as nets ahead of one multiplexer, because synthesis folded half into its enable decoding through a 1.30 ns or4. The word's tick registers take both chunks' vote counts unsummed and sum them in the following word clock, the phase filter registers its two terms together, the calibration registers each count's distance from the majority, and the plateau pick registers its middle and rank, so the threshold loop now sees a word's level one word clock later and no other loop moved. The dly and wt port registers store the code XOR its reset value, because their set flip-flops took 1.40 ns from clock to output at cold against 0.82 ns. The flow buffered every output with a delay cell of 0.68 ns at cold, and now buffers the inputs alone. `flow/tick_check.py` proves the copies equal to half by induction (69 registers and 775 bits on the routed netlist), `flow/reports.py` prints each library's own slack and fails on a corner or library missing from the report, and the planted reversed-thr patch was made again on the new sequencer.
- On commit 8a93f7c with these changes `flow/run.sh` routes with 0 violations, setup slack -0.134, +0.354 and +1.302 ns and hold 0.416, 0.379 and 0.081 ns at the cold, hot and fast libraries, in 15.6 minutes and 1,692 CPU s. The 22 endpoints still short at the cold library are the phase filter's accumulator (-0.134 ns) and binary code, the PRBS checker's error count, the search's margin and thr, the register read and the thr port (`flow_setup_cold`). Banning the slow or3, or4, nor3, nor4 and a2111o cells gave -0.274 ns, and a one-hot read select with a registered inside flag -0.234 ns. The logic bench's 27 cases pass, in 742 CPU s against about 400, because Icarus takes about 35% longer on the sequencer's kept next state. On the synthetic parameters and on tests/cases/model_tt.json the trained codes moved by one step of dly, thr or code, or by 32 codes (one unit interval) at the same sampling point. thr_read and train_read were meant to leave each port flip-flop driving its port alone, but synthesis merges them back into the port registers.
- The word-tick multicycle paths were proved on the RTL alone (`flow/tick_check.py`), so logic that synthesis folds tick into ahead of a listed flip-flop, rather than a multiplexer, could have left a held value exposed to a path that settles only within two periods. `flow/run.sh` now runs the same proof on the synthesised and on the routed netlist after every flow run, with the cells read from their Liberty functions, and fails the flow if a listed flip-flop loads with tick low. The Liberty reader makes a cell with Q and Q_N two flip-flops on one D, whose states the proof would take as free of each other, so the two are merged first. On the netlists of the flow run on commit 935cd1f both give 62 registers and 715 flip-flop bits holding with tick low (716 in the RTL, where synthesis removed one constant bit), in about 6 s each. The asynchronous reset lies outside the proof, as in the RTL.

## Datasheet

- The datasheet target first put the run's name inside double quotes in the shell, so a name holding backticks ran them: a name quoting `.ci/run` started the whole CI in a working copy for about six minutes, beside a clean-clone CI run, before it was stopped. The Makefile now hands the name over through the environment, and a test name holding a backtick command runs nothing and appears word for word in the datasheet.
- The lane bench labelled every eye "schematic lane" although rx_fir is extracted. The label now names no netlist, and the datasheet titles its eyes with the netlists that each run folder lists.

## Model

Figures in this section come from the model's characterisation (`signoff sim signoff/lane.toml model_params`) on the schematic blocks, or from the model itself where marked.

- The pulse deck first released the driver at t = 0. The tx_ser state set by `.ic` reached the channel, and ngspice stopped at 48 ps with a time step too small after 277 CPU s. The driver is now held idle through the operating point and the first 2 ns, as in the lane's runs.
- While rx_fir held its DC copy, the tt pulse deck's operating point put the copy at 6.88e6 V, a false operating point of its res_xhigh_po, and the rail check stopped the run. A `.nodeset` of 1.1 V on the copy fixed it, and the AC decks of the same cells did not show it. The copy is now gone (Equaliser and replica).
- In the trip deck the ramp first started at its low end through the operating point, so rx_fir's DC copy settled at that level and moved vin by 84 mV against vref, and no trip point lay inside the ramp. The ramp now starts at the idle level.
- A 50 ps largest step in the trip deck cost 77 CPU s against 173 at 10 ps, but moved trip points by 3 to 8 mV, so the lane's 10 ps step is kept.
- The characterisation cost 728 CPU s at ss and 711 at ff against 600 a corner, and 518 to 616 at tt. KLU for the operating points and AC runs saved 17% of the AC runs, with gains equal within 1e-5, and trip ramps cut from 121 to 87 ns moved ss trip points by under 1.1 mV. A 10 aF shunt on the ss pulse deck gained nothing. What remains is the ss pulse run (256 to 286 CPU s, against 56 with rx_fir replaced by resistors, from rx_fir's own transient with the DC copy), the 256 explicit operating points of the AC runs, which are the rail check of every code, and the interpolator run (150 to 190 CPU s). The pulse run has not been repeated since the copy was removed (model_cpu_budget).
- At the old lane's tt codes (dly 8, wt 6, code 36) the model's eye is 114.9 mV and 0.956 UI (model on an earlier version of tests/cases/model_tt.json) against 115.2 mV and 0.91 UI for the transistor lane with quiet neighbours (clean-clone CI on commit 34897e4). The model's transient-against-AC pulse check at dly 8 wt 8 agrees within 0.8% of the 120.5 mV peak at tt.
- In the first clean-clone CI run with the model (commit 239dfb3) the tt model bench was killed (exit -9) in an AC run of the characterisation, whose ngspice process had grown to 3.25 GB, because every `ac` analysis keeps all node vectors and one process runs 128 codes, while three lanes ran beside it. Each code's plots are now dropped once written (`destroy all`), and the next clean-clone CI run (commit 3ffa77c) took 500, 498 and 699 CPU s for the model bench at tt, ss and ff.
- The lane and model benches characterised the same cells at every corner, each on its own, and their parameter files differed only in the CPU times they record (clean-clone CI run on commit 597d770). The first bench to reach a corner now characterises it under a lock and leaves the parameters in build/characterised, named by a digest of the corner, the model header, the cells and every file under model/, sim/, spicedata/ and channel/, and the other bench loads them. At tt the model bench then took 60 CPU s against 437, with the same training and margin (`signoff sim` of the lane and model benches side by side).
- The first side-by-side run of the shared characterisation stopped the lane bench with a KeyError, because the lane bench's environment has no SIGNOFF_SEED and the digest asked for it; the model bench characterised on its own. The digest now takes the seed, supply and temperature from the model header it already reads, and a unit test covers a header with another temperature.
