# Design notes

Design failures met while building the generator, each with its cause and the fix. All figures come
from schematic simulations at tt unless a corner is named or the extracted array is said.

## Bias

**Tail pair out of saturation with a diode-set cascode gate.** A plain diode for vcn spread the tail
margin by 45 mV over the corners and left the tail in triode at the slow end. vcn now comes from a
cascode replica stacked on a triode device whose gate also sits on vcn, so the tail Vds tracks its own
saturation edge.

**vsw drifting with supply and corner.** A plain diode for vsw moved X too far. vsw is now set by a
replica tail pair sized for 25 uA but fed 20 uA, so the replica cascode sits at its own saturation edge,
under a narrow, long output replica that adds the headroom margin. There is no feedback loop.

**PMOS sources in triode at 1.62 V.** The vcn and vsw sources were first mirrored from the fixed vsp
starver diode, which needs about 1.4 V of Vsg. They ran in triode at 1.62 V, and a source longer than its
reference pushed vsw to the rail. Those two branches now have their own wide PMOS diode with equal copies.

**Dead state of a cascoded vsp sink.** A cascoded sink for vsp without feedback could rest at vcn = 0, so
that sink stays uncascoded.

**Code-63 compression from vcn.** Full scale was compressed by 7% against code 4 because vcn dipped
19.6 mV at code 63. The cascode overlap capacitance couples the X swing onto vcn. About 20 pF of
decoupling on vcn brought the compression to about 3%.

**vbn disturbance.** With 5 pF, vbn moved 3.2 mV at code 63. With 15 pF of MIM and MOS capacitance it
moves 1.16 mV, still just over the 1 mV budget.

## Tap front end

**Dump-to-kill interval too short.** The first interval was 92 ps because the starvers were too strong.
An editing slip then left the two starved inverters of the pair unequal, so the interval seemed not to
respond to sizing. Both now carry starvers of 2.2 times the vsn and vsp diodes, which gives about 160 ps.

## Delay line

**Rising stage 10% slower than falling.** The PMOS switch was too weak for its starver current. The
switches were widened and the n/p ratio tuned per inverter.

**Closing path too slow (k = 3.3).** The closing inverter's small switches could not drive the 45 fF
return wire. It now has 1.5/4.5 um switches and 320 uA starvers, and t1 to t3 carry dummy copies of the
gates on t4 so every tap sees the same load.

**Tap-delay sigma of 10.1 ps at ss_hot.** The first inverter's 0.6 um NMOS switch set the rising-edge
sigma through its threshold mismatch. Widening it to 1.0 um gave 4.8 ps.

**Measures all failing in the delay bench.** `{vdd}` is not a vector inside `.control`, so the threshold
is now taken from `v(vdd)`.

**Ring mode needs 100 ns to start from power-up.** The starver gates load vsn and vsp with about 2.5 pF
and 5 pF, which a 20 uA reference takes over 100 ns to charge. Benches start from the operating point,
so they are not affected, but a production-test sequence must allow for it.

**The delay is not starver-limited.** Each current-limited ramp drives the next switch's gate directly,
so the delay goes roughly as C Vt / I and falls with supply (170 ps at 1.62 V against 117 ps at
1.98 V at tt). Rise/fall matching holds within 0.5% at tt but is 3 to 8% at the slow corners. This is
still open. A plain inverter after every starved node would make the delay track C vdd / 2I.

## Ring counter and its bench

**Counter never reset under d_cosim.** The co-simulator starts the Verilog inputs at 0 without an edge,
so `negedge rst_n` never fired. The ring bench now pulses rst_n high, low and high.

**The transient ran twice.** A deck with both a `.tran` line and `run` in `.control` ran the analysis
twice in one ngspice process with d_cosim, and the second start of the Verilog simulation failed. The
ring bench has no `.control` section and measures with `.meas` alone.

**`$isunknown` on a concatenation.** Icarus 13 returned true for all-zero values of
`$isunknown({count, done})`. The private check uses a reduction XOR compared with `1'bx` instead.

**Lower-cased sim_args paths.** ngspice lower-cases the path in `sim_args`, so a path with capitals
silently loaded nothing. signoff links the file into the run folder, which avoids it.

**k moved with the delay line.** The closing-path constant went from 1.61 to 1.89 when tc_delay was
resized, and with the old k the error was 5.01%. k is now taken from the current cells, and must be
taken again whenever tc_delay changes.

## Open at the corners

These came out of the first whole signoff run on the schematic and stay on the open list until the
corners are closed.

**Full-scale peak of 29.8 mV at ff_cold.** The front end's starved pair is threshold-limited like the
delay line, so its dump-to-kill interval shrinks at 1.98 V and fast process, and the tail-node slew then
takes most of the conduction window (design review R3). At tt the peak is 54.7 mV. The fix we expect to
try is a plain inverter after each starved node, so the interval tracks C vdd / 2I and grows with supply,
which offsets the longer slew.

**FWHM of 253.7 ps at ss_cold and 1.62 V.** The same starved pair stretches the interval at low supply.
The fix above also narrows this spread.

**About 1 mV of feedthrough at code 0 at ss_hot.** With every code at 0, a trigger still gives a 1.07 mV
far-end excursion at ss_hot, against 0.05 mV at tt. The kill line switches the kill devices of all 63
cells whatever their bit, and at 125 C the output devices leak at rest, so the kill edge modulates that
leak. The single-cell pulse of bit 0 is only about 1.1 mV there, so four code-bit checks fail.

**X margin of 111.7 mV at ss_cold and 1.98 V.** X rises about 45 mV from 1.62 to 1.98 V through the
channel-length modulation of the PMOS sources of the vcn and vsw branches. Cascoding those sources
should hold X within the 50 to 100 mV window.

The sections below record how each of these was repaired: the kill timer replaced the starved pair,
the kill gate is gated by the bit, and vsw comes from a replica of the cell at rest, which made the
100 mV ceiling on X give way to the rest-leak and cascode rows.

## Repair of the unit cell and its bias

These came up while closing the corners on the schematic. Figures are from `signoff sim` of the bias and
pulse testbenches at the locked corners at both supply ends, and from a throwaway configuration with
the crossings as its corners.

**Idle cells stepping when the kill line fires.** In the first cut the kill line switched the kill
device of every cell, so about 250 idle cells stepped their rest leak at 125 C (1.07 mV at code 0 at
ss_hot). Each cell now drives its kill gate through a NAND with its bit and an inverter. The NAND's
line inputs match the dump NAND's, so the trigger and kill lines carry the same load.

**Trigger edge moving the rest leak of idle cells.** With vsw from the replica, quiet_mv was 0.72 mV at
tt and 1.09 mV at 1.98 V even with the kill gated. In a cell whose bit is 0 the rising trigger line
couples into the dump gate through the NAND's trigger devices, and the NMOS then shares charge with the
floating stack node. The gate moved by +41 and -54 mV, X followed it, and the output leak followed X
exponentially. A 4 um bit PMOS holds the idle dump gate within about 10 mV, and quiet_mv is now 0.07 to
0.14 mV.

**Trickle from one narrow, long PMOS.** A 0.42/3.3 copy of the local 16/1 diode gave 2.5 times the
intended trickle, so the rest leak was about 1%. A 0.42/11 copy gave the right current, but the leak
then halved from cold to hot. The trickle now comes from one 1/2 PMOS used three times in parallel as
the diode and five times in series as the source. The leak is 0.22 to 0.43% over every corner and
crossing.

**X fall set by junctions.** At ss_hot the X fall from the dump gate's midpoint to 90% took 55 to
62 ps. At 125 C with cap high the drain and source junctions on X are most of C_X. Each device on X is
now two fingers around a shared X diffusion, which brought the fall to 20 to 28 ps in a one-cell
probe. In the pulse testbench X now falls within 14 ps of the interval at every corner.

