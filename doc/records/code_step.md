# Code step from the reset bias against the envelope model

Bench mean_lag was run on the extracted xo_core with the crystal model at tt (1.8 V, 27 °C) and ss_cold (1.62 V, 0 °C). RST_N is held low for 200 us with the code at 31, so the reset switch leaves XIN at the code-31 bias. RST_N then rises, the code steps to k_s + 1 (7 at tt, 8 at ss_cold) and the crystal is preset at 114.62 mV and 112.71 mV peak, within 0.08 mV of the A_th that the model bench prints at each corner. The run lasts one dwell of 16384 cycles (0.5 s) and prints the XIN peak and mean in 256-cycle windows. A second run at each corner resets at the dwell code itself, which gives the settled start for comparison.

The figures below were printed on commit 4af4b07, whose core holds the XOUT mean at VS / 2 with its servo, by `make code-step`, which runs

    signoff sim signoff/xo32k.toml mean_lag -j 1 --corner tt --at reset_code=31 --at dwell_code=7 --at preset=0.11462 --out build/code_step/tt
    signoff sim signoff/xo32k.toml mean_lag -j 1 --corner ss_cold --at reset_code=31 --at dwell_code=8 --at preset=0.11271 --out build/code_step/ss_cold
    signoff sim signoff/xo32k.toml mean_lag -j 1 --corner tt --at reset_code=7 --at dwell_code=7 --at preset=0.11462 --out build/code_step/tt_settled
    signoff sim signoff/xo32k.toml mean_lag -j 1 --corner ss_cold --at reset_code=8 --at dwell_code=8 --at preset=0.11271 --out build/code_step/ss_cold_settled

Note that `--at` takes one parameter, and commas in its value make a sweep of that parameter, so each parameter needs its own `--at`. The four commands were run side by side. Each run took 1330 to 1365 s of CPU time on one thread and 23 to 24 minutes of wall time. Over the dwell the uncoupled crystal ended between 0.21% and 0.24% above exp(-Rm t / 2 Lm) in every run.

The model side renders bench/model_step.sp with `xo32k.spice.render` and runs it with `xo32k.spice.run` in the corner's folder of the model bench run, with its header.spice and cells.spice and the ngspice start-up file of that run, which loads the model compiled from model/xo_envelope.va with openvaf. Its parameters are those that the model bench printed for the corner, taken at full precision from that run's model_held.sp. The model bench was run on the same commit with

    signoff sim signoff/xo32k.toml model --corner tt -j 1 --out build/model_tt
    signoff sim signoff/xo32k.toml model --corner ss_cold -j 1 --out build/model_ss_cold

which took 382 s of CPU time in 4.6 minutes (tt) and 320 s in 3.6 minutes (ss_cold). At ss_cold the command exits with status 1 only because the bench takes the locked current at typical alone, so rows i_locked and i_locked_stretch have no figure there. The bench itself printed every other figure.

| Parameter | tt | ss_cold |
|---|---|---|
| unit_current | 15.0605 nA | 13.7482 nA |
| slope_n | 43.183 mV | 44.235 mV |
| slope_p | 45.348 mV | 50.055 mV |
| detector_slope | 39.758 mV | 38.158 mV |
| trip_amplitude | 112.526 mV | 111.121 mV |
| mean_tau | 0.804 ms | 0.951 ms |
| replica_tau | 0.4 ms | 0.4 ms |
| k_s | 6 | 7 |
| A_th | 114.700 mV | 112.789 mV |
| codes of the fit | 5, 6, 8 | 6, 7, 9 |
| fit residual | 0.210% | 0.401% |
| small-signal XIN at the dwell code (xin_dc, bench/core_op.sp) | 420.03 mV | 474.53 mV |

The model was started in two ways. From the release, it starts at the preset with start_mean = xin_reset_v - xin_dc (+59.5 mV at tt, +50.1 mV at ss_cold), and its time zero is the release. From 16 ms, it starts at the transistor's peak and mean in the window that ends 15.6 ms after the release. The deck's print times were replaced by the transistor's window ends, the model's mean is averaged over the same 256-cycle windows, and the model's peak is read at the window end. Each model run took under a second.

