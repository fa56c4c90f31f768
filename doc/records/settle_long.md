# Long run at the locked code

Bench settle_long runs xo_core (extracted) with the crystal model at code 8, which is k_s + 2 at tt, for two seconds. RST_N is low for the first 1 ms, and the crystal is preset at 150 mV peak 10 us after its release. Integration is trapezoidal with a fixed maximum step of 500 ns (61 steps a cycle). Every 50 ms the deck prints the XIN peak amplitude, the XIN and XOUT means and VS over a 2 ms window. The figures below were printed by `make settle-long`, which runs

    signoff sim signoff/xo32k.toml settle_long --corner tt

The bench has no row, so `signoff run` leaves it out. The run took about 50 minutes of ngspice time on one thread. An earlier one-second version of the same deck, with windows at fewer times, followed the same trajectory to 998 ms.

| Time, ms | XIN peak, mV | XIN mean, mV | XOUT mean, mV | VS, mV |
|---|---|---|---|---|
| 5 | 149.2 | 349.5 | 212.8 | 827.1 |
| 105 | 158.1 | 333.5 | 343.0 | 807.6 |
| 205 | 165.1 | 327.1 | 383.8 | 797.4 |
| 305 | 169.7 | 322.7 | 434.2 | 791.3 |
| 405 | 172.6 | 319.5 | 512.5 | 789.7 |
| 455 | 171.7 | 318.7 | 601.3 | 816.3 |
| 505 | 169.7 | 320.5 | 630.6 | 833.0 |
| 705 | 163.0 | 326.3 | 650.0 | 844.8 |
| 955 | 158.9 | 329.7 | 662.4 | 852.1 |
| 1005 | 43.0 | 408.3 | 1348.8 | 1348.9 |
| 1105 | 28.3 | 413.7 | 1407.3 | 1407.4 |
| 1505 | 5.4 | 419.2 | 1282.2 | 1282.5 |
| 1955 | 0.7 | 420.7 | 1096.0 | 1099.5 |

## Result

The envelope does not settle, and the oscillation collapses a little after one second. The XIN mean moves only about 30 mV in the first 400 ms, while the XOUT mean climbs from 0.21 V to 0.66 V. Between 955 ms and 1005 ms XOUT jumps to VS, the PMOS is left in triode, VS rises to the DAC's compliance near 1.4 V, and the 2.8 pF of C0 and board stray lifts XIN by about 80 mV. The swing then decays at about the crystal's own rate, to 0.7 mV peak at 1.955 s.

The cause is XOUT's DC level. The pseudo-resistor pair reads 610 GOhm at tt, which is the simulator's minimum junction conductance, so it does not tie the XOUT mean to the XIN mean on the time scale of the envelope (22 pF times 610 GOhm is 13 s). The XOUT mean is then set only by the balance of two saturated device currents, and it drifts with picoampere differences until the PMOS loses its headroom. This is the squegging that the long run was meant to exclude. It is listed as open in signoff/pending (settle_long) and as case C5 in the design review. No fix was made in this round. Possible fixes are a bias element that holds the XOUT mean within a few tens of ms at every corner, or a slow servo of the XOUT mean.
