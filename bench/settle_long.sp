xo_core for two seconds at code 8 from a 150 mV preset, for the settling of the envelope and the bias

.include crystal.spice

* code 8 (k_s + 2 at tt), reset for 1 ms as after power-up
vsupply vdd 0 {vdd}
ibias ibias 0 15n
vreset reset 0 pwl(0 0 1m 0 1.00001m {vdd})
rreset reset rst_n 1k
xdut vdd 0 ibias xin xout vbp rst_n 0 0 0 vdd 0 xo_core
xcrystal xin xout crystal preset=0.15 kick=1.01m

.control
save v(xin) v(xout) v(xdut.vs)
tran 500n 2 0 500n

* envelope, means and vs over 2 ms windows every 50 ms from 5 ms
compose marks start=5m stop=1.955 step=50m
let count = length(marks)
let k = 0
let late_high = 0
let late_low = 1e9
while k < count
  let t_from = marks[k]
  let t_to = marks[k] + 2m
  meas tran swing pp v(xin) from=$&t_from to=$&t_to
  meas tran mean avg v(xin) from=$&t_from to=$&t_to
  meas tran rail avg v(xdut.vs) from=$&t_from to=$&t_to
  meas tran out avg v(xout) from=$&t_from to=$&t_to
  let peak_mv = swing * 500
  let mean_mv = mean * 1000
  let vs_mv = rail * 1000
  let xout_mv = out * 1000
  let at_ms = marks[k] * 1000
  print at_ms peak_mv mean_mv xout_mv vs_mv
  if marks[k] > 1.45
    if peak_mv > late_high
      let late_high = peak_mv
    end
    if peak_mv < late_low
      let late_low = peak_mv
    end
  end
  let k = k + 1
end

* spread of the envelope over the last 500 ms, in percent of its mean
let late_spread_pct = 200 * (late_high - late_low) / (late_high + late_low)
print late_high late_low late_spread_pct
.endc
.end
