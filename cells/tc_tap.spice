* Theta-Comb tap
.subckt tc_tap vdd vss tap out c0 c1 c2 c3 c4 c5 vbn vcn vsw vsn vsp
xfrontend vdd vss tap trig kill vsn vsp tc_frontend
xarray vdd vss out trig kill c0 c1 c2 c3 c4 c5 vbn vcn vsw tc_array

* wire estimates until the array is drawn
ctrig trig vss 45f
ckill kill vss 45f
cbit0 c0 vss 20f
cbit1 c1 vss 20f
cbit2 c2 vss 20f
cbit3 c3 vss 20f
cbit4 c4 vss 20f
cbit5 c5 vss 20f
cout out vss 40f

.ends tc_tap
