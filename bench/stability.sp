stability: loop gain of the mean follower in amp_det, loop broken at its feedback input

.include ../ip/mean_follower.spice
.include bias.spice

* supply and bias
vsupply vdd 0 {vdd}
xbias vdd 0 vbp bias_ref
venable enb 0 0

* follower with its feedback gate fed through a break that is shorted at dc and open at ac
vin in 0 0.35
xfollower vdd 0 vbp enb in fb out mean_follower
lbreak out fb 1e12
vtest test 0 dc 0 ac 1
cinject test fb 1e6

* next stage: the replica follower's gate, with its source held by 18 pF
xreplica 0 out replica replica sky130_fd_pr__pfet_01v8 w=40 l=1 as=11.6 ad=11.6 ps=80.58 pd=80.58
ireplica vdd replica 0.73n
creplica replica 0 18p

.control
let worst = 180
foreach level 0.2 0.35 0.5
  alter vin dc=$level
  ac dec 20 0.1 1e6
  let loop = -v(out)/v(fb)
  let loop_mag = mag(loop)
  let loop_phase = cph(loop)*180/pi
  meas ac unity_hz when loop_mag=1 fall=1
  meas ac unity_phase find loop_phase at=unity_hz
  let margin = 180 + unity_phase
  let dc_gain_db = db(loop_mag[0])
  print dc_gain_db unity_hz margin
  if margin < worst
    let worst = margin
  end
end
let phase_margin_deg = worst
print phase_margin_deg
.endc
.end
