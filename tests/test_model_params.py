from pathlib import Path

import numpy as np
import pytest

import amp_post
import model_params as mp

STEP = 1e-12
SLOT = 10e-9
HIGH = 5e-9
FIRST_EDGE = 1.2e-9
VDD = 1.8
GAIN = 20.0
POLE_PS = 30
LINE_PS = 100


def unit_pulse(time, edge, width=150e-12, height=48e-6):
    """A raised cosine of the unit current, starting 400 ps after its tap edge."""
    phase = (time - edge - 400e-12) / width
    return np.where((phase > 0) & (phase < 1), height * 0.5 * (1 - np.cos(2 * np.pi * phase)), 0.0)


def kick(time, edge):
    """What the lines couple into out whatever the code: a dip then a slow tail."""
    phase = (time - edge) / 60e-12
    early = np.where((phase > 0) & (phase < 1), -10e-6 * 0.5 * (1 - np.cos(2 * np.pi * phase)), 0.0)
    tail = np.where(time > edge + 700e-12, 1e-6 * np.exp(-(time - edge - 700e-12) / 300e-12), 0.0)
    return early + tail


def group_run(weights, leak=10e-6):
    """Waveforms of the group run: slot 0 at code 0, then one group a slot with the given weights."""
    time = np.arange(0, FIRST_EDGE + 7 * SLOT, STEP)
    t1 = np.zeros_like(time)
    current = np.full_like(time, leak)
    for slot in range(7):
        edge = FIRST_EDGE + slot * SLOT
        t1 += VDD * np.clip((time - edge) / 100e-12 + 0.5, 0, 1) * (time < edge + HIGH)
        current += kick(time, edge)
        if slot:
            current += weights[slot - 1] * unit_pulse(time, edge)
    far = -GAIN * mp.delayed(mp.one_pole(current - leak, POLE_PS), LINE_PS) + VDD
    columns = {
        "v(trig)": t1.copy(),
        "v(t1)": t1,
        "i(vprobe)": -current,
        "v(out)": np.full_like(time, VDD),
        "v(far)": far,
        "v(vdd)": np.full_like(time, VDD),
    }
    return time, columns


def test_one_pole_step_reaches_63_percent_at_its_time_constant():
    response = mp.one_pole(np.ones(200), 40.0)
    assert response[39] == pytest.approx(1 - np.exp(-1), rel=1e-9)
    assert response[-1] == pytest.approx(1.0, abs=1e-2)


def test_fit_output_finds_gain_pole_and_delay():
    current = unit_pulse(np.arange(0, 1.8e-9, STEP), 0.0)
    far = -GAIN * mp.delayed(mp.one_pole(current, POLE_PS), LINE_PS)
    gain, pole, delay, misfit = mp.fit_output(current, far)
    assert gain == pytest.approx(GAIN, rel=1e-6)
    assert pole == POLE_PS
    assert delay == LINE_PS
    assert misfit < 1e-9


def test_fit_output_rejects_a_pulse_of_the_wrong_sign():
    current = unit_pulse(np.arange(0, 1.8e-9, STEP), 0.0)
    with pytest.raises(mp.ModelError):
        mp.fit_output(current, GAIN * mp.delayed(mp.one_pole(current, POLE_PS), LINE_PS))


def test_extract_recovers_uneven_weights_without_the_kick():
    weights = [1.0, 2.0, 4.0, 8.4, 16.0, 32.0]
    time, columns = group_run(weights)
    params = mp.extract(time, columns, 50.0)
    scale = 63 / sum(weights)
    assert params["weight"] == pytest.approx([weight * scale for weight in weights], rel=2e-3)
    assert params["weight"][3] / params["weight"][2] == pytest.approx(2.1, rel=2e-3)
    assert max(params["unit_ua"]) == pytest.approx(48.0 / scale, rel=5e-3)
    assert params["pole_ps"] == POLE_PS
    assert params["line_ps"] == LINE_PS
    assert params["r_out_ohm"] == pytest.approx(25.0)
    assert params["line_gain"] == pytest.approx(GAIN / 25.0, rel=1e-3)


