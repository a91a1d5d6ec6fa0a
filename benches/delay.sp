Theta-Comb delay testbench: tap delays of the delay line with its bias and four front ends

.include board.inc

.param t0=1n

* supplies and reference
* The chip sits behind the package pins (package = 1); package = 0 shorts them for a comparison.
.param package=1
xboard vdd vss vddd vssd vdd_board vddd_board board pins={package}
xdecap vdd vss vddd vssd tc_decap
iref vdd_board iref 100u
rref vdd_board iref 1meg

* one trigger, 100 ps edges through 50 ohm
vtrig trigsrc 0 pulse(0 {vdd} {t0} 100p 100p 2.9n)
rtrig trigsrc trig 50
vring ringsrc 0 0
rring ringsrc ring_en 1k

* line, bias and front ends
xline vddd vssd trig ring_en t1 t2 t3 t4 ring_out vsn vsp tc_delay
xbias vdd vss vddd vssd iref vbn vcn vsw vsn vsp tc_bias
xfe1 vddd vssd t1 trig1 kill1 vsn vsp tc_frontend
xfe2 vddd vssd t2 trig2 kill2 vsn vsp tc_frontend
xfe3 vddd vssd t3 trig3 kill3 vsn vsp tc_frontend
xfe4 vddd vssd t4 trig4 kill4 vsn vsp tc_frontend
cring ring_out 0 5f

.save v(vddd) v(vssd) v(trig) v(t1) v(t2) v(t3) v(t4)
.tran 2p 6n 0 5p

.control
run
let mid = (v(vddd)[0] + v(vssd)[0]) / 2

* Preset every edge time, because a failed measure keeps the value it had.
let trig_rise = -1
let trig_fall = -1
let r1 = -1
let r2 = -1
let r3 = -1
let r4 = -1
let f1 = -1
let f2 = -1
let f3 = -1
let f4 = -1
meas tran trig_rise when v(trig)=$&mid rise=1
meas tran trig_fall when v(trig)=$&mid fall=1
meas tran r1 when v(t1)=$&mid rise=1
meas tran r2 when v(t2)=$&mid rise=1
meas tran r3 when v(t3)=$&mid rise=1
meas tran r4 when v(t4)=$&mid rise=1
meas tran f1 when v(t1)=$&mid fall=1
meas tran f2 when v(t2)=$&mid fall=1
meas tran f3 when v(t3)=$&mid fall=1
meas tran f4 when v(t4)=$&mid fall=1

* edge order
let ordered = 0
if trig_rise > 0 & trig_fall > trig_rise & r1 > trig_rise & r2 > r1 & r3 > r2 & r4 > r3 & r4 < trig_fall
  let ordered = 1
end
print ordered
if f1 > trig_fall & f2 > f1 & f3 > f2 & f4 > f3
  let trig_to_t1_ps = (r1 - trig_rise) * 1e12
  let tap_delay_1_ps = (r2 - r1) * 1e12
  let tap_delay_2_ps = (r3 - r2) * 1e12
  let tap_delay_3_ps = (r4 - r3) * 1e12
  let tap_fall_1_ps = (f2 - f1) * 1e12
  let tap_fall_2_ps = (f3 - f2) * 1e12
  let tap_fall_3_ps = (f4 - f3) * 1e12
  if ordered = 1
    let tap_delay_ps = tap_delay_1_ps
    print tap_delay_ps
    let tap_delay_ps = tap_delay_2_ps
    print tap_delay_ps
    let tap_delay_ps = tap_delay_3_ps
    print tap_delay_ps
    print tap_delay_1_ps tap_delay_2_ps tap_delay_3_ps trig_to_t1_ps
  end
  print tap_fall_1_ps tap_fall_2_ps tap_fall_3_ps
else
  echo "the falling edge did not reach every tap in order"
end
.endc
.end
