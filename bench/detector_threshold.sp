detector_threshold: detector and replica at five held XIN amplitudes around A_th

.include bias.spice

.param xin_bias=0.35
.param amplitude0=0.08
.param amplitude1=0.10
.param amplitude2=0.12
.param amplitude3=0.14
.param amplitude4=0.16

vsupply vdd 0 {vdd}
vreset reset 0 pwl(0 0 100u 0 100.1u {vdd})
rreset reset rst_n 1k
vdet_en det_en 0 {vdd}
xbias vdd 0 vbp bias_ref

* each amplitude through 10 kOhm into the 22 pF of C1
vxin0 xs0 0 sin({xin_bias} {amplitude0} 32768 150u)
rxin0 xs0 xin0 10k
cxin0 xin0 0 22p
xdetector0 vdd 0 vbp xin0 rst_n det_en vdet0 vrep0 amp_det

vxin1 xs1 0 sin({xin_bias} {amplitude1} 32768 150u)
rxin1 xs1 xin1 10k
cxin1 xin1 0 22p
xdetector1 vdd 0 vbp xin1 rst_n det_en vdet1 vrep1 amp_det

vxin2 xs2 0 sin({xin_bias} {amplitude2} 32768 150u)
rxin2 xs2 xin2 10k
cxin2 xin2 0 22p
xdetector2 vdd 0 vbp xin2 rst_n det_en vdet2 vrep2 amp_det

vxin3 xs3 0 sin({xin_bias} {amplitude3} 32768 150u)
rxin3 xs3 xin3 10k
cxin3 xin3 0 22p
xdetector3 vdd 0 vbp xin3 rst_n det_en vdet3 vrep3 amp_det

vxin4 xs4 0 sin({xin_bias} {amplitude4} 32768 150u)
rxin4 xs4 xin4 10k
cxin4 xin4 0 22p
xdetector4 vdd 0 vbp xin4 rst_n det_en vdet4 vrep4 amp_det

.control
save v(vdet0) v(vrep0) v(vdet1) v(vrep1) v(vdet2) v(vrep2) v(vdet3) v(vrep3) v(vdet4) v(vrep4)
* step limit as in the threshold deck, which drives the same detector
tran 305.17578n 3.812109m 0 1u

* mean of the split over the last 16 cycles
let split_a = v(vrep0) - v(vdet0)
let split_b = v(vrep1) - v(vdet1)
let split_c = v(vrep2) - v(vdet2)
let split_d = v(vrep3) - v(vdet3)
let split_e = v(vrep4) - v(vdet4)
meas tran split0 avg split_a from=3.323828m to=3.812109m
meas tran split1 avg split_b from=3.323828m to=3.812109m
meas tran split2 avg split_c from=3.323828m to=3.812109m
meas tran split3 avg split_d from=3.323828m to=3.812109m
meas tran split4 avg split_e from=3.323828m to=3.812109m
.endc
.end
