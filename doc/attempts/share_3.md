# Attempt 3 of 3 on the row share

Row: Share of 63 unit currents reaching out at the top of a full-scale pulse, at least 95% (row share of signoff/theta_comb.toml).

Change: The kill NAND's PMOS back to 0.42 um, keeping the 1.5 um trigger PMOS (commit 48cecca).

Figure: 84.1% at ss_hot and 1.62 V, from `signoff sim signoff/theta_comb.toml pulse` at the corners named, with tc_array
simulated from its extraction (doc/design_notes.md, "Attempts on the rows still open").

After three attempts: The output pole holds the row: out carries about 1.5 pF with the four drawn arrays, so the full-scale pulse does not settle inside its window at the slow corners. On commit b47090c (output device 2.6 um) the row reads 86.8% at ss_hot and 1.62 V.
