Theta-Comb pulse testbench: width of one full-scale pulse of tap 1
.include ../cells/theta_comb.spice
.include ../cells/tc_tap.spice
.include board.inc

.param t0=1n tp=10n

* supplies and reference
vsup vdd 0 {vdd}
vref refsup 0 {vdd}
iref refsup iref 100u
rref refsup iref 1meg

* one trigger, 100 ps edges through 50 ohm
vtrig trigsrc 0 pulse(0 {vdd} {t0} 100p 100p 4.9n)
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

* tap 1 at 63, the others idle
vone one 0 {vdd}
rc1_0 one code1_0 1k
rc1_1 one code1_1 1k
rc1_2 one code1_2 1k
rc1_3 one code1_3 1k
rc1_4 one code1_4 1k
rc1_5 one code1_5 1k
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

.save v(trig) v(far) v(xdut.xtap1.xarray.xunit0.x)
.tran 2p 4n 0 5p

.control
run
meas tran base avg v(far) from=0.3n to=0.95n
meas tran vpeak min v(far) from=1n to=4n
meas tran tpeak min_at v(far) from=1n to=4n
let half = (base + vpeak) / 2
meas tran tlead when v(far)=$&half fall=1 from=1n
meas tran ttrail when v(far)=$&half rise=1 from=$&tpeak
let fwhm_ps = (ttrail - tlead) * 1e12
let peak_mv = (base - vpeak) * 1e3
print fwhm_ps peak_mv

* tail node swing of one cell
meas tran x_rest avg v(xdut.xtap1.xarray.xunit0.x) from=0.3n to=0.95n
meas tran x_low min v(xdut.xtap1.xarray.xunit0.x) from=1n to=4n
let x_swing_v = x_rest - x_low
print x_swing_v
.endc
.end
