Design review of the Theta-Comb plan
====================================

The plan was reviewed against the Theta-Comb specification before any circuit was drawn, by hand
calculation from the kit's model parameters. Every fault below was fixed in the plan before design
started, and each one has a bench or run that keeps it fixed. A later pass over the plan added the
cases marked S1 onwards.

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
       array is pending with the layout.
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
     - bias bench at every corner and both supply ends (x_margin_mv, steer_margin_v, tail_sat_mv,
       cas_sat_mv), rows of our own.
   * - R6
     - A synchronous 10-bit counter misses setup at ss_cold and ss_hot, because the ring period
       stays near 1.5 ns while the slow library needs 1.6 to 2.1 ns. A prescaler halves the
       resolution. The kit has no 125 C Liberty.
     - medium
     - Only toggle flops run at the ring rate and the low bits ripple, with every bit read. ss_hot
       is timed at the slower of the kit's two 1.60 V ss libraries.
     - sta bench (setup_slack_ns, hold_slack_ns) and logic bench, both pending.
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
     - model bench (agreement_pct_fs), pending.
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
