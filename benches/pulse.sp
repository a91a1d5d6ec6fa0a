Theta-Comb pulse testbench: one full-scale pulse of tap 1, then the quiet response at code 0
.include ../cells/theta_comb.spice
.include ../cells/tc_tap.spice
.include board.inc

.param pad=0 vddd_offset=0 package=1

* supplies through the package, and reference
xboard vdd vss vddd vssd vdd_board vddd_board board offset={vddd_offset} pins={package}
iref vdd_board iref 100u
rref vdd_board iref 1meg

* two triggers, 100 ps edges through 50 ohm
* The first fires with tap 1 at 63, the second with every code at 0, while the package still rings
* from the first if it is poorly damped. The code change between them kicks every supply by about
* 10 mV through the package, so it comes 1.4 ns after the first trigger's falling edge and 1.4 ns
* before the second trigger.
vtrig trigsrc 0 pwl(0 0 1n 0 1.1n {vdd + vddd_offset} 2.5n {vdd + vddd_offset} 2.6n 0
+ 5.5n 0 5.6n {vdd + vddd_offset} 7n {vdd + vddd_offset} 7.1n 0)
rtrig trigsrc trig 50
vring ringsrc 0 0
rring ringsrc ring_en 1k

* generator and load
* vline senses the line current at out, for the share of the unit current that reaches the load.
xdut vdd vss vddd vssd trig ring_en iref out ring_out
+ code1_0 code1_1 code1_2 code1_3 code1_4 code1_5
+ code2_0 code2_1 code2_2 code2_3 code2_4 code2_5
+ code3_0 code3_1 code3_2 code3_3 code3_4 code3_5
+ code4_0 code4_1 code4_2 code4_3 code4_4 code4_5 theta_comb
* With pad = 1 the output pad and bond wire sit between out and the line.
vline out line_in 0
xpad line_in line_start output_pad on={pad}
xline line_start far line50
rfar far vdd_board 50
cring ring_out 0 5f

* tap 1 goes from 63 to 0 between the triggers, the others stay idle
vcode code 0 pwl(0 {vdd + vddd_offset} 4n {vdd + vddd_offset} 4.1n 0)
rc1_0 code code1_0 1k
rc1_1 code code1_1 1k
rc1_2 code code1_2 1k
rc1_3 code code1_3 1k
rc1_4 code code1_4 1k
rc1_5 code code1_5 1k
vzero zero 0 0
rc2_0 zero code2_0 1k
rc2_1 zero code2_1 1k
rc2_2 zero code2_2 1k
rc2_3 zero code2_3 1k
rc2_4 zero code2_4 1k
rc2_5 zero code2_5 1k
rc3_0 zero code3_0 1k
rc3_1 zero code3_1 1k
rc3_2 zero code3_2 1k
rc3_3 zero code3_3 1k
rc3_4 zero code3_4 1k
rc3_5 zero code3_5 1k
rc4_0 zero code4_0 1k
rc4_1 zero code4_1 1k
rc4_2 zero code4_2 1k
rc4_3 zero code4_3 1k
rc4_4 zero code4_4 1k
rc4_5 zero code4_5 1k

* bench-side replicas
* A copy of the termination carries a known current, so the termination current at out can be
* computed from v(out) at this corner. A unit cell held on from the generator's own bias lines gives
* the DC unit current and the cascode's Vdsat, which a device probe cannot give from an extracted array.
xterm_copy vdd term_probe tc_term
iterm_copy term_probe 0 1m
vunit_out vdd unit_out 0
xunit_on vdd vss vddd vssd unit_out vddd vssd vddd xdut.vbn xdut.vcn xdut.vsw tc_unit

* probes on the first cell of tap 1
* Its nets are xunit0.x in the array's schematic and xunit0_x in its flat extraction. Each probe is
* tied to both by 0 V sources, so the deck runs on either view, and the absent name is a fresh node
* that only follows the probe.
vprobe_x xdut.xtap1.xarray.xunit0.x probe_x 0
vprobe_x_flat xdut.xtap1.xarray.xunit0_x probe_x 0
vprobe_tail xdut.xtap1.xarray.xunit0.tail probe_tail 0
vprobe_tail_flat xdut.xtap1.xarray.xunit0_tail probe_tail 0
vprobe_dump xdut.xtap1.xarray.xunit0.dump probe_dump 0
vprobe_dump_flat xdut.xtap1.xarray.xunit0_dump probe_dump 0
vprobe_killg xdut.xtap1.xarray.xunit0.killg probe_killg 0
vprobe_killg_flat xdut.xtap1.xarray.xunit0_killg probe_killg 0

.save v(vdd) v(vss) v(vddd) v(vssd) v(trig) v(far) v(out) v(term_probe) i(vline) i(vunit_out)
.save v(probe_x) v(probe_tail) v(probe_dump) v(probe_killg)
.tran 5p 7.8n 0 20p

.control
set num_threads=1
run
* The dump and kill gates swing between vssd and vddd.
let mid = (v(vddd)[0] + v(vssd)[0]) / 2

* full-scale pulse at the far end
meas tran base avg v(far) from=0.3n to=0.95n
meas tran vpeak min v(far) from=1n to=2.4n
meas tran tpeak min_at v(far) from=1n to=2.4n
let half = (base + vpeak) / 2
meas tran tlead when v(far)=$&half fall=1 from=1n
meas tran ttrail when v(far)=$&half rise=1 from=$&tpeak
let fwhm_ps = (ttrail - tlead) * 1e12
let peak_mv = (base - vpeak) * 1e3
print fwhm_ps peak_mv