**Tail pair headroom at ss_hot and 1.62 V.** With the replica in place and the old sizes, X with the
output on sat at 0.345 V there and the cascode had 9 mV past its Vdsat. The dump went from 2 to 3 um,
which lifts X at rest, the cascode from 4 to 6 um with the vcn replica scaled to match, and a wider
triode device under the vcn replica lowers the tail Vds by about 20 mV. The cascode margin at X's
lowest is now 74.6 mV at that corner.

**Falling kill gate kicking X.** Once the trigger falls, the dump of a cell that fired is back on and its
kill gate falls. The fast fall and the kill device's channel charge kicked X 60 to 90 mV below rest,
and every output that fired leaked a short burst (fall_mv 2.5 mV at ff_cold, against 0.09 mV in the
first cut). A 3 um kill device and a weak 0.42/0.3 pull-down on the kill gate halved the burst. The
rest comes from the soft dump gate, which only the 0.42 um trigger PMOS restores. The falling row
holds it at 2 mV, about 3% of the full-scale peak.

**Window measure failing at tt.** The pulse testbench searched X's 90% crossing from the dump gate's
midpoint. Once C_X was small, X got there first and the measure failed. The search now starts at the
trigger edge.

**vsw start-up.** vsw is fed only by a 0.1 uA trickle, so with its decoupling to vss it would take
about 200 us to charge after power-up. The 14 pF MIM capacitor now goes to vdd, so vsw starts at vdd
and settles through the diode in about 20 us (tt transient).

**Steering margin row retired.** With vsw from the replica, vdd - vsw is the output's Vgs at the unit
current less its Vgs at the trickle, which is the X swing. It carries no margin of its own and read
0.22 V at ff_cold against the old 0.25 V floor. The rest leak (bias_leak, 0.15 to 0.6%) and the
x_swing row now carry what it stood for.

**Share above 100% at the fast corners.** The pulse testbench's share of the unit current reached
106 to 123% at ff_cold. X undershoots when the dump gate falls fast, and the output then carries the
tail current and C_X's recharge together. The 95% floor bites only at the slow corners and at ff with
125 C and 1.62 V (96.5%), which is now a row.

**CI time with the extracted array.** The previous round estimated a whole `.ci/run` at about 225 CPU
minutes from per-run costs read while four runs shared the machine. Measured alone this round, one
run costs 7.6 CPU minutes for main, 2.3 for ring and, with the eight amp codes fired 5 ns apart
instead of 10 ns, 4.2 for amp (6 to 7 before). At tt the amp testbench read 0.61% FS with 10 ns and
0.79% FS with 5 ns, both from the lowest simulated point, which differ by less than that reading's
sampling error, and the full-scale peak 68.4 and 68.3 mV. The whole clean-clone `.ci/run` of commit dbe727b then took 127.8 CPU
minutes and 39.6 minutes of wall time.

