# Long run at the locked code

Bench settle_long runs xo_core (extracted) with the crystal model at code 8, which is k_s + 2 at tt, for two seconds. RST_N is low for the first 1 ms, and the crystal is preset at 150 mV peak 10 us after its release. Integration is trapezoidal with a fixed maximum step of 500 ns (61 steps a cycle). Every 50 ms the deck prints the XIN peak amplitude, the XIN and XOUT means and VS over a 2 ms window. The figures below were printed by `make settle-long` on commit 4af4b07, whose core holds the XOUT mean with its servo. The target runs

    signoff sim signoff/xo32k.toml settle_long --corner tt

The bench has no row, so `signoff run` leaves it out. The run took about 77 minutes of CPU on one thread and 88 minutes of wall time while other runs shared the machine. The deck prints the spread of the XIN peak over its last 500 ms as late_spread_pct.

| Time, ms | XIN peak, mV | XIN mean, mV | XOUT mean, mV | VS, mV |
|---|---|---|---|---|
| 5 | 152.8 | 359.0 | 196.1 | 836.4 |
| 55 | 153.1 | 336.5 | 407.8 | 816.7 |
| 105 | 157.7 | 332.7 | 404.5 | 809.3 |
| 205 | 164.7 | 327.1 | 399.4 | 798.2 |
| 305 | 169.3 | 323.4 | 395.9 | 790.8 |
| 405 | 172.4 | 321.1 | 393.5 | 785.8 |
| 505 | 174.4 | 319.6 | 391.9 | 782.5 |
| 705 | 176.6 | 317.9 | 390.4 | 778.9 |
| 1005 | 177.8 | 316.6 | 390.0 | 776.8 |
| 1505 | 178.3 | 315.0 | 390.9 | 776.1 |
| 1955 | 178.3 | 315.0 | 390.2 | 776.1 |

Over the last 500 ms the XIN peak lies between 178.24 and 178.30 mV, a spread of 0.035% (late_spread_pct).

## Result

The envelope settles without squegging at 178.3 mV peak, within 2.2% of the 182.2 mV envelope zero that the 400-cycle runs from preset slow nodes find at code 8, and well above the trip amplitude of 112.5 mV. The XOUT servo brings the XOUT mean from 196 mV to VS / 2 within the first 55 ms and holds it there within 3 mV for the rest of the run, while VS and the XIN mean fall slowly as the swing grows. The crystal model's preset fires once in the run, because its pulse period is 1000 s.
