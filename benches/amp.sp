Theta-Comb amp testbench: tap 1 through eight codes, the others at 0
.include ../cells/theta_comb.spice
.include ../cells/tc_tap.spice
.include board.inc

* The eight codes are fired 5 ns apart, which is as long as a pulse, its falling-edge excursion and
* the bit lines need, so that the deck stays short for the six mismatch samples.
.param t0=1n tp=5n tsw=1.5n

* supplies and reference
* The chip sits behind the package pins (package = 1); package = 0 shorts them for a comparison.
.param package=1
xboard vdd vss vddd vssd vdd_board vddd_board board pins={package}
iref vdd_board iref 100u
rref vdd_board iref 1meg

* trigger, 100 ps edges through 50 ohm, high for 2.5 ns
vtrig trigsrc 0 pulse(0 {vdd} {t0} 100p 100p 2.4n {tp})
rtrig trigsrc trig 50
vring ringsrc 0 0
rring ringsrc ring_en 1k

* generator and load
xdut vdd vss vddd vssd trig ring_en iref out ring_out
+ code1_0 code1_1 code1_2 code1_3 code1_4 code1_5
+ code2_0 code2_1 code2_2 code2_3 code2_4 code2_5
+ code3_0 code3_1 code3_2 code3_3 code3_4 code3_5
+ code4_0 code4_1 code4_2 code4_3 code4_4 code4_5 theta_comb
xline out far line50
rfar far vdd_board 50
cring ring_out 0 5f

* tap 1 codes 4 8 15 16 32 63 31 47 in slots 0 to 7; each bit source reaches its new value 1.5 ns
* before its trigger, after the falling-edge excursion of the slot before
xc1_0 code1_0 codebit tsw={tsw} e2=1 e5=1 e6=1 e7=1
xc1_1 code1_1 codebit tsw={tsw} e2=1 e5=1 e6=1 e7=1
xc1_2 code1_2 codebit tsw={tsw} e0=1 e2=1 e5=1 e6=1 e7=1
xc1_3 code1_3 codebit tsw={tsw} e1=1 e2=1 e5=1 e6=1 e7=1
xc1_4 code1_4 codebit tsw={tsw} e3=1 e5=1 e6=1
xc1_5 code1_5 codebit tsw={tsw} e4=1 e5=1 e7=1

* other taps idle
vzero zero 0 0
rc2_0 zero code2_0 1k
rc2_1 zero code2_1 1k
rc2_2 zero code2_2 1k
rc2_3 zero code2_3 1k
rc2_4 zero code2_4 1k
rc2_5 zero code2_5 1k
rc3_0 zero code3_0 1k
rc3_1 zero code3_1 1k
rc3_2 zero code3_2 1k
rc3_3 zero code3_3 1k
rc3_4 zero code3_4 1k
rc3_5 zero code3_5 1k
rc4_0 zero code4_0 1k
rc4_1 zero code4_1 1k
rc4_2 zero code4_2 1k
rc4_3 zero code4_3 1k
rc4_4 zero code4_4 1k
rc4_5 zero code4_5 1k

.save v(trig) v(far) v(vdd) v(vdd_board) v(xdut.vsw) v(xdut.vbn)
* The edges set the step, and a 400 ps ceiling keeps the idle part of each slot cheap. The run
* stops 2.4 ns after the last rising edge, once its pulse has been read and before its falling edge.
.tran 5p 38.4n 0 400p

.control
set wr_singlescale
set wr_vecnames

* run with trtol 0.25 across each pulse
* ngspice's default truncation-error tolerance (trtol 7) takes steps of about 30 ps across a pulse, and
* with the package even trtol 2 read the far-end peaks 4 to 8% high. trtol 0.25 read every peak within
* 0.41% of a run with a 2 ps step ceiling at tt, with windows to 1.15 ns (doc/design_notes.md). Each
* window now runs from 150 ps to 1.45 ns after a rising trigger edge, which covers the front end's edges,
* the cells' switching and the far-end pulse's top at every corner (it ends about 1.4 ns after the edge
* at ss_cold). A window opens and closes at the first step past its stop time, with one stop set at a
* time, because a stop on an exact time was once missed and the run started over from time 0.
let slots = 8
let open = 1.15e-9
stop when time > $&open
run
let slot = 0
while slot < slots
  delete all
  option trtol=0.25
  let close = open + 1.3e-9
  stop when time > $&close
  resume
  delete all
  option trtol=7
  let slot = slot + 1
  let open = open + 5e-9
  if slot < slots
    stop when time > $&open
  end
  resume
end

* bias disturbance at code 4 (slot 0) and code 63 (slot 5)
meas tran vsw_rest_4 avg v(xdut.vsw) from=0.2n to=0.9n
meas tran vsw_min_4 min v(xdut.vsw) from=1n to=3.4n
meas tran vsw_rest_63 avg v(xdut.vsw) from=25.2n to=25.9n
meas tran vsw_min_63 min v(xdut.vsw) from=26n to=28.4n
meas tran vbn_rest_63 avg v(xdut.vbn) from=25.2n to=25.9n
meas tran vbn_min_63 min v(xdut.vbn) from=26n to=28.4n
let vsw_dip_4_mv = (vsw_rest_4 - vsw_min_4) * 1e3
let vsw_dip_63_mv = (vsw_rest_63 - vsw_min_63) * 1e3
let vbn_dip_63_mv = (vbn_rest_63 - vbn_min_63) * 1e3
print vsw_dip_4_mv vsw_dip_63_mv vbn_dip_63_mv
wrdata amp_far.txt v(trig) v(far) v(vdd) v(vdd_board)
.endc
.end
