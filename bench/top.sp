xo32k top: whole macro with its calibration logic, crystal preset below the top-code amplitude

.include ../ip/xo32k.spice
.include crystal.spice
.include logic.spice

.param vdd=1.8
.param fclk=32768
.param preset=0.2

* supplies and SoC inputs
vsupply vdd 0 {vdd}
ibias ibias 0 15n
vreference reference 0 60m
rreference reference vref 100k
vclock clock 0 pulse(0 {vdd} {0.25 / fclk} 5n 5n {0.5 / fclk - 5n} {1 / fclk})
rclock clock clk 1k
vreset reset 0 pwl(0 0 1m 0 1.00001m {vdd})
rreset reset rst_n 1k

* macro, crystal and logic
xmacro vdd 0 ibias xin xout vref clk rst_n det_en clk_en d0 d1 d2 d3 d4 amp_raw clk_out xo32k
xcrystal xin xout crystal preset={preset} kick=1.01m
xlogic clk rst_n amp_raw det_en d0 d1 d2 d3 d4 amp_ok locked fail clk_en xo_logic level={vdd}
cload clk_out 0 50f

* klu changes only the linear solver, and takes about a quarter less CPU than the default
.option klu

.control
save v(xin) v(xout) v(xcrystal.m2) i(l.xcrystal.lm) v(clk_out) v(amp_ok) v(vdd) i(vsupply)

* frequency window and run
* Trapezoidal steps of h slow the crystal by (w h)^2 / 12, 8.8 ppm at 50 ns, and ngspice keeps one step
* limit for the whole run, so the run ends with the window rather than stepping coarsely before it. The
* window opens 1 ms after RST_N rises, while the frequency still moves with the XOUT mean, and there it
* reads a larger error than later windows at ss_cold and ff_hot.
let window_start = 2m
let window_end = 2.96m
tran 50n $&window_end 0 50n

* drive from the motional energy
* with no core E decays at Rm / Lm, so drive = 1 + (Lm / Rm) d ln E / dt reads 0 for a dead core, 1 for a
* held amplitude and more while the envelope grows. E is averaged over whole cycles to drop its ripple.
let inductance = @l.xcrystal.lm[inductance]
let capacitance = @c.xcrystal.cm[capacitance]
let resistance = @r.xcrystal.rm[resistance]
let energy = inductance * i(l.xcrystal.lm)^2 / 2 + capacitance * (v(xcrystal.m2) - v(xout))^2 / 2
let cycles = 4 / 32768
let early_start = 1.1m
let early_end = early_start + cycles
let late_start = 1.8m
let late_end = late_start + cycles
meas tran energy_early avg energy from=early_start to=early_end
meas tran energy_late avg energy from=late_start to=late_end
let drive = 1 + inductance / resistance * ln(energy_late / energy_early) / (late_start - early_start)
print drive

* amp_ok high and CLK_OUT rail to rail over the frequency window
meas tran level find v(vdd) at=window_start
meas tran amp_ok_least min v(amp_ok) from=window_start to=window_end
meas tran clk_out_high max v(clk_out) from=window_start to=window_end
meas tran clk_out_low min v(clk_out) from=window_start to=window_end

* 30 periods of CLK_OUT
let half = level / 2
meas tran edge_first when v(clk_out)=$&half rise=1 td=window_start
meas tran edge_last when v(clk_out)=$&half rise=31 td=window_start
let freq_hz = 30 / (edge_last - edge_first)
print freq_hz

* xin over the same window, from the midpoints of a rising and the next falling crossing of its mean,
* which cancel the slow drift of the xin mean
meas tran xin_mean avg v(xin) from=window_start to=window_end
meas tran xin_rise_first when v(xin)=$&xin_mean rise=1 td=window_start
meas tran xin_fall_first when v(xin)=$&xin_mean fall=1 td=xin_rise_first
meas tran xin_rise_last when v(xin)=$&xin_mean rise=31 td=window_start
meas tran xin_fall_last when v(xin)=$&xin_mean fall=1 td=xin_rise_last
let xin_freq_hz = 60 / (xin_rise_last + xin_fall_last - xin_rise_first - xin_fall_first)
let xin_error_ppm = (xin_freq_hz - 32768) / 32768 * 1e6
print xin_freq_hz xin_error_ppm

meas tran supply_avg avg i(vsupply) from=window_start to=window_end
let i_supply_na = -supply_avg * 1e9
print i_supply_na

if drive > 1 and amp_ok_least > 0.5 * level and clk_out_high > 0.9 * level and clk_out_low < 0.1 * level
  let freq_error_ppm = abs(freq_hz - 32768) / 32768 * 1e6
  print freq_error_ppm
else
  echo "no frequency: the core did not drive the crystal, amp_ok was low or CLK_OUT did not swing rail to rail"
end
.endc
.end
