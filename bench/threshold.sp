threshold: XIN peak amplitude at which amp_ok goes high, amp_det and amp_cmp with mismatch

.include bias.spice

* XIN runs 2048 Hz above CLK, so 16 clock cycles (17 XIN cycles, 488.28 us) sample 16 phases
* evenly over one crystal cycle. The CPU limit of a mismatch sample rules out an offset of tens
* of Hz, whose full phase sweep would take tens of milliseconds at every amplitude.
.param fclk=32768
.param fxin={fclk + 2048}

* supply and bias
vsupply vdd 0 {vdd}
xbias vdd 0 vbp bias_ref
vreset reset 0 pwl(0 0 {1/2048} 0 {1/2048 + 10n} {vdd})
rreset reset rst_n 1k

* core at code 7, near k_s at every corner, for the xin mean of the macro
vcore_supply core_supply 0 {vdd}
icore_bias core_bias 0 15n
xcore core_supply 0 core_bias core_xin core_xout core_vbp core_supply code0 code1 code2 0 0 xo_core
vcode0 code0 0 {vdd}
vcode1 code1 0 {vdd}
vcode2 code2 0 {vdd}

* xin through the crystal pin load, mean and amplitude set between runs by alter
vmean mean 0 0.45
vamplitude amplitude 0 0
bdrive drive 0 v = v(mean) + v(amplitude)*sin(2*pi*fxin*time)
rxin drive xin 10k
cxin xin 0 22p

* reference and clock
* Each burst has its own clock source, pulsing only within that burst, and the sources are in
* series. A gated free-running clock would still set breakpoints at every edge while the detector
* settles. Between bursts the comparator sits in precharge and holds its latch, and its gates
* load vdet and vrep as in operation.
vreference reference 0 60m
rreference reference vref 100k
vclock0 clock1 0 0
vclock1 clock2 clock1 0
vclock2 clock3 clock2 0
vclock3 clock4 clock3 0
vclock4 clock5 clock4 0
vclock5 clock6 clock5 0
vclock6 clock7 clock6 0
vclock7 clock8 clock7 0
vclock8 clock9 clock8 0
vclock9 clock10 clock9 0
vclock10 clock11 clock10 0
vclock11 clock12 clock11 0
vclock12 clock clock12 0
rclock clock clk 1k

* detector and comparator
xdetector vdd 0 vbp xin rst_n vdd vdet vrep amp_det
xcomparator vdd 0 vbp clk vdd vdet vrep vref amp_ok amp_cmp
cload amp_ok 0 5f

.control
save v(amp_ok) v(vdd) v(core_xin)
let period = 1/2048
let rcgain = 1/sqrt(1 + (2*pi*34816*10k*22p)^2)

* xin mean at the trip amplitude: the core's own operating point, lowered by n UT ln I0(A / n UT)
* with n UT from a halving of the core current and A near 110 mV
op
let xin_code7 = v(core_xin)
set xin_code7 = "$&xin_code7"
alter vcode2 dc=0
op
let xin_code7 = $xin_code7
let slope = (xin_code7 - v(core_xin)) / ln(7/3)
let x = 0.11 / slope
let term = 1
let bessel = 1
let k = 1
while k < 20
  let term = term * (x / 2)^2 / k^2
  let bessel = bessel + term
  let k = k + 1
end
let xin_mean = xin_code7 - slope * ln(bessel)
let slope_mv = slope * 1000
print xin_code7 slope_mv xin_mean
alter vmean dc=$&xin_mean
let supply = v(vdd)
set supply = "$&supply"
setplot const

* settling in periods and decisions in each burst, nine bisection steps and four confirmation slots
* A fail on 4 phases is final, while a pass holds only once all 16 phases pass, so the wide steps
* decide on every fourth phase. A high end left by such a step is confirmed on 16 phases after the
* bisection, stepping up the 0.47 mV grid while it fails.
compose settle values 10 10 10 7 6 5 4 3 2 3 3 3 3
compose phases values 4 4 4 4 4 4 16 16 16 16 16 16 16
let cycle = 1/32768
let level = $supply
let burst = vector(13)
let time_now = period
let slot = 0
while slot < 13
  let burst[slot] = time_now + settle[slot]*period
  let time_now = burst[slot] + period
  let start = burst[slot] + 0.25*cycle
  let spacing = 16/phases[slot]*cycle
  let width = 0.5*cycle - 5n
  let count = phases[slot]
  set source = vclock$&slot
  alter $source pulse = [ 0 $&level $&start 5n 5n $&width $&spacing $&count ]
  let slot = slot + 1
end

* reset with xin at its dc point
let tstop = period
stop when time = $&tstop
tran 0.1u 45m 0 1u

* bisection from 10 to 250 mV peak, so that a trip far from A_th is still found
let low = 0.01
let high = 0.25
let confirmed = 1
let slot = 0
while slot < 13
  if slot > 8 and confirmed eq 1
    break
  end
  if slot > 8
    let amplitude = high
  else
    let amplitude = (low + high)/2
  end
  alter vamplitude dc=$&amplitude
  let tstop = burst[slot] + period
  stop when time = $&tstop
  resume

  * every decision of the burst must be high, from the first decision on
  let window = (time gt (burst[slot] + 0.25*cycle + 12u)) and (time le tstop)
  let least = vecmin(v(amp_ok)*window + 10*(1 - window))
  let level = vecmax(v(vdd))
  if least > 0.5*level
    let high = amplitude
    let confirmed = phases[slot] eq 16
  else
    let low = amplitude
    if slot > 8
      let high = amplitude + 0.24/512
    end
  end
  let slot = slot + 1
end

* a comparator that never flips in the range has no threshold
if confirmed eq 1 and low gt 0.011 and high lt 0.249
  let threshold_mv = high*rcgain*1000
  print threshold_mv
else
  echo "no threshold: amp_ok did not flip between 10 and 250 mV peak on all 16 phases"
end
.endc

.end
