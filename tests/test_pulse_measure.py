import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import amp_post
import main_post
import pulse_measure as pm

CASES = Path(__file__).parent / "cases"
SCRIPTS = Path(__file__).resolve().parents[1] / "scripts"
VDD = 1.8
PERIOD = 10e-9
HIGH = 5e-9
FIRST = 1e-9
TAP_DELAYS = [0.55e-9, 0.70e-9, 0.85e-9, 1.00e-9]
FULL_MV = 60.0


def shape(time, center, width=120e-12):
    """A raised-cosine pulse of unit height and the given FWHM."""
    phase = (time - center) / (2 * width)
    return np.where(np.abs(phase) < 0.5, 0.5 * (1 + np.cos(2 * np.pi * phase)), 0.0)


def train(shots, edges, highs, end, on_fall=False, sign=1.0):
    """Trigger and far-end waveforms. shots: one list of four tap amplitudes (mV) for each trigger."""
    time = np.arange(0, end, 1e-12)
    trig = np.zeros_like(time)
    far = np.full_like(time, VDD)
    for edge, high, amplitudes in zip(edges, highs, shots):
        trig += VDD * ((time >= edge) & (time < edge + high))
        fire = edge + high if on_fall else edge
        for delay, millivolts in zip(TAP_DELAYS, amplitudes):
            far -= sign * millivolts * 1e-3 * shape(time, fire + delay)
    return time, trig, far, np.full_like(time, VDD)


def waveform(shots, on_fall=False, sign=1.0):
    """Triggers every 10 ns at 50% duty."""
    edges = FIRST + PERIOD * np.arange(len(shots))
    return train(shots, edges, [HIGH] * len(shots), edges[-1] + PERIOD, on_fall, sign)


# The main bench's triggers: 6 ns slots high for 2.5 ns, then one period of 100 MHz at 50% duty
MAIN_SLOT = 6e-9
MAIN_HIGH = 2.5e-9


def main_edges(count=12):
    return FIRST + MAIN_SLOT * np.arange(count)


def main_waveform(shots, on_fall=False, sign=1.0, last_high=HIGH):
    edges = main_edges(len(shots))
    highs = [MAIN_HIGH] * (len(shots) - 1) + [last_high]
    return train(shots, edges, highs, edges[-1] + PERIOD, on_fall, sign)


def main_shots(gain=None, cells=None):
    """The main bench's schedule. cells(tap, code) gives the unit cells that fire, gain each tap's mV per cell."""
    gain = gain or [FULL_MV / 63] * 4
    cells = cells or (lambda tap, code: code)

    def shot(codes):
        return [gain[tap] * cells(tap, code) for tap, code in enumerate(codes)]

    shots = [shot([0, 0, 0, 0])]
    for tap in range(4):
        shots.append(shot([63 if other == tap else 0 for other in range(4)]))
    for bit in reversed(range(6)):
        shots.append(shot([2**bit] * 4))
    shots.append(shot([63] * 4))
    return shots


def write(path, time, trig, far, vdd):
    with open(path, "w") as handle:
        handle.write(" time v(trig) v(far) v(vdd)\n")
        for row in zip(time[::4], trig[::4], far[::4], vdd[::4]):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


# main bench

def test_main_counts_four_taps():
    figures = main_post.measure(*main_waveform(main_shots()))
    assert figures["pulses"] == 4
    assert figures["code_bit_errors"] == 0
    assert figures["tap_peak_mv"] == pytest.approx([FULL_MV] * 4, rel=0.01)
    assert figures["tap_weight"] == pytest.approx([1.0] * 4, abs=0.01)
    assert figures["tap_edge_spacing_ps"] == pytest.approx([150] * 3, abs=2)
    assert figures["quiet_mv"] == pytest.approx(0, abs=0.01)
    assert figures["falling_mv"] == pytest.approx(0, abs=0.01)


def test_main_drops_a_tap_that_fires_one_cell():
    figures = main_post.measure(*main_waveform(main_shots(cells=lambda tap, code: code & 1 if tap == 2 else code)))
    assert figures["pulses"] == 3
    assert figures["code_bit_errors"] == 6


def test_main_drops_a_tap_at_half_size():
    gain = [FULL_MV / 63] * 3 + [FULL_MV / 126]
    assert main_post.measure(*main_waveform(main_shots(gain)))["pulses"] == 3


def test_main_counts_tap_size_against_tap_one_either_way():
    low_first = main_post.measure(*main_waveform(main_shots([FULL_MV / 126] + [FULL_MV / 63] * 3)))
    low_last = main_post.measure(*main_waveform(main_shots([FULL_MV / 63] * 3 + [FULL_MV / 126])))
    assert low_first["pulses"] == 1
    assert low_last["pulses"] == 3


