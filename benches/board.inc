* Board-side loads and stimuli shared by the generator testbenches

* Board supplies and package
* Each domain has its own board source, decoupled by 100 nF on the board, and reaches the chip through
* two package pins of 1 nH and 0.2 ohm each, as do vss and vssd from the board's ground. offset sets vddd
* apart from vdd. The 0 V sources on the board side carry each domain's supply current. pins scales every
* pin's inductance and resistance, so pins = 0 puts the chip straight on the board's decoupled rails.
* Each pin keeps 1 mohm even then, since pins of 1e-12 ohm in parallel left the solver a wrong operating
* point and a very slow transient.
.subckt board vdd vss vddd vssd vdd_board vddd_board offset=0 pins=1
.param lpin={1n * pins} rpin={max(0.2 * pins, 1m)}

* board sources
vsup source 0 {vdd}
rsup source vdd_board 0.1
cdec vdd_board dec 100n
rdec dec 0 10m
vsupd sourced 0 {vdd + offset}
rsupd sourced vddd_board 0.1
cdecd vddd_board decd 100n
rdecd decd 0 10m

* current senses
vsense_a vdd_board pin_a 0
vsense_d vddd_board pin_d 0

* package pins
lvdd_1 pin_a vdd_1 {lpin}
rvdd_1 vdd_1 vdd {rpin}
lvdd_2 pin_a vdd_2 {lpin}
rvdd_2 vdd_2 vdd {rpin}
lvss_1 0 vss_1 {lpin}
rvss_1 vss_1 vss {rpin}
lvss_2 0 vss_2 {lpin}
rvss_2 vss_2 vss {rpin}
lvddd_1 pin_d vddd_1 {lpin}
rvddd_1 vddd_1 vddd {rpin}
lvddd_2 pin_d vddd_2 {lpin}
rvddd_2 vddd_2 vddd {rpin}
lvssd_1 0 vssd_1 {lpin}
rvssd_1 vssd_1 vssd {rpin}
lvssd_2 0 vssd_2 {lpin}
rvssd_2 vssd_2 vssd {rpin}
.ends board

* Output pad: pad and ESD capacitance on the chip side, then the bond wire to the line
* on = 0 leaves 1 mohm in its place.
.subckt output_pad chip line on=1
cpad chip 0 {150f * on}
lbond chip bond {1n * on}
rbond bond line {max(0.2 * on, 1m)}
.ends output_pad


* 50 ohm board line, ten LC sections, 100 ps and 0.5 dB
.subckt line50 near far
.param lsec=0.5n csec=0.2p rsec=0.58
r1 near a1 {rsec}
l1 a1 n1 {lsec}
c1 n1 0 {csec}
r2 n1 a2 {rsec}
l2 a2 n2 {lsec}
c2 n2 0 {csec}
r3 n2 a3 {rsec}
l3 a3 n3 {lsec}
c3 n3 0 {csec}
r4 n3 a4 {rsec}
l4 a4 n4 {lsec}
c4 n4 0 {csec}
r5 n4 a5 {rsec}
l5 a5 n5 {lsec}
c5 n5 0 {csec}
r6 n5 a6 {rsec}
l6 a6 n6 {lsec}
c6 n6 0 {csec}
r7 n6 a7 {rsec}
l7 a7 n7 {lsec}
c7 n7 0 {csec}
r8 n7 a8 {rsec}
l8 a8 n8 {lsec}
c8 n8 0 {csec}
r9 n8 a9 {rsec}
l9 a9 n9 {lsec}
c9 n9 0 {csec}
r10 n9 a10 {rsec}
l10 a10 far {lsec}
c10 far 0 {csec}
.ends line50

* One code bit through 1 kohm, high in the trigger slots whose flag is 1. Slot k starts at t0 + k*tp,
* and each bit takes its new value over 200 ps, reaching it tsw ahead of its slot's trigger edge.
.subckt codebit out e0=0 e1=0 e2=0 e3=0 e4=0 e5=0 e6=0 e7=0 e8=0 e9=0 e10=0 e11=0 tsw=2.4n
vbit in 0 pwl(0 {e0*vdd} {t0+tp-tsw-0.2n} {e0*vdd}
+ {t0+1*tp-tsw} {e1*vdd} {t0+2*tp-tsw-0.2n} {e1*vdd}
+ {t0+2*tp-tsw} {e2*vdd} {t0+3*tp-tsw-0.2n} {e2*vdd}
+ {t0+3*tp-tsw} {e3*vdd} {t0+4*tp-tsw-0.2n} {e3*vdd}
+ {t0+4*tp-tsw} {e4*vdd} {t0+5*tp-tsw-0.2n} {e4*vdd}
+ {t0+5*tp-tsw} {e5*vdd} {t0+6*tp-tsw-0.2n} {e5*vdd}
+ {t0+6*tp-tsw} {e6*vdd} {t0+7*tp-tsw-0.2n} {e6*vdd}
+ {t0+7*tp-tsw} {e7*vdd} {t0+8*tp-tsw-0.2n} {e7*vdd}
+ {t0+8*tp-tsw} {e8*vdd} {t0+9*tp-tsw-0.2n} {e8*vdd}
+ {t0+9*tp-tsw} {e9*vdd} {t0+10*tp-tsw-0.2n} {e9*vdd}
+ {t0+10*tp-tsw} {e10*vdd} {t0+11*tp-tsw-0.2n} {e10*vdd}
+ {t0+11*tp-tsw} {e11*vdd})
rbit in out 1k
.ends codebit
