# XIN mean lag after a code step

Bench mean_lag runs xo_core alone with the crystal model at ss_cold for one dwell at code 8, which is k_s + 1 at that corner (k_s = 7). RST_N is held low for 200 us with the code at `reset_code`, so the reset switch sets XIN and XOUT at that code's bias. RST_N then rises, the code steps to 8 and the crystal is preset at A_th = 110 mV peak. The run lasts 16384 cycles (0.5 s) with trapezoidal integration and a fixed maximum step of 305 ns (100 steps a cycle). It prints the XIN mean and the XIN peak amplitude over the dwell's last 256 cycles, and a trace of both in 256-cycle windows.

With `reset_code` = 31 the XIN mean starts where the calibration leaves it after the top-code dwells if the pseudo-resistor cannot move it, 49 mV above the code-8 bias. With `reset_code` = 8 it starts at the code-8 bias, the settled case. The crystal model takes the preset's charge back across the pins in the same microsecond, so the preset leaves the XIN mean within 0.2 mV of its start on passive loads (see Crystal preset lifted the XIN mean in Design failures). When these runs were made that balancing pulse sat in the deck itself, where it had the same effect.

The figures below were printed by

    signoff sim signoff/xo32k.toml mean_lag --corner ss_cold --schematic --at reset_code=31,8

on the schematic of xo_core without wire loads, with the pseudo-resistor pair at w = 1 um, l = 1 um, before the core was drawn. `make mean-lag` runs the same deck on the extracted core. The bench has no row, so `signoff run` leaves it out. Each run took about 610 s of ngspice analysis time on one thread.

| Figure | Reset at code 31 | Reset at code 8 |
|---|---|---|
| XIN at reset (xin_reset_v) | 0.5216 V | 0.4722 V |
| XIN mean, first 256 cycles | 0.4513 V | 0.4347 V |
| XIN peak, first 256 cycles | 126.7 mV | 115.5 mV |
| lowest XIN peak, at about 20 ms | 103.4 mV | 102.4 mV |
| XIN peak back above 110 mV by | 78 ms | 71 ms |
| XIN mean, last 256 cycles (xin_mean_v) | 0.3940 V | 0.3939 V |
| XIN peak, last 256 cycles (xin_peak_mv) | 140.83 mV | 140.89 mV |
| XOUT mean, last 256 cycles | 0.2491 V | 0.2493 V |
| VS, last 256 cycles | 0.9777 V | 0.9776 V |
| amplitude_ok (peak above A_th) | 1 | 1 |
| uncoupled crystal against exp(-Rm t / 2 Lm) over the dwell | -0.21% | -0.23% |

| Time after release | Peak, reset 31 | Peak, reset 8 | XIN mean, reset 31 | XIN mean, reset 8 |
|---|---|---|---|---|
| 8 ms | 126.7 mV | 115.5 mV | 0.4513 V | 0.4347 V |
| 16 ms | 103.9 mV | 102.4 mV | 0.4337 V | 0.4298 V |
| 31 ms | 104.1 mV | 104.3 mV | 0.4268 V | 0.4260 V |
| 63 ms | 108.6 mV | 108.9 mV | 0.4219 V | 0.4216 V |
| 125 ms | 116.7 mV | 117.0 mV | 0.4149 V | 0.4147 V |
| 250 ms | 128.6 mV | 128.8 mV | 0.4047 V | 0.4046 V |
| 500 ms | 140.8 mV | 140.9 mV | 0.3940 V | 0.3939 V |

## Result

The lag of the XIN mean does not change whether code k_s + 1 keeps amplitude-OK at ss_cold, and it does not move the lock. Both runs end the dwell at 140.8 to 140.9 mV peak, 31 mV above A_th, and their XIN means agree within 0.8 mV from 31 ms on and within 0.1 mV at the end. No bias-assist path was added.

The mean does not settle through the pair, whose conductance at ss_cold is the simulator's minimum junction conductance (662 GOhm on row bias_resistor). It settles through the open reset switch. Its devices sit in an isolated p-well tied to XIN, and that well is a diode to the switch's XOUT side. While the XIN mean is too high for the code, MN pulls XOUT low, the well conducts at the XOUT troughs (2 pA at 0.35 V and 45 pA at 0.45 V across the open pseudores at ss_cold, against 0.15 pA at 0.1 V the other way), and XIN falls within about 15 ms. The same path also lowers the mean by the large-signal shift that the swing needs, which is why both runs dip to about 103 mV before they grow. The first 256 cycles after release include the preset transient and are printed only to show the starting lag.

The path conducts only from XIN to XOUT. A step that needs the XIN mean to rise, such as the step up to the re-dwelt code or to the lock code, still waits on the pair and was not run.
