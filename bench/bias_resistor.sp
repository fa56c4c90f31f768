bias_resistor: pseudo-resistor with its open reset switch, dc sweep to 100 mV

.include ../ip/pseudores.spice

vdd vdd 0 {vdd}
xbias a b vdd vdd 0 pseudores

* a sits at a typical xin level, b is swept around it
vhold a 0 0.45
vsweep b a dc 0

.control
dc vsweep -0.1 0.1 0.001
let vab = v(b) - v(a)
let iab = abs(i(vsweep))

* the 0 V point is skipped by giving it an infinite resistance
let r = abs(vab)/(iab + 1e-30) + 1e30*(abs(vab) lt 1e-4)
let r_gohm = vecmin(r)/1e9
let i_pos_pa = iab[200]*1e12
let i_neg_pa = iab[0]*1e12
print r_gohm i_pos_pa i_neg_pa
.endc

.end
