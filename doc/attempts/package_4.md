# Attempt 4 on the trigger feedthrough through the package

Open item: package_benches in signoff/pending (the generator testbenches ran with the package pins shorted), closed after attempt 5, and the quiet row with the package.

Cause named: as in attempt 3, the NAND2 and kill-inverter NMOS bodies on vss and the trigger, kill and bit lines' remaining capacitance to the substrate, which return each trigger's switching charge through the output's reference.

Change: the five switching NMOS of every cell stand in a p-well on vssd over a deep n-well, whose n-well ring on vddd holds the cell's PMOS and merges with the n-well under the trigger and kill lines (layout/tc_array.py, cells/tc_unit.spice). The tail's dummy poly ties on li to its own vss contacts, so no vss riser crosses the lines, and the bias risers cross them together, so the line well parts once a cell. Per array, trig to vss fell from 59.8 to 16.0 fF, kill from 69.5 to 22.2 fF and b5 from 59.2 to 43.3 fF (layout/net_caps.py on the extraction).

Figure: with the package on the extracted array, the amp testbench's correlation rose from 0.916 to 0.969 at tt and read 0.971 at ff_cold, and its linearity read 0.83% and 0.76% FS (`signoff sim signoff/theta_comb.toml amp --corner tt` and `--corner ff_cold`, package = 1, before the code buffers). Before the layout, the same change made by hand in the extracted netlist gave 0.953 with the bodies alone and 0.971 with the line capacitance moved as well. The code-0 excursion of the pulse testbench at tt and 1.98 V stayed at 1.05 mV (0.73 mV with the pins shorted), and the main testbench still found four code bits off their weight, which led to attempt 5.
