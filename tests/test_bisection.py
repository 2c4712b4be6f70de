# ----------------------------------------------------------------------------
# test_bisection.py   lowest VDDL and smallest driver searches
# ----------------------------------------------------------------------------

import math
import shutil

import pytest

from conftest import CASES
from safesize import bisection

CASE   = CASES / "bisection"
DECK   = "benches/scc1_driven.sp"
ROWS   = "scc1_out_low,scc1_out_high"
LIMITS = (0.18, 1.62)


# ----------------------------------------------------------------------------
# The search alone, on threshold functions
# ----------------------------------------------------------------------------

def threshold(level, calls=None, error_at=None):
    def passes(value):
        if calls is not None:
            calls.append(value)
            if error_at is not None and len(calls) == error_at:
                raise bisection.SearchError("stub simulator error")
        return value >= level, ""
    return passes


def test_both_ends_are_simulated_first():
    calls = []
    bisection.bisect(threshold(0.6, calls), bisection.VDDL_ENDS)
    assert calls[:2] == [0.1, 1.8]
    assert len(calls) == 2 + bisection.STEPS


@pytest.mark.parametrize("level", [1.2, 0.6])
def test_a_threshold_inside_is_found_within_one_bracket(level):
    found = bisection.bisect(threshold(level), bisection.VDDL_ENDS)
    assert found["status"] == "found"
    assert level <= found["value"] <= level + 1.7 / 2 ** 9 + 1e-4


def test_a_threshold_below_the_low_end_is_not_found():
    found = bisection.bisect(threshold(0.05), bisection.VDDL_ENDS)
    assert found["status"] == "not found" and found["value"] is None
    assert "low end 0.1 passes" in found["reason"] and len(found["trace"]) == 2


def test_a_threshold_above_the_high_end_is_not_found():
    found = bisection.bisect(threshold(1.81), bisection.VDDL_ENDS)
    assert found["status"] == "not found" and "high end 1.8 fails" in found["reason"]


def test_a_threshold_at_the_high_end_is_found_there():
    found = bisection.bisect(threshold(1.8), bisection.VDDL_ENDS)
    assert found["status"] == "found" and found["value"] == 1.8


def test_an_error_at_step_four_stops_the_search():
    calls = []
    found = bisection.bisect(threshold(0.6, calls, error_at=4), bisection.VDDL_ENDS)
    assert found["status"] == "error" and found["value"] is None
    assert len(calls) == 4 and len(found["trace"]) == 3


def test_the_driver_search_is_geometric():
    calls = []
    found = bisection.bisect(threshold(4.0, calls), bisection.DRIVER_ENDS, geometric=True, digits=3)
    assert calls[2] == round(math.sqrt(0.42 * 64), 3)
    assert 4.0 <= found["value"] <= 4.0 * (64 / 0.42) ** (1 / 2 ** 9) + 1e-3


# ----------------------------------------------------------------------------
# Limits and run decks
# ----------------------------------------------------------------------------

def test_limits_come_from_the_named_rows():
    assert bisection.level_limits(ROWS.split(",")) == LIMITS


def test_a_missing_row_fails():
    with pytest.raises(bisection.SearchError, match="no row scc9_out_low"):
        bisection.level_limits(["scc9_out_low", "scc1_out_high"])


