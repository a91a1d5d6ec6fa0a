# Attempt 1 of 3 on the row quiet

Row: Far-end excursion with every code at 0 while every kill line fires, at most 0.25 mV (row quiet of signoff/theta_comb.toml).

Change: The array as first drawn into the generator, out on met4 in the channel beside the trigger and kill spines (commit 65d036f).

Figure: 1.7 to 3.3 mV at tt, from `signoff sim signoff/theta_comb.toml pulse` at the corners named, with tc_array
simulated from its extraction (doc/design_notes.md, "Attempts on the rows still open").
