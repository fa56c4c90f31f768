servo_stability: loop gain of the xout servo through the pierce core, loop broken at the servo's xout input

.include ../ip/dac5.spice
.include ../ip/pierce_inv.spice
.include ../ip/pseudores.spice
.include ../ip/xout_servo.spice

.param code=8
.param crystal=1

* load capacitors as drawn in xo_core
.subckt load_bank PIN VSS
xc1 PIN VSS sky130_fd_pr__cap_mim_m3_1 w=26 l=26
xc2 PIN VSS sky130_fd_pr__cap_mim_m3_1 w=26 l=26
xc3 PIN VSS sky130_fd_pr__cap_mim_m3_1 w=26 l=26
xc4 PIN VSS sky130_fd_pr__cap_mim_m3_1 w=26 l=26
xc5 PIN VSS sky130_fd_pr__cap_mim_m3_1 w=26 l=26
xc6 PIN VSS sky130_fd_pr__cap_mim_m3_1 w=26 l=26
xc7 PIN VSS sky130_fd_pr__cap_mim_m3_1 w=26 l=26
xc8 PIN VSS sky130_fd_pr__cap_mim_m3_1 w=26 l=26
xc9 PIN VSS sky130_fd_pr__cap_mim_m3_1 w=26 l=26
xc10 PIN VSS sky130_fd_pr__cap_mim_m3_1 w=26 l=26
xc11 PIN VSS sky130_fd_pr__cap_mim_m3_1 w=26 l=26
xc12 PIN VSS sky130_fd_pr__cap_mim_m3_1 w=26 l=26
xc13 PIN VSS sky130_fd_pr__cap_mim_m3_1 w=26 l=26
xc14 PIN VSS sky130_fd_pr__cap_mim_m3_1 w=26 l=26
xc15 PIN VSS sky130_fd_pr__cap_mim_m3_1 w=26 l=26
xc16 PIN VSS sky130_fd_pr__cap_mim_m3_1 w=26 l=26
.ends load_bank

* supply, bias and code
vsupply vdd 0 {vdd}
ibias vbp 0 15n
vreset rst_n 0 {vdd}
vcode0 d0 0 {vdd * (floor(code / 1) - 2 * floor(code / 2))}
vcode1 d1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vcode2 d2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vcode3 d3 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
vcode4 d4 0 {vdd * floor(code / 16)}

* the core's blocks, with the servo's xout input taken through a break that is shorted at dc and open at ac
xdac vdd 0 vbp vs d0 d1 d2 d3 d4 dac5
xinv xin xout vs 0 pierce_inv
xbias xin xout rst_n vdd 0 pseudores
xservo vdd 0 vbp vs xin sense xout_servo
xc1 xin 0 load_bank
xc2 xout 0 load_bank
lbreak xout sense 1e10
vtest test 0 dc 0 ac 1
cinject test sense 1e-3

* the default solver's pivoting left the ac solution noisy above a few hundred Hz at ff_hot, klu does not
.option klu

* crystal with the board stray, the motional branch and c0 removed when crystal=0
rm xin m1 70k
lm m1 m2 6.94k
cm m2 mout 3.4f
c0 xin cout 1.3p
ropen1 mout xout {1 / (crystal + 1e-15)}
ropen2 cout xout {1 / (crystal + 1e-15)}
cstray xin xout 1.5p

.control
let worst = 180
let faults = 0
foreach held 1 0
  alterparam crystal=$held
  foreach level 3 8 31
    alterparam code=$level
    reset

    * the loop must hold xout near vs / 2 in dc, or the ac figures are of another circuit
    op
    let offset_mv = (v(xout) - v(vs) / 2) * 1e3
    echo "crystal $held code $level: xout $&offset_mv mV from vs / 2"
    if abs(offset_mv) gt 50
      let faults = faults + 1
    end

    * up to 10 kHz, below the crystal's resonance, where the loop runs through the oscillator itself
    ac dec 20 10 10k
    let loop = -v(xout)/v(sense)
    let loop_mag = mag(loop)
    let loop_phase = cph(loop)*180/pi
    let points = length(loop_mag)
    let above = loop_mag gt 1
    let flips = mean(abs(above[0,points-2] - above[1,points-1])) * (points - 1)
    if flips ne 1 or above[0] eq 0
      let faults = faults + 1
    end
    meas ac unity_hz when loop_mag=1 fall=1
    meas ac unity_phase find loop_phase at=unity_hz
    let margin = 180 + unity_phase
    let gain_10hz_db = db(loop_mag[0])
    echo "crystal $held code $level: gain at 10 Hz $&gain_10hz_db dB, unity $&unity_hz Hz, margin $&margin deg, unity crossings $&flips"
    if margin < worst
      let worst = margin
    end
  end
end
if faults eq 0
  let phase_margin_deg = worst
  print phase_margin_deg
else
  echo "no phase margin: $&faults cases had xout off vs / 2 or a loop gain that does not cross unity once"
end
.endc
.end
