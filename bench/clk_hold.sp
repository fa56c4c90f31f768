xo32k clk_hold: whole macro with its logic and the crystal open, CLK_OUT edges after reset

.include ../ip/xo32k.spice
.include logic.spice

.param vdd=1.8
.param fclk=32768

* supplies and SoC inputs
vsupply vdd 0 {vdd}
ibias ibias 0 15n
vreference reference 0 60m
rreference reference vref 100k
vclock clock 0 pulse(0 {vdd} {0.25 / fclk} 5n 5n {0.5 / fclk - 5n} {1 / fclk})
rclock clock clk 1k
vreset reset 0 pwl(0 0 1m 0 1.00001m {vdd})
rreset reset rst_n 1k

* macro and logic, no crystal, board stray only
xmacro vdd 0 ibias xin xout vref clk rst_n det_en clk_en d0 d1 d2 d3 d4 amp_raw clk_out xo32k
cstray xin xout 1.5p
xlogic clk rst_n amp_raw det_en d0 d1 d2 d3 d4 amp_ok locked fail clk_en xo_logic level={vdd}
cload clk_out 0 50f

* klu changes only the linear solver, and takes about a fifth less CPU than the default
.option klu

.control
save v(clk_out) v(vdd) v(clk_en) v(amp_raw) v(xmacro.vdet) v(xmacro.vrep)

* The detector split peaks as RST_N rises and then stays near -1 mV, about 61 mV from flagging
* amplitude-OK, so a window of 1 ms covers it.
tran 200n 2m 0 200n

* every crossing of mid-rail after reset is an edge
let half = v(vdd)[0] / 2
let high = v(clk_out) gt half
let points = length(high)
let step = high[1,points - 1] - high[0,points - 2]
let after = time[1,points - 1] gt 1e-3
let clk_out_edges = mean(abs(step) * after) * (points - 1)
meas tran clk_out_max max v(clk_out) from=1m to=2m
meas tran clk_en_max max v(clk_en) from=1m to=2m

* detector split, which amp_ok compares with the 60 mV reference
let split = v(xmacro.vrep) - v(xmacro.vdet)
meas tran split_max max split from=1m to=2m
meas tran split_last max split from=1.9m to=2m
meas tran amp_raw_max max v(amp_raw) from=1m to=2m
let split_max_mv = split_max * 1e3
let split_last_mv = split_last * 1e3
print split_max_mv split_last_mv
print clk_out_edges
.endc
.end
