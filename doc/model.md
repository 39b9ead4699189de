# Bit-by-bit lane model

The model turns the words that tx_core sends into the words that rx_deser presents, one clk250 period a call, from figures that block runs make at the corner. It is linear from the far pad to vin: every bit adds its pulse at vin, the slicers compare the sum plus noise with their trip points at sampling instants that follow the interpolator code, and the decisions come out in the deserialiser's order after a fixed latency. A call costs about 22 µs, so a 200,000-word training run spends a few seconds in the model.

## Conventions

Levels are vref - vin in volts, so a one sent is positive, as the data slicer (inp vref, inn vin) sees it. The error slicer says 1 when the level exceeds the threshold ladder's level at thr plus its own trip point. Bit 8k + i of the received stream is dq[i] of word clock k; even i are sampled by the even slicers on clk_even, odd i by the odd slicers half a period later, as rx_deser loads them. Received bit m is sampled clock_offset plus the interpolator's delay after the nominal launch of transmitted bit m - latency (one UI less for an odd m). The delay is followed on an unwrapped phase, so a whole turn of the code slips the stream by two bits.

Idle bits enter the sum as the fraction of a one that puts the line at its idle level, so calibration in the idle phase sees the same vin as the transistor lane.

## Parameters

| field | meaning | source at a corner |
|---|---|---|
| pulses [dly, wt, sample] | step of vref - vin for a lone one, every 10 ps for 6 ns from pulse_start | far-pad pulse of the transient run through the AC response of rx_fir at that code |
| base, idle [dly, wt] | vref - vin for a run of zeros and with the driver idle | operating point of the AC deck (idle) and the far pad's zeros' level |
| delays [code, even/odd] | ck_i crossing to the rising clk_even and clk_odd | live-stepped interpolator run |
| clock_offset, latency | ck_i crossing after a bit's launch, word boundary | lane deck timing; latency is the pulse peak plus the deserialiser's five-period even chain |
| offsets, trim_law | trip point at trim 16, and its shift at every trim code | ramp deck at thr 0, trims 0, 16 and 31, linear between |
| thr_levels | vref - vthr at every thr less that at thr 0 | rx_ref operating points |
| noise_rms, jitter_rms | 2 mV and 3 ps rms, seeded | assumed |

## Characterisation runs

| run | cells | analysis |
|---|---|---|
| far-pad pulse | tx_ser, tx_sst, pad_esd, channel with quiet neighbours, pad_esd, rx_term, rx_fir and rx_ref as load | one bit after the idle release, 17 ns transient |
| FIR response | tx_sst held idle and rx_term at the pad, pad_esd, rx_fir, rx_ref | operating point and AC to 20 GHz at each of the 256 codes, in two processes |
| trip points | as the FIR response with the four slicers on bench clocks and a bench source ramping the pad through 10 Ω | 87 ns transient |
| interpolator delays | rx_pi, rx_clkbuf, the four slicers and the deserialiser's clock inputs | every code held two periods, 137 ns transient |
| threshold ladder | rx_ref | 64 operating points |

Every operating point is checked against the rails (-0.3 V to vdd + 0.3 V) and every log for ngspice's failure messages, and every transient must reach its stop time. The AC-built pulse at vin is checked against the transient's own vin at dly 8 wt 8 and must agree within 20% of its peak.

## Eye and bathtub

The predicted eye is taken over a whole PRBS7 period. Its height is twice the smaller of the ones' and zeros' margins against vref at the best phase, and its width is the longest run of phases at which every bit lies on its own side of vref. The bathtub adds 2 mV rms Gaussian noise to every sample and 3 ps rms random jitter to every sampling instant, and `hmargin_1e12_ui` is the width of the phases whose estimated error rate lies below 1e-12. It is an estimate under those assumptions, not a measured rate.
