Theta-Comb model delay run: trigger to each tap, and the ring period
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/board.inc

.param t0=1n

* supplies and reference
* The chip sits behind the package pins (package = 1); package = 0 shorts them for a comparison.
.param package=1
xboard vdd vss vddd vssd vdd_board vddd_board board pins={package}
xdecap vdd vss vddd vssd tc_decap
iref vdd_board iref 100u
rref vdd_board iref 1meg

* one trigger, then ring mode from 5 ns
vtrig trigsrc 0 pulse(0 {vdd} {t0} 100p 100p 1.9n)
rtrig trigsrc trig 50
vring ringsrc 0 pwl(0 0 5n 0 5.1n {vdd})
rring ringsrc ring_en 1k

* line, bias and front ends
xline vddd vssd trig ring_en t1 t2 t3 t4 ring_out vsn vsp tc_delay
xbias vdd vss vddd vssd iref vbn vcn vsw vsn vsp tc_bias
xfe1 vddd vssd t1 trig1 kill1 vsn vsp tc_frontend
xfe2 vddd vssd t2 trig2 kill2 vsn vsp tc_frontend
xfe3 vddd vssd t3 trig3 kill3 vsn vsp tc_frontend
xfe4 vddd vssd t4 trig4 kill4 vsn vsp tc_frontend
cring ring_out 0 10f

.save v(vddd) v(vssd) v(trig) v(t1) v(t2) v(t3) v(t4) v(ring_out)
.tran 2p 24n 0 5p

.control
run
let mid = (v(vddd)[0] + v(vssd)[0]) / 2

* Preset every edge time, because a failed measure keeps the value it had.
let trig_rise = -1
let r1 = -1
let r2 = -1
let r3 = -1
let r4 = -1
let ring_first = -1
let ring_last = -1
meas tran trig_rise when v(trig)=$&mid rise=1
meas tran r1 when v(t1)=$&mid rise=1
meas tran r2 when v(t2)=$&mid rise=1
meas tran r3 when v(t3)=$&mid rise=1
meas tran r4 when v(t4)=$&mid rise=1
meas tran ring_first when v(ring_out)=$&mid rise=1 td=10n
meas tran ring_last when v(ring_out)=$&mid rise=5 td=10n
let tap_1_ps = (r1 - trig_rise) * 1e12
let tap_2_ps = (r2 - trig_rise) * 1e12
let tap_3_ps = (r3 - trig_rise) * 1e12
let tap_4_ps = (r4 - trig_rise) * 1e12
let ring_period_ps = (ring_last - ring_first) / 4 * 1e12
if trig_rise > 0 & r1 > trig_rise & r2 > r1 & r3 > r2 & r4 > r3 & ring_first > 0 & ring_last > ring_first
  print tap_1_ps tap_2_ps tap_3_ps tap_4_ps ring_period_ps
else
  echo "model delay run: an edge is missing"
end
.endc
.end
