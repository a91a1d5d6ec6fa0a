Theta-Comb model group run: one tap fires each code group alone, with the other arrays' output load
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/tc_tap.spice
.include @ROOT@/benches/board.inc

.param t0=1n tp=10n tsw=1.5n
.param c_arrays=@C_ARRAYS@

* supplies and reference
* The chip sits behind the package pins (package = 1); package = 0 shorts them for a comparison.
.param package=1
xboard vdd vss vddd vssd vdd_board vddd_board board pins={package}
xdecap vdd vss vddd vssd tc_decap
iref vdd_board iref 100u
rref vdd_board iref 1meg

* trigger at 100 MHz and 50% duty, 100 ps edges through 50 ohm
* Slots 5 ns apart read every pulse at ff_cold 1 to 1.4 mV higher than at 100 MHz or from rest, and
* the weights and unit pulse would carry that into the model.
vtrig trigsrc 0 pulse(0 {vdd} {t0} 100p 100p 4.9n {tp})
rtrig trigsrc trig 50
vring ringsrc 0 0
rring ringsrc ring_en 1k

* bias, delay line and tap 1
* Only t1 is loaded as in the generator. The later taps' front ends would switch fast, unloaded lines
* through every pulse and only slow the run.
xbias vdd vss vddd vssd iref vbn vcn vsw vsn vsp tc_bias
xdelay vddd vssd trig ring_en t1 t2 t3 t4 ring_out vsn vsp tc_delay
xtap1 vdd vss vddd vssd t1 tapout c0 c1 c2 c3 c4 c5 vbn vcn vsw vsn vsp tc_tap
cring ring_out 0 5f

* output node as in theta_comb
* The three idle arrays are a capacitor of their output capacitance, which the load run measures.
vprobe tapout out 0
xterm vdd out tc_term
cwire_out out vss 120f
carrays out vss {c_arrays}
cwire_vbn vbn vss 60f
cwire_vcn vcn vss 60f
cwire_vsw vsw vss 60f
cwire_vsn vsn vssd 40f
cwire_vsp vsp vssd 40f
xline out far line50
rfar far vdd_board 50

* code 0 in slot 0 for the lines' own kick, then one group a slot: codes 1 2 4 8 16 32
xc0 c0 codebit tsw={tsw} e1=1
xc1 c1 codebit tsw={tsw} e2=1
xc2 c2 codebit tsw={tsw} e3=1
xc3 c3 codebit tsw={tsw} e4=1
xc4 c4 codebit tsw={tsw} e5=1
xc5 c5 codebit tsw={tsw} e6=1

.save v(trig) v(t1) v(out) v(far) v(vdd) i(vprobe)
* The run stops 2.4 ns after the last rising edge, before its falling edge.
.tran 5p 63.4n 0 100p

.control
set wr_singlescale
set wr_vecnames
run
wrdata groups.txt v(trig) v(t1) i(vprobe) v(out) v(far) v(vdd)
.endc
.end
