locked_current: whole macro at a held code with the detector off, crystal ringing near its amplitude

.include ../ip/xo32k.spice
.include crystal.spice

.param code=8
.param amplitude=0.18

vsupply vdd 0 {vdd}
ibias ibias 0 15n
vreference vref 0 60m
vclock clk 0 0
vreset reset 0 pwl(0 0 1m 0 1.0001m {vdd})
rreset reset rst_n 1k
vdet_en det_en 0 0
vclk_en clk_en 0 {vdd}
vcode0 d0 0 {vdd * (floor(code / 1) - 2 * floor(code / 2))}
vcode1 d1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vcode2 d2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vcode3 d3 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
vcode4 d4 0 {vdd * floor(code / 16)}
xmacro vdd 0 ibias xin xout vref clk rst_n det_en clk_en d0 d1 d2 d3 d4 amp_raw clk_out xo32k
xcrystal xin xout crystal preset={amplitude} kick=1.01m
cload clk_out 0 50f

* klu changes only the linear solver, and takes about an eighth less CPU here
.option klu

.control
save i(vsupply) v(clk_out)
tran 305.17578n 3.2765625m 0 305.17578n

* 32 cycles from 2.3 ms
meas tran supply avg i(vsupply) from=2.3m to=3.2765625m
meas tran clock_high max v(clk_out) from=2.3m to=3.2765625m
meas tran clock_low min v(clk_out) from=2.3m to=3.2765625m
.endc
.end