def test_main_finds_swapped_code_bits():
    def swapped(tap, code):
        if tap == 1:
            return (code & ~3) | (code & 1) << 1 | (code & 2) >> 1
        return code

    figures = main_post.measure(*main_waveform(main_shots(cells=swapped)))
    assert figures["code_bit_errors"] == 2
    assert figures["pulses"] == 4


def test_main_bit_weights_take_the_code_zero_response_off():
    time, trig, far, vdd = main_waveform(main_shots())
    for edge in main_edges():
        far -= 1.5e-3 * shape(time, edge + 0.4e-9, 400e-12)
    figures = main_post.measure(time, trig, far, vdd)
    assert figures["code_bit_errors"] == 0
    assert figures["quiet_mv"] == pytest.approx(1.5, rel=0.02)


def test_main_bit_weights_see_a_step_in_one_slot_only():
    time, trig, far, vdd = main_waveform(main_shots())
    far -= 1.5e-3 * shape(time, main_edges()[main_post.BITS[1]] + 0.4e-9, 400e-12)
    assert main_post.measure(time, trig, far, vdd)["code_bit_errors"] >= 1


def test_main_counts_nothing_on_the_falling_edge():
    figures = main_post.measure(*main_waveform(main_shots(), on_fall=True))
    assert figures["pulses"] == 0
    assert figures["falling_mv"] == pytest.approx(FULL_MV, rel=0.01)


def test_main_counts_nothing_of_the_wrong_sign():
    assert main_post.measure(*main_waveform(main_shots(), sign=-1.0))["pulses"] == 0


def test_main_refuses_a_short_schedule():
    with pytest.raises(pm.MeasureError, match="trigger edges"):
        main_post.measure(*main_waveform(main_shots()[:-1]))


# amp bench

def amp_waveform(peaks, distorted=None):
    time, trig, far, vdd = waveform([[peak, 0, 0, 0] for peak in peaks])
    if distorted is not None:
        edge = FIRST + distorted * PERIOD + TAP_DELAYS[0]
        far += peaks[distorted] * 1e-3 * (shape(time, edge) - shape(time, edge + 60e-12, 240e-12))
    return time, trig, far, vdd


def test_amp_linear_codes():
    peaks = [code * FULL_MV / 63 for code in amp_post.CODES]
    figures = amp_post.measure(*amp_waveform(peaks))
    assert figures["linearity_pct_fs"] == pytest.approx(0, abs=0.05)
    assert figures["peak_fs_mv"] == pytest.approx(FULL_MV, rel=0.01)
    assert figures["correlation"] == pytest.approx(1, abs=1e-3)


def test_amp_bow_gives_known_linearity():
    peaks = [code * FULL_MV / 63 for code in amp_post.CODES]
    peaks[4] += 0.05 * FULL_MV
    figures = amp_post.measure(*amp_waveform(peaks))
    expected = pm.linearity_pct_fs(amp_post.CODES, peaks)
    assert figures["linearity_pct_fs"] == pytest.approx(expected, rel=0.02)
    assert 3.5 < figures["linearity_pct_fs"] < 5.0


def test_amp_correlation_takes_the_worst_code_either_way():
    peaks = [code * FULL_MV / 63 for code in amp_post.CODES]
    first = amp_post.measure(*amp_waveform(peaks, distorted=0))["correlation"]
    last = amp_post.measure(*amp_waveform(peaks, distorted=6))["correlation"]
    assert first < 0.9
    assert last < 0.9
    assert first == pytest.approx(last, abs=0.02)


def test_amp_measures_the_model_bench_codes_alone():
    import model_bench

    codes = model_bench.CODES
    peaks = [code * FULL_MV / 63 for code in codes]
    peaks[codes.index(32)] *= 1.1
    figures = amp_post.measure(*amp_waveform(peaks), codes=codes)
    assert figures["peak_fs_mv"] == pytest.approx(FULL_MV, rel=1e-3)
    assert figures["code_peak_mv"] == pytest.approx(peaks, rel=2e-3)
    assert figures["linearity_pct_fs"] == pytest.approx(pm.linearity_pct_fs(codes, peaks), rel=0.02)


def test_amp_refuses_a_schedule_that_does_not_match_its_codes():
    peaks = [code * FULL_MV / 63 for code in amp_post.CODES]
    with pytest.raises(pm.MeasureError, match="rising trigger edges"):
        amp_post.measure(*amp_waveform(peaks), codes=amp_post.CODES[:6])
    with pytest.raises(pm.MeasureError, match="full-scale"):
        amp_post.measure(*amp_waveform(peaks[:5]), codes=amp_post.CODES[:5])


