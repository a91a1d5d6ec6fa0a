* Theta-Comb tap
.subckt tc_tap vdd vss tap out c0 c1 c2 c3 c4 c5 vbn vcn vsw vsn vsp
xfrontend vdd vss tap trig kill vsn vsp tc_frontend
xarray vdd vss out trig kill c0 c1 c2 c3 c4 c5 vbn vcn vsw tc_array

.ends tc_tap
