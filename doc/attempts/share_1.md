# Attempt 1 of 3 on the row share

Row: Share of 63 unit currents reaching out at the top of a full-scale pulse, at least 95% (row share of signoff/theta_comb.toml).

Change: Faster trigger and kill lines: 48/24 um line drivers, 2 um NAND pull-downs and a 4 um kill inverter (commit 8e3b01d).

Figure: 86.6% at ss_hot and 1.62 V, from `signoff sim signoff/theta_comb.toml pulse` at the corners named, with tc_array
simulated from its extraction (doc/design_notes.md, "Attempts on the rows still open").
