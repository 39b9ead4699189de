# Design notes

Each failure met while the blocks and the lane were built, with its cause and its fix. The figures quoted are schematic figures from the block's own deck at the corner named.

## Kit tables

- fT from the operating point's cgg came out about 1.6 times too high at L = 0.15 um, because BSIM4's cgg leaves out the gate overlap. The tables now divide gm by cgg plus cgso and cgdo, which matches the gate current of an AC run within 1%.
- The first stage decks failed with "Undefined parameter" because the stage subcircuit used instance parameters that had no default on its .subckt line. Every parameter now has a default there.
- The first FO4 measurement found no crossing, because the inverter under test sees a rising input at the first source edge (two inverters ahead of it), not a falling one. The edges were swapped in the measurement, and a unit test now checks rise and fall against a waveform with unequal delays.
- A degenerated stage with rs equal to rl and its output at 1.1 V has a gain of only 0.68 at tt and needs its gate at 1.68 V (1.77 V at ff), because gm times rs is only about 2 and the source sits at 0.7 V with body effect. The committed stage table uses rs = rl / 2 (gain 1.13 to 1.24, gate at 1.18 to 1.31 V).

## Channel

- The first ladder (0.72 ohm/mm at DC, skin onset at 0.66 GHz) lost only 2.7 dB at 1 GHz, because 7 dB over 40 mm needs about 2 ohm/mm of series resistance at 1 GHz. The DC resistance was raised to 1.0 ohm/mm and the skin onset moved down to 69 MHz, which gives 7.2 dB at 1 GHz with 2.9 dB at DC.
- With that much series loss the victim's impedance at 1 GHz is about 79 ohm and its phase delay about 9.8 ps/mm, although the lossless values stay at 50 ohm and 6.5 ps/mm. Lowering the lossless impedance to 40 ohm only brought the 1 GHz value down to 65 ohm, so the lossless 50 ohm was kept.

## Transmitter and pads

- tx_sst with res_xhigh_po series resistors converged to a false operating point (pad near -42 V, resistor nodes above 100 V) under ngspice's default Newton start. The kit's xhigh_po body is a behavioural resistor whose voltage-coefficient factor turns negative at a few volts across it, and the first Newton steps reach that region. The segments and rx_term now use res_high_po, a plain resistor, at the cost of a wider corner spread.
- The first final-mux retimers changed 105 to 125 ps after the clk1g edge, so the hold margin at ff sat near 100 ps. A long-channel inverter and a driving inverter were added behind each retimed input, which gives 176 ps of hold at ff and 164 ps of setup at ss.
- With the long-channel inverters driving the final TG mux directly, their weak pull-up made the mux node rise 58 ps later than it fell, and dout carried the same duty-cycle error to the pad. The delay pair now ends in a normal-length inverter (1 um / 2.6 um), and dout rising and falling edges agree within 3 ps at tt.
- The SST predrivers first switched the pull-up and pull-down gates together, and with a 48 um pull-up the predriver and crowbar share was about 3.9 mW at tt. The last two stages are now skewed so that each output device turns off before the other turns on, and the pull-up is 32 um, which brings the share to 2.4 mW.
- The 50 ohm within 15% target for all 8 segments is not met. res_high_po alone moves +17% at ss and -15% at ff against tt, and the output devices add a few percent. The first cut gives 59.9 and 61.1 ohm at ss and 42.2 and 41.5 ohm at ff (driving high and low). The termination uses the same resistor and moves the same way, so the pad swing ratio holds.
- An ngspice control line `let got = vs > vh` was read as output redirection into a file named vh, so every sampled bit compared as wrong. The comparison now uses `gt`.

## Equaliser and replica

