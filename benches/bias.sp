* Theta-Comb bias operating point with one unit cell held on

* supply and reference
vsupply vdd 0 {vdd}
iref 0 iref 100u
rref iref 0 1meg

* output-on unit cell
vhigh high 0 {vdd}
rtrig high trig 1k
rbit high bit 1k
rkill kill 0 1k
xbias vdd 0 iref vbn vcn vsw vsn vsp tc_bias
xunit vdd 0 out trig kill bit vbn vcn vsw tc_unit
xterm vdd out tc_term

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
let vbn_v = v(vbn)
let vsw_v = v(vsw)
let iunit_ua = @m.xunit.xoutput.msky130_fd_pr__nfet_01v8[id] * 1e6
echo "x_v = $&x_v"
echo "steer_margin_v = $&steer_margin_v"
echo "x_margin_mv = $&x_margin_mv"
echo "tail_sat_mv = $&tail_sat_mv"
echo "cas_sat_mv = $&cas_sat_mv"
echo "vbn_v = $&vbn_v"
echo "vsw_v = $&vsw_v"
echo "iunit_ua = $&iunit_ua"
.endc
.end
