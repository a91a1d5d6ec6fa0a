"""Far-end waveform of a main or amp bench run, drawn to a PNG."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

import pulse_measure as pm


def main(data, picture, title, start=None, stop=None):
    try:
        time, columns = pm.read_wrdata(data, pm.COLUMNS)
    except pm.MeasureError as error:
        pm.fail(str(error))
    if start is not None:
        inside = (time >= float(start) * 1e-9) & (time <= float(stop) * 1e-9)
        if inside.sum() < 2:
            pm.fail(f"nothing to draw between {start} and {stop} ns")
        time = time[inside]
        columns = {name: values[inside] for name, values in columns.items()}
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(8, 4.5), height_ratios=[1, 3])
    top.plot(time * 1e9, columns["v(trig)"], color="tab:gray")
    top.set_ylabel("trig (V)")
    bottom.plot(time * 1e9, (columns["v(far)"] - columns["v(vdd)"]) * 1e3, color="tab:blue")
    bottom.set_ylabel("far end - vdd (mV)")
    bottom.set_xlabel("time (ns)")
    top.set_title(title)
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(picture, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) not in (4, 6):
        pm.fail("usage: plot_far_end.py DATA PICTURE TITLE [FROM_NS TO_NS]")
    main(*sys.argv[1:])
