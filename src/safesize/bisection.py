# ----------------------------------------------------------------------------
# bisection.py   lowest VDDL and smallest driver of a shifter
# ----------------------------------------------------------------------------

import argparse
import math
import os
import re
import sys
import time
import tomllib
from pathlib import Path

from safesize import figures as fig
from safesize import runs

LIMITS = Path("signoff/safesize.limits.toml")

# Ends and step counts: nine halvings of 0.1 V to 1.8 V leave a bracket of 3.3 mV, and
# nine geometric halvings of 0.42 um to 64 um one of 1%
VDDL_ENDS   = (0.1, 1.8)
DRIVER_ENDS = (0.42, 64.0)
STEPS       = 9
DIGITS      = {"vddl": 4, "driver": 3}

# The benches step at 0.25 ns at most, and a run of the search at 0.5 ns, which takes about
# 40% less time. At 1 ns the kit shifter's schematic puts its output's crossing before A's at
# 1.8 V, and so fails the high end. The proofs run the bracket's ends again at 0.25 ns.
MAX_STEP   = "0.5n"
BENCH_STEP = "0.25n"

FIGURES = {"vddl": "vddl_min_v", "driver": "driver_min_um"}
UNITS   = {"vddl": "V", "driver": "um"}

DRIVER_PARAM = re.compile(r"\.param\s+driver_um\s*=")
VDDL_PARAM   = re.compile(r"\.param\s+vddl\s*=")


class SearchError(Exception):
    """A run that can not be judged: a simulator error or an output that can not be read."""


# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------

def bisect(passes, ends, steps=STEPS, geometric=False, digits=4):
    """Least passing value between ends, by bisection.

    passes(value) returns (passed, note) or raises SearchError. Both ends are
    simulated first: the low end must fail and the high end pass, else the
    answer is 'not found'. A SearchError stops the search as 'error', and is
    never counted as a failed step.
    """
    low, high = ends
    trace = []
    try:
        for value in (low, high):
            passed, note = passes(value)
            trace.append((value, passed, note))
        if trace[0][1]:
            return {"status": "not found", "value": None, "trace": trace,
                    "reason": f"the low end {low:g} passes"}
        if not trace[1][1]:
            return {"status": "not found", "value": None, "trace": trace,
                    "reason": f"the high end {high:g} fails"}
        for _ in range(steps):
            middle = math.sqrt(low * high) if geometric else (low + high) / 2
            middle = round(middle, digits)
            passed, note = passes(middle)
            trace.append((middle, passed, note))
            if passed:
                high = middle
            else:
                low = middle
    except SearchError as error:
        return {"status": "error", "value": None, "trace": trace, "reason": str(error)}
    return {"status": "found", "value": high, "trace": trace, "reason": ""}


# ----------------------------------------------------------------------------
# Limits and decks
# ----------------------------------------------------------------------------

def level_limits(rows, path=LIMITS):
    """(highest low level, lowest high level) in V from the named rows of the limits file."""
    path = Path(path)
    if not path.is_file():
        raise SearchError(f"{path}: no limits file")
    try:
        specs = tomllib.loads(path.read_text()).get("spec", [])
    except tomllib.TOMLDecodeError as error:
        raise SearchError(f"{path}: {error}") from None
    by_name = {spec.get("name"): spec for spec in specs}
    low_row, high_row = rows
    for name, key in ((low_row, "max"), (high_row, "min")):
        if name not in by_name:
            raise SearchError(f"{path}: no row {name}")
        if key not in by_name[name]:
            raise SearchError(f"{path}: row {name} has no {key}")
    return float(by_name[low_row]["max"]), float(by_name[high_row]["min"])


def run_deck(deck_path, header, netlist, kind, value, max_step=MAX_STEP):
    """The driven deck behind signoff's header and the cell's netlist, with VDDL or the
    driver width set to value and the transient's maximum step set to max_step."""
    for path in (header, deck_path):
        if not Path(path).is_file():
            raise SearchError(f"{path}: no such file")
    header_lines = Path(header).read_text().split("\n")
    deck_lines = Path(deck_path).read_text().split("\n")[1:]
    count = 0
    if kind == "vddl":
        for index, line in enumerate(header_lines):
            if VDDL_PARAM.match(line):
                header_lines[index] = f".param vddl={value:g}"
                count += 1
        where = header
    else:
        for index, line in enumerate(deck_lines):
            if DRIVER_PARAM.match(line):
                deck_lines[index] = f".param driver_um = {value:g}"
                count += 1
        where = deck_path
    if count != 1:
        name = "vddl" if kind == "vddl" else "driver_um"
        raise SearchError(f"{where}: {count} .param {name} lines, not one")
    steps = [index for index, line in enumerate(deck_lines) if line.startswith("tran ")]
    if len(steps) != 1 or len(deck_lines[steps[0]].split()) != 5:
        raise SearchError(f"{deck_path}: not one tran line with a maximum step")
    deck_lines[steps[0]] = " ".join(deck_lines[steps[0]].split()[:4] + [max_step])
    title = [f"* {kind} step at {value:g} {UNITS[kind]}"]
    return "\n".join(title + header_lines + [f".include {netlist}"] + deck_lines) + "\n"