The start from the first window, as the deck prints it in xin_peak_start_mv and xin_mean_start_v, is not used. The peak is half the window's maximum less its minimum, and in that window the XIN mean falls by tens of millivolts (at tt it averages 409.3 mV, against 479.5 mV at reset and 367.5 mV over the next window), so the first window's peak (143.6 mV at tt, 131.4 mV at ss_cold) overstates the envelope. A model started there ends the dwell 5.9% (tt) and 15.1% (ss_cold) above the transistor.

The mean_lag deck contains xo_core alone, without amp_det, so it has no VREP and none is compared. All means below are relative to xin_dc.

## tt, code 7

| Time after release, ms | Transistor peak, mV | Model peak from release, mV | Model peak from 16 ms, mV | Transistor XIN mean, mV | Model mean from release, mV | Model mean from 16 ms, mV |
|---|---|---|---|---|---|---|
| 7.8 | 143.6 (first window) | 115.8 | | -10.7 | -44.9 | |
| 15.6 | 121.2 | 116.9 | start | -52.6 | -57.8 | start |
| 31.3 | 116.0 | 119.0 | 123.2 | -57.8 | -59.5 | -62.9 |
| 62.5 | 119.9 | 123.0 | 126.8 | -60.9 | -62.8 | -65.8 |
| 125 | 126.6 | 129.9 | 133.0 | -66.3 | -68.4 | -70.9 |
| 250 | 136.4 | 140.0 | 142.0 | -74.3 | -76.8 | -78.5 |
| 500 | 146.3 | 150.5 | 151.3 | -82.5 | -85.7 | -86.3 |

## ss_cold, code 8

| Time after release, ms | Transistor peak, mV | Model peak from release, mV | Model peak from 16 ms, mV | Transistor XIN mean, mV | Model mean from release, mV | Model mean from 16 ms, mV |
|---|---|---|---|---|---|---|
| 7.8 | 131.4 (first window) | 114.0 | | -16.5 | -41.8 | |
| 15.6 | 106.8 | 115.3 | start | -47.6 | -55.7 | start |
| 31.3 | 104.8 | 117.7 | 109.6 | -51.5 | -57.6 | -51.2 |
| 62.5 | 108.8 | 122.3 | 114.8 | -54.7 | -61.3 | -55.3 |
| 125 | 115.9 | 130.3 | 124.1 | -60.4 | -67.8 | -62.7 |
| 250 | 126.3 | 142.2 | 138.1 | -68.9 | -77.6 | -74.2 |
| 500 | 137.1 | 154.8 | 153.1 | -77.9 | -88.3 | -86.8 |

## Reset at code 31 against reset at the dwell code

| Figure | tt, reset 31 | tt, reset 7 | ss_cold, reset 31 | ss_cold, reset 8 |
|---|---|---|---|---|
| XIN at reset (xin_reset_v) | 479.5 mV | 420.6 mV | 524.7 mV | 475.2 mV |
| XIN peak at 15.6 ms | 121.2 mV | 114.6 mV | 106.8 mV | 103.1 mV |
| XIN mean at 15.6 ms, relative | -52.6 mV | -56.7 mV | -47.6 mV | -50.1 mV |
| lowest XIN peak after the first window | 114.9 mV | 114.6 mV | 103.7 mV | 103.1 mV |
| largest peak difference at 15.6 ms and from 23.4 ms on | 5.84%, 0.61% | | 3.62%, 0.45% | |
| XIN peak, last 256 cycles (xin_peak_mv) | 146.33 mV | 146.44 mV | 137.12 mV | 137.20 mV |
| XIN mean, last 256 cycles (xin_mean_v) | 337.52 mV | 337.41 mV | 396.62 mV | 396.55 mV |
| XOUT mean, last 256 cycles | 406.1 mV | 406.0 mV | 484.8 mV | 484.8 mV |
| VS, last 256 cycles | 815.9 mV | 815.7 mV | 985.4 mV | 985.2 mV |
| amplitude_ok (peak above the preset) | 1 | 1 | 1 | 1 |

