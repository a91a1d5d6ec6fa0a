* Theta-Comb unit cell
.subckt tc_unit vdd vss vddd vssd out trig kill bit vbn vcn vsw

* tail and cascode
xtail tail vbn vss vss sky130_fd_pr__nfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 24 um2 for 1.5% unit mismatch, W/L 24 keeps vdsat under 0.17 V at 125 C
xcascode x vcn tail vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ W 6 for a low Vdsat at ss_hot, short to keep the drain small on x

* switches on x
* Each device on x is drawn as two fingers around a shared x diffusion. The junctions set most of
* C_X, and halving them halves the x fall at ss_hot.
xdump vdd dump x vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.435 pd=7.16 ps=3.58 $ W 3 lifts x at rest for the tail pair at 1.62 V, replicated in the vsw bias
xoutput out vsw x vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.377 pd=6.36 ps=3.18 $ replicated in the vsw bias; 2.6 um holds the x swing under 0.35 V at ss_hot and 1.98 V
xkill vdd killg x vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.435 pd=7.16 ps=3.58 $ wider than the output for a fast turn-off, no wider so its channel charge kicks x less

* The NMOS of both NAND2s and of the kill inverter stand in a p-well over a deep n-well, with their
* body on vssd, so that their junction and gate charge returns to vssd and not through the substrate
* to vss.

* dump gate NAND
* In an idle cell the trigger edge couples into the dump gate and then shares charge with the stack,
* and x follows the gate, so the rest leak moves. The wide bit PMOS holds that bump near 10 mV.
xnand_pt dump trig vddd vddd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ restores the dump gate well before the kill gate falls
xnand_pb dump bit vddd vddd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ holds the idle dump gate, the bit line is static
xnand_nt dump trig stack vssd sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ trigger on top, 2 um for a fast dump fall against the drawn dump wire
xnand_nb stack bit vssd vssd sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static bit

* kill gate, gated by the bit
* An idle cell must not step its rest leak when the kill line fires, so the kill device only turns on
* in cells whose bit is set. Its line inputs match the dump NAND's, so both lines carry the same load.
xkand_pt killb kill vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ narrow, so the kill gate falls well after the dump gate is back
xkand_pb killb bit vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ drawn in one strip with the line PMOS
xkand_nt killb kill kstack vssd sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the dump NAND
xkand_nb kstack bit vssd vssd sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the dump NAND
* A fast falling kill gate kicks x well below its rest level once the dump is back, and the output
* of every cell that fired then leaks a burst into out. The long pull-down spreads the fall over about
* 0.5 ns, which the dump absorbs.
xkinv_p killg killb vddd vddd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fast rising edge on the kill gate and its drawn wire
xkinv_n killg killb vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ the kill gate falls over about 0.5 ns while the dump holds x, and killb stays light

.ends tc_unit
