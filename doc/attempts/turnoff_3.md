# Attempt 3 of 3 on the row turnoff

Row: Kill gate's 50% rise to out back at half of its full-scale excursion, at most 50 ps (row turnoff of signoff/theta_comb.toml).

Change: The kill NAND's PMOS back to 0.42 um, keeping the 1.5 um trigger PMOS (commit 48cecca).

Figure: 61.7 ps at ss_hot and 1.62 V, from `signoff sim signoff/theta_comb.toml pulse` at the corners named, with tc_array
simulated from its extraction (doc/design_notes.md, "Attempts on the rows still open").

After three attempts: The kill gate is fast in every attempt; out's own pole of about 1.5 pF into the back-terminated load sets the return. On commit b47090c the row reads 62.3 ps at ss_hot and 1.62 V.
