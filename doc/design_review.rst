Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification, the plan and the locked limits. Each finding below came with a
failing case worked by hand. The fixes are in the architecture, and every
serious finding has a deck or a run that covers it. A second review of the plan
gave the cases S1 to S4, which were worked through the same way. Later the
first lane was reviewed (V1 to V14), then the revised plan (P1 to P5), and
then the trained lane (Q1 to Q8). The reviews of the drawn and routed lane (W1
to W6) and of the third revision of the plan (T1 to T5) have sections of their
own below.

State describes the project as it is now. "Deck" means a plain ngspice deck in
``benches/`` that prints the named quantity, and "bench" a command bench. Both
run with ``signoff sim signoff/lane.toml NAME --corner CORNER`` (``make review``
for the decks). A "scratch" run is the committed deck run by hand outside the
sign-off tool. The figures in the last column name the corner and the deck,
bench or run that gave them, and say whether they come from the schematic
netlists, from rx_fir's extracted layout or from the bit-by-bit model. rx_fir
is the one drawn block, and every bench that holds it simulates its extracted
netlist from commit 2cf86ef on. "CI on COMMIT" names a clean-clone run of
``.ci/run``.

.. list-table::
   :header-rows: 1
   :widths: 5 22 8 20 20 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - R1
     - A plain resistor-loaded delay stage has a gain near 2.8, so five stages
       turn a 5 mV offset into a rail and clip the pad signal in stage 2.
     - serious
     - Degenerated stages whose gain is a ratio of like kit resistors, equal
       input and output common mode, a level shift ahead of stage 1.
     - ``fir_dc`` deck: each stage's DC level and the line's DC gain. The fir
       bench checks every operating point against the rails.
     - Met. Line DC gain 1.040, 0.966 and 1.031 at tt, ss and ff, stage
       outputs alternating between 1.200 and 1.178 V, 1.182 and 1.119 V,
       1.205 and 1.238 V (``fir_dc``, schematic).
   * - R2, L2
     - With vthr above vref the error slicer says 1 on every one, thr runs to
       its end and the detector averages zero; the sweep then picks no boost.
     - serious
     - vthr = vref - thr, with the polarity table of the architecture; a thr
       at either end of its range ends training with fail status.
     - Slicer bench: known answer, vin 100 mV below vref, the error slicers'
       toggle code against the expected one. Logic bench: thr within two
       codes of the model's h0 in every passing case, and a planted reversed
       thr step.
     - Met in the logic, partly met in the slicer. Logic bench: 0 failures in
       23 cases with thr checked against h0, and 20 failures with
       ``tests/faults/thr_step_reversed.patch`` applied, each ending with fail
       status, cause thr_range (``logic`` bench on a copy of the tree, model
       with synthetic tt parameters). Slicer bench at tt, nominal: the error
       slicers change at thr 24 against 26 expected, and the data slicers read
       1 (schematic). In scratch mismatch samples (seeds 1 to 4 at tt, ss and
       ff) they change 0 to 2 codes below the expected code, from the data
       slicers' kickback on vin at the ones' level (``slicer_thr_known``).
       The ``slicer_thr`` deck has not been rerun on the new slicer; with the
       old cell and a 1 kohm source it gave 26, 26 and 27.
   * - R3, L1, B1
     - The back tap's DC current grows with wt and moves vin against a fixed
       vref by tens of mV, beyond the trim and the ss half-eye.
     - serious
     - Back-tap fingers steer between the line output and a DC level, so
       vin's DC level does not move with wt. The DC level is now line_dc from
       the replica (V9).
     - ``fir_wt`` deck: vin minus vref at all 16 wt codes with the pad idle,
       within one trim step. Fir bench: eye centre against vref with PRBS7 at
       all 16 wt codes (V12).
     - Met with an idle pad, partly met with data. ``fir_wt``: 0.002, 0.21
       and 0.08 mV at tt, ss and ff. Fir bench with PRBS7, worst of 16 codes:
       1.88 mV at tt (wt 1), +3.404 mV at ss and -3.33 mV at ff (both wt 15),
       against one trim step of 3.4 mV, so ss is over by 0.004 mV
       (schematic, ``fir_data_offset``).
   * - R4
     - At 0.45 V on the pad the taps' gates sit at threshold, so gm differs
       2.1 to 1 between the rails and one weight cannot cancel the post-cursor
       on both.
     - serious
     - DC-coupled attenuating level shift, degenerated main tap.
     - ``fir_swing`` deck: full pad steps, one and zero levels about vref.
     - Met at tt, open at ss and ff. One and zero levels at wt 15 are 34.0 and
       31.6 mV at tt (7.1%), 39.9 and 46.8 mV at ss (15.9%), 34.9 and 28.4 mV
       at ff (20.8%), 6.9 and 6.6 mV apart at ss and ff (``fir_swing``,
       schematic). The taps cancel at DC at high weight while their
       second-order terms add. Listed as ``fir_swing_ff``.
   * - R5
     - The model draws its own slicer offsets and a relative interpolator
       phase, so its codes miss the lane's eye.
     - moderate
     - The model takes trip points from a block deck with the pad held idle
       (P4) and the interpolator's absolute delay with real loads.
     - Lane bench prints model and transistor eye, sampling phase from the
       best phase, and the trip points with the trained trims.
     - Partly met. The model's characterisation runs at tt, ss and ff
       (``model_params``, schematic blocks): trip points from the trip deck
       and the interpolator delay from a live-stepped run of rx_pi with four
       slicers and rx_deser's clock inputs as load. At the old lane's tt codes
       (dly 8, wt 6, code 36) the model eye is 114.9 mV and 0.956 UI against
       115.2 mV and 0.91 UI for the transistor lane with quiet neighbours
       (model on ``tests/cases/model_tt.json``, and the clean-clone CI run on
       commit 34897e4). The lane bench now trains on the model and prints the
       comparison. Lane figures: see README.
   * - L3
     - The receiver leaves reset after the transmitter's idle window, so
       calibration follows live data and fails a good slicer.
     - serious
     - Each slicer read at codes 0 and 31 (quiet, live, beyond range), trim of
       at least 52 mV, idle asserted by reset and longer than calibration plus
       reset skew.
     - Logic bench releases TX before, with and after RX, and plants an
       offset beyond the trim.
     - Met in the logic, open in the trim range. Logic bench: TX released
       4,096 word clocks before, with and after RX, each passed (190,472,
       194,568 and 198,664 word clocks), and an error slicer offset of 80 mV
       ends with fail status, cause offset (model, synthetic tt). The trim
       reaches 37.0 to 45.4 mV from a slicer's code-16 trip at the nearer end
       against 52 mV (slicer bench, scratch mismatch samples, seeds 1 to 4 at
       tt, ss and ff, schematic), listed as ``slicer_trim_range``.
   * - L4, B3
     - Edges faster than the 250 ps between phases give steps up to 161 ps
       near mid-weight, and weights (15 - w, w) give zero steps at quadrant
       ends.
     - serious
     - Fixed first stage to 8 phases, 8 thermometer units weighted
       (8 - w, w).
     - pi bench at ff with the fastest bench edges (30 ps), stepping live.
     - Met live. ``step_max_ps`` is 28.99, 21.14 and 20.21 at tt, ss and ff
       and ``backward_steps`` 0 at every corner, with 30 ps forwarded-clock
       edges at ff (pi bench, schematic, ``signoff sim`` on commit fb1f374).
       The mismatch run has not been met on the retimed rx_pi (W4,
       ``pi_mismatch``).
   * - L5
     - The PRBS7 checker predicts 0 on an all-zero stream, and every word
       offset passes.
     - moderate
     - Non-zero seed, a ones count per 127-bit window, an alignment word.
     - Logic bench: all 16 word offsets, a zero seed, a stuck-low input.
     - Met (logic bench, model with synthetic tt parameters). A zero seed
       ends with fail status, cause no_data, and the checker invalid. dq and
       eq held at 0 end with fail status and the checker invalid. All sixteen
       word boundaries are trained, and the words received after pass equal
       the words sent. The word-offset cases run a shortened sweep dwell and
       skew padding to fit the bench's CPU time (``logic_offset_cases``).
   * - B2
     - A stage gain spread of 10% moves the line gain from 0.59 to 1.61, so a
       weight range sized at tt gives 2.7 dB at ss or a DC gain through zero
       at ff.
     - serious
     - Line DC gain within 1 +- 15% by resistor ratios, weights sized for
       6 dB at the lowest line gain with the DC gain's sign kept at the
       highest.
     - Fir bench: boost and DC gain at every wt code.
     - Met for the boost, open for the pole. On the extracted rx_fir the
       boost is -1.12 to 13.25 dB at tt, -1.48 to 9.89 dB at ss and -0.84 to
       13.90 dB at ff, DC gain at wt 15 0.066, 0.081 and 0.069 (sign kept)
       (fir bench, the clean-clone CI run on commit 109a721). The sum-node pole of the
       extracted block is 1.92, 1.56 and 2.34 GHz (``fir_boost`` on a 2 MHz
       grid, scratch), under 1.6 GHz at ss (``fir_sum_pole``). Line DC gain
       as in R1.
   * - B4
     - The final transmit mux's unretimed input changes up to 600 ps after a
       clk1g edge at ss, against a 410 ps window.
     - moderate
     - Both inputs of the final mux retimed on clk1g.
     - ``tx_ser_margin`` deck: setup and hold margin at ss and ff.
     - Met. Setup margin 268.9, 201.7 and 320.5 ps, hold margin 199.1, 285.3
       and 146.2 ps at tt, ss and ff (``tx_ser_margin``, schematic, lean
       flip-flops). Scratch runs at ff, 1.71 V, 125 C and ss, 1.71 V, -40 C
       gave 281.5 and 190.0 ps, 194.1 and 254.7 ps.
   * - B5
     - The energy table summed short, predrivers were missing, and aggressors
       on the same supply added 26.9 pJ/bit.
     - moderate
     - Corrected table, 10 kohm replica divider, aggressors and bench sources
       on their own supply.
     - Lane bench integrates only the IP's supply pins and prints each
       block's share.
     - Met in the bench. Each block has its own supply source in the lane
       deck, and the neighbours, their terminations and the bench sources sit
       on supplies the bench does not count. tx_sst with rx_term draws
       26.27 mW at tt with 8 segments against 27 mW (``tx_path``, schematic).
       Lane figures: see README.
   * - S1
     - A live interpolator step from code 31 to 32 changes all six bits with
       skew between them, so rx_pi can pass through 000000 or 111111, gain or
       lose a clock edge and shift every later word by two bits. Static codes
       in every bench hide it.
     - serious
     - Retime the code inside rx_pi, move one unit a step, and switch a leg's
       phase only while its weight is zero. The pi bench steps codes live in
       both directions, through the wrap, and counts edges.
     - pi bench with live code steps.
     - Met. rx_pi registers a Gray code in two ranks and moves one unit a
       step, and a leg's phase select changes only while the leg is empty.
       The pi bench steps the code live through all 64 codes and the wrap in
       both directions and counts edges: none added or dropped and no code
       step backwards at tt, ss and ff (pi bench, schematic, ``signoff sim``
       on commit fb1f374). The bench costs 801, 1,181 and 1,246 CPU s a
       corner on a loaded machine.
   * - S2
     - The second offset calibration starts up to 165,888 word clocks after
       reset, long after the transmitter's only idle window, so calibration
       sees live data and times out on a good link.
     - serious
     - tx_core runs a fixed schedule of idle, PRBS, second idle, PRBS and
       alignment word, each phase longer than the receiver's worst case plus
       reset skew; the training bench runs the real tx_core.
     - Logic bench with tx_core.
     - Met (logic bench, model with synthetic tt parameters). tx_core sends
       idle 12,288, PRBS7 161,792, idle 12,288 and PRBS7 8,192 word clocks,
       then four alignment words, the lengths derived from the receiver's step
       lengths plus a skew of 4,096. The three skew cases pass within 200,000
       word clocks.
   * - S3
     - A calibration that ends early starts clock recovery while the
       transmitter still idles, so a slicer offset walks thr to 0 and ends
       training with fail status, or lock times out.
     - serious
     - After calibration, hold the loops and the lock time-out until data is
       detected (P1), under a separate time-out longer than the idle window
       plus skew; test both extremes of reset skew.
     - Logic bench at both reset-skew extremes.
     - Met (logic bench, model with synthetic tt parameters). Wait for data
       has a time-out of 20,480 word clocks, and TX released 4,096 word clocks
       before and after RX both pass with the fastest calibration.
   * - S4
     - rx_deser changes dq just after a rising clk250 that reaches the logic's
       flops half a nanosecond later, so they take the new byte or a mix; tx_ser
       has the matching problem.
     - serious
     - Launch and capture on opposite clk250 edges at both boundaries, and
       constrain the flow's ports with clock-to-data, setup and hold measured
       on tx_ser and rx_deser at ss and ff.
     - ``deser_timing`` and ``tx_path`` decks; the flow's port constraints.
     - Met. tx_ser captures d[7:0] on the
       falling edge of clk250 and rx_deser loads dq and eq after it, so the
       logic launches and captures on rising edges. With the lean flip-flops
       rx_deser's clk250-to-data is 139.0, 161.1 and 117.9 ps and its margin to
       the next rising edge 1939, 1929 and 1940 ps at tt, ss and ff, with no
       error in 9 words (``deser_timing``, schematic). The flow constrains
       dq and eq with rx_deser's clk250-to-data and d[7:0] with tx_ser's
       setup and hold from the ``tx_ser_capture`` deck (254.4 and -118.3 ps
       at ss, 164.7 and -47.8 ps at ff). d[7:0] now leaves from the falling
       edge a period ahead of the capture. The routed logic meets setup and
       hold at both corners: setup 0.197 and 1.317 ns, hold 0.215 and 0.064 ns
       at the slow and fast corners (flow bench, the clean-clone CI run on
       commit df69858).
   * - V1
     - In both ss search runs the DC copy node sat at 5.98e6 V (res_xhigh_po),
       so the back tap was dead, wt 6 read as a closed eye and the search chose
       wt 3 and a phase 20 to 25 ps off.
     - serious
     - Every run's operating point checked against the rails, failing the
       bench; no res_xhigh_po where a run does not check its node.
     - Lane bench operating-point check, ``tests/test_runlog.py``; fir bench
       operating-point check.
     - Met in the benches and in the equaliser. A node at 5.98e6 V, 2.11 V or
       -0.31 V fails at vdd 1.8 V, and a missing, repeated or garbled table
       fails (unit tests). A tt lane window on the old cells held 2,760
       operating-point rows inside the rails (scratch, schematic). rx_fir and
       rx_ref hold no res_xhigh_po, and the DC copy is gone (V9). The ss
       training rerun: lane figures: see README.
   * - V2
     - At ss wt 3 the margins at the eye centre were 20.3 and 58.3 mV, and the
       bench printed their sum, 80.8 mV, where the slicer sees 40.6 mV.
     - serious
     - Height is twice the smaller margin against vref at the best phase,
       with opening and offset printed beside it.
     - Unit test with a known offset eye.
     - Met. The test's margins of 20.3 and 58.3 mV give 40.6 mV high, 78.6 mV
       opening and 19.0 mV offset in both orders. On one tt window of the old
       cells the bench prints 111.49 mV where the old code printed 115.30 mV
       (scratch, schematic).
   * - V3
     - Two windows each 0.798 UI wide whose bits together open only 0.598 UI
       were reported as 0.798 UI.
     - serious
     - Margins of all compared bits on one absolute time grid.
     - Unit test with two offset windows.
     - Met. The test gives 0.598 UI in both orders. Two tt windows of the old
       cells give 0.900 UI together, each 0.920 UI alone (scratch,
       schematic).
   * - V4
     - eqo was saved and never read, so a dead error pair, a broken vthr or
       swapped e_even and e_odd passed.
     - serious
     - eq compared with vin beyond vthr at the sampling instants, mismatches
       printed.
     - Lane bench ``error_slicer_mismatches``; unit test with a swapped pair.
     - Partly met. A swapped pair gives 6 mismatches of 8 samples (unit
       test). Two tt windows of the old cells gave 0 mismatches, with 64 zeros
       beyond the guard and none of the ones (scratch, schematic), so the
       ones' side is reported unchecked (P5). No locked row reads the count,
       and the lane bench fails on a mismatch beyond the guard. Lane figures:
       see README.
   * - V5
     - Offsets of 20 and 21 bits in the two windows both gave 0 errors, 40 was
       accepted, and the 128 bits need not be successive.
     - moderate
     - One causal offset shared by both windows, printed.
     - Unit test with a one-bit slip.
     - Met. A one-bit slip in either window gives over 20 errors (unit test).
       Two tt windows of the old cells give ``bit_offset`` 19 against a causal
       limit of 40 (scratch, schematic).
   * - V6
     - A transient stopped at 2 ns of 8 would read 4.28% against the 5% row,
       because ngspice exits 0 after a time step too small.
     - moderate
     - End time and log checked as in the lane bench.
     - Unit test on a truncated waveform.
     - Met. A run ending at 2 ns of 8 fails (unit test). The channel bench at
       tt still gives 7.207 dB at 1 GHz and 0.01% pulse error (channel
       model).
   * - V7
     - Eight 400 ohm segments give 59.9 to 61.1 ohm at ss with every segment
       on, against 57.5 ohm, and the code can only raise it.
     - serious
     - Ten segments switched in pairs, seg code per corner from the
       output-resistance deck.
     - ``tx_sst_rout`` at every corner with the chosen code.
     - Met. 50.27 and 50.25 ohm at tt with 8 segments, 47.65 and 48.86 ohm at
       ss with 10, 56.87 and 55.30 ohm at ff with 6, driving high and low
       (``tx_sst_rout``, schematic). At ff only 0.6 ohm is left driving high.
       Scratch runs at ff, 1.71 V, 125 C (8 segments) and ss, 1.71 V, -40 C
       (10 segments) also fall within 15%.
   * - V8
     - At ss a live step from code 31 to 32 with code5 300 ps late held 000000
       for 300 ps and moved clk_even 98.7 ps late for one cycle.
     - serious
     - Gray code from the logic, one step an update, registered inside rx_pi
       on its own clock.
     - pi bench stepping live through the wrap in both directions with a
       skewed bit, counting edges.
     - Met. rx_pi registers the Gray code in a static first rank and every
       steering line in a second rank clocked midway between the crossings.
       Stepped live through all 64 codes and the wrap in both directions with
       the changing bit 300 ps late, the steering lines took every code in
       order, no edge was added or dropped, no code step moved an edge
       backwards, and the largest live step was 28.99, 21.14 and 20.21 ps at
       tt, ss and ff (pi bench, schematic, ``signoff sim`` on commit fb1f374).
       A cycle after a step falls back by up to 3.19, 5.02 and 2.01 ps,
       printed as ``cycle_rebound_ps``. The step row now reads settled edges
       (Q5).
   * - V9
     - The DC copy was a 220 kohm and 6.7 pF low-pass of the line, so a run of
       equal bits would move vin's baseline by about 51 mV at ss wt 3 (hand
       estimate).
     - serious
     - Deselected units held at line_dc from the replica.
     - Fir bench drift run: 1.05 us of ones after PRBS7 at wt 0 and 15, vin
       drift under 5% of the eye after 20 ns.
     - Met. The DC copy is removed. Drift from 20 ns to 1 us into the ones is
       0.0005, 0.0008 and 0.0003% of the eye at tt, ss and ff, worst of wt 0
       and 15 (fir bench, schematic).
   * - V10
     - 1/gm was a quarter of the stage's source impedance, so the line gain was
       0.832 at ss and 1.159 at ff.
     - moderate
     - 1/gm a small part of the source impedance.
     - ``fir_dc`` and ``fir_swing`` at every corner.
     - Met for the gain. Stages of nfet_01v8_lvt at L = 0.15 um give 1.040,
       0.966 and 1.031 at tt, ss and ff (``fir_dc``, schematic). The swing
       asymmetry is R4.
   * - V11
     - 19 CPU s a simulated ns at tt, about 3,600 CPU s a corner with the
       search, and about 60 minutes of CI before the model, logic, flow and
       faults; rx_deser held 802 of 1,901 transistors.
     - serious
     - Simulation cost budget in the plan, KLU, lean flip-flops,
       characterisation by AC and short runs.
     - Lane bench prints CPU seconds a simulated ns; CI time in the closing
       note.
     - Open, closer. The lean flip-flops take rx_deser to 346 and tx_ser to
       282 transistors, and pad_esd's ESD diode devices cut Newton's
       iterations a point from 9.6 to 3.75. The lane bench's windows cost
       9.8, 10.3 and 9.6 CPU s a simulated ns at tt, ss and ff against 8, and
       a corner's lane bench 2,186, 2,386 and 3,380 CPU s against 2,000
       (``signoff sim`` on commit b6a715a, schematic, ``lane_runtime``). The
       clean-clone CI run on commit 0f5153e took 49.5 minutes against 40
       (``ci_time``).
   * - V12
     - fir_wt ran operating points with an idle pad, where the copy equals
       line5 by construction, so it reported under 0.1 mV while the lane
       showed an offset.
     - moderate
     - A transient with PRBS7 at the pad, eye centre against vref per wt
       code.
     - Fir bench.
     - Met. The fir bench's data run feeds 16 receivers PRBS7 and measures
       each eye centre against vref. Figures in R3.
   * - V13
     - rx_pi's 21 poly resistors are 1 um wide, which the kit's Magic
       generator does not draw.
     - minor
     - Generator widths in every block that may be drawn.
     - Layout of any such block.
     - Met. rx_fir and rx_ref hold only res_high_po at generator widths
       (0.35, 0.69, 1.41 and 2.85 um), and the retimed rx_pi's 21
       res_high_po resistors are 0.35 or 1.41 um wide. rx_fir is drawn with
       the kit's generators at those widths and matches its schematic in
       netgen LVS (``signoff run signoff/rx_fir.toml``).
   * - V14
     - The trim step was 3.9, 4.6 and 3.8 mV a code at tt, ss and ff against
       3.4 mV, and kickback was measured with a 1 kohm source.
     - minor
     - Step at or under 3.4 mV at ss, kickback measured with vin's real
       source.
     - Slicer bench with four seeds.
     - Met in scratch runs. A 6.5 um pair with six lifting varactors gives
       2.93, 2.78 and 3.27 mV a code at tt, ss and ff with the rx_fir output
       model as vin's source (scratch, one slicer). The slicer bench gives
       2.94 mV and -24.8 mV of kickback at tt, nominal, and 2.70 to 3.39 mV
       with -17.3 to -36.6 mV of kickback over the scratch samples (seeds 1
       to 4, schematic). The sign-off tool's own four samples in the
       clean-clone CI run on commit 3ffa77c give 3.06 to 3.19, 2.82 to 2.98
       and 3.47 to 3.63 mV a code at tt, ss and ff, so ff was still over.
       With the kickback made common mode (Q6) the lifting varactors are gone,
       and eight balanced always-on units a side give 2.70 to 2.77, 2.15 to
       2.34 and 3.18 to 3.28 mV a code, with the ss reach down to 29 mV
       (``slicer_trim_range``).
   * - P1
     - On an idle line noise makes the data slicers call ones, thr steps to 0
       in about 15 updates and training fails; toggling as a data test passes
       on noise.
     - serious
     - Data detected by amplitude (thr at 8 codes, error slicers beyond it on
       k of N words) before every step that runs the loops; lock time-out and
       thr end check start after detection.
     - Logic bench at both reset-skew extremes with the fastest calibration,
       and an idle case with noise.
     - Met (logic bench, model with synthetic tt parameters). Detection needs
       8 of 16 words beyond thr 8. The three skew cases pass, and with TX held
       in reset and 6 mV rms of noise training ends with fail status, cause
       no_data, with the code never moved and thr at 8.
   * - P2
     - With thr near 57 mV at tt against a trim reach of +59 mV, an error
       slicer reads 0 at codes 0 and 31 and training fails; where it fits, the
       trim cancels thr.
     - serious
     - thr forced to 0 at both calibrations, the adapted thr held aside and
       restored.
     - Logic bench asserts thr 0 at every calibration read; slicer bench
       prints vthr at thr 0 against vref.
     - Met. thr is 0 in every calibration read of every case (logic bench,
       model). vthr is now taken from vref itself, and sits 0 to -0.01 mV from
       it at thr 0 in every mismatch sample at tt, ss and ff (Q3, slicer
       bench, schematic).
   * - P3
     - The decode after a single register rank takes 620 to 1,010 ps at ss,
       more than the 500 ps between crossings, so at the wrap the decoder
       passes through code 31 and moves an edge by about 480 ps.
     - serious
     - A second register rank on every steering line, clocked midway between
       the crossings it steers; octants ordered so that only the empty leg's
       select changes.
     - pi bench live through the wrap in both directions at ss and ff.
     - Met. The second rank is clocked about 200 ps after a rising crossing
       of the mixing node at tt. Stepped live through the wrap in both
       directions, the steering lines took every code in order at tt, ss and
       ff, with no edge added or dropped and no code step backwards (pi bench,
       schematic, ``signoff sim`` on commit fb1f374).
   * - P4
     - Trip points from a lane deck cost about 400 CPU s, two 66 ns windows and
       repeated characterisation exceed the lane budget, and a circuit fault on
       a lane row adds about 11,000 CPU s.
     - serious
     - Trip points from a block deck with the pad held idle; lane bench 2,000
       and model bench 600 CPU s a corner; faults aimed at block or model
       benches.
     - Lane and model benches print CPU seconds; CI time in every closing
       note.
     - Partly met. Trip points come from the model's trip deck. The model
       bench takes 483, 602 and 803 CPU s at tt, ss and ff against 600
       (``signoff sim`` on commit b6a715a, ``model_cpu_budget``). The fir
       bench takes 195, 154 and 203 CPU s at tt, ss and ff under the
       trapezoidal rule, the logic bench 428 CPU s, and the slicer bench 266
       to 332 CPU s a corner and sample (scratch). Lane figures: see README.
   * - P5
     - Sign-sign puts vthr among the ones, so kickback and residual offset
       leave ones where the slicer and the waveform disagree and the check
       cannot pass.
     - serious
     - eq compared only outside a stated guard, counts printed. A mismatch
       or an empty zeros' side fails; an empty ones' side is reported
       unchecked.
     - Unit tests with samples inside and beyond the guard.
     - Partly met. The guard is 38 mV (1.7 mV residual offset and up to
       36 mV of kickback). On two tt windows of the old cells every one lay
       within -2.9 to +4.4 mV of vthr, so the ones' side is empty and is
       listed in ``signoff/pending`` as ``lane_error_slicer_ones``; the zeros
       gave 0 mismatches (scratch, schematic). With no guard the same samples
       gave 46 mismatches.
   * - Q1
     - rx_pi never starts after power-up. From a supply ramped from 0 with no
       start state, at codes 0 and 42, all eight phase selects stay high and
       clk_even never crosses mid-rail in 20 ns, because the second rank is
       clocked only by the interpolator's own output.
     - serious
     - A reset input from rx_core holds the register clock low and presets
       both ranks to code 0 (one phase on each leg, every unit on leg A). No
       deck gives rx_pi a start state.
     - ``pi_power_up`` deck at tt, ss and ff: supply ramped from 0, no
       ``.ic``, codes 0 and 42, clocks from the start and from 2 ns.
     - Met. The first clk_even edge follows reset release by 2.03 and 0.69 ns
       at tt, 3.21 and 1.27 ns at ss and 1.55 and 0.53 ns at ff (clocks early
       and late, both codes), and the steering state at 24 ns decodes to the
       code sent (``pi_power_up``, schematic). Without the start state the ff
       operating point of the pi deck takes 10 s of dynamic gmin stepping
       instead of 211 s of true gmin and source stepping (scratch).
   * - Q2
     - line_dc does not track line5 under mismatch. The replica line had one
       finger a stage against four, so line5 - line_dc spanned -51 to +5 mV
       over four seeds and vin - vref moved up to 27 mV between wt 0 and 15.
     - serious
     - Replica line at the equaliser's own stage size and current density.
     - fir bench: vin - vref over the 16 wt codes in four mismatch samples
       (``wt_offset_spread_mv``).
     - Open. With the schematic and its estimated wire loads, line5 - line_dc
       was -4.8 to +7.8 mV and vin - vref spread by up to 6.62 mV over the wt
       codes. On the extracted rx_fir the same four seeds draw other samples,
       with line5 - line_dc of -16.6 to +16.8 mV and a spread of up to 10.27,
       8.59 and 11.29 mV at tt, ss and ff (fir and slicer benches, extracted,
       the clean-clone CI run on commit 109a721), against one trim step. Only a
       trim of line_dc at idle would close it (``line_dc_wt_move``).
   * - Q3
     - The slicer bench held vin at exactly vref, so rx_fir's and rx_ref's
       offsets never added to the slicers'. vthr was a second copy of the
       reference branch and sat up to 24.6 mV from vref at thr 0. Kit devices
       with m > 1 had the mismatch of one finger.
     - serious
     - ``mult`` equal to ``m`` on every kit device; vthr taken from vref
       through one resistor by a current-steering DAC; slicers judged on vin
       from rx_fir and vref and vthr from rx_ref of the same sample.
     - Slicer bench with four mismatch samples at every corner.
     - Met. vthr - vref at thr 0 is 0 to -0.01 mV in every sample, and the
       trimmed offset is at most 3.81, 2.96 and 3.47 mV at tt, ss and ff with
       untrimmed offsets of up to 24.0, 26.3 and 21.8 mV (slicer bench,
       extracted rx_fir, the clean-clone CI run on commit 109a721). The trim
       reach falls to 25.1 mV at ss (``slicer_trim_range``).
   * - Q4
     - tap_delay read a centroid: 506.5 ps at tt dly 7 where the pulse-peak
       shift was 460 ps. Ties in the sweep went to the lowest dly.
     - serious
     - Shift of the pulse peak at vin through each tap, driven by tx_sst's
       one-UI pulse through the channel; delay line capacitors moved so the
       codes span 448 to 552 ps from ss code 0 to ff code 15; equal best
       margins go to the middle of their plateau.
     - fir bench; logic bench case ``sweep_plateau``.
     - Met. Trimmed shift 500.1, 499.0 and 493.3 ps at codes 7, 2 and 12 at
       tt, ss and ff (fir bench, extracted rx_fir, the clean-clone CI run on commit 109a721),
       and 505.0, 503.3 and 498.4 ps for rx_fir alone in its own sign-off
       (``fir_cell``, same run). On a plateau of
       dly 3 to 10 and wt 4 to 10 the logic chooses dly 6 wt 7 (logic bench).
   * - Q5
     - pi_step_max read unsettled edges: the 28.99 ps step at tt was a
       settling transient of the octant change.
     - moderate
     - Step row from a settling sweep that holds each code six or seven
       periods and extrapolates each settled edge; the live sweep down stays
       for backward steps and glitches.
     - pi bench at tt, ss and ff.
     - Met for the row. Largest settled step 17.36, 16.46 and 18.20 ps at
       tt, ss and ff, 0 backward steps (pi bench, schematic, the clean-clone CI run on commit 109a721,
       the settling sweep in two runs side by side). The model's delay table still comes
       from a live sweep, because the settling sweep costs about 1,500 CPU s
       a run (``model_pi_settled``).
   * - Q6
     - Four StrongARMs kicked vin through its 820 ohm sum node against a stiff
       vref, moving trips by about -26 mV, offset by six lifting varactors
       that spent trim range.
     - moderate
     - vref and vthr behind 1.27 kohm and 34 fF, fitted to vin's own kick;
       the lifting varactors removed.
     - Slicer bench kickback figures; ``slicer_thr`` deck; lane bench at ff.
     - Met in the slicer bench. The trip shift against stiff inputs is -4.1
       to +4.9 mV over the corners and samples (extracted rx_fir, CI run on
       commit 109a721), and the error slicers toggle
       at 24, 25 and 23 against 25, 27 and 24 expected (``slicer_thr``,
       schematic). Lane figures: see README.
   * - Q7
     - CI needed about 15,400 CPU s and 20.6 GB, 89 minutes on a slower
       machine of the same kind, against 120 minutes on two cores.
     - serious
     - CI prints its wall time, CPU seconds and peak memory; levers measured
       one at a time (see design notes).
     - ``.ci/run`` cost lines.
     - Partly met. The clean-clone CI run on commit df69858, with the stock
       flow and four planted faults, took 46.3 minutes and 17,184 CPU s, with
       memory at 15.68 GB above the idle machine, against 30 minutes (40 at
       most), 12,000 CPU s and 18 GB; the planted equaliser fault's model
       benches took 608 s after the spec benches. The run on e2b5d21, with
       the flow and one fault, took 34.8 minutes and 13,056 CPU s.
       The run on 109a721, with the same figures and no flow, took 43.8
       minutes and 18,293 CPU s on a slower host. hsa and KLU in every run,
       one lane window, the settling sweep in two runs and the merged
       extracted netlist are in; the rest stands in ``ci_time``.
   * - Q8
     - A slicer whose trip at an end code lay within three sigma of idle read
       both ones and zeros there, was taken as live input and calibration
       timed out.
     - moderate
     - A toggle at one end code is checked ten codes inward; on a quiet line
       the end codes are read again and judged by majority.
     - Logic bench cases ``offset_edge_inside`` and ``offset_edge_beyond``.
     - Met. Trips 2 mV inside the end codes train with trims 30 and 0; trips
       2 mV beyond fail with cause offset after 360 word clocks (logic bench).

