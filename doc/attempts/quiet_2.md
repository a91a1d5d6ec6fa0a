# Attempt 2 of 3 on the row quiet

Row: Far-end excursion with every code at 0 while every kill line fires, at most 0.25 mV (row quiet of signoff/theta_comb.toml).

Change: Out rerouted clear of the trigger and kill lines on raised row lines and outer spines, with faster line drivers (commits 0506d24 and 8e3b01d); out to trig and kill fell from about 4 fF to 0.3 fF.

Figure: 0.27 mV at ss_hot, 0.93 to 1.09 mV at ff_cold, from `signoff sim signoff/theta_comb.toml pulse` at the corners named, with tc_array
simulated from its extraction (doc/design_notes.md, "Attempts on the rows still open").
