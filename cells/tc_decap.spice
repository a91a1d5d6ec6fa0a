* Theta-Comb supply decoupling
.subckt tc_decap vdd vss vddd vssd

* Every capacitor is a w=20 l=2 NMOS in inversion, 0.32 pF in 40 um2 of gate, with a channel RC near
* 10 ps. The kit's models give a MOS capacitor no channel resistance, so each damping share reaches its
* rail through a poly resistor, which the simulation sees. The body sits on vss, the substrate, and
* couples the channel to vss with about a third of the gate capacitance.

* vddd to vssd
* The trigger and kill line drivers draw about 11 pC a trigger with edges near 10 mA.
xfast_d vssd vddd vssd vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=940 $ 300 pF in 37,600 um2, holds the trigger droop near 6 mV
xdamp_d vssd damp_d vssd vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=940 $ 300 pF in 37,600 um2, damps the package loop through xres_d
xres_d vddd damp_d sky130_fd_pr__res_generic_po w=2 l=2 m=48 $ 1 ohm, near the loop's 1.3 ohm against 600 pF, so vddd recovers without ringing

* vdd to vss
* Steering 3 mA between the dump drains and out moves little charge, but vdd hangs the termination,
* so its ringing reaches the far end at about half.
xfast_a vss vdd vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=500 $ 160 pF in 20,000 um2, takes the edges of the steered current
xdamp_a vss damp_a vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=1000 $ 320 pF in 40,000 um2, damps the loop through xres_a
xres_a vdd damp_a sky130_fd_pr__res_generic_po w=2 l=2 m=19 $ 2.5 ohm, near the loop's 2.5 ohm against 160 pF, so vdd settles within a period

* vddd to vss
* The lines' last capacitance to the substrate and the array's well junctions still move charge between
* the domains at every trigger, and the vddd capacitors' bodies tie vssd to vss. A damped capacitor from
* vddd to vss balances that coupling and returns the charge on the chip, not through the package.
* Without it the code-0 far-end excursion with the package was 3.3 mV at tt and 1.8 V, and with the vddd
* capacitors in a deep n-well as well 9.4 mV at 1.98 V.
xcross vss cross vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=1880 $ 600 pF in 75,200 um2, half of it gave 0.99 mV
xres_x vddd cross sky130_fd_pr__res_generic_po w=2 l=2 m=96 $ 0.5 ohm, damps the mode of the two domains against each other

.ends tc_decap