**Memory of a whole-generator run.** The kit's continuous models give every transistor its own model
card, so one run of the generator holds 3 to 5 GB. Eight at once ran this 24 GB machine out of memory.
With the extracted array a run held about 4.8 GB, and 3.3 GB once its fingers were merged (see "CI
time"). The Makefile gives signoff one job per 5.5 GB of free memory, and at most two.

## Kill timer in the tap front end

**Interval longer than the plan's.** The plan asked for 120 ps typical and 100 to 150 ps at the kill
line, on the assumption that out takes 60 to 96 ps to fall after the kill line. With a kill device
driven by its own inverter in every cell, out is back at half 8 to 28 ps after the kill gate, so the
width is now close to the conduction window and a 120 ps interval would have cost peak at ff. We
measure the interval at one cell, from the dump gate's 50% fall to the kill gate's 50% rise, and chose
it by simulation for width and peak margin: 153 ps at tt and 134 to 198 ps over the locked corners and
both supply ends. The interval row holds it between 120 and 210 ps.

**Timer started from the buffered edge.** The first timer ran an NMOS-starved ramp from the buffered
edge into a plain 2:1 inverter. Its interval spread from 105 to 214 ps, because the switch turn-on
and the inverter's delay were most of it. The inverter was slowest at ss_cold and 1.62 V, where
abs(Vtp) leaves its PMOS barely on as the ramp passes. The ramp now starts from the tap node, so the
input buffer's delay on the trigger path cancels much of the timer's gate delay, and the comparator is
an 8 um NMOS sense device with a PMOS load switched by in_bar. It trips near Vtn plus 0.2 V and pulls
up with full Vsg.

**Ramp not reset before the next trigger.** With a 0.84 um reset device the ramp was not back at vdd
inside the pulse testbench's 1.5 ns low time at ss, so the second pulse's interval came out 138 ps
instead of about 180 ps. The reset device is now 2 um, which brings the ramp to half within about
0.3 ns of the tap's fall at ss_cold. The kill line still falls after the dump gate recovers, by 86 ps
at ff_cold and 1.98 V.

**MIM corner against the width and peak corners.** The kit's MIM capacitance moves about 15% each way,
and the locked corners pair cap high with ss and cap low with ff. That stretches the interval at ss,
where the width is judged, and shortens it at ff, where the peak is judged. The capacitor was trimmed
from 4.8 to 4.6 um, which took ss_hot at 1.62 V from 211 to 198 ps, since the ff_cold peak is not
limited by the window. A MOS capacitor would remove this corner, but a first try with an NMOS
capacitor gave far less capacitance on the ramp than its area predicts, so the MIM stays.

**Tap delay above its 200 ps budget at ss and 1.62 V.** The timer's switch and reset gates add load
on every tap, about 5% more delay, so the tap delay reads up to 223.5 ps at ss_cold and 1.62 V. That is
inside the 90 to 300 ps row but over the 200 ps that the ring-count quantization budget assumed. The
ring error stays inside 5% (ring testbench).

## The drawn array in the whole generator

These came up when tc_array got its layout key and every testbench began to simulate its extraction
(capacitance only). Figures are from `signoff sim signoff/theta_comb.toml pulse` at the corner named.

**Trigger and kill lines ten times heavier than estimated.** tc_tap had assumed 45 fF on each line. The
drawn lines carry about 480 fF of wire each, shielded on both sides, besides 63 NAND inputs. The first
cut's 18/9 um line drivers then gave edges of about 400 ps, and the FWHM grew from about 150 ps to
258 ps at tt and 302 ps at tt and 1.62 V. The line drivers are now 48/24 um behind 9/4.5 um, which
gives about 150 ps edges, and the estimated loads are gone from tc_tap.

**Slow NAND outputs in the cell.** With the heavier lines, the dump and kill NANDs took about 140 ps to
switch, and the kill path's long-channel inverter load on killb added more. The four NAND pull-downs
went from 1 to 2 um and the kill inverter's PMOS from 2 to 4 um, and the kill inverter's pull-down went
from 0.42/2 to 0.42/1, which roughly halves its gate load on killb. In a schematic probe with estimated
line loads this took 50 ps off the FWHM at ss_hot and 1.62 V.

**Falling edge with a soft dump gate.** On the falling trigger edge only the NAND's trigger PMOS
restores the dump gate, since the bit PMOS is off in a cell that fired. At 0.42 um, against the
drawn dump wire and the wider NAND pull-down, the dump gate was still 0.1 V low when the kill gate
fell, so x dropped 120 mV below rest and every cell that fired leaked a burst (fall_mv 7.8 mV at
ff_cold and 1.98 V). The trigger PMOS is now 1.5 um, and the kill NAND's PMOS stay at 0.42 um so that
the kill gate falls later than the dump gate comes back. fall_mv is now 1.3 to 2.1 mV.

**Lines coupling into out.** With every code at 0, the far-end excursion was 1.7 to 3.3 mV at tt.
The extraction gave 3.7 fF from out to the trigger line and 4.3 fF to the kill line in each array,
where out's met4 row lines ran over the trigger and kill gates and its spine crossed their spines.
Out's row lines now run near the top of the devices with one riser a cell, and its spines run down
both outer sides of the array, so out crosses no trigger or kill wire. The couplings are now 0.25 and
0.29 fF.

**Lines kicking vsw.** The trigger and kill lines of four arrays also couple about 55 fF into vsw,
which only the 0.1 uA trickle restores. Each trigger stepped vsw by about 8 mV for microseconds, and
the rest leak of every cell followed it, so the code-0 excursion stayed near 1 mV at ff_cold. vsw's
MIM capacitance was doubled to 28 pF. The quiet row is still missed (0.27 to 0.98 mV against
0.25 mV), see the open list.

**Output capacitance.** Out carries about 270 fF of wire and 83 fF of junction in each array, so about
1.5 pF with the top-level wire, against the 1 pF output-pole budget. At ss_hot the full-scale pulse
no longer settles inside its window: the share of the unit current at the top of the pulse is 84 to
90% against 95%, and out takes 54 to 62 ps to fall to half after the kill gate against 50 ps. The
far-end peak is still 66 to 76 mV, well above the 50 mV limit.

**X swing of 0.353 V at ss_hot and 1.98 V with the array extracted.** With vsw from the replica, the X
swing is the output device's Vgs at the unit current less its Vgs at the trickle. At 125 C the
trickle's part is about 0.29 V, and the 2 um output device added its overdrive at 49 uA. Two changes
were simulated with the pulse testbench at ss_hot on the extracted array (`signoff sim ... pulse
--corner ss_hot --at vdd=1.62,1.98`):

| Attempt | Change | X swing | Other rows moved |
|---|---|---|---|
| 1 | trickle I_u/288 (four series PMOS, not five) | 0.337 V at 1.62 V, 0.345 V at 1.98 V | falling 2.03 mV at 1.98 V, over its 2 mV; quiet up 6% |
| 2 | output device and its replica 2.0 to 2.6 um | 0.322 V at 1.62 V, 0.328 V at 1.98 V | cascode margin 68 to 89 mV, share 85.2 to 86.8%, falling 1.92 mV, turn-off up 2 ps |

Attempt 1 only traded one row for another, since the falling-edge burst is the rest leak kicked. The
second lowers the overdrive at the unit current and was kept, with the kill device (3 um) still the
wider of the two for the turn-off.

## Crossings of the specification's ranges

The pulse, bias and delay testbenches were run once, outside CI, at crossings of the specification's
ranges, each from a throwaway configuration that listed the crossings as its corners: ff at 125 C and
1.62 V with res and cap low, ss at 125 C and 1.98 V with res and cap high, ss_cold with res and cap low,
ff_cold with res and cap high, and sf and fs at 1.8 V and 27 C. They ran on the schematic, with the
repaired cell and bias, before the array was drawn into the generator. The bias and cell figures below
came with the first-cut front end, and the pulse and delay figures with the kill timer.

| Crossing | X margin (mV) | Rest leak (%) | X swing (V) | Share (%) | Cascode margin (mV) | Quiet (mV) |
|---|---|---|---|---|---|---|
| ff, 125 C, 1.62 V, res and cap low | 218 | 0.43 | 0.328 | 96.5 | 158 | 0.069 |
| ss, 125 C, 1.98 V, res and cap high | 456 | 0.35 | 0.342 | 99.3 | 379 | 0.137 |
| ss_cold, res and cap low | 243 | 0.22 | 0.259 | 102.8 | 204 | 0.076 |
| ff_cold, res and cap high | 715 | 0.32 | 0.261 | 120.9 | 602 | 0.140 |
| sf, 1.8 V, 27 C | 464 | 0.36 | 0.292 | 112.7 | 380 | 0.101 |
| fs, 1.8 V, 27 C | 377 | 0.29 | 0.282 | 98.7 | 318 | 0.102 |

| Crossing | Interval (ps) | FWHM (ps) | Peak (mV) | Window (ps) | Tap delay (ps) |
|---|---|---|---|---|---|
| ff, 125 C, 1.62 V, res and cap low | 151.9 | 114.5 | 50.9 | 101.4 | 152.4 to 153.5 |
| ss, 125 C, 1.98 V, res and cap high | 192.7 | 110.8 | 63.0 | 106.5 | 148.3 to 149.3 |
| ss_cold, res and cap low | 148.9 | 109.4 | 52.9 | 100.0 | 222.6 to 223.6 |
| ff_cold, res and cap high | 202.7 | 77.0 | 51.6 | 95.7 | 107.1 to 108.4 |
| sf, 1.8 V, 27 C | 176.3 | 102.4 | 57.7 | 109.6 | 151.5 to 153.0 |
| fs, 1.8 V, 27 C | 134.9 | 73.1 | 39.9 | 66.2 | 145.4 to 146.3 |

The peak and window figures of the second table came with the cell's vsw still fixed against vss, so
the X swing was 0.45 to 0.76 V there. They are a record of the timer, not of the finished cell. On the
schematic with both repairs no crossing missed a row. The thinnest figure was the share at ff, 125 C
and 1.62 V (96.5%), which became the row share_ff_hot, with bias_headroom_ff_hot beside it. ss at 125 C
and 1.98 V is the ss_hot corner at its upper supply end, which every pulse and bias row already runs.

**The crossings again on the extracted array.** The same throwaway configuration, with tc_array given its
layout, ran the pulse, bias and delay testbenches once more on commit b47090c (the output device at
2.6 um and the bit tracks parted from vbn), each at the crossing's own supply:

| Crossing | Peak (mV) | FWHM (ps) | X swing (V) | Interval (ps) | Window (ps) | Turn-off (ps) | Share (%) | Cascode margin (mV) | Quiet (mV) | Falling (mV) |
|---|---|---|---|---|---|---|---|---|---|---|
| ff, 125 C, 1.62 V, res and cap low | 61.1 | 151.4 | 0.315 | 140.6 | 113.2 | 52.8 | 85.1 | 177.5 | 0.56 | 1.47 |
| ss_cold, res and cap low | 61.8 | 182.4 | 0.246 | 162.4 | 143.4 | 54.8 | 91.6 | 221.2 | 0.20 | 0.96 |
| ff_cold, res and cap high | 75.5 | 198.1 | 0.238 | 189.8 | 176.1 | 37.7 | 98.9 | 652.5 | 1.00 | 1.61 |
| sf, 1.8 V, 27 C | 74.7 | 184.4 | 0.272 | 173.0 | 158.5 | 45.3 | 100.9 | 415.5 | 0.75 | 1.30 |
| fs, 1.8 V, 27 C | 60.4 | 137.2 | 0.272 | 128.7 | 100.9 | 50.7 | 81.8 | 336.6 | 0.61 | 1.72 |

| Crossing | X margin (mV) | Rest leak (%) | Tail past Vdsat (mV) | Cascode past Vdsat (mV) | Tap delay (ps) | Ordered |
|---|---|---|---|---|---|---|
| ff, 125 C, 1.62 V, res and cap low | 231.7 | 0.44 | 53.0 | 178.6 | 152.2 to 153.3 | yes |
| ss_cold, res and cap low | 258.4 | 0.23 | 21.2 | 237.3 | 221.7 to 222.7 | yes |
| ff_cold, res and cap high | 728.5 | 0.33 | 77.2 | 651.3 | 106.8 to 108.1 | yes |
| sf, 1.8 V, 27 C | 478.5 | 0.37 | 52.9 | 425.6 | 151.1 to 152.6 | yes |
| fs, 1.8 V, 27 C | 391.8 | 0.29 | 44.5 | 347.3 | 145.0 to 146.0 | yes |

Every row of the specification that these benches show holds at every crossing: the full-scale peak
is 60.4 mV or more and the FWHM 198 ps or less. Of the rows of our own, the share, turn-off and quiet
rows miss at most crossings, as they do at the locked corners, from the same output pole and line kick
(the attempts below). The worst share is 81.8% at fs, below the locked corners' worst. The fs and sf
crossings change the process, which a row's `at` can not (it sets vdd, temp or a deck parameter), so
they stay a record here; the ff crossing at 125 C and 1.62 V is held by the rows share_ff_hot and
bias_headroom_ff_hot in CI.

## Attempts on the rows still open

Each attempt below was a `signoff sim` of the pulse testbench on the extracted array, at the corners
named. The best figure of each row stands on the open list.

| Row | Attempt | Change | Figure |
|---|---|---|---|
| quiet (0.25 mV) | 1 | array as first drawn into the generator | 1.7 to 3.3 mV at tt |
| | 2 | out rerouted clear of the trigger and kill lines, faster line drivers | 0.27 mV at ss_hot, 0.93 to 1.09 mV at ff_cold |
| | 3 | vsw capacitance doubled to 28 pF | 0.27 mV at ss_hot, 0.66 to 0.98 mV at ff_cold |
| share (95%) | 1 | faster line drivers, 2 um NAND pull-downs | 86.6% at ss_hot and 1.62 V |
| | 2 | 1.5 um trigger PMOS and kill NAND PMOS | 87.7% at ss_hot and 1.62 V |
| | 3 | kill NAND PMOS back to 0.42 um | 84.1% at ss_hot and 1.62 V |
| turnoff (50 ps) | 1 | faster line drivers, 2 um NAND pull-downs | 60.6 ps at ss_hot and 1.62 V |
| | 2 | 1.5 um trigger PMOS and kill NAND PMOS | 61.0 ps at ss_hot and 1.62 V |
| | 3 | kill NAND PMOS back to 0.42 um | 61.7 ps at ss_hot and 1.62 V |
| falling (2 mV) | 1 | faster line drivers, kill-gate pull-down 0.42/1 | 7.8 mV at ff_cold and 1.98 V |
| | 2 | 1.5 um trigger PMOS and kill NAND PMOS | 3.4 mV at ff_cold, 2.2 mV at ss_hot |
| | 3 | kill NAND PMOS back to 0.42 um | 1.3 to 1.9 mV at ff_cold, 2.06 mV at ss_hot and 1.98 V |

The share and turn-off rows are held by the output pole rather than by the cell. Out carries about
1.5 pF with the drawn arrays, so the next step is a placement with the output drains gathered in
fewer places and a shorter out, not another resize of the cell. The quiet row is held by the lines'
kick into vsw, which a vsw line shielded from the trigger and kill risers inside the array would cut.

**Linearity with the extracted array: bit lines beside vbn.** The amp testbench with the extracted
array gave 2.05 to 3.38% FS against the 2% limit (ff_cold worst, tt 2.79%), while the schematic gave
0.36% at tt (`signoff sim ... amp --corner tt --schematic`, this round). Superposition failed: at tt
code 15 plus code 16 made 34.3 mV, but code 31 made 36.3 mV, and code 32 fell 2 mV below the line.
The errors followed the bits that changed before each trigger, not the bits that were set. The
extraction showed why: the b0 track ran the whole 2 mm of the array's rows 0.2 um from the vbn track,
198 fF between them (b3 added 22 fF). vbn sits behind the bias's 1 kohm filter and 27 pF, so a code
change kicked every tail by several mV for about 30 ns, and each code carried the kick of the change
before it. A vss track now parts the bit tracks from vbn (b0 to vbn 1.2 fF), and a vss spine parts
the b3 spine from the vbn spine in the channel (22 fF before). The amp testbench then gave 0.79% FS at
tt on the extracted array, with the full-scale peak at 68.3 mV.

**Peak read between the simulator's steps.** With the 2.6 um output device, the amp testbench gave
1.63% FS at tt but 0.23 to 0.66% FS in the six mismatch samples. Code 47 alone was 1.2 mV low. Its far-end
peak fell 843 ps after the trigger, where the other codes peaked at 828 ps. The simulator stepped
about 32 ps across the top of the 180 ps pulse, and the lowest point alone reads up to 2% low,
depending on where the steps fall. The amp post script now takes each code's peak at the vertex of
the parabola through the lowest point and its two neighbours (`refined_peak` in
scripts/pulse_measure.py, with unit tests on a pulse whose top falls between two steps). From the
same waveforms it gives 0.26% FS at tt, 0.20 to 0.35% FS over the six samples and 0.14% FS at ff_cold.

## Model, counter and flow

**Far-end peaks read high with the default step.** The model bench compares the model with the whole
generator at the amp testbench's eight codes, and at tt the first comparison missed by 4.5% FS at code
63. The group runs behind the model had stepped finely by chance, since their three unloaded front
ends switched fast during each pulse, while the whole generator stepped about 30 ps across each pulse.
The amp testbench at tt, run again with other step controls (throwaway copies of the deck, extracted
array), gave these code-63 peaks:

| Step control | Code-63 peak (mV) | Linearity (% FS) | Steps written |
|---|---|---|---|
| 100 ps ceiling, trtol 7 (the testbench as it was) | 71.04 | 0.26 | 1,140 |
| 40 ps ceiling | 71.08 | 0.25 | 1,407 |
| 20 ps ceiling | 68.61 | 0.21 | 2,247 |
| trtol 2 | 67.43 | 0.18 | 2,138 |
| 10 ps ceiling, 2 ps step | 67.53 | 0.16 | 4,254 |
| trtol 2 from each rising trigger edge to 1.35 ns after it | 67.41 | 0.20 | 1,629 |

The default truncation-error tolerance read every peak about 5% high, and the linearity a little
worse than it is. trtol 2 only across each rising edge and its pulse (ngspice `stop`, `option trtol`,
`resume`) agrees with the 10 ps ceiling to 0.2% at 38% of its cost. A stop on an exact time
(`stop when time = T`) was missed once at ff_cold, and the run then started over from time 0, so each
window now opens and closes at the first step past its stop time, with only one stop set at a time.
Opening the window 150 ps after the trigger edge rather than 150 ps before it moved no peak by more
than 0.07 mV at tt. A window from 150 to 750 ps gave 67.62 mV at code 63 and a window from 600 ps to
1.35 ns gave 68.00 mV, so the step matters where the front end's edges and the cells' switching set
each pulse's charge, not where the pulse travels down the line. trtol 3 over the whole window gave
67.75 mV.

The clean-clone `.ci/run` of commit c3f651d ran the amp testbench with such windows (150 ps to 1.35 ns)
and gave these amp figures: full-scale peak 64.8 mV at ff_cold (69.4 mV with the default step),
linearity 0.21% FS at tt, 0.37% FS over the mismatch samples, correlation 0.966 at ff_cold. The whole
run took 193.8 CPU minutes, over the 180 that CI allows, and the amp testbench's ten runs took about
56 of them. The amp testbench therefore keeps the default step, and its full-scale peak reads about 5%
high. Its linearity is a ratio and reads a little worse with the default step, and the pulse testbench
(20 ps step ceiling) and the model bench's whole-generator run (tight windows) both read the full-scale
peak well above 50 mV at every corner. The model bench splices the windows
(benches/model/windows.ctl, 150 ps to 1.15 ns, which covers the cells' switching at the slow corners
too) into its own copy of the amp testbench and into its group run. The main and amp testbenches step
at most 400 ps across their idle stretches (100 ps before), which left every main figure at tt as it
was (supply 29.608 mW, four pulses, no code-bit error) and moved no amp peak by more than 0.08 mV.

**Idle arrays as a capacitor.** The group run fires tap 1 alone and loads out with the other three
arrays as a capacitor, whose value a small-signal run of one idle array gives (366 fF at tt). With the
three arrays drawn in their place, code 32 peaked at 34.55 mV against 34.88 mV, so the capacitor stands
in to 1%, at a third of the run's cost. The front ends of taps 2 to 4, which the first group run kept as
the line's loads, switched fast unloaded lines through every pulse. Without them the run took 65 s
instead of 84 s at tt, and no group weight moved by more than 0.6%.

**Model against the whole generator.** The whole generator reads a little lower than the model, most
at ff_cold (2.49% FS at codes 47 and 63 in a `signoff sim` before the last two changes above, against
0.8 to 1.5% at the other corners). Part of it is the other taps' trigger and kill lines, which fire at
code 0 during tap 1's pulse and lift out by up to about 1 mV at ff_cold (the quiet row). The group run
sees only tap 1's own lines, and the model has no term for the other taps' kick.

**Model parameters at the trigger rate of the datasheet.** The group run fired its seven slots 5 ns
apart, high for 2.5 ns, which is twice the fastest trigger that the datasheet allows. At that rate every
pulse at ff_cold reads 1 to 1.4 mV higher than the same code fired at 100 MHz or from rest, and the
group weights and the unit pulse carried that excess into the model. The comparison fired the amp
testbench's codes at the same spacing, read the same excess and agreed (1.34% FS), so the error did
not show. The comparison now fires code 63 from rest, then codes 32 and 4 at 100 MHz and 50% duty.
With the old group run, `signoff sim` of the model bench at ff_cold read the model 3.88% FS high at
code 63 (68.39 against 65.84 mV), 2.54% at code 32 and 0.55% at code 4, against the 3% limit. The
group run now fires its slots 10 ns apart at 50% duty, and the same run read the model's code-63 peak
at 67.03 mV and its worst error at 1.82% FS (code 63), with 1.79% at code 32 and 0.31% at code 4.
At 100 MHz the single cell's group reads 0.94 of a unit at tt, as it did before the 5 ns slots, so the
group weights row reads 5.99% at tt (limit 10%) where it read 0.63% at the 5 ns slots.

**Code-independent kick.** In the group run, the single cell's charge came out at 0.83 of a unit,
because the lines' own kick into out (about -10 uA for 60 ps at the trigger edge, and a slow tail)
is the same whatever the code and weighs most on the smallest group. The run now fires code 0 first,
and each group's current and far-end pulse are taken less that slot's. The single cell is then 0.94 of
a unit.

**Icarus and the model.** vvp 13 crashed with a segmentation fault when an automatic task read a
string with $fscanf, so the model's parameter reader is a static task. The far-end loop first stepped
every picosecond for the whole run, which made the counter testbench around the model take minutes;
it now steps only while a pulse is in flight.

**Ripple stages in the flow.** With each ripple stage declared as a generated clock on its flop's
output, the flow's clock-tree step crashed. The flow's constraints create those clocks only once the
tree is built (flow/post_cts.tcl), and the sta testbench declares them from the start. Its ss_hot
corner is timed at ss_n40C_1v60, which gives 0.145 ns less setup slack than ss_100C_1v60 at that
corner's ring period.

## Two supply domains and the package

Until this round every generator testbench fed the generator from one ideal vdd, and the far-end load
returned to the same node. The generator now has two domains. vdd and vss carry the tails, cascodes,
dump and kill drains, the termination and the tail bias (vbn, vcn). vddd and vssd carry the delay line,
the tap front ends, every cell's NAND2s and kill inverter, and the switching bias: vsn sits on vssd,
vsp on vddd, and vsw's replica dump gate, trickle and capacitors on vddd, so that vsw follows the cells'
dump gates in level and droop. The NMOS of the NAND2s and the kill inverter take their sources from
vssd, and now their body too, in a deep n-well (below). Every generator testbench,
and the delay and ring testbenches, now feeds the chip through the package model of benches/board.inc:
two pins of 1 nH and 0.2 ohm for each of vdd, vss, vddd and vssd, from board sources decoupled by
100 nF, with the far-end load and the line returned on the board side.

**The package rang through every slot.** With a first guess of 400 pF of short-channel MOS capacitance
on vddd and 200 pF on vdd, the pulse testbench read 10.2 mV at code 0 at tt (schematic array), and on-chip
vdd rang at about 450 MHz through the amp testbench's 5 ns slots, 15 mV peak to peak. A loop of 1 nH and
0.2 ohm decays with a time constant 2L/R of 10 ns whatever the capacitor, so more capacitance alone
cannot help. The kit's MOS models give a MOS capacitor no channel resistance (under 5 ps of RC even at
L = 20 um), so a long-channel share does not damp anything in simulation either. tc_decap now pairs
each fast capacitor with a second one behind a res_generic_po resistor near the loop's characteristic
impedance: 300 pF fast and 300 pF through 1 ohm on vddd, 160 pF fast and 320 pF through 2.5 ohm on vdd.
vddd's droop at a full-scale trigger fell from 10.9 mV to 4.9 to 7.5 mV and vdd's excursion from 13.1 mV
to 5.0 to 7.4 mV over the corners (pulse testbench, schematic array), and both settle within a trigger
period.

