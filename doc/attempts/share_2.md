# Attempt 2 of 3 on the row share

Row: Share of 63 unit currents reaching out at the top of a full-scale pulse, at least 95% (row share of signoff/theta_comb.toml).

Change: The dump NAND's trigger PMOS and the kill NAND's PMOS both 1.5 um, for faster gate edges (the state between commits 8e3b01d and 48cecca).

Figure: 87.7% at ss_hot and 1.62 V, from `signoff sim signoff/theta_comb.toml pulse` at the corners named, with tc_array
simulated from its extraction (doc/design_notes.md, "Attempts on the rows still open").
