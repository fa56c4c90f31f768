# Code step from the reset bias against the envelope model

Bench mean_lag was run on the extracted xo_core with the crystal model at tt (1.8 V, 27 °C) and ss_cold (1.62 V, 0 °C). RST_N is held low for 200 us with the code at 31, so the reset switch leaves XIN at the code-31 bias. RST_N then rises, the code steps to k_s + 1 (7 at tt, 8 at ss_cold) and the crystal is preset at the corner's A_th (114.62 mV and 112.71 mV peak). The run lasts one dwell of 16384 cycles (0.5 s) and prints the XIN peak and mean in 256-cycle windows. A second run at each corner resets at the dwell code itself, which gives the settled start for comparison. The figures below were printed by

    signoff sim signoff/xo32k.toml mean_lag -j 1 --corner tt --at reset_code=31 --at dwell_code=7 --at preset=0.11462 --out build/code_step/tt
    signoff sim signoff/xo32k.toml mean_lag -j 1 --corner ss_cold --at reset_code=31 --at dwell_code=8 --at preset=0.11271 --out build/code_step/ss_cold
    signoff sim signoff/xo32k.toml mean_lag -j 1 --corner tt --at reset_code=7 --at dwell_code=7 --at preset=0.11462 --out build/code_step/tt_settled
    signoff sim signoff/xo32k.toml mean_lag -j 1 --corner ss_cold --at reset_code=8 --at dwell_code=8 --at preset=0.11271 --out build/code_step/ss_cold_settled

Note that `--at` takes one parameter, and commas in its value make a sweep of that parameter, so each parameter needs its own `--at`. Each run took 1092 to 1153 s of ngspice analysis time on one thread. Over the dwell the uncoupled crystal ended between 0.21% and 0.25% above exp(-Rm t / 2 Lm) in every run.

The model side renders bench/model_step.sp with `xo32k.spice.render` and runs it with `xo32k.spice.run` in the corner's folder of the model bench run, with its header.spice and cells.spice. The model was compiled from model/xo_envelope.va with openvaf. Its parameters are those that the model bench printed for the corner, taken at full precision from that run's model_held.sp.

| Parameter | tt | ss_cold |
|---|---|---|
| unit_current | 14.1324 nA | 13.0471 nA |
| slope_n | 38.640 mV | 40.028 mV |
| slope_p | 40.528 mV | 45.147 mV |
| detector_slope | 39.661 mV | 38.058 mV |
| trip_amplitude | 112.370 mV | 110.497 mV |
| mean_tau | 56.795 ms | 64.712 ms |
| replica_tau | 0.4 ms | 0.4 ms |
| k_s | 6 | 7 |
| A_th | 114.624 mV | 112.711 mV |
| small-signal XIN at the dwell code (xin_dc, bench/core_op.sp) | 421.10 mV | 476.00 mV |

The model was started in two ways. From the release, it starts at the preset with start_mean = xin_reset_v - xin_dc (+58.9 mV at tt, +49.4 mV at ss_cold), and its time zero is the release. From 16 ms, it starts at the transistor's peak and mean in the window that ends 15.6 ms after the release. The deck's print times were replaced by the transistor's window ends, the model's mean is averaged over the same 256-cycle windows, and the model's peak is read at the window end. Each model run took under a second.

The start from the first window, as the deck prints it in xin_peak_start_mv and xin_mean_start_v, is not used. The window's maximum is the first crest after the release (14 us after it) and its minimum is the last trough, and the XIN mean falls by tens of millivolts in between, so the first window's peak (149.2 mV at tt, 129.6 mV at ss_cold) overstates the envelope. A model started there ends the dwell 1.5% (tt) and 10.6% (ss_cold) above the transistor.

The mean_lag deck contains xo_core alone, without amp_det, so it has no VREP and none is compared. All means below are relative to xin_dc.

## tt, code 7

| Time after release, ms | Transistor peak, mV | Model peak from release, mV | Model peak from 16 ms, mV | Transistor XIN mean, mV | Model mean from release, mV | Model mean from 16 ms, mV |
|---|---|---|---|---|---|---|
| 7.8 | 149.2 (first window) | 115.6 | | -35.1 | 51.1 | |
| 15.6 | 115.5 | 116.6 | start | -52.4 | 36.7 | start |
| 31.3 | 116.5 | 118.4 | 117.4 | -55.9 | 12.8 | -54.1 |
| 62.5 | 120.5 | 121.8 | 120.9 | -59.5 | -19.8 | -58.2 |
| 125 | 127.3 | 127.6 | 126.9 | -65.2 | -52.4 | -64.8 |
| 250 | 137.1 | 135.9 | 135.4 | -73.5 | -73.0 | -73.9 |
| 500 | 146.9 | 144.2 | 144.0 | -82.0 | -83.5 | -83.3 |