**Line charge returned through the analog ground.** About 1 pC a trigger still crossed from vddd into
vss at code 0, through the NAND NMOS bodies on vss. On the schematic array a damped capacitor of 600 pF
through 0.5 ohm from vddd to vss gives that charge a path back to its source on the chip, and took the
code-0 excursion at tt from 1.86 mV to 0.84 mV (0.37 mV on ideal supplies). The extraction showed a far
larger path. The guards beside the trigger and kill lines were vss and vdd, so each line had 245 fF to
vss and 113 fF to vdd, and every edge's charge for about 2.9 pF of line returned through the output's
reference. The guards are now vddd and vssd in every row and in the channel. Each line now has 4 fF to
vdd and about 130 fF to vss, mostly the substrate under the met3 line. At ff_cold and 1.98 V with the
extracted array, quiet fell from 4.76 mV to 1.67 mV and the falling-edge excursion from 5.37 to 2.62 mV.

An n-well on vddd under both lines then moved another 57 fF of trig's and 49 fF of kill's capacitance
from vss to vddd, and a vssd track beside b0 with a vddd track beside b5, and a well on vssd under the
bit tracks, took the bit lines' capacitance to vss from 225 to 8 fF (b0) and from 313 to 59 fF (b5).
The bit lines had rung the package at every code change, 2 to 4 mV on vdd for about 2 ns. The vss track
beside vbn stays, so vbn keeps no coupling to a switching rail.

