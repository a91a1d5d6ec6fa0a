# Attempt 2 of 3 on the trigger feedthrough through the package

Open item: package_benches in signoff/pending, and the row quiet_package of signoff/theta_comb.toml (far-end excursion at code 0 with the package model, at most 0.25 mV).

Cause named: as in attempt 1. The extraction showed that the guards beside the trigger and kill lines were vss and vdd, so each line had 245 fF to vss and 113 fF to vdd, and every edge's charge for about 2.9 pF of line returned through the analog domain.

Change: the guards beside the trigger and kill lines, in every row and in the channel, moved to vddd and vssd (layout/tc_array.py). Each line then had 4 fF to vdd and about 130 fF to vss.

Figure: quiet 1.67 mV at ff_cold and 1.98 V with the package, against 4.76 mV before the change, and the falling-edge excursion 2.62 mV against 5.37 mV, from `signoff sim signoff/theta_comb.toml pulse --corner ff_cold --at vdd=1.98` with the package and the extracted array.
