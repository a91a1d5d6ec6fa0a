* Theta-Comb code input buffers
.subckt tc_codebuf vddd vssd c0 c1 c2 c3 c4 c5 b0 b1 b2 b3 b4 b5

* The bit lines of the drawn array carry up to about 1 pF each. Driven straight from the pins, their
* charge at a code change returned through the package's supply pins and moved the whole chip against
* the board, so each pin now sees one small gate and the lines are charged from vddd and vssd.
xbit0 vddd vssd c0 b0 tc_codebuf_bit
xbit1 vddd vssd c1 b1 tc_codebuf_bit
xbit2 vddd vssd c2 b2 tc_codebuf_bit
xbit3 vddd vssd c3 b3 tc_codebuf_bit
xbit4 vddd vssd c4 b4 tc_codebuf_bit
xbit5 vddd vssd c5 b5 tc_codebuf_bit

.ends tc_codebuf

.subckt tc_codebuf_bit vddd vssd pin line

* input
xin_p pin_b pin vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 5 fF on the pin, fanout 6 into the driver
xin_n pin_b pin vssd vssd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as above

* line driver
xdrv_p line pin_b vddd vddd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ b5 carries about 1 pF, 32 cells' gates and its wire, and settles in about 0.6 ns
xdrv_n line pin_b vssd vssd sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as above

.ends tc_codebuf_bit
