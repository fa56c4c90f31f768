# XIN mean lag after a code step

Bench mean_lag runs xo_core alone with the crystal model at ss_cold for one dwell at code 8, which is k_s + 1 at that corner (k_s = 7). RST_N is held low for 200 us with the code at `reset_code`, so the reset switch sets XIN and XOUT at that code's bias. RST_N then rises, the code steps to 8 and the crystal is preset at 110 mV peak, the deck's default, 2.8 mV below the A_th that the model bench prints at ss_cold (112.79 mV). The run lasts 16384 cycles (0.5 s) with trapezoidal integration and a fixed maximum step of 305 ns (100 steps a cycle). It prints the XIN mean and the XIN peak amplitude over the dwell's last 256 cycles, and a trace of both in 256-cycle windows.

With `reset_code` = 31 the XIN mean starts at the code-31 reset bias, 49.5 mV above the bias that the reset at code 8 leaves. With `reset_code` = 8 it starts at the code-8 bias, the settled case. The crystal model takes the preset's charge back across the pins in the same microsecond, so the preset itself does not move the XIN mean (see Crystal preset lifted the XIN mean in Design failures).

The figures below were printed on commit 4af4b07, whose core holds the XOUT mean at VS / 2 with its servo, on the extracted core by the command of `make mean-lag` with `-j 2` added:

    signoff sim signoff/xo32k.toml mean_lag --corner ss_cold --at reset_code=31,8 -j 2 --out build/mean_lag

The bench has no row, so `signoff run` leaves it out. The two runs went side by side, one thread each, and took 2636 s of CPU time together and 22 minutes of wall time.

| Figure | Reset at code 31 | Reset at code 8 |
|---|---|---|
| XIN at reset (xin_reset_v) | 0.5247 V | 0.4752 V |
| XIN mean, first 256 cycles | 0.4580 V | 0.4309 V |
| XIN peak, first 256 cycles | 129.4 mV | 118.6 mV |
| lowest XIN peak after the first 256 cycles | 101.4 mV at 23 ms | 100.7 mV at 16 ms |
| XIN peak back above 110 mV by | 94 ms | 86 ms |
| XIN mean, last 256 cycles (xin_mean_v) | 0.3970 V | 0.3969 V |
| XIN peak, last 256 cycles (xin_peak_mv) | 136.68 mV | 136.78 mV |
| XOUT mean, last 256 cycles | 0.4851 V | 0.4851 V |
| VS, last 256 cycles | 0.9860 V | 0.9859 V |
| amplitude_ok (peak above the preset) | 1 | 1 |
| uncoupled crystal against exp(-Rm t / 2 Lm) over the dwell | -0.25% | -0.23% |

Each time below is the end of a 256-cycle window after the release.

| Time after release | Peak, reset 31 | Peak, reset 8 | XIN mean, reset 31 | XIN mean, reset 8 |
|---|---|---|---|---|
| 8 ms | 129.4 mV | 118.6 mV | 0.4580 V | 0.4309 V |
| 16 ms | 103.9 mV | 100.7 mV | 0.4284 V | 0.4262 V |
| 31 ms | 102.6 mV | 103.0 mV | 0.4247 V | 0.4244 V |
| 63 ms | 106.8 mV | 107.2 mV | 0.4214 V | 0.4211 V |
| 125 ms | 114.2 mV | 114.6 mV | 0.4155 V | 0.4152 V |
| 250 ms | 125.2 mV | 125.4 mV | 0.4066 V | 0.4064 V |
| 500 ms | 136.7 mV | 136.8 mV | 0.3970 V | 0.3969 V |

## Result

The lag of the XIN mean does not change whether code k_s + 1 keeps amplitude-OK at ss_cold. Both runs end the dwell at 136.7 to 136.8 mV peak, 27 mV above the preset, and their peaks differ by at most 0.43% from the window that ends at 23 ms on and by 0.07% at the end. Their XIN means agree within 2.2 mV at 16 ms, within 0.4 mV from 23 ms on and within 0.1 mV at the end.

The XIN mean is held by the XOUT servo, which compares a low-pass of the XOUT mean with VS / 2 and drives current into XIN. After the release the XOUT mean is low (131 mV over the first 256 cycles after the reset at code 31, 296 mV after the reset at code 8), and the XIN mean falls until the XOUT mean reaches 508 to 509 mV in the window that ends at 23 ms. From there both means drift down as the swing grows, and the XOUT mean ends the dwell at 485 mV, 8 mV below VS / 2. Both runs dip to about 101 mV peak within 23 ms of the release before they grow. The first 256 cycles after release include the preset transient and are printed only to show the starting lag.

The servo can move the XIN mean either way, but a step that needs the XIN mean to rise, such as the step up to the re-dwelt code or to the lock code, was not run. Other corners, mismatch samples and the schematic were not run either.
