# Crossed corners

Each block's shortest bench was run once at three corners that cross the specification's ranges, on top of the three corners that CI runs (tt; ss_cold, which is ss at 0 C and 1.62 V with high resistor and MIM corners; ff_hot, which is ff at 70 C and 1.98 V with low ones). The crossed corners are defined in bench/crossings.toml, which includes the macro's own configuration, and `make crossings` runs benches rneg, bias_resistor, stability, threshold, duty and top at every one of them with

    signoff sim bench/crossings.toml BENCH --corner CORNER --samples 0

xo_core is the extracted layout and the other blocks are schematics. The threshold bench ran without mismatch, so it prints the nominal trip amplitude and row threshold_sigma is left out.

| Corner | Process | VDD | Temperature | Resistors and MIM |
|---|---|---|---|---|
| ff_hot_low_supply | ff | 1.62 V | 70 C | low |
| ss_cold_low_passives | ss | 1.62 V | 0 C | low |
| ff_hot_high_passives | ff | 1.98 V | 70 C | high |

## Results

| Bench and figure | Limit | ff_hot_low_supply | ss_cold_low_passives | ff_hot_high_passives |
|---|---|---|---|---|
| rneg, rneg_kohm (top code) | at least 350 | 432.0 | 479.4 | 354.9 |
| rneg, gm_ratio at 70 C | at least 6 | 9.56 | 9.62 | 6.59 |
| bias_resistor, r_gohm | at least 1 | 86.4 | 662 | 86.4 |
| stability, phase_margin_deg | at least 45 | 86.6 | 86.6 | 87.1 |
| threshold, threshold_mv (nominal) | | 117.4 | 110.5 | 117.4 |
| threshold, XIN mean used, V | | 0.299 | 0.412 | 0.299 |
| duty, duty_pct at 100 and 600 mV peak | 40 to 60 | 49.96, 50.07 | 49.87, 49.90 | 49.42, 49.26 |
| duty, i_squarer_na at 100 mV peak | | 21.5 | 18.1 | 24.8 |
| top, freq_error_ppm | at most 100 | 33.1 | 69.2 | 14.6 |
| top, xin_error_ppm | | 18.9 | 43.5 | 8.0 |

Every row that these benches carry was met at the three crossings. The duty and top figures above were made with the previous squarer, before its gate and its lower-current revision landed, and bench clk_hold was not run at the crossings, so the squarer's crossings must be run again with `make crossings`. The top bench's 69.2 ppm at ss_cold_low_passives is within row main's limit but far from the aim of 30 ppm. XIN itself reads 43.5 ppm high over the same window. The tightest is rneg_top at ff_hot_high_passives, 354.9 kOhm against 350, because the high MIM corner raises C1 and C2 to 25 pF and the critical transconductance with them. It has 1.4% of margin and is kept as a watched case rather than a new row, since the same bench at ff_hot and ss_cold in CI brackets it.
