"""Synthesized far-end waveforms and the peak-against-code curve from one run of the model bench.

usage: model_plots.py RUN_FOLDER OUT_FOLDER PLOT_FOLDER
RUN_FOLDER is the model bench's own folder (model_params.txt, sweep.log, command.log)."""

import os
import re
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

import model_params as mp
from datasheet_plots import save

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# code sets drawn for the datasheet
WAVEFORMS = [
    ("single tap", (63, 0, 0, 0)),
    ("all taps at 63", (63, 63, 63, 63)),
    ("shaped, 21 63 63 21", (21, 63, 63, 21)),
]


def transistor_points(log_text):
    """(code, peak_mv) pairs that the model bench printed for the whole generator."""
    points = [(int(code), float(peak)) for code, peak in
              re.findall(r"^code (\d+): transistors (\S+) mV", log_text, re.M)]
    if not points:
        raise mp.ModelError("the bench log holds no transistor peaks")
    return points


def synthesize(run, out):
    binary = os.path.join(out, "waveform.vvp")
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", binary, os.path.join(ROOT, "rtl/tc_model.sv"),
                    os.path.join(ROOT, "benches/model/waveform_tb.sv")], check=True)
    traces = []
    for label, codes in WAVEFORMS:
        path = os.path.join(out, "model_" + "_".join(str(code) for code in codes) + ".txt")
        subprocess.run(["vvp", "-n", binary, f"+tc_params={os.path.join(run, 'model_params.txt')}",
                        "+codes=" + ",".join(str(code) for code in codes), f"+out={path}"],
                       check=True, capture_output=True)
        data = np.loadtxt(path)
        if data.ndim != 2 or len(data) < 100:
            raise mp.ModelError(f"{path}: the model wrote no waveform")
        traces.append((label, data))
    return traces


def main():
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    run, out, plots = sys.argv[1:]
    os.makedirs(out, exist_ok=True)
    corner = os.path.basename(os.path.normpath(run))

    traces = synthesize(run, out)
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for label, data in traces:
        axes.plot(data[:, 0], data[:, 1], label=label)
    axes.set_xlabel("time after the trigger edge (ps)")
    axes.set_ylabel("far-end voltage from vdd (mV)")
    save(figure, axes, f"Synthesized far-end waveforms, model at {corner}",
         os.path.join(plots, "model_waveforms.png"))

    peaks = mp.read_sweep(open(os.path.join(run, "sweep.log")).read())
    points = transistor_points(open(os.path.join(run, "command.log")).read())
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axes.plot(np.arange(64), peaks, ".-", markersize=3, label="model, every code")
    axes.plot([code for code, _ in points], [peak for _, peak in points], "o", fillstyle="none",
              label="transistors, extracted array")
    axes.set_xlabel("tap 1 code")
    axes.set_ylabel("far-end peak (mV)")
    save(figure, axes, f"Peak against code at {corner}", os.path.join(plots, "model_peak_vs_code.png"))
    print(f"model waveforms in {out}, plots in {plots}")


if __name__ == "__main__":
    main()
