xo32k startup: supply ramp, RST_N low for 1 ms, crystal preset at 150 mV peak

.include ../ip/xo32k.spice
.include crystal.spice
.include logic.spice

.param vdd=1.8
.param fclk=32768
.param ramp=100u

* supplies and SoC inputs
vsupply vdd 0 pwl(0 0 {ramp} {vdd})
ibias ibias 0 pwl(0 0 {ramp} 15n)
vreference reference 0 pwl(0 0 {ramp} 60m)
rreference reference vref 100k
vclock clock 0 pulse(0 {vdd} {ramp + 0.25 / fclk} 5n 5n {0.5 / fclk - 5n} {1 / fclk})
rclock clock clk 1k
vreset reset 0 pwl(0 0 1m 0 1.00001m {vdd})
rreset reset rst_n 1k

* macro, crystal and logic
xmacro vdd 0 ibias xin xout vref clk rst_n det_en clk_en d0 d1 d2 d3 d4 amp_raw clk_out xo32k
xcrystal xin xout crystal preset=0.15 kick=1.01m
xlogic clk rst_n amp_raw det_en d0 d1 d2 d3 d4 amp_ok locked fail clk_en xo_logic level={vdd}
cload clk_out 0 50f

.control
save v(amp_ok) v(clk_out) v(vdd) v(d0) v(d1) v(d2) v(d3) v(d4) l.xcrystal.lm#branch v(xcrystal.m2) v(xout)

* a start-up slower than the run prints no figure and fails
tran 200n 2.5m 0 200n

* dac code and the crystal's motional arm for the drive figure
let level = vecmax(v(vdd))
let code = (16*v(d4) + 8*v(d3) + 4*v(d2) + 2*v(d1) + v(d0)) / level
let motional = l.xcrystal.lm#branch
let cm_voltage = v(xcrystal.m2) - v(xout)
wrdata startup.txt v(amp_ok) v(clk_out) v(vdd) code motional cm_voltage
.endc
.end
