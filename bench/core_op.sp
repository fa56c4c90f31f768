core_op: small-signal bias of xo_core at a held code

.param code=6

vsupply vdd 0 {vdd}
ibias ibias 0 15n
vreset rst_n 0 {vdd}
vcode0 d0 0 {vdd * (floor(code / 1) - 2 * floor(code / 2))}
vcode1 d1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vcode2 d2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vcode3 d3 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
vcode4 d4 0 {vdd * floor(code / 16)}
xdut vdd 0 ibias xin xout vbp rst_n d0 d1 d2 d3 d4 xo_core
cpins xin xout 2.8p

.control
op
let xin_dc = v(xin)
let vs_dc = v(xdut.vs)
print xin_dc vs_dc
.endc
.end
