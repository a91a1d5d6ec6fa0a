Theta-Comb main testbench: basis pulses per trigger and supply power
.include ../cells/theta_comb.spice
.include ../cells/tc_tap.spice
.include board.inc

.param t0=1n tp=10n

* supplies and reference
vsup vdd 0 {vdd}
vref refsup 0 {vdd}
iref refsup iref 100u
rref refsup iref 1meg

* trigger, 100 ps edges through 50 ohm
vtrig trigsrc 0 pulse(0 {vdd} {t0} 100p 100p 4.9n {tp})
rtrig trigsrc trig 50
vring ringsrc 0 0
rring ringsrc ring_en 1k

* generator and load
xdut vdd 0 trig ring_en iref out ring_out
+ code1_0 code1_1 code1_2 code1_3 code1_4 code1_5
+ code2_0 code2_1 code2_2 code2_3 code2_4 code2_5
+ code3_0 code3_1 code3_2 code3_3 code3_4 code3_5
+ code4_0 code4_1 code4_2 code4_3 code4_4 code4_5 theta_comb
xline out far line50
rfar far vdd 50
cring ring_out 0 5f

* code schedule
* Slot 0 fires nothing, slots 1 to 4 one tap each at 63, slot 5 all four at 63,
* and slots 6 to 11 walk a single bit through all four taps at once.
xc1_0 code1_0 codebit e1=1 e5=1 e6=1
xc1_1 code1_1 codebit e1=1 e5=1 e7=1
xc1_2 code1_2 codebit e1=1 e5=1 e8=1
xc1_3 code1_3 codebit e1=1 e5=1 e9=1
xc1_4 code1_4 codebit e1=1 e5=1 e10=1
xc1_5 code1_5 codebit e1=1 e5=1 e11=1
xc2_0 code2_0 codebit e2=1 e5=1 e6=1
xc2_1 code2_1 codebit e2=1 e5=1 e7=1
xc2_2 code2_2 codebit e2=1 e5=1 e8=1
xc2_3 code2_3 codebit e2=1 e5=1 e9=1
xc2_4 code2_4 codebit e2=1 e5=1 e10=1
xc2_5 code2_5 codebit e2=1 e5=1 e11=1
xc3_0 code3_0 codebit e3=1 e5=1 e6=1
xc3_1 code3_1 codebit e3=1 e5=1 e7=1
xc3_2 code3_2 codebit e3=1 e5=1 e8=1
xc3_3 code3_3 codebit e3=1 e5=1 e9=1
xc3_4 code3_4 codebit e3=1 e5=1 e10=1
xc3_5 code3_5 codebit e3=1 e5=1 e11=1
xc4_0 code4_0 codebit e4=1 e5=1 e6=1
xc4_1 code4_1 codebit e4=1 e5=1 e7=1
xc4_2 code4_2 codebit e4=1 e5=1 e8=1
xc4_3 code4_3 codebit e4=1 e5=1 e9=1
xc4_4 code4_4 codebit e4=1 e5=1 e10=1
xc4_5 code4_5 codebit e4=1 e5=1 e11=1

.save v(trig) v(far) v(vdd) i(vsup) i(vref)
* The edges set the step, and a 400 ps ceiling keeps the idle 9 ns of each period cheap.
.tran 5p 121n 0 400p

.control
set wr_singlescale
set wr_vecnames
run
meas tran isup avg i(vsup) from=51n to=61n
meas tran iref avg i(vref) from=51n to=61n
let supply_mw = -(isup + iref) * v(vdd)[0] * 1e3
print supply_mw
wrdata main_far.txt v(trig) v(far) v(vdd)
.endc
.end
