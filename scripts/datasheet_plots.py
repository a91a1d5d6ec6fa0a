"""Datasheet curves from a whole signoff run of signoff/theta_comb.toml: the full-scale far-end pulse at
each corner (amp bench, code 63) and the tap delay at each corner and supply end (delay
bench).

usage: datasheet_plots.py SIGNOFF_FOLDER PLOT_FOLDER   (SIGNOFF_FOLDER is build/signoff/theta_comb)"""

import csv
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

import amp_post
import pulse_measure as pm

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]


def save(figure, axes, title, path):
    axes.set_title(title)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)


def far_end_pulses(spec, plots):
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for corner in CORNERS:
        path = os.path.join(spec, "amp", corner, "amp_far.txt")
        time, columns = pm.read_wrdata(path, pm.COLUMNS)
        vdd = float(np.median(columns["v(vdd)"]))
        edges = pm.rising_edges(time, columns["v(trig)"], vdd / 2)
        if len(edges) != len(amp_post.CODES):
            raise pm.MeasureError(f"{path}: {len(edges)} trigger edges")
        pulse = pm.pulse_at(time, columns["v(far)"], edges[amp_post.CODES.index(63)], 2e-9)
        offset = np.arange(len(pulse)) * pm.STEP - pm.BEFORE
        axes.plot(offset * 1e12, pulse * 1e3, label=corner)
    axes.set_xlim(400, 1400)
    axes.set_xlabel("time after the trigger edge (ps)")
    axes.set_ylabel("far-end voltage from its rest (mV)")
    save(figure, axes, "Tap 1 at code 63, transistors with the extracted array",
         os.path.join(plots, "far_end_pulse_corners.png"))


def tap_delays(spec, plots):
    path = os.path.join(spec, "values.csv")
    groups = {}
    with open(path) as handle:
        for row in csv.DictReader(handle):
            if row["row"] == "tap_delay":
                groups.setdefault(row["where"], []).append(float(row["value"]))
    if not groups or any(len(values) != 3 for values in groups.values()):
        raise pm.MeasureError(f"{path}: the tap_delay rows do not give three intervals a place")
    places = sorted(groups, key=lambda where: (CORNERS.index(where.split()[0]), where))
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for interval in range(3):
        axes.plot(np.arange(len(places)) + (interval - 1) * 0.15, [groups[where][interval] for where in places],
                  "o", label=f"tap {interval + 1} to tap {interval + 2}")
    axes.axhspan(90, 300, color="green", alpha=0.06, label="limit, 90 to 300 ps")
    axes.set_xticks(np.arange(len(places)), places, rotation=30, ha="right", fontsize=8)
    axes.set_ylabel("tap delay (ps)")
    save(figure, axes, "Delay between consecutive taps, transistors", os.path.join(plots, "tap_delay_corners.png"))


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    spec = os.path.join(sys.argv[1], "spec")
    far_end_pulses(spec, sys.argv[2])
    tap_delays(spec, sys.argv[2])
    print(f"datasheet plots in {sys.argv[2]}")


if __name__ == "__main__":
    main()
