# Threshold with 300 mismatch samples

Bench threshold was run with 300 fixed-seed mismatch samples at tt by `make threshold-300`, which runs

    signoff sim signoff/xo32k.toml threshold --corner tt --samples 300

on amp_det and amp_cmp as schematics with the extracted xo_core setting the XIN mean, with the mean follower's equal mirror and l = 2 um input pair. The run took about 2.5 hours on five cores.

| Figure | Value |
|---|---|
| sigma of the trip amplitude | 4.42 mV (row threshold_sigma, at most 8 mV) |
| range of the trip amplitude | 100.51 to 123.61 mV peak |
| XIN mean driven, range | 0.361 to 0.369 V |

The 300-sample sigma agrees with the 30-sample figures of CI within their spread, so the threshold row holds with margin.
