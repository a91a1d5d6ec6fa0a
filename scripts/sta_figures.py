"""Figures of the sta and flow benches: the ring period from ngspice, the counter's slack from OpenSTA,
and the detailed router's violation count. The model bench reads its block runs' printed values with
read_value too."""

import argparse
import json
import math
import sys
from pathlib import Path

# The two halves of the measured stretch must agree this closely, or the ring has not settled.
MAX_DRIFT_PCT = 2.0
PERIOD_RANGE_NS = (0.2, 20.0)


class FigureError(Exception):
    pass


def read_value(text, name):
    """The one number printed as 'name = value' in a log."""
    values = []
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 3 and fields[0] == name and fields[1] == "=":
            values.append(fields[2])
    if len(values) != 1:
        raise FigureError(f"{name}: {len(values)} values in the log, expected one")
    try:
        value = float(values[0])
    except ValueError:
        raise FigureError(f"{name}: '{values[0]}' is not a number") from None
    if not math.isfinite(value):
        raise FigureError(f"{name}: {value} is not finite")
    return value


def ring_period(text):
    """Ring period in ns from the ring_period deck's log, once the ring has settled."""
    period = read_value(text, "ring_period_ns")
    drift = read_value(text, "ring_drift_pct")
    low, high = PERIOD_RANGE_NS
    if not low < period < high:
        raise FigureError(f"ring period {period} ns is outside {low} to {high} ns")
    if abs(drift) > MAX_DRIFT_PCT:
        raise FigureError(f"ring period drifts {drift:.2f}% between halves, so the ring has not settled")
    return period


def slack(text):
    """Worst setup and hold slack in ns from one OpenSTA run."""
    return read_value(text, "setup_slack_ns"), read_value(text, "hold_slack_ns")


def slower(runs):
    """The run with the least setup slack, from (library, setup, hold) tuples."""
    if not runs:
        raise FigureError("no timing run to choose from")
    return min(runs, key=lambda run: run[1])


def report(corner, period, runs):
    """Lines that the bench prints: the Liberty used, each candidate, the period and the slack."""
    library, setup, hold = slower(runs)
    lines = [f"Liberty for {corner}: sky130_fd_sc_hd__{library}"]
    if len(runs) > 1:
        lines[0] += f", the slower of {len(runs)} views at this period"
        lines += [f"  {name}: setup slack {name_setup:.4f} ns, hold slack {name_hold:.4f} ns"
                  for name, name_setup, name_hold in runs]
    lines += [
        f"ring_period_ns = {period:.4f}",
        f"setup_slack_ns = {setup:.4f}",
        f"hold_slack_ns = {hold:.4f}",
    ]
    return lines


def route_violations(text):
    """The detailed router's last violation count from the flow's 5_2_route.json metrics."""
    try:
        value = json.loads(text).get("detailedroute__route__drc_errors")
    except (json.JSONDecodeError, AttributeError):
        raise FigureError("the route metrics are not a JSON object") from None
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FigureError(f"detailedroute__route__drc_errors is not a count: {value!r}")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    period_command = commands.add_parser("period", help="print the ring period in ns")
    period_command.add_argument("log", type=Path)
    report_command = commands.add_parser("report", help="print the bench's figures")
    report_command.add_argument("--corner", required=True)
    report_command.add_argument("--period", type=float, required=True)
    report_command.add_argument("runs", nargs="+", metavar="LIBRARY=LOG")
    route_command = commands.add_parser("route", help="print the router's violation count")
    route_command.add_argument("metrics", type=Path)
    args = parser.parse_args(argv)

    try:
        if args.command == "period":
            print(f"{ring_period(args.log.read_text()):.4f}")
        elif args.command == "route":
            print(route_violations(args.metrics.read_text()))
        else:
            runs = []
            for item in args.runs:
                library, separator, log = item.partition("=")
                if not separator or not library:
                    raise FigureError(f"'{item}' is not LIBRARY=LOG")
                runs.append((library, *slack(Path(log).read_text())))
            print("\n".join(report(args.corner, args.period, runs)))
    except (FigureError, OSError) as error:
        print(f"sta_figures: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
