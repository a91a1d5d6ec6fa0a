* Theta-Comb bias
.subckt tc_bias vdd vss iref vbn vcn vsw vsn vsp

* tail reference, low-voltage cascode
xref_cascode iref vcn ref_mid vss sky130_fd_pr__nfet_01v8 w=8.4 l=0.15 ad=2.44 as=2.44 pd=17.4 ps=17.4 $ unit cascode times 2.1
xref_tail ref_mid iref vss vss sky130_fd_pr__nfet_01v8 w=50.4 l=1 ad=14.6 as=14.6 pd=101.4 ps=101.4 $ unit tail times 2.1, 100 uA against 47.6 uA
xfilter iref vbn sky130_fd_pr__res_generic_po w=0.5 l=10 $ about 1 kohm, with the vbn capacitor it keeps pin noise off the tails

* starver references
xsink vsp iref vss vss sky130_fd_pr__nfet_01v8 w=10.08 l=1 ad=2.92 as=2.92 pd=20.74 ps=20.74 $ tail density at 20 uA
xp_diode vsp vsp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fixed starver interface
xp_vsn vsn vsp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of the diode
xn_diode vsn vsn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fixed starver interface

* local pmos mirror
* The starver diode needs 1.4 V of Vsg, which leaves the vcn and vsw sources in triode at 1.62 V,
* so those two branches get their own wider diode.
xsink_local local iref vss vss sky130_fd_pr__nfet_01v8 w=10.08 l=1 ad=2.92 as=2.92 pd=20.74 ps=20.74 $ tail density at 20 uA
xp_local local local vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ low Vsg for headroom

* cascode gate
xp_vcn vcn local vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ copy of the local diode
xcn_top vcn vcn cn_mid vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ unit cascode at 20 uA, matches its body effect
xcn_bottom cn_mid vcn vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=1 ad=0.46 as=0.46 pd=3.78 ps=3.78 $ triode, sets the tail Vds 20 to 50 mV past its edge

* switch gate replica
* The replica tail pair is sized for 25 uA but gets 20 uA, so its cascode sits just inside its edge
* and rep follows the real saturation edge. The narrow, long output replica adds the headroom margin.
xp_vsw vsw local vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ copy of the local diode
xsw_output vsw vsw rep vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.34 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak output replica, margin about 75 mV
xsw_cascode rep vcn rep_mid vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.61 as=0.61 pd=4.78 ps=4.78 $ unit cascode at 25 uA
xsw_tail rep_mid vbn vss vss sky130_fd_pr__nfet_01v8 w=12.6 l=1 ad=3.65 as=3.65 pd=25.78 ps=25.78 $ unit tail at 25 uA

* decoupling
xcap_vbn vbn vss sky130_fd_pr__cap_mim_m3_1 w=87 l=87 $ 15 pF
xcap_vbn_1 vss vbn vss vss sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.6 ps=80.6 $ MOS capacitor, about 6 pF
xcap_vbn_2 vss vbn vss vss sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.6 ps=80.6 $ as above
* The cascode gates see the whole x swing through their overlap, so vcn needs as much charge as vbn.
xcap_vcn vcn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF
xcap_vcn_1 vss vcn vss vss sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.6 ps=80.6 $ MOS capacitor, about 6.6 pF
xcap_vcn_2 vss vcn vss vss sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.6 ps=80.6 $ as above
xcap_vcn_3 vss vcn vss vss sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.6 ps=80.6 $ as above
xcap_vsw_1 vss vsw vss vss sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.6 ps=80.6 $ MOS capacitor, vsw keeps it inverted
xcap_vsw_2 vss vsw vss vss sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.6 ps=80.6 $ as above
xcap_vsn vsn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF
xcap_vsp vdd vsp sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF, to vdd so vsp follows the supply

.ends tc_bias
