# CPU time of the CI benches

CI must land within 120 minutes on a machine with two cores, so `.ci/run` is held to at most 130 minutes of CPU, the user and system time of every process that it starts, and prints that figure beside its wall time. A bench's cost is set by what it simulates, so each bench was sized to what its row measures, and every change was run before and after at every corner. The working records of the changes are in Windows of the top and clk_hold benches and in Design failures (Threshold deck cuts that moved the figure, Start-up figure missing at ss_cold in one CI run).

## Whole run

| Run | Commit | Wall time | CPU time |
|---|---|---|---|
| `.ci/run` before, clean clone, eight cores | f362cf6 | 3215 s | 243.1 min |
| `.ci/run` after, clean clone, eight cores | c84d18e | 944 s | 84.9 min |
| `.ci/run` with the XOUT servo and its two benches, clean clone, eight cores | 7afb89d | 1303 s | 110.6 min |
| the same, alone on the machine | 85f3890 | 1110 s | 90.5 min |
| the same | c2ba53b | 1159 s | 96.8 min |
| the same, alone on the machine, in a later session | c5731e4 | 1467 s | 130.0 min |
| the same, alone on the machine, in a later session | 1497bbc | 1772 s | 158.1 min |
| the same, alone on the machine, in a third session | 392f1d6 | 1593 s | 136.4 min |

All these runs were made on this machine (eight cores) with an empty HOME. The run of 7afb89d shared the machine with other simulations for part of its time. The run before predates the CPU line of `.ci/run`, so its CPU time was read with the shell's `times` around it, and it shared the machine with other simulations for part of its time. The review's split of the run folders before was threshold 122, startup 31, top 25, clk_hold 22, model 21, envelope 10, faults 8, flow 4 and the rest 4 CPU minutes.

The last five runs simulate the same circuits with the same benches, because the commits after 85f3890 change only documents and the Makefile's list of built inputs, and they printed the same figures (for 392f1d6, the worst-corner figures of its report were compared). The runs of 1497bbc and 392f1d6 are over the 130 minute budget. In the session of the runs of c5731e4 and 1497bbc single benches also took longer on this machine with nothing else running: servo_stability at tt took 6.7 s of CPU and pin_leakage at tt 51.4 s, against 5.4 and 44.6 s with up to four benches side by side (Each bench a corner), and `make` on a fresh clone 7.6 minutes against 3.5 minutes. That points to the machine's speed in that session, which was not otherwise measured, and the budget was not met there. In the session of the run of 392f1d6, servo_stability at tt alone took 7.0 s of CPU (6.79 s user), and `make` on a fresh clone 5.0 minutes.

## Each bench a corner

CPU seconds (user and system) of `signoff sim` for each bench at each corner, from one run of the commands below on commit c84d18e, with up to eight benches side by side on the eight cores, as CI runs them. The model bench takes the locked current at tt only, so `signoff sim` at ss_cold and ff_hot reports rows i_locked and i_locked_stretch as not measured there. The threshold nominal decks at ss_cold and ff_hot are the runs that the model bench makes for its trip amplitude.

| Bench | tt | ss_cold | ff_hot | Runs in CI |
|---|---|---|---|---|
| threshold, 30 mismatch samples | 1424 (47.5 a sample) | | | the row's 30 samples at tt; the model bench runs the nominal deck at every corner |
| threshold, nominal | | 36 | 49 | inside the model bench |
| model | 379 | 270 | 339 | every corner, and again at every corner for the comparator fault |
| top | 272 | 258 | 270 | every corner |
| startup | 173 | 163 | 188 | every corner |
| envelope | 148 | 163 | 179 | every corner |
| clk_hold | 98 | 97 | 101 | every corner |
| duty | 63 | 67 | 53 | every corner |
| rneg | 5 | 6 | 5 | every corner, at 70 C too, and again for the DAC fault |
| bias_resistor | 1.2 | 1.2 | 9.7 (with 30 samples) | every corner |
| stability | 1 | 1 | 1 | every corner |
| logic | 23 | | | once |
| flow | 149 | | | once |
| servo_stability (4af4b07) | 5.4 | 3.8 | 6.7 | every corner |
| pin_leakage (4af4b07) | 44.6 | 46.7 | 51.2 | every corner |

Benches servo_stability and pin_leakage were timed in the same way on commit 4af4b07, with up to four benches side by side. The other benches were not timed again on the core with its servo, whose 61 devices add to every extracted deck, and the whole run's CPU time rose from 84.9 to 110.6 minutes between c84d18e and 7afb89d. The later run shared the machine for part of its time, so the part of that rise that the servo costs was not separated.

## What changed

