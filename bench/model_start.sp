model_start: envelope model at a held code from a small start amplitude, time to amplitude-OK

.param start_amplitude=0.22m
.param unit_current=15n
.param slope_n=0.035
.param slope_p=0.035
.param detector_slope=0.035
.param trip_amplitude=0.11
.param mean_tau=10m
.param replica_tau=0.4m

vcode0 d0 0 {vdd}
vcode1 d1 0 {vdd}
vcode2 d2 0 {vdd}
vcode3 d3 0 {vdd}
vcode4 d4 0 {vdd}
nenvelope d0 d1 d2 d3 d4 amp_ok level mean replica difference 0 envelope
.model envelope xo_envelope unit_current={unit_current} slope_n={slope_n} slope_p={slope_p}
+ detector_slope={detector_slope} trip_amplitude={trip_amplitude} mean_tau={mean_tau}
+ replica_tau={replica_tau} supply={vdd}
.ic v(level)={ln(start_amplitude)}

.control
tran 1m 2 0 1m
meas tran t_ok when v(amp_ok)=0.9 rise=1
print t_ok
.endc
.end
