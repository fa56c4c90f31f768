pin_leakage: move of the XOUT bias with 100 pA into or out of each crystal pin at codes 6 to 10 and 31, and its range

.param code=8
.param into_xin=0
.param into_xout=0

vsupply vdd 0 {vdd}
ibias ibias 0 15n
vreset rst_n 0 {vdd}
vcode0 d0 0 {vdd * (floor(code / 1) - 2 * floor(code / 2))}
vcode1 d1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vcode2 d2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vcode3 d3 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
vcode4 d4 0 {vdd * floor(code / 16)}
xdut vdd 0 ibias xin xout vbp rst_n d0 d1 d2 d3 d4 xo_core
cpins xin xout 2.8p

* leakage sources, positive into the pin
ixin 0 xin {into_xin}
ixout 0 xout {into_xout}

.control
let worst_mv = 0
let worst_offset_mv = 0
let xout_free = 0
let offset_mv = 0
let move_mv = 0
let range_in_pa = 0
let range_out_pa = 0
foreach level 6 7 8 9 10 31
  alterparam code=$level
  alterparam into_xin=0
  alterparam into_xout=0
  reset
  op
  let xout_free = v(xout)
  let offset_mv = (v(xout) - v(xdut.vs) / 2) * 1e3
  if abs(offset_mv) gt worst_offset_mv
    let worst_offset_mv = abs(offset_mv)
  end
  foreach pin xin xout
    foreach current 100p -100p
      alterparam into_xin=0
      alterparam into_xout=0
      alterparam into_$pin=$current
      reset
      op
      let move_mv = (v(xout) - xout_free) * 1e3
      echo "code $level, $current into $pin: xout moves $&move_mv mV"
      if abs(move_mv) gt worst_mv
        let worst_mv = abs(move_mv)
      end
    end
  end
end
let xout_move_mv = worst_mv
let xout_offset_mv = worst_offset_mv
print xout_move_mv xout_offset_mv

* range at code 8: the least current into or out of xin that moves the xout bias by 100 mV
alterparam code=8
alterparam into_xin=0
alterparam into_xout=0
reset
op
let xout_free = v(xout)
dc ixin 0 600p 20p
let move = v(xout) - xout_free
meas dc range_in when move=-0.1
let range_in_pa = range_in * 1e12
dc ixin 0 -600p -20p
let move = v(xout) - xout_free
meas dc range_out when move=0.1
let range_out_pa = -range_out * 1e12
print range_in_pa range_out_pa
.endc
.end
