# Attempt 5 on the trigger feedthrough through the package

Open item: package_benches in signoff/pending, closed by this attempt and attempt 4, and the quiet row with the package.

Cause named: each code change drove the bit lines straight from the code pins. Their charge, up to about 1 pF a line, returned from the board's code drivers through the package's supply pins and moved the whole chip against the board by about 14 mV at the pulse testbench's code change (tt, 1.98 V), 1.5 ns before its code-0 trigger. The main and amp testbenches change codes 1.5 to 3 ns before a trigger.

Change: a code input buffer for every bit in each tap (cells/tc_codebuf.spice, two inverters on vddd and vssd), so that a pin sees about 5 fF and the bit lines are charged on the chip.

Figure: in the pulse testbench at tt and 1.98 V, a code source referenced to the chip's vssd, which stands for the buffer, took the chip's movement at the code change from 14 to 1.3 mV and the code-0 excursion from 1.06 to 0.74 mV, against 0.73 mV with the pins shorted. The buffer's first driver (4 and 2 um) left b5 unsettled 1.5 ns after a change, and the group run read group 5 at 34.5 units against 32. With 12 and 6 um every group weight came within 0.63% of its binary weight at tt (`signoff sim signoff/theta_comb.toml groups --corner tt`). The figures that the partial clean-clone run of commit 08fd6e0 reached are in the README's results.
