xo_core reset while the crystal rings, released at four phases of a cycle

.include crystal.spice

.param fxtal=32768
.param phase=0

* code 8 before the reset, top code from the reset on, as the calibration does
vsupply vdd 0 {vdd}
ibias ibias 0 15n
vreset reset 0 pwl(0 {vdd} 1m {vdd} 1.00001m 0 {2m + phase / fxtal} 0 {2m + phase / fxtal + 10n} {vdd})
rreset reset rst_n 1k
vcode0 d0 0 pwl(0 0 1m 0 1.00001m {vdd})
vcode1 d1 0 pwl(0 0 1m 0 1.00001m {vdd})
vcode2 d2 0 pwl(0 0 1m 0 1.00001m {vdd})
vcode3 d3 0 {vdd}
vcode4 d4 0 pwl(0 0 1m 0 1.00001m {vdd})
xdut vdd 0 ibias xin xout vbp rst_n d0 d1 d2 d3 d4 xo_core
xcrystal xin xout crystal preset=0.19 kick=5u

.control
save v(xin) v(xout)
let lowest = 1e9
foreach phase 0 0.25 0.5 0.75
  alterparam phase = $phase
  reset
  tran 400n 14m 0 400n
  meas tran swing_before pp v(xin) from=0.8m to=1m
  meas tran swing_after pp v(xin) from=3m to=4m
  meas tran swing_late pp v(xin) from=13m to=14m
  meas tran xout_after avg v(xout) from=3m to=4m
  let growth = swing_late / swing_after
  print growth xout_after
  if growth < lowest
    let lowest = growth
  end
end
let reset_growth = lowest
print reset_growth
.endc
.end
