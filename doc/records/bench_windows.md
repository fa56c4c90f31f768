# Windows of the top and clk_hold benches

Benches top and clk_hold simulate the whole macro with its logic, and each took 5 to 8 CPU minutes a corner. Their cost is set by the circuit's events (the comparator, the squarer and CLK_OUT), about 2900 Newton iterations a CLK cycle at a 50 ns step limit once RST_N has risen and still 2300 at 500 ns, so it follows the simulated time. Both decks were shortened, and both now use the KLU solver. The figures below come from `signoff sim signoff/xo32k.toml BENCH --corner CORNER -j 1` on the extracted core, with `rusage all` added after the `tran` line for the counts (not committed). CPU times were taken on a machine shared with other runs, so they read high, while the iteration counts do not depend on load.

## Top bench

The frequency is now read over 30 CLK_OUT periods from 2.00 ms, 1 ms after RST_N rises, and the run ends at 2.96 ms. The step limit stays at 50 ns for the whole run, because ngspice keeps one limit a run and the frequency window needs it. The deck now uses KLU and tests the core's drive instead of the growth of the XIN swing. A deck that kept the window at 4.00 ms with KLU and the drive was run too, and is kept below for comparison.

| Figure | Deck | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| freq_error_ppm | before, window at 4.00 ms | 14.58 | 10.21 | 22.22 |
| freq_error_ppm | after, window at 2.00 ms | 14.58 | 17.85 | 35.67 |
| freq_error_ppm | window at 4.00 ms with KLU, not adopted | 14.58 | 9.11 | 18.94 |
| xin_error_ppm | before | 26.04 | 10.21 | 20.04 |
| xin_error_ppm | after | 21.68 | 11.30 | -14.92 |
| xin_error_ppm | window at 4.00 ms with KLU | 26.59 | 10.21 | 19.49 |
| i_supply_na | before | 506.3 | 504.6 | 517.0 |
| i_supply_na | after | 506.7 | 504.8 | 517.4 |
| growth before, drive after | | 1.020, 3.11 | 1.028, 2.76 | 1.018, 2.11 |
| Transient iterations | before | 442,433 | 437,920 (1) | 434,745 (1) |
| Transient iterations | after | 249,791 | 248,080 | 246,588 |
| Transient timepoints | before | 151,289 | 151,385 (1) | 147,263 (1) |
| Transient timepoints | after | 87,183 | 87,263 | 85,276 |
| CPU, user + sys | before | 455 s | | |
| CPU, user + sys | after | 201 s | 191 s | 203 s |
| CPU, user + sys | window at 4.00 ms with KLU | 346 s | 353 s | 358 s |

(1) The unchanged deck with KLU, whose counts match the default solver's to within 0.2% (111,335 against 111,470 iterations over the first 1.5 ms at tt).

Of the 250,000 iterations at tt, the reset phase takes 64,000, the 1 ms from RST_N to the window 95,000 and the window 91,000. The deck with the window at 4.00 ms kept the old figures within the solver's few ppm but cost about 150 s a corner more, which the CI budget of 100 CPU minutes could not hold: the `.ci/run` of 26b9e05, with the window at 4 ms, printed 113.0 minutes of CPU.

The CLK_OUT frequency is still moving 1 to 4 ms after reset, so the figure depends on where the window sits. At ff_hot the XOUT mean rises from 528 to 632 mV between 2 and 4 ms and pulls the crystal with it, and at ss_cold the squarer's edge drifts against XIN. The 30-period figure against the start of its window, from 5 ms runs with the window moved in post-processing (crossings interpolated, so the values differ from the deck's by up to 0.5 ppm):

| Window start | tt | ss_cold | ff_hot |
|---|---|---|---|
| 1.8 ms | 15.66 | 19.22 | -50.21 |
| 2.0 ms | 14.11 | 17.87 | -35.67 |
| 2.2 ms | 13.04 | 15.93 | -24.98 |
| 2.5 ms | 12.67 | 13.62 | -8.41 |
| 3.0 ms | 12.36 | 11.89 | 9.95 |
| 4.0 ms | 14.28 | 9.92 | 18.88 |

