# Theta-Comb datasheet

Theta-Comb is a four-tap pulse-waveform generator for the transmitter of an automotive ultra-wideband
ranging chip, on SKY130 at 1.8 V. Every rising edge on trig fires four short current pulses, one from
each tap, about 150 ps apart, into a shared output that is back-terminated to vdd by 50 ohm. Each tap's
6-bit code sets the amplitude of its pulse, so the four codes shape the transmitted waveform. The pulses
are negative-going from vdd. For production test, ring_en closes the delay line into a ring oscillator,
and the ring-period counter tc_ring_counter measures the tap delay against a 100 MHz tester clock.

## Block diagram

```
 trig ->[input stage]->[head NAND]->[stage 1]-t1->[stage 2]-t2->[stage 3]-t3->[stage 4]-t4
                             ^                    |            |            |            |
 ring_en ------------>[closing NAND]<-[starved inverter]<------+------------+------------+
                                                  v            v            v            v
 code1..code4 ------------------------------->[tap 1]     [tap 2]      [tap 3]      [tap 4]
                                     each tap: front end (trigger line, kill timer, kill line),
                                               six code buffers and a 63-cell current-steering array
 iref ->[bias]-> vbn vcn vsw vsn vsp               |            |            |            |
                                                   +------------+-----+------+------------+
                                        vdd -[50 ohm poly]------------+ out
 ring_out <-[buffer]<- t4        tc_ring_counter: ring_clk, clk_ref, start -> count[9:0], done

 vdd, vss:   tails, cascodes, dump and kill drains, termination, vbn, vcn
 vddd, vssd: delay line, front ends, code buffers, the cells' NAND2s and kill inverters, vsn, vsp, vsw
```

A tap's array holds 63 unit cells in groups of 1, 2, 4, 8, 16 and 32, one group a code bit. At rest each
cell's 47.6 uA tail current flows to vdd through a dump device. The tap's trigger line steers the
current of every enabled cell to out, and the kill line, about 120 ps later, takes it away again. A
full-scale tap (code 63) thus sinks about 3 mA from out for about 150 ps.

## Pins

| Pin | Direction | Level | Use |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | tails, cascodes, dump and kill drains, termination, tail bias |
| vddd, vssd | supply | 1.62 to 1.98 V, within 50 mV of vdd | delay line, tap front ends, code buffers, the cells' NAND2s and kill inverters, switching bias |
| trig | input | CMOS | every rising edge fires the enabled taps (100 MHz nominal) |
| code1[5:0] to code4[5:0] | input | CMOS, static, about 5 fF | amplitude code of each tap, 0 disables the tap |
| ring_en | input | CMOS | closes the delay line into a ring; trig and every code must be low |
| iref | input | 100 uA into the pin | bias reference |
| out | output | vdd less 0 to 80 mV | pulse output, back-terminated 50 ohm |
| ring_out | output | CMOS | ring clock to the counter |

| Counter pin | Direction | Use |
|---|---|---|
| clk_ref | input | 100 MHz tester reference |
| rst_n | input | asynchronous reset, active low |
| start | input | a rising edge starts a measurement (clk_ref domain) |
| ring_clk | input | from ring_out |
| count[9:0] | output | ring periods counted in the 32-cycle window |
| done | output | count valid |

## Operating conditions

| Condition | Value |
|---|---|
| Supply | vdd and vddd 1.62 to 1.98 V, vddd within 50 mV of vdd either way |
| Package | two pins for each of vdd, vss, vddd and vssd, each 1 nH and 0.2 ohm, from board supplies decoupled by 100 nF |
| Temperature | -40 to 125 C |
| Reference current | 100 uA from a source with at least 1 Mohm |
| Trigger | up to 100 MHz, 100 ps edges through 50 ohm |
| Codes and ring_en | changed only while trig is low, from 1 ns after its falling edge to 1.5 ns before the next rising edge, through 1 kohm or less. A bit that rises while its tap's trigger line is high fires its cells (10 to 30 mV at the far end). |
| Load | 50 ohm line (0.5 dB, 100 ps) into 50 ohm to the board's vdd, joined to out directly or through the output pad (150 fF on the chip side, then a 1 nH, 0.2 ohm bond wire) |
| Counter | sky130_fd_sc_hd, clk_ref 100 MHz |

