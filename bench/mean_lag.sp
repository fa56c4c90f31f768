xo_core XIN mean lag: one dwell at code 8 after a reset at reset_code, crystal preset at 110 mV peak

.include crystal.spice

.param reset_code=31
.param dwell_code=8
.param preset=0.11
.param release=200u

* code bits before and after the release
.param r0={reset_code - 2*floor(reset_code/2)}
.param r1={floor(reset_code/2) - 2*floor(reset_code/4)}
.param r2={floor(reset_code/4) - 2*floor(reset_code/8)}
.param r3={floor(reset_code/8) - 2*floor(reset_code/16)}
.param r4={floor(reset_code/16)}
.param s0={dwell_code - 2*floor(dwell_code/2)}
.param s1={floor(dwell_code/2) - 2*floor(dwell_code/4)}
.param s2={floor(dwell_code/4) - 2*floor(dwell_code/8)}
.param s3={floor(dwell_code/8) - 2*floor(dwell_code/16)}
.param s4={floor(dwell_code/16)}

* supply, reset and code
vsupply vdd 0 {vdd}
ibias ibias 0 15n
vreset reset 0 pwl(0 0 {release} 0 {release + 10n} {vdd})
rreset reset rst_n 1k
vcode0 code0 0 pwl(0 {r0*vdd} {release} {r0*vdd} {release + 10n} {s0*vdd})
vcode1 code1 0 pwl(0 {r1*vdd} {release} {r1*vdd} {release + 10n} {s1*vdd})
vcode2 code2 0 pwl(0 {r2*vdd} {release} {r2*vdd} {release + 10n} {s2*vdd})
vcode3 code3 0 pwl(0 {r3*vdd} {release} {r3*vdd} {release + 10n} {s3*vdd})
vcode4 code4 0 pwl(0 {r4*vdd} {release} {r4*vdd} {release + 10n} {s4*vdd})
rcode0 code0 d0 1k
rcode1 code1 d1 1k
rcode2 code2 d2 1k
rcode3 code3 d3 1k
rcode4 code4 d4 1k

* a_th, read back by the control block
vthreshold threshold 0 {preset}

* core and crystal
xdut vdd 0 ibias xin xout vbp rst_n d0 d1 d2 d3 d4 xo_core
xcrystal xin xout crystal preset={preset} kick={release + 1u}

* crystal alone on its load, for the integration's own loss
xreference reference 0 crystal preset={preset} kick={release + 1u}
creference reference 0 11p
rreference reference 0 1e14

.control
save v(xin) v(xout) v(xdut.vs) v(reference) v(threshold)

* one dwell of 16384 cycles from the release, 100 steps a cycle
let release = 200u
let dwell = 16384 / 32768
let window = 256 / 32768
tran 100n 500.2m 0 305.18n

* envelope and means in 256-cycle windows
let part = 1
while part <= 64
  let stop = release + dwell * part / 64
  let start = stop - window
  meas tran window_top max v(xin) from=$&start to=$&stop
  meas tran window_bottom min v(xin) from=$&start to=$&stop
  meas tran window_xin avg v(xin) from=$&start to=$&stop
  meas tran window_xout avg v(xout) from=$&start to=$&stop
  let peak = (window_top - window_bottom) / 2 * 1e3
  echo "trace $&stop $&peak $&window_xin $&window_xout"
  let part = part + 1
end

* reset bias
meas tran xin_reset_v avg v(xin) from=100u to=199u
print xin_reset_v

* last 256 cycles of the dwell
let stop = release + dwell
let start = stop - window
meas tran xin_top max v(xin) from=$&start to=$&stop
meas tran xin_bottom min v(xin) from=$&start to=$&stop
meas tran xin_mean_v avg v(xin) from=$&start to=$&stop
meas tran xout_mean_v avg v(xout) from=$&start to=$&stop
meas tran vs_v avg v(xdut.vs) from=$&start to=$&stop
let xin_peak_mv = (xin_top - xin_bottom) / 2 * 1e3
let a_th_mv = v(threshold)[0] * 1e3
let amplitude_ok = xin_peak_mv gt a_th_mv
print xin_mean_v xin_peak_mv xout_mean_v vs_v amplitude_ok

* first 256 cycles after the kick, for the lag at the start
let first = release + 2u
let last = first + window
meas tran xin_mean_start_v avg v(xin) from=$&first to=$&last
meas tran xin_top_start max v(xin) from=$&first to=$&last
meas tran xin_bottom_start min v(xin) from=$&first to=$&last
let xin_peak_start_mv = (xin_top_start - xin_bottom_start) / 2 * 1e3
print xin_mean_start_v xin_peak_start_mv

* uncoupled crystal against exp(-Rm t / 2 Lm) over the same span
meas tran reference_first pp v(reference) from=$&first to=$&last
meas tran reference_last pp v(reference) from=$&start to=$&stop
let exact = exp(-70e3 / (2 * 6.94e3) * (start - first))
let numerical_loss_pct = (1 - reference_last / reference_first / exact) * 100
print numerical_loss_pct
rusage time
.endc
.end
