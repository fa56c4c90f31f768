rneg: xo_core negative resistance and transconductance at 32.768 kHz, top code

* core with the crystal's c0 and board stray, no motional branch
vdd_a vdd_a 0 {vdd}
ibias_a ibias_a 0 15n
xrneg vdd_a 0 ibias_a xin_a xout_a vbp_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a xo_core
c0 xin_a xout_a 1.3p
cstray xin_a xout_a 1.5p
iprobe xout_a xin_a dc 0 ac 1

* y11 and y21, output shorted for ac only so the core keeps its own bias
vdd_b vdd_b 0 {vdd}
ibias_b ibias_b 0 15n
xfwd vdd_b 0 ibias_b xin_b xout_b vbp_b vdd_b vdd_b vdd_b vdd_b vdd_b vdd_b xo_core
vdrive_b drive_b 0 dc 0 ac 1
cdrive_b drive_b xin_b 1
cshort_b xout_b short_b 1
vsense_b short_b 0 dc 0

* y22, input shorted
ibias_c ibias_c 0 15n
xrev vdd_b 0 ibias_c xin_c xout_c vbp_c vdd_b vdd_b vdd_b vdd_b vdd_b vdd_b xo_core
vdrive_c drive_c 0 dc 0 ac 1
cdrive_c drive_c xout_c 1
cshort_c xin_c short_c 1
vsense_c short_c 0 dc 0

.control
op
let vs_v = v(xrneg.vs)
let xin_v = v(xin_a)
let xout_v = v(xout_a)
let idd_na = -i(vdd_a)*1e9
print vs_v xin_v xout_v idd_na

ac lin 1 32768 32768
let omega = 2*pi*32768
let z = (v(xin_a) - v(xout_a))/1
let rneg_kohm = -real(z)/1e3

let gm = real(-i(vsense_b)/v(xin_b))
let c1 = imag(-i(vdrive_b)/v(xin_b))/omega
let c2 = imag(-i(vdrive_c)/v(xout_c))/omega
let cl = c1*c2/(c1 + c2)
let gm_crit = 4*70e3*omega*omega*(2.8e-12 + cl)*(2.8e-12 + cl)
let gm_ratio = gm/gm_crit

let gm_us = gm*1e6
let gm_crit_us = gm_crit*1e6
let c1_pf = c1*1e12
let c2_pf = c2*1e12
print rneg_kohm gm_ratio gm_us gm_crit_us c1_pf c2_pf
.endc

.end
