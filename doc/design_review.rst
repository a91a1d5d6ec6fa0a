Design review of the Theta-Comb plan
====================================

The plan was reviewed against the Theta-Comb specification before any circuit was drawn, by hand
calculation from the kit's model parameters. Every fault below was fixed in the plan before design
started, and each one has a bench or run that keeps it fixed. A later pass over the plan added the
cases marked S1 onwards. The first cut on transistors was then simulated at the corners and at
crossings of the specification's ranges, and the revised plan was read once more. That pass gave cases
R10 to R19. The signed-off generator was then read again against its benches and the logs of a
clean-clone run (R20 to R30), and the plan revised after it once more (R31 to R35). Cases whose fix is
not built yet name the open item in signoff/pending that stands for them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Ring mode with ring_en high and trig low: ten inversions in the loop, so it latches and the
       count is 0. A non-inverting input buffer also makes the taps fire on the falling edge.
     - high
     - Inverting input stage, and one starved inverter between t4 and the closing NAND (eleven
       inversions).
     - ring bench (count, error_pct) at every corner; delay bench checks that t1 to t4 rise after
       the rising trig edge.
   * - R2
     - Group lines with drivers scaled by 2^k: the small groups lag group 32 by 10 to 240 ps and
       the shared kill edge cuts their window (linearity 2.9 to 10% FS, group 1 fires on the
       falling edge).
     - high
     - A NAND2 in every unit cell on a shared trigger line and its static group bit, so every dump
       gate has the same driver and load. Matched trigger and kill lines.
     - amp bench (linearity_pct_fs, correlation) at every corner; main bench prints falling_mv,
       the largest far-end excursion after a falling edge. The dump-edge spread on the extracted
       array is the row dump_edge_spread of the tc_array configuration (at most 3 ps at tt,
       ss_cold and ff_cold).
   * - R3
     - ff_cold at 1.98 V: the tail node must slew about vdd - vsw before the output conducts,
       which eats 50 to 65 ps of an 80 ps window, and the full-scale peak drops to 42 to 49 mV.
     - high
     - Dump-to-kill interval of 150 ps typical and 130 ps or more at every corner, conduction
       window of 60 ps or more at 1.98 V.
     - amp bench at ff_cold (peak_fs_mv); pulse bench at both slow corners and both supply ends
       (fwhm_ps).
   * - R4
     - vsw without decoupling dips 45 to 90 mV at code 63 and only 3 to 6 mV at code 4, so the
       high codes lose peak and the line bows by 0.2 to 2.5% FS.
     - medium
     - Kit capacitors on vsw, vsn and vsp as on vbn and vcn. vsw dip budget 5 mV at code 63.
     - amp bench prints vsw_dip_4_mv, vsw_dip_63_mv and vbn_dip_63_mv beside linearity_pct_fs.
   * - R5
     - ss at 1.62 V: a poly resistor setting the tail-node headroom spreads more than the window
       allows, and the stack no longer fits the supply at ss_hot.
     - medium
     - vsw from a replica that holds X 50 to 100 mV above the tail pair's saturation edge. Tail
       pair sized for 0.17 V each at 125 C. Steering margin 0.25 V.
     - bias bench at every corner and both supply ends (x_margin_mv, leak_pct, tail_sat_mv,
       cas_sat_mv), rows of our own. The 100 mV ceiling that x_margin_mv first had served the old
       replica, which held X low to widen the steering margin. Once vsw is set by the rest-leak
       ratio (R15), X rises with the supply by design and the leak is judged directly, so that
       ceiling gave way to the cascode_margin and quiet rows. The 50 mV floor stays. The steering
       margin vdd - vsw is then the X swing itself, so its 0.25 V row gave way to bias_leak (the
       rest leak, 0.15 to 0.6% of the unit current) and x_swing.
   * - R6
     - A synchronous 10-bit counter misses setup at ss_cold and ss_hot, because the ring period
       stays near 1.5 ns while the slow library needs 1.6 to 2.1 ns. A prescaler halves the
       resolution. The kit has no 125 C Liberty.
     - medium
     - Only toggle flops run at the ring rate and the low bits ripple, with every bit read. ss_hot
       is timed at the slower of the kit's two 1.60 V ss libraries.
     - sta bench at every corner (setup_slack_ns, hold_slack_ns at that corner's simulated ring
       period), and the logic bench over ring periods from the fastest corner's to the slowest's.
   * - R7
     - Ring conversion at a 250 ps tap delay: window phase and synchronizer give +-2 counts in
       116, and the error budget summed to 5.2% against the 5% limit.
     - medium
     - Tap delay held to 200 ps or less (145 counts, 1.4%), closing-gate tracking 1.5%, rise/fall
       asymmetry 1%, mode loading 0.5%.
     - ring bench (error_pct) at every corner.
   * - R8
     - A whole CI run: the ring runs, the extracted array and the build were left out of the CPU
       estimate (about 185 CPU minutes, not 130).
     - medium
     - Estimate rewritten, the ring bench starts first, every bench sets its minutes, codes are 0
       in ring mode, and the mismatch run for linearity holds 6 samples.
     - CI times in the README's results table.
   * - R9
     - Model agreement checked at codes 15, 47 and 63 only: a model off by 3% FS at codes 4 and 8
       still passes.
     - low
     - The model command simulates the whole generator and compares each code that it fires, and
       the model's own linearity is judged over every code from 4 to 63. To fit the CI budget
       (R18) the whole-generator run now fires codes 4, 32 and 63 only. A model error at a code
       not compared shows in the model's linearity or, where the transistors share it, in the amp
       bench's, unless the two lie under 2% FS each with opposite signs.
     - model bench (agreement_pct_fs at codes 4, 32 and 63, with the error at each printed; rows
       model_linearity and model_linearity_code2 over every code).
   * - S1
     - A tap that fires one cell of 63 (code3[5:1] tied low) still fits trigger 6 with a weight of
       1, so main.pulses reads 4. Swapped code bits pass too, because main used only codes 0
       and 63.
     - high
     - A tap counts only if its single-tap peak is within 20% of tap 1's and its peak follows the
       previous tap's by 90 to 300 ps. Six more triggers walk one bit through all four taps at
       once, and a fit against the code-63 pulses checks every bit to 30%.
     - main bench (pulses, code_bit_errors); unit tests with a one-cell tap and two swapped bits;
       the planted fault tap3_bits_tied_low. With code3[5:1] tied to vss (signoff sim of the main
       testbench at tt on a patched copy, schematic)
       the fitted weights were 0.99, 0.98, 1.07 and 1.00, so the old count was 4, while tap 3's peak
       was 0.93 mV against 54.7 mV. The count is now 3 and six code bits fail.
   * - R10
     - ff_cold at 1.98 V, code 63: vsw was fixed against vss while the dump gate swings to vdd, so
       the X swing grew from 0.39 V at 1.62 V to 0.74 V at 1.98 V. X took 78 ps of a 141 ps
       interval to fall, and the full-scale peak was 29.0 mV.
     - high
     - vsw from a replica of the cell at rest (R15), so the swing is the output device's Vgs at the
       unit current less its Vgs at the rest fraction, near 0.3 V at every supply.
     - pulse bench rows x_swing and window at every corner and both supply ends; amplitude and
       peak_supply_ends rows.
   * - R11
     - tt, code 63: at the top of the pulse the output devices carried 35 uA of the tail's
       46.8 uA. The cascode was in triode and the tail node's drain junction took part of the
       current, so out flattened at 55.7 mV instead of about 70 mV.
     - high
     - The cascode keeps 50 mV of Vds past its Vdsat through the whole pulse at every corner and
       supply end.
     - pulse bench rows share (95% or more of 63 unit currents at the top of the pulse) and
       cascode_margin, at every corner and both supply ends.
   * - R12
     - ss_cold at 1.62 V: the threshold-limited starved pair gave a 224 ps dump-to-kill interval
       there and 141 ps at ff_cold and 1.98 V, and the FWHM was 253.7 ps.
     - high
     - The interval comes from a current into a kit capacitor followed by a plain inverter.
     - pulse bench row interval at every corner and both supply ends; width row.
   * - R13
     - Crossings of the ranges bound before the locked corners did: ff at 125 C and 1.62 V left the
       cascode 5.7 mV past its Vdsat, ss at 125 C and 1.98 V put X 108.8 mV above the tail pair's
       edge, and ss_cold with res and cap low gave a 253.5 ps FWHM.
     - medium
     - The pulse, bias and delay benches are run once at the crossings, and a crossing that binds
       becomes a row of the project's own placed with corners and at.
     - crossing runs recorded in the design notes; the crossing rows in the signoff configuration.
   * - R14
     - 125 C, tap 1 at code 4 and the other taps at 0: every kill line fired whatever the code, so
       about 250 idle cells stepped their rest leak. The code-0 far-end excursion was 1.07 mV at
       ss_hot and the correlation 0.954.
     - high
     - Each cell's kill gate is driven through a NAND with its bit and an inverter, a copy of the
       dump gate's NAND, so an idle cell's kill device never turns on. A code bit's weight is its
       pulse less the code-0 pulse, so feedthrough is judged once.
     - pulse bench row quiet (0.25 mV or less) at every corner; main bench code_bits; correlation
       row.
   * - R15
     - vsw set at vdd less a resistor drop gives a 0.39 V swing at ss_hot with res high and a 0.7%
       rest leak at ff and 125 C with res low. A PMOS drop is at least abs(Vtp), 0.8 to 1.2 V.
     - high
     - A dump replica at the unit current with its gate at vdd shares its source with a
       diode-connected output replica fed a small fixed fraction of the unit current, so the rest
       leak is a ratio over process, temperature and body effect.
     - bias bench (leak_pct, x_margin_mv, steer_margin_v) at every corner and both supply ends; the
       crossing runs.
   * - R16
     - ss_cold at 1.62 V: a switched output gate's driver would run from a rail about 0.3 V below
       vdd, whose PMOS has about 1.3 V of Vsg against abs(Vtp) near 1.2 V, so the gate takes over
       1 ns to rise.
     - high
     - The option is not used. The output gate stays on vsw.
     - not applicable, the circuit has no such driver.
   * - R17
     - Any corner at the interval's floor: at 5.6 fF on X a 0.30 to 0.35 V swing takes 32 to 37 ps to
       fall 90%, so the 110 ps window budget did not fit a 125 ps interval.
     - medium
     - The conduction window is budgeted at 75 ps or more.
     - pulse bench row window at every corner and both supply ends.
   * - R18
     - A whole CI run on 2 cores: a model bench of eight whole-generator triggers, its fault rerun at
       every corner and sta ring runs of 350 ns add up to about 290 CPU minutes, 145 minutes of wall
       time against CI's 120-minute stop.
     - medium
     - The whole run stays at or under 180 CPU minutes. Rows sit on the shortest bench that shows
       them and faults aim at short benches. The arrays are simulated with their parallel fingers
       merged, and signoff gets at most two jobs.
     - wall and CPU time of the CI run, recorded in the README: 148.4 CPU minutes and 78.6 minutes
       of wall time with two jobs at a time for the clean-clone .ci/run of commit 4fee42f, with every
       bench on the package and all six planted faults.
   * - R19
     - tt and ss_cold with vsw forced to vdd - 0.3 V as a probe: the peak rose to 64 to 70 mV but out
       fell to half 61 to 96 ps after the kill line's 50% point, so the FWHM was 211 ps at tt and
       294 ps at ss_cold at 1.62 V.
     - high
     - The kill device (3 um) is wider than the output device (2.6 um) and is driven by its own
       inverter in every cell, so its gate edge is fast whatever the line's load.
     - pulse bench row turnoff (out at half within 50 ps of the kill gate's 50% point) at every
       corner and both supply ends; width and width_typ rows.
   * - R20
     - Every generator bench fed the generator from one ideal vdd, and the far-end load returned to
       that node. The eight line drivers charge about 11 pC a trigger with edges near 10 mA, and the
       cells' NAND2s about 1 pC more in proportion to the code, while out is referenced to on-chip
       vdd through the termination. Behind a real package that is tens of mV at out.
     - high
     - Two supply domains: vdd and vss for the tails, cascodes, dump and kill drains, termination
       and tail bias, vddd and vssd for everything that switches. On-chip decoupling in each
       (tc_decap). The package model of benches/board.inc (two pins of 1 nH and 0.2 ohm for each
       supply, board sources decoupled by 100 nF) in every generator bench, with the far-end load
       returned on the board side.
     - Every generator bench and the delay and ring benches run on the package model (deck
       parameter package = 1), and every row reads it. Two repairs made that hold: the cells' switching
       NMOS in a deep n-well on vssd, and on-chip buffers on the code inputs
       (doc/attempts/package_4.md and package_5.md). The quiet and falling rows are open with their
       causes in signoff/pending. code_bits holds at every corner since the main testbench walks
       the bits down from bit 5, so that bit 0 does not follow a full-scale pulse.
   * - R21
     - Main bench at 100 MHz and 50% duty with all four taps at 63: the far-end excursion after a
       falling edge is 2.8 to 4.2 mV, opposite in sign to the pulse, while the row of our own reads
       the easier one-tap case of the pulse bench.
     - medium
     - The row reads main.falling_mv at every corner, and the cell is repaired until it holds.
     - not built yet: open item falling_edge_ghost in signoff/pending; main.falling_mv is printed
       at every corner meanwhile.
   * - R22
     - Pulse bench at ss_hot and ss_cold at 1.62 V: tc_frontend carries no wire loads, and each fF
       on the ramp moves the interval by about 3 ps.
     - medium
     - Estimated wire loads on every front-end node, the timer capacitor re-centred, a row with
       5 fF more on the ramp.
     - not built yet: open item frontend_wire_loads in signoff/pending.
   * - R23
     - Pulse bench at ss_hot and 1.62 V: out carries about 1.5 pF with the drawn arrays against a
       1 pF budget, so share (86.5%) and turn-off (62.3 ps) miss, and the recorded attempts resized
       gates and drivers while naming the output pole as the cause.
     - medium
     - The lighter array with out gathered in fewer places (about 220 fF an array), then the rows
       again, with attempts aimed at the output pole.
     - not built yet: open items share, share_ff_hot and turnoff, and output_capacitance, in
       signoff/pending.
   * - R24
     - Amp bench at ff_cold: the default truncation error read the full-scale peak at 69.4 mV where
       a converged step gives 64.8 mV, and the mismatch samples mostly measured step noise.
     - medium
     - The amp bench tightens the step across each pulse itself, and CI's CPU is found elsewhere.
     - amp rows; the comparison against a 2 ps step ceiling at tt and ff_cold on the extracted
       array with the package, in doc/design_notes.md (section "Far-end readings against a
       converged step"): every peak within 0.21% at tt, and at ff_cold within 0.48% but for code 4,
       which reads 1.10% low (0.07% of full scale) on reltol's tolerance against the far end's level.
       That code stands on the open list (reading_step_extracted).
   * - R25
     - A code bit that changes 0.3 to 1.4 ns after a rising edge fires neither code, and no bench
       changes a code near an edge.
     - medium
     - The allowed window for code changes, from a run, in the datasheet.
     - not built yet: open item operating_limits in signoff/pending.
   * - R26
     - A 300 ps trigger high time, or a rising edge 1 ns after a falling one, is neither stated nor
       simulated.
     - medium
     - Minimum high and low times from runs at ss_cold 1.62 V and ff_cold 1.98 V, in the datasheet.
     - not built yet: open item operating_limits in signoff/pending.
   * - R27
     - iref 20% low at ss_cold and 1.62 V stretches the interval by 35 to 50 ps and the width to
       about 250 ps.
     - medium
     - iref as a deck parameter, rows at 90 and 110 uA where width and peak bind, the tolerance in
       the datasheet.
     - not built yet: open item operating_limits in signoff/pending.
   * - R28
     - The model reads a code of 6'bx as 0, books two pulses for a trigger going 0, X, 1, and runs
       the ring with trig high.
     - medium
     - Pulses only on clean rising edges, an error on X or Z at an edge, the ring only while trig is
       low, a warning below the minimum trigger times.
     - not built yet: open item model_bad_inputs in signoff/pending.
   * - R29
     - Power-up: vsw settles through its 0.13 uA trickle in about 25 us, with pulses near half
       height until then. Start-up is not stated.
     - low
     - Both waits from a transient with the supplies and iref ramped, in the datasheet.
     - not built yet: open item operating_limits in signoff/pending.
   * - R30
     - Groups 4 and 5 hold all 28 edge cells of the drawn array and there is no dummy ring, so any
       radial gradient or edge effect maps onto their ratio.
     - low
     - A ring of dummy cells or a map that shares the edge among the groups, chosen with its area.
     - not built yet: open item array_edges in signoff/pending.
   * - R31
     - vdd 50 mV above vddd with vsw's replica dump gate left on vdd: the rest leak rises about 4.4
       times, to 1.0 to 1.6%. With vddd 50 mV above vdd the X swing reaches 0.378 V at ss_hot.
     - high
     - vsw's replica dump gate, its trickle and its capacitors on vddd, vsp on vddd and vsn on vssd,
       so vsw follows the cells' dump gates in level and droop.
     - bias bench row bias_leak_domains (vddd 50 mV above and below vdd) and pulse bench row
       x_swing_domains.
   * - R32
     - A shared vss with 300 pF on vddd and 1 nH a pin: the line drivers' charge returns through vss,
       which vdd's decoupling ties to vdd, so about 5 mV reaches the far end at code 0.
     - high
     - vddd returns through vssd, with pins of its own, and quiet is read on a code-0 trigger that
       follows a full-scale one.
     - pulse bench rows quiet (with the package) and quiet_ideal (pins shorted, tt and ff_cold at
       1.98 V), both read on a code-0 trigger after a full-scale one; both are open (signoff/pending)
       on the rest leak's cause. At 1.98 V the package adds 0.03 mV at ff_cold but 0.14 to
       0.21 mV at tt, ss_hot and ss_cold, over the 0.1 mV allowed (open item package_quiet).
   * - R33
     - Eight taps on an inductor line with the termination left at out: taps near out see 16 ohm,
       taps at the open end give 91 mV with echoes.
     - high for that option
     - The termination moves to the line's far end, and each node is trimmed to L/Z0^2.
     - not built yet: open item mode8 in signoff/pending.
   * - R34
     - A half cell with every width halved puts three devices under the kit's 0.42 um minimum.
     - medium
     - Only the tail, cascode, dump, output and kill devices are halved.
     - not built yet: open item mode8 in signoff/pending.
   * - R35
     - An 8-tap configuration at three corners in CI takes the run to about 280 CPU minutes, 140
       minutes on 2 cores.
     - high
     - CI runs the 8-tap function at tt only, and a make target runs the rest; the whole run is
       measured.
     - the four-tap part: the clean-clone CI time in the README, 148.4 CPU minutes. The 8-tap part
       is not built yet (open item mode8 in signoff/pending).
   * - R36
     - The group run fires 5 ns apart, twice the fastest trigger, so at ff_cold the model reads
       3.9% FS high.
     - medium
     - Group run and comparison at 100 MHz, code 63 from rest.
     - model bench at every corner.
