* Theta-Comb unit cell
.subckt tc_unit vdd vss out trig kill bit vbn vcn vsw

* tail and cascode
xtail tail vbn vss vss sky130_fd_pr__nfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 24 um2 for 1.5% unit mismatch, W/L 24 keeps vdsat under 0.17 V at 125 C
xcascode x vcn tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ short to keep the drain small on x

* switches on x
xdump vdd dump x vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ rest path, replicated in the vsw bias
xoutput out vsw x vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ replicated in the vsw bias
xkill vdd killg x vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the output so it takes the current fast

* dump gate NAND
xnand_pt dump trig vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, light on the trigger line
xnand_pb dump bit vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as the trigger pull-up
xnand_nt dump trig stack vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trigger on top for the fast falling dump edge
xnand_nb stack bit vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static bit

* kill gate, gated by the bit
* An idle cell must not step its rest leak when the kill line fires, so the kill device only turns on
* in cells whose bit is set. The NAND matches the dump NAND, so both lines carry the same load.
xkand_pt killb kill vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as the dump NAND
xkand_pb killb bit vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as the dump NAND
xkand_nt killb kill kstack vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the dump NAND
xkand_nb kstack bit vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the dump NAND
xkinv_p killg killb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast rising edge on the kill gate
xkinv_n killg killb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2:1 for a mid-rail trip

.ends tc_unit
