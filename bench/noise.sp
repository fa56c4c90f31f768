noise: .noise estimate of the clock's phase noise at code 8, core and squarer at their operating points

.param amplitude=0.18

* core at code 8 with c0 and board stray
* the motional arm is left out because gm is above critical at this operating point, so the linearised loop
* with the arm has a pole pair in the right half plane at fosc and .noise would report a false resonance
* the pseudo-resistor sets the dc, xin = xout = 0.43 V at tt against a locked xin mean near 0.33 V, but the
* dac fixes the mean current, so the white drain noise (2qI a device in weak inversion) is the same at both
vsupply vdd 0 {vdd}
vsupply_q vdd_q 0 {vdd}
ibias ibias 0 15n
vrelease release 0 {vdd}
rrelease release rst_n 1k
xcore vdd 0 ibias xin xout vbp rst_n 0 0 0 vdd 0 xo_core
c0 xin xout 1.3p
cstray xin xout 1.5p
iport xout xin dc 0 ac 1

* core with both pins ac-shorted, for the drain noise current and its flicker corner
vsupply_s vdd_s 0 {vdd}
ibias_s ibias_s 0 15n
xshort vdd_s 0 ibias_s xin_s xout_s vbp_s rst_n 0 0 0 vdd_s 0 xo_core
cshort_in xin_s 0 1u
cshort_out xout_s 0 1u
ishort 0 xout_s dc 0 ac 1

* squarer on the core's bias, driven with the locked swing about xin's mean
vsine sine 0 dc 0.33 ac 1 sin(0.33 {amplitude} 32768)
rsine sine square_in 1k
xsquare vdd_q 0 vbp rst_n square_in vdd_q clk_out squarer
cload clk_out 0 50f

bamplitude amplitude 0 v={amplitude}
btemp celsius 0 v=temper

.control
op
let s1_trip = v(xsquare.s1)
let xin_v = v(xin)
let core_na = -i(vsupply)*1e9
let squarer_na = -i(vsupply_q)*1e9
print xin_v core_na squarer_na

* constants in the const plot, seen from every later plot
setplot const
let t_kelvin = op1.celsius + 273.15
let carrier = op1.amplitude
let trip = op1.s1_trip
let fosc = 32768
let rm = 70k
let lm = 6.94k

* plots noise1 to noise3 at fosc
* port: onoise is the open-circuit noise voltage between xin and xout that drives the motional arm
noise v(xin,xout) iport lin 1 $&fosc $&fosc
* xin node, and from its ratio the transimpedance from motional current to xin
noise v(xin) iport lin 1 $&fosc $&fosc
noise v(xout_s) ishort lin 1 $&fosc $&fosc

* plots noise4 and noise5, drain noise at 10 Hz and 100 Hz
noise v(xout_s) ishort lin 1 10 10
noise v(xout_s) ishort lin 1 100 100

* plots noise6 and noise7, squarer's first stage integrated from 10 Hz to 100 MHz
noise v(xsquare.s1) vsine dec 10 10 100meg

* densities
setplot const
let port_nv = noise1.onoise_spectrum*1e9
let port_fa = noise1.inoise_spectrum*1e15
let xin_nv = noise2.onoise_spectrum*1e9
let z_xin = noise2.onoise_spectrum/noise2.inoise_spectrum
let drain_w = (noise3.onoise_spectrum*2*pi*fosc*1u)^2
let drain_10 = (noise4.onoise_spectrum*2*pi*10*1u)^2
let drain_100 = (noise5.onoise_spectrum*2*pi*100*1u)^2
let drain_fa = sqrt(drain_w)*1e15
let drain_10hz_fa = sqrt(drain_10)*1e15
let s1_noise_mv = noise7.onoise_total*1e3
let s_rm = 4*boltz*t_kelvin*rm
let s_e = (port_nv*1e-9)^2 + s_rm
let noise_factor = s_e/s_rm

* flicker corner from s = s_w (1 + fc/f) fitted at 10 Hz and 100 Hz
* vs is not decoupled at 10 Hz, so the dac mirror's flicker is part of it
let flicker_k = (drain_10 - drain_100)/(1/10 - 1/100)
let flicker_corner_hz = flicker_k/(drain_w - flicker_k/fosc)

* leeson in its series-loop form
* the port noise and the crystal's own 4kTRm drive the motional current through 2 lm df, so
* L = s_e / vm^2 (fosc / (2 q df))^2 (1 + fc / df) with vm = im rm
* the flicker term assumes full upconversion, as leeson does, which is pessimistic
let motional_ua = carrier/z_xin*1e6
let vm = carrier/z_xin*rm
let q = 2*pi*fosc*lm/rm
let offsets = vector(3)
let offsets[0] = 10
let offsets[1] = 100
let offsets[2] = 1k
let core_pn = s_e/vm^2*(fosc/(2*q*offsets))^2*(1 + flicker_corner_hz/offsets)
let core_10hz_dbc = 10*log10(core_pn[0])
let core_100hz_dbc = 10*log10(core_pn[1])
let core_1khz_dbc = 10*log10(core_pn[2])
print port_nv port_fa drain_fa drain_10hz_fa noise_factor flicker_corner_hz motional_ua q
print core_10hz_dbc core_100hz_dbc core_1khz_dbc

* squarer jitter
* the first stage's integrated noise at its operating point over its slew at that level, on the slower edge
* its .noise gain from xin is no use here, because the duty servo, linearised, holds the stage's input
tran 50n 200u 0 50n
let s1_slope = deriv(v(xsquare.s1))
meas tran s1_rise find s1_slope when v(xsquare.s1)=$&trip rise=last
meas tran s1_fall find s1_slope when v(xsquare.s1)=$&trip fall=last
let slew = min(abs(s1_rise), abs(s1_fall))
set slew = "$&slew"
setplot const
let slew_v_us = $slew*1e-6
let jitter_ns = s1_noise_mv/slew_v_us

* floors: xin's additive noise over the carrier, and edge jitter taken as white up to half of fosc
let xin_floor = (xin_nv*1e-9)^2/carrier^2
let square_floor = (2*pi*fosc*jitter_ns*1e-9)^2/fosc
let xin_floor_dbc = 10*log10(xin_floor)
let square_floor_dbc = 10*log10(square_floor)
let pn_floor_dbc = 10*log10(xin_floor + square_floor)
let pn_10hz_dbc = 10*log10(core_pn[0] + xin_floor + square_floor)
let pn_100hz_dbc = 10*log10(core_pn[1] + xin_floor + square_floor)
let pn_1khz_dbc = 10*log10(core_pn[2] + xin_floor + square_floor)
print xin_nv s1_noise_mv slew_v_us jitter_ns xin_floor_dbc square_floor_dbc
print pn_10hz_dbc pn_100hz_dbc pn_1khz_dbc pn_floor_dbc
.endc
.end
