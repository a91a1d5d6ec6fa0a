* stand-in cells: ring_out is a clean wave of stub_period, whose frequency rises by stub_chirp per second
.subckt tc_delay vdd vss trig ring_en t1 t2 t3 t4 ring_out vsn vsp
bosc ring_out vss v = {vdd/2} + {vdd/2} * tanh(30 * sin(2 * pi * (time / {stub_period} + {stub_chirp} * time * time)))
rt1 t1 vss 1k
rt2 t2 vss 1k
rt3 t3 vss 1k
rt4 t4 vss 1k
rtrig trig vss 1meg
ren ring_en vss 1meg
.ends tc_delay

.subckt tc_bias vdd vss vddd vssd iref vbn vcn vsw vsn vsp
rref iref vss 1k
rbn vbn vss 1k
rcn vcn vss 1k
rsw vsw vss 1k
rsn vsn vss 1k
rsp vsp vss 1k
.ends tc_bias

.subckt tc_frontend vdd vss tap trig kill vsn vsp
rtrig trig vss 1k
rkill kill vss 1k
.ends tc_frontend
