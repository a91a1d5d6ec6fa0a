* Theta-Comb bias operating point with one unit cell held on and one at rest

* supplies and reference
.param vddd_offset=0
vsupply vdd 0 {vdd}
vsupplyd vddd 0 {vdd + vddd_offset}
iref 0 iref 100u
rref iref 0 1meg
xbias vdd 0 vddd 0 iref vbn vcn vsw vsn vsp tc_bias

* output-on unit cell
vhigh high 0 {vdd + vddd_offset}
rtrig high trig 1k
rbit high bit 1k
rkill kill 0 1k
xunit vdd 0 vddd 0 out trig kill bit vbn vcn vsw tc_unit
xterm vdd out tc_term

* unit cell at rest, bit set
* Its output drain sits at vdd as in an idle array, and vrest carries its leak.
rtrig_rest trig_rest 0 1k
rkill_rest kill_rest 0 1k
vrest vdd out_rest 0
xrest vdd 0 vddd 0 out_rest trig_rest kill_rest bit vbn vcn vsw tc_unit

.control
set num_threads=1
op
let tail_vdsat = @m.xunit.xtail.msky130_fd_pr__nfet_01v8[vdsat]
let cas_vdsat = @m.xunit.xcascode.msky130_fd_pr__nfet_01v8[vdsat]
let x_v = v(xunit.x)
let tail_v = v(xunit.tail)
let steer_margin_v = v(vdd) - v(vsw)
let x_margin_mv = (x_v - tail_vdsat - cas_vdsat) * 1000
let tail_sat_mv = (tail_v - tail_vdsat) * 1000
let cas_sat_mv = (x_v - tail_v - cas_vdsat) * 1000
let x_swing_v = v(xrest.x) - x_v
let vbn_v = v(vbn)
let vcn_v = v(vcn)
let vsw_v = v(vsw)
let unit_ua = @m.xunit.xtail.msky130_fd_pr__nfet_01v8[id] * 1e6
let rest_ua = @m.xrest.xtail.msky130_fd_pr__nfet_01v8[id] * 1e6
let leak_pct = 100 * i(vrest) * 1e6 / rest_ua
echo "x_v = $&x_v"
echo "x_swing_v = $&x_swing_v"
echo "steer_margin_v = $&steer_margin_v"
echo "x_margin_mv = $&x_margin_mv"
echo "tail_sat_mv = $&tail_sat_mv"
echo "cas_sat_mv = $&cas_sat_mv"
echo "vbn_v = $&vbn_v"
echo "vcn_v = $&vcn_v"
echo "vsw_v = $&vsw_v"
echo "unit_ua = $&unit_ua"
echo "leak_pct = $&leak_pct"
.endc
.end
