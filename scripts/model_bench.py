"""Model bench: block runs for the model's parameters, the model in Icarus, then the whole generator at
three codes of the amp bench, compared code by code. With the argument 'groups' it stops after the
group run and prints how far each code group's charge lies from its binary weight."""

import os
import re
import subprocess
import sys

import numpy as np

import amp_post
import model_params as mp
import pulse_measure as pm
from sta_figures import FigureError, read_value

ROOT = os.getcwd()
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"
# Full scale, the largest group alone and the smallest code of the linearity range, in the amp bench's
# deck with tap 1's code sources rewritten. The group run already pins every group's weight. Full scale
# fires first, from rest, where it reads lowest, and the others follow at 100 MHz.
CODES = [63, 32, 4]
SLOTS = len(CODES)

# Both the group run and the comparison fire at the datasheet's fastest trigger, 100 MHz at 50% duty,
# because at the amp bench's 5 ns slots every pulse at ff_cold reads 1 to 1.4 mV high.
PERIOD_NS = 10
TAP1_CODE = re.compile(r"^xc1_(\d) code1_\1 codebit tsw=\{tsw\}[ e0-9=]*$", re.MULTILINE)


class BenchError(Exception):
    pass


def fill(template, values):
    text = open(os.path.join(ROOT, template)).read()
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        raise BenchError(f"{template}: no value for {', '.join(sorted(set(left)))}")
    return text


