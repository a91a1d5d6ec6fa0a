# Theta-Comb

Theta-Comb is a four-tap distributed pulse-waveform generator for the transmitter of an automotive
ultra-wideband ranging chip, on SKY130 at 1.8 V. A trigger edge runs down a current-starved delay line,
and each of the four taps fires one short current pulse into a shared, back-terminated 50 ohm output
when the edge reaches it. Each tap is a 6-bit array of 63 edge-combining current-steering cells, so its
code sets the pulse amplitude and leaves the bias alone. The transmitted waveform is the sum of the four
weighted, delayed basis pulses. For production test, ring_en closes the delay line into a ring
oscillator, and a small SystemVerilog counter measures its period against the tester's 100 MHz clock.

Every circuit is hand-written SPICE on the kit's nfet_01v8 and pfet_01v8. One tap's array is drawn by a
klayout.db script and signed off from its extraction, and the rest is simulated as schematics. The
generator's testbenches simulate Magic's extraction of the array with each device's parallel fingers
merged into one instance (`layout/merge_fingers.py`), 945 instances in place of 1,472. A
real-number SystemVerilog model of the generator (rtl/tc_model.sv) carries full code sweeps and
synthesized waveforms. The datasheet, for those who integrate the IP, is [doc/datasheet.md](doc/datasheet.md).

```
 trig ->[inverting input]->[head NAND]->[stage 1]-t1->[stage 2]-t2->[stage 3]-t3->[stage 4]-t4
                                 ^                    |            |            |            |
 ring_en ---------------->[closing NAND]<-[starved inverter]<------+------------+------------+
                                                      v            v            v            v
 code1..code4 (static) --------------------------->[tap 1]     [tap 2]      [tap 3]      [tap 4]
                     front end: trigger line driver, kill timer (vsn current into a MIM capacitor),
                                kill line driver
                     code buffers: six inverter pairs that drive the bit lines from vddd
                     array (drawn): 63 unit cells, each with a NAND2 (trigger, bit) on its dump gate
                                and a NAND2 (kill, bit) and inverter on its kill gate
 iref ->[bias]= vbn vcn vsn vsp, vsw from a replica of the cell at rest (decoupled) = every tap and stage
                                                      +------------+-----+------+------------+
                                          vdd -[50 ohm poly]-----------+ out -> 50 ohm line -> 50 ohm to vdd
 ring_out <-[buffer]<- t4          tc_ring_counter: ring_out, clk_ref -> count[9:0], done

 supplies: vdd/vss (tails, cascodes, dump and kill drains, termination, vbn and vcn)
           vddd/vssd (delay line, front ends, the cells' NAND2s and kill inverters, vsn, vsp, vsw)
           tc_decap: damped MOS decoupling on each domain and between them
```

## How a pulse is made

At rest each unit cell's cascoded tail current (47.6 uA, 3 mA over 63 cells) flows through a dump device
to vdd, and the output device, whose gate sits on vsw, carries a small fixed share of it. vsw comes from a
replica of a cell at rest: a dump replica at the unit current shares its source with a diode-connected
output replica fed about 1/300 of the unit current. The output device therefore leaks 0.2 to 0.45% of the
unit current at rest over process, supply and temperature, and the tail node x swings by the output
device's Vgs at the unit current less its Vgs at that trickle, about 0.3 V at every supply.

A rising edge on the tap's trigger line pulls the cell's dump gate low through its NAND2, x falls and the
current moves to the output. The tap's front end also starts a timer on the same edge: the vsn mirror
current discharges a small MIM capacitor, and a sense device turns the crossing into the kill line's
rising edge. In every cell whose bit is set, the kill line then drives the kill device's gate high
through a NAND2 and an inverter, and the kill device, wider than the output device, takes the current
away within a few tens of picoseconds. A cell whose bit is 0 keeps both gates still, so idle cells do not
disturb the output when the lines switch. On the falling trigger edge the dump gate comes back before
the kill gate falls, and the kill gate falls slowly, so x stays put, and the output sees only a small
excursion. That excursion is 3.09 mV at ff_cold and 1.98 V with tap 1 at 63 (pulse testbench, extracted
array, clean-clone run of 4fee42f), which misses the 2 mV budget and is open.

## Supplies and package

