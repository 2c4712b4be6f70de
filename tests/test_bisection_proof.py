# ----------------------------------------------------------------------------
# test_bisection_proof.py   bisected figures against plain sweeps
# ----------------------------------------------------------------------------

import math
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from safesize import bisection
from safesize import runs

ROOT    = Path(__file__).parent.parent
CONFIG  = "signoff/safesize.toml"
TT      = "tt_027C_1v80"
RECORD  = ROOT / "build" / "bisection-proof" / "numbers.txt"
WORKERS = 2
KIT     = "sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1"

# VDDL from 0.10 V to 1.80 V in 10 mV, and ten widths on the bisection's geometric scale
VDDL_STEP    = 0.01
VDDL_SWEEP   = [round(0.10 + VDDL_STEP * k, 2) for k in range(171)]
DRIVER_SWEEP = [round(0.42 * (64 / 0.42) ** (k / 9), 3) for k in range(10)]

# The bisection's final bracket: 1.7 V / 2^9, and a ratio of (64 / 0.42)^(1 / 2^9)
VDDL_BRACKET   = 0.0034
DRIVER_BRACKET = 1.0099

# bench: (deck, rows, inverting)
BENCHES = {
    "kit_lsbuf_vmin": ("benches/kit_lsbuf_driven.sp", ("scc1_out_low", "scc1_out_high"), False),
    "scc1_driver":    ("benches/scc1_driven.sp",      ("scc1_out_low", "scc1_out_high"), True),
}

FIGURE_LINE = re.compile(r"^(vddl_min_v|driver_min_um) = ([-+0-9.eE]+)$", re.M)
RUN_LINE    = re.compile(r"^bisection: (?:end|step \d+)\s+([0-9.]+) (?:V|um)\s+(pass|fail)", re.M)


# ----------------------------------------------------------------------------
# Harness
# ----------------------------------------------------------------------------

def bisected(bench):
    """signoff sim of a bisection bench at tt on the schematic, which needs no layout built
    before the tests: its figure and its run folder."""
    signoff = shutil.which("signoff")
    if signoff is None:
        pytest.fail("signoff is not on PATH")
    base = ROOT / "build" / "signoff" / f"safesize.sim.{bench}"
    folder = base / "spec" / bench / TT

    # a run folder left by an earlier sim must not pass for this one
    shutil.rmtree(folder, ignore_errors=True)
    run = subprocess.run([signoff, "sim", CONFIG, bench, "--corner", TT, "--schematic"], cwd=ROOT,
                         capture_output=True, text=True)
    log = folder / "command.log"
    if run.returncode != 0 or not log.is_file():
        pytest.fail(f"signoff sim {bench} exited with {run.returncode}:\n{run.stdout}{run.stderr}")
    text = log.read_text()
    found = FIGURE_LINE.findall(text)
    if len(found) != 1:
        pytest.fail(f"{log} holds {len(found)} bisected figures, not one")
    value = float(found[0][1])
    failing = [float(number) for number, verdict in RUN_LINE.findall(text)
               if verdict == "fail" and float(number) < value]
    if not failing:
        pytest.fail(f"{log} has no failing run below {value}")
    return value, max(failing), folder, base / "spice"


def sweep(bench, kind, values, folder, source, spice, monkeypatch, stop_at_pass,
          max_step=bisection.MAX_STEP):
    """(value, passed) of each run in order, WORKERS at a time, on signoff's header and
    netlist; with stop_at_pass, the sweep ends with the group holding the first pass."""
    deck, rows, inverting = BENCHES[bench]
    limits = bisection.level_limits(rows, ROOT / bisection.LIMITS)
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(spice))

    def one(value):
        run = folder / f"{kind}_{value:g}_{max_step}"
        run.mkdir(parents=True)
        (run / "run.sp").write_text(bisection.run_deck(ROOT / deck, source / "header.spice",
                                                       source / "cells.spice", kind, value,
                                                       max_step))
        runs.batch(run, "run.sp", bisection.SearchError)
        return value, bisection.judge(run, limits, inverting)[0]

    done = []
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        for start in range(0, len(values), WORKERS):
            done += list(pool.map(one, values[start:start + WORKERS]))
            if stop_at_pass and any(passed for _, passed in done):
                break
    return done


@pytest.fixture(scope="module", autouse=True)
def fresh_record():
    RECORD.unlink(missing_ok=True)


def record(lines):
    RECORD.parent.mkdir(parents=True, exist_ok=True)
    with open(RECORD, "a") as out:
        out.write("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
# Proofs
# ----------------------------------------------------------------------------

def bench_step(bench, kind, bracket, folder, source, spice, monkeypatch):
    """Verdicts of the bracket's ends, the last failing and the found value, at the benches'
    0.25 ns step."""
    done = sweep(bench, kind, list(bracket), folder, source, spice, monkeypatch,
                 stop_at_pass=False, max_step=bisection.BENCH_STEP)
    record([f"{bench} tt  at {bisection.BENCH_STEP}: " +
            " ".join(f"{value:g}:{'pass' if passed else 'fail'}" for value, passed in done)])
    return [passed for _, passed in done]


def test_kit_vddl_min_agrees_with_a_10_mv_sweep_at_tt(tmp_path, monkeypatch):
    value, below, source, spice = bisected("kit_lsbuf_vmin")
    done = sweep("kit_lsbuf_vmin", "vddl", VDDL_SWEEP, tmp_path, source, spice, monkeypatch,
                 stop_at_pass=True)
    passing = [volts for volts, passed in done if passed]
    assert passing, f"no VDDL up to {done[-1][0]} V passes"
    first = passing[0]
    record([f"kit_lsbuf_vmin tt  bisection {value:.4f} V  first passing of the 10 mV sweep "
            f"{first:.2f} V  runs {len(done)}"])
    assert first - VDDL_STEP < value <= first + VDDL_BRACKET
    assert bench_step("kit_lsbuf_vmin", "vddl", (below, value), tmp_path, source, spice,
                      monkeypatch) == [False, True]


def test_scc1_driver_min_agrees_with_a_sweep_of_ten_widths_at_tt(tmp_path, monkeypatch):
    value, below, source, spice = bisected("scc1_driver")
    done = sweep("scc1_driver", "driver", DRIVER_SWEEP, tmp_path, source, spice, monkeypatch,
                 stop_at_pass=False)
    flags = [passed for _, passed in done]
    assert any(flags), "no width of the sweep passes"
    first = flags.index(True)
    record([f"scc1_driver tt  bisection {value:.3f} um  first passing of the sweep "
            f"{DRIVER_SWEEP[first]:.3f} um  widths " +
            " ".join(f"{um:g}:{'pass' if passed else 'fail'}" for um, passed in done)])
    assert all(flags[first:]), "a width above the first passing one fails"
    assert first > 0, "the smallest width passes"
    assert DRIVER_SWEEP[first - 1] < value <= DRIVER_SWEEP[first] * DRIVER_BRACKET
    assert bench_step("scc1_driver", "driver", (below, value), tmp_path, source, spice,
                      monkeypatch) == [False, True]


def test_the_sweeps_span_the_bisection_ends():
    assert VDDL_SWEEP[0] == bisection.VDDL_ENDS[0] and VDDL_SWEEP[-1] == bisection.VDDL_ENDS[1]
    assert DRIVER_SWEEP[0] == bisection.DRIVER_ENDS[0]
    assert math.isclose(DRIVER_SWEEP[-1], bisection.DRIVER_ENDS[1])
