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

* xin mean of the macro at the trip amplitude, from the core's own bias in a deck of its own
.param xin_mean=0.36

* xin through the crystal pin load, amplitude set between bursts by alter
vmean mean 0 {xin_mean}
vamplitude amplitude 0 0
bdrive drive 0 v = v(mean) + v(amplitude)*sin(2*pi*fxin*time)
rxin drive xin 10k
cxin xin 0 22p

* reference and clock
* Each bisection step has its own clock source, which pulses only within that step's burst, and
* the sources are in series. A gated free-running clock would still set breakpoints at every edge
* while the detector settles. Between bursts the comparator sits in precharge and holds its latch,
* and its gates load vdet and vrep as in operation.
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
vclock8 clock clock8 0
rclock clock clk 1k

* detector and comparator
xdetector vdd 0 vbp xin rst_n vdd vdet vrep amp_det
xcomparator vdd 0 vbp clk vdd vdet vrep vref amp_ok amp_cmp
cload amp_ok 0 5f

.control
save v(amp_ok) v(vdd)
let period = 1/2048
let rcgain = 1/sqrt(1 + (2*pi*34816*10k*22p)^2)

* supply level for the clock sources
op
let supply = v(vdd)
set supply = "$&supply"
setplot const

* Bisection on a grid of 0.47 mV from 10 to 250 mV peak. It starts over 85 to 145 mV, a bracket
* on the same grid that holds every trip seen at every corner and sample, and searches the whole
* range only if the trip lies outside it. Settling before each burst is in periods of 488 us, for
* the step that bisection takes there.
compose settle_narrow values 10 7 6 5 4 3 2
compose settle_wide values 10 10 10 7 6 5 4 3 2
let cycle = 1/32768
let level = $supply
let width = 0.5*cycle - 5n

* reset with xin at its dc point
let time_now = period
stop when time = $&time_now
tran 0.1u 50m 0 1u

let low = 0.085
let high = 0.145
let steps = 7
let wide = 0
let step = 0
while step < steps
  let amplitude = (low + high)/2
  alter vamplitude dc=$&amplitude
  if wide
    let burst = time_now + settle_wide[step]*period
  else
    let burst = time_now + settle_narrow[step]*period
  end
  let time_now = burst + period
  let start = burst + 0.25*cycle
  let first = start + 12u
  set source = vclock$&step
  alter $source pulse = [ 0 $&level $&start 5n 5n $&width $&cycle 16 ]

  * every decision of the burst must be high, from the first decision on
  * The burst is read after every cycle. Once a decision is low the step has failed, so the
  * clock stops after that cycle while the detector runs on to the end of the burst.
  let decisions = 1
  let least = level
  while decisions < 17
    let tcheck = burst + decisions*cycle
    stop when time = $&tcheck
    resume
    let window = time gt first
    let least = vecmin(v(amp_ok)*window + 10*(1 - window))
    if least < 0.5*level
      if decisions < 16
        alter $source pulse = [ 0 $&level $&start 5n 5n $&width $&cycle $&decisions ]
        stop when time = $&time_now
        resume
      end
      let decisions = 17
    else
      let decisions = decisions + 1
    end
  end
  if least > 0.5*level
    let high = amplitude
  else
    let low = amplitude
  end
  let step = step + 1

  * a trip outside the first bracket leaves one end untouched
  if step = steps and wide = 0 and (low lt 0.0851 or high gt 0.1449)
    let low = 0.01
    let high = 0.25
    let steps = 9
    let wide = 1
    let step = 0
  end
end

* a comparator that never flips in the range has no threshold
if low gt 0.011 and high lt 0.249
  let threshold_mv = high*rcgain*1000
  print threshold_mv
else
  echo "no threshold: amp_ok did not flip between 10 and 250 mV peak"
end
.endc

.end