The generator has two supply domains. vdd and vss carry the tails, cascodes, dump and kill drains, the
termination and the tail bias (vbn, vcn), and nothing that switches with the trigger draws from them.
vddd and vssd carry the delay line, the tap front ends, every cell's NAND2s and kill inverter, and the
switching bias. vsw's replica dump gate, trickle and capacitors sit on vddd, so vsw follows the cells'
dump gates when vddd droops or sits up to 50 mV away from vdd. tc_decap holds 1.68 nF of MOS
capacitance: 300 pF on vddd with 300 pF more through 1 ohm, 160 pF on vdd with 320 pF more through
2.5 ohm, and 600 pF from vddd to vss through 0.5 ohm, which returns the switching charge that reaches vss
on the chip. The series resistors damp the package's resonance.

Every generator testbench runs on the package of benches/board.inc (two pins of 1 nH and 0.2 ohm for
each of vdd, vss, vddd and vssd, board sources decoupled by 100 nF, the far-end load on the board's vdd),
and the pulse testbench can add the output pad (150 fF, then a 1 nH, 0.2 ohm bond wire). Two parts of the
drawing and the tap keep the switching charge off the output's reference. Each cell's NAND2 and
kill-inverter NMOS stand in a p-well on vssd over a deep n-well, and each tap buffers its six code bits
on the chip, so that a code change charges the bit lines from vddd and vssd rather than through the
package. The quiet row reads the package, and quiet_ideal reads the same figure with the pins shorted.

## Set-up

Two commands do the whole set-up on a fresh machine of this project's kind (Debian with ngspice 45,
Icarus Verilog 13, the SKY130 kit under `$PDK_ROOT`, OpenROAD-flow-scripts under `$FLOW_HOME` with
OpenROAD, OpenSTA and Yosys, and the `signoff` command installed):

| Command | What it does |
|---|---|
| `make run` | installs the Python packages, builds the counter, draws and extracts the array, runs the main testbench at tt on the extracted array, prints its figures (pulses among them) and draws the far-end waveform to `build/run/main_far_end.png`, with trigger 12 (all four taps at 63) alone in `build/run/main_far_end_all_taps.png` |
| `make test` | installs the Python packages, runs the unit tests of the measurement scripts, draws and extracts the array (`make extracted`), takes the counter through the stock OpenROAD flow (`make flow`), then `signoff run` on every configuration in `signoff/` |

`make run` was run once on a clean clone of commit 4fee42f with an empty HOME. It took 6 min 0 s of
wall time (363 s of CPU), printed pulses = 4 and drew both plots, which name the extracted array as
their source.

Longer runs are make targets of their own: `make waveforms` runs the model bench at tt and synthesizes
waveforms from its parameters (written to `build/waveforms/`, plots to `doc/plots/`), `make jitter`
estimates the tap-delay jitter from .noise at the four corners, and `make datasheet-plots` draws the
datasheet's curves from the last whole signoff run in `build/signoff/theta_comb/`.

`signoff` is the project's sign-off tool and the project needs it. It runs the testbenches over the
corners and mismatch samples and holds each figure to the Theta-Comb specification. Its last line is
the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is
on the open list `signoff/pending`, which CI prints at the end of every run.

## Results

