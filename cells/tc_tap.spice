* Theta-Comb tap
.subckt tc_tap vdd vss vddd vssd tap out c0 c1 c2 c3 c4 c5 vbn vcn vsw vsn vsp
xfrontend vddd vssd tap trig kill vsn vsp tc_frontend
xcodebuf vddd vssd c0 c1 c2 c3 c4 c5 b0 b1 b2 b3 b4 b5 tc_codebuf
xarray vdd vss vddd vssd out trig kill b0 b1 b2 b3 b4 b5 vbn vcn vsw tc_array

.ends tc_tap
