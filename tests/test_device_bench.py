# ----------------------------------------------------------------------------
# test_device_bench.py   device choice bench against second checks
# ----------------------------------------------------------------------------

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import CASES

ROOT = Path(__file__).parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import device_figures as figures  # noqa: E402

BENCH  = ROOT / "benches" / "support_devices.sp"
CHECK  = CASES / "devices" / "second_check.sp"
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
WAVES  = ("v(d)", "v(y)", "v(bd)", "v(bx)")
HALF   = 0.9


def run_ngspice(deck, folder):
    """Output of a batch run of deck in folder."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    if not MODELS.is_file():
        pytest.fail(f"{MODELS} does not exist")
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    if run.returncode != 0:
        pytest.fail(f"ngspice exited with {run.returncode} on {deck.name}")
    return run.stdout + run.stderr


# ----------------------------------------------------------------------------
# Runs at tt: the bench, then the second check at the bench's threshold
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("bench_tt")
    (folder / "corner.spice").write_text(f".lib {MODELS} tt\n")
    (folder / "bench.out").write_text(run_ngspice(BENCH, folder))
    return figures.read_bench(folder / "bench.out")


@pytest.fixture(scope="module")
def check(tmp_path_factory, bench):
    folder = tmp_path_factory.mktemp("check_tt")
    (folder / "corner.spice").write_text(f".lib {MODELS} tt\n")
    (folder / "bench.spice").write_text(f".param threshold = {bench['inv.svt_hvt.threshold']}\n")
    found = figures.read_figures(run_ngspice(CHECK, folder))
    times, waves = figures.read_waveform(folder / "fo4.txt", WAVES)
    return found, times, waves


def test_threshold_is_where_output_equals_input(bench, check):
    found = check[0]
    threshold = bench["inv.svt_hvt.threshold"]
    assert found["check.threshold.out_at"] == pytest.approx(threshold, abs=0.010)

    # inverting sense, high output just below the threshold and low just above
    assert found["check.threshold.out_below"] > threshold + 0.5
    assert found["check.threshold.out_above"] < threshold - 0.5


def test_leakage_is_the_off_device_current(bench, check):
    found = check[0]
    assert bench["inv.svt_hvt.leak_a_low"] == pytest.approx(found["check.leak.nmos_off"], rel=0.01, abs=0)
    assert bench["inv.svt_hvt.leak_a_high"] == pytest.approx(found["check.leak.pmos_off"], rel=0.01, abs=0)


def test_inverter_delays_match_waveform_crossings(bench, check):
    _, times, waves = check
    d_fall = figures.crossing(times, waves["v(d)"], HALF, "fall")
    y_rise = figures.crossing(times, waves["v(y)"], HALF, "rise", after=d_fall)
    d_rise = figures.crossing(times, waves["v(d)"], HALF, "rise", after=y_rise)
    y_fall = figures.crossing(times, waves["v(y)"], HALF, "fall", after=d_rise)
    rise, fall = y_rise - d_fall, y_fall - d_rise

    # The edges differ by more than twice the tolerance, so a swap would show.
    assert abs(rise - fall) > 0.04 * max(rise, fall)
    assert bench["inv.svt_hvt.rise"] == pytest.approx(rise, rel=0.02, abs=0)
    assert bench["inv.svt_hvt.fall"] == pytest.approx(fall, rel=0.02, abs=0)


def test_buffer_delays_match_waveform_crossings(bench, check):
    _, times, waves = check
    d_fall = figures.crossing(times, waves["v(bd)"], HALF, "fall")
    x_fall = figures.crossing(times, waves["v(bx)"], HALF, "fall", after=d_fall)
    d_rise = figures.crossing(times, waves["v(bd)"], HALF, "rise", after=x_fall)
    x_rise = figures.crossing(times, waves["v(bx)"], HALF, "rise", after=d_rise)
    rise, fall = x_rise - d_rise, x_fall - d_fall

    assert abs(rise - fall) > 0.04 * max(rise, fall)
    assert bench["buf.svt_hvt.rise"] == pytest.approx(rise, rel=0.02, abs=0)
    assert bench["buf.svt_hvt.fall"] == pytest.approx(fall, rel=0.02, abs=0)


def test_tie_levels_match_power_up(bench, check):
    found = check[0]
    assert bench["tie.svt_hvt.hi"] == pytest.approx(found["check.tie.hi"], abs=1e-3)
    assert bench["tie.svt_hvt.lo"] == pytest.approx(found["check.tie.lo"], abs=1e-3)

    # by hand, HI sits on VPWR and LO on VGND
    assert bench["tie.svt_hvt.hi"] == pytest.approx(1.8, abs=1e-3)
    assert bench["tie.svt_hvt.lo"] == pytest.approx(0.0, abs=1e-3)


def test_tie_leakage_is_zero_by_hand(bench, check):
    # Neither output has a DC path and the models hold no gate current, so the
    # supply current is zero. The bound sits far under one off NMOS, so a bench
    # that read an inverter's supply would fail.
    found = check[0]
    assert abs(bench["tie.svt_hvt.leak"]) < 1e-15
    assert found["check.leak.nmos_off"] > 10e-15


def test_missing_ngspice_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(pytest.fail.Exception, match="not on PATH"):
        run_ngspice(BENCH, tmp_path)


# ----------------------------------------------------------------------------
# Figure lines
# ----------------------------------------------------------------------------

def test_figures_with_dotted_names_are_read():
    text = ("threshold           =  7.629342e-01\n"
            "inv.svt_hvt.threshold = 0.762934\n"
            "inv.svt_hvt.leak_a_low = 4.94466E-14\n")
    assert figures.read_figures(text) == {"inv.svt_hvt.threshold": 0.762934,
                                          "inv.svt_hvt.leak_a_low": 4.94466e-14}


@pytest.mark.parametrize("text, words", [
    ("inv.svt_hvt.rise = \n", "not a number"),
    ("inv.svt_hvt.rise = 1.3e-10s\n", "not a number"),
    ("inv.svt_hvt.rise = nan\n", "nan"),
    ("inv.svt_hvt.rise = 1e-10\ninv.svt_hvt.rise = 2e-10\n", "given twice"),
    ("Error: no such vector i(vdd_svt_hvt)\ninv.svt_hvt.rise = 1e-10\n", "no such vector"),
    (" meas tran rise trig v(d) val=0.9 fall=1 targ v(y) val=0.9 rise=1 failed!\n", "failed"),
    ("threshold = 0.76\n", "no figures"),
    ("", "no figures"),
])
def test_garbled_figures_are_refused(text, words):
    with pytest.raises(figures.FigureError, match=words):
        figures.read_figures(text)


def write_bench(path, names):
    path.write_text("".join(f"{name} = 1e-12\n" for name in names))
    return path


def test_bench_with_every_figure_is_read(tmp_path):
    found = figures.read_bench(write_bench(tmp_path / "bench.out", figures.expected_names()))
    assert len(found) == len(figures.expected_names())


def test_bench_one_figure_short_is_refused(tmp_path):
    names = figures.expected_names()
    with pytest.raises(figures.FigureError, match=f"{names[-1]} missing"):
        figures.read_bench(write_bench(tmp_path / "bench.out", names[:-1]))


def test_missing_bench_output_is_refused(tmp_path):
    with pytest.raises(figures.FigureError, match="does not exist"):
        figures.read_bench(tmp_path / "bench.out")


def test_table_run_fails_on_a_missing_corner(tmp_path, capsys):
    (tmp_path / "tt").mkdir()
    write_bench(tmp_path / "tt" / "bench.out", figures.expected_names())
    assert figures.main([str(tmp_path), "tt"]) == 0
    assert "nfet_01v8 / pfet_01v8_hvt" in capsys.readouterr().out
    assert figures.main([str(tmp_path), "tt", "ss"]) == 1


# ----------------------------------------------------------------------------
# Waveforms and crossings
# ----------------------------------------------------------------------------

def write_waves(path, text):
    path.write_text(text)
    return path


def test_waveform_columns_are_read(tmp_path):
    path = write_waves(tmp_path / "w.txt", " time v(d) v(y)\n 0 0 1.8\n 1e-12 0.1 1.7\n")
    times, waves = figures.read_waveform(path, ("v(d)", "v(y)"))
    assert times == [0.0, 1e-12]
    assert waves["v(d)"] == [0.0, 0.1] and waves["v(y)"] == [1.8, 1.7]


@pytest.mark.parametrize("text, words", [
    (" time v(y) v(d)\n 0 0 1.8\n 1e-12 0.1 1.7\n", "header"),
    (" time v(d) v(y)\n 0 0 1.8\n 1e-12 0.1\n", "2 columns, 3 expected"),
    (" time v(d) v(y)\n 0 0 1.8\n 1e-12 0.1 1.7 0.3\n", "4 columns, 3 expected"),
    (" time v(d) v(y)\n 0 0 1.8\n 1e-12 0.1 1.7x\n", "not a number"),
    (" time v(d) v(y)\n 0 0 1.8\n", "fewer than two"),
    (" time v(d) v(y)\n 2e-12 0 1.8\n 1e-12 0.1 1.7\n", "backwards"),
    ("", "header"),
])
def test_garbled_waveform_is_refused(tmp_path, text, words):
    with pytest.raises(figures.FigureError, match=words):
        figures.read_waveform(write_waves(tmp_path / "w.txt", text), ("v(d)", "v(y)"))


def test_missing_waveform_is_refused(tmp_path):
    with pytest.raises(FileNotFoundError):
        figures.read_waveform(tmp_path / "w.txt", ("v(d)", "v(y)"))


TIMES = [0.0, 1.0, 2.0, 3.0, 4.0]


def test_crossing_tells_rise_from_fall_in_both_orders():
    up_then_down = [0.0, 1.0, 2.0, 1.0, 0.0]
    down_then_up = [2.0, 1.0, 0.0, 1.0, 2.0]
    assert figures.crossing(TIMES, up_then_down, 1.5, "rise") == pytest.approx(1.5)
    assert figures.crossing(TIMES, up_then_down, 1.5, "fall") == pytest.approx(2.5)
    assert figures.crossing(TIMES, down_then_up, 1.5, "fall") == pytest.approx(0.5)
    assert figures.crossing(TIMES, down_then_up, 1.5, "rise") == pytest.approx(3.5)


def test_crossing_takes_the_first_edge_after_the_start():
    twice = [0.0, 2.0, 0.0, 2.0, 0.0]
    assert figures.crossing(TIMES, twice, 1.0, "rise") == pytest.approx(0.5)
    assert figures.crossing(TIMES, twice, 1.0, "rise", after=1.0) == pytest.approx(2.5)


def test_crossing_counts_a_level_reached_and_refuses_one_just_missed():
    peak = [0.0, 1.0, 2.0, 1.0, 0.0]
    assert figures.crossing(TIMES, peak, 2.0, "rise") == pytest.approx(2.0)
    with pytest.raises(figures.FigureError, match="no rise"):
        figures.crossing(TIMES, peak, 2.0 + 1e-9, "rise")


def test_crossing_refuses_an_unknown_edge():
    with pytest.raises(figures.FigureError, match="not rise or fall"):
        figures.crossing(TIMES, [0.0, 1.0, 2.0, 1.0, 0.0], 1.0, "up")