The figures below come from one clean-clone `.ci/run` of commit 4fee42f on this machine (8 cores, 23 GB,
an empty HOME, the Makefile's own JOBS, which gives signoff two testbenches at a time on any machine).
Every generator testbench ran on the package model, with each tap's array simulated from Magic's
extraction (capacitance only, parallel fingers merged) and the other blocks as schematics. signoff
labels each row "on the schematic" because those blocks have no layout. The worst value over the four
corners, both supply ends where a row asks for them and the mismatch samples is shown. The datasheet
([doc/datasheet.md](doc/datasheet.md)) gives every row with its range.

| Row | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|
| Basis pulses fired per trigger, all taps at 63 | 4 | 4 | every corner | extracted array | met |
| Supply power, all taps at 63, 100 MHz | at most 50 mW | 29.7 mW | tt | extracted array | met |
| Linearity, codes 4 to 63 | at most 2% FS | 0.79% FS | ff_cold | extracted array | met |
| Linearity, 6 mismatch samples | at most 2% FS | 0.83% FS | tt, sample 3 | extracted array | met |
| Full-scale peak at the far end | at least 50 mV | 67.5 mV | ff_cold | extracted array | met |
| Correlation with the code-63 pulse | at least 0.95 | 0.961 | ff_cold | extracted array | met |
| FWHM at code 63, slow corners | at most 250 ps | 205.9 ps | ss_cold, 1.62 V | extracted array | met |
| FWHM at code 63, tt (stretch) | at most 180 ps | 155.4 ps | tt | extracted array | met |
| Tap delay, both supply ends | 90 to 300 ps | 106.9 to 222.6 ps | ff_cold 1.98 V, ss_cold 1.62 V | schematic delay line | met |
| Tap delay mismatch sigma, 20 samples | at most 8 ps | 2.63 ps | tt, taps 1 to 2 | schematic delay line | met |
| Ring-mode tap delay against transient | within 5% | -3.51% | ss_cold | schematic and counter RTL | met |
| Model against the transistors, code 63 from rest, codes 32 and 4 at 100 MHz | at most 3% FS | 1.85% FS | ss_cold, code 32 | model and extracted array | met |
| Model linearity, codes 4 to 63 | at most 2% FS | 0.63% FS | ss_cold | model | met |
| Model linearity, codes 2 to 63 (stretch) | at most 2% FS | 0.62% FS | ss_cold | model | met |
| Counter testbench failures, unknown outputs after reset, routed violations | 0 | 0 | | counter RTL and flow | met |
| Counter setup and hold slack, 5% derate | at least 0 | 0.824 and 0.200 ns | ss_hot, ff_cold | routed counter | met |

Every row of the specification is met. Of the rows of our own, these are missed, each on the open list
(signoff/pending) with its cause:

| Row of our own | Limit | Worst | Where |
|---|---|---|---|
| Turn-off, kill gate to out at half | at most 50 ps | 60.8 ps | ss_hot 1.62 V |
| Share of the unit current at the top of the pulse | at least 95% | 87.7% | ss_hot 1.62 V |
| Same, ff at 125 C and 1.62 V | at least 95% | 86.1% | ff_cold corner at 125 C |
| Far-end excursion at code 0 after a full-scale trigger | at most 0.25 mV | 0.747 mV | ss_cold 1.98 V |
| Same, package pins shorted | at most 0.25 mV | 0.721 mV | ff_cold 1.98 V |
| Far-end excursion after the falling edge | at most 2 mV | 3.09 mV | ff_cold 1.98 V |

The output pole of about 1.5 pF on out holds the first three, and the trigger and kill lines' kick into
vsw the code-0 excursion. The turn-off, share and quiet rows stand after three recorded attempts each
(doc/attempts/). The package may add at most 0.1 mV to the code-0 excursion. At 1.98 V, in the
clean-clone run of commit 1f7cbae and `signoff sim` runs of that commit, it added 0.21 mV at ss_cold
(0.752 against 0.545 mV with the pins shorted), 0.20 mV at ss_hot, 0.14 mV at tt and 0.03 mV at
ff_cold. That is on the open list too (package_quiet, with the runs that gave each figure).

Every other row of our own is met, among them the code bits (none off its weight by 30% at any corner),
the group weights (5.99% at tt, limit 10%), the output pad rows (61.8 mV and 202.8 ps), the
domain-offset rows, and vddd's droop and vdd's excursion at a full-scale trigger (13.8 and 3.1 mV at
worst).

The amp testbench steps finely across each pulse (trtol 0.25). Against a copy with a 2 ps step ceiling,
on the extracted array with the package (Magic's netlist with a device for every finger, runs of commit
08fd6e0), every far-end peak read within 0.21% at tt. At ff_cold every peak from code 8 up read within
0.48%, and code 4 read 1.10% low (0.05 mV, 0.07% of full scale), which is open (doc/design_notes.md,
"Far-end readings against a converged step").

The whole clean-clone `.ci/run` of commit 4fee42f took 1 h 18 min 33 s of wall time and 148.4 CPU
minutes (8,699 s user and 203 s system, from `/usr/bin/time -v bash .ci/run`) and exited 0, inside the
180-minute budget. signoff ran two testbenches at a time, as it does on a 2-core machine, which was not
itself tried. By the run folders' file times, one thread a run, the amp testbench took 58.5 minutes (10
runs), the main testbench 26.9 (4 runs), the pulse testbench 23.0 (17 runs) and the model bench 16.6 (4
corners), and the planted faults 5.8 minutes of wall time. Most of a whole-generator step goes to the
four arrays' transistors, which Magic extracts as one instance a drawn finger (1,472 an array). Merged
by `layout/merge_fingers.py` into the 945 that LVS matches, they leave each step about a third fewer
devices to evaluate. doc/design_notes.md ("CI time") gives the history.

The planted faults ran in that run and each failed its row or check: five code bits of tap 3 tied low
fail function_typ, a delay stage with its NMOS starvers on vsp fails tap_delay, two code bits swapped
where a tap feeds its array fail group_weights, a 31-cycle window in the counter fails logic_bench,
vsw's replica dump gate on vdd fails bias_leak_domains, and two groups swapped in the placement map fail
LVS. tc_array's own configuration gave SIGNOFF PASS, and theta_comb SIGNOFF OPEN, with every failure on
the open list.

## Layout