- The switched delay caps had no effect on delay. The MOS caps were instanced with the line on the drain instead of the gate (SPICE order is d g s b); swapping the pins restored the steps.
- With the cap plates switched to ground by a lone nfet, the off plate leaked down to ground, the channel stayed inverted and the off caps added about 90 ps to code 0. Each unit now has an inverter that lifts its plate to vdd when deselected, so only the overlaps remain.
- Steering the back-tap gates with transmission gates at the 1.2 V line bias delayed the back tap by about 180 ps and lost 20% of its amplitude, because neither device of the gate is well on at that level. The back tap now steers drain currents instead, one unit on the line and one on the DC copy per finger, with the gates wired permanently.
- A multiplier `m=` on an instance of our own sub-cell did not scale the kit devices inside it in every case, so a 24-unit main tap drew the current of one unit. Every sub-cell now takes a `units` parameter passed to the kit devices' own `m`.
- vref sat 3.5 mV below vin at every weight code. The back-tap units in the equaliser drain through a steering switch and the replica's did not, so their drain voltages and currents differed. The replica now has an always-on copy of the switch above each back-tap unit, and so has the equaliser's dummy unit.
- The first full line ran 507 ps at ss code 0, outside the trim range it was meant to cover, because the off-state MOS caps (about 22% of their on value, from the depleted gate) and the stage's own drain junctions made most of the code 0 delay. Sharing drain strips between fingers, shortening the cap units and a 4% lower load resistor brought ss code 0 to 465 ps while ff code 15 still reaches 542 ps.
- With the main tap at 24 units the back tap's 15 units gave only 6.0 dB of boost at ss, with no margin. The main tap is now 20 units (weight range 15/20), which gives 8.1 dB at ss and keeps the DC gain positive at ff (0.04 of the pad at weight 15).
- The line's DC gain is 0.83 at ss and 1.16 at ff against 1 +- 15%, not yet met. The spread is the 1/gm part of each stage's gain, which moves with temperature at the 24 uA/um needed for the delay. A 30 um device narrows it to 0.85 to 1.14 but is 6% slower even with 10% more line current, which the replica's power budget cannot take.
- The threshold DAC's step grew from 4 mV to 4.9 mV when the sum resistor was raised from 665 to 820 ohm to bring vin near 1.1 V, because the threshold branch copies the sum resistor and the DAC current was set for the old value. The DAC bias resistor was lengthened to match, giving 3.8 to 4.3 mV a code over the corners.
- Our own corner runs first disagreed with the sign-off tool by 5 ps of delay and 0.2 dB of boost. The tool runs ngspice in HSPICE compatibility mode (ngbehavior=hsa), in which the low-frequency figures agreed and the high-frequency ones did not, so every block-deck figure is now taken in that mode. The lane bench is not yet: it writes its own .spiceinit into each run folder, which ngspice reads before the tool's, and in HSPICE compatibility mode a 20 ns ss lane with driven neighbours stopped at 11 ps with a time step too small. With a 10 aF shunt capacitor on every node the same 20 ns ran through, at about twice the time on a loaded machine; no whole corner has been run that way yet. Listed in signoff/pending as lane_spice_mode.

- Open: with PRBS7 at the pad, the mean of vin sits above vref by about 9 mV at tt and ff and by 30 mV (wt 3) and 91 mV (wt 6) at ss, in the lane bench's search runs with quiet neighbours, although the fir_wt deck with an idle pad holds them within 0.1 mV. The pad's mean was 0.818 V at ss against 0.861 V at tt. At ss wt 6 the eye at vin is closed, so the search picks wt 3. The cause is not found yet; the line's DC gain of 0.83 at ss and the stages' large-signal behaviour are the first suspects. Listed in signoff/pending as fir_data_offset.

## Slicer

- Trim by binary-weighted long-channel nfets from the x nodes to the tail (gate on the trim bit) failed. Their channel charge added about 100 fF to each x node, so the precharge did not finish in half a period and the step was far too coarse. The trim is now capacitive, on minimum-size varactors.
- With the StrongARM outputs on the top input of the SR latch NANDs, the trip point moved by about 18 mV with the held state, because the load on each output depended on the NAND's middle node. The outputs now drive the bottom device of each stack, whose channel sits at vss in both states, and the shift is below the 1 mV resolution of the ramp.
- Sign-magnitude trim on the x nodes compressed strongly at the ends of the range (steps from 8 mV near code 16 down to 3 mV at the ends) and gave only about 35 mV of range with pfet units. Offset-binary weighting keeps the total varactor load on each node constant, so the law is linear.
- The trim was non-monotonic between codes 15 and 16 while one side's varactors were driven straight from the bench and the other's through a minimum inverter, which let the source and drain bounce with the channel charge. Both sides now have drivers of equal strength, scaled with the bit weight.
- A multiplier `m=` on an instance of our own trim driver sub-cell did not scale the kit devices inside it, so every driver was minimum size. The driver now takes a `units` parameter that is passed to the kit devices' own `m`.
- Code 16 sat 4 mV off zero because one x node carried one more off-state varactor than the other. An always-off dummy unit balances them.
- Transient runs stopped with "timestep too small" on the trim nets once the pfet varactors (source tied to drain) were in. The benches use Gear integration.
- The first cut met the trim range but took 470 ps from clock to q at tt for a 5 mV input, because the output path had two buffer inverters and a lightly sized latch, and each gate of the kit costs 40 to 60 ps. Removing the buffers, a wider input pair and tail, and a NAND with a strong pull-up on the StrongARM input bring it to about 300 ps at tt and 380 ps at ss.
- With a stiff reference on one input and 1 kohm on the other, the tail node falling at the clock edge kicks the soft input down through the pair's gate capacitance and moves the trip point by -25 to -36 mV. Even and odd slicers on the same vin partly cancel this, because one tail falls while the other rises, but the error slicer against rx_ref's vthr still toggles 4 codes late at ff. Clock-driven nfet capacitors of 3 um on each input cancel it to within 5 mV at every corner. They are not in the cell, because they would add about 4 fF to each input on vin, and the calibration trims the static part out.

