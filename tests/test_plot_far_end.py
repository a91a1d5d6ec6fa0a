import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import plot_far_end

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "plot_far_end.py"


def write(path, names, rows=40):
    time = np.arange(rows) * 0.1e-9
    columns = {
        "v(trig)": np.where(time > 1e-9, 1.8, 0.0),
        "v(far)": 1.75 - 0.02 * np.exp(-((time - 2e-9) / 0.2e-9) ** 2),
        "v(vdd)": np.full(rows, 1.79),
        "v(vdd_board)": np.full(rows, 1.8),
    }
    with open(path, "w") as handle:
        handle.write(" time " + " ".join(names) + "\n")
        for index in range(rows):
            row = [time[index]] + [columns[name][index] for name in names]
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def draw(*arguments):
    return subprocess.run([sys.executable, SCRIPT, *map(str, arguments)], capture_output=True, text=True)


def test_excursion_is_taken_from_the_board_supply():
    columns = {"v(far)": np.array([1.75, 1.78]), "v(vdd_board)": np.array([1.8, 1.8]),
               "v(vdd)": np.array([1.79, 1.79])}
    assert plot_far_end.excursion_mv(columns) == pytest.approx([-50.0, -20.0])


def test_draws_a_run_with_its_source(tmp_path):
    write(tmp_path / "main_far.txt", ["v(trig)", "v(far)", "v(vdd)", "v(vdd_board)"])
    picture = tmp_path / "far.png"
    run = draw(tmp_path / "main_far.txt", picture, "main bench, tt", "--source", "extracted",
               "--window", 0.5, 3.5)
    assert run.returncode == 0, run.stdout + run.stderr
    assert picture.stat().st_size > 1000


def test_fails_without_the_board_supply(tmp_path):
    write(tmp_path / "main_far.txt", ["v(trig)", "v(far)", "v(vdd)"])
    run = draw(tmp_path / "main_far.txt", tmp_path / "far.png", "main bench, tt", "--source", "schematic")
    assert run.returncode != 0
    assert "no column v(vdd_board)" in run.stdout


@pytest.mark.parametrize("arguments", [
    ["--source", "layout"],
    [],
    ["--source", "schematic", "--window", 3.0, 2.0],
    ["--source", "schematic", "--window", 10.0, 12.0],
])
def test_fails_on_a_bad_source_or_window(tmp_path, arguments):
    write(tmp_path / "main_far.txt", ["v(trig)", "v(far)", "v(vdd)", "v(vdd_board)"])
    picture = tmp_path / "far.png"
    run = draw(tmp_path / "main_far.txt", picture, "main bench, tt", *arguments)
    assert run.returncode != 0
    assert not picture.exists()