Drawn and routed lane
---------------------

The lane with rx_fir drawn and the logic routed, every locked row met and both
sign-offs ending ``SIGNOFF PASS``, was reviewed through a clean-clone CI run on
a quiet 8-core machine, static timing of the routed logic at five Liberty
corners, and runs of the slicer, model and lane outside the specification's
cases. The cases are those of "Review of the drawn and routed lane" in Design
review of the architecture.

.. list-table::
   :header-rows: 1
   :widths: 5 22 8 20 20 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - W1
     - The trim law is offset binary about code 16, so code 31 is 15 steps
       out and a reach of 52 mV needs 3.47 mV a step, over the 3.4 mV step
       budget. CI gave 2.27 to 3.16 mV a step and 25.1 to 44.7 mV of reach,
       and the ss reach is about 2.3 sigma of the untrimmed offsets. At ss,
       1.71 V and -40 C the pfet varactors switch in late, the reach falls to
       2.9 to 5.0 mV, every sample fails calibration, and the lane bench stops
       in its characterisation.
     - serious
     - A new trim device in rx_slicer that acts from the start of evaluation
       and reaches 52 mV from code 16 in both directions at tt, ss, ff and the
       four crossings, with the step bound of T1.
     - Slicer bench at tt, ss and ff, and at ss with temp -40
       (``signoff sim signoff/lane.toml slicer --corner ss --at temp=-40``).
       ``slicer_trim`` at the four crossings.
     - Closed on commit 935cd1f. rx_slicer trims by offset-binary lvt nfet
       varactors, whose source and drain sit low when on, so each unit acts
       from the start of evaluation. ``slicer_trim`` gives a step of 6.02,
       5.72 and 6.56 mV at tt, ss and ff and 4.60, 6.53, 5.72 and 6.56 mV at
       the four crossings, with the trips at codes 0 and 31 at least 68.8 mV
       from code 16 (slow-cold). The slicer bench passes all four samples at
       tt, ss, ff, slow-cold and fast-hot at low supply, with a reach of
       67.3 mV at the least (slow-cold) and a step of 8.74 mV at the most
       (ff). Schematic, ``signoff sim`` runs of that commit.
   * - W2
     - Static timing of the routed lane_logic with the project's constraints
       and parasitics gives 0.198 ns of setup slack at ss_100C_1v60, the
       flow's slow corner, and -1.142 ns at ss_n40C_1v60. The cells are
       slower cold at low supply, and the flow repairs and reports at the hot
       library alone.
     - serious
     - The flow repairs and reports at both slow libraries at the same
       supply, and the slow rows take the worse of the two.
     - Flow bench at both slow libraries.
     - Open (``flow_setup_cold``, ``lane:spec:flow_setup_slow``). The flow
       now repairs and reports at ss_100C_1v60, ss_n40C_1v60 and
       ff_n40C_1v95, and the slow rows take the worse slow library. Attempt 1
       (flow alone) left -0.634 ns at the cold library; attempt 2 (rx_core
       pipelined further) leaves -0.134 ns on 22 endpoints at the cold
       library, +0.354 ns hot and +1.302 ns fast, hold met at all three (the
       clean-clone CI run on commit 8695ee2, Logic flow in the design notes).
   * - W3
     - The clean-clone CI run on commit a73f354 on a quiet 8-core machine took
       5,984 s against the 120-minute limit, 36,935 CPU s and 15.4 GB, 2.15
       times the CPU of the run on df69858. The lane, pi and slicer benches
       took about 7,000 to 7,700 CPU s each. One more bench would take such a
       host past the limit, and a 2-core machine cannot finish.
     - serious
     - Cut the CPU with no corner, bit or sample dropped, and hold the wall
       time to 30 minutes on 8 cores. The CPU budget is set in T4.
     - Total CPU printed by ``.ci/run``, and the CPU table by bench in Design
       notes.
     - Open (``ci_time``). The clean-clone CI run on commit 8695ee2 on a quiet
       machine took 1,884 s, 12,894 CPU s and 16.27 GB, against 2,091 s and
       14,407 CPU s on 7d3eb1e, with every corner, bit and sample kept (CI
       cost by bench in the design notes).
   * - W4
     - In two tt mismatch samples the settled steps were 17.4 and 18.3 ps,
       but the live sweep down stepped backward 8 and 3 times, by up to
       7.6 ps, and its largest live step was 47.9 and 45.4 ps against the
       30 ps allowed with mismatch and a live step.
     - moderate
     - None yet. The pi rows are judged without samples until it is mended.
     - pi bench with two samples at tt.
     - Open (``pi_mismatch``), three attempts. Cause found: each unit's
       offset between its two pairs steps the mixing node's mean when the
       unit changes legs, and the step passes the AC coupling and decays
       over 2 ns. Attempt 1, a faster coupling, left 30.74 ps. Attempt 2, one
       gate-steered pair a unit, left 31.9 ps without mismatch. Attempt 3,
       attempt 2 with the phase selects registered ahead of the units, met
       the pi bench at every corner and in two tt samples (25.25 ps at the
       most), but gave the last unit on a leg the new phase for about 250 ps
       going up through an octant boundary, which stopped the
       characterisation's live sweep at ss in the clean-clone CI run on
       commit b102495, so it was taken out (Interpolator and clock buffers in
       the design notes).
   * - W5
     - The values and the table of the lane's sign-off name "schematic" as the
       netlist of eye_height, tap_delay and every other row whose bench
       simulated the extracted rx_fir, although each run folder's cell list
       names rx_fir as extracted.
     - moderate
     - None in the design, because the fault lies in the sign-off tool. The
       datasheet's own source column, read from each run folder's
       ``cells.spice``, stands in.
     - Pending list, a row whose reason starts with "tool:"
       (``signoff_table_netlist``).
     - A fault of the sign-off tool, not of the design. Listed as
       ``signoff_table_netlist`` until the tool is corrected.
   * - W6
     - The lane bench sets seg from a table by corner, but a die does not know
       its corner, and at ff no code has margin on both sides (56.9 ohm
       driving high with six segments, 41.4 ohm driving low with eight).
     - moderate
     - None built. seg is a transmit register that the host sets from the
       driver's output-resistance deck at the corner, and the datasheet says
       so. An impedance calibration against a replica segment is a later
       mode.
     - Pending list (``tx_seg_calibration``). ``tx_sst_rout`` at every corner
       with the chosen code.
     - Open (``tx_seg_calibration``, ``tx_sst_ff_margin``).

