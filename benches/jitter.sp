Theta-Comb jitter testbench: tap-delay jitter of one delay stage, an estimate from .noise

.param t0=1n

* supplies and reference
vsup vdd 0 {vdd}
vsupd vddd 0 {vdd}
iref 0 iref 100u
rref iref 0 1meg
xbias vdd 0 vddd 0 iref vbn vcn vsw vsn vsp tc_bias

* line for the edge rates and the rest noise, as in the delay testbench
* The ac 1 on vtrig only gives the noise runs an input to refer to.
vtrig trigsrc 0 dc 0 ac 1 pulse(0 {vdd} {t0} 100p 100p 2.9n)
rtrig trigsrc trig 50
vring ringsrc 0 0
rring ringsrc ring_en 1k
xline vddd 0 trig ring_en t1 t2 t3 t4 ring_out vsn vsp tc_delay
xfe1 vddd 0 t1 trig1 kill1 vsn vsp tc_frontend
xfe2 vddd 0 t2 trig2 kill2 vsn vsp tc_frontend
xfe3 vddd 0 t3 trig3 kill3 vsn vsp tc_frontend
xfe4 vddd 0 t4 trig4 kill4 vsn vsp tc_frontend
cring ring_out 0 5f

* held copies of the line
* Stage 2 of each copy is the stage under test, with its own tap loads. A source on t1 stands in for
* stage 1, and a source on the internal node xNAME.xs2.mid for the first inverter of the stage.
vidle idle 0 0

* first inverter mid-fall, t1 high and mid held at half supply
xramp_a vddd 0 idle idle ra1 ra2 ra3 ra4 ring_ra vsn vsp tc_delay
xfe_ra2 vddd 0 ra2 trig_ra2 kill_ra2 vsn vsp tc_frontend
xfe_ra3 vddd 0 ra3 trig_ra3 kill_ra3 vsn vsp tc_frontend
vin_ra ra1 0 {vdd}
vhold_a xramp_a.xs2.mid 0 dc {vdd/2} ac 1
hsense_a sense_a 0 vhold_a 1

* second inverter mid-rise, mid low and the tap held at half supply
xramp_b vddd 0 idle idle rb1 rb2 rb3 rb4 ring_rb vsn vsp tc_delay
xfe_rb2 vddd 0 rb2 trig_rb2 kill_rb2 vsn vsp tc_frontend
xfe_rb3 vddd 0 rb3 trig_rb3 kill_rb3 vsn vsp tc_frontend
vin_rb rb1 0 {vdd}
vmid_rb xramp_b.xs2.mid 0 0
vhold_b rb2 0 dc {vdd/2} ac 1
hsense_b sense_b 0 vhold_b 1

* first inverter at its switching point
xtrip_a vddd 0 idle idle ta1 ta2 ta3 ta4 ring_ta vsn vsp tc_delay
xfe_ta2 vddd 0 ta2 trig_ta2 kill_ta2 vsn vsp tc_frontend
xfe_ta3 vddd 0 ta3 trig_ta3 kill_ta3 vsn vsp tc_frontend
etrip_a ta1 0 servo_a 0 1

* second inverter at its switching point
xtrip_b vddd 0 idle idle tb1 tb2 tb3 tb4 ring_tb vsn vsp tc_delay
xfe_tb2 vddd 0 tb2 trig_tb2 kill_tb2 vsn vsp tc_frontend
xfe_tb3 vddd 0 tb3 trig_tb3 kill_tb3 vsn vsp tc_frontend
vin_tb tb1 0 {vdd}
etrip_b xtrip_b.xs2.mid 0 servo_b 0 1

* switching-point servos
* Each integrator sets its inverter's input so that the output sits at exactly half supply in the
* operating point. The 1 F capacitors open the loops for every noise frequency, from 1 kHz up, and
* replace a DC sweep, which is slow in ngspice's hsa mode.
vhalf halfsup 0 {vdd/2}
gservo_a 0 servo_a xtrip_a.xs2.mid halfsup 1m
cservo_a servo_a 0 1
gservo_b 0 servo_b tb2 halfsup 1m
cservo_b servo_b 0 1

.control
set num_threads=1