def test_extract_tells_swapped_groups_apart():
    time, columns = group_run([1.0, 2.0, 8.0, 4.0, 16.0, 32.0])
    weights = mp.extract(time, columns, 50.0)["weight"]
    assert weights[2] > 1.9 * weights[3]


def test_extract_fails_on_a_missing_slot():
    time, columns = group_run([1.0, 2.0, 4.0, 8.0, 16.0, 32.0])
    keep = time < FIRST_EDGE + 6 * SLOT - 1e-9
    with pytest.raises(mp.ModelError):
        mp.extract(time[keep], {name: values[keep] for name, values in columns.items()}, 50.0)


def sweep_text(peaks):
    return "\n".join(f"code {code} peak_mv {peak}" for code, peak in enumerate(peaks))


def test_read_sweep_reads_every_code():
    peaks = mp.read_sweep(sweep_text(np.arange(64) * 1.1) + "\nsweep_tb.sv:30: $finish called\n")
    assert peaks[63] == pytest.approx(69.3)
    assert peaks[4] == pytest.approx(4.4)


@pytest.mark.parametrize("text", [
    sweep_text(np.arange(63)),
    sweep_text(np.arange(64)).replace("peak_mv 5", "peak_mv five"),
    sweep_text(np.arange(64)) + "\ncode 5 peak_mv 5",
    sweep_text(np.arange(64)).replace("peak_mv 7", "peak_mv nan"),
    "",
])
def test_read_sweep_fails_on_missing_or_garbled_lines(text):
    with pytest.raises(mp.ModelError):
        mp.read_sweep(text)


CODES = [4, 8, 15, 16, 31, 32, 47, 63]


def test_agreement_is_signed_and_over_the_transistors_full_scale():
    transistor = np.array(CODES) * 1.0
    model = np.arange(64) * 1.0
    model[8] = 8.0 + 1.26
    model[31] = 31.0 - 3.15
    errors = mp.agreement(CODES, transistor, model)
    assert errors[CODES.index(8)] == pytest.approx(2.0)
    assert errors[CODES.index(31)] == pytest.approx(-5.0)
    assert errors[CODES.index(63)] == pytest.approx(0.0)


@pytest.mark.parametrize("errors", [[0.5, -2.5, 1.0], [1.0, -2.5, 0.5], [-2.5, 0.5, 1.0]])
def test_worst_picks_the_largest_magnitude_in_any_order(errors):
    assert mp.worst(errors) == pytest.approx(2.5)


@pytest.mark.parametrize("order", [[0, 1, 2, 3, 4, 5], [5, 4, 3, 2, 1, 0]])
def test_weight_error_finds_the_worst_group_in_any_order(order):
    binary = np.array([1.0, 2.0, 4.0, 8.0, 16.0, 32.0])
    departure = np.array([-0.05, 0.01, 0.0, 0.02, -0.01, 0.03])[order]
    assert mp.weight_error_pct(binary * (1 + departure)) == pytest.approx(5.0)


def test_weight_error_sees_two_swapped_groups():
    swapped = np.array([0.95, 1.94, 7.92, 3.95, 15.9, 32.3])
    assert mp.weight_error_pct(swapped) == pytest.approx(98.0)


@pytest.mark.parametrize("weights", [[1.0, 2.0, 4.0, 8.0, 16.0], [1.0, 2.0, 4.0, float("nan"), 16.0, 32.0], []])
def test_weight_error_fails_on_a_missing_or_garbled_group(weights):
    with pytest.raises(mp.ModelError):
        mp.weight_error_pct(weights)


def test_agreement_fails_without_code_63():
    with pytest.raises(mp.ModelError):
        mp.agreement(CODES[:-1], np.ones(7), np.ones(64))


def test_plot_reads_the_transistor_points_that_the_bench_printed():
    import model_plots

    log = ("weight_0 = 0.94\n"
           "code 4: transistors 4.004 mV, model 4.239 mV, error +0.348 % FS\n"
           "code 63: transistors 67.447 mV, model 67.943 mV, error +0.736 % FS\n")
    assert model_plots.transistor_points(log) == [(4, 4.004), (63, 67.447)]
    with pytest.raises(mp.ModelError):
        model_plots.transistor_points("agreement_pct_fs = 1.15\n")


