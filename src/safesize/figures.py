# ----------------------------------------------------------------------------
# figures.py   shifter bench figures from a saved waveform
# ----------------------------------------------------------------------------

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

PERIOD = 1e-6
STARTUP = 1
TAIL = 0.1

# Sources whose delivered power counts, by the name of their positive node
SUPPLIES = ("vpwr", "vddl", "vdrv")
INPUT = "va"
DRIVER_ALONE = "vdrv0"

STATIC_STATES = ("a_low", "a_high")


class FigureError(Exception):
    """A waveform or operating-point file that can not be read."""


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def read_wave(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise FigureError(f"{path}: no waveform")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    if not names or names[0] != "time":
        raise FigureError(f"{path}: first line is not a header starting with time")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise FigureError(f"{path}:{number}: unparsed line") from None
        if len(values) != len(names) or not all(map(math.isfinite, values)):
            raise FigureError(f"{path}:{number}: expected {len(names)} finite values")
        rows.append(values)
    if len(rows) < 2:
        raise FigureError(f"{path}: fewer than two time points")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) < 0):
        raise FigureError(f"{path}: time goes backwards")
    return {name.lower(): data[:, index] for index, name in enumerate(names)}


def read_static(path):
    """Supply power in W for each held input state, from lines 'STATE WATTS'."""
    path = Path(path)
    if not path.is_file():
        raise FigureError(f"{path}: no operating points")
    powers = {}
    for number, line in enumerate(path.read_text().split("\n"), start=1):
        if not line.strip():
            continue
        fields = line.split()
        try:
            state, watts = fields[0], float(fields[1])
        except (IndexError, ValueError):
            raise FigureError(f"{path}:{number}: unparsed line") from None
        if state not in STATIC_STATES or not math.isfinite(watts) or len(fields) != 2:
            raise FigureError(f"{path}:{number}: unparsed line")
        if state in powers:
            raise FigureError(f"{path}:{number}: {state} given twice")
        powers[state] = watts
    missing = [state for state in STATIC_STATES if state not in powers]
    if missing:
        raise FigureError(f"{path}: no {' or '.join(missing)} operating point")
    return powers


# ----------------------------------------------------------------------------
# Waveform arithmetic
# ----------------------------------------------------------------------------

