"""Linearity, full-scale peak and pulse correlation from the amp bench's far-end waveform."""

import numpy as np

import pulse_measure as pm

# Codes of benches/amp.sp, one a trigger
CODES = [4, 8, 15, 16, 32, 63, 31, 47]
WINDOW = 2e-9


def measure(time, trig, far, vdd, codes=CODES):
    """Figures of the far-end waveform whose triggers fire codes in turn."""
    if 63 not in codes:
        raise pm.MeasureError("the schedule has no full-scale code")
    rises = pm.rising_edges(time, trig, float(np.median(vdd)) / 2)
    if len(rises) != len(codes):
        raise pm.MeasureError(f"{len(rises)} rising trigger edges, the schedule has {len(codes)}")
    pulses = [pm.pulse_at(time, far, edge, WINDOW) for edge in rises]
    peaks = [pm.refined_peak(time, far, edge, WINDOW) for edge in rises]
    top = list(codes).index(63)
    full = pm.from_edge(pulses[top])
    return {
        "linearity_pct_fs": pm.linearity_pct_fs(codes, peaks),
        "peak_fs_mv": peaks[top] * 1e3,
        "correlation": min(pm.correlation(pm.from_edge(pulse), full) for pulse in pulses),
        "code_peak_mv": np.array(peaks) * 1e3,
    }


if __name__ == "__main__":
    pm.report("amp_far.txt", measure)
