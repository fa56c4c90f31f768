hold: xo_core held at one code for a whole dwell from a preset motional current

.include crystal.spice

.param code=8
.param amplitude=0.13
.param xin_start=0.35
.param vs_start=0.8

vsupply vdd 0 {vdd}
ibias ibias 0 15n
vreset rst_n 0 {vdd}
vcode0 d0 0 {vdd * (floor(code / 1) - 2 * floor(code / 2))}
vcode1 d1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vcode2 d2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vcode3 d3 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
vcode4 d4 0 {vdd * floor(code / 16)}
xdut vdd 0 ibias xin xout vbp rst_n d0 d1 d2 d3 d4 xo_core
xcrystal xin xout crystal preset={amplitude} kick=5u

* the same crystal on its load alone shows the integrator's own loss
xreference reference 0 crystal preset={amplitude} kick=5u
creference reference 0 11p
rreference reference 0 1e14

* slow nodes start at their large-signal values for the preset amplitude
.ic v(xin)={xin_start} v(xout)={xin_start} v(xdut.vs)={vs_start}

* klu changes only the linear solver
.option klu

.control
save v(xin) v(xout) v(xdut.vs) v(reference)

* one dwell of 16384 cycles after the kick, 100 steps a cycle
let kick = 6u
let cycle = 1 / 32768
tran 100n 500.01m 0 305.17578n

* envelope, means and vs over 64 cycles at the end of every 1024
let part = 1
while part <= 16
  let stop = kick + 1024 * cycle * part
  let start = stop - 64 * cycle
  meas tran window_top max v(xin) from=$&start to=$&stop
  meas tran window_bottom min v(xin) from=$&start to=$&stop
  meas tran window_xin avg v(xin) from=$&start to=$&stop
  meas tran window_xout avg v(xout) from=$&start to=$&stop
  meas tran window_vs avg v(xdut.vs) from=$&start to=$&stop
  let window_peak = (window_top - window_bottom) / 2
  echo "trace $&part $&window_peak $&window_xin $&window_xout $&window_vs"
  let part = part + 1
end

* the last four cycles of the dwell
let stop = kick + 16384 * cycle
let start = stop - 4 * cycle
meas tran end_top max v(xin) from=$&start to=$&stop
meas tran end_bottom min v(xin) from=$&start to=$&stop
meas tran xin_mean_v avg v(xin) from=$&start to=$&stop
meas tran xout_mean_v avg v(xout) from=$&start to=$&stop
meas tran vs_v avg v(xdut.vs) from=$&start to=$&stop
let xin_end_mv = (end_top - end_bottom) / 2 * 1e3
print xin_end_mv xin_mean_v xout_mean_v vs_v

* uncoupled crystal against exp(-Rm t / 2 Lm) over the dwell
let first = kick
let last = kick + 4 * cycle
meas tran reference_first pp v(reference) from=$&first to=$&last
meas tran reference_last pp v(reference) from=$&start to=$&stop
let exact = exp(-70e3 / (2 * 6.94e3) * (start - first))
let numerical_loss_pct = (1 - reference_last / reference_first / exact) * 100
print numerical_loss_pct
.endc
.end