def test_tightened_replaces_the_one_run_line(monkeypatch):
    import model_bench

    deck = "title\n.tran 5p 41n 0 400p\n.control\nset wr_vecnames\nrun\nwrdata x.txt v(far)\n.endc\n"
    text = model_bench.tightened(deck, 8, 10)
    assert "\nrun\n" in text and text.count("resume") == 2 and "while slot < 8" in text
    assert "  let open = open + 10e-9" in text.split("\n")
    assert text.index("option trtol=0.25") < text.index("wrdata x.txt")
    assert "@" not in text
    with pytest.raises(model_bench.BenchError):
        model_bench.tightened(deck.replace("run\n", "run\nrun\n"), 8, 10)
    with pytest.raises(model_bench.BenchError):
        model_bench.tightened(deck.replace("run\n", ""), 8, 10)


def test_transistor_deck_is_the_amp_bench_at_100_mhz_cut_after_three_slots(monkeypatch):
    import model_bench

    monkeypatch.setattr(model_bench, "ROOT", str(Path(__file__).resolve().parents[1]))
    text = model_bench.transistor_deck("/kit/header.spice", "/run/netlist.spice")
    lines = text.split("\n")
    assert lines[1:3] == [".include /kit/header.spice", ".include /run/netlist.spice"]
    assert ".tran 5p 23.4n 0 400p" in lines and "let slots = 3" in lines
    assert ".param t0=1n tp=10n tsw=1.5n" in lines and "  let open = open + 10e-9" in lines
    assert "vtrig trigsrc 0 pulse(0 {vdd} {t0} 100p 100p 4.9n {tp})" in lines
    assert "meas tran" not in text and text.count("wrdata amp_far.txt") == 1
    assert [line.strip() for line in lines].count("run") == 1
    assert "option trtol=0.25" in text and "@SLOTS@" not in text
    assert not any(line.startswith(".include ../") or line == ".include board.inc" for line in lines)


def tap1_codes(text, slots):
    """Tap 1's code in each slot, read back from the deck's code sources."""
    codes = [0] * slots
    for line in text.split("\n"):
        if line.startswith("xc1_"):
            bit = int(line[4])
            for slot in range(slots):
                if f" e{slot}=1" in line:
                    codes[slot] |= 1 << bit
    return codes


def test_code_sources_set_tap_1_to_each_code_in_turn():
    import model_bench

    deck = (Path(__file__).resolve().parents[1] / "benches" / "amp.sp").read_text()
    assert tap1_codes(deck, 8) == amp_post.CODES
    assert tap1_codes(model_bench.code_sources(deck, [63, 4, 32]), 3) == [63, 4, 32]
    assert tap1_codes(model_bench.code_sources(deck, model_bench.CODES), 3) == model_bench.CODES
    lines = [line for line in deck.split("\n") if not line.startswith("xc1_5")]
    with pytest.raises(model_bench.BenchError, match="six bits"):
        model_bench.code_sources("\n".join(lines), model_bench.CODES)


def test_transistor_deck_fails_when_the_amp_bench_changes_its_run(monkeypatch, tmp_path):
    import model_bench

    (tmp_path / "benches").mkdir()
    deck = (Path(__file__).resolve().parents[1] / "benches" / "amp.sp").read_text()
    (tmp_path / "benches" / "amp.sp").write_text(deck.replace(".tran 5p 38.4n 0 400p", ".tran 5p 45n 0 400p"))
    monkeypatch.setattr(model_bench, "ROOT", str(tmp_path))
    with pytest.raises(model_bench.BenchError, match="tran"):
        model_bench.transistor_deck("header", "netlist")


def test_model_bench_codes_span_the_linearity_range_with_full_scale_from_rest():
    import model_bench

    assert model_bench.CODES[0] == 63 and min(model_bench.CODES) == 4
    assert set(model_bench.CODES) <= set(amp_post.CODES)
