"""Wire capacitance of each port net of an extracted netlist, and the coupling between named pairs."""

import sys
from collections import Counter

PAIRS = [("trig", "kill"), ("trig", "vsw"), ("kill", "vsw"), ("out", "vsw"), ("out", "trig"), ("out", "kill")]


def read(path):
    ports, total, pair = [], Counter(), Counter()
    for line in open(path):
        words = line.split()
        if words[:1] == [".subckt"] and not ports:
            ports = words[2:]
        elif len(words) >= 4 and words[0].lower().startswith("c"):
            # rc netlists split a net into name__... nodes
            first, second = (word.split("__")[0] for word in words[1:3])
            value = float(words[3]) * 1e15
            total[first] += value
            total[second] += value
            pair[frozenset((first, second))] += value
    return ports, total, pair


def main(path):
    ports, total, pair = read(path)
    print(f"{'net':8} {'fF':>8}")
    for net in ports:
        print(f"{net:8} {total[net]:8.1f}")
    print()
    for first, second in PAIRS:
        print(f"{first + ' to ' + second:16} {pair[frozenset((first, second))]:6.2f} fF")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/extracted/tc_array.spice")
