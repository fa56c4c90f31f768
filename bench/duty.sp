duty: squarer into 50 fF, driven at 100 mV and 600 mV peak through a 22 pF node

.include bias.spice

.param fx=32768
.param vmean=0.47

* shared bias, reset and enable
vdd_bias vdd_bias 0 {vdd}
xbias vdd_bias 0 vbp bias_ref
vreset reset 0 pwl(0 0 100u 0 100.1u {vdd})
rreset reset rst_n 1k
venable enable 0 pwl(0 0 200u 0 200.002u {vdd})
renable enable clk_en 2k

* 100 mV drive
vdd_lo vdd_lo 0 {vdd}
vdrive_lo drive_lo 0 sin({vmean} 0.1 {fx})
rdrive_lo drive_lo xin_lo 10k
cxin_lo xin_lo 0 22p
xlo vdd_lo 0 vbp rst_n xin_lo clk_en clk_lo squarer
cload_lo clk_lo 0 50f

* 600 mV drive
vdd_hi vdd_hi 0 {vdd}
vdrive_hi drive_hi 0 sin({vmean} 0.6 {fx})
rdrive_hi drive_hi xin_hi 10k
cxin_hi xin_hi 0 22p
xhi vdd_hi 0 vbp rst_n xin_hi clk_en clk_hi squarer
cload_hi clk_hi 0 50f

.control
save v(vdd_lo) v(clk_lo) v(clk_hi) vdd_lo#branch vdd_hi#branch
tran 150n 3.1m 0 150n

* mid-rail crossings over 32 periods from 2 ms, after the servo has settled
let half = v(vdd_lo)[0]/2
let tstart = 2m
let ncycles = 32
let period = 1/32768
let tend = tstart + ncycles*period

* each crossing is preset to -1 and checked, so that a failed meas cannot leave an old value
* meas results go to /dev/null, so only the figures below are printed
foreach drive lo hi
  let high = 0
  let t_first = -1
  let t_last = -1
  let k = 1
  while k <= ncycles
    let t_rise = -1
    let t_fall = -1
    meas tran t_rise when v(clk_$drive)=$&half rise=$&k from=$&tstart > /dev/null
    if t_rise > 0
      meas tran t_fall when v(clk_$drive)=$&half fall=1 from=$&t_rise > /dev/null
    end
    if t_fall > t_rise
      let high = high + t_fall - t_rise
      if k = 1
        let t_first = t_rise
      end
    else
      echo "error: clk_$drive stops crossing vdd/2 in period $&k"
      let t_first = -1
      let k = ncycles
    end
    let k = k + 1
  end
  if t_first > 0
    meas tran t_last when v(clk_$drive)=$&half rise=$&k from=$&tstart > /dev/null
  end
  if t_last > t_first
    let duty_pct = 100*high/(t_last - t_first)
    print duty_pct
    let duty_$drive = duty_pct
  else
    echo "error: no duty for clk_$drive"
  end
end
let duty_100mv_pct = duty_lo
let duty_600mv_pct = duty_hi
print duty_100mv_pct duty_600mv_pct

* mean supply current over the same window
meas tran i_lo avg vdd_lo#branch from=$&tstart to=$&tend > /dev/null
meas tran i_hi avg vdd_hi#branch from=$&tstart to=$&tend > /dev/null
let i_squarer_na = -i_lo*1e9
let i_squarer_600mv_na = -i_hi*1e9
print i_squarer_na i_squarer_600mv_na
.endc

.end
