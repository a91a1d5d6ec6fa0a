* Theta-Comb bias
.subckt tc_bias vdd vss vddd vssd iref vbn vcn vsw vsn vsp

* tail reference, low-voltage cascode
xref_cascode iref vcn ref_mid vss sky130_fd_pr__nfet_01v8 w=8.4 l=0.15 ad=2.44 as=2.44 pd=17.4 ps=17.4 $ unit cascode times 2.1
xref_tail ref_mid iref vss vss sky130_fd_pr__nfet_01v8 w=50.4 l=1 ad=14.6 as=14.6 pd=101.4 ps=101.4 $ unit tail times 2.1, 100 uA against 47.6 uA
xfilter iref vbn sky130_fd_pr__res_generic_po w=0.5 l=10 $ about 1 kohm, with the vbn capacitor it keeps pin noise off the tails

* starver references
xsink vsp iref vss vss sky130_fd_pr__nfet_01v8 w=10.08 l=1 ad=2.92 as=2.92 pd=20.74 ps=20.74 $ tail density at 20 uA
xp_diode vsp vsp vddd vddd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fixed starver interface
xp_vsn vsn vsp vddd vddd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of the diode
xn_diode vsn vsn vssd vssd sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fixed starver interface

* local pmos mirror
* The starver diode needs 1.4 V of Vsg, which leaves the vcn source in triode at 1.62 V, so that
* branch gets its own wider diode.
xsink_local local iref vss vss sky130_fd_pr__nfet_01v8 w=10.08 l=1 ad=2.92 as=2.92 pd=20.74 ps=20.74 $ tail density at 20 uA
xp_local local local vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ low Vsg for headroom

* cascode gate
xp_vcn vcn local vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ copy of the local diode
xcn_top vcn vcn cn_mid vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62 $ unit cascode at 20 uA, matches its body effect
xcn_bottom cn_mid vcn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ triode, sets the tail Vds 20 to 50 mV past its edge

* switch gate replica of a cell at rest
* The dump replica carries the unit current with its gate at vdd, and the diode-connected output
* replica on the same source takes the trickle. A cell at rest then leaks the trickle's share of I_u
* whatever the process, temperature and body effect, and X swings by Vgs(I_u) less Vgs(trickle).
xsw_tail rep_mid vbn vss vss sky130_fd_pr__nfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ unit tail
xsw_cascode rep vcn rep_mid vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ unit cascode
xsw_dump vdd vddd rep vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.435 pd=7.16 ps=3.58 $ unit dump, gate at vddd as the cells' dump gates
xsw_output vsw vsw rep vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.377 pd=6.36 ps=3.18 $ unit output as a diode

* trickle source
* Series and parallel copies of one small PMOS set the ratio, so the trickle tracks the unit
* current over temperature better than a single long device would.
xsink_trickle trickle iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail density, I_u/24
xp_trickle_1 trickle trickle vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode, one of three
xp_trickle_2 trickle trickle vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode, two of three
xp_trickle_3 trickle trickle vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode, three of three
xp_feed_1 feed_1 trickle vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series copy
xp_feed_2 feed_2 trickle feed_1 vddd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series copy
xp_feed_3 feed_3 trickle feed_2 vddd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series copy
xp_feed_4 feed_4 trickle feed_3 vddd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series copy
xp_feed_5 vsw trickle feed_4 vddd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ five in series against three in parallel, I_u/360

* decoupling
xcap_vbn vbn vss sky130_fd_pr__cap_mim_m3_1 w=87 l=87 $ 15 pF
xcap_vbn_1 vss vbn vss vss sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.6 ps=80.6 $ MOS capacitor, about 6 pF
xcap_vbn_2 vss vbn vss vss sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.6 ps=80.6 $ as above
* The cascode gates see the whole x swing through their overlap, so vcn needs as much charge as vbn.
xcap_vcn vcn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF
xcap_vcn_1 vss vcn vss vss sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.6 ps=80.6 $ MOS capacitor, about 6.6 pF
xcap_vcn_2 vss vcn vss vss sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.6 ps=80.6 $ as above
xcap_vcn_3 vss vcn vss vss sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.6 ps=80.6 $ as above
* vsw is fed only by the trickle, so its capacitor goes to vddd. vsw then follows the cells' dump gates
* in level and droop, and at power-up it starts at vddd and settles through the diode instead of charging at 0.1 uA for 200 us.
xcap_vsw vddd vsw sky130_fd_pr__cap_mim_m3_1 w=84 l=84 $ 14 pF, keeps the code-63 dip near 3 mV
* The trigger and kill lines of four drawn arrays couple about 55 fF into vsw, which only the trickle
* restores, so vsw gets as much capacitance again.
xcap_vsw_2 vddd vsw sky130_fd_pr__cap_mim_m3_1 w=84 l=84 $ 14 pF, with the first about 4 mV of line kick
xcap_vsn vsn vssd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF
xcap_vsp vddd vsp sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF, to vddd so vsp follows the starvers' supply

.ends tc_bias