# ----------------------------------------------------------------------------
# One step
# ----------------------------------------------------------------------------

def meets_levels(figures, limits):
    """Both levels printed and within the limits (highest low, lowest high)."""
    most_low, least_high = limits
    return bool("out_low_v" in figures and "out_high_v" in figures
                and figures["out_low_v"] <= most_low and figures["out_high_v"] >= least_high)


def judge(folder, limits, inverting=True):
    """(passed, note) of a finished run, by meets_levels."""
    try:
        wave = fig.read_wave(Path(folder) / "wave.txt")
        figures = fig.shifter_figures(wave, inverting=inverting)
    except fig.FigureError as error:
        raise SearchError(str(error)) from None
    if "out_low_v" not in figures or "out_high_v" not in figures:
        return False, "no crossing in some half-period"
    low, high = float(figures["out_low_v"]), float(figures["out_high_v"])
    return meets_levels(figures, limits), f"out_low {low:.4f} V, out_high {high:.4f} V"


def stepper(kind, deck, header, netlist, folder, limits, inverting=True):
    """passes(value) for bisect: one run in its own folder, judged, then its waveform removed."""
    count = [0]

    def passes(value):
        count[0] += 1
        run = Path(folder) / f"run{count[0]:02d}"
        run.mkdir(parents=True, exist_ok=True)
        (run / "run.sp").write_text(run_deck(deck, header, netlist, kind, value))
        runs.batch(run, "run.sp", SearchError)
        try:
            return judge(run, limits, inverting)
        finally:
            (run / "wave.txt").unlink(missing_ok=True)
    return passes


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def environment(name):
    value = os.environ.get(name, "")
    if not value:
        raise SearchError(f"no {name}")
    return value


def report(kind, found, seconds):
    """Lines of the printed search, the figure last when it was found."""
    unit = UNITS[kind]
    lines = []
    for index, (value, passed, note) in enumerate(found["trace"]):
        label = "end " if index < 2 else f"step {index - 1}"
        lines.append(f"bisection: {label:<6} {value:8.4f} {unit:<2} {'pass' if passed else 'fail'}"
                     f"  {note}")
    lines.append(f"bisection: {len(found['trace'])} runs in {seconds:.1f} s")
    if found["status"] == "found":
        lines.append(f"{FIGURES[kind]} = {found['value']:.6g}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m safesize.bisection",
                                     description="bisect a shifter's lowest working VDDL or smallest "
                                                 "driver on the driven deck, as a signoff bench command")
    parser.add_argument("kind", choices=("vddl", "driver"))
    parser.add_argument("deck", help="driven deck, with .param driver_um")
    parser.add_argument("--rows", required=True,
                        help="low and high level rows of the limits file, as LOW,HIGH")
    parser.add_argument("--limits", default=str(LIMITS))
    parser.add_argument("--non-inverting", action="store_true", help="the output follows A")
    args = parser.parse_args(argv)

    start = time.monotonic()
    try:
        rows = args.rows.split(",")
        if len(rows) != 2:
            raise SearchError(f"--rows {args.rows}: not LOW,HIGH")
        limits = level_limits(rows, args.limits)
        folder = Path(environment("SIGNOFF_DIR"))
        header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
        if args.kind == "vddl":
            ends, geometric = VDDL_ENDS, False
        else:
            ends, geometric = DRIVER_ENDS, True
        passes = stepper(args.kind, args.deck, header, netlist, folder, limits,
                         inverting=not args.non_inverting)
        found = bisect(passes, ends, geometric=geometric, digits=DIGITS[args.kind])
    except SearchError as error:
        print(f"bisection: {error}", file=sys.stderr)
        return 2

    for line in report(args.kind, found, time.monotonic() - start):
        print(line)
    if found["status"] == "error":
        print(f"bisection: error: {found['reason']}", file=sys.stderr)
        return 2
    if found["status"] == "not found":
        print(f"bisection: {FIGURES[args.kind]} not found: {found['reason']}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
