# ----------------------------------------------------------------------------
# test_figures.py   shifter bench figures on hand-written waveforms
# ----------------------------------------------------------------------------

import shutil

import pytest

from conftest import CASES
from safesize import figures

FOLDER = CASES / "figures"
STATIC = "static_high_larger.txt"


def figures_of(wave, inverting=True, static=STATIC):
    powers = figures.read_static(FOLDER / static) if static else None
    return figures.shifter_figures(figures.read_wave(FOLDER / wave), powers, inverting=inverting)


def run_folder(tmp_path, wave, static=STATIC):
    """A run folder holding the named cases as wave.txt and static.txt."""
    if wave:
        shutil.copy(FOLDER / wave, tmp_path / "wave.txt")
    if static:
        shutil.copy(FOLDER / static, tmp_path / "static.txt")
    return tmp_path


# ----------------------------------------------------------------------------
# Delays
# ----------------------------------------------------------------------------

def test_inverter_delays_by_hand():
    # A crosses 0.2 V 0.5 ns into each edge, Y crosses 0.9 V 5 ns and 11 ns in.
    # The start-up fall of 40 ns lies in period 0 and is left out.
    found = figures_of("inverter.txt")
    assert found["delay_rise_ns"] == pytest.approx(4.5, abs=1e-9)
    assert found["delay_fall_ns"] == pytest.approx(10.5, abs=1e-9)


@pytest.mark.parametrize("wave", ["worst_rise_first.txt", "worst_rise_second.txt"])
def test_worst_delay_of_two_periods_in_either_order(wave):
    found = figures_of(wave)
    assert found["delay_rise_ns"] == pytest.approx(6.5, abs=1e-9)
    assert found["delay_fall_ns"] == pytest.approx(12.5, abs=1e-9)


def test_samples_exactly_at_both_thresholds_are_crossings():
    found = figures_of("threshold_exact.txt")
    assert found["delay_rise_ns"] == pytest.approx(4.5, abs=1e-9)
    assert found["delay_fall_ns"] == pytest.approx(10.5, abs=1e-9)


def test_output_reaching_half_vddh_crosses():
    # Y rises to 0.9 V exactly and stays there until A rises
    found = figures_of("threshold_touch.txt")
    assert found["delay_rise_ns"] == pytest.approx(4.5, abs=1e-9)
    assert found["out_high_v"] == pytest.approx(0.9, abs=1e-12)


def test_output_just_short_of_half_vddh_does_not_cross():
    # Y rises to 1 uV under 0.9 V in period 1, so neither edge of period 1 crosses
    found = figures_of("threshold_short.txt")
    for name in ("delay_rise_ns", "delay_fall_ns", "out_low_v", "out_high_v", "pdp_fj"):
        assert name not in found


def test_edge_just_inside_the_half_period_counts():
    # Y crosses 1 ps before A rises, after rising from 0 V in the last 1 ns
    found = figures_of("edge_inside.txt")
    assert found["delay_rise_ns"] == pytest.approx(499.499, abs=1e-6)
    assert found["out_high_v"] == pytest.approx(0.0, abs=1e-12)


def test_edge_just_outside_the_half_period_is_missed():
    # Y crosses 1 ps after A rises, so period 2 has no rising edge
    found = figures_of("edge_outside.txt")
    assert found["delay_fall_ns"] == pytest.approx(10.5, abs=1e-9)
    for name in ("delay_rise_ns", "out_low_v", "out_high_v", "pdp_fj"):
        assert name not in found


# ----------------------------------------------------------------------------
# Output levels
# ----------------------------------------------------------------------------

def test_inverter_levels_by_hand():
    found = figures_of("inverter.txt")
    assert found["out_low_v"] == pytest.approx(0.0, abs=1e-12)
    assert found["out_high_v"] == pytest.approx(1.8, abs=1e-12)


@pytest.mark.parametrize("wave", ["worst_rise_first.txt", "worst_rise_second.txt"])
def test_worst_levels_of_two_periods_in_either_order(wave):
    # high levels 1.70 and 1.75 V, low levels 0.05 and 0.10 V, in opposite periods
    found = figures_of(wave)
    assert found["out_high_v"] == pytest.approx(1.70, abs=1e-12)
    assert found["out_low_v"] == pytest.approx(0.10, abs=1e-12)


@pytest.mark.parametrize("wave, high", [
    ("window_before.txt", 1.8),
    ("window_at.txt",     1.5),
    ("window_after.txt",  1.5),
])
def test_level_window_starts_50_ns_before_the_edge(wave, high):
    # a dip to 1.5 V ends 1 ps before, exactly at, or 1 ps after 1.45 us
    assert figures_of(wave)["out_high_v"] == pytest.approx(high, abs=1e-12)


@pytest.mark.parametrize("wave", ["stuck_low.txt", "stuck_high.txt"])
def test_stuck_output_gives_neither_level(wave):
    found = figures_of(wave)
    for name in ("out_low_v", "out_high_v", "delay_rise_ns", "delay_fall_ns", "pdp_fj"):
        assert name not in found
    assert found["power_total_nw"] == pytest.approx(210.0, rel=1e-9)


# ----------------------------------------------------------------------------
# Sense
# ----------------------------------------------------------------------------

def test_follower_figures_by_hand():
    found = figures_of("follower.txt", inverting=False)
    assert found["delay_rise_ns"] == pytest.approx(3.0, abs=1e-9)
    assert found["delay_fall_ns"] == pytest.approx(7.5, abs=1e-9)
    assert found["out_low_v"] == pytest.approx(0.02, abs=1e-12)
    assert found["out_high_v"] == pytest.approx(1.78, abs=1e-12)


