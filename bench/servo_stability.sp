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
lbreak xout sense 1e12
vtest test 0 dc 0 ac 1
cinject test sense 1e6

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
foreach held 1 0
  alterparam crystal=$held
  foreach level 3 8 31
    alterparam code=$level
    reset
    ac dec 20 0.1 1e6
    let loop = -v(xout)/v(sense)
    let loop_mag = mag(loop)
    let loop_phase = cph(loop)*180/pi
    meas ac unity_hz when loop_mag=1 fall=1
    meas ac unity_phase find loop_phase at=unity_hz
    let margin = 180 + unity_phase
    let dc_gain_db = db(loop_mag[0])
    echo "crystal $held code $level: dc gain $&dc_gain_db dB, unity $&unity_hz Hz, margin $&margin deg"
    if margin < worst
      let worst = margin
    end
  end
end
let phase_margin_deg = worst
print phase_margin_deg
.endc
.end