* edge rates of stage 2 on the rising tap edge
save v(vdd) v(t1) v(t2) v(xline.xs2.mid)
tran 2p 4n 0 2p
let top = v(vdd)[0]
let half = top / 2
let low_level = 0.45 * top
let high_level = 0.55 * top
set top = $&top
set half = $&half
let a_high = -1
let a_low = -1
let b_low = -1
let b_high = -1
meas tran a_high when v(xline.xs2.mid)=$&high_level fall=1
meas tran a_low when v(xline.xs2.mid)=$&low_level fall=1
meas tran b_low when v(t2)=$&low_level rise=1
meas tran b_high when v(t2)=$&high_level rise=1
if a_high > 0 & a_low > a_high & b_low > a_high & b_high > b_low
  let slope_v_per_ns_a = 0.1 * top / (a_low - a_high) * 1e-9
  let slope_v_per_ns_b = 0.1 * top / (b_high - b_low) * 1e-9
  echo "slope_v_per_ns_a = $&slope_v_per_ns_a"
  echo "slope_v_per_ns_b = $&slope_v_per_ns_b"
  set slope_a = $&slope_v_per_ns_a
  set slope_b = $&slope_v_per_ns_b
else
  echo "FAILED: the rising edge did not cross stage 2 in order"
  quit 1
end

* held states
save all
op
let trip_out_a = v(xtrip_a.xs2.mid)
let trip_out_b = v(tb2)
let ramp_ua_a = -i(vhold_a) * 1e6
let ramp_ua_b = i(vhold_b) * 1e6
let trip_in_v_a = v(servo_a)
let trip_in_v_b = v(servo_b)
echo "trip_in_v_a = $&trip_in_v_a"
echo "trip_in_v_b = $&trip_in_v_b"
echo "ramp_ua_a = $&ramp_ua_a"
echo "ramp_ua_b = $&ramp_ua_b"
if abs(trip_out_a - $half) > 5m | abs(trip_out_b - $half) > 5m
  echo "FAILED: a switching point was not found, outputs at $&trip_out_a and $&trip_out_b V"
  quit 1
end
if ramp_ua_a < 10 | ramp_ua_b < 10
  echo "FAILED: a held inverter does not drive its node the right way"
  quit 1
end
set ramp_a = $&ramp_ua_a
set ramp_b = $&ramp_ua_b

* KLU has no noise analysis, so the noise runs go back to Sparse 1.3. Each noise run starts with no
* plots left, so a run that fails can't leave an older spectrum behind for the next lines to read.
* The runs span 1 kHz to 100 GHz, which leaves out wander slower than a millisecond.
option sparse

* node noise at rest, before the edge
destroy all
noise v(xline.xs2.mid) vtrig dec 20 1k 100g
setplot previous
let s2 = onoise_spectrum^2
let n = length(s2)
let df = frequency[1,n-1] - frequency[0,n-2]
let v2 = mean(0.5 * (s2[1,n-1] + s2[0,n-2]) * df) * (n - 1)
let noise_uv_rms_rest_a = sqrt(v2) * 1e6
set rest_a = $&noise_uv_rms_rest_a
destroy all
noise v(t2) vtrig dec 20 1k 100g
setplot previous
let s2 = onoise_spectrum^2
let n = length(s2)
let df = frequency[1,n-1] - frequency[0,n-2]
let v2 = mean(0.5 * (s2[1,n-1] + s2[0,n-2]) * df) * (n - 1)
let noise_uv_rms_rest_b = sqrt(v2) * 1e6
set rest_b = $&noise_uv_rms_rest_b

