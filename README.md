# Theta-Comb

Theta-Comb is a four-tap distributed pulse-waveform generator for the transmitter of an automotive
ultra-wideband ranging chip, on SKY130 at 1.8 V. A trigger edge runs down a current-starved delay line,
and each of the four taps fires one short current pulse into a shared, back-terminated 50 ohm output
when the edge reaches it. Each tap is a 6-bit array of 63 edge-combining current-steering cells, so its
code sets the pulse amplitude and leaves the bias alone. The transmitted waveform is the sum of the four
weighted, delayed basis pulses. For production test, ring_en closes the delay line into a ring
oscillator, and a small SystemVerilog counter measures its period against the tester's 100 MHz clock.

Every circuit is hand-written SPICE on the kit's nfet_01v8 and pfet_01v8. This is a first cut on
schematics: corners, mismatch and the drawn array come next.

```
 trig ->[inverting input]->[head NAND]->[stage 1]-t1->[stage 2]-t2->[stage 3]-t3->[stage 4]-t4
                                 ^                    |            |            |            |
 ring_en ---------------->[closing NAND]<-[starved inverter]<------+------------+------------+
                                                      v            v            v            v
 code1..code4 (static) --------------------------->[tap 1]     [tap 2]      [tap 3]      [tap 4]
                                   front end: trigger line, starved pair, kill line
                                   array: 63 unit cells, each with its own NAND2 on its group bit
 iref ->[bias]= vbn vcn vsw vsn vsp (decoupled) = every tap and stage
                                                      +------------+-----+------+------------+
                                          vdd -[50 ohm poly]-----------+ out -> 50 ohm line -> 50 ohm to vdd
 ring_out <-[buffer]<- t4          tc_ring_counter: ring_out, clk_ref -> count[9:0], done
```

## How a pulse is made

At rest each unit cell's cascoded tail current (47.6 uA, 3 mA over 63 cells) flows through a dump device
to vdd. A rising edge on the tap's trigger line pulls the cell's NAND2 output low, the dump device turns
off and the current moves to the output device, whose gate sits on vsw. One dump-to-kill interval later
(150 ps is the design target) the tap's kill line, delayed by a local starved inverter pair, turns on a
third device that takes the current away again. Each cell therefore emits one short current pulse on a rising edge only. On the falling edge the
dump gate comes back one NAND delay after the trigger line falls, well before the kill line falls, so
the output sees nothing.

## Set-up

Two commands do the whole set-up on a fresh machine of this project's kind (Debian with ngspice 45,
Icarus Verilog 13, the SKY130 kit under `$PDK_ROOT` and the `signoff` command installed):

| Command | What it does |
|---|---|
| `make run` | installs the Python packages, runs the main testbench at tt, prints its figures (pulses among them) and draws the far-end waveform to `build/run/main_far_end.png`, with trigger 6 alone in `build/run/main_far_end_all_taps.png` |
| `make test` | installs the Python packages, runs the unit tests of the measurement scripts, then `signoff run` on every configuration in `signoff/` |

`signoff` is the project's sign-off tool and the project needs it. It runs the testbenches over the
corners and mismatch samples and holds each figure to the Theta-Comb specification. Its last line is
the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is
on the open list `signoff/pending`, which CI prints at the end of every run.

## Results

All figures below come from the schematic (no layout yet), in one whole `signoff run
signoff/theta_comb.toml` of this first cut on 8 cores (15 minutes of wall time, 100 CPU minutes). The
worst value over the corners is shown, with the corner where it falls. Rows marked open are on
`signoff/pending`. CI also plants one fault (five code bits of tap 3 tied low), which reruns the
main testbench at tt and must bring the pulse count down to 3. A whole `.ci/run` on a clean clone with
this fault took 30 minutes of wall time and 123 CPU minutes on 8 cores (21 minutes for the rows, then
8 minutes for the fault, which runs alone).

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Basis pulses fired per trigger (main.pulses) | 4 | 4 | every corner | met |
| Supply power, all taps at 63 | at most 50 mW | 23.1 mW | tt | met |
| Linearity, codes 4 to 63 | at most 2% FS | 1.28% FS | ff_cold | met |
| Linearity, 6 mismatch samples | at most 2% FS | 0.93% FS | tt, sample 3 | met |
| Full-scale peak at the far end | at least 50 mV | 29.8 mV | ff_cold | open (54.7 mV at tt) |
| Correlation with the code-63 pulse | at least 0.95 | 0.954 | ss_hot | met |
| FWHM at code 63, slow corners | at most 250 ps | 253.7 ps | ss_cold, 1.62 V | open |
| FWHM at code 63, tt (stretch) | at most 180 ps | 131.8 ps | tt | met |
| Tap delay | 90 to 300 ps | 100.0 to 208.1 ps | ff_cold 1.98 V, ss_cold 1.62 V | met |
| Tap delay mismatch sigma, 20 samples | at most 8 ps | 2.83 ps | tt, taps 2 to 3 | met |
| Ring-mode tap delay against transient | within 5% | -3.17% | ss_cold | met |
| Model rows, counter logic, route and slack | | not built | | open |

![Far-end waveform with all four taps at code 63](doc/plots/main_far_end_all_taps.png)

The plot shows trigger 6 of the main testbench at tt on the schematic, from the same signoff run, where
all four taps fire at code 63 about 140 ps apart. It was drawn by `scripts/plot_far_end.py`, which
`make run` calls on a fresh run of the main testbench.

Rows of our own:

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| t1 to t4 rise in order (delay.ordered) | 1 | 1 | every corner | met |
| Code bits off their weight by over 30% | 0 | 4 | ss_hot | open |
| X above the tail pair's saturation edge | 50 to 100 mV | 64.0 to 111.7 mV | ss_cold 1.98 V | open |
| Steering margin vdd - vsw | at least 0.25 V | 0.369 V | ss_hot 1.62 V | met |
| Tail and cascode Vds past Vdsat | at least 0 | 20.7 mV, 28.7 mV | ss_cold 1.62 V, ss_hot 1.62 V | met |

## Files

| Path | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block: tc_unit, tc_array, tc_frontend, tc_delay, tc_bias, tc_term, and the levels above, tc_tap and theta_comb |
| `benches/` | ngspice testbenches (main, amp, pulse, delay, ring, bias) and the board-side line and code sources |
| `rtl/tc_ring_counter.sv` | ring-period counter for production test |
| `scripts/` | post-processing of the main and amp testbenches, and the far-end plot |
| `tests/` | unit tests of the scripts, with their inputs in `tests/cases/` |
| `signoff/` | the signoff configuration, the locked limits and the open list |
| `doc/` | design review, design notes |
