# Attempt 3 of 3 on the trigger feedthrough through the package

Open item: package_benches in signoff/pending, and the row quiet_package of signoff/theta_comb.toml (far-end excursion at code 0 with the package model, at most 0.25 mV).

Cause named: as in attempts 1 and 2, for what was left: the lines' capacitance to the substrate under them, and the code bit lines' capacitance to vss.

Change: an n-well on vddd under the trigger and kill lines (trig 71 fF and kill 82 fF to vss remain), and a vssd track beside b0, a vddd track beside b5 and a well on vssd under the bit tracks (b0 8 fF and b5 59 fF to vss, from 225 and 313 fF) in layout/tc_array.py.

Figure: with the package and the extracted array at tt, the amp testbench's correlation was 0.916 (0.891 before the bit shields, limit 0.95), with code changes 1.5 ns or 2.0 ns before each trigger alike (`signoff sim signoff/theta_comb.toml amp --corner tt` with the package). The main testbench with the well under the lines but before the bit shields read quiet at 0.79 mV and four code bits more than 30% off their weight (`main --corner tt` with the package).

What is left: the lines' remaining 70 to 80 fF each to the plain p-substrate and the NAND NMOS bodies on vss. A deep n-well under each cell's switching NMOS, with a vssd body, is the next repair; it changes the cell's drawing and was not tried.
