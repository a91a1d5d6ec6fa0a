* Theta-Comb tap front end
.subckt tc_frontend vdd vss tap trig kill vsn vsp

* input buffer
xin_p in_bar tap vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ small, the whole load on the delay line
xin_n in_bar tap vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as above
xbuf_p edge in_bar vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fans out to both line paths
xbuf_n edge in_bar vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ as above

* trigger line driver
xtpre_p trig_pre edge vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.31 as=1.31 pd=9.58 ps=9.58 $ fanout 4 into the driver
xtpre_n trig_pre edge vss vss sky130_fd_pr__nfet_01v8 w=2.25 l=0.15 ad=0.65 as=0.65 pd=5.08 ps=5.08 $ as above
xtdrv_p trig trig_pre vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ fast edge, so the Miller load of the switching NANDs moves it little
xtdrv_n trig trig_pre vss vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ as above

* starved pair
xsa_ps sa_p vsp vdd vdd sky130_fd_pr__pfet_01v8 w=8.8 l=1 ad=2.55 as=2.55 pd=18.18 ps=18.18 $ 2.2 times the vsp diode, sets the dump to kill interval
xsa_p slow_a edge sa_p vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch
xsa_n slow_a edge sa_n vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ switch
xsa_ns sa_n vsn vss vss sky130_fd_pr__nfet_01v8 w=4.4 l=1 ad=1.28 as=1.28 pd=9.38 ps=9.38 $ 2.2 times the vsn diode, sets the dump to kill interval
xsb_ps sb_p vsp vdd vdd sky130_fd_pr__pfet_01v8 w=8.8 l=1 ad=2.55 as=2.55 pd=18.18 ps=18.18 $ as in the first stage
xsb_p slow_b slow_a sb_p vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch
xsb_n slow_b slow_a sb_n vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ switch
xsb_ns sb_n vsn vss vss sky130_fd_pr__nfet_01v8 w=4.4 l=1 ad=1.28 as=1.28 pd=9.38 ps=9.38 $ as in the first stage

* kill line driver, a copy of the trigger driver
xkpre_p kill_pre slow_b vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.31 as=1.31 pd=9.58 ps=9.58 $ matched
xkpre_n kill_pre slow_b vss vss sky130_fd_pr__nfet_01v8 w=2.25 l=0.15 ad=0.65 as=0.65 pd=5.08 ps=5.08 $ matched
xkdrv_p kill kill_pre vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ matched
xkdrv_n kill kill_pre vss vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ matched

.ends tc_frontend
