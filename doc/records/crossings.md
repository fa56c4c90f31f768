# Crossed corners

Each block's shortest bench was run once at three corners that cross the specification's ranges, on top of the three corners that CI runs (tt; ss_cold, which is ss at 0 C and 1.62 V with high resistor and MIM corners; ff_hot, which is ff at 70 C and 1.98 V with low ones). The crossed corners are defined in bench/crossings.toml, which includes the macro's own configuration, and `make crossings` runs benches rneg, bias_resistor, stability, threshold, duty and top at every one of them with

    signoff sim bench/crossings.toml BENCH --corner CORNER --samples 0

xo_core is the extracted layout and the other blocks are schematics. The threshold bench ran without mismatch, so it prints the nominal trip amplitude and row threshold_sigma is left out.

| Corner | Process | VDD | Temperature | Resistors and MIM |
|---|---|---|---|---|
| ff_hot_low_supply | ff | 1.62 V | 70 C | low |
| ss_cold_low_passives | ss | 1.62 V | 0 C | low |
| ff_hot_high_passives | ff | 1.98 V | 70 C | high |

## Squarer rerun

After the squarer was revised (fed from XIN through 75 fF, with CLK_OUT gated by CLK_EN through a latch pair), the three benches that see it (duty, top and clk_hold) were run again at the three crossings with

    signoff sim bench/crossings.toml BENCH --corner CORNER --samples 0 -j 1 --out build/crossings_squarer/CORNER.BENCH

Bench clk_hold is not in the `crossings` target's list, so it was run by hand with the same command. The other benches (rneg, bias_resistor, stability and threshold) were not rerun, because the squarer does not appear in their decks, and their figures below are from the first run.

## Results

| Bench and figure | Limit | ff_hot_low_supply | ss_cold_low_passives | ff_hot_high_passives |
|---|---|---|---|---|
| rneg, rneg_kohm (top code) | at least 350 | 432.0 | 479.4 | 354.9 |
| rneg, gm_ratio at 70 C | at least 6 | 9.56 | 9.62 | 6.59 |
| bias_resistor, r_gohm | at least 1 | 86.4 | 662 | 86.4 |
| stability, phase_margin_deg | at least 45 | 86.6 | 86.6 | 87.1 |
| threshold, threshold_mv (nominal) | | 117.4 | 110.5 | 117.4 |
| threshold, XIN mean used, V | | 0.299 | 0.412 | 0.299 |
| duty, duty_pct at 100 and 600 mV peak (rerun) | 40 to 60 | 55.60, 52.92 | 56.44, 53.43 | 53.63, 50.83 |
| duty, i_squarer_na at 100 and 600 mV peak (rerun) | | 19.8, 18.5 | 12.1, 9.8 | 24.5, 23.1 |
| top, freq_error_ppm (rerun) | at most 100 | 18.9 | 32.1 | 4.0 |
| top, xin_error_ppm (rerun) | | 19.5 | 44.1 | 9.1 |
| top, swing_late, V (rerun) | | 0.421 | 0.409 | 0.350 |
| top, i_supply_na (rerun) | | 511 | 505 | 517 |
| clk_hold, clk_out_edges (rerun) | at most 0 | 0 | 0 | 0 |

Every row that these benches carry was met at the three crossings. With the revised squarer, CLK_OUT now reads closer to XIN than before. At ss_cold_low_passives the top bench gives 32.1 ppm against 69.2 ppm with the previous squarer, and XIN itself reads 44.1 ppm high over the same window, so most of what remains comes from the core and not the squarer. CLK_OUT stays quiet with the crystal open at every crossing (CLK_OUT at most 0.34 uV, CLK_EN at most 11 uV). The duty is now above 50% at every crossing and highest at 100 mV peak, where ss_cold_low_passives reads 56.44% and leaves 3.6 points to the upper limit. The tightest figure is still rneg_top at ff_hot_high_passives, 354.9 kOhm against 350, because the high MIM corner raises C1 and C2 to 25 pF and the critical transconductance with them. It has 1.4% of margin and is kept as a watched case rather than a new row, since the same bench at ff_hot and ss_cold in CI brackets it.
