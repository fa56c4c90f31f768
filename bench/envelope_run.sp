envelope_run: xo_core at a held code from a preset motional current, beside the crystal alone

.include crystal.spice

.param code=8
.param amplitude=0.05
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

.control
save v(xin) v(reference)
tran 305.17578n 12.969971m 0 305.17578n
wrdata envelope.txt v(xin) v(reference)
.endc
.end
