"""Basis pulses fired per trigger, from the main bench's far-end waveform."""

import numpy as np

import pulse_measure as pm

# Trigger schedule of benches/main.sp
QUIET = 0
SINGLE = [1, 2, 3, 4]
BITS = [10, 9, 8, 7, 6, 5]  # slot of bit 0, bit 1, ... bit 5: the walk goes down from bit 5
ALL = 11
TRIGGERS = 12
WINDOW = 2.4e-9
FALL_WINDOW = 2e-9

# Trigger ALL is one period of 100 MHz at 50% duty
ALL_HIGH = (4.5e-9, 5.5e-9)

# What counts as a fired basis pulse
WEIGHT_RANGE = (0.5, 1.5)
MIN_PEAK = 10e-3
PEAK_SPREAD = 0.2
SPACING = (90e-12, 300e-12)
BIT_TOLERANCE = 0.3


def edge_time(pulse):
    """A tap's leading-edge time, or None where its window holds no pulse to time."""
    try:
        return pm.leading_half_time(pulse)
    except pm.MeasureError:
        return None


def measure(time, trig, far, vdd):
    level = float(np.median(vdd)) / 2
    rises = pm.rising_edges(time, trig, level)
    falls = pm.falling_edges(time, trig, level)
    if len(rises) != TRIGGERS or len(falls) != TRIGGERS:
        raise pm.MeasureError(f"{len(rises)} rising and {len(falls)} falling trigger edges, "
                              f"the schedule has {TRIGGERS}")
    high = falls[ALL] - rises[ALL]
    if not ALL_HIGH[0] <= high <= ALL_HIGH[1]:
        raise pm.MeasureError(f"the full-scale trigger is high for {high * 1e9:.2f} ns, not half of 10 ns")
    pulses = [pm.pulse_at(time, far, edge, WINDOW) for edge in rises]
    bases = [pulses[index] for index in SINGLE]
    peaks = [pm.peak(pulse) for pulse in bases]
    times = [edge_time(pulse) for pulse in bases]
    weights = pm.fit_weights(bases, pulses[ALL])

    fired = 0
    for tap, (weight, size) in enumerate(zip(weights, peaks)):
        good = WEIGHT_RANGE[0] <= weight <= WEIGHT_RANGE[1]
        if tap == 0:
            good &= size >= MIN_PEAK
        else:
            good &= abs(size - peaks[0]) <= PEAK_SPREAD * peaks[0]
            good &= None not in (times[tap], times[tap - 1]) and SPACING[0] <= times[tap] - times[tap - 1] <= SPACING[1]
        fired += bool(good)

    # A bit's weight is its pulse less the code-0 response, as a DAC bit weight is defined, so that
    # feedthrough common to every trigger is judged once, by quiet_mv.
    bit_errors = 0
    for bit, index in enumerate(BITS):
        expected = 2**bit / 63
        found = pm.fit_weights(bases, pulses[index] - pulses[QUIET])
        bit_errors += int(np.sum(np.abs(found / expected - 1) > BIT_TOLERANCE))

    after_fall = pm.from_edge(pm.pulse_at(time, far, falls[ALL], FALL_WINDOW))
    return {
        "pulses": fired,
        "code_bit_errors": bit_errors,
        "quiet_mv": pm.peak(pulses[QUIET]) * 1e3,
        "falling_mv": float(np.max(np.abs(after_fall))) * 1e3,
        "tap_weight": weights,
        "tap_peak_mv": np.array(peaks) * 1e3,
        "tap_edge_spacing_ps": [(later - earlier) * 1e12 for earlier, later in zip(times, times[1:])
                                if None not in (earlier, later)],
    }


if __name__ == "__main__":
    pm.report("main_far.txt", measure)
