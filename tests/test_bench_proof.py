# ----------------------------------------------------------------------------
# test_bench_proof.py   shifter bench figures against second readings
# ----------------------------------------------------------------------------

import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from conftest import CASES
from safesize import figures

ROOT      = Path(__file__).parent.parent
CONFIG    = "signoff/safesize.toml"
SECOND    = CASES / "figures" / "crossings.sp"
STUB      = CASES / "figures" / "stuck_low_cell.spice"
RECORD    = ROOT / "build" / "bench-proof" / "numbers.txt"
TT, SS    = "tt_027C_1v80", "ss_027C_1v80"
VDD       = 1.8
CORNER_VL = 0.4
SPAN      = 2e-6

# bench: (cell, inverting, deck)
BENCHES = {
    "dcvs1":       ("lsup_dcvs_1", True,  "driven"),
    "dcvs1_paper": ("lsup_dcvs_1", True,  "paper"),
    "scc1":        ("lsup_scc_1",  True,  "driven"),
    "scc1_paper":  ("lsup_scc_1",  True,  "paper"),
    "kit_lsbuf":   ("sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1", False, "driven"),
}

# Runs that convert. lsup_dcvs_1 converts from about 0.46 V at tt and 0.49 V at
# ss, and the kit shifter at 1.0 V but not at 0.8 V at tt.
CONVERTING = [
    ("dcvs1",       TT, 0.6),
    ("dcvs1",       SS, 0.6),
    ("dcvs1_paper", TT, 0.6),
    ("kit_lsbuf",   TT, 1.0),
]

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][\w.#()]*)\s*=\s*([-+0-9.eE]+)(\s|$)")


# ----------------------------------------------------------------------------
# Harness
# ----------------------------------------------------------------------------

def read_lines(text):
    """Every 'name = number' line of a tool's output, by name."""
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    return found


def need(found, name, where):
    if name not in found:
        pytest.fail(f"{where} printed no {name}")
    return found[name]


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path


class Run:
    """One bench run by signoff, and a copy of its deck run again beside a raw file."""

    def __init__(self, bench, corner, vddl, folder):
        self.bench, self.corner, self.vddl = bench, corner, vddl
        self.cell, self.inverting, self.deck = BENCHES[bench]
        self.folder = folder
        self.name = f"{bench} {corner} vddl={vddl if vddl is not None else CORNER_VL}"

    @property
    def low_supply(self):
        return self.vddl if self.vddl is not None else CORNER_VL

    def signoff(self):
        """signoff sim of the bench; its stdout, exit code and run folder."""
        command = [tool("signoff"), "sim", CONFIG, self.bench, "--corner", self.corner, "--schematic"]
        leaf = self.corner
        if self.vddl is not None:
            command += ["--at", f"vddl={self.vddl}"]
            leaf += f"_vddl_{self.vddl}"
        base = ROOT / "build" / "signoff" / f"safesize.sim.{self.bench}"
        source = base / "spec" / self.bench / leaf

        # a run folder left by an earlier sim must not pass for this one
        shutil.rmtree(source, ignore_errors=True)
        run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        self.signoff_out = run.stdout + run.stderr
        self.signoff_code = run.returncode
        for name in ("run.sp", "cells.spice", "wave.txt", "static.txt", "post.log"):
            if not (source / name).is_file():
                pytest.fail(f"signoff sim {self.name} left no {name} in {source}:\n{self.signoff_out}")
        shutil.copytree(source, self.folder / "signoff")
        shutil.copy(base / "spice" / ".spiceinit", self.folder / "spiceinit")
        self.signoff_figures = read_lines((source / "post.log").read_text())

    def copy(self, name, edit, cells=None):
        """A copy of the signoff deck, with each line passed through edit, run by ngspice."""
        folder = self.folder / name
        folder.mkdir()
        shutil.copy(self.folder / "spiceinit", folder / ".spiceinit")
        shutil.copy(cells or self.folder / "signoff" / "cells.spice", folder / "cells.spice")
        lines = []
        for line in (self.folder / "signoff" / "run.sp").read_text().splitlines():
            lines += edit(line)
        (folder / "run.sp").write_text("\n".join(lines) + "\n")

        run = subprocess.run([tool("ngspice"), "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
        (folder / "run.log").write_text(run.stdout + run.stderr)
        if run.returncode != 0:
            pytest.fail(f"ngspice exited with {run.returncode} on the {name} copy of {self.name}")

        command = [sys.executable, "-m", "safesize.figures", str(folder)]
        if not self.inverting:
            command.append("--non-inverting")
        run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True,
                             env={"PYTHONPATH": str(ROOT / "src"), "PATH": "/usr/bin:/bin"})
        if run.returncode != 0:
            pytest.fail(f"figures exited with {run.returncode} on the {name} copy of {self.name}: {run.stderr}")
        return folder, read_lines(run.stdout)

    def rerun(self, cells=None):
        """The signoff deck again with a raw file and operating-point prints added."""
        count = []

        # the raw file holds the vectors of wrdata, and each op prints every vector
        def edit(line):
            words = line.split()
            if words[:2] == ["wrdata", "wave.txt"]:
                return [line, "write wave.raw " + " ".join(words[2:])]
            if words == ["op"]:
                count.append(line)
                return [line, f"print all > op_{len(count)}.txt"]
            return [line]

        self.proof, self.figures = self.copy("proof", edit, cells)
        if len(count) != 2 or not (self.proof / "wave.raw").is_file():
            pytest.fail(f"{self.name}: run.sp has {len(count)} op lines, and wave.raw was not written")
        self.wave = figures.read_wave(self.proof / "wave.txt")
        self.static = figures.read_static(self.proof / "static.txt")
        self.operating = [read_lines((self.proof / f"op_{n}.txt").read_text()) for n in (1, 2)]

    def finer(self, max_step):
        """Figures of the signoff deck with a smaller maximum time step."""
        found = []

        def edit(line):
            words = line.split()
            if words[:1] == ["tran"] and len(words) == 5:
                found.append(line)
                return [" ".join(words[:4] + [max_step])]
            return [line]

        folder, printed = self.copy(f"step_{max_step}", edit)
        if len(found) != 1:
            pytest.fail(f"{self.name}: run.sp has {len(found)} tran lines with a maximum step")
        return printed

    def second(self):
        """crossings.sp on the copy's raw file."""
        y_after_fall, y_after_rise = ("rise", "fall") if self.inverting else ("fall", "rise")
        command = [tool("ngspice"), "-b", "-D", f"y_after_a_fall={y_after_fall}",
                   "-D", f"y_after_a_rise={y_after_rise}", "-D", "driver" if self.deck == "driven" else "input",
                   str(SECOND)]
        run = subprocess.run(command, cwd=self.proof, capture_output=True, text=True)
        (self.proof / "crossings.log").write_text(run.stdout + run.stderr)
        if run.returncode != 0:
            pytest.fail(f"ngspice exited with {run.returncode} on crossings.sp for {self.name}")
        self.readings = read_lines(run.stdout)
        if need(self.readings, "t_end", "crossings.sp") != pytest.approx(3e-6, rel=1e-9):
            pytest.fail(f"{self.name} ends at {self.readings['t_end']} s, not after three periods")


@pytest.fixture(scope="session")
def record():
    """Numbers of every proof, written to build/bench-proof/numbers.txt."""
    rows = []
    yield rows
    RECORD.parent.mkdir(parents=True, exist_ok=True)
    header = f"{'proof':<12} {'run':<36} {'quantity':<26} {'bench':>14} {'second':>14}  tolerance"
    RECORD.write_text("\n".join([header] + rows) + "\n")


def note(record, proof, run, quantity, bench, second, tolerance):
    name = run if isinstance(run, str) else run.name
    record.append(f"{proof:<12} {name:<36} {quantity:<26} {bench:>14.6g} {second:>14.6g}  {tolerance}")


@pytest.fixture(scope="session")
def runs(tmp_path_factory):
    """Runs by (bench, corner, vddl), each simulated once."""
    done = {}

    def get(bench, corner, vddl):
        key = (bench, corner, vddl)
        if key not in done:
            run = Run(bench, corner, vddl, tmp_path_factory.mktemp(f"{bench}_{corner}_{vddl}"))
            run.signoff()
            if run.signoff_code != 0:
                pytest.fail(f"signoff sim {run.name} exited with {run.signoff_code}:\n{run.signoff_out}")
            run.rerun()
            run.second()
            done[key] = run
        return done[key]

    return get


def run_id(case):
    return f"{case[0]}-{case[1][:2]}-{case[2]}"


# ----------------------------------------------------------------------------
# The copy is the signoff run
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("case", CONVERTING, ids=run_id)
def test_copy_repeats_the_signoff_run(runs, case):
    # The copy adds only output lines, so its figures are the ones signoff printed.
    run = runs(*case)
    assert run.figures == run.signoff_figures
    expected = {"delay_rise_ns", "delay_fall_ns", "out_low_v", "out_high_v", "power_total_nw",
                "power_static_pw", "pdp_fj"}
    if run.deck == "driven":
        expected.add("driver_power_nw")
    assert set(run.figures) == expected


# ----------------------------------------------------------------------------
# Delays and levels against meas on the raw file
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("case", CONVERTING, ids=run_id)
def test_delays_match_second_deck(runs, record, case):
    # Both read the same samples with linear interpolation, and wave.txt keeps
    # ten digits, so they agree to well under 1 ps. The two edges differ by
    # 0.9 ns or more, so a swapped edge, sense or a factor of two shows.
    run = runs(*case)
    y_after_fall = "rise" if run.inverting else "fall"
    y_after_rise = "fall" if run.inverting else "rise"
    for edge, a_edge in ((y_after_fall, "fall"), (y_after_rise, "rise")):
        second = max(need(run.readings, f"after_{a_edge}_{k}", "crossings.sp") for k in (1, 2)) * 1e9
        bench = run.figures[f"delay_{edge}_ns"]
        note(record, "delay", run, f"delay_{edge}_ns", bench, second, "1 ps")
        assert bench == pytest.approx(second, abs=0.001)
    assert abs(run.figures["delay_rise_ns"] - run.figures["delay_fall_ns"]) > 0.5


@pytest.mark.parametrize("case", CONVERTING, ids=run_id)
def test_levels_match_second_deck(runs, record, case):
    # meas reads the samples inside each 50 ns window, figures adds the window's
    # interpolated ends; the levels are flat to well under 0.1 mV there.
    run = runs(*case)
    y_high_half, y_low_half = ("a_low", "a_high") if run.inverting else ("a_high", "a_low")
    high = min(need(run.readings, f"{y_high_half}_min_{k}", "crossings.sp") for k in (1, 2))
    low = max(need(run.readings, f"{y_low_half}_max_{k}", "crossings.sp") for k in (1, 2))
    note(record, "level", run, "out_high_v", run.figures["out_high_v"], high, "0.1 mV")
    note(record, "level", run, "out_low_v", run.figures["out_low_v"], low, "0.1 mV")
    assert run.figures["out_high_v"] == pytest.approx(high, abs=1e-4)
    assert run.figures["out_low_v"] == pytest.approx(low, abs=1e-4)


# ----------------------------------------------------------------------------
# Mean power against the charge drawn from each source
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("case", CONVERTING, ids=run_id)
def test_power_matches_charge_drawn(runs, record, case):
    # Each source's power is its nominal voltage times the charge that ngspice
    # integrates from the raw file over periods 1 and 2, divided by 2 us. Both
    # sides integrate by the trapezoidal rule on the same samples (1e-4).
    run = runs(*case)
    volts = {"vpwr": VDD, "vddl": run.low_supply, "vdrv": run.low_supply, "vdrv0": run.low_supply}
    sources = ["vpwr", "vddl"] + (["vdrv", "vdrv0"] if run.deck == "driven" else [])
    second = {}
    for source in sources:
        second[source] = volts[source] * need(run.readings, f"charge_{source}", "crossings.sp") / SPAN * 1e9
        bench = figures.mean_power(run.wave, 1e-6, 3e-6, [source]) * 1e9
        note(record, "power", run, f"{source}_nw", bench, second[source], "1e-4")
        assert bench == pytest.approx(second[source], rel=1e-4)

    supplies = second["vpwr"] + second["vddl"]
    if run.deck == "driven":
        total = supplies + second["vdrv"]
        note(record, "power", run, "power_total_nw", run.figures["power_total_nw"], total, "1e-4")
        note(record, "power", run, "driver_power_nw", run.figures["driver_power_nw"], second["vdrv0"], "1e-4")
        assert run.figures["power_total_nw"] == pytest.approx(total, rel=1e-4)
        assert run.figures["driver_power_nw"] == pytest.approx(second["vdrv0"], rel=1e-4)
        return

    # The input term lies between the net energy that the source delivers over
    # the halves in which A rises and is held, and that half's charge times
    # VDDL, the highest voltage at which it can be delivered.
    energy = need(run.readings, "input_energy_rising", "crossings.sp") / SPAN * 1e9
    ceiling = run.low_supply * need(run.readings, "input_charge_rising", "crossings.sp") / SPAN * 1e9
    input_term = run.figures["power_total_nw"] - supplies
    note(record, "power", run, "input_nw (>= net)", input_term, energy, "bracket")
    note(record, "power", run, "input_nw (<= V x Q)", input_term, ceiling, "bracket")
    assert energy * (1 - 1e-4) <= input_term <= ceiling * (1 + 1e-4)


# ----------------------------------------------------------------------------
# Static power against the operating-point currents
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("case", CONVERTING, ids=run_id)
def test_static_power_is_the_hand_sum_of_op_currents(runs, record, case):
    # The supplies' nominal voltages times the branch currents that each op
    # printed: VPWR, the shifter's VDDL and, on the driven deck, the driver's
    # VDRV. A is checked low in the first op and high in the second, so a
    # swapped state shows. static.txt keeps six digits (1e-4).
    run = runs(*case)
    sources = {"vpwr": VDD, "vddl": run.low_supply}
    if run.deck == "driven":
        sources["vdrv"] = run.low_supply
    for state, operating in zip(figures.STATIC_STATES, run.operating):
        a = need(operating, "a", f"op of {state}")
        assert a < 0.05 * run.low_supply if state == "a_low" else a > 0.95 * run.low_supply
        hand = -sum(volts * need(operating, f"{source}#branch", f"op of {state}") for source, volts in sources.items())
        note(record, "static", run, f"{state}_pw", run.static[state] * 1e12, hand * 1e12, "1e-4")
        assert run.static[state] == pytest.approx(hand, rel=1e-4)
    assert run.figures["power_static_pw"] == pytest.approx(max(run.static.values()) * 1e12, rel=1e-5)


# ----------------------------------------------------------------------------
# Power-delay product
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("case", CONVERTING, ids=run_id)
def test_pdp_is_power_times_the_larger_delay(runs, record, case):
    # from the printed figures (six digits each), then from the second readings
    run = runs(*case)
    printed = run.figures["power_total_nw"] * max(run.figures["delay_rise_ns"], run.figures["delay_fall_ns"]) / 1000
    note(record, "pdp", run, "pdp_fj", run.figures["pdp_fj"], printed, "2e-5")
    assert run.figures["pdp_fj"] == pytest.approx(printed, rel=2e-5)

    delay = max(need(run.readings, f"after_{edge}_{k}", "crossings.sp") for edge in ("fall", "rise") for k in (1, 2))
    assert run.figures["pdp_fj"] == pytest.approx(run.figures["power_total_nw"] * delay * 1e9 / 1000, rel=1e-4)


# ----------------------------------------------------------------------------
# Delays and power against the same deck at a finer time step
# ----------------------------------------------------------------------------

FINE_STEP = "0.1n"

# The kit shifter's sub-ns edges need a step under 0.05 ns, which takes 15 s,
# so only lsup_dcvs_1 is run here. With the former 2 ns step these three cases
# were listed misses (delay_rise_ns off by -13 %, +2.4 % and -12 %).
FINE_CASES = [
    pytest.param(("dcvs1", TT, 0.6), id="dcvs1-tt-0.6"),
    pytest.param(("dcvs1", SS, 0.6), id="dcvs1-ss-0.6"),
    pytest.param(("dcvs1_paper", TT, 0.6), id="dcvs1_paper-tt-0.6"),
]


@pytest.mark.parametrize("case", FINE_CASES)
def test_delays_and_power_hold_at_a_finer_step(runs, record, case):
    # A copy of the signoff deck with the maximum step cut from 0.25 ns to 0.1 ns
    # and nothing else changed. On dcvs1 the two steps agree within 0.5 % at tt,
    # so 2 % holds a converged figure and catches a step that skips an edge.
    run = runs(*case)
    fine = run.finer(FINE_STEP)
    for name in ("delay_rise_ns", "delay_fall_ns", "power_total_nw"):
        note(record, "step", run, f"{name} 0.25n/{FINE_STEP}", run.figures[name], need(fine, name, "figures"), "2 %")
    misses = [f"{name} {run.figures[name]:.4g} against {fine[name]:.4g}"
              for name in ("delay_rise_ns", "delay_fall_ns", "power_total_nw")
              if run.figures[name] != pytest.approx(fine[name], rel=0.02)]
    assert not misses


# ----------------------------------------------------------------------------
# R2: the stated driver against the ideal source
# ----------------------------------------------------------------------------

def a_after_crossing(run, after_ns):
    """A's voltage the given time after its first rising VDDL/2 crossing of period 1."""
    time, a = run.wave["time"], run.wave["v(a)"]
    rising = figures.first_between(figures.crossings(time, a, run.low_supply / 2, True), 1.5e-6, 2e-6)
    return figures.sample(time, a, rising + after_ns * 1e-9)


# Edge that the driver slows most, for each shifter. lsup_dcvs_1 buffers A inside
# the cell, so the driver shows only in A's slow settling near VDDL: Y falls after
# A rises, the pull-down on L must overpower its cross-coupled PMOS at
# near-threshold gate drive, and the missing tens of mV lengthen the fall. In
# lsup_scc_1, MN2 discharges R into A when A falls, ahead of Y rising. The ideal
# source sinks that current at no cost, while the driver's 4 um NMOS must carry
# it, so the rise grows far more than the fall.
R2_CASES = [
    ("lsup_dcvs_1", "dcvs1", "dcvs1_paper", 0.6,  "fall"),
    ("lsup_scc_1",  "scc1",  "scc1_paper",  None, "rise"),
]


@pytest.mark.parametrize("cell, driven, paper, vddl, slowed", R2_CASES)
def test_driver_slows_the_expected_edge(runs, record, cell, driven, paper, vddl, slowed):
    if not (ROOT / "cells" / f"{cell}.cdl").is_file():
        pytest.fail(f"cells/{cell}.cdl is missing, so {driven} and {paper} can not run")
    with_driver, ideal = runs(driven, TT, vddl), runs(paper, TT, vddl)
    where = f"{cell} tt vddl={vddl or CORNER_VL}"
    growth = {}
    for edge in ("rise", "fall"):
        name = f"delay_{edge}_ns"
        growth[edge] = need(with_driver.figures, name, driven) - need(ideal.figures, name, paper)
        note(record, "R2", where, f"{name} driven/paper", with_driver.figures[name],
             ideal.figures[name], f"{slowed} grows most" if edge == slowed else "")
    for after in (1, 2, 5):
        note(record, "R2", where, f"v(a) {after} ns after A/2",
             a_after_crossing(with_driver, after), a_after_crossing(ideal, after), "")
    other = "fall" if slowed == "rise" else "rise"
    assert growth[slowed] > 0.1
    assert growth[slowed] > growth[other]


# ----------------------------------------------------------------------------
# R13: stuck outputs give neither level
# ----------------------------------------------------------------------------

def assert_no_levels(run):
    for name in ("out_low_v", "out_high_v", "delay_rise_ns", "delay_fall_ns", "pdp_fj"):
        assert name not in run.figures
    assert "power_total_nw" in run.figures


def test_stuck_high_dcvs1_at_0v4_fails_both_level_rows(tmp_path, record):
    # lsup_dcvs_1 does not convert 0.4 V at tt, so Y starts high and stays high.
    run = Run("dcvs1", TT, None, tmp_path)
    run.signoff()
    for row in ("dcvs1_out_low", "dcvs1_out_high"):
        assert f"row {row}, not measured" in run.signoff_out
    assert run.signoff_code != 0
    assert "out_low_v" not in run.signoff_figures and "out_high_v" not in run.signoff_figures

    run.rerun()
    assert_no_levels(run)
    after_startup = run.wave["time"] >= 1e-6
    lowest = float(np.min(run.wave["v(y)"][after_startup]))
    note(record, "R13", run, "lowest v(y) after start-up", lowest, VDD / 2, "above")
    assert lowest > VDD / 2


def test_stuck_low_stub_gives_neither_level(tmp_path, record):
    # the dcvs1 deck as signoff ran it at 0.6 V, with a stub cell whose Y is held low
    run = Run("dcvs1", TT, 0.6, tmp_path)
    run.signoff()
    run.rerun(cells=STUB)
    assert_no_levels(run)
    after_startup = run.wave["time"] >= 1e-6
    highest = float(np.max(run.wave["v(y)"][after_startup]))
    swing = float(np.ptp(run.wave["v(a)"][after_startup]))
    note(record, "R13", "dcvs1 tt vddl=0.6 stuck-low stub", "highest v(y) after start-up", highest, VDD / 2, "below")
    assert highest < VDD / 2
    assert swing > 0.9 * run.low_supply
