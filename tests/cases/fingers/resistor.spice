* cell, extracted by Magic
.subckt cell a b x vss
X0 x g a vss sky130_fd_pr__nfet_01v8 ad=0.4 pd=3.5 as=0.25 ps=1.8 w=1.5 l=0.15
X1 a g x vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.5 as=0.2 ps=1.6 w=1.5 l=0.15
X2 x g b vss sky130_fd_pr__nfet_01v8 ad=0.4 pd=3.5 as=0.25 ps=1.8 w=1.5 l=0.15
X3 x g a vss sky130_fd_pr__nfet_01v8 ad=0.4 pd=3.5 as=0.25 ps=1.8 w=3 l=0.15
X4 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.35 pd=2.35 as=355.8 ps=2520 w=2 l=0.15
X5 a g x vss sky130_fd_pr__res_generic_po w=2 l=2
Cw0 a x 2.5e-15
Cw1 g vss 1.2e-15
.ends cell
