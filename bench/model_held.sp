model_held: envelope model at a held code from a start amplitude

.param code=31
.param start_amplitude=0.22m
.param unit_current=15n
.param slope_n=0.035
.param slope_p=0.035
.param detector_slope=0.035
.param trip_amplitude=0.11
.param mean_tau=10m
.param replica_tau=0.4m

vcode0 d0 0 {vdd * (floor(code / 1) - 2 * floor(code / 2))}
vcode1 d1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vcode2 d2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vcode3 d3 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
vcode4 d4 0 {vdd * floor(code / 16)}
nenvelope d0 d1 d2 d3 d4 amp_ok level mean replica difference 0 envelope
.model envelope xo_envelope unit_current={unit_current} slope_n={slope_n} slope_p={slope_p}
+ detector_slope={detector_slope} trip_amplitude={trip_amplitude} mean_tau={mean_tau}
+ replica_tau={replica_tau} supply={vdd}
.ic v(level)={ln(start_amplitude)}

.control
tran 1m 4 0 1m
let amplitude = exp(v(level))
meas tran amplitude_early find amplitude at=3.5
meas tran amplitude_end find amplitude at=4
meas tran mean_end find v(mean) at=4
print amplitude_early amplitude_end mean_end
.endc
.end
