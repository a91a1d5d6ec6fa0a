"""Wire capacitance of each port net of an extracted netlist, the coupling between named pairs and from
the switched lines to each supply rail, and the junction capacitance of the drains and sources on each
net."""

import sys
from collections import Counter

PAIRS = [("trig", "kill"), ("trig", "vsw"), ("kill", "vsw"), ("out", "vsw"), ("out", "trig"), ("out", "kill")]

# lines that switch with a trigger or a code change, against the rails their charge returns through
SWITCHED = ["trig", "kill", "b0", "b1", "b2", "b3", "b4", "b5"]
RAILS = ["vss", "vssd", "vddd", "vdd"]

# Zero-bias junction coefficients of the kit's tt models in fF/um2, fF/um and fF/um (cjs, cjsws, cjswgs).
# With permod = 1 the perimeter pd or ps includes the gate edge, which takes cjswgs instead of cjsws.
JUNCTION = {"sky130_fd_pr__nfet_01v8": (1.3397, 0.03674, 0.2382),
            "sky130_fd_pr__pfet_01v8": (0.7380, 0.09889, 0.2392)}


SCALE = {"meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def number(text):
    """A SPICE number with its scale suffix."""
    for suffix, scale in SCALE.items():
        if text.lower().endswith(suffix):
            return float(text[:-len(suffix)]) * scale
    return float(text)


def read(path):
    ports, total, pair, junction = [], Counter(), Counter(), Counter()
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
        elif len(words) >= 6 and words[0].lower().startswith("x") and words[5] in JUNCTION:
            area, side, edge = JUNCTION[words[5]]
            size = dict(word.split("=") for word in words[6:] if "=" in word)
            width = number(size["w"])
            for net, a, p in ((words[1], "ad", "pd"), (words[3], "as", "ps")):
                net = net.split("__")[0]
                junction[net] += number(size[a]) * area + (number(size[p]) - width) * side + width * edge
    return ports, total, pair, junction


def main(path, named):
    ports, total, pair, junction = read(path)
    print(f"{'net':14} {'wire fF':>8} {'junction fF':>12}")
    for net in ports + named:
        print(f"{net:14} {total[net]:8.1f} {junction[net]:12.1f}")
    print()
    for first, second in PAIRS:
        print(f"{first + ' to ' + second:16} {pair[frozenset((first, second))]:6.2f} fF")
    print()
    print(f"{'fF to':8}" + "".join(f"{rail:>8}" for rail in RAILS))
    for net in SWITCHED:
        print(f"{net:8}" + "".join(f"{pair[frozenset((net, rail))]:8.2f}" for rail in RAILS))


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/extracted/tc_array.spice", sys.argv[2:])