**Switching NMOS in a deep n-well.** With the package, on the extracted array at tt, the amp testbench's
correlation was 0.891 with the guards and the well under the lines, and 0.916 with the bit shields too,
against the specification's 0.95. Each trigger still moved the analog domain against the board, through
the NAND2 and kill-inverter NMOS bodies on vss and the lines' remaining capacitance to the substrate.
Moving both to vssd by hand in the extracted netlist gave 0.953 with the bodies alone and 0.971 with the
line capacitance as well, so the drawing now puts the five switching NMOS of every cell in a p-well on
vssd over a deep n-well. Its n-well ring on vddd holds the cell's PMOS and merges with the well under
the trigger and kill lines. The tail's dummy poly now ties on li to its own vss contacts, so no vss riser
crosses the lines, and the three bias risers cross them side by side, so the line well parts once a cell.
Per array, trig to vss fell from 59.8 to 16.0 fF, kill from 69.5 to 22.2 fF and b5 from 59.2 to 43.3 fF.
Magic sends about 28% of a metal line's edge capacitance to the global substrate even 5 um inside a
well, which sets the floor. The deep n-well and its ring add 0.15 um to the cell's width (60,311 um2 in
all), and the ring's rules (0.4 um outside and 1.03 um inside the deep n-well's edge, 4.5 um to any
other n-well) are checked by the drawing script. vddd to vss grew from 1.98 to 2.88 pF an array. With the
package the amp testbench then read a correlation of 0.969 at tt and 0.971 at ff_cold.