One tap's array, tc_array, is drawn by `layout/tc_array.py`, a klayout.db script run by `make layout`
(it writes `build/gds/tc_array.gds`, which is never committed). Its 63 unit cells and one dummy stand in an
8 by 8 grid. The placement map at the top of the script gives each grid position its code bit, and each
group is mirrored about both centre lines, so its centroid is the array's centre. Bit 0 and the dummy
share the central four positions with the two cells of bit 1.

| Row of the map | | | | | | | |
|---|---|---|---|---|---|---|---|
| 5 | 5 | 4 | 5 | 5 | 4 | 5 | 5 |
| 5 | 5 | 3 | 4 | 4 | 3 | 5 | 5 |
| 4 | 3 | 2 | 5 | 5 | 2 | 3 | 4 |
| 5 | 4 | 5 | 0 | 1 | 5 | 4 | 5 |
| 5 | 4 | 5 | 1 | D | 5 | 4 | 5 |
| 4 | 3 | 2 | 5 | 5 | 2 | 3 | 4 |
| 5 | 5 | 3 | 4 | 4 | 3 | 5 | 5 |
| 5 | 5 | 4 | 5 | 5 | 4 | 5 | 5 |

A unit cell holds its 15 transistors in one row with vertical gates, NMOS on the left and the PMOS of
the two NAND2s and the kill inverter in an n-well on the right, with a substrate tap at the left and a
well tap at the right. The five NMOS of the NAND2s and the kill inverter stand in a p-well on vssd, tapped
on its right, over a deep n-well whose n-well ring on vddd holds the PMOS. The cascode, output, dump and kill devices are each drawn as two
fingers around one shared x diffusion, with their other terminal on the two outer diffusions, since
those junctions set most of C_X. The dump NAND's bit PMOS is drawn the same way around a shared dump
diffusion. Every gate contact drops on met1 to a track below the row, and every diffusion contact rises
to a met2 track above it. The bias, bit and supply lines (vbn, vcn, vsw, b0 to b5, vdd, vss, vddd, vssd)
run as met2 tracks through every cell of a row, and a cell reaches its own bit line through one via on
each of its five bit gates. The five PMOS and their well sit on vddd, the NAND2s' and kill inverter's
NMOS take source and body from vssd, and the substrate tap stays on vss. A vss track lies between the
bit tracks and vbn, and a vss spine between the bit spines and vbn's in the channel: a code change would
otherwise kick vbn, which sits behind the bias's 30 ns filter, and move every tail (see
doc/design_notes.md, linearity with the extracted array). The bit lines' own neighbours are on the
switching domain (a vssd track beside b0, a vddd track beside b5, and an n-well on vssd under the bit
tracks), so that a code change draws its charge from vddd and vssd. The tail's four fingers have a dummy
poly finger on each side, tied on li to the tail's outer vss contacts, so that no vss riser crosses the
trigger and kill lines.

The trigger and kill lines are met3 tracks 0.6 um wide. Each runs between two guards drawn on both met2
and met3 (vddd, vssd and vddd, 1.5 um away), so that neither couples into the other or into vsw, and an
n-well on vddd lies under both lines, merged with the deep n-well's ring above and carried across the
channel. The three bias risers cross the lines side by side, so the well parts once a cell. The lines' capacitance therefore returns to the supplies of their
drivers, not to vss. Their risers step 0.6 um away from the neighbouring bit risers before they drop to
the line. The lower of the two lines has the longer risers, so alternate rows swap them and both lines
carry the same load.

The output runs on met4 alone. In each cell a met3 bar joins the two output drains, and one met4 riser
climbs from its middle to a met4 line along the row, near the top of the devices (0.92 of the row's
height, `OUT_LINE_HEIGHT`). The trigger and kill gates end about 1 um above the bottom of the row, so
the line passes well above them.

A channel down the middle of the array joins the rows. Every shared met2 track crosses it, and it
holds a met3 spine for every port but out. The trigger and kill spines are 1.2 um wide, with a vddd or
vssd spine on each side, and they end at the top row's lines. Out has no spine in the channel. Each half
row's met4 line runs outwards to a 1 um met4 spine at the array's outer side, 5 um clear of the cells
(`OUT_SPINE_GAP`), and the top row's line crosses the channel above the ends of the trigger and kill
spines to join the two. So out crosses no trigger or kill line, riser or spine anywhere. Every port is
labelled at mid-height on its spine, and out on both of its spines. The trigger and kill lines are
thus driven from the array's centre and reach every cell by the same path. The dummy unit is drawn
like the others, with every terminal of an NMOS on vss and of a PMOS on vddd, so LVS drops it.

