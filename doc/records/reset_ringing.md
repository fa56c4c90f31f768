# Reset while the crystal rings

Bench reset_ringing runs xo_core with the crystal preset at 190 mV peak at code 8, pulls RST_N low for 1 ms while the crystal still rings, and releases it at four phases of a cycle with the code at 31, as the calibration logic does after a reset. It prints the ratio of the XIN swing 12 ms after release to the swing just after it. The figures below were printed by `make reset-ringing`, which runs `signoff sim signoff/xo32k.toml reset_ringing --corner CORNER` on the schematic at each corner. The bench has no row, so `signoff run` leaves it out.

| Corner | Swing before reset | Growth, worst phase | Growth, other phases | XOUT mean after release |
|---|---|---|---|---|
| tt | 378 mVpp | 1.003 | 1.10 | 0.44 to 1.13 V |
| ss_cold | 347 mVpp | 1.007 | 1.11 | 0.38 to 1.24 V |
| ff_hot | 414 mVpp | 0.922 | 1.06 | 0.56 to 0.97 V |

The oscillation kept running at every phase and corner. The worst phase leaves the XOUT mean near VS, so the PMOS sits in triode and the envelope stalls until XOUT returns. The worst phase at ff_hot was also run for 500 ms with a 1 us maximum step (the same deck with one phase, `tran 1u 500m`). Its swing fell for the first few ms and then grew from 402 mVpp at 10 ms to 642 mVpp at 500 ms, with the XOUT mean back near 0.65 V by 30 ms. The same 300 ms run of the worst phase at tt grew from 365 mVpp to 701 mVpp.
