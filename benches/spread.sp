Theta-Comb array testbench: spread of the dump-gate falls over one tap's 63 cells at code 63
.include ../cells/tc_bias.spice
.include ../cells/tc_term.spice

.param t0=0.4n interval=150p

* supplies and reference, the switched domain tied to the analog one
vsup vdd 0 {vdd}
vsupd vddd vdd 0
vgndd vssd 0 0
vref refsup 0 {vdd}
iref refsup iref 100u
rref refsup iref 1meg
xbias vdd 0 vddd vssd iref vbn vcn vsw vsn vsp tc_bias

* trigger and kill edges, 100 ps through 50 ohm into copies of the front end's line drivers
vtrig trigsrc 0 pulse(0 {vdd} {t0} 100p 100p 2n)
rtrig trigsrc trig_in 50
vkill killsrc 0 pulse(0 {vdd} {t0 + interval} 100p 100p 2n)
rkill killsrc kill_in 50
xtpre_p trig_pre trig_in vddd vddd sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
xtpre_n trig_pre trig_in vssd vssd sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.31 as=1.31 pd=9.58 ps=9.58
xtdrv_p trig trig_pre vddd vddd sky130_fd_pr__pfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58
xtdrv_n trig trig_pre vssd vssd sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xkpre_p kill_pre kill_in vddd vddd sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
xkpre_n kill_pre kill_in vssd vssd sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.31 as=1.31 pd=9.58 ps=9.58
xkdrv_p kill kill_pre vddd vddd sky130_fd_pr__pfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58
xkdrv_n kill kill_pre vssd vssd sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58

* code 63, bits high through 1 kohm
vone one 0 {vdd}
rb0 one b0 1k
rb1 one b1 1k
rb2 one b2 1k
rb3 one b3 1k
rb4 one b4 1k
rb5 one b5 1k

* array, out back-terminated to vdd
xdut vdd 0 vddd vssd out trig kill b0 b1 b2 b3 b4 b5 vbn vcn vsw tc_array
xterm vdd out tc_term

.save v(vdd) v(xdut.xunit0.dump) v(xdut.xunit1.dump) v(xdut.xunit2.dump) v(xdut.xunit3.dump)
+ v(xdut.xunit4.dump) v(xdut.xunit5.dump) v(xdut.xunit6.dump) v(xdut.xunit7.dump) v(xdut.xunit8.dump) v(xdut.xunit9.dump)
+ v(xdut.xunit10.dump) v(xdut.xunit11.dump) v(xdut.xunit12.dump) v(xdut.xunit13.dump) v(xdut.xunit14.dump) v(xdut.xunit15.dump)
+ v(xdut.xunit16.dump) v(xdut.xunit17.dump) v(xdut.xunit18.dump) v(xdut.xunit19.dump) v(xdut.xunit20.dump) v(xdut.xunit21.dump)
+ v(xdut.xunit22.dump) v(xdut.xunit23.dump) v(xdut.xunit24.dump) v(xdut.xunit25.dump) v(xdut.xunit26.dump) v(xdut.xunit27.dump)
+ v(xdut.xunit28.dump) v(xdut.xunit29.dump) v(xdut.xunit30.dump) v(xdut.xunit31.dump) v(xdut.xunit32.dump) v(xdut.xunit33.dump)
+ v(xdut.xunit34.dump) v(xdut.xunit35.dump) v(xdut.xunit36.dump) v(xdut.xunit37.dump) v(xdut.xunit38.dump) v(xdut.xunit39.dump)
+ v(xdut.xunit40.dump) v(xdut.xunit41.dump) v(xdut.xunit42.dump) v(xdut.xunit43.dump) v(xdut.xunit44.dump) v(xdut.xunit45.dump)
+ v(xdut.xunit46.dump) v(xdut.xunit47.dump) v(xdut.xunit48.dump) v(xdut.xunit49.dump) v(xdut.xunit50.dump) v(xdut.xunit51.dump)
+ v(xdut.xunit52.dump) v(xdut.xunit53.dump) v(xdut.xunit54.dump) v(xdut.xunit55.dump) v(xdut.xunit56.dump) v(xdut.xunit57.dump)
+ v(xdut.xunit58.dump) v(xdut.xunit59.dump) v(xdut.xunit60.dump) v(xdut.xunit61.dump) v(xdut.xunit62.dump)
.tran 1p 2.4n 0 1p

.control
set num_threads=1
run
meas tran vtop avg v(vdd) from=0.1n to=0.3n
let half = vtop / 2

