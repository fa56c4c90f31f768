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

* settling before each burst, in periods, for the step that bisection takes there
compose settle values 10 10 10 7 6 5 4 3 2
let cycle = 1/32768
let level = $supply
let width = 0.5*cycle - 5n
let burst = vector(9)
let time_now = period
let step = 0
while step < 9
  let burst[step] = time_now + settle[step]*period
  let time_now = burst[step] + period
  let start = burst[step] + 0.25*cycle
  set source = vclock$&step
  alter $source pulse = [ 0 $&level $&start 5n 5n $&width $&cycle 16 ]
  let step = step + 1
end

* reset with xin at its dc point
let tstop = period
stop when time = $&tstop
tran 0.1u 40m 0 1u

* bisection from 10 to 250 mV peak, so that a trip far from A_th is still found
let low = 0.01
let high = 0.25
let step = 0
while step < 9
  let amplitude = (low + high)/2
  alter vamplitude dc=$&amplitude
  let tstop = burst[step] + period
  let first = burst[step] + 0.25*cycle + 12u
  let level = vecmax(v(vdd))

  * every decision of the burst must be high, from the first decision on
  * The burst is read after every cycle. Once a decision is low the step has failed, so the
  * clock stops after that cycle while the detector runs on to the end of the period.
  let decisions = 1
  let least = level
  while decisions < 17
    let tcheck = burst[step] + decisions*cycle
    stop when time = $&tcheck
    resume
    let window = time gt first
    let least = vecmin(v(amp_ok)*window + 10*(1 - window))
    if least < 0.5*level
      if decisions < 16
        let start = burst[step] + 0.25*cycle
        set source = vclock$&step
        alter $source pulse = [ 0 $&level $&start 5n 5n $&width $&cycle $&decisions ]
        stop when time = $&tstop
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