def test_a_row_without_its_bound_fails(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "a"\nmin = 0.1\n[[spec]]\nname = "b"\nmin = 1.6\n')
    with pytest.raises(bisection.SearchError, match="row a has no max"):
        bisection.level_limits(["a", "b"], limits)


def test_a_garbled_limits_file_fails(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text("[[spec]\nname = \n")
    with pytest.raises(bisection.SearchError, match="limits.toml"):
        bisection.level_limits(["a", "b"], limits)


def test_a_missing_limits_file_fails(tmp_path):
    with pytest.raises(bisection.SearchError, match="no limits file"):
        bisection.level_limits(["a", "b"], tmp_path / "none.toml")


def header(tmp_path, lines=(".param vdd=1.8", ".param vddl=0.4")):
    path = tmp_path / "header.spice"
    path.write_text("* tt_027C_1v80\n" + "\n".join(lines) + "\n")
    return path


def test_the_vddl_step_replaces_the_header_value(tmp_path):
    text = bisection.run_deck(DECK, header(tmp_path), "cells.spice", "vddl", 0.3125)
    assert ".param vddl=0.3125" in text and ".param vddl=0.4" not in text
    assert ".include cells.spice" in text and ".param driver_um = 4" in text


def test_the_driver_step_replaces_the_deck_value(tmp_path):
    text = bisection.run_deck(DECK, header(tmp_path), "cells.spice", "driver", 5.185)
    assert ".param driver_um = 5.185" in text and ".param vddl=0.4" in text
    assert ".param driver_um = 4\n" not in text


def test_the_search_steps_at_half_a_ns_and_the_bench_step_can_be_asked_for(tmp_path):
    text = bisection.run_deck(DECK, header(tmp_path), "cells.spice", "vddl", 0.3)
    assert "\ntran 0.1n 3u 0 0.5n\n" in text and "0.25n" not in text
    text = bisection.run_deck(DECK, header(tmp_path), "cells.spice", "vddl", 0.3,
                              max_step=bisection.BENCH_STEP)
    assert "\ntran 0.1n 3u 0 0.25n\n" in text


@pytest.mark.parametrize("lines", [["tran 0.1n 3u"], ["tran 0.1n 3u 0 0.25n", "tran 0.1n 3u 0 0.25n"], []])
def test_a_deck_without_one_tran_line_and_its_step_fails(tmp_path, lines):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.param driver_um = 4\n" + "\n".join(lines) + "\n.end\n")
    with pytest.raises(bisection.SearchError, match="not one tran line"):
        bisection.run_deck(deck, header(tmp_path), "cells.spice", "driver", 4)


def test_a_header_without_vddl_fails(tmp_path):
    with pytest.raises(bisection.SearchError, match="0 .param vddl lines"):
        bisection.run_deck(DECK, header(tmp_path, [".param vdd=1.8"]), "cells.spice", "vddl", 0.3)


def test_a_header_with_two_vddl_lines_fails(tmp_path):
    lines = [".param vddl=0.4", ".param vddl=0.5"]
    with pytest.raises(bisection.SearchError, match="2 .param vddl lines"):
        bisection.run_deck(DECK, header(tmp_path, lines), "cells.spice", "vddl", 0.3)


def test_a_missing_header_fails(tmp_path):
    with pytest.raises(bisection.SearchError, match="none.spice: no such file"):
        bisection.run_deck(DECK, tmp_path / "none.spice", "cells.spice", "vddl", 0.3)


def test_a_missing_deck_fails(tmp_path):
    with pytest.raises(bisection.SearchError, match="none.sp: no such file"):
        bisection.run_deck(tmp_path / "none.sp", header(tmp_path), "cells.spice", "driver", 4)


def test_a_deck_without_driver_width_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\nVIN A 0 0\n.end\n")
    with pytest.raises(bisection.SearchError, match="0 .param driver_um lines"):
        bisection.run_deck(deck, header(tmp_path), "cells.spice", "driver", 4)


# ----------------------------------------------------------------------------
# Steps judged from waveforms
# ----------------------------------------------------------------------------

def wave(folder, high=1.8, low=0.0, late_ns=10):
    """A driven run's wave.txt, the output inverting A with the given levels."""
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["time v(a) v(y) v(vpwr) i(vpwr) v(vddl) i(vddl)"]
    for step in range(3001):
        t = step * 1e-9
        a = 0.4 if 0.5 <= (t % 1e-6) / 1e-6 < 1.0 else 0.0
        shifted = max(t - late_ns * 1e-9, 0.0)
        y = low if 0.5 <= (shifted % 1e-6) / 1e-6 < 1.0 else high
        lines.append(f"{t:.6e} {a} {y} 1.8 -1e-6 0.4 -1e-9")
    (folder / "wave.txt").write_text("\n".join(lines) + "\n")
    return folder


@pytest.mark.parametrize("high, low, passed", [
    (1.62, 0.0, True), (1.6199, 0.0, False),
    (1.8, 0.18, True), (1.8, 0.1801, False),
])
def test_levels_just_inside_and_past_each_limit(tmp_path, high, low, passed):
    assert bisection.judge(wave(tmp_path / "run", high, low), LIMITS)[0] is passed


def test_an_output_that_never_crosses_fails_the_step(tmp_path):
    passed, note = bisection.judge(wave(tmp_path / "run", high=0.0, low=0.0), LIMITS)
    assert not passed and "no crossing" in note


def test_an_output_too_late_in_its_half_period_fails_the_step(tmp_path):
    passed, note = bisection.judge(wave(tmp_path / "run", late_ns=501), LIMITS)
    assert not passed and "no crossing" in note


def test_the_sense_of_the_output_is_judged(tmp_path):
    folder = wave(tmp_path / "run")
    assert bisection.judge(folder, LIMITS, inverting=True)[0]
    assert not bisection.judge(folder, LIMITS, inverting=False)[0]


def test_a_missing_waveform_is_an_error(tmp_path):
    with pytest.raises(bisection.SearchError, match="no waveform"):
        bisection.judge(tmp_path, LIMITS)


# ----------------------------------------------------------------------------
# The bench command on the stub simulator
# ----------------------------------------------------------------------------

@pytest.fixture
def bench(tmp_path, monkeypatch):
    """signoff's variables, and the stub simulator first on PATH."""
    tools = tmp_path / "bin"
    tools.mkdir()
    shutil.copy(CASE / "ngspice", tools / "ngspice")
    (tools / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:{shutil.os.environ['PATH']}")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt lsup_scc_1 A VDDL VGND VPWR Y\n.ends\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header(tmp_path)))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    return tmp_path


def command(monkeypatch, capsys, kind, level, mode="", extra=()):
    monkeypatch.setenv("STUB_KIND", kind)
    monkeypatch.setenv("STUB_THRESHOLD", str(level))
    monkeypatch.setenv("STUB_MODE", mode)
    status = bisection.main([kind, DECK, "--rows", ROWS, *extra])
    out = capsys.readouterr()
    return status, out.out, out.err


def figure(out, name):
    values = [line.split(" = ")[1] for line in out.split("\n") if line.startswith(f"{name} = ")]
    return float(values[0]) if values else None


@pytest.mark.parametrize("level", [1.2, 0.6])
def test_the_command_finds_a_stub_threshold(bench, monkeypatch, capsys, level):
    status, out, _ = command(monkeypatch, capsys, "vddl", level)
    assert status == 0
    assert level <= figure(out, "vddl_min_v") <= level + 0.0034
    assert out.count("bisection: end ") == 2 and out.count("bisection: step ") == 9
    assert "11 runs in" in out


def test_the_command_reports_a_passing_low_end_as_not_found(bench, monkeypatch, capsys):
    status, out, err = command(monkeypatch, capsys, "vddl", 0.05)
    assert status == 1 and figure(out, "vddl_min_v") is None
    assert "vddl_min_v not found: the low end 0.1 passes" in err


def test_the_command_stops_at_an_error_in_step_four(bench, monkeypatch, capsys):
    status, out, err = command(monkeypatch, capsys, "vddl", 0.6, mode="error_at=4")
    assert status == 2 and figure(out, "vddl_min_v") is None
    assert "ngspice exited with 1" in err and "3 runs in" in out


def test_the_command_fails_every_step_of_a_stuck_output(bench, monkeypatch, capsys):
    status, out, err = command(monkeypatch, capsys, "vddl", 0.6, mode="stuck")
    assert status == 1 and figure(out, "vddl_min_v") is None
    assert "the high end 1.8 fails" in err and out.count("no crossing") == 2


def test_the_command_stops_on_a_garbled_waveform(bench, monkeypatch, capsys):
    status, _, err = command(monkeypatch, capsys, "vddl", 0.6, mode="garbled")
    assert status == 2 and "unparsed line" in err


def test_the_command_finds_the_smallest_driver(bench, monkeypatch, capsys):
    status, out, _ = command(monkeypatch, capsys, "driver", 3.0)
    assert status == 0
    assert 3.0 <= figure(out, "driver_min_um") <= 3.0 * 1.0099
    assert "0.4200 um fail" in out and "64.0000 um pass" in out


def test_the_command_reports_a_driver_past_64_um_as_not_found(bench, monkeypatch, capsys):
    status, _, err = command(monkeypatch, capsys, "driver", 70.0)
    assert status == 1 and "driver_min_um not found: the high end 64 fails" in err


def test_the_command_keeps_no_waveform(bench, monkeypatch, capsys):
    command(monkeypatch, capsys, "vddl", 0.6)
    runs = sorted((bench / "run").glob("run*"))
    assert len(runs) == 11 and not list((bench / "run").glob("run*/wave.txt"))
    assert all((run / "run.sp").is_file() and (run / "run.log").is_file() for run in runs)


def test_the_command_without_signoff_variables_fails(bench, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER")
    status, _, err = command(monkeypatch, capsys, "vddl", 0.6)
    assert status == 2 and "no SIGNOFF_HEADER" in err


def test_the_command_with_one_row_fails(bench, monkeypatch, capsys):
    monkeypatch.setenv("STUB_THRESHOLD", "0.6")
    assert bisection.main(["vddl", DECK, "--rows", "scc1_out_low"]) == 2
    assert "not LOW,HIGH" in capsys.readouterr().err