def crossings(time, volts, level, rising):
    """Times at which volts passes level in one direction, by linear interpolation."""
    above = volts >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = volts[index], volts[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def first_between(times, start, end):
    inside = times[(times >= start) & (times <= end)]
    return inside[0] if inside.size else None


def sample(time, values, at):
    return float(np.interp(at, time, values))


def window(time, values, start, end):
    """Values inside [start, end] with both ends interpolated."""
    inside = (time > start) & (time < end)
    return np.concatenate(([sample(time, values, start)], values[inside], [sample(time, values, end)]))


def integral(time, values, start, end):
    inside = (time > start) & (time < end)
    t = np.concatenate(([start], time[inside], [end]))
    v = window(time, values, start, end)
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def level(wave, node):
    key = f"v({node})"
    if key not in wave:
        raise FigureError(f"no column {key}")
    return float(np.median(wave[key]))


def mean_power(wave, start, end, sources):
    """Mean power in W delivered by the named sources over [start, end]."""
    total = 0.0
    for source in sources:
        for key in (f"v({source})", f"i({source})"):
            if key not in wave:
                raise FigureError(f"no column {key}")
        power = -wave[f"v({source})"] * wave[f"i({source})"]
        total += integral(wave["time"], power, start, end)
    return total / (end - start)


def input_power(wave, start, end):
    """Mean power that the ideal source delivers into A; charge flowing back is not credited."""
    # Each step's mean power is clipped, not each sample, so that noise on the
    # saved current (trapezoidal ringing in a run without gear) is not counted
    # as delivered energy.
    time = wave["time"]
    inside = (time > start) & (time < end)
    t = np.concatenate(([start], time[inside], [end]))
    power = window(time, -wave["v(a)"] * wave[f"i({INPUT})"], start, end)
    steps = (power[1:] + power[:-1]) * np.diff(t) / 2
    return float(np.sum(np.maximum(steps, 0.0))) / (end - start)


def shifter_figures(wave, static=None, inverting=True, period=PERIOD, startup=STARTUP):
    """Bench figures of one run, leaving out any that the waveform does not give."""
    for key in ("time", "v(a)", "v(y)", "v(vpwr)", "i(vpwr)"):
        if key not in wave:
            raise FigureError(f"no column {key}")
    time, a, y = wave["time"], wave["v(a)"], wave["v(y)"]
    vdd = level(wave, "vpwr")
    vddl = level(wave, "vddl")
    count = int(math.floor(time[-1] / period + 1e-6)) - startup
    if count < 1:
        raise FigureError(f"the run ends at {time[-1]:.3g} s, before one whole period after start-up")

    a_falls = crossings(time, a, vddl / 2, rising=False)
    a_rises = crossings(time, a, vddl / 2, rising=True)
    y_rises = crossings(time, y, vdd / 2, rising=True)
    y_falls = crossings(time, y, vdd / 2, rising=False)

    # A falls at the start of each period and rises at its middle
    delays = {"rise": [], "fall": []}
    lows, highs = [], []
    crossed = True
    for k in range(startup, startup + count):
        for start, a_edges, a_low in ((k * period, a_falls, True), ((k + 0.5) * period, a_rises, False)):
            end = start + period / 2
            y_high = a_low if inverting else not a_low
            y_edges = y_rises if y_high else y_falls
            edge = "rise" if y_high else "fall"
            a_time = first_between(a_edges, start, end)
            y_time = first_between(y_edges, a_time if a_time is not None else start, end)
            if y_time is None:
                crossed = False
            if a_time is None or y_time is None:
                delays[edge].append(None)
            else:
                delays[edge].append(y_time - a_time)
            tail = window(time, y, end - TAIL * period / 2, end)
            (highs if y_high else lows).append(tail.min() if y_high else tail.max())

    figures = {}
    for edge in ("rise", "fall"):
        if delays[edge] and None not in delays[edge]:
            figures[f"delay_{edge}_ns"] = max(delays[edge]) * 1e9
    if crossed:
        figures["out_low_v"] = max(lows)
        figures["out_high_v"] = min(highs)

    start, end = startup * period, (startup + count) * period
    sources = [name for name in SUPPLIES if f"i({name})" in wave]
    total = mean_power(wave, start, end, sources)
    if f"i({INPUT})" in wave:
        total += input_power(wave, start, end)
    figures["power_total_nw"] = total * 1e9
    if f"i({DRIVER_ALONE})" in wave:
        figures["driver_power_nw"] = mean_power(wave, start, end, [DRIVER_ALONE]) * 1e9
    if static is not None:
        figures["power_static_pw"] = max(static.values()) * 1e12
    if "delay_rise_ns" in figures and "delay_fall_ns" in figures:
        worst = max(figures["delay_rise_ns"], figures["delay_fall_ns"])
        figures["pdp_fj"] = pdp_fj(figures["power_total_nw"], worst)
    return figures


def pdp_fj(power_nw, delay_ns):
    """Power-delay product: nW times ns is 1e-18 J, so divide by 1000 for fJ."""
    return power_nw * delay_ns / 1000


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m safesize.figures",
                                     description="print a shifter bench's figures from its saved waveform")
    parser.add_argument("folder", nargs="?", default=None,
                        help="run folder holding wave.txt and static.txt (default: $SIGNOFF_DIR)")
    parser.add_argument("--non-inverting", action="store_true", help="the output follows A")
    args = parser.parse_args(argv)

    # Path("") is the working folder, so the name is checked before it becomes a path
    name = args.folder or os.environ.get("SIGNOFF_DIR", "")
    if not name:
        print("figures: no run folder and no SIGNOFF_DIR", file=sys.stderr)
        return 2
    folder = Path(name)
    try:
        figures = shifter_figures(read_wave(folder / "wave.txt"), read_static(folder / "static.txt"),
                                  inverting=not args.non_inverting)
    except FigureError as error:
        print(f"figures: {error}", file=sys.stderr)
        return 2
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
