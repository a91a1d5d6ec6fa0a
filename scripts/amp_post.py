"""Linearity, full-scale peak and pulse correlation from the amp bench's far-end waveform."""

import numpy as np

import pulse_measure as pm

# Codes of benches/amp.sp, one a trigger
CODES = [4, 8, 15, 16, 31, 32, 47, 63]
WINDOW = 2e-9


def measure(time, trig, far, vdd):
    rises = pm.rising_edges(time, trig, float(np.median(vdd)) / 2)
    if len(rises) != len(CODES):
        raise pm.MeasureError(f"{len(rises)} rising trigger edges, the schedule has {len(CODES)}")
    pulses = [pm.pulse_at(time, far, edge, WINDOW) for edge in rises]
    peaks = [pm.refined_peak(time, far, edge, WINDOW) for edge in rises]
    full = pm.from_edge(pulses[CODES.index(63)])
    return {
        "linearity_pct_fs": pm.linearity_pct_fs(CODES, peaks),
        "peak_fs_mv": peaks[CODES.index(63)] * 1e3,
        "correlation": min(pm.correlation(pm.from_edge(pulse), full) for pulse in pulses),
        "code_peak_mv": np.array(peaks) * 1e3,
    }


if __name__ == "__main__":
    pm.report("amp_far.txt", measure)