No trim is needed. The taps' trigger lines fall up to about 1 ns after trig, so a code changed sooner
after the falling edge can still find its line high.

## Supplies and decoupling

The two domains have their own pins and their own decoupling on the chip, in the block tc_decap. Every
capacitor is an NMOS capacitor (W 20 um, L 2 um) in inversion, and each fast capacitor has a second
one behind a poly resistor that damps the package's resonance.

| Domain | Fast | Damped | Gate area |
|---|---|---|---|
| vddd to vssd | 300 pF | 300 pF through 1 ohm | 75,200 um2 |
| vdd to vss | 160 pF | 320 pF through 2.5 ohm | 60,000 um2 |
| vddd to vss | | 600 pF through 0.5 ohm | 75,200 um2 |

The capacitor from vddd to vss returns on the chip the switching charge that still crosses between the
domains, through the lines' last capacitance to the substrate and the wells' junctions. The cells'
NAND2 and kill-inverter NMOS stand in a p-well on vssd over a deep n-well, and each tap drives its bit
lines from on-chip code buffers, so that neither a trigger nor a code change returns its charge through
vss or through the package. Every testbench runs with the package of the operating conditions.

## Performance

| Row | Limit | Worst | Unit | Where | Range | Status | Source |
|---|---|---|---|---|---|---|---|
| Basis pulses fired per trigger, all taps at code 63, typical corner alone | at least 4, at most 4 | 4 |  | tt | 4 | met | transistors, extracted array |
| Basis pulses fired per trigger, all taps at code 63 | at least 4, at most 4 | 4 |  | tt | 4 | met | transistors, extracted array |
| Supply power, all taps at code 63, 100 MHz trigger | at most 50 | 29.671 | mW | tt | 29.671 | met | transistors, extracted array |
| Peak amplitude against its best-fit line over codes 4 to 63 | at most 2 | 0.78549 | % FS | ff_cold | 0.62242 to 0.78549 | met | transistors, extracted array |
| Peak amplitude against its best-fit line, mismatch samples | at most 2 | 0.83256 | % FS | tt sample 3 | 0.63946 to 0.83256 | met | transistors, extracted array |
| Full-scale peak at the far-end load | at least 50 | 67.505 | mV | ff_cold | 67.505 to 71.413 | met | transistors, extracted array |
| Correlation of each normalized pulse with the code-63 pulse | at least 0.95 | 0.96075 |  | ff_cold | 0.96075 to 0.98598 | met | transistors, extracted array |
| Pulse width at half maximum, code 63 | at most 250 | 205.87 | ps | ss_cold vdd=1.62 | 170.92 to 205.87 | met | transistors, extracted array |
| Pulse width at half maximum, code 63, typical corner | at most 180 | 155.37 | ps | tt | 155.37 | met (stretch) | transistors, extracted array |
| Delay between consecutive taps | at least 90, at most 300 | 106.9 | ps | ff_cold vdd=1.98 | 106.9 to 222.64 | met | transistors, schematic delay line |
| Mismatch sigma of the delay from tap 1 to tap 2 | at most 8 | 2.6335 | ps | tt, sigma of 20 samples | 2.6335 | met | transistors, schematic delay line |
| Mismatch sigma of the delay from tap 2 to tap 3 | at most 8 | 2.0006 | ps | tt, sigma of 20 samples | 2.0006 | met | transistors, schematic delay line |
| Mismatch sigma of the delay from tap 3 to tap 4 | at most 8 | 2.0941 | ps | tt, sigma of 20 samples | 2.0941 | met | transistors, schematic delay line |
| Mean tap delay from the ring-mode code against the transient value | at least -5, at most 5 | -3.5095 | % | ss_cold | -3.5095 to 1.2249 | met | transistors (schematic) and counter RTL |
| Model peak amplitude against the transistors, each code simulated on both | at most 3 | 1.8524 | % FS | ss_cold | 1.1934 to 1.8524 | met | model against transistors with the extracted array |
| Peak amplitude against its best-fit line over every code from 4 to 63, model | at most 2 | 0.6309 | % FS | ss_cold | 0.3539 to 0.6309 | met | model, parameters from block runs |
| Peak amplitude against its best-fit line over every code from 2 to 63, model | at most 2 | 0.6234 | % FS | ss_cold | 0.3508 to 0.6234 | met (stretch) | model, parameters from block runs |
| Failures of the self-checking counter testbench around the model | at least 0, at most 0 | 0 |  | tt | 0 | met | counter RTL around the model, Icarus |
| Unknown outputs after reset in Icarus | at least 0, at most 0 | 0 |  | tt | 0 | met | counter RTL around the model, Icarus |
| Violations of the routed counter | at least 0, at most 0 | 0 |  | tt | 0 | met | routed counter |
| Counter setup slack at the ring period simulated at each corner, 5% derate | at least 0 | 0.8242 | ns | ss_hot | 0.8242 to 1.0285 | met | routed counter at the schematic's ring period |
| Counter hold slack at the ring period simulated at each corner, 5% derate | at least 0 | 0.1996 | ns | ff_cold | 0.1996 to 0.6181 | met | routed counter at the schematic's ring period |
| t1 to t4 rise in order after the rising trig edge, before the falling one | at least 1, at most 1 | 1 |  | tt | 1 | met | transistors, schematic delay line |
| Largest departure of a code group's charge from its binary weight, tap 1 alone | at most 10 | 5.9909 | % | tt | 5.9909 | met | transistors, one tap with the extracted array |
| Code bits of the four taps whose single-bit pulse is off its weight by more than 30% | at least 0, at most 0 | 0 |  | tt | 0 | met | transistors, extracted array |
| Tail node with the output on, above the tail pair's saturation edge | at least 50 | 135.46 | mV | ss_hot vdd=1.62 | 135.46 to 728.57 | met | transistors, schematic |
| Rest leak of the output device, a share of the unit current | at least 0.15, at most 0.6 | 0.2272 | % | ss_cold vdd=1.62 | 0.2272 to 0.35643 | met | transistors, schematic |
| Tail device Vds past its Vdsat | at least 0 | 21.154 | mV | ss_cold vdd=1.62 | 21.154 to 77.227 | met | transistors, schematic |
| Cascode device Vds past its Vdsat | at least 0 | 98.564 | mV | ss_hot vdd=1.62 | 98.564 to 651.34 | met | transistors, schematic |
| Tail node above the tail pair's saturation edge, ff at 125 C and 1.62 V | at least 50 | 231.66 | mV | ff_cold temp=125 vdd=1.62 | 231.66 | met | transistors, schematic |
| Rest leak of the output device with vddd 50 mV below and above vdd | at least 0.15, at most 0.6 | 0.21673 | % | ss_cold vdd=1.62 vddd_offset=0.05 | 0.21673 to 0.37208 | met | transistors, schematic |
| Tail node above the tail pair's saturation edge with vddd 50 mV below and above vdd | at least 50 | 92.818 | mV | ss_hot vdd=1.62 vddd_offset=-0.05 | 92.818 to 771.04 | met | transistors, schematic |
| Full-scale peak at the far-end load, tap 1 alone, at both supply ends | at least 50 | 63.757 | mV | ff_cold vdd=1.62 | 63.757 to 73.875 | met | transistors, extracted array |
| Tail-node swing of one cell during a full-scale pulse | at most 0.35 | 0.32439 | V | ss_hot vdd=1.98 | 0.22965 to 0.32439 | met | transistors, extracted array |
| Dump-to-kill interval of one cell, dump gate's 50% fall to kill gate's 50% rise | at least 120, at most 210 | 135.19 | ps | ff_cold vdd=1.62 | 135.19 to 193.34 | met | transistors, extracted array |
| Conduction window, the dump-to-kill interval less the tail node's fall to 90% | at least 75 | 119.23 | ps | ff_cold vdd=1.62 | 119.23 to 165.01 | met | transistors, extracted array |
| Kill gate's 50% rise to out back at half of its full-scale excursion | at most 50 | 60.793 | ps | ss_hot vdd=1.62 | 31.129 to 60.793 | missed | transistors, extracted array |
| Share of 63 unit currents reaching out at the top of a full-scale pulse | at least 95 | 87.664 | % | ss_hot vdd=1.62 | 87.664 to 99.628 | missed | transistors, extracted array |
| Share of 63 unit currents reaching out, ff at 125 C and 1.62 V | at least 95 | 86.095 | % | ff_cold temp=125 vdd=1.62 | 86.095 | missed | transistors, extracted array |
| Cascode Vds past its Vdsat at the tail node's lowest | at least 50 | 87.906 | mV | ss_hot vdd=1.62 | 87.906 to 651.85 | met | transistors, extracted array |
| Far-end excursion at code 0 on a trigger that follows a full-scale one, with the package | at most 0.25 | 0.747 | mV | ss_cold vdd=1.98 | 0.466 to 0.747 | missed | transistors, extracted array |
| Far-end excursion after the falling trigger edge, tap 1 at 63 | at most 2 | 3.089 | mV | ff_cold vdd=1.98 | 1.4 to 3.089 | missed | transistors, extracted array |
| Full-scale peak at the far-end load through the output pad and bond wire, tap 1 alone | at least 50 | 61.789 | mV | ff_cold pad=1 vdd=1.62 | 61.789 | met | transistors, extracted array |
| Pulse width at half maximum through the output pad and bond wire, code 63 | at most 250 | 202.82 | ps | ss_cold pad=1 vdd=1.62 | 201.69 to 202.82 | met | transistors, extracted array |
| Tail-node swing during a full-scale pulse with vddd 50 mV below and above vdd | at most 0.35 | 0.32712 | V | ss_hot vdd=1.98 vddd_offset=0.05 | 0.32224 to 0.32712 | met | transistors, extracted array |
| Largest droop of vddd against vssd on the chip over a full-scale trigger | at most 20 | 13.824 | mV | ss_hot vdd=1.98 | 9.151 to 13.824 | met | transistors, extracted array |
| Largest excursion of on-chip vdd against the board's ground over a full-scale trigger | at most 10 | 3.093 | mV | ff_cold vdd=1.98 | 2.073 to 3.093 | met | transistors, extracted array |
| Far-end excursion at code 0 on a trigger that follows a full-scale one, package pins shorted | at most 0.25 | 0.721 | mV | ff_cold package=0 vdd=1.98 | 0.603 to 0.721 | missed | transistors, extracted array |