Each cell's dump gate carries a met2 label, xunitN_dump, for the spread bench's probes. Unit 0 also
carries xunit0_x, xunit0_tail and xunit0_killg, the nodes that benches/pulse.sp probes. An extraction
without these labels already named the three nets after the schematic, from the match, and the labels
keep those names in the extracted netlist whatever the match does. The extraction by
`signoff extract signoff/tc_array.toml` holds all four names, on the devices they belong to, and LVS
still matches.

Device sizes are named constants at the top of the script, and the whole cell is placed from them.
They follow cells/tc_unit.spice, whose comments give the reasons. With the earlier sizes, a copy with
the tail, cascode, dump, output, kill, NAND2 and inverter widths doubled (the tail 48 um in six fingers)
was also clean in both DRC decks and matched a schematic copy with the same widths in LVS
(`signoff run COPY --only drc,lvs`). That copy was not redrawn at the present sizes.

`signoff run signoff/tc_array.toml` judges the drawn array on its own: DRC in the kit's KLayout deck
and in Magic's full rules, LVS by Magic and netgen, and the spread of the 63 dump-gate 50% falls at
code 63 (benches/spread.sp) on the extracted array. That bench drives the trigger and kill lines
through copies of the front end's line drivers, takes its bias from tc_bias and terminates out in
tc_term. A planted fault (tests/faults/array_groups_swapped.patch) swaps groups 3 and 4 in one
quadrant of the map, which LVS must refuse.

| Figure | Value | Command |
|---|---|---|
| Area | 264.8 by 227.8 um, 60,311 um2 (unit cell 28.20 by 28.47 um) | `make layout` |
| DRC, KLayout and Magic | 0 errors | `signoff run signoff/tc_array.toml` |
| LVS | 945 devices and 16 ports match, and the planted fault is caught | `signoff run signoff/tc_array.toml` |
| Dump-edge spread, limit 3 ps, capacitance only | 0.20 to 0.50 ps, worst at ss_cold (tt 0.32 ps) | `signoff run signoff/tc_array.toml` on the drawing with the deep n-well |
| Dump-edge spread with wire resistance | 4.42 ps at tt, 4.75 ps at ss_cold, 4.33 ps at ff_cold (open) | `signoff sim` of benches/spread.sp from a copy of signoff/tc_array.toml with `parasitics = "rc"`, on the drawing with the guards on vddd and vssd, before the wells and the deep n-well, not rerun since |
| Coupling of the bit lines to vbn | b0 1.0 fF, b3 2.4 fF, b5 7.3 fF (b0 198 fF and b3 22 fF before the vss track and spine) | `signoff extract signoff/tc_array.toml`, then `layout/net_caps.py` |
| Bit lines to vss | b0 6.6 fF, b5 43.3 fF (225 and 313 fF before the vssd and vddd neighbours and the wells) | the same |
| Trigger and kill lines to vss | trig 16.0 fF, kill 22.2 fF of 479 and 483 fF of wire (245 and 247 fF with guards on vss and vdd) | the same |

The extracted capacitances of each net, and how they moved from one drawing to the next, are in
doc/design_notes.md (section "Layout history of tc_array").

![Drawn array](doc/plots/tc_array_layout.png)

The picture is drawn by `layout/plot_layout.py` (`make layout-plot`).

## Files

| Path | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block: tc_unit, tc_array, tc_frontend, tc_codebuf, tc_delay, tc_bias, tc_term, tc_decap, and the levels above, tc_tap and theta_comb |
| `benches/` | ngspice testbenches (main, amp, pulse, delay, ring, bias, jitter, and spread for the drawn array), the board side (package, output pad, line and code sources), and the command benches: model and groups (`benches/model/`, driven by `scripts/model_bench.py`), logic (`benches/logic/`), flow and sta |
| `rtl/tc_ring_counter.sv` | ring-period counter for production test |
| `rtl/tc_model.sv` | real-number model of the generator |
| `flow/` | the counter's configuration, constraints and run script for the stock OpenROAD flow |
| `scripts/` | post-processing of the main and amp testbenches, the model bench and its parameters, the sta figures, and the plots and table of the datasheet |
| `tests/` | unit tests of the scripts, with their inputs in `tests/cases/` |
| `signoff/` | the signoff configurations (the whole generator, and the drawn array on its own), the locked limits and the open list |
| `layout/` | the script that draws tc_array, the one that draws its picture, one that merges the parallel fingers of its extraction for simulation, and one that sums the wire capacitance of each net of an extracted netlist |
| `doc/` | datasheet, design review, design notes, attempt records, and the plots that this README and the datasheet show |