The 2 ms window reads the same error at tt and a larger one at ss_cold and ff_hot, where the frequency has not yet settled, so row main is held more tightly there and not eased. At ff_hot its figure (35.7 ppm) lies above the design's own aim of 30 ppm (design review R12) until the XOUT mean is held by the circuit (design review C5). Windows from about 2.3 to 3.5 ms would read a smaller error than the 4 ms window at ff_hot, because the frequency crosses 32768 Hz near 2.7 ms, and were not taken. Shorter counts read differently while the frequency moves (at 2 ms and ff_hot, -47.2 ppm over 20 periods against -35.7 ppm over 30), so the count stays at 30.

The deck's `meas` results carry 7 significant digits, which puts each edge time on a 1 ns grid at these times, so the figure moves in steps of 1.1 ppm. Beyond that, the CLK_OUT figure follows the solver's rounding. KLU moved the 4 ms figure by -1.1 ppm at ss_cold and -3.3 ppm at ff_hot against the default solver, and left XIN's unchanged at both. At the 2 ms window the default solver read 16.76 ppm at ss_cold and 36.76 ppm at ff_hot, one 1.1 ppm step from KLU's figures, with the same drive and XIN figures and within 0.1% of KLU's iterations (248,162 and 246,665), but took 270 s and 259 s of CPU against 191 s and 203 s.

### Drive

The growth of the XIN swing, 1.02 over 3 ms at tt, gave the liveness test little margin. The deck now reads the drive from the crystal's motional energy E = Lm i_m^2 / 2 + Cm v_cm^2 / 2, averaged over four cycles from 1.1 ms and from 1.8 ms, as drive = 1 + (Lm / Rm) d ln E / dt. Lm, Cm and Rm are read from the crystal instance. A dead core leaves E decaying at Rm / Lm, so drive reads 0, a held amplitude reads 1, and a growing one more than 1.

| Run at tt | drive | amp_ok_least | CLK_OUT swing | Frequency printed |
|---|---|---|---|---|
| bench as committed | 3.11 | 1.80 V | rail to rail | 14.58 ppm |
| IBIAS at 0 | -0.011 | 1.80 V | at most 11 nV | no |
| core's XOUT cut from the crystal, 22 pF on the crystal's XOUT | -29.2 | 1.80 V | rail to rail | no |

The two dead cores were copies of the deck that are not committed. With the core's XOUT cut, the preset crystal rings at 0.2 V peak, amp_ok is high and CLK_OUT swings rail to rail, which is the case that the liveness test is there for, and only the drive stops the frequency. A working core reads 3.11 at tt, 2.76 at ss_cold and 2.11 at ff_hot.

## Clk_hold bench

The deck now counts CLK_OUT edges over the 1 ms after RST_N rises (2 ms run) instead of 5 ms, at the same 200 ns step limit, and prints the detector split VREP - VDET that amp_ok compares with the 60 mV reference. CLK_OUT can only start through CLK_EN, which the logic raises once an amplitude-OK decision has passed its two-flop synchroniser, so the window must cover the detector's transient after reset.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| clk_out_edges, 5 ms before | 0 | 0 | 0 |
| clk_out_edges, 1 ms | 0 | 0 | 0 |
| split VREP - VDET, largest (at RST_N rising, 1.0006 to 1.0008 ms) | 0.14 mV | 0.05 mV | 0.26 mV |
| split, least (1.25 to 1.27 ms) | -1.81 mV | -1.70 mV | -2.05 mV |
| split, largest over the last 0.1 ms | -1.28 mV | -1.17 mV | -1.45 mV |
| amp_raw, largest | 49 uV | 43 uV | 62 uV |
| clk_en, largest (at release) | 8.7 uV | 5.2 uV | 11.1 uV |
| Transient iterations, before | 323,813 | | |
| Transient iterations, 1 ms | 93,858 | 94,036 | 96,255 |
| Transient timepoints, before | 92,961 | | |
| Transient timepoints, 1 ms | 27,876 | 28,112 | 28,026 |
| CPU, user + sys, before | 323 s | | |
| CPU, user + sys, 1 ms | 73 s | 70 s | 79 s |

The split and the largest values come from the `.ci/run` of the commit that adopted the 1 ms window (the least split from the working runs of the 6 ms deck). At every corner the split is largest as RST_N rises, falls to about -1.8 mV 0.25 to 0.27 ms later and then creeps back towards zero, reaching -1.3 mV at 2 ms and -0.7 mV at 6 ms at tt in the 6 ms run, so it stays about 60 mV from the reference, and amp_raw and CLK_EN stay at VSS. With no swing at XIN the two followers are alike, so the split settles near zero and cannot reach 60 mV later. The 6 ms runs before the change counted no edge at any corner.
