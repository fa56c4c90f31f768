model_step: envelope model for one dwell at a held code, from a start amplitude and XIN mean

.param code=8
.param start_amplitude=0.11
.param start_mean=0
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
.ic v(level)={ln(start_amplitude)} v(mean)={start_mean} v(replica)={start_mean}

.control
tran 100u 0.5 0 100u
let amplitude_mv = exp(v(level)) * 1000
let mean_mv = v(mean) * 1000
let replica_mv = v(replica) * 1000
compose marks values 8m 16m 31m 63m 125m 250m 500m
let k = 0
while k < length(marks)
  let at = marks[k]
  let at_ms = at * 1000
  meas tran peak_mv find amplitude_mv at=$&at
  meas tran xin_mean_mv find mean_mv at=$&at
  meas tran vrep_mv find replica_mv at=$&at
  print at_ms peak_mv xin_mean_mv vrep_mv
  let k = k + 1
end
.endc
.end
