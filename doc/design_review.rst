Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification, the plan and the locked limits. Each finding below came with a
failing case worked by hand. The fixes are in the architecture, and every
serious finding has a deck or a run that covers it. A second review of the plan
gave the cases S1 to S4, which were worked through the same way.

State describes the project as it is now. "Deck" means a plain ngspice deck in
``benches/`` that prints the named quantity, run with
``signoff sim signoff/lane.toml DECK --corner CORNER`` (``make review``). The
figures in the last column name the corner and the deck that gave them, and
all of them are schematic figures.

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
     - ``fir_dc`` deck: each stage's DC level and the line's DC gain.
     - Partly met. Stage DC levels 1.21, 1.15 to 1.18 and 1.24 to 1.27 V, line DC gain 0.998, 0.832 and 1.159 at tt, ss and ff (``fir_dc``), so ss and ff miss 1 +- 15% by under 2%. Listed in ``signoff/pending``.
   * - R2, L2
     - With vthr above vref the error slicer says 1 on every one, thr runs to
       its end and the detector averages zero; the sweep then picks no boost.
     - serious
     - vthr = vref - thr, with the polarity table of the architecture; a thr
       at either end of its range ends training with fail status.
     - ``slicer_thr`` deck: known answer, the error slicer toggles where thr
       crosses a known level. The logic half (thr settles near h0, planted
       reversed thr step) waits for the logic.
     - Met in the slicer. ``thr_toggle_code`` is 26, 26 and 27 at tt, ss and ff against 25 expected; the ff code is high because the DAC step is 4.3 mV there and the slicer's kickback through the 1 kohm bench source moves its trip point. ``data_q`` is 1 at every corner. The logic half is not built yet.
   * - R3, L1, B1
     - The back tap's DC current grows with wt and moves vin against a fixed
       vref by tens of mV, beyond the trim and the ss half-eye.
     - serious
     - Back-tap fingers steer between the line output and its DC copy, so
       vin's DC level does not move with wt.
     - ``fir_wt`` deck: vin minus vref at all 16 wt codes, within one trim step.
     - Met. ``vin_vref_max_mv`` is below 0.1 mV at tt, ss and ff (``fir_wt``).
   * - R4
     - At 0.45 V on the pad the taps' gates sit at threshold, so gm differs
       2.1 to 1 between the rails and one weight cannot cancel the post-cursor
       on both.
     - serious
     - DC-coupled attenuating level shift, degenerated main tap.
     - ``fir_swing`` deck: full pad steps, one and zero levels about vref.
     - Met at tt and ss, open at ff. ``asym_pct`` is 4.6, 3.4 and 21.7% at tt, ss and ff (``fir_swing``). At ff with wt 15 the DC gain nearly cancels, so 4.4 mV of absolute difference reads as 22%. Listed in ``signoff/pending``.
   * - R5
     - The model draws its own slicer offsets and a relative interpolator
       phase, so its codes miss the lane's eye.
     - moderate
     - The model takes trip points from the lane deck and the absolute
       interpolator delay with real loads.
     - Lane bench prints model and transistor sampling phase.
     - Not built yet: the model is the next step, listed in
       ``signoff/pending``.
   * - L3
     - The receiver leaves reset after the transmitter's idle window, so
       calibration follows live data and fails a good slicer.
     - serious
     - Each slicer read at codes 0 and 31 (quiet, live, beyond range), trim of
       at least 52 mV, idle asserted by reset and longer than calibration plus
       reset skew.
     - Logic bench releases TX before, with and after RX.
     - Not built yet (logic), listed in ``signoff/pending``. The trim range is
       in the slicer (trim range -63 to +59 mV at tt, -74 to +68 mV at ss, -61 to +56 mV at ff in ``slicer_trim``).
   * - L4, B3
     - Edges faster than the 250 ps between phases give steps up to 161 ps
       near mid-weight, and weights (15 - w, w) give zero steps at quadrant
       ends.
     - serious
     - Fixed first stage to 8 phases, 8 thermometer units weighted
       (8 - w, w).
     - ``pi_steps`` deck at ff with the fastest bench edges.
     - Met for static codes. ``step_max_ps`` is 17.4, 16.9 and 19.5 at tt, ss and ff with 30 ps bench edges, ``backward_steps`` 0 at every corner (``pi_steps``). The mismatch run waits for the pi bench.
   * - L5
     - The PRBS7 checker predicts 0 on an all-zero stream, and every word
       offset passes.
     - moderate
     - Non-zero seed, a ones count per 127-bit window, an alignment word.
     - Logic bench.
     - Not built yet (logic), listed in ``signoff/pending``. The lane bench
       compares against the bits sent, so a dead lane counts as errors there
       (unit test ``test_compare_bits_dead_lane_fails``).
   * - B2
     - A stage gain spread of 10% moves the line gain from 0.59 to 1.61, so a
       weight range sized at tt gives 2.7 dB at ss or a DC gain through zero
       at ff.
     - serious
     - Line DC gain within 1 +- 15% by resistor ratios, weights sized for
       6 dB at the lowest line gain with the DC gain's sign kept at the
       highest.
     - ``fir_boost`` deck: boost and DC gain at every wt code.
     - Met. ``boost_min_db`` -1.00, -1.34, -0.74 and ``boost_max_db`` 12.7, 8.1, 18.6 at tt, ss and ff, DC gain kept positive (smallest 0.041 at ff), sum-node pole 2.40, 1.91 and 2.96 GHz (``fir_boost``).
   * - B4
     - The final transmit mux's unretimed input changes up to 600 ps after a
       clk1g edge at ss, against a 410 ps window.
     - moderate
     - Both inputs of the final mux retimed on clk1g.
     - ``tx_ser_margin`` deck: setup and hold margin at ss and ff.
     - Met. Setup margin 247, 164 and 307 ps, hold margin 228, 310 and 176 ps at tt, ss and ff (``tx_ser_margin``).
   * - B5
     - The energy table summed short, predrivers were missing, and aggressors
       on the same supply added 26.9 pJ/bit.
     - moderate
     - Corrected table, 10 kohm replica divider, aggressors and bench sources
       on their own supply.
     - Lane bench integrates only the IP's supply pins and prints each
       block's share.
     - Met in the bench. Each block has its own supply source in the lane deck, and the lane bench prints the energy a bit of each; the neighbours, each driven by its own tx_sst, their terminations and the bench sources sit on supplies it does not count (clean-clone CI on commit 95bf6d4). Figures in the README.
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
     - Still open, listed in ``signoff/pending``. The interpolator's decoder already moves one unit a step and switches a leg's phase only while its weight is zero. The code is not retimed inside rx_pi yet, and no bench steps codes live.
   * - S2
     - The second offset calibration starts up to 165,888 word clocks after
       reset, long after the transmitter's only idle window, so calibration
       sees live data and times out on a good link.
     - serious
     - tx_core runs a fixed schedule of idle, PRBS, second idle, PRBS and
       alignment word, each phase longer than the receiver's worst case plus
       reset skew; the training bench runs the real tx_core.
     - Training bench with tx_core.
     - Not built yet (logic). The schedule is written into the logic's
       description in ``signoff/pending``.
   * - S3
     - A calibration that ends early starts clock recovery while the
       transmitter still idles, so a slicer offset walks thr to 0 and ends
       training with fail status, or lock times out.
     - serious
     - After calibration, hold the loops and the lock time-out until the data
       slicers toggle, under a separate time-out longer than the idle window
       plus skew; test both extremes of reset skew.
     - Training bench at both reset-skew extremes.
     - Not built yet (logic), listed in ``signoff/pending``.
   * - S4
     - rx_deser changes dq just after a rising clk250 that reaches the logic's
       flops half a nanosecond later, so they take the new byte or a mix; tx_ser
       has the matching problem.
     - serious
     - Launch and capture on opposite clk250 edges at both boundaries, and
       constrain the flow's ports with clock-to-data, setup and hold measured
       on tx_ser and rx_deser at ss and ff.
     - ``deser_timing`` and ``tx_path`` decks; the flow's port constraints.
     - Fixed in the cells, open in the flow. tx_ser captures d[7:0] on the falling edge of clk250 and rx_deser loads dq and eq after the falling edge of clk250, so the logic launches and captures on rising edges. rx_deser's clk250-to-data is 231, 320 and 167 ps and its margin to the next rising edge 1876, 1806 and 1911 ps at tt, ss and ff (``deser_timing``). The port constraints wait for the flow.