* current noise of the held ramps
* The charge that the noise current leaves on the node by the 50% crossing is its spectrum weighted
* by a rectangular window as long as the ramp from the rail to half supply at the measured slope.
* noise_uv_rms_ramp is that charge over the node's capacitance, the held current over the slope.
destroy all
noise v(sense_a) vhold_a dec 20 1k 100g
setplot previous
let s2 = onoise_spectrum^2
let n = length(s2)
let df = frequency[1,n-1] - frequency[0,n-2]
let ramp_time = $half / ($slope_a * 1e9)
let window = (sin(pi * frequency * ramp_time) / (pi * frequency))^2
let y = s2 * window
let q2 = mean(0.5 * (y[1,n-1] + y[0,n-2]) * df) * (n - 1)
let noise_uv_rms_ramp_a = sqrt(q2) * $slope_a * 1e9 / ($ramp_a * 1e-6) * 1e6
set ramp_noise_a = $&noise_uv_rms_ramp_a
destroy all
noise v(sense_b) vhold_b dec 20 1k 100g
setplot previous
let s2 = onoise_spectrum^2
let n = length(s2)
let df = frequency[1,n-1] - frequency[0,n-2]
let ramp_time = $half / ($slope_b * 1e9)
let window = (sin(pi * frequency * ramp_time) / (pi * frequency))^2
let y = s2 * window
let q2 = mean(0.5 * (y[1,n-1] + y[0,n-2]) * df) * (n - 1)
let noise_uv_rms_ramp_b = sqrt(q2) * $slope_b * 1e9 / ($ramp_b * 1e-6) * 1e6
set ramp_noise_b = $&noise_uv_rms_ramp_b

* output noise at the switching points
destroy all
noise v(xtrip_a.xs2.mid) vtrig dec 20 1k 100g
setplot previous
let s2 = onoise_spectrum^2
let n = length(s2)
let df = frequency[1,n-1] - frequency[0,n-2]
let v2 = mean(0.5 * (s2[1,n-1] + s2[0,n-2]) * df) * (n - 1)
let noise_uv_rms_trip_a = sqrt(v2) * 1e6
set trip_noise_a = $&noise_uv_rms_trip_a
destroy all
noise v(tb2) vtrig dec 20 1k 100g
setplot previous
let s2 = onoise_spectrum^2
let n = length(s2)
let df = frequency[1,n-1] - frequency[0,n-2]
let v2 = mean(0.5 * (s2[1,n-1] + s2[0,n-2]) * df) * (n - 1)
let noise_uv_rms_trip_b = sqrt(v2) * 1e6
set trip_noise_b = $&noise_uv_rms_trip_b

* jitter
* Zero or nan means the devices lost their noise sources, and a value past 100 mV means a broken run.
* tap_jitter_fs takes the rest and ramp noise of both inverters. The switching-point noise builds up
* over the held inverter's own output time constant, not over the ramp, so it is printed only for
* comparison.
setplot const
let noise_uv = vector(6) * 0
let noise_uv[0] = $rest_a
let noise_uv[1] = $rest_b
let noise_uv[2] = $ramp_noise_a
let noise_uv[3] = $ramp_noise_b
let noise_uv[4] = $trip_noise_a
let noise_uv[5] = $trip_noise_b
let index = 0
while index < 6
  if noise_uv[index] > 0 & noise_uv[index] < 1e5
  else
    echo "FAILED: a noise result is zero, nan or out of range"
    print noise_uv
    quit 1
  end
  let index = index + 1
end
echo "noise_uv_rms_rest_a = $rest_a"
echo "noise_uv_rms_rest_b = $rest_b"
echo "noise_uv_rms_ramp_a = $ramp_noise_a"
echo "noise_uv_rms_ramp_b = $ramp_noise_b"
echo "noise_uv_rms_trip_a = $trip_noise_a"
echo "noise_uv_rms_trip_b = $trip_noise_b"
let jitter_fs_a = sqrt(noise_uv[0]^2 + noise_uv[2]^2) / $slope_a
let jitter_fs_b = sqrt(noise_uv[1]^2 + noise_uv[3]^2) / $slope_b
let tap_jitter_fs = sqrt(jitter_fs_a^2 + jitter_fs_b^2)
let tap_jitter_trip_fs = sqrt((noise_uv[4] / $slope_a)^2 + (noise_uv[5] / $slope_b)^2)
echo "jitter_fs_a = $&jitter_fs_a"
echo "jitter_fs_b = $&jitter_fs_b"
echo "tap_jitter_fs = $&tap_jitter_fs"
echo "tap_jitter_trip_fs = $&tap_jitter_trip_fs"
echo "The jitter figures are estimates from .noise of held states, since ngspice has no periodic noise analysis."
.endc
.end