def coarse(time, *signals, step=32e-12, phases=None):
    """Resamples the waveforms on the simulator-like grid of step, moved by phases[n] in slot n."""
    points = []
    for number in range(int(time[-1] // PERIOD) + 1):
        shift = phases[number % len(phases)] if phases else 0.0
        points.append(np.arange(number * PERIOD + shift, min((number + 1) * PERIOD, time[-1]), step))
    grid = np.concatenate(points)
    return (grid,) + tuple(np.interp(grid, time, signal) for signal in signals)


def test_refined_peak_between_two_steps():
    # A 60 mV pulse of 180 ps FWHM whose top falls midway between two 32 ps steps: the lowest
    # point alone reads about 1% low, the parabola's vertex within 0.2%.
    time = np.arange(0, 3e-9, 1e-12)
    far = VDD - 0.060 * shape(time, 1.52e-9, 180e-12)
    grid, coarse_far = coarse(time, far)
    assert 1.52e-9 - grid[np.argmin(coarse_far)] == pytest.approx(16e-12, abs=1e-13)
    lowest = VDD - float(np.min(coarse_far))
    refined = pm.refined_peak(grid, coarse_far, 0.5e-9, 2e-9)
    assert lowest < 0.060 * 0.995
    assert refined == pytest.approx(0.060, rel=2e-3)


def test_refined_peak_refuses_a_pulse_of_the_wrong_sign():
    time = np.arange(0, 3e-9, 1e-12)
    far = VDD + 0.060 * shape(time, 1.5e-9, 180e-12)
    with pytest.raises(pm.MeasureError):
        pm.refined_peak(time, far, 0.5e-9, 2e-9)


def test_refined_peak_refuses_a_pulse_cut_by_its_window():
    time = np.arange(0, 3e-9, 1e-12)
    far = VDD - 0.060 * shape(time, 1.5e-9, 180e-12)
    with pytest.raises(pm.MeasureError):
        pm.refined_peak(time, far, 0.5e-9, 0.9e-9)


def test_amp_linearity_does_not_see_where_the_steps_fall():
    # Linear codes of 120 ps FWHM on a 16 ps grid that lands differently in every slot: the lowest
    # points alone read up to 1% low, the refined peaks almost exactly.
    peaks = [code * FULL_MV / 63 for code in amp_post.CODES]
    time, trig, far, vdd = amp_waveform(peaks)
    grid, *signals = coarse(time, trig, far, vdd, step=16e-12, phases=[0, 8e-12, 2e-12, 6e-12, 7e-12, 5e-12, 4e-12, 1e-12])
    figures = amp_post.measure(grid, *signals)
    rises = pm.rising_edges(grid, signals[0], VDD / 2)
    lowest = [pm.peak(pm.pulse_at(grid, signals[1], edge, amp_post.WINDOW)) for edge in rises]
    assert pm.linearity_pct_fs(amp_post.CODES, lowest) > 0.3
    assert figures["linearity_pct_fs"] < 0.05
    assert figures["peak_fs_mv"] == pytest.approx(FULL_MV, rel=1e-3)


# shared measures

def test_linearity_hand_case():
    assert pm.linearity_pct_fs([1, 2, 3], [1, 3, 3]) == pytest.approx(200 / 9)
    assert pm.linearity_pct_fs([3, 2, 1], [3, 3, 1]) == pytest.approx(200 / 9)


def test_linearity_needs_three_codes():
    with pytest.raises(pm.MeasureError):
        pm.linearity_pct_fs([4, 63], [1, 2])


def test_correlation_of_a_flat_pulse_fails():
    with pytest.raises(pm.MeasureError):
        pm.correlation(np.zeros(10), np.ones(10))


def test_edges_known_times():
    time = np.linspace(0, 10, 1001)
    signal = np.sin(time)
    assert pm.rising_edges(time, signal, 0) == pytest.approx([2 * np.pi], abs=1e-3)
    assert pm.falling_edges(time, signal, 0) == pytest.approx([np.pi, 3 * np.pi], abs=1e-3)


@pytest.mark.parametrize("name, message", [
    ("garbled_row.txt", "not a number"),
    ("short_row.txt", "columns"),
    ("no_far_column.txt", "no column v\\(far\\)"),
    ("absent.txt", "no such file"),
])
def test_bad_files_fail(name, message):
    with pytest.raises(pm.MeasureError, match=message):
        pm.read_wrdata(CASES / name, ["v(trig)", "v(far)", "v(vdd)"])


@pytest.mark.parametrize("script, data", [("main_post.py", "main_far.txt"), ("amp_post.py", "amp_far.txt")])
def test_scripts_fail_without_data(tmp_path, script, data):
    run = subprocess.run([sys.executable, SCRIPTS / script], cwd=tmp_path, capture_output=True, text=True,
                         env=os.environ | {"SIGNOFF_DIR": str(tmp_path)})
    assert run.returncode != 0
    assert "no such file" in run.stdout


def test_main_script_reads_a_written_file(tmp_path):
    write(tmp_path / "main_far.txt", *waveform(main_shots()))
    run = subprocess.run([sys.executable, SCRIPTS / "main_post.py"], capture_output=True, text=True,
                         env=os.environ | {"SIGNOFF_DIR": str(tmp_path)})
    assert run.returncode == 0, run.stdout + run.stderr
    assert "pulses = 4" in run.stdout.split("\n")


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_main_falling_excursion_takes_the_largest_of_either_sign(sign):
    time, trig, far, vdd = main_waveform(main_shots())
    fall = main_edges()[-1] + HIGH
    far -= sign * 3e-3 * shape(time, fall + 0.5e-9)
    far += sign * 1e-3 * shape(time, fall + 1.2e-9)
    assert main_post.measure(time, trig, far, vdd)["falling_mv"] == pytest.approx(3.0, rel=0.01)


def test_main_falling_excursion_is_that_of_the_full_scale_trigger():
    # The other slots' falls are followed by code changes, so they are not judged.
    time, trig, far, vdd = main_waveform(main_shots())
    far -= 3e-3 * shape(time, main_edges()[3] + MAIN_HIGH + 0.5e-9)
    far -= 1e-3 * shape(time, main_edges()[-1] + HIGH + 0.5e-9)
    assert main_post.measure(time, trig, far, vdd)["falling_mv"] == pytest.approx(1.0, rel=0.01)


@pytest.mark.parametrize("last_high", [2.5e-9, 7.5e-9])
def test_main_refuses_a_full_scale_trigger_off_half_duty(last_high):
    with pytest.raises(pm.MeasureError, match="full-scale trigger"):
        main_post.measure(*main_waveform(main_shots(), last_high=last_high))


# leading edge of a pulse

def test_leading_half_time_is_the_half_crossing_before_the_peak():
    time = np.arange(0, 2e-9, pm.STEP)
    pulse = -0.07 * shape(time, 0.8e-9)
    assert pm.leading_half_time(pulse) == pytest.approx(0.8e-9 - 60e-12, abs=0.5e-12)


def test_leading_half_time_ignores_a_late_dip_on_the_top():
    time = np.arange(0, 2e-9, pm.STEP)
    smooth = -0.07 * shape(time, 0.8e-9)
    rippled = smooth - 0.02 * shape(time, 0.84e-9, 30e-12)
    assert pm.peak_index(rippled) * pm.STEP > pm.peak_index(smooth) * pm.STEP + 30e-12
    assert pm.leading_half_time(rippled) == pytest.approx(pm.leading_half_time(smooth), abs=5e-12)


def test_leading_half_time_refuses_a_positive_pulse():
    time = np.arange(0, 2e-9, pm.STEP)
    with pytest.raises(pm.MeasureError, match="negative-going"):
        pm.leading_half_time(0.07 * shape(time, 0.8e-9))


def test_leading_half_time_refuses_a_window_that_starts_past_half():
    time = np.arange(0, 2e-9, pm.STEP)
    pulse = -0.07 * shape(time, 0.8e-9)
    with pytest.raises(pm.MeasureError, match="already past half"):
        pm.leading_half_time(pulse[int(0.78e-9 / pm.STEP):])


def test_main_spacing_follows_the_leading_edges_when_a_top_ripples():
    # A late dip on tap 3's top moves its peak by about 40 ps but not its leading edge.
    time, trig, far, vdd = main_waveform(main_shots())
    edge = main_edges()[3]
    far -= 0.02 * shape(time, edge + TAP_DELAYS[2] + 40e-12, 30e-12)
    figures = main_post.measure(time, trig, far, vdd)
    assert figures["tap_edge_spacing_ps"] == pytest.approx([150] * 3, abs=6)
    assert figures["pulses"] == 4


def test_main_deck_fires_each_bit_in_the_slot_that_main_post_reads():
    deck = (SCRIPTS.parent / "benches" / "main.sp").read_text()
    slots = {}
    for line in deck.split("\n"):
        if line.startswith("xc") and " codebit " in line:
            name = line.split()[0]
            tap, bit = int(name[2]), int(name[4])
            slots[tap, bit] = sorted(int(word[1:].split("=")[0]) for word in line.split() if word.endswith("=1"))
    assert len(slots) == 24
    for (tap, bit), fired in slots.items():
        assert fired == sorted([main_post.SINGLE[tap - 1], main_post.BITS[bit], main_post.ALL])