## ss_cold, code 8

| Time after release, ms | Transistor peak, mV | Model peak from release, mV | Model peak from 16 ms, mV | Transistor XIN mean, mV | Model mean from release, mV | Model mean from 16 ms, mV |
|---|---|---|---|---|---|---|
| 7.8 | 129.6 (first window) | 113.9 | | -23.5 | 43.3 | |
| 15.6 | 105.0 | 115.1 | start | -41.3 | 31.7 | start |
| 31.3 | 105.1 | 117.3 | 107.7 | -47.4 | 11.9 | -43.1 |
| 62.5 | 109.2 | 121.5 | 112.8 | -51.7 | -16.6 | -47.8 |
| 125 | 116.4 | 128.8 | 121.6 | -58.0 | -48.3 | -56.2 |
| 250 | 127.1 | 139.3 | 134.7 | -67.1 | -72.2 | -69.5 |
| 500 | 138.0 | 150.1 | 148.3 | -76.6 | -86.4 | -84.4 |

## Reset at code 31 against reset at the dwell code

| Figure | tt, reset 31 | tt, reset 7 | ss_cold, reset 31 | ss_cold, reset 8 |
|---|---|---|---|---|
| XIN at reset (xin_reset_v) | 480.0 mV | 421.1 mV | 525.4 mV | 476.0 mV |
| XIN peak at 15.6 ms | 115.5 mV | 115.1 mV | 105.0 mV | 103.7 mV |
| XIN mean at 15.6 ms, relative | -52.4 mV | -53.1 mV | -41.3 mV | -44.4 mV |
| lowest XIN peak after the first window | 115.5 mV | 115.1 mV | 104.4 mV | 103.7 mV |
| largest peak difference after the first window | 0.37% | | 1.22% | |
| XIN peak, last 256 cycles (xin_peak_mv) | 146.94 mV | 146.95 mV | 138.02 mV | 138.07 mV |
| XIN mean, last 256 cycles (xin_mean_v) | 339.06 mV | 339.04 mV | 399.35 mV | 399.30 mV |
| XOUT mean, last 256 cycles | 285.6 mV | 285.6 mV | 251.4 mV | 251.4 mV |
| amplitude_ok (peak above A_th) | 1 | 1 | 1 | 1 |

## Result

After one dwell the model's amplitude is 1.9% below the transistor's at tt (144.2 against 146.9 mV) and 8.7% above it at ss_cold (150.1 against 138.0 mV). Started from the transistor's state at 16 ms, the model ends 2.0% low at tt and 7.4% high at ss_cold. At ss_cold the transistor loses 7% in the first 16 ms after the preset (to 104.4 mV in the window that ends at 23.4 ms) in both runs, and the model does not. From 31 ms to 500 ms the transistor's envelope grows at 0.58 /s in ln A and the model's at 0.68 /s, against 0.49 /s and 0.44 /s at tt. The ss_cold error is larger than the model bench's fit residual (3.2%) and its settled amplitude error (2.6%) at that corner. Note that the dwell codes (7 at tt, 8 at ss_cold) are not among the codes that the fits used. The model has no XOUT state, while the transistor's XOUT mean rises from 157 to 286 mV (tt) and from 137 to 251 mV (ss_cold) over the dwell.

The lag of the XIN mean does not move the amplitude by more than 2%. With the reset at code 31 the XIN mean starts 58.9 mV (tt) and 49.4 mV (ss_cold) above the dwell code's bias. It is within 0.7 mV and 3.1 mV of the settled run's at 15.6 ms, and within 0.05 mV at the end. The peaks of the two runs differ by at most 0.37% (tt) and 1.22% (ss_cold) from the second window on, and by 0.01% and 0.04% at the end. The model's amplitude does not depend on its mean state (runs from start_mean = 0 and 50 mV print the same peaks), so in the model the lag cannot move the amplitude. Its mean follows the fitted 57 to 65 ms time constant and lags the transistor's by far more (at 15.6 ms it is still 37 mV above xin_dc at tt, where the transistor's is 52 mV below).

The dwell code keeps amplitude-OK on both. At the end of the dwell the transistor's peak is 34.6 mV (tt) and 27.5 mV (ss_cold) above the trip amplitude, and the model's is 31.8 mV and 39.6 mV above it. The deck's amplitude_ok printed 1 in all four runs. At ss_cold the transistor's peak is below the 110.5 mV trip amplitude in the windows that end from 15.6 ms to 70.3 ms and above it from the 78.1 ms window on. The model's never falls below it. At tt the transistor's peak stays above 115.5 mV after the first window.

Not run: ff_hot and the other corners, the schematic, mismatch samples, the detector and comparator on transistors (VREP and AMP_OK over the step), a step that needs the XIN mean to rise, and the whole search on transistors.