def ngspice(work, name, text):
    """Run one deck in the work folder and return its output; any ngspice error fails the bench."""
    deck = os.path.join(work, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", deck], cwd=work, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(work, f"{name}.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0 or re.search(r"^\s*Error|simulation\(s\) aborted|Timestep too small", log, re.M):
        raise BenchError(f"{name} run failed, see {name}.log")
    return log


def tightened(text, slots, period_ns):
    """A deck whose one 'run' line becomes the run with trtol 0.25 across each trigger's pulse, for
    triggers period_ns apart."""
    windows = fill("benches/model/windows.ctl", {"SLOTS": slots, "PERIOD": f"{period_ns}e-9"})
    lines = text.split("\n")
    runs = [index for index, line in enumerate(lines) if line.strip() == "run"]
    if len(runs) != 1:
        raise BenchError(f"a deck to tighten has {len(runs)} run lines, not one")
    lines[runs[0]] = windows.rstrip("\n")
    return "\n".join(lines)


def replaced(text, old, new):
    if text.count(old) != 1:
        raise BenchError(f"benches/amp.sp has {text.count(old)} copies of {old!r}, not one")
    return text.replace(old, new)


def code_sources(text, codes):
    """The amp deck with tap 1's code bits set for codes in slots 0, 1, ..."""
    if len(TAP1_CODE.findall(text)) != 6:
        raise BenchError("benches/amp.sp does not have one code source for each of tap 1's six bits")

    def source(match):
        bit = int(match.group(1))
        slots = "".join(f" e{slot}=1" for slot, code in enumerate(codes) if code >> bit & 1)
        return f"xc1_{bit} code1_{bit} codebit tsw={{tsw}}{slots}"

    return TAP1_CODE.sub(source, text)


def transistor_deck(header, netlist):
    """benches/amp.sp with the corner's models and cells included, its own includes made absolute, tap 1
    at CODES, its trigger at PERIOD_NS and 50% duty, and its run cut after their slots. Its own windows
    already tighten the step across each pulse."""
    text = code_sources(open(os.path.join(ROOT, "benches/amp.sp")).read(), CODES)
    title, rest = text.split("\n", 1)
    rest = rest.replace(".include ../", f".include {ROOT}/").replace(".include board.inc",
                                                                      f".include {ROOT}/benches/board.inc")
    rest = replaced(rest, ".param t0=1n tp=5n tsw=1.5n", f".param t0=1n tp={PERIOD_NS}n tsw=1.5n")
    rest = replaced(rest, "100p 100p 2.4n {tp})", f"100p 100p {PERIOD_NS / 2 - 0.1:g}n {{tp}})")
    rest = replaced(rest, ".tran 5p 38.4n 0 400p", f".tran 5p {1 + PERIOD_NS * (SLOTS - 1) + 2.4:g}n 0 400p")
    rest = replaced(rest, "let slots = 8", f"let slots = {SLOTS}")
    rest = replaced(rest, "let open = open + 5e-9", f"let open = open + {PERIOD_NS}e-9")
    start = rest.find("* bias disturbance")
    end = rest.find("wrdata amp_far.txt")
    if start < 0 or end < start:
        raise BenchError("benches/amp.sp has no bias-disturbance measures ahead of its wrdata line")
    return f"{title}\n.include {header}\n.include {netlist}\n{rest[:start]}{rest[end:]}"


def icarus(work, params):
    binary = os.path.join(work, "sweep.vvp")
    compile_run = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", binary,
                                  os.path.join(ROOT, "rtl/tc_model.sv"),
                                  os.path.join(ROOT, "benches/model/sweep_tb.sv")],
                                 capture_output=True, text=True)
    if compile_run.returncode != 0:
        raise BenchError("the model does not compile:\n" + compile_run.stdout + compile_run.stderr)
    run = subprocess.run(["vvp", "-n", binary, f"+tc_params={params}"], cwd=work, capture_output=True, text=True)
    with open(os.path.join(work, "sweep.log"), "w") as handle:
        handle.write(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError("the model sweep failed, see sweep.log")
    return mp.read_sweep(run.stdout)


def main(groups_only=False):
    work = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    with open(os.path.join(work, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    paths = {"HEADER": header, "NETLIST": netlist, "ROOT": ROOT}

    # block runs
    log = ngspice(work, "load", fill("benches/model/load.sp", paths))
    c_array = read_value(log, "c_out")
    r_term = read_value(log, "r_term")
    groups = fill("benches/model/groups.sp", {**paths, "C_ARRAYS": f"{3 * c_array:.6e}"})
    ngspice(work, "groups", tightened(groups, mp.GROUPS + 1, PERIOD_NS))
    time, columns = pm.read_wrdata(os.path.join(work, "groups.txt"), mp.GROUP_COLUMNS)
    params = mp.extract(time, columns, r_term)
    if groups_only:
        for group, weight in enumerate(params["weight"]):
            print(f"weight_{group} = {weight:.5f}")
        print(f"weight_error_pct = {mp.weight_error_pct(params['weight']):.4f}")
        return
    log = ngspice(work, "delay", fill("benches/model/delay.sp", paths))
    taps = [read_value(log, f"tap_{k}_ps") for k in range(1, 5)]
    ring_period = read_value(log, "ring_period_ps")

    # parameters
    params.update(tap_ps=taps, ring_period_ps=ring_period)
    params_path = os.path.join(work, "model_params.txt")
    mp.write_params(params_path, params)
    print(f"c_array_ff = {c_array * 1e15:.3f}")
    print(f"r_out_ohm = {params['r_out_ohm']:.4f}")
    print(f"line_gain = {params['line_gain']:.4f}")
    print(f"pole_ps = {params['pole_ps']:.3f}")
    print(f"line_ps = {params['line_ps']:.3f}")
    for group, weight in enumerate(params["weight"]):
        print(f"weight_{group} = {weight:.5f}")

    # model
    model_peaks = icarus(work, params_path)
    full = model_peaks[63]
    codes = np.arange(64)
    print(f"linearity_pct_fs = {pm.linearity_pct_fs(codes[4:], model_peaks[4:]):.4f}")
    print(f"linearity_code2_pct_fs = {pm.linearity_pct_fs(codes[2:], model_peaks[2:]):.4f}")

    # whole generator at three codes
    ngspice(work, "generator", transistor_deck(header, netlist))
    time, columns = pm.read_wrdata(os.path.join(work, "amp_far.txt"), pm.COLUMNS)
    transistor = amp_post.measure(time, columns["v(trig)"], columns["v(far)"], columns["v(vdd)"], CODES)
    transistor_peaks = transistor["code_peak_mv"]
    errors = mp.agreement(CODES, transistor_peaks, model_peaks)
    for code, peak, error in zip(CODES, transistor_peaks, errors):
        print(f"code {code}: transistors {peak:.3f} mV, model {model_peaks[code]:.3f} mV, error {error:+.3f} % FS")
    print(f"model_fs_mv = {full:.4f}")
    print(f"transistor_fs_mv = {transistor['peak_fs_mv']:.4f}")
    print(f"agreement_pct_fs = {mp.worst(errors):.4f}")


if __name__ == "__main__":
    if sys.argv[1:] not in ([], ["groups"]):
        print(f"model bench: unknown arguments {' '.join(sys.argv[1:])}, only 'groups' is known", file=sys.stderr)
        sys.exit(2)
    try:
        main(groups_only=sys.argv[1:] == ["groups"])
    except (BenchError, FigureError, pm.MeasureError, mp.ModelError, KeyError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
