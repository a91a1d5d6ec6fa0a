* Theta-Comb top level
.subckt theta_comb vdd vss vddd vssd trig ring_en iref out ring_out
+ code1_0 code1_1 code1_2 code1_3 code1_4 code1_5
+ code2_0 code2_1 code2_2 code2_3 code2_4 code2_5
+ code3_0 code3_1 code3_2 code3_3 code3_4 code3_5
+ code4_0 code4_1 code4_2 code4_3 code4_4 code4_5

* bias and delay line
xbias vdd vss vddd vssd iref vbn vcn vsw vsn vsp tc_bias
xdelay vddd vssd trig ring_en t1 t2 t3 t4 ring_out vsn vsp tc_delay

* taps
xtap1 vdd vss vddd vssd t1 out code1_0 code1_1 code1_2 code1_3 code1_4 code1_5 vbn vcn vsw vsn vsp tc_tap
xtap2 vdd vss vddd vssd t2 out code2_0 code2_1 code2_2 code2_3 code2_4 code2_5 vbn vcn vsw vsn vsp tc_tap
xtap3 vdd vss vddd vssd t3 out code3_0 code3_1 code3_2 code3_3 code3_4 code3_5 vbn vcn vsw vsn vsp tc_tap
xtap4 vdd vss vddd vssd t4 out code4_0 code4_1 code4_2 code4_3 code4_4 code4_5 vbn vcn vsw vsn vsp tc_tap

* back-termination
xterm vdd out tc_term

* supply decoupling
xdecap vdd vss vddd vssd tc_decap

* wire loads
* The output bus runs past all four arrays to the pad, about 600 um of wide metal.
cwire_out out vss 120f
* Bias lines run the length of the four taps.
cwire_vbn vbn vss 60f
cwire_vcn vcn vss 60f
cwire_vsw vsw vss 60f
cwire_vsn vsn vssd 40f
cwire_vsp vsp vssd 40f
.ends theta_comb