The lowest peaks after the first window are in the window that ends at 23.4 ms for the reset at code 31 and at 15.6 ms for the reset at the dwell code.

## Result

After one dwell the model's amplitude is 2.9% above the transistor's at tt (150.5 against 146.3 mV) and 12.9% above it at ss_cold (154.8 against 137.1 mV). Started from the transistor's state at 16 ms, the model ends 3.4% high at tt and 11.7% high at ss_cold. Nearly all of the difference arises in the first 31 ms. From 31 ms to 500 ms the transistor's envelope grows at 0.496 /s in ln A and the model's at 0.500 /s at tt, and at 0.574 /s and 0.584 /s at ss_cold. At ss_cold the transistor loses 8 to 9% of the preset amplitude in the first 23 ms (to 103.7 mV in the window that ends at 23.4 ms after the reset at code 31, and to 103.1 mV in the window that ends at 15.6 ms after the reset at code 8), while the model grows from the release on. That dip coincides with the rise of the transistor's XOUT mean, from 132 mV over the first window to 506 mV over the window that ends at 23.4 ms, and the model has no XOUT state. At tt the XOUT mean rises from 133 to 427 mV over the same windows and the transistor's peak stays within 0.3 mV of the preset. Both XOUT means end the dwell within 8 mV of VS / 2 (406.1 against 407.9 mV at tt, 484.8 against 492.7 mV at ss_cold). The ss_cold error is far larger than the model bench's fit residual (0.401%) and its settled amplitude error (1.628%) at that corner. Note that the dwell codes (7 at tt, 8 at ss_cold) are not among the codes that the fits used.

The lag of the XIN mean moves the amplitude by less than 1% from 23 ms on. With the reset at code 31 the XIN mean starts 59.5 mV (tt) and 50.1 mV (ss_cold) above the dwell code's small-signal bias, and it falls by 112 mV and 98 mV from the reset level to the window that ends at 15.6 ms. There it is 4.1 mV (tt) and 2.5 mV (ss_cold) above the settled run's, from the window that ends at 23.4 ms on it is within 0.6 mV and 0.4 mV of it, and at the end within 0.10 mV and 0.07 mV. The peaks of the two runs differ by 5.8% (tt) and 3.6% (ss_cold) in the window that ends at 15.6 ms, where the reset-31 run's mean is still falling and its peak reads high, by at most 0.61% and 0.45% from the window that ends at 23.4 ms on, and by 0.08% and 0.06% at the end. The model's amplitude does not depend on its mean state (runs from start_mean = 0 and 50 mV print the same peaks at every window end), so in the model the lag cannot move the amplitude. The model's mean follows its fitted 0.80 ms (tt) and 0.95 ms (ss_cold) time constant and so leads the transistor's after the step. Over the first window it averages -44.9 mV at tt, where the transistor's averages -10.7 mV, and from 15.6 ms on it lies 1.7 to 5.3 mV (tt) and 6.0 to 10.4 mV (ss_cold) below the transistor's.

The dwell code keeps amplitude-OK on both. At the end of the dwell the transistor's peak is 33.8 mV (tt) and 26.0 mV (ss_cold) above the trip amplitude, and the model's is 38.0 mV and 43.7 mV above it. The deck's amplitude_ok printed 1 in all four runs. At ss_cold the transistor's peak is below the 111.1 mV trip amplitude in the windows that end from 15.6 ms to 78.1 ms and above it from the 85.9 ms window on (from the 78.1 ms window on after the reset at code 8). The model's never falls below it. At tt the transistor's peak stays above 114.5 mV after the first window.

Not run: ff_hot and the other corners, the schematic, mismatch samples, the detector and comparator on transistors (VREP and AMP_OK over the step), a step that needs the XIN mean to rise, and the whole search on transistors.