* far-end excursion after the falling trigger edge, which must fire nothing
meas tran fall_max max v(far) from=2.6n to=4n
meas tran fall_min min v(far) from=2.6n to=4n
let fall_mv = max(fall_max - base, base - fall_min) * 1e3
print fall_mv

* tail node of the single cell
meas tran x_rest avg v(probe_x) from=0.3n to=0.95n
meas tran x_low min v(probe_x) from=1n to=2.4n
meas tran t_x_low min_at v(probe_x) from=1n to=2.4n
let x_swing_v = x_rest - x_low
print x_swing_v

* dump-to-kill interval and conduction window
* The interval runs from the dump gate's 50% fall to the kill gate's 50% rise in the same cell, and
* the window is what is left of it once x has fallen 90% of its swing. x can reach its 90% point
* before the dump gate reaches mid-rail, so that crossing is searched from the trigger edge.
meas tran t_dump when v(probe_dump)=$&mid fall=1 from=1n
meas tran t_kill when v(probe_killg)=$&mid rise=1 from=1n
let x_ninety = x_rest - 0.9 * x_swing_v
meas tran t_x_fall when v(probe_x)=$&x_ninety fall=1 from=1n
let interval_ps = (t_kill - t_dump) * 1e12
let window_ps = (t_kill - t_x_fall) * 1e12
print interval_ps window_ps

* turn-off, kill gate 50% to out back at half
meas tran out_base avg v(out) from=0.3n to=0.95n
meas tran out_low min v(out) from=1n to=2.4n
meas tran t_out_low min_at v(out) from=1n to=2.4n
let out_half = (out_base + out_low) / 2
meas tran t_out_back when v(out)=$&out_half rise=1 from=$&t_out_low
let turnoff_ps = (t_out_back - t_kill) * 1e12
print turnoff_ps

* share of 63 unit currents that reaches out at the top of the pulse
* i(vline) is negative while the line feeds out.
* out sits at its extremum there, so its capacitance carries no current. The termination hangs from
* the on-chip vdd, which moves during the pulse, so vdd is read at the same instants as out.
meas tran term_v avg v(term_probe) from=0.3n to=0.95n
meas tran vdd_rest avg v(vdd) from=0.3n to=0.95n
meas tran vdd_top find v(vdd) at=$&t_out_low
let term_ohm = (vdd_rest - term_v) / 1m
meas tran line_rest avg i(vline) from=0.3n to=0.95n
meas tran line_top find i(vline) at=$&t_out_low
let array_rest = (vdd_rest - out_base) / term_ohm - line_rest
let array_top = (vdd_top - out_low) / term_ohm - line_top
meas tran unit_a avg i(vunit_out) from=0.3n to=0.95n
let share_pct = 100 * (array_top - array_rest) / (63 * unit_a)
let unit_ua = unit_a * 1e6
print term_ohm unit_ua share_pct

* cascode margin at the lowest x
meas tran tail_at_low find v(probe_tail) at=$&t_x_low
let cas_vdsat = @m.xunit_on.xcascode.msky130_fd_pr__nfet_01v8[vdsat]
let cas_margin_mv = (x_low - tail_at_low - cas_vdsat) * 1e3
print cas_margin_mv

* code 0: far-end excursion when every kill line fires
* The base is taken after the code change, and the window covers both edges of the second trigger.
meas tran quiet_base avg v(far) from=5n to=5.45n
meas tran quiet_max max v(far) from=5.5n to=7.8n
meas tran quiet_min min v(far) from=5.5n to=7.8n
let quiet_mv = max(quiet_max - quiet_base, quiet_base - quiet_min) * 1e3
print quiet_mv

* on-chip supplies at each trigger
* The gates see vddd against vssd. The termination and the far-end load hang from vdd and the
* board's vdd, so vdd is read against the board's ground.
let vddd_span = v(vddd) - v(vssd)
meas tran span_rest avg vddd_span from=0.3n to=0.95n
meas tran span_low min vddd_span from=1n to=4n
meas tran vdd_high max v(vdd) from=1n to=4n
meas tran vdd_low min v(vdd) from=1n to=4n
let vddd_droop_mv = (span_rest - span_low) * 1e3
let vdd_excursion_mv = max(vdd_high - vdd_rest, vdd_rest - vdd_low) * 1e3
print vddd_droop_mv vdd_excursion_mv
meas tran span_rest_code0 avg vddd_span from=5n to=5.45n
meas tran span_low_code0 min vddd_span from=5.5n to=7.8n
meas tran vdd_rest_code0 avg v(vdd) from=5n to=5.45n
meas tran vdd_high_code0 max v(vdd) from=5.5n to=7.8n
meas tran vdd_low_code0 min v(vdd) from=5.5n to=7.8n
let vddd_droop_code0_mv = (span_rest_code0 - span_low_code0) * 1e3
let vdd_excursion_code0_mv = max(vdd_high_code0 - vdd_rest_code0, vdd_rest_code0 - vdd_low_code0) * 1e3
print vddd_droop_code0_mv vdd_excursion_code0_mv
.endc
.end
