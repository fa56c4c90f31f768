# Crossed corners

Each block's shortest bench was run once at three corners that cross the specification's ranges, on top of the three corners that CI runs (tt; ss_cold, which is ss at 0 C and 1.62 V with high resistor and MIM corners; ff_hot, which is ff at 70 C and 1.98 V with low ones). The crossed corners are defined in bench/crossings.toml, which includes the macro's own configuration and so every bench and row of it. `make crossings` runs benches rneg, bias_resistor, stability, threshold, duty, top, clk_hold, servo_stability and pin_leakage at every one of them, one bench at a time, with

    signoff sim bench/crossings.toml BENCH --corner CORNER --samples 0 -j 1 --out build/crossings/CORNER.BENCH

The figures below were printed by this command on commit 7bfee13, whose core holds the XOUT mean at VS / 2 with its servo and ties each reset switch's p-well to the switch's middle node. The three corners ran as three loops side by side, each running the nine benches in the target's order. Benches rneg, threshold, top, clk_hold and pin_leakage use the extracted xo_core. Benches bias_resistor and servo_stability include the core's blocks as schematics, and the other blocks are schematics in every bench. The threshold bench ran without mismatch, so it prints the nominal trip amplitude and row threshold_sigma is left out.

| Corner | Process | VDD | Temperature | Resistors and MIM |
|---|---|---|---|---|
| ff_hot_low_supply | ff | 1.62 V | 70 C | low |
| ss_cold_low_passives | ss | 1.62 V | 0 C | low |
| ff_hot_high_passives | ff | 1.98 V | 70 C | high |

## Results

| Bench and figure | Limit | ff_hot_low_supply | ss_cold_low_passives | ff_hot_high_passives |
|---|---|---|---|---|
| rneg, rneg_kohm (top code) | at least 350 | 430.9 | 476.5 | 353.6 |
| rneg, gm_ratio at 70 C | at least 6 | 9.50 | 9.55 | 6.55 |
| bias_resistor, r_gohm | at least 1 | 308.8 | 983.3 | 308.5 |
| stability, phase_margin_deg | at least 45 | 86.6 | 86.6 | 87.1 |
| servo_stability, phase_margin_deg | at least 45 | 69.5 | 72.4 | 64.2 |
| servo_stability, unity-gain frequency, Hz | | 131 to 238 | 129 to 234 | 127 to 233 |
| pin_leakage, xout_move_mv | at most 50 | 42.0 | 44.2 | 41.4 |
| pin_leakage, XOUT offset from VS / 2 with no leakage, mV | | 4.5 | 11.0 | 4.5 |
| pin_leakage, current into and out of XIN for a 100 mV move at code 8, pA | | 181, 178 | 167, 141 | 182, 180 |
| threshold, threshold_mv (nominal) | | 117.2 | 111.1 | 117.2 |
| threshold, XIN mean used, V | | 0.298 | 0.410 | 0.298 |
| duty, duty_pct at 100 and 600 mV peak | 40 to 60 | 55.60, 52.92 | 56.44, 53.43 | 53.63, 50.83 |
| duty, i_squarer_na at 100 and 600 mV peak | | 19.8, 18.5 | 12.1, 9.8 | 24.5, 23.1 |
| top, freq_error_ppm | at most 100 | 46.3 | 56.1 | 25.5 |
| top, xin_error_ppm | | 67.0 | 57.7 | 26.0 |
| top, drive | | 2.11 | 2.68 | 2.27 |
| top, XIN mean, V | | 0.403 | 0.493 | 0.397 |
| top, i_supply_na | | 511 | 505 | 518 |
| clk_hold, clk_out_edges | at most 0 | 0 | 0 | 0 |

Every row that these benches carry was met at the three crossings. The tightest figure is still rneg_top at ff_hot_high_passives, 353.6 kOhm against 350 (354.9 kOhm before the servo), because the high MIM corner raises C1 and C2 to 25 pF and the critical transconductance with them. It has 1.0% of margin and is kept as a watched case rather than a row of its own.

The servo loop's margin is least at code 3 with the crystal removed, which leaves only the 1.5 pF stray across the pins. With the crystal it is at least 76.8 deg at every code and crossing. Its operating point held XOUT within 11.0 mV of VS / 2 at codes 3, 8 and 31. In pin_leakage the largest move comes from 100 pA drawn out of XIN at code 31, while 100 pA into or out of XOUT moves the XOUT bias by at most 0.023 mV. That leaves 5.8 mV to the limit at ss_cold_low_passives, where the servo's range is also least (141 pA out of XIN).

The bias pseudo-resistor now reads 308.8 GOhm at the hot crossings and 983.3 GOhm at ss_cold_low_passives, against 86.4 and 662 GOhm when the reset switch's p-well sat on XIN. The trip amplitude moved by less than 0.7 mV. The duty bench drives the squarer from a source and does not see the core, and it printed the same figures as in the previous run.

The top bench now reads its 30 CLK_OUT periods from 2.00 ms, 1 ms after RST_N rises, where the earlier crossing runs read them from 4.00 ms, so its frequency figures cannot be set beside the earlier ones (18.9, 32.1 and 4.0 ppm). XIN itself reads 26.0 to 67.0 ppm high over the same window, so the error comes from the core and the crystal and not from the squarer. At ff_hot_low_supply and ss_cold_low_passives the figure lies above the design's aim of 30 ppm. CLK_OUT stays quiet with the crystal open at every crossing (CLK_OUT at most 0.29 uV, CLK_EN at most 13 uV).

The nine benches took 563 to 587 s of CPU a corner (user and system), of which top took 271 to 282 s and clk_hold 118 to 131 s.