Third revision of the plan
--------------------------

The revision of the plan that answers W1 to W6 was reviewed by reading the
specification, the plan, the new locked limits and the cells and
configurations they touch. Nothing was simulated, and the cold slow library
was checked in the kit's Liberty tables. The cases are those of "Review of the
third revision of the plan" in Design review of the architecture.

.. list-table::
   :header-rows: 1
   :widths: 5 22 8 20 20 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - T1
     - A reach of 52 mV at the weakest corner and sample needs 3.47 mV a step,
       so a 5 mV step bound leaves a spread of 1.44 for corners, crossings and
       samples. The measured step already spreads by 1.62 to 1.67 with process
       alone and by 3.03 over the crossings.
     - serious
     - The step bound is taken from the limit it serves. One step of residual
       and the 3.4 mV eye-centre budget within 15 mV allow 11.6 mV a step at
       the strongest point, with a reach of 52 mV either way at the weakest.
       The law stays monotonic through the carry at code 16.
     - ``slicer_trim`` at tt, ss, ff and the four crossings, at both end codes
       and through the carry.
     - Closed with W1: the largest step is 8.74 mV (slicer bench, ff) and the
       smallest reach 67.3 mV (slow-cold). A scratch copy of ``slicer_trim``
       that bisects every code found the law monotonic over all 32 codes at
       tt, ss, ff and the four crossings, with steps of 4.47 to 6.67 mV and
       5.05 to 6.63 mV from code 15 to 16 (schematic, no mismatch; the
       mismatch samples were read at codes 0, 16, 31 and the searched code
       only).
   * - T2
     - In the lane every decision kicks vin through two slicers and vref or
       vthr through one, and rx_ref's output is fitted to that. rx_slicer
       judged alone takes one kick on each input, so inp moves twice as far
       as inn and its offset and trim code differ from the lane's.
     - moderate
     - The judged cell's inn node also carries a second drawn cell on the same
       clock, held at code 16 and not judged, and the input load of the other
       two slicers.
     - slicer_cell bench of rx_slicer's own sign-off.
     - Open. Answered when rx_slicer is drawn, and not built yet.
   * - T3
     - rx_core takes a slicer that toggles at one end code on an idle line as
       in reach, the slicer bench fails it, and the plan called it a live
       input. With 2 mV rms of noise a slicer 1 mV inside the end of the law
       flips about 30% of its decisions there.
     - moderate
     - One rule for rx_core, the slicer bench and the model. A slicer that is
       constant at one end code and toggles at the other is quiet, and is
       trimmed at the end where it toggles. At the second calibration a live
       input is found by amplitude.
     - Logic bench cases ``offset_edge_inside`` and ``offset_edge_beyond``,
       the slicer bench, and sweeps across the end of the trim.
     - Closed on commit 935cd1f. The slicer bench takes a slicer that toggles
       at one end code as quiet and reads its majority there, and fails one
       that toggles at both. rx_core finds a live input at the second
       calibration by amplitude: it waits for 32 words with no one beyond
       the detection level before calibrating (logic bench case
       ``second_cal_model_tt``). No sample in the slicer bench has toggled at
       an end code, so the bench's branch for it has not run.
   * - T4
     - At their best measured figures the lane, slicer, pi and model benches
       alone take 12,865 CPU s with every corner, sample and bit kept, over the
       8,600 of W3 before the fir, logic and flow benches, the faults and the
       second drawn block's samples.
     - serious
     - A budget of 12,000 CPU s on a quiet machine, split into a share for
       each bench, each share resting on a measured change. The slicer
       bench's run a code and the faults' targets come first.
     - CPU table by bench in Design notes, and the total printed by
       ``.ci/run``.
     - Open (``ci_time``). 12,894 CPU s in the clean-clone CI run on commit
       8695ee2. The slicer bench runs one transient a sample (935 against
       3,015 CPU s, scratch) and the model bench reads the lane bench's
       characterisation; the pi bench (3,441 against 1,800) is the largest
       share over its budget (``pi_bench_cpu``).
   * - T5
     - The faults run after the spec benches. The ff lane chain (1,562 CPU s,
       about 5 minutes of it in gmin stepping) and the fault phase (608 s, set
       by the ff model bench running one block at a time) take 35 minutes on
       the quiet machine and 77 on a host 2.2 times slower.
     - moderate
     - The wall time is budgeted as the build, the ff chain and the fault
       phase in series, 30 minutes on the quiet machine. The fault phase's
       model bench runs its block runs in parallel, because no lane window
       runs beside it.
     - Wall time printed by ``.ci/run``.
     - Open (``ci_time``). 1,884 s in the clean-clone CI run on commit
       8695ee2, with a fault phase of 187 s. The ff window's operating point
       is found by source stepping (27 against 219 s of analysis, scratch),
       and the fault phase runs no model bench.
