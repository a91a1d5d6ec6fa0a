* Theta-Comb tap
.subckt tc_tap vdd vss vddd vssd tap out c0 c1 c2 c3 c4 c5 vbn vcn vsw vsn vsp
xfrontend vddd vssd tap trig kill vsn vsp tc_frontend
xarray vdd vss vddd vssd out trig kill c0 c1 c2 c3 c4 c5 vbn vcn vsw tc_array

.ends tc_tap
