"""Parameters of the real-number model from the group run, and the comparisons of the model bench."""

import re

import numpy as np

import pulse_measure as pm

# Columns that benches/model/groups.sp writes
GROUP_COLUMNS = ["v(trig)", "v(t1)", "i(vprobe)", "v(out)", "v(far)", "v(vdd)"]

# Slot 0 fires code 0, slots 1 to 6 codes 1 to 32
GROUPS = 6
STEP_PS = 1.0
BEFORE_PS = 300
AFTER_PS = 1500
LINE_OHM = 50.0

# pole and line delay searched on a 1 ps grid
POLES_PS = np.arange(1.0, 120.0, 1.0)
LINE_DELAYS_PS = np.arange(0, 300)


class ModelError(Exception):
    pass


def aligned(time, signal, edge):
    """signal on the 1 ps grid from BEFORE_PS ahead of edge to AFTER_PS past it, less its mean before edge."""
    grid = edge + np.arange(-BEFORE_PS, AFTER_PS) * STEP_PS * 1e-12
    if grid[0] < time[0] or grid[-1] > time[-1]:
        raise ModelError(f"the slot at {edge * 1e9:.3f} ns runs past the simulated time")
    values = np.interp(grid, time, signal)
    return values - values[:BEFORE_PS].mean()


def one_pole(signal, pole_ps):
    """signal through a one-pole low-pass of time constant pole_ps, exact for a held sample."""
    alpha = 1.0 - np.exp(-STEP_PS / pole_ps)
    out = np.empty_like(signal)
    state = 0.0
    for index, value in enumerate(signal):
        state += alpha * (value - state)
        out[index] = state
    return out


def delayed(signal, samples):
    return np.concatenate([np.zeros(samples), signal[:len(signal) - samples]])


def fit_output(current, far):
    """Gain, pole and line delay that best turn the tap current (A) into the far-end excursion (V):
    far = -gain * pole(current)(t - delay), by least squares."""
    best = None
    for pole in POLES_PS:
        filtered = one_pole(current, pole)
        for delay in LINE_DELAYS_PS:
            shifted = delayed(filtered, delay)
            energy = float(shifted @ shifted)
            if energy <= 0.0:
                continue
            gain = -float(shifted @ far) / energy
            residual = float(np.sum((far + gain * shifted) ** 2))
            if best is None or residual < best[0]:
                best = (residual, gain, pole, delay)
    if best is None or best[1] <= 0.0:
        raise ModelError("the far-end pulse does not follow the tap current")
    residual, gain, pole, delay = best
    if pole in (POLES_PS[0], POLES_PS[-1]) or delay in (LINE_DELAYS_PS[0], LINE_DELAYS_PS[-1]):
        raise ModelError(f"the output fit ends on the edge of its search ({pole} ps pole, {delay} ps delay)")
    return gain, float(pole), float(delay), residual / float(far @ far)


def extract(time, columns, r_term):
    """Group weights, unit pulse, pole, termination and line figures from the group run's waveforms.

    Each slot's tap current and far-end voltage are taken from its own baseline, and slot 0 (code 0),
    which holds what the lines couple into out whatever the code, is taken from every group's slot."""
    vdd = float(np.median(columns["v(vdd)"]))
    edges = pm.rising_edges(time, columns["v(t1)"], vdd / 2)
    if len(edges) != GROUPS + 1:
        raise ModelError(f"{len(edges)} rising edges at t1, the group run has {GROUPS + 1} slots")
    currents = [-aligned(time, columns["i(vprobe)"], edge) for edge in edges]
    fars = [aligned(time, columns["v(far)"], edge) for edge in edges]
    groups = [current - currents[0] for current in currents[1:]]
    group_fars = [far - fars[0] for far in fars[1:]]

    charges = np.array([current.sum() for current in groups]) * STEP_PS * 1e-12
    if np.any(charges <= 0.0):
        raise ModelError("a group pulse carries no charge into out")
    unit_charge = charges.sum() / (2 ** GROUPS - 1)
    weights = charges / unit_charge
    full_scale = np.sum(groups, axis=0)
    unit = full_scale / (2 ** GROUPS - 1)

    gain, pole, delay, _ = fit_output(full_scale, np.sum(group_fars, axis=0))
    r_out = r_term * LINE_OHM / (r_term + LINE_OHM)
    return {
        "weight": [float(weight) for weight in weights],
        "unit_ua": unit[BEFORE_PS:] * 1e6,
        "step_ps": STEP_PS,
        "pole_ps": pole,
        "r_out_ohm": r_out,
        "line_gain": gain / r_out,
        "line_ps": delay,
    }


def write_params(path, params):
    with open(path, "w") as handle:
        handle.write("tap_ps " + " ".join(f"{value:.4f}" for value in params["tap_ps"]) + "\n")
        handle.write("weight " + " ".join(f"{value:.6f}" for value in params["weight"]) + "\n")
        for name in ("ring_period_ps", "r_out_ohm", "line_gain", "line_ps", "pole_ps"):
            handle.write(f"{name} {params[name]:.6f}\n")
        unit = params["unit_ua"]
        handle.write(f"unit_ua {len(unit)} {params['step_ps']:.4f}\n")
        for start in range(0, len(unit), 10):
            handle.write(" ".join(f"{value:.6f}" for value in unit[start:start + 10]) + "\n")


def read_sweep(text):
    """Peaks of the model's sweep, indexed by code, from its 'code N peak_mv X' lines."""
    peaks = {}
    for line in text.splitlines():
        match = re.fullmatch(r"code (\d+) peak_mv (\S+)", line.strip())
        if not match:
            continue
        code = int(match.group(1))
        try:
            value = float(match.group(2))
        except ValueError:
            raise ModelError(f"sweep line {line!r} is not a number") from None
        if code in peaks or not np.isfinite(value):
            raise ModelError(f"sweep line {line!r} repeats a code or is not finite")
        peaks[code] = value
    if sorted(peaks) != list(range(64)):
        raise ModelError(f"the sweep printed {len(peaks)} of the 64 codes")
    return np.array([peaks[code] for code in range(64)])


def agreement(codes, transistor_peaks, model_peaks):
    """Model peak less the transistors' at each code, over the transistors' code-63 peak, in %."""
    transistor_peaks = np.asarray(transistor_peaks, dtype=float)
    if len(codes) != len(transistor_peaks) or 63 not in codes:
        raise ModelError("the transistor peaks do not match the code list")
    full = transistor_peaks[list(codes).index(63)]
    if full <= 0.0:
        raise ModelError("the transistors' code-63 peak is not positive")
    return [(model_peaks[code] - peak) / full * 100.0 for code, peak in zip(codes, transistor_peaks)]


def worst(errors):
    """The largest error by magnitude."""
    if not len(errors):
        raise ModelError("no errors to judge")
    return max(abs(error) for error in errors)


def weight_error_pct(weights):
    """Largest departure of a group's weight from its binary weight of 2**group units, in %."""
    weights = np.asarray(weights, dtype=float)
    if weights.shape != (GROUPS,) or not np.all(np.isfinite(weights)):
        raise ModelError(f"{weights.size} group weights, not {GROUPS} finite ones")
    return float(np.max(np.abs(weights / 2.0 ** np.arange(GROUPS) - 1.0)) * 100.0)
