# Attempt 1 of 3 on the trigger feedthrough through the package

Open item: package_benches in signoff/pending, and the row quiet_package of signoff/theta_comb.toml (far-end excursion at code 0 with the package model, at most 0.25 mV).

Cause named: the charge that the switching lines draw from vddd at every trigger returns partly through vss, the output's reference, so the analog domain moves against the board and about half of that reaches the far end.

Change: a damped capacitor from vddd to vss in tc_decap, 600 pF of MOS capacitance through 0.5 ohm of res_generic_po, so that the charge returns to its source on the chip.

Figure: quiet 0.84 mV at tt with the package, against 1.86 mV without the capacitor and 0.37 mV with ideal supplies, from `signoff sim signoff/theta_comb.toml pulse --corner tt --schematic` with the package (schematic array, which has no wire capacitance on the lines).
