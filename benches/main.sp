Theta-Comb main testbench: basis pulses per trigger and supply power
.include ../cells/theta_comb.spice
.include ../cells/tc_tap.spice
.include board.inc

.param t0=1n tp=6n tsw=1.7n

* supplies and reference
* The chip sits behind the package pins (package = 1); package = 0 shorts them for a comparison.
.param package=1
xboard vdd vss vddd vssd vdd_board vddd_board board pins={package}
iref vdd_board iref 100u
rref vdd_board iref 1meg

* trigger, 100 ps edges through 50 ohm
* Slots 0 to 10 are 6 ns apart and high for 2.5 ns, which the code walk needs and no more. Slot 11 is
* one period of 100 MHz at 50% duty, for the supply power and the falling-edge excursion.
vtrig trigsrc trig_last pulse(0 {vdd} {t0} 100p 100p 2.4n {tp} 11)
vtrig_last trig_last 0 pulse(0 {vdd} {t0 + 11 * tp} 100p 100p 4.9n 10n 1)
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

* code schedule
* Slot 0 fires nothing, slots 1 to 4 one tap each at 63, slots 5 to 10 walk a single bit through all
* four taps at once, from bit 5 down to bit 0, and slot 11 fires all four at 63. The walk goes down
* because a pulse's aftermath behind the package still moves the far end at the next trigger, by up to
* 0.8 mV/ns after a full-scale pulse, so bit 0 (about 1 mV) follows bit 1 and not a full-scale slot.
* Each bit changes from 1.6 to 1.8 ns after the falling edge of the slot before, once the taps'
* trigger lines are low, and 1.7 ns before its own trigger, inside the code-change window.
xc1_0 code1_0 codebit tsw={tsw} e1=1 e10=1 e11=1
xc1_1 code1_1 codebit tsw={tsw} e1=1 e9=1 e11=1
xc1_2 code1_2 codebit tsw={tsw} e1=1 e8=1 e11=1
xc1_3 code1_3 codebit tsw={tsw} e1=1 e7=1 e11=1
xc1_4 code1_4 codebit tsw={tsw} e1=1 e6=1 e11=1
xc1_5 code1_5 codebit tsw={tsw} e1=1 e5=1 e11=1
xc2_0 code2_0 codebit tsw={tsw} e2=1 e10=1 e11=1
xc2_1 code2_1 codebit tsw={tsw} e2=1 e9=1 e11=1
xc2_2 code2_2 codebit tsw={tsw} e2=1 e8=1 e11=1
xc2_3 code2_3 codebit tsw={tsw} e2=1 e7=1 e11=1
xc2_4 code2_4 codebit tsw={tsw} e2=1 e6=1 e11=1
xc2_5 code2_5 codebit tsw={tsw} e2=1 e5=1 e11=1
xc3_0 code3_0 codebit tsw={tsw} e3=1 e10=1 e11=1
xc3_1 code3_1 codebit tsw={tsw} e3=1 e9=1 e11=1
xc3_2 code3_2 codebit tsw={tsw} e3=1 e8=1 e11=1
xc3_3 code3_3 codebit tsw={tsw} e3=1 e7=1 e11=1
xc3_4 code3_4 codebit tsw={tsw} e3=1 e6=1 e11=1
xc3_5 code3_5 codebit tsw={tsw} e3=1 e5=1 e11=1
xc4_0 code4_0 codebit tsw={tsw} e4=1 e10=1 e11=1
xc4_1 code4_1 codebit tsw={tsw} e4=1 e9=1 e11=1
xc4_2 code4_2 codebit tsw={tsw} e4=1 e8=1 e11=1
xc4_3 code4_3 codebit tsw={tsw} e4=1 e7=1 e11=1
xc4_4 code4_4 codebit tsw={tsw} e4=1 e6=1 e11=1
xc4_5 code4_5 codebit tsw={tsw} e4=1 e5=1 e11=1

.save v(trig) v(far) v(vdd) v(vdd_board) v(vddd_board) i(v.xboard.vsense_a) i(v.xboard.vsense_d)
* The edges set the step, and a 400 ps ceiling keeps the idle part of each slot cheap.
.tran 5p 77n 0 400p

.control
set wr_singlescale
set wr_vecnames
run
* supply power over slot 11's period: both domains at the package, iref and the far-end load
let power_a = v(vdd_board) * i(v.xboard.vsense_a)
let power_d = v(vddd_board) * i(v.xboard.vsense_d)
let power_load = v(vdd_board) * (v(vdd_board) - v(far)) / 50
meas tran pa avg power_a from=67n to=77n
meas tran pd avg power_d from=67n to=77n
meas tran pl avg power_load from=67n to=77n
let supply_mw = (pa + pd + pl + v(vdd_board)[0] * 100u) * 1e3
let analog_mw = pa * 1e3
let digital_mw = pd * 1e3
print analog_mw digital_mw
print supply_mw
wrdata main_far.txt v(trig) v(far) v(vdd) v(vdd_board)
.endc
.end
