Theta-Comb model load run: output capacitance of one array at rest
.include @HEADER@
.include @NETLIST@

* supplies and reference
vsup vdd 0 {vdd}
vref refsup 0 {vdd}
iref refsup iref 100u
rref refsup iref 1meg

* bias and one idle array, its lines at rest and its bits at 0
* At AC the package only adds series impedance in the supplies, so both domains sit on ideal vdd and 0.
xbias vdd 0 vdd 0 iref vbn vcn vsw vsn vsp tc_bias
xarray vdd 0 vdd 0 out trig kill 0 0 0 0 0 0 vbn vcn vsw tc_array
vtrig trig 0 0
vkill kill 0 0

* out held at vdd by a 0 V source with a 10 mV AC test signal
vout out vdd dc 0 ac 10m

* termination alone, the same way
xterm vdd tout tc_term
vtest tout vdd dc 0 ac 10m

.ac lin 3 0.5g 1.5g 

.control
run
let c_out = -imag(i(vout)[1]) / (2 * pi * real(frequency[1]) * 10m)
let r_term = -10m / real(i(vtest)[1])
print c_out r_term
.endc
.end
