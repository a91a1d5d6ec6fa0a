* Theta-Comb tap front end
.subckt tc_frontend vddd vssd tap trig kill vsn vsp

* input buffer
xin_p in_bar tap vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ small, it shares the tap with the timer switch
xin_n in_bar tap vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as above
xbuf_p edge in_bar vddd vddd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fans out to both line paths
xbuf_n edge in_bar vssd vssd sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ as above

* trigger line driver
xtpre_p trig_pre edge vddd vddd sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ fanout 2 from the buffer, 5 into the driver
xtpre_n trig_pre edge vssd vssd sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.31 as=1.31 pd=9.58 ps=9.58 $ as above
xtdrv_p trig trig_pre vddd vddd sky130_fd_pr__pfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ about 100 ps edges into the drawn line, near 0.5 pF of wire and 63 NAND inputs
xtdrv_n trig trig_pre vssd vssd sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ as above

* kill timer
* The ramp starts from the tap node itself, so the input buffer's delay on the trigger path cancels part of
* the timer's own gate delays over corners, and the vsn current into the capacitor sets the rest.
xreset ramp tap vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ back at vddd within 0.4 ns at ss_cold, yet slow enough that the kill line falls after the dump gate recovers
xswitch ramp tap starve vssd sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ in triode under the starver current, light on the tap
xstarve starve vsn vssd vssd sky130_fd_pr__nfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 12x the vsn diode, 240 uA
xramp_cap ramp vssd sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 $ about 43 fF, sets the interval with the starver
xsense timed ramp vssd vssd sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ trips near Vtn plus 0.2 V, so the ramp stays on the saturated starver
xload timed in_bar vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ full Vsg from in_bar, a fast edge at ss_cold and 1.62 V

* kill line driver, a copy of the trigger driver
xkpre_p kill_pre timed vddd vddd sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ matched
xkpre_n kill_pre timed vssd vssd sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.31 as=1.31 pd=9.58 ps=9.58 $ matched
xkdrv_p kill kill_pre vddd vddd sky130_fd_pr__pfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ matched
xkdrv_n kill kill_pre vssd vssd sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ matched

.ends tc_frontend