Generated by scripts/datasheet_table.py from the table of the clean-clone `.ci/run` of commit 4fee42f.

Every figure above comes from the clean-clone `.ci/run` of commit 4fee42f, the worst over the four
corners (tt, ss_hot and ss_cold at 1.62 V, ff_cold at 1.98 V), both supply ends where a row asks for
them, and the mismatch samples. "Extracted array" means that each tap's array was simulated from
Magic's extraction (capacitance only), with each device's parallel fingers merged into one instance,
and the other blocks as schematics. signoff's own table labels every row
"on the schematic" because the other blocks have no layout. Every generator testbench ran with the
package, except the row that says "package pins shorted".

The amp testbench steps finely across each pulse (trtol 0.25). Against a copy with a 2 ps step ceiling
on the extracted array with the package (Magic's netlist with every finger an instance of its own, and
the testbench's runs of commit 08fd6e0), every far-end peak read within 0.21% at tt. At ff_cold every
peak from code 8 up read within 0.48%, and code 4 read 1.10% low, which is 0.05 mV or 0.07% of full
scale (doc/design_notes.md, "Far-end readings against a converged step"). That one reading is open.

The rows from "t1 to t4 rise in order" down are the project's own, not the specification's. Six of them
are missed: the turn-off, the two share rows, the code-0 excursion with and without the package, and
the falling-edge excursion. The output pole of about 1.5 pF on out holds the first three, and the
trigger and kill lines' kick into vsw the code-0 excursion. At 1.98 V the package added 0.21 mV to the
code-0 excursion at ss_cold (0.752 against 0.545 mV with the pins shorted), 0.20 mV at ss_hot, 0.14 mV
at tt and 0.03 mV at ff_cold, where 0.1 mV is allowed. Those figures are from the clean-clone run of
commit 1f7cbae and, for the pins shorted at ss_hot and ss_cold, from `signoff sim` runs of that commit. The turn-off, share and quiet rows stand after three recorded
attempts each (doc/attempts/), and all six are on the open list, signoff/pending. None of them is a row
of the specification.

## Curves

![Far-end pulse at the corners](plots/far_end_pulse_corners.png)

The full-scale pulse of tap 1 at the far-end load at each corner, from the amp testbench's code-63 slot
in the clean-clone `.ci/run` of commit 4fee42f (transistors with the extracted array, on the package). The pulse arrives later at the slow corners, where the delay
line and the front end are slower, and its peak varies by a few mV with the termination's resistance.

![Peak against code](plots/model_peak_vs_code.png)

Peak against tap 1's code from the model's full sweep (line), with the three codes that the model bench
simulated on the whole generator (circles: code 63 from rest, codes 32 and 4 at 100 MHz), at tt, from
the model bench of the same `.ci/run` of 4fee42f. The model's parameters came from the block runs of
that same bench.

![Tap delay over corners](plots/tap_delay_corners.png)

The three intervals between consecutive taps at each corner and supply end (delay testbench, schematic
delay line, the same `.ci/run` of 4fee42f).

![Synthesized waveforms](plots/model_waveforms.png)

Far-end waveforms synthesized by the model from the parameters of its bench at tt in the same `.ci/run`
of 4fee42f: one tap at 63, all four taps at 63, and a shaped set (21, 63, 63, 21). They come from the
model, not from a transistor simulation. The plots were drawn by `scripts/datasheet_plots.py` and
`scripts/model_plots.py`, the two steps of `make datasheet-plots`, on that run's build folder. `make
waveforms` writes the same set from a fresh model bench run.

![Drawn array](plots/tc_array_layout.png)

One tap's drawn array, 264.8 by 227.8 um, drawn by `layout/tc_array.py` (`make layout-plot`).

## Tap-delay jitter

The random jitter of one tap delay is estimated at 148 to 183 fs rms over the four corners. This is an
estimate from .noise, since ngspice has no periodic noise analysis and its devices are silent in a
transient. For each of the two starved inverters of a delay stage, the output noise is taken from .noise
with the inverter held mid-ramp, weighted by the ramp's duration, and divided by the output slope at its
50% crossing from a transient of the whole line. The two inverters add in power.

| Corner | Slope, first and second inverter (V/ns) | Jitter, first and second inverter (fs) | Tap delay jitter (fs rms) |
|---|---|---|---|
| tt | 21.9, 11.3 | 141, 84 | 164 |
| ss_hot | 14.2, 8.7 | 146, 111 | 183 |
| ss_cold | 17.2, 7.8 | 135, 102 | 169 |
| ff_cold | 31.1, 14.9 | 122, 83 | 148 |

These figures come from `make jitter` (benches/jitter.sp on the schematic cells of commit 43b391d). The
noise of the bias lines vsn and vsp, which all stages share, is counted as if it were independent in
each inverter, and the falling tap edge was not estimated. A tap n stages down the line carries about
the square root of n times this jitter from the line itself.

## Production test

With trig and every code low, ring_en closes the delay line into a ring oscillator through the closing
NAND, and ring_out carries the ring clock to tc_ring_counter. A start edge opens a window of exactly 32
clk_ref cycles (320 ns at 100 MHz), two flops carry the window into the ring domain, and count holds the
ring periods counted while it was open when done rises. The tap delay is then

t_tap = 320 ns / (2 (4 + k) count)

with k = 1.784, the closing path's delay in stages, taken once from the tt transient. The low four bits
of the count are a ripple chain of toggle flops, so only toggle flops run at the ring rate.

| Corner | Ring period (ns) | Liberty | Setup slack (ns) | Hold slack (ns) |
|---|---|---|---|---|
| tt | 1.704 | tt_025C_1v80 | 1.029 | 0.309 |
| ss_hot | 2.394 | ss_n40C_1v60 (the kit has no 125 C view, and this is the slower of its two 1.60 V ss views here) | 0.824 | 0.618 |
| ss_cold | 2.482 | ss_n40C_1v60 | 0.912 | 0.618 |
| ff_cold | 1.253 | ff_n40C_1v95 | 0.827 | 0.200 |

The sta testbench simulates each corner's ring period on the schematic delay line, then times the
counter as routed by the stock OpenROAD flow (sky130hd) at that period with a 5% derate, with every
ripple stage declared as a generated clock. The routed counter has no violation. Around the model's
ring, the counter testbench read 200 counts (25 ring periods from 1.20 to 2.60 ns, 8 clk_ref phases
each), none off its expected count by more than one, and the reset test found no unknown output bit at
956 check points. These figures come from the clean-clone `.ci/run` of commit 5bdda7f. The ring-mode
conversion is within -3.42 to +1.29% of the transient tap delay over the corners (ring testbench, table
above).

## Real-number model

rtl/tc_model.sv has the generator's ports (trig, ring_en, the four codes, ring_out) and a real output,
far_mv, the far-end voltage from its rest. A rising trigger edge books one pulse a tap. Each pulse is
the sum of its code's group weights times the unit pulse (a sampled current), filtered by the output
pole and scaled by the output resistance (the termination in parallel with the line) and the line's
loss, after the tap's delay and the line's delay. In ring mode ring_out toggles at the ring period.

Its parameters are read from a file named by `+tc_params=FILE`, which the model bench writes at each
corner from its block runs (model_params.txt in the bench's run folder). The group run fires tap 1 at
100 MHz and 50% duty, the fastest trigger of the operating conditions, with code 0 in its first slot and
one code group alone in each slot after it. Without a file the model runs with rough typical values that
serve only logic testbenches.

| Parameter | Meaning | tt, the clean-clone `.ci/run` of commit 4fee42f |
|---|---|---|
| tap_ps | trigger to each tap's 50% rise | 204.1, 352.2, 499.8, 646.8 ps |
| weight | charge of each code group in unit cells, from its own pulse less the code-0 pulse | 0.940, 1.939, 3.960, 7.952, 15.932, 32.277 |
| unit_ua | mean unit-cell current pulse into out, 1 ps samples from the tap's edge | 1,500 samples |
| pole_ps | output pole, fitted from the tap current to the far-end voltage | 31 ps |
| r_out_ohm | termination in parallel with the line's 50 ohm | 25.02 ohm |
| line_gain | line loss, the fitted gain over r_out_ohm | 0.956 |
| line_ps | line delay, fitted with the pole | 103 ps |
| ring_period_ps | ring period of the delay run | 1,703.7 ps |

The model bench compares the model with the whole generator (extracted arrays, on the package) fired
within the operating conditions: tap 1 at code 63 from rest, then at codes 32 and 4 at 100 MHz and 50%
duty. In the clean-clone `.ci/run` of commit 4fee42f the model reads 0.3 to 1.9% FS above the
transistors at every code and corner, within 1.33% FS at tt and 1.85% FS at worst (code 32 at ss_cold),
against the limit of 3%. Its full sweep is within 0.63% FS of its best-fit line over codes 4 to 63 and
0.62% over codes 2 to 63 (limit 2%, worst at ss_cold). The model knows only tap 1's own lines' kick,
which it takes out of each group's pulse. The other taps' lines, which fire at code 0 during tap 1's
pulse, lift out by up to about 1 mV at ff_cold and so lower the transistors' pulse. That kick is the
likely cause of the model reading high, but it was not separated in a run of its own.
