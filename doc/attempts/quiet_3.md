# Attempt 3 of 3 on the row quiet

Row: Far-end excursion with every code at 0 while every kill line fires, at most 0.25 mV (row quiet of signoff/theta_comb.toml).

Change: vsw's capacitance doubled to 28 pF against the lines' kick (commit 48cecca).

Figure: 0.27 mV at ss_hot, 0.66 to 0.98 mV at ff_cold, from `signoff sim signoff/theta_comb.toml pulse` at the corners named, with tc_array
simulated from its extraction (doc/design_notes.md, "Attempts on the rows still open").

After three attempts: What is left is the trigger and kill lines of four arrays kicking vsw by about 3.5 mV through about 55 fF; every idle cell's rest leak follows vsw. On commit b47090c the row reads 0.70 mV at ss_hot and 1.98 V and about 1 mV at ff_cold.
