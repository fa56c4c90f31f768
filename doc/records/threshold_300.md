# Threshold with 300 mismatch samples

Bench threshold was run with 300 fixed-seed mismatch samples at tt on commit 4af4b07, on amp_det and amp_cmp as schematics with the extracted xo_core, and its XOUT servo, setting the XIN mean. The command was that of `make threshold-300` with three samples side by side:

    signoff sim signoff/xo32k.toml threshold --corner tt --samples 300 -j 3

The run took 172 minutes of CPU and 58 minutes of wall time.

| Figure | Value |
|---|---|
| sigma of the trip amplitude | 4.47 mV (row threshold_sigma, at most 8 mV) |
| range of the trip amplitude | 101.76 to 125.17 mV peak |
| XIN mean driven, range | 0.360 to 0.368 V |

The 300-sample sigma agrees with the 30-sample figure of CI (3.88 mV in the run of commit 7afb89d) within the spread that 30 samples allow, so the threshold row holds with margin.