@pytest.mark.parametrize("wave, inverting", [("follower.txt", True), ("inverter.txt", False)])
def test_wrong_sense_gives_no_delay_or_level(wave, inverting):
    found = figures_of(wave, inverting=inverting)
    for name in ("delay_rise_ns", "delay_fall_ns", "out_low_v", "out_high_v", "pdp_fj"):
        assert name not in found


def test_command_line_follower_sense(tmp_path, capsys):
    folder = run_folder(tmp_path, "follower.txt")
    assert figures.main([str(folder), "--non-inverting"]) == 0
    assert "delay_rise_ns = 3\n" in capsys.readouterr().out


# ----------------------------------------------------------------------------
# Power
# ----------------------------------------------------------------------------

def test_driven_power_by_hand():
    # VPWR 1.8 V x 100 nA, VDDL 0.4 V x 50 nA and the driver's VDRV 0.4 V x 25 nA
    # after start-up; VPWR draws 1 uA in period 0, which must be left out.
    found = figures_of("inverter.txt")
    assert found["power_total_nw"] == pytest.approx(180.0 + 20.0 + 10.0, rel=1e-9)
    assert found["driver_power_nw"] == pytest.approx(0.4 * 5.0, rel=1e-9)


def test_paper_input_power_by_hand():
    # Each rise, the source drives 10 uA for 1 ns while A ramps 0 to 0.4 V, which
    # is 2 fJ, and its current steps back to zero in 1 ps (0.002 fJ). Each fall
    # it takes 10 uA back, which is not credited. While A is held high, its
    # current rings +-1 uA from sample to sample with no net charge, and the
    # 1 ps steps into the ringing add 0.0002 fJ. Two periods of 1 us.
    wave = figures.read_wave(FOLDER / "paper.txt")
    per_period = 2.0e-15 + 2.0e-18 + 2.0e-19
    assert figures.input_power(wave, 1e-6, 3e-6) == pytest.approx(per_period / 1e-6, rel=1e-6)
    assert figures_of("paper.txt")["power_total_nw"] == pytest.approx(200.0 + 2.0022, rel=1e-6)
    assert "driver_power_nw" not in figures_of("paper.txt")


# ----------------------------------------------------------------------------
# Static power and PDP
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("static, picowatts", [
    ("static_high_larger.txt", 5.0),
    ("static_low_larger.txt",  7.0),
])
def test_static_power_is_the_larger_state(static, picowatts):
    assert figures_of("inverter.txt", static=static)["power_static_pw"] == pytest.approx(picowatts, rel=1e-9)


def test_pdp_by_hand():
    assert figures.pdp_fj(200.0, 15.0) == pytest.approx(3.0, rel=1e-12)
    assert figures_of("inverter.txt")["pdp_fj"] == pytest.approx(210.0 * 10.5 / 1000, rel=1e-9)


# ----------------------------------------------------------------------------
# Missing or garbled input
# ----------------------------------------------------------------------------

GARBLED_WAVES = [
    (None,                    "no waveform"),
    ("header_not_time.txt",   "header starting with time"),
    ("unparsed_line.txt",     "14: unparsed line"),
    ("nan_value.txt",         "14: expected 11 finite values"),
    ("field_count.txt",       "14: expected 11 finite values"),
    ("time_backwards.txt",    "time goes backwards"),
    ("one_row.txt",           "fewer than two time points"),
    ("short_run.txt",         "before one whole period"),
    ("no_y_voltage.txt",      "no column v\\(y\\)"),
    ("no_vddl_voltage.txt",   "no column v\\(vddl\\)"),
    ("no_vdrv_voltage.txt",   "no column v\\(vdrv\\)"),
]

GARBLED_STATICS = [
    (None,                    "no operating points"),
    ("static_one_state.txt",  "no a_high operating point"),
    ("static_garbled.txt",    "2: unparsed line"),
    ("static_nan.txt",        "2: unparsed line"),
    ("static_twice.txt",      "3: a_low given twice"),
]


@pytest.mark.parametrize("wave, words", GARBLED_WAVES)
def test_garbled_waveform_is_refused(tmp_path, wave, words):
    folder = run_folder(tmp_path, wave)
    with pytest.raises(figures.FigureError, match=words):
        figures.shifter_figures(figures.read_wave(folder / "wave.txt"))


@pytest.mark.parametrize("static, words", GARBLED_STATICS)
def test_garbled_operating_points_are_refused(tmp_path, static, words):
    folder = run_folder(tmp_path, "inverter.txt", static)
    with pytest.raises(figures.FigureError, match=words):
        figures.read_static(folder / "static.txt")


@pytest.mark.parametrize("wave, static", [(wave, STATIC) for wave, _ in GARBLED_WAVES]
                         + [("inverter.txt", static) for static, _ in GARBLED_STATICS])
def test_command_line_exits_2_on_garbled_input(tmp_path, capsys, wave, static):
    folder = run_folder(tmp_path, wave, static)
    assert figures.main([str(folder)]) == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("figures: ")


def test_command_line_without_folder_does_not_read_the_working_folder(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(run_folder(tmp_path, "inverter.txt"))
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert figures.main([]) == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "no run folder" in captured.err


def test_command_line_reads_signoff_dir(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(run_folder(tmp_path, "inverter.txt")))
    assert figures.main([]) == 0
    out = capsys.readouterr().out
    assert "delay_fall_ns = 10.5\n" in out and "power_static_pw = 5\n" in out
