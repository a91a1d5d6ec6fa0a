* tc_delay: starved delay line with ring closure

* One delay stage: two starved inverters, so every edge meets one NMOS-limited and one PMOS-limited transition.
* The starvers mirror the bias references (vsn: W=2 L=1, vsp: W=4 L=1, 20 uA each) and keep L=1 to match them.
.subckt tc_delay_stage vddd vssd in out vsn vsp

* first inverter
Xpsa psa vsp vddd vddd sky130_fd_pr__pfet_01v8 w=28 l=1 ad=8.12 as=8.12 pd=56.58 ps=56.58 $ 140 uA, 7x the vsp reference
Xpa mid in psa vddd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ ratio to Xna sets rise against fall
Xna mid in nsa vssd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ its Vt mismatch sets the rising sigma
Xnsa nsa vsn vssd vssd sky130_fd_pr__nfet_01v8 w=14 l=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ 140 uA, 7x the vsn reference

* second inverter, drives the tap
Xpsb psb vsp vddd vddd sky130_fd_pr__pfet_01v8 w=88 l=1 ad=25.52 as=25.52 pd=176.58 ps=176.58 $ 440 uA for the tap wire
Xpb out mid psb vddd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ ratio to Xnb sets rise against fall
Xnb out mid nsb vssd sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ passes 440 uA early in the ramp
Xnsb nsb vsn vssd vssd sky130_fd_pr__nfet_01v8 w=44 l=1 ad=12.76 as=12.76 pd=88.58 ps=88.58 $ 440 uA, 22x the vsn reference
.ends

* Matching load for a tap. Every tap carries the same gates as t4 (next stage, closing inverter, ring_out buffer).
.subckt tc_delay_load vddd vssd tap

* closing inverter gates
Xpc c tap vddd vddd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ copy of Xpc in tc_delay
Xnc c tap vssd vssd sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ copy of Xnc in tc_delay

* ring_out buffer gates
Xpr r tap vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of Xpr1 in tc_delay
Xnr r tap vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of Xnr1 in tc_delay
.ends

.subckt tc_delay vddd vssd trig ring_en t1 t2 t3 t4 ring_out vsn vsp

* input stage
Xpi trig_b trig vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2:1 for a mid-rail trip
Xni trig_b trig vssd vssd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast against the 100 ps trig edge

* head NAND
Xpsh psh vsp vddd vddd sky130_fd_pr__pfet_01v8 w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ 240 uA, sets k with Xpsk and Xpsc
Xph1 head trig_b psh vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ parallel pair, one on at a time
Xph2 head loop psh vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as Xph1
Xnh1 head trig_b nh vssd sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, twice Xna's strength
Xnh2 nh loop nsh vssd sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as Xnh1
Xnsh nsh vsn vssd vssd sky130_fd_pr__nfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 240 uA, 12x the vsn reference

* stages and taps
Xs1 vddd vssd head t1 vsn vsp tc_delay_stage
Xs2 vddd vssd t1 t2 vsn vsp tc_delay_stage
Xs3 vddd vssd t2 t3 vsn vsp tc_delay_stage
Xs4 vddd vssd t3 t4 vsn vsp tc_delay_stage
Xl1 vddd vssd t1 tc_delay_load
Xl2 vddd vssd t2 tc_delay_load
Xl3 vddd vssd t3 tc_delay_load

* t4 carries a copy of a stage input in place of the next stage.
Xpa4 a4 t4 vddd vddd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ copy of Xpa in a stage
Xna4 a4 t4 vssd vssd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of Xna in a stage

* closing inverter
Xpsc psc vsp vddd vddd sky130_fd_pr__pfet_01v8 w=64 l=1 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ 320 uA into the return wire
Xpc back t4 psc vddd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ strong enough for 320 uA
Xnc back t4 nsc vssd sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ strong enough for 320 uA
Xnsc nsc vsn vssd vssd sky130_fd_pr__nfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 320 uA, 16x the vsn reference

* closing NAND
Xpsk psk vsp vddd vddd sky130_fd_pr__pfet_01v8 w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ as Xpsh
Xpk1 loop back psk vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as Xph1
Xpk2 loop ring_en psk vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as Xph1
Xnk1 loop back nk vssd sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as Xnh1
Xnk2 nk ring_en nsk vssd sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as Xnh1
Xnsk nsk vsn vssd vssd sky130_fd_pr__nfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ as Xnsh

* ring_out buffer
Xpr1 ring_b t4 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum-ish, light on t4
Xnr1 ring_b t4 vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
Xpr2 ring_out ring_b vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the counter wire
Xnr2 ring_out ring_b vssd vssd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the counter wire

* wire loads
Ct1 t1 vssd 15f
Ct2 t2 vssd 15f
Ct3 t3 vssd 15f
Ct4 t4 vssd 15f
Cback back vssd 45f
Cloop loop vssd 3f
Cring ring_out vssd 20f
Cvsn vsn vssd 40f
Cvsp vsp vssd 40f
.ends
