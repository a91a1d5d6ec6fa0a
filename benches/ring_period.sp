Theta-Comb ring period: the delay line closed into a ring, without the counter

* benches/sta.sh fills in both paths before the run.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* supplies and reference
vsup vdd 0 {vdd}
vsupd vddd 0 {vdd}
vref refsup 0 {vdd}
iref refsup iref 100u
rref refsup iref 1meg

* trig low throughout, ring_en raised at 2 ns
vtrig trigsrc 0 0
rtrig trigsrc trig 50
vring ringsrc 0 pwl(0 0 2n 0 2.1n {vdd})
rring ringsrc ring_en 1k

* line, bias and front ends
xline vddd 0 trig ring_en t1 t2 t3 t4 ring_out vsn vsp tc_delay
xbias vdd 0 vddd 0 iref vbn vcn vsw vsn vsp tc_bias
xfe1 vddd 0 t1 trig1 kill1 vsn vsp tc_frontend
xfe2 vddd 0 t2 trig2 kill2 vsn vsp tc_frontend
xfe3 vddd 0 t3 trig3 kill3 vsn vsp tc_frontend
xfe4 vddd 0 t4 trig4 kill4 vsn vsp tc_frontend

* counter clock pin and wire
cring ring_out 0 10f

.save v(vdd) v(ring_out)
.tran 10p 36n 0 10p

.control
set num_threads=1
run
let mid = v(vdd)[0] / 2

* Preset every edge time, because a failed measure keeps the value it had.
let rise_first = -1
let rise_mid = -1
let rise_last = -1
meas tran rise_first when v(ring_out)=$&mid rise=1 td=6n
meas tran rise_mid when v(ring_out)=$&mid rise=5 td=6n
meas tran rise_last when v(ring_out)=$&mid rise=9 td=6n

* Eight periods, and the drift between their two halves, which shows whether the ring has settled.
if rise_first > 0 & rise_mid > rise_first & rise_last > rise_mid
  let ring_period_ns = (rise_last - rise_first) / 8 * 1e9
  let first_half_ns = (rise_mid - rise_first) / 4 * 1e9
  let second_half_ns = (rise_last - rise_mid) / 4 * 1e9
  let ring_drift_pct = 100 * (second_half_ns - first_half_ns) / ring_period_ns
  print ring_period_ns ring_drift_pct
else
  echo "ring_period: fewer than nine rising edges after 6 ns"
end
.endc

.end