## Interpolator and clock buffers

- The first phase cells had a single RC pole, and the 45 degree phases came out 27 ps late at tt (152 ps after the 0 degree phase, 95 ps before the 90 degree one), because a sum of two filtered square waves is not a delayed copy of one. Interpolator steps rose towards the 45 degree phases and reached 19.6 ps at tt. A second RC pole was added to every phase cell, and the 0 and 90 degree cells were run at 0.7 of the current of the 45 degree cells so that all eight phases have one amplitude, which brought the tt steps to 13 to 17 ps.
- The CML-to-CMOS converter first used a resistor from the inverter's output back to its own input. The square-wave current through that resistor fought the input, and at ss the gate swing was only 50 mV, so clk missed edges for 3 ns after start-up and the duty cycle drifted. The CML swing was raised (3 kohm loads, a second gain stage) and the coupled gate is now biased from a replica inverter through a plain resistor.
- The phase cells first had mirror tails on the common bias line. Their source nodes swing 0.7 V at every input crossing, which kicked vbn by 24 mV peak to peak, moved every unit and gain-stage current with the input phase, and at ff left two codes 8 ps early with clk missing edges for 4 ns after start-up. The phase cells now have kit-resistor tails, and the vbn ripple is below 3 mV.
- With a 20 kohm bias resistor the coupled gates took about 1.5 ns to settle, which left several ps of error in a 6 ns run at ss. The resistor was cut to 5 kohm, and the bench clocks now leave mid-rail at time zero so that the operating point is close to the steady state.
- The first bench took the first clk_even edge after 5 ns of a 6 ns run. At ss one code's edge fell just after 5 ns, a period less settled than its neighbours, and a false 5.9 ps step appeared. The bench now runs 7.1 ns and takes the clk_even edge in the last nanosecond, where every code at ss is within about 1 ps of its steady state.
- A tt mismatch sample (seed 1) gave a 35 ps step and 4 backward steps with a pattern that repeated in every octant. The unit pairs' offsets reached the gain stages with the full DC gain of the mixing load while the 1 GHz signal sees its pole, so each unit moving between legs shifted the crossing by up to 13 ps. The gain stages are now AC coupled from the mixing node and biased at its own common mode, and the same sample gives an 18 ps largest step with none backward.
- In a second tt mismatch sample (seed 2) the transient of several codes stopped at its first time step. The converters sit at their trip point in the operating point, and the weak cross-coupled keeper between clk and clkb made that a metastable latch, whose first step into regeneration did not converge. The failed measure kept the previous code's value and showed as a 0 ps step. The keeper was removed (clk and clkb stay 500 ps apart without it), and ngspice's device bypass, which made the failures more frequent, was dropped from the bench.

## Deserialiser

- The first clock buffers were sized from an estimate of 50 fF of latch clock gates a phase. The real load was near 100 fF, so cke and ckeb had 280 ps edges and every flop slowed down. The even clock now goes through a small input inverter and two 4 to 4.5 um drivers, giving 100 ps edges at tt.
- The first cut shifted the chains on the rising edge of clk_even and ran the divider on the falling edge, expecting the word load half a period after the chains. The divider and clk250 buffers took about 630 ps, so the load landed 60 ps after the chains' rising-data change and 95 ps before their falling-data change, and it passed only by luck. The chains now shift on the falling edge and the divider runs on the rising edge, with the load clock two stages after the divider, so the load sits 580 ps after the last chain change and 380 ps before the next at tt (610 and 340 ps at ss).
- Sampling the slicer outputs on the rising edge of their own clock left only the slicer's clock-to-q minus the deserialiser's clock insertion delay as hold margin, which a fast slicer at ff would eat. The first flop of each chain now samples on the falling edge of its own clock, half a period after the slicer decides.
- A stress run at ss with the samples arriving 550 ps after their clock showed the odd first flop sampling within about 30 ps of the data edge at its clock's midpoint, while the even one still had 120 ps. The odd clock had one buffer stage against the even clock's three, so the odd samples were taken earlier in their half period. The odd clock now has three stages as well.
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
- With the 10 aF shunt capacitors in every run of the bench, the ss search's wt 6 data-path run (quiet neighbours, the run whose DC copy node sits at a false operating point) stopped at 38.5 ns with a time step too small in a dummy device of rx_fir, where without them it runs through and prints a closed eye. The shunt capacitors belong only to the windows with driven neighbours.
- The clean-clone CI run on commit 95bf6d4 drove both neighbours in every window, with the shunt capacitors in the windows alone, and every corner compared its 128 bits without error: eye 112.5, 95.4 and 109.4 mV and 0.91, 0.92 and 0.87 UI at tt, ss and ff, against 115.2, 97.4 and 111.5 mV with quiet neighbours. The run took 41 minutes, the ss lane bench 4,693 CPU s.
