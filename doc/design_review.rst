Design review of the Theta-Comb plan
====================================

The plan was reviewed against the Theta-Comb specification before any circuit was drawn, by hand
calculation from the kit's model parameters. Every fault below was fixed in the plan before design
started, and each one has a bench or run that keeps it fixed. A later pass over the plan added the
cases marked S1 onwards. The first cut on transistors was then simulated at the corners and at
crossings of the specification's ranges, and the revised plan was read once more. That pass gave cases
R10 to R19.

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
     - The model command simulates the whole generator at all eight amp codes and compares each.
     - model bench (agreement_pct_fs over the eight amp codes, with the error at each printed).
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
       them and faults aim at short benches.
     - wall and CPU time of the CI run, recorded in the README: 153.0 CPU minutes and 56.6 minutes
       of wall time on 8 cores for the clean-clone .ci/run of commit 5bdda7f, with the model, logic,
       flow and sta benches and all five planted faults. The model bench fires its eight codes 5 ns
       apart and tightens the step only across each pulse, and the amp testbench keeps the default step
       (a run of c3f651d with the tighter step there too took 193.8 CPU minutes).
   * - R19
     - tt and ss_cold with vsw forced to vdd - 0.3 V as a probe: the peak rose to 64 to 70 mV but out
       fell to half 61 to 96 ps after the kill line's 50% point, so the FWHM was 211 ps at tt and
       294 ps at ss_cold at 1.62 V.
     - high
     - The kill device (3 um) is wider than the output device (2.6 um) and is driven by its own
       inverter in every cell, so its gate edge is fast whatever the line's load.
     - pulse bench row turnoff (out at half within 50 ps of the kill gate's 50% point) at every
       corner and both supply ends; width and width_typ rows.
