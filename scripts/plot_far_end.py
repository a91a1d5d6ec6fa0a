"""Far-end waveform of a main or amp bench run, drawn to a PNG."""

import argparse

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

import pulse_measure as pm

# The far-end load returns to the board side of the package, so the waveform is drawn against it.
COLUMNS = ["v(trig)", "v(far)", "v(vdd_board)"]
SOURCES = {"schematic": "schematic", "extracted": "extracted array"}


def excursion_mv(columns):
    return (columns["v(far)"] - columns["v(vdd_board)"]) * 1e3


def plot(data, picture, title, start=None, stop=None):
    try:
        time, columns = pm.read_wrdata(data, COLUMNS)
    except pm.MeasureError as error:
        pm.fail(str(error))
    if start is not None:
        inside = (time >= start * 1e-9) & (time <= stop * 1e-9)
        if inside.sum() < 2:
            pm.fail(f"nothing to draw between {start} and {stop} ns")
        time = time[inside]
        columns = {name: values[inside] for name, values in columns.items()}
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(8, 4.5), height_ratios=[1, 3])
    top.plot(time * 1e9, columns["v(trig)"], color="tab:gray")
    top.set_ylabel("trig (V)")
    bottom.plot(time * 1e9, excursion_mv(columns), color="tab:blue")
    bottom.set_ylabel("far end - board vdd (mV)")
    bottom.set_xlabel("time (ns)")
    top.set_title(title)
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(picture, dpi=90)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the far-end waveform of a main or amp bench run.")
    parser.add_argument("data", help="the bench's wrdata file")
    parser.add_argument("picture", help="PNG to write")
    parser.add_argument("title")
    parser.add_argument("--source", required=True, choices=sorted(SOURCES),
                        help="how tc_array was simulated, named in the title")
    parser.add_argument("--window", nargs=2, type=float, metavar=("FROM_NS", "TO_NS"))
    args = parser.parse_args(argv)
    start, stop = args.window if args.window else (None, None)
    if start is not None and not start < stop:
        pm.fail(f"the window from {start} to {stop} ns is empty")
    plot(args.data, args.picture, f"{args.title}, {SOURCES[args.source]}", start, stop)


if __name__ == "__main__":
    main()