**Code changes moved the whole chip.** The pulse testbench's code change, 1.5 ns before its code-0
trigger, moved every on-chip supply against the board by about 14 mV at tt and 1.98 V, and far-end
excursions of 12 mV, because the bit lines (up to about 1 pF each) were charged straight from the code
pins and their charge returned through the package's supply pins. The main testbench's single-bit
pulses read bit 0 and bit 1 at 0.56 to 0.89 of their weight for the same reason. Every tap now buffers
its six code bits on the chip (tc_codebuf, two inverters on vddd and vssd), so a pin sees about 5 fF and
the line charge stays on the chip. A code source referenced to the chip's vssd, standing in for the
buffer, took the code-0 excursion at tt and 1.98 V from 1.06 to 0.74 mV, against 0.73 mV with the pins
shorted. The buffer's first driver, 4 and 2 um, left b5 short of its level 1.5 ns after a change, and
the group run read group 5 at 34.5 units against 32. With 12 and 6 um every group weight lies within
0.63% of its binary weight at tt, closer than with the pins driven through 1 kohm (5.7%), which had never
quite settled either.

**The cross capacitor stays.** With the deep n-well and the buffers in, removing the damped capacitor
from vddd to vss raised the code-0 excursion at tt to 2.6 to 3.5 mV and vdd's excursion to 6 to 8 mV.
Moving the vddd decoupling's NMOS into a deep n-well as well, so that nothing but the wells ties the two
domains on the chip, made it 9.4 mV, with 19 mV on vdd. The lines' last 16 to 22 fF to the substrate and
the wells' junctions then find their way back to vddd and vssd only through the package. The 600 pF
through 0.5 ohm gives that charge a return on the chip, and the vddd decoupling keeps its body on vss.

**What the package adds to quiet.** With the pins shorted the code-0 excursion at 1.98 V reads 0.545,
0.510, 0.603 and 0.721 mV at ss_cold, ss_hot, tt and ff_cold, and with the package 0.752, 0.706, 0.741
and 0.747 mV (clean-clone run of 1f7cbae, and `signoff sim` with package = 0 at ss_cold and ss_hot).
The package therefore adds 0.21 mV at ss_cold, 0.20 at ss_hot and 0.14 at tt, over the 0.1 mV that it
may add, and 0.03 mV at ff_cold, the one corner where the two had been compared before. At ss_cold the
largest excursion with the package is a dip 0.16 ns after the code-0 trigger's rising edge, when the
trigger lines' drivers draw their edge current from vddd, while with the pins shorted the largest comes
0.6 ns after the falling edge (the pulse testbench's quiet_min at 5.71 ns against 7.74 ns). No repair
has been tried, and it stands on the open list (package_quiet).

**Package in every testbench.** Every generator testbench, and the delay and ring testbenches, now run
with the package (deck parameter package = 1 by default), and the rows read it. The quiet row now reads
the package, and quiet_ideal reads the same figure with the pins shorted at tt and ff_cold, 1.98 V,
where quiet is largest.

## Far-end readings against a converged step

The amp testbench tightens the step across each pulse itself (trtol 0.25 from 150 ps to 1.45 ns after
each rising trigger edge, the windows that the model bench used to splice in), and the model bench runs
it at three of its codes. With the package in the testbench, the trtol 2 windows read the far-end peaks
4 to 8% high against a copy with a 2 ps step ceiling, and tighter windows show why.

| Window trtol | Code 4 | Code 8 | Code 15 | Code 16 | Code 32 | Code 63 | Code 31 | Code 47 | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|
| 2 | +7.97% | +5.25% | +6.01% | +4.59% | +4.71% | +3.70% | +4.52% | +3.89% | 256 |
| 1 | +3.65% | +2.34% | +2.98% | +1.21% | +1.20% | +1.37% | +2.04% | +1.68% | 268 |
| 0.5 | +0.31% | +0.57% | +1.08% | +0.45% | +0.07% | +0.29% | +0.31% | +0.08% | 297 |
| 0.25 | +0.21% | +0.41% | +0.27% | +0.24% | -0.08% | -0.17% | +0.06% | -0.08% | 329 |

These are `signoff sim` runs of the amp testbench at tt with the package and the schematic array, each
peak against the same deck with `.tran 1p 41n 0 2p` (20,730 steps, 1061 s). The reference read the
code-63 peak at 72.30 mV, the linearity at 0.35% FS and the correlation at 0.970. The far-end pulse
carries a wiggle of about 50 ps on its top from the lumped line, and its first dip is the peak, so
10 ps steps there read it high. The amp testbench and the model's group run now use trtol 0.25.

**On the extracted array.** The same comparison was run on the extracted array with the package, the
deep n-well and the code buffers at tt and ff_cold. The reference is the amp testbench's deck from
signoff's run folder with `.tran 1p 31n 0 2p` and no windows, cut after the first six codes and run
with ngspice directly (2,476 and 2,453 s of CPU), because signoff stops the amp bench at 40 minutes. The
peaks against it are those of the clean-clone run of 08fd6e0, whose circuit is the present one.

| Corner | Code 4 | Code 8 | Code 15 | Code 16 | Code 32 | Code 63 | Reference at code 63 |
|---|---|---|---|---|---|---|---|
| tt | -0.21% | +0.12% | -0.12% | -0.05% | -0.09% | -0.08% | 69.31 mV |
| ff_cold | -1.10% | -0.48% | -0.32% | -0.22% | -0.18% | -0.18% | 67.61 mV |

At tt every peak lies within 0.21%. At ff_cold every peak from code 15 up lies within 0.32%, code 8
within 0.48%, but code 4 reads 1.10% low (4.244 against 4.292 mV, 0.07% of full scale), and the
linearity over these six codes 0.743% FS against the reference's 0.725% FS. The error is the same 0.04 to 0.06 mV at every
code, which points at the far end's own level rather than at the pulse. Three runs at ff_cold tested
that, each against the same reference:

1. Windows opened at the trigger source's edge instead of 150 ps after it, in case the fast corner's
   front end switched before the window: code 4 read -1.25% (31 ns, 815 s of CPU). Not the cause.
2. trtol 0.1 in place of 0.25 in the windows: code 4 read -0.85% and code 8 -0.43% (11 ns, 429 s).
   The step is a small part of it.
3. reltol 1e-4 in place of the project's 1e-3, windows unchanged: code 4 read +0.08% and code 8
   +0.04% (11 ns in 684 s of CPU, where the CI run's amp testbench at ff_cold spends about 230 s on
   the same span).

The cause is the tolerance. ngspice holds each node to reltol times its own voltage, and the far end
sits at 1.98 V at ff_cold, so its Newton and truncation tolerance is about 2 mV against a code-4 pulse
of 4.3 mV. Tightening reltol in every run would about triple the CPU of the generator testbenches and
break the CI budget, so the amp testbench keeps reltol 1e-3 and code 4 at ff_cold stays on the open
list (reading_step_extracted) with this figure. Codes 31 and 47 were not run with the 2 ps ceiling.

The windows now close 1.45 ns after each rising edge, not 1.15 ns. At ss_hot and ss_cold the far-end
peak comes 1.15 to 1.17 ns after the trigger source's edge and the pulse ends about 1.4 ns after it,
so the old windows closed on the peak itself.

**Supply ringing set the step, and the first comparison read nothing.** The first package decoupling
rang at about 450 MHz through every 5 ns slot, and the deck settled into either of two states, ringing
or quiet, depending on the step control. No step control came within 0.5% until the damping resistors
of tc_decap were in.

## Main testbench schedule

The main testbench went back to a 100 MHz trigger at 50% duty for all twelve triggers. In 5 ns slots
each code change came 1.5 ns before its trigger, and with the package a code change rang vdd by 2 to
4 mV for about 2 ns, so the single-bit pulses, less the code-0 pulse, read bit 0 at 0.3 to 0.6 of its
weight. The bits were then moved to just after the falling edge of the slot before, and the far-end
waveform of `make run` showed a pulse of 10 to 30 mV at every code change: the taps' trigger lines fall
up to about 1 ns after trig, and a bit that rises while its tap's line is high fires its cells. Each
bit then changed from 1.7 to 1.9 ns after the falling edge, 3 ns before its own trigger.

With the code buffers the twelve 10 ns slots cost more than the walk needs, so slots 0 to 10 are now
6 ns apart and high for 2.5 ns, and slot 11 alone is one period of 100 MHz at 50% duty, for the supply
power and the falling-edge excursion (77 ns in place of 121 ns). Each bit changes from 1.6 to 1.8 ns
after the falling edge and 1.7 ns before its trigger, inside the code-change window. With the package
neither schedule holds bit 0. At tt the 6 ns slots read bit 0 at 1.37 to 1.57 of its weight and the
10 ns slots at 0.13 to 0.43, with bits 1 to 5 within 8% in the first and 40% in the second
(`signoff sim` of both decks at tt, extracted array). Bit 0's pulse is about 1.1 mV, and the
code-independent response of a slot that follows a pulse and a code change differs from the first
slot's by up to about 0.5 mV either way, depending on where the package's ringing stands at the trigger.

**Code bits on the package.** The far-end waveform of the clean-clone run of 08fd6e0 (main testbench,
tt) shows where that difference comes from. Over the 300 ps ahead of each trigger the far end still
falls at 0.71 to 0.83 mV/ns after a single tap at 63, at 0.53 mV/ns after bit 4 and at 1.38 mV/ns after
bit 5, but at under 0.17 mV/ns after a code-0 trigger or bits 0 to 3. A pulse's aftermath (its
falling-edge excursion and vdd ringing at about 850 MHz, ±0.6 mV on chip 3 ns after the falling edge)
grows with the pulse, and the walk went up from bit 0, so bit 0's 1.1 mV pulse came right after the
full-scale pulse of tap 4 and read 1.37 to 1.57 of its weight. The walk now goes down from bit 5, so
each bit follows one at most twice its size and bit 0 follows bit 1. `signoff sim` of the main testbench then
read bit 0 at 1.08 to 1.15 of its weight at tt and at 0.97 to 1.16 over the four corners, every other
bit within 13%, and no bit error at any corner. The aftermath
itself is the falling and quiet rows' concern and is still open there.

