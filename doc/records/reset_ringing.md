# Reset while the crystal rings

Bench reset_ringing runs xo_core with the crystal preset at 190 mV peak at code 8, pulls RST_N low for 1 ms while the crystal still rings, and releases it at four phases of a cycle with the code at 31, as the calibration logic does after a reset. It prints the ratio of the XIN swing 11 to 12 ms after release to the swing 1 to 2 ms after it, and the XOUT mean over the earlier window. The bench has no row, so `signoff run` leaves it out.

The figures below were printed on commit e505cb8, whose core holds the XOUT mean at VS / 2 with its servo, by `make reset-ringing`. The target runs the extracted core at each corner with

    signoff sim signoff/xo32k.toml reset_ringing --corner CORNER --out build/reset_ringing/CORNER

| Corner | Swing before reset | Growth at phase 0, 1/4, 1/2, 3/4 | XOUT mean after release, same phases |
|---|---|---|---|
| tt | 374 mVpp | 1.096, 0.945, 1.044, 0.962 | 0.42, 1.08, 0.26, 0.13 V |
| ss_cold | 341 mVpp | 1.112, 0.996, 1.044, 0.966 | 0.39, 1.19, 0.24, 0.11 V |
| ff_hot | 412 mVpp | 1.062, 0.903, 1.013, 0.952 | 0.47, 0.96, 0.27, 0.13 V |

The oscillation kept running at every phase and corner. The release at a quarter cycle leaves the XOUT mean near VS and the release at three quarters leaves it near VSS, so one device of the inverter is out of saturation and the swing falls over the first 12 ms at both phases. Before the servo, on the schematic core, only the quarter-cycle phase fell (growth 1.003, 1.007 and 0.922), and the other phases grew by 1.06 to 1.11.

The two falling phases were run for longer on the same deck, with one phase and a 1 us maximum step (`tran 1u 500m 0 1u` and shorter stops). The coarser step changes the first milliseconds after release, so these runs start from a somewhat different XOUT mean than the bench's.

| Run | Stop | XIN swing at 4, 10, 30 and 100 ms | XIN swing at the stop | XOUT mean at 4, 10 and 30 ms |
|---|---|---|---|---|
| tt, quarter cycle | 300 ms | 361, 366, 423, 593 mVpp | 728 mVpp | 0.86, 0.47, 0.45 V |
| ff_hot, quarter cycle | 500 ms | 407, 388, 423, 535 mVpp | 652 mVpp | 0.79, 0.51, 0.43 V |
| ff_hot, three quarters | 100 ms | 403, 394, 408, 529 mVpp | 529 mVpp | 0.18, 0.24, 0.43 V |

Each figure is taken over the 1 ms that ends at the time given. The servo brings the XOUT mean back to between 0.43 and 0.49 V by 30 ms and holds it there, and from then on the swing grows in all three runs. With the previous core the ff_hot quarter-cycle run grew from 402 mVpp at 10 ms to 642 mVpp at 500 ms, with the XOUT mean near 0.65 V by 30 ms, and the tt run from 365 mVpp to 701 mVpp at 300 ms. The long runs were not made at ss_cold, where both phases fall least, nor for the three-quarter phase at tt.