* first fall of every dump gate
meas tran fall0 when v(xdut.xunit0.dump)=$&half fall=1
meas tran fall1 when v(xdut.xunit1.dump)=$&half fall=1
meas tran fall2 when v(xdut.xunit2.dump)=$&half fall=1
meas tran fall3 when v(xdut.xunit3.dump)=$&half fall=1
meas tran fall4 when v(xdut.xunit4.dump)=$&half fall=1
meas tran fall5 when v(xdut.xunit5.dump)=$&half fall=1
meas tran fall6 when v(xdut.xunit6.dump)=$&half fall=1
meas tran fall7 when v(xdut.xunit7.dump)=$&half fall=1
meas tran fall8 when v(xdut.xunit8.dump)=$&half fall=1
meas tran fall9 when v(xdut.xunit9.dump)=$&half fall=1
meas tran fall10 when v(xdut.xunit10.dump)=$&half fall=1
meas tran fall11 when v(xdut.xunit11.dump)=$&half fall=1
meas tran fall12 when v(xdut.xunit12.dump)=$&half fall=1
meas tran fall13 when v(xdut.xunit13.dump)=$&half fall=1
meas tran fall14 when v(xdut.xunit14.dump)=$&half fall=1
meas tran fall15 when v(xdut.xunit15.dump)=$&half fall=1
meas tran fall16 when v(xdut.xunit16.dump)=$&half fall=1
meas tran fall17 when v(xdut.xunit17.dump)=$&half fall=1
meas tran fall18 when v(xdut.xunit18.dump)=$&half fall=1
meas tran fall19 when v(xdut.xunit19.dump)=$&half fall=1
meas tran fall20 when v(xdut.xunit20.dump)=$&half fall=1
meas tran fall21 when v(xdut.xunit21.dump)=$&half fall=1
meas tran fall22 when v(xdut.xunit22.dump)=$&half fall=1
meas tran fall23 when v(xdut.xunit23.dump)=$&half fall=1
meas tran fall24 when v(xdut.xunit24.dump)=$&half fall=1
meas tran fall25 when v(xdut.xunit25.dump)=$&half fall=1
meas tran fall26 when v(xdut.xunit26.dump)=$&half fall=1
meas tran fall27 when v(xdut.xunit27.dump)=$&half fall=1
meas tran fall28 when v(xdut.xunit28.dump)=$&half fall=1
meas tran fall29 when v(xdut.xunit29.dump)=$&half fall=1
meas tran fall30 when v(xdut.xunit30.dump)=$&half fall=1
meas tran fall31 when v(xdut.xunit31.dump)=$&half fall=1
meas tran fall32 when v(xdut.xunit32.dump)=$&half fall=1
meas tran fall33 when v(xdut.xunit33.dump)=$&half fall=1
meas tran fall34 when v(xdut.xunit34.dump)=$&half fall=1
meas tran fall35 when v(xdut.xunit35.dump)=$&half fall=1
meas tran fall36 when v(xdut.xunit36.dump)=$&half fall=1
meas tran fall37 when v(xdut.xunit37.dump)=$&half fall=1
meas tran fall38 when v(xdut.xunit38.dump)=$&half fall=1
meas tran fall39 when v(xdut.xunit39.dump)=$&half fall=1
meas tran fall40 when v(xdut.xunit40.dump)=$&half fall=1
meas tran fall41 when v(xdut.xunit41.dump)=$&half fall=1
meas tran fall42 when v(xdut.xunit42.dump)=$&half fall=1
meas tran fall43 when v(xdut.xunit43.dump)=$&half fall=1
meas tran fall44 when v(xdut.xunit44.dump)=$&half fall=1
meas tran fall45 when v(xdut.xunit45.dump)=$&half fall=1
meas tran fall46 when v(xdut.xunit46.dump)=$&half fall=1
meas tran fall47 when v(xdut.xunit47.dump)=$&half fall=1
meas tran fall48 when v(xdut.xunit48.dump)=$&half fall=1
meas tran fall49 when v(xdut.xunit49.dump)=$&half fall=1
meas tran fall50 when v(xdut.xunit50.dump)=$&half fall=1
meas tran fall51 when v(xdut.xunit51.dump)=$&half fall=1
meas tran fall52 when v(xdut.xunit52.dump)=$&half fall=1
meas tran fall53 when v(xdut.xunit53.dump)=$&half fall=1
meas tran fall54 when v(xdut.xunit54.dump)=$&half fall=1
meas tran fall55 when v(xdut.xunit55.dump)=$&half fall=1
meas tran fall56 when v(xdut.xunit56.dump)=$&half fall=1
meas tran fall57 when v(xdut.xunit57.dump)=$&half fall=1
meas tran fall58 when v(xdut.xunit58.dump)=$&half fall=1
meas tran fall59 when v(xdut.xunit59.dump)=$&half fall=1
meas tran fall60 when v(xdut.xunit60.dump)=$&half fall=1
meas tran fall61 when v(xdut.xunit61.dump)=$&half fall=1
meas tran fall62 when v(xdut.xunit62.dump)=$&half fall=1

compose falls values fall0 fall1 fall2 fall3 fall4 fall5 fall6 fall7 fall8 fall9 fall10 fall11 fall12 fall13 fall14 fall15 fall16 fall17 fall18 fall19 fall20 fall21 fall22 fall23 fall24 fall25 fall26 fall27 fall28 fall29 fall30 fall31 fall32 fall33 fall34 fall35 fall36 fall37 fall38 fall39 fall40 fall41 fall42 fall43 fall44 fall45 fall46 fall47 fall48 fall49 fall50 fall51 fall52 fall53 fall54 fall55 fall56 fall57 fall58 fall59 fall60 fall61 fall62
let spread_ps = (vecmax(falls) - vecmin(falls)) * 1e12
print spread_ps
.endc
.end
