# Hold for one dwell at the lock code and the top code

Bench hold (xo32k/hold.py with bench/hold.sp) holds the extracted xo_core with the crystal model for one whole dwell, 16384 cycles (0.5 s), at two codes: k_s + 2 from a preset of 1.1 times A_th, where the confirm dwell starts, and the top code from 150 mV peak, which the first dwell passes on its way up. RST_N is high and the code is held by DC sources. The crystal is preset by the 1 us current pulse across Cm, and XIN, XOUT and VS start at their large-signal levels for the preset amplitude, as in the envelope runs. Integration is trapezoidal at 100 steps a cycle. A_th, k_s and the worst-phase trip amplitude come from the same transistor decks as the envelope and model benches. The bench prints the XIN peak over the dwell's last four cycles against the trip amplitude (lock_margin_mv, top_margin_mv), and a trace of the XIN peak and the XIN, XOUT and VS means over 64 cycles at the end of every 1024.

One corner costs about an hour of CPU (two dwells of 23 to 37 minutes on the core with its servo, the rest for A_th, k_s and the trip amplitude), so the bench has no row and `signoff run` leaves it out. `make hold` runs the three corners side by side:

    signoff sim signoff/xo32k.toml hold --corner C --out build/hold/C

A dwell passes when the XIN peak at its end is at least the trip amplitude, which is what the calibration logic needs in the dwell's last 256 cycles.

## Core before the XOUT servo

Run on commit e71c869 with the bench added (the commit that adds this record), extracted core.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| A_th, mV | 114.71 | 112.80 | 118.79 |
| k_s, lock code | 6, 8 | 7, 9 | 6, 8 |
| trip amplitude, mV | 112.53 | 111.12 | 117.21 |
| lock code, preset, mV | 126.18 | 124.08 | 130.66 |
| lock code, XIN peak at the end, mV | 171.68 | 158.87 | 103.64 |
| lock code, XIN / XOUT mean / VS at the end, V | 0.323 / 0.329 / 0.786 | 0.385 / 0.279 / 0.958 | 0.302 / 1.384 / 1.384 |
| lock_margin_mv | 59.15 | 47.75 | -13.57 |
| top code, XIN peak at the end, mV | 341.86 | 370.67 | 87.42 |
| top code, XIN / XOUT mean / VS at the end, V | 0.229 / 0.803 / 1.026 | 0.241 / 0.738 / 1.036 | 0.373 / 1.648 / 1.648 |
| top_margin_mv | 229.33 | 259.55 | -29.79 |
| numerical loss of the uncoupled crystal over the dwell, % | -0.23 | -0.23 / -0.25 | -0.23 / -0.22 |

Both dwells fail at ff_hot. At the lock code the XIN peak grows to 170.9 mV by cycle 7168 while the XOUT mean climbs from 0.34 to 0.49 V, then the XOUT mean reaches VS (0.80 V at cycle 13312, 1.38 V at the end) and the swing falls to 104.5 mV. At the top code the peak reaches 229.7 mV at cycle 4096, the XOUT mean meets VS by cycle 8192, and the peak ends at 87.8 mV. At tt and ss_cold the top code's XOUT mean also climbs through the whole dwell (0.54 to 0.80 V at tt against a VS of 1.03 V), so the same collapse lies beyond one dwell there. The cause is in Design failures (Oscillation lost within one dwell at ff_hot).

| Cycles | ff_hot lock peak, mV | ff_hot lock XOUT mean, V | ff_hot top peak, mV | ff_hot top XOUT mean, V |
|---|---|---|---|---|
| 1024 | 149.49 | 0.343 | 190.37 | 0.632 |
| 4096 | 166.82 | 0.450 | 229.66 | 0.798 |
| 8192 | 170.25 | 0.510 | 188.41 | 1.401 |
| 12288 | 159.12 | 0.658 | 124.60 | 1.644 |
| 14336 | 138.55 | 1.053 | 103.84 | 1.655 |
| 16384 | 104.47 | 1.382 | 87.84 | 1.648 |

## Core with its XOUT servo

Run by `make hold` on commit 4af4b07, extracted core with the XOUT servo and the reset switches' p-wells on their middle nodes. The three corners ran side by side in 47 minutes of wall time, with other simulations sharing the eight cores.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| A_th, mV | 114.70 | 112.79 | 118.81 |
| k_s, lock code | 6, 8 | 7, 9 | 6, 8 |
| trip amplitude, mV | 112.53 | 111.12 | 117.21 |
| lock code, preset, mV | 126.17 | 124.07 | 130.69 |
| lock code, XIN peak at the end, mV | 171.31 | 158.15 | 204.28 |
| lock code, XIN / XOUT mean / VS at the end, V | 0.322 / 0.393 / 0.788 | 0.383 / 0.475 / 0.962 | 0.235 / 0.292 / 0.558 |
| lock_margin_mv | 58.79 | 47.02 | 87.07 |
| top code, XIN peak at the end, mV | 376.70 | 385.73 | 328.08 |
| top code, XIN / XOUT mean / VS at the end, V | 0.365 / 0.486 / 0.942 | 0.362 / 0.500 / 0.983 | 0.370 / 0.453 / 0.869 |
| top_margin_mv | 264.17 | 274.61 | 210.87 |
| numerical loss of the uncoupled crystal over the dwell, lock / top, % | -0.25 / -0.25 | -0.23 / -0.25 | -0.23 / -0.24 |

Every dwell holds its swing at every corner. The XOUT mean over the last four cycles ends between 6.3 mV under and 18.1 mV over VS / 2, because the servo holds the low-passed XOUT, which settles near the median of the swing rather than its mean. The envelope still rises at the end of each dwell, by 0.4 to 0.7% over the last 1024 cycles at the lock code and by 0.2% at the top code, while the XIN and XOUT means move by 1 mV or less over the same cycles.

| Cycles | ff_hot lock peak, mV | ff_hot lock XOUT mean, V | ff_hot top peak, mV | ff_hot top XOUT mean, V |
|---|---|---|---|---|
| 1024 | 149.47 | 0.321 | 188.82 | 0.427 |
| 4096 | 171.31 | 0.308 | 272.44 | 0.443 |
| 8192 | 189.81 | 0.299 | 311.30 | 0.449 |
| 12288 | 199.59 | 0.293 | 323.83 | 0.451 |
| 14336 | 202.40 | 0.293 | 326.54 | 0.452 |
| 16384 | 204.30 | 0.292 | 328.08 | 0.452 |

A copy of the tt lock-code deck with IBIAS at 0, a dead core, was run with ngspice alone on the same cells, header and ngspice settings. Its XIN peak at the end of the dwell was 8.61 mV, 103.9 mV under the trip amplitude, so the bench's margin for it is negative and the dwell fails. The crystal alone would have decayed from the 126.17 mV preset to 10.1 mV over the dwell.
