import subprocess
import sys
from pathlib import Path

import pytest

import sta_figures as sf

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
SCRIPT = ROOT / "scripts" / "sta_figures.py"


def case(name):
    return (CASES / name).read_text()


def edge(text, name):
    return float(text.split(f"{name} ")[1].split("=")[1].split()[0])


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *args], capture_output=True, text=True)


def ring_deck(tmp_path, chirp=0.0):
    """benches/ring_period.sp on stand-in cells whose ring_out has a known period, run in ngspice."""
    header = tmp_path / "header.spice"
    header.write_text(case("sta_stub_header.spice").replace("stub_chirp=0", f"stub_chirp={chirp}"))
    deck = (ROOT / "benches" / "ring_period.sp").read_text()
    deck = deck.replace("$SIGNOFF_HEADER", str(header))
    deck = deck.replace("$SIGNOFF_NETLIST", str(CASES / "sta_stub_cells.spice"))
    (tmp_path / "ring_period.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "ring_period.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


# ring period

def test_deck_measures_a_known_period(tmp_path):
    assert sf.ring_period(ring_deck(tmp_path)) == pytest.approx(2.0, abs=0.002)


def test_deck_flags_a_drifting_ring(tmp_path):
    # The frequency rises by about 6% over the measured stretch.
    log = ring_deck(tmp_path, chirp=2e15)
    assert sf.read_value(log, "ring_drift_pct") < -2
    with pytest.raises(sf.FigureError, match="not settled"):
        sf.ring_period(log)

def test_period_matches_its_edges():
    text = case("sta_ring_settled.log")
    edges_ns = (edge(text, "rise_last") - edge(text, "rise_first")) / 8 * 1e9
    assert sf.ring_period(text) == pytest.approx(edges_ns, rel=1e-5)
    assert sf.ring_period(text) == pytest.approx(2.3937, abs=1e-4)


def test_unsettled_ring_fails():
    with pytest.raises(sf.FigureError, match="not settled"):
        sf.ring_period(case("sta_ring_unsettled.log"))


def test_negative_drift_fails_too():
    text = case("sta_ring_unsettled.log").replace("3.2000000000e+00", "-3.2000000000e+00")
    with pytest.raises(sf.FigureError, match="not settled"):
        sf.ring_period(text)


def test_missing_period_fails():
    with pytest.raises(sf.FigureError, match="ring_period_ns: 0 values"):
        sf.ring_period(case("sta_ring_no_edges.log"))


def test_garbled_period_fails():
    with pytest.raises(sf.FigureError, match="not a number"):
        sf.ring_period(case("sta_ring_garbled.log"))


def test_period_printed_twice_fails():
    text = case("sta_ring_settled.log")
    with pytest.raises(sf.FigureError, match="2 values"):
        sf.ring_period(text + "ring_period_ns = 1.2\n")


def test_period_in_seconds_fails():
    text = case("sta_ring_settled.log").replace("2.3937372500e+00", "2.3937372500e-09")
    with pytest.raises(sf.FigureError, match="outside"):
        sf.ring_period(text)


# slack and the slower view

def test_slack_read():
    assert sf.slack(case("sta_slack_ss_n40C_1v60.log")) == (0.8242, 0.6181)


def test_missing_hold_fails():
    with pytest.raises(sf.FigureError, match="hold_slack_ns"):
        sf.slack(case("sta_slack_no_hold.log"))


@pytest.mark.parametrize("order", [1, -1])
def test_slower_view_in_either_order(order):
    runs = [("ss_100C_1v60", 0.9690, 0.6339), ("ss_n40C_1v60", 0.8242, 0.6181)][::order]
    assert sf.slower(runs)[0] == "ss_n40C_1v60"


@pytest.mark.parametrize("order", [1, -1])
def test_slower_view_with_negative_slack(order):
    runs = [("fast", -0.1, 0.2), ("slow", -0.3, 0.5)][::order]
    assert sf.slower(runs) == ("slow", -0.3, 0.5)


def test_no_run_fails():
    with pytest.raises(sf.FigureError):
        sf.slower([])


# command line

def test_period_command():
    result = run("period", str(CASES / "sta_ring_settled.log"))
    assert result.returncode == 0
    assert result.stdout.strip() == "2.3937"


@pytest.mark.parametrize("name", ["sta_ring_unsettled.log", "sta_ring_no_edges.log", "sta_ring_garbled.log",
                                  "no_such_file.log"])
def test_period_command_fails(name):
    result = run("period", str(CASES / name))
    assert result.returncode != 0
    assert result.stdout == ""


def test_report_command_prints_the_slower_view():
    result = run("report", "--corner", "ss_hot", "--period", "2.3937",
                 f"ss_100C_1v60={CASES / 'sta_slack_ss_100C_1v60.log'}",
                 f"ss_n40C_1v60={CASES / 'sta_slack_ss_n40C_1v60.log'}")
    assert result.returncode == 0
    lines = result.stdout.splitlines()
    assert lines[0].startswith("Liberty for ss_hot: sky130_fd_sc_hd__ss_n40C_1v60")
    assert "ring_period_ns = 2.3937" in lines
    assert "setup_slack_ns = 0.8242" in lines
    assert "hold_slack_ns = 0.6181" in lines


def test_report_command_fails_on_a_missing_slack():
    result = run("report", "--corner", "tt", "--period", "1.7",
                 f"tt_025C_1v80={CASES / 'sta_slack_no_hold.log'}")
    assert result.returncode != 0
    assert "slack_ns" not in result.stdout


@pytest.mark.parametrize("text, count", [
    ('{"detailedroute__route__drc_errors": 0, "other": 3}', 0),
    ('{"detailedroute__route__drc_errors": 29}', 29),
])
def test_route_violations_reads_the_router_count(text, count):
    assert sf.route_violations(text) == count


@pytest.mark.parametrize("text", [
    '{"detailedroute__route__wirelength": 900}',
    '{"detailedroute__route__drc_errors": true}',
    '{"detailedroute__route__drc_errors": -1}',
    '{"detailedroute__route__drc_errors": "0"}',
    '{"detailedroute__route__drc_errors": 0',
    '[0]',
])
def test_route_violations_fails_on_a_missing_or_garbled_count(text):
    with pytest.raises(sf.FigureError):
        sf.route_violations(text)
