Theta-Comb ring testbench: tap delay from the ring-mode count against the transient tap delay
.include board.inc

* k is the closing path's delay in stages, fixed for every corner. We took it from the tt run of this
* deck on the schematic cells: ring period 1710.9 ps over twice the 147.9 ps transient tap delay, less 4.
* Take it again whenever tc_delay changes.
.param k=1.784
.param window=320n

* supplies and reference
* The chip sits behind the package pins (package = 1); package = 0 shorts them for a comparison.
.param package=1
xboard vdd vss vddd vssd vdd_board vddd_board board pins={package}
xdecap vdd vss vddd vssd tc_decap
iref vdd_board iref 100u
rref vdd_board iref 1meg

* one trigger edge, then trig low for ring mode
vtrig trigsrc 0 pwl(0 0 1n 0 1.1n {vdd} 3n {vdd} 3.1n 0)
rtrig trigsrc trig 50
vring ringsrc 0 pwl(0 0 5n 0 5.1n {vdd})
rring ringsrc ring_en 1k

* line, bias and front ends
xline vddd vssd trig ring_en t1 t2 t3 t4 ring_out vsn vsp tc_delay
xbias vdd vss vddd vssd iref vbn vcn vsw vsn vsp tc_bias
xfe1 vddd vssd t1 trig1 kill1 vsn vsp tc_frontend
xfe2 vddd vssd t2 trig2 kill2 vsn vsp tc_frontend
xfe3 vddd vssd t3 trig3 kill3 vsn vsp tc_frontend
xfe4 vddd vssd t4 trig4 kill4 vsn vsp tc_frontend

* counter clock pin and wire
cring ring_out 0 10f

* tester reference and counter control
* rst_n pulses low so the reset never rests on the co-simulator's start-up values.
* start is sampled by the 10 ns clk_ref edge, so the window runs from 20 to 340 ns and done rises at 360 ns.
vclk clk_ref 0 pulse(0 {vdd} 9.95n 100p 100p 4.9n 10n)
vrst rst_n 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 2n 0 2.1n {vdd})
vstart start 0 pwl(0 0 6n 0 6.1n {vdd})

* counter RTL
* Every bridge gets an explicit 1 ps because XSPICE defaults to 1 ns. An unknown bit comes out at -1 V,
* so it can never pass as a 0 or a 1.
.model to_digital adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef=-1 t_rise=1p t_fall=1p)
.model counter d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/tc_ring_counter.vvp"] delay=1p
aref [clk_ref rst_n start ring_out] [d_clk_ref d_rst_n d_start d_ring_clk] to_digital
acount [d_clk_ref d_rst_n d_start d_ring_clk] [d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_done] counter
aread [d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_done] [c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 done] to_analog

.save v(t1) v(t2) v(t3) v(t4) v(ring_out) v(done) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(c8) v(c9)
.tran 10p 365n 0 10p

* transient tap delay
.meas tran rise1 when v(t1)='vdd/2' rise=1
.meas tran rise4 when v(t4)='vdd/2' rise=1
.meas tran t_tap_ps param='(rise4 - rise1) / 3 * 1e12'

* ring period from the waveform, 100 periods inside the window
.meas tran ring_first when v(ring_out)='vdd/2' rise=1 td=40n
.meas tran ring_last when v(ring_out)='vdd/2' rise=101 td=40n
.meas tran ring_period_ps param='(ring_last - ring_first) / 100 * 1e12'
.meas tran k_fit param='ring_period_ps / (2 * t_tap_ps) - 4'

* counter readout
.meas tran done_level find v(done) at=364n
.meas tran bit0 find v(c0) at=364n
.meas tran bit1 find v(c1) at=364n
.meas tran bit2 find v(c2) at=364n
.meas tran bit3 find v(c3) at=364n
.meas tran bit4 find v(c4) at=364n
.meas tran bit5 find v(c5) at=364n
.meas tran bit6 find v(c6) at=364n
.meas tran bit7 find v(c7) at=364n
.meas tran bit8 find v(c8) at=364n
.meas tran bit9 find v(c9) at=364n
.meas tran bit_min param='min(min(min(min(bit0, bit1), min(bit2, bit3)), min(min(bit4, bit5), min(bit6, bit7))), min(bit8, bit9))'
.meas tran count param='(bit0 > vdd/2) + 2*(bit1 > vdd/2) + 4*(bit2 > vdd/2) + 8*(bit3 > vdd/2) + 16*(bit4 > vdd/2) + 32*(bit5 > vdd/2) + 64*(bit6 > vdd/2) + 128*(bit7 > vdd/2) + 256*(bit8 > vdd/2) + 512*(bit9 > vdd/2)'

* conversion
* A missing done, an unknown bit or a zero count gives an error of 1000 %, never a number near 0.
.meas tran count_valid param='(done_level > vdd/2) && (bit_min > -0.5) && (count > 0.5) ? 1 : 0'
.meas tran t_ring_tap_ps param='count_valid > 0.5 ? window / (2 * (4 + k) * count) * 1e12 : 0'
.meas tran error_pct param='count_valid > 0.5 ? 100 * (t_ring_tap_ps - t_tap_ps) / t_tap_ps : 1000'

.end