**Falling edge.** The pulse testbench now fires its full-scale trigger first and its code-0 trigger
second, so that quiet is read after a full-scale pulse. Its falling-edge excursion reads 2.20 mV at
ff_cold and 1.98 V with the package pins shorted (1.92 mV at worst before, run of 5bdda7f), over the
row's 2 mV. What changed it was not isolated. It stands on the open list with the falling-edge repair
of the cell, which was not done this round.

## CI time

The clean-clone `.ci/run` of commit 9c5904c took 196.5 CPU minutes (71 min 19 s of wall time on 8 cores),
over the 180-minute budget; the run of 5bdda7f had taken 153.0. Three things raised it. The amp
testbench's trtol 0.25 windows cost about 30% more steps than the default step (329 s against 256 s at tt
on the schematic array). The decoupling networks and the two domains add nodes to every generator run,
and the extraction grew with the rails, guards and wells. The main testbench went back from 5 ns slots to
100 MHz for all twelve triggers, because a code change rings the supplies for about 2 ns.

The package then raised every generator run again, the amp testbench to about 540 s at tt on its own,
since the supplies move in every slot. Two savings were made. The bit-wiring fault (two code bits
swapped where a tap feeds its array) now fails a one-tap group run at tt (the groups bench, about 90 s
and row group_weights) instead of the model bench at all four corners, about 25 CPU minutes before the
package. The main testbench walks its code bits in 6 ns slots and simulates 77 ns instead of 121 ns.
The pulse testbench's package rows now read the corners' own runs, and two runs with the pins shorted
(quiet_ideal) take the place of the two with the package. A clean-clone run of commit 08fd6e0 was started with two
signoff jobs, while two reference runs for the step comparison held the other cores, and it had not
finished when this round ended. Its main and amp testbench figures are in the README. The new total is
not measured, and ci_time stayed on the open list.

**Measured with the package (commit 1f7cbae).** Two savings went in this round. The main testbench's
code walk goes down instead of up, which costs nothing, and the model bench fires three codes (4, 32 and
63) on the whole generator instead of six, 8.9 minutes a corner on average for the whole bench. The clean-clone
`.ci/run`, run with `JOBS=2` as on a 2-core machine, then took 267.2 CPU minutes and 2 h 21 min 44 s
of wall time, exit 0 (README). By the run folders' log times:

| Testbench | Runs | Minutes |
|---|---|---|
| amp | 10 | 100.7 |
| pulse | 17 | 51.0 |
| main | 4 | 38.9 |
| model | 4 | 35.7 |
| ring | 4 | 12.6 |
| planted faults (wall time of the check) | 5 | 12.8 |
| groups, delay, bias, sta and the tc_array configuration | | about 10 |

Four runs at once cost more CPU than two. The amp testbench at tt took 386 s in this run, and 673 s in
the partial run of 08fd6e0, which had four ngspice jobs on the machine. Each whole-generator run holds
about 4.8 GB and they share the 32 MB cache and the memory bus. A step costs about 0.2 s of CPU with the
four extracted arrays, since each array's extraction holds 1,472 transistor instances, one for every
drawn finger, where LVS matches 945 once parallel fingers are merged.

**Merged fingers and two jobs (commit 4fee42f).** Three changes brought the run under the budget.
1. signoff simulates tc_array from `build/extracted/tc_array_merged.spice`, which
   `layout/merge_fingers.py` writes from Magic's extraction (`make extracted`). Fingers with the same
   model, width, length and four nets become one instance with m and mult set to their count and the
   junction areas and perimeters shared out evenly, and the 23 dummies with every terminal on one net
   are dropped. That leaves the 945 instances that LVS matches, every capacitor stays, and a run holds
   about 3.3 GB instead of 4.9 GB. The amp testbench at tt (`signoff sim`) read a 69.268 mV full-scale
   peak, where Magic's own netlist gave 69.26 mV in the clean-clone run of 08fd6e0, whose circuit is
   the same (0.08% under the 69.31 mV reference in the step comparison above). mult scales the kit's mismatch terms as for one wide
   device, so a merged finger reads mismatch about 20% pessimistic against separate fingers.
2. The Makefile gives signoff at most two jobs, because four at once cost about a fifth more CPU.
3. The amp testbench, the group run and the model bench's comparison stop 2.4 ns after their last
   rising edge, since nothing after the last pulse is read. The amp testbench at tt read every figure
   to the last digit as before.

The clean-clone `.ci/run` of commit 4fee42f then took 148.4 CPU minutes and 1 h 18 min 33 s of wall
time, exit 0 (README). By the run folders' file times the amp testbench took 58.5 minutes, main 26.9,
pulse 23.0 and the model bench 16.6, and the planted faults 5.8 minutes of wall time.

Not tried: amp windows that close 0.1 ns after each pulse ends rather than at a fixed 1.45 ns (12% fewer
steps at tt and 21% at ff_cold by the waveforms of 1f7cbae, none at the slow corners), and fewer pulse
testbench runs. `option bypass=1` in the amp testbench at tt saved only 8% of the CPU and moved the
correlation from 0.971 to 0.939, so it is not used.

## Layout history of tc_array

The drawn array went through several routings before the present one. The tables below keep the
extracted figures of each, so that a later drawing can be compared with them. "This drawing" in them is
the single-supply drawing of commit b47090c, which the clean-clone runs of 5bdda7f and eb03952 used;
the two-domain drawing that followed is described in "Two supply domains and the package" below.