| Bench | Change | Cost before | Cost after |
|---|---|---|---|
| threshold | The core's bias is taken from two small decks (codes 7 and 3) and the bisection's transient runs without the core. Each step has a clock source that pulses only in its burst, a burst stops at its first low decision, and the bisection starts over 85 to 145 mV on the same 0.47 mV grid, falling back to 10 to 250 mV when the trip lies outside. The deck became a command bench (xo32k/threshold.py) so that the two kinds of deck share one sample's seed. | 4 to 5 min a sample | 47 s a sample |
| top | KLU, the core's drive from the crystal's motional energy in place of the growth of the XIN swing, and the frequency window 1 ms after RST_N instead of 3 ms (run 2.96 ms instead of 5 ms). | 7 to 8 min a corner | 258 to 272 s a corner |
| startup | The drive from the motional energy over 1.10 to 1.35 ms and 1.70 to 1.95 ms in place of the XIN swing at 1.5 to 2 and 5.5 to 6 ms, a run of 2.5 ms instead of 6 ms, and a 200 ns step limit instead of 50 ns. | 10 to 11 min a corner | 163 to 188 s a corner |
| clk_hold | Edges counted over the 1 ms after RST_N rises instead of 5 ms, KLU, and the detector split printed. | 7 min a corner | 97 to 101 s a corner |
| model | The locked current is taken once, after the search and at typical only, over 32 cycles instead of 64 and with KLU. The worst-phase trip comes from the new threshold decks. Its threads follow the cores. | 7 min a corner | 270 to 379 s a corner |
| envelope, model | The detector's held-amplitude deck (A_th and the detector slope) runs at the threshold deck's 1 us step limit instead of a fixed 305 ns step. | 29 s a corner | 9 s a corner |

## Figures before and after

Before is the `.ci/run` of f362cf6, after is the `.ci/run` of c84d18e. Rows not listed printed the same figures to their last digit.

| Figure | Bench | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| main, freq_error_ppm | top | 14.58, 14.58 | 10.21, 17.85 | 22.22, 35.67 |
| xin_error_ppm | top | 26.04, 21.68 | 10.21, 11.30 | 20.04, -14.92 |
| i_supply_na | top | 506.3, 506.7 | 504.6, 504.8 | 517.0, 517.4 |
| growth of the XIN swing, then drive | top | 1.020, 3.11 | 1.028, 2.76 | 1.018, 2.11 |
| startup, ready_ms | startup | 1.6303, 1.6304 | 1.6301, 1.6302 | 1.6613, 1.6614 |
| growth of the XIN swing, then drive | startup | 1.0727, 3.75 | 1.0757, 3.36 | 1.0525, 3.37 |
| clk_hold, edges | clk_hold | 0, 0 | 0, 0 | 0, 0 |
| threshold_sigma, mV, 30 samples | threshold | 3.961, 3.892 | | |
| nominal trip amplitude, mV | model | 112.526, 112.526 | 110.653, 111.121 | 117.208, 117.208 |
| A_th, mV | envelope, model | 114.624, 114.709 | 112.711, 112.800 | 118.692, 118.786 |
| model_agreement, % | model | 3.823, 3.823 | 2.598, 2.597 | 4.729, 4.729 |
| t_ok_stretch, ms | model | 190.78, 190.78 | 212.83, 212.84 | 180.74, 180.74 |
| i_locked, nA | model | 148.995, 148.997 | 161.612, not taken | 159.301, not taken |

Each cell gives the figure before and after. k_s, the locked code, the envelope rows, the fit and the other rows are unchanged. The locked current at ss_cold and ff_hot read 161.609 and 159.301 nA in the `.ci/run` of 06a42ae, the last that took it there, over 64 cycles.

The threshold sigma is read on a new set of 30 fixed-seed samples. ngspice draws the kit's mismatch in the order in which it expands the instances, so the transient without the core draws other values for the detector and the comparator. On that set the earlier bisection from 10 to 250 mV read 3.93 mV, and 28 of the 30 samples read the same in both searches. The nominal trips, which carry no draw, are the same as before at tt and ff_hot and one grid step higher at ss_cold.

The drive figures are 1 + (Lm / Rm) d ln E / dt from the crystal's mean motional energy E in two windows, which reads 0 for a crystal left alone, 1 for a held amplitude and more while the core drives the envelope up. Copies of the decks with the core's DAC at code 0 (startup) or IBIAS at 0 and with the core's XOUT cut from the crystal (top) read 0.003 or less and printed no figure.

The main figure moved at ss_cold and ff_hot because the frequency is read earlier, while it still moves with the XOUT mean (design review C5). There it reads a larger error, so the row is held more tightly, and at ff_hot the figure is above the design's own aim of 30 ppm (design review R12). Windows between about 2.3 and 3.5 ms would read a smaller error than before at ff_hot and were not taken. The same run with the window at 4 ms, as before, read 14.58, 9.11 and 18.94 ppm and cost about 350 s a corner.

## Commands

    bash .ci/run                     # with CI=true and an empty HOME, on a clean clone
# each bench at each corner, timed apart (lines of BENCH CORNER OPTIONS in jobs.txt)
    xargs -P 8 -L 1 sh -c 'bench=$0 corner=$1; shift; /usr/bin/time -f "$bench $corner %U %S %e" \
        signoff sim signoff/xo32k.toml $bench --corner $corner "$@" --out build/times/$bench.$corner' < jobs.txt

with one line `threshold tt --samples 30 -j 4`, one `bias_resistor ff_hot --samples 30 -j 1`, and `BENCH CORNER --samples 0 -j 1` for every other bench and corner.
