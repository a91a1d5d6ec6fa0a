* Theta-Comb back-termination
.subckt tc_term vdd out
xres vdd out sky130_fd_pr__res_generic_po w=2 l=2.02 $ 50 ohm with the end effects
.ends tc_term