The out spines once moved from the channel to the array's outer sides, which made it 10.6 um wider. The
drawing before that move, at commit 65d036f, was 255.0 by 208.6 um (53,183 um2, `make layout`), and
its spread was 0.93 ps at tt, 1.62 ps at ss_cold and 0.49 ps at ff_cold. That spread comes from
`signoff run COPY --only pex,spec` on a copy of that commit under /tmp, and the copy's DRC and LVS were
not run.

### Out against the trigger and kill lines

The trigger and kill lines swing rail to rail in every tap at every code, so whatever they couple into
out reaches the far end even at code 0. Each row's out line used to run over the trigger and kill gates
at the bottom of the row, and out's spine in the channel crossed every row's trigger and kill crossing
while every row's out line crossed the trigger and kill spines. The present routing keeps out clear of
all of them, as the README's Layout section describes. The figures below are sums of the extracted capacitors between each
pair, from `signoff extract signoff/tc_array.toml` and then `python3 layout/net_caps.py`.

| Net or pair | Out in the channel, 65d036f (fF) | Out routed clear, f1d02c3 (fF) | This drawing (fF) |
|---|---|---|---|
| out to trig | 3.73 | 0.25 | 0.32 |
| out to kill | 4.33 | 0.29 | 0.33 |
| out to vsw | 5.36 | 4.46 | 4.34 |
| out, wire in all | 249.2 | 271.5 | 267.1 |
| trig, wire in all | 487.4 | 477.8 | 476.6 |
| kill, wire in all | 494.0 | 483.9 | 481.3 |
| trig to kill | 13.57 | 13.50 | 13.95 |
| trig to vsw | 8.06 | 7.98 | 7.96 |
| kill to vsw | 5.70 | 5.63 | 5.63 |
| All nets (figure tc_array.wiring_fF) | 7,798 | 7,803 | 7,956 |

Most of what is left lies in the cells. Magic runs on a single labelled cell under /tmp put about
4 aF per cell on each pair, between the row's out line and the trigger and kill gates far below it, and
between out's riser and the upper of the two lines. With the line at mid-height of the devices, the
same runs gave 8 aF to trig and 17 aF to kill. Out's spines see the ends of the trigger and kill lines
at the cells' sides. Moving them from 1 um to 3 um from the cells took 0.20 fF off out to trig and
0.26 fF off out to kill, and from 3 um to 5 um another 0.06 and 0.08 fF, at 4 um of width each time.

Out grew by 22 fF. The met4 risers up to the raised line fringe onto vss, and raising the line from
0.75 to 0.92 of the row's height alone added 8 fF. One riser per cell, instead of one on each output
drain, saves about 5 fF. The figure tc_array.wiring_fF is taken from the reports of the two signoff
runs above.

The wiring capacitance is summed over every coupling of each net in the extracted netlist, by
`signoff extract signoff/tc_array.toml` and then
`python3 layout/net_caps.py build/extracted/tc_array.spice xunit0_x xunit0_tail xunit0_killg`.
The same script sums the junction capacitance of the drains and sources on each net from their extracted
areas and perimeters, at zero bias with the kit's tt coefficients, so it overstates the junction of a
biased node such as x. The settled sizes at commit 3df5a35 had the kill inverter's short pull-down,
and the long one since made the unit cell 1.7 um wider. Two earlier layouts are also given for
comparison: the first drawn, with out and the trigger and kill lines on met2 tracks, and the routing
of 3df5a35 at the earlier sizes (cascode 4 um and dump 2 um in one finger, kill 4 um in two fingers
with x outside, all NAND PMOS 0.42 um, the kill inverter's NMOS 1/0.15). The earlier sizes were
extracted against cells/tc_unit.spice of commit 2b205c5, named in a copy of the configuration.

| Net or pair | First layout, wire (fF) | Earlier sizes, wire (fF) | Settled sizes at 3df5a35, wire (fF) | f1d02c3, wire (fF) | This drawing, wire (fF) | Earlier sizes, junction (fF) | Settled sizes and f1d02c3, junction (fF) | This drawing, junction (fF) |
|---|---|---|---|---|---|---|---|---|
| out | 399 | 218 | 241 | 272 | 267 | 82 | 83 | 107 |
| trig | 439 | 456 | 475 | 478 | 477 | 0 | 0 | 0 |
| kill | 399 | 455 | 482 | 484 | 481 | 0 | 0 | 0 |
| x of unit 0 | not read | 6.5 | 6.7 | 6.8 | 6.7 | 7.7 | 6.7 | 7.0 |
| tail of unit 0 | not read | 5.0 | 6.5 | 6.5 | 6.5 | 14.0 | 15.3 | 15.3 |
| kill gate of unit 0 | not read | 8.1 | 7.8 | 7.7 | 7.7 | 1.8 | 1.4 | 2.5 |
| trig to kill | 26.0 | 14.6 | 14.5 | 13.5 | 14.0 | | | |
| trig to vsw | 6.2 | 6.8 | 8.1 | 8.0 | 8.0 | | | |
| kill to vsw | 21.5 | 4.2 | 5.7 | 5.6 | 5.6 | | | |
| All nets (figure tc_array.wiring_fF) | 6,256 | 6,732 | 7,567 | 7,803 | 7,956 | | | |

This drawing has the output device at 2.6 um (2.0 um before), which brings out's junction from 83 to
107 fF in each array, and the vss track and spine between the bit lines and vbn.

The junction on x fell by 1 fF, although the four devices on it now have 14 um of width against 12,
because each now puts x on one inner diffusion, where x was on an end diffusion before, or on both ends
of the kill device. The wire on trig and kill grew by about 5%, since the unit cell is 3.3 um wider and
each row about 27 um longer.

Out is still above the aim of about 150 fF per array. Its met4 lines grew with the rows, it now has a
spine on each side and a 5 um riser in every cell, and each cell has two output drains beside its x
contact. A shorter out needs a different placement pitch or output drains gathered in fewer places,
which is a change to the cell and the map, not to the routing.

The spread row runs on signoff's default extraction, which gives the wires capacitance and no
resistance, so each line is one node. For the rc probe, a copy of signoff/tc_array.toml under /tmp
with parasitics = "rc" in [library] and one corner was run with `signoff run COPY --only pex,spec`.
Its spec check fails only because one corner is not a corner set, and the spread is read from the
bench's log (build/signoff/COPY/spec/spread/CORNER/run.log). In that netlist signoff puts each net's
wire capacitance on four nodes of its resistor network, so about a quarter of the trigger line's wire
sits at one far node. Solving the resistor networks of the two rc netlists puts the farthest of those
nodes about 13 ohm from the port, against about 40 ohm before.

| rc probe | First layout | Earlier sizes | Settled sizes | This drawing |
|---|---|---|---|---|
| tt | 5.61 ps, late cells at the right-hand ends of three rows | 2.21 ps, latest at the left-hand end of the bottom row | 3.12 ps, in 596 s of the bench's 600 | 3.89 ps; the top row's cells are 2.7 to 4.0 ps behind the earliest, the latest at its right-hand end |
| ss_cold | not run | 2.49 ps, with patience = 2 in the copy, since the first run passed the bench's 10 minutes | not run | not run |
| ff_cold | not run | not run | not run | not run |

The rc probe of this drawing ran as `signoff sim COPY spread --corner tt` from such a copy. At the
present sizes it is above the 3 ps that the capacitance-only row allows, and it stands on the open
list. The latest cells sit in the top row, the farthest from the middle of the trigger and kill
spines, where the lines are driven; no repair has been tried.

The drawn trigger and kill lines each carry about 480 fF of wire. tc_tap no longer adds estimated wire
loads, since every testbench of the generator now simulates this extraction.
