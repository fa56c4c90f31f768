# Long run at the locked code

Bench settle_long runs xo_core (extracted) with the crystal model at code 8, which is k_s + 2 at tt, for two seconds. RST_N is low for the first 1 ms, and the crystal is preset at 150 mV peak 10 us after its release. Integration is trapezoidal with a fixed maximum step of 500 ns (61 steps a cycle). Every 50 ms the deck prints the XIN peak amplitude, the XIN and XOUT means and VS over a 2 ms window. The figures below were printed by `make settle-long`, which runs

    signoff sim signoff/xo32k.toml settle_long --corner tt

The bench has no row, so `signoff run` leaves it out. The run of the working tree of commit 7f8b940, with the crystal model's preset period set to 1000 s, took 53 minutes on one thread while other runs shared the machine. The deck prints the spread of the XIN peak over its last 500 ms as late_spread_pct.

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
| 1005 | 158.4 | 330.0 | 664.1 | 853.0 |
| 1105 | 157.5 | 330.6 | 666.7 | 854.5 |
| 1505 | 155.9 | 331.1 | 672.2 | 857.2 |
| 1955 | 155.4 | 331.1 | 673.8 | 858.1 |

Over the last 500 ms the XIN peak lies between 155.42 and 156.04 mV, a spread of 0.40% (late_spread_pct).

## Result

The envelope settles without squegging. It rises to 172.6 mV at 405 ms, falls back as the XOUT mean climbs, and ends at 155.4 mV peak, moving by less than 0.1% a 100 ms at the end, well above the trip amplitude of 112.5 mV.

An earlier run of the same deck collapsed a little after one second. The crystal model's preset and balancing pulses then had a period of 1 s, so the 150 mV preset fired a second time at 1.001 s at an arbitrary phase of the running swing, which threw XOUT to VS. That run matched the table above to 955 ms. The pulse period is now 1000 s, so the preset fires once in every bench.

The XOUT mean is still set by the balance of two saturated device currents, and the pseudo-resistor ties it to the XIN mean only through picoampere currents. It climbs from 0.21 V to 0.67 V and settles about 185 mV below VS, so the PMOS nears triode at the top of XOUT's swing and limits the amplitude to 155 mV, below the 182 mV envelope zero that the 400-cycle runs from preset slow nodes find at code 8. In copies of the first second of this run, the XOUT mean at 555 ms read 637, 440 and 388 mV with default settings, with the simulator's minimum junction conductance at 1e-15 S, and with reltol at 1e-5, so its drift rate in simulation is poorly conditioned and is not a prediction for silicon. A bias that holds the XOUT mean within tens of milliseconds would remove that dependence.
