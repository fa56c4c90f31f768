model_search: envelope model with the calibration logic from reset at the top code

.param start_amplitude=0.22m
.param unit_current=15n
.param slope_n=0.035
.param slope_p=0.035
.param detector_slope=0.035
.param trip_amplitude=0.11
.param mean_tau=10m
.param replica_tau=0.4m

* The clock is made in the event domain, because an analog clock source puts
* four breakpoints in every cycle and takes the run from seconds to minutes.
vcontrol control 0 0
aclock control clk_d clock
.model clock d_osc(cntl_array=[-1 1] freq_array=[32768 32768] duty_cycle=0.5 init_phase=0 rise_delay=1n fall_delay=1n)
vreset reset 0 pwl(0 0 1m 0 1.00001m {vdd})

* logic
abridge_in [amp_raw reset] [amp_raw_d rst_n_d] logic_in
acalibration [amp_raw_d rst_n_d clk_d] [clk_en_d amp_ok_d fail_d locked_d det_en_d d4_d d3_d d2_d d1_d d0_d] xo_cal
abridge_out [amp_ok_d fail_d locked_d d4_d d3_d d2_d d1_d d0_d] [amp_ok fail locked d4 d3 d2 d1 d0] logic_out
.model logic_in adc_bridge in_low={0.3 * vdd} in_high={0.7 * vdd}
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=2n t_fall=2n
.model xo_cal d_cosim simulation="$ROOT/build/cosim/xo_cal_cosim.so"

* crystal and core
nenvelope d0 d1 d2 d3 d4 amp_raw level mean replica difference 0 envelope
.model envelope xo_envelope unit_current={unit_current} slope_n={slope_n} slope_p={slope_p}
+ detector_slope={detector_slope} trip_amplitude={trip_amplitude} mean_tau={mean_tau}
+ replica_tau={replica_tau} supply={vdd}
.ic v(level)={ln(start_amplitude)}

.control
save v(level) v(locked) v(fail) v(amp_ok) v(d0) v(d1) v(d2) v(d3) v(d4)
tran 1m 20 0 200u
let code = (v(d0) gt 0.9) + 2 * (v(d1) gt 0.9) + 4 * (v(d2) gt 0.9) + 8 * (v(d3) gt 0.9) + 16 * (v(d4) gt 0.9)
meas tran t_lock when v(locked)=0.9 rise=1
meas tran code_end find code at=20
meas tran fail_end find v(fail) at=20
meas tran amp_ok_end find v(amp_ok) at=20
print t_lock code_end fail_end amp_ok_end
wrdata search.txt code exp(v(level)) v(amp_ok)
.endc
.end
