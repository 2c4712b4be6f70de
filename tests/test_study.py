# ----------------------------------------------------------------------------
# test_study.py   reductions of the SCC topology study
# ----------------------------------------------------------------------------

import shutil

import numpy as np
import pytest

from conftest import CASES
from safesize import study

CASE = CASES / "study"
LIMITS = {"out_low_v": 0.18, "out_high_v": 1.62}
RANK_COLUMNS = ("phase", "reading", "point", "corner", "source", "status", "converts")


# ----------------------------------------------------------------------------
# Limits, readings and the 'converts' decision
# ----------------------------------------------------------------------------

def test_limits_come_from_the_locked_specification():
    assert study.load_limits() == LIMITS


def test_limits_without_a_row_fail():
    with pytest.raises(study.StudyError, match="scc1_out_low"):
        study.load_limits(CASE / "nolimit.toml")


def test_a_reading_outside_the_table_fails():
    with pytest.raises(study.StudyError, match="scc_r02 is not in the table"):
        study.load_readings(CASE / "readings_untabled.cdl")


def test_every_reading_keeps_the_paper_names_and_grid():
    readings = study.load_readings()
    assert len(readings) == 48
    for name, reading in readings.items():
        devices = sorted(line.split()[0] for line in reading["text"].split("\n")
                         if line.startswith("XM"))
        assert devices == sorted(["XMP1", "XMP2", "XMP3", "XMP4", "XMP5", "XMP6", "XMP7",
                                  "XMP8", "XMN1", "XMN2", "XMPO", "XMNO"]), name
    for sizes in study.wide_points(8):
        for key, value in sizes.items():
            assert abs(value / study.GRID - round(value / study.GRID)) < 1e-6
            if key.startswith("w"):
                assert value >= 0.42


@pytest.mark.parametrize("low, high, expected", [
    (0.18, 1.62, True),
    (0.1801, 1.62, False),
    (0.18, 1.6199, False),
    (0.0, 1.8, True),
])
def test_converts_at_and_just_past_each_limit(low, high, expected):
    assert study.converts({"out_low_v": low, "out_high_v": high}, LIMITS) is expected


def test_converts_without_levels_is_no_conversion():
    assert study.converts({"delay_rise_ns": 3.0}, LIMITS) is False


@pytest.mark.parametrize("figures", [None, {"out_low_v": "x", "out_high_v": 1.7},
                                     {"out_low_v": 0.0, "out_high_v": float("nan")}])
def test_converts_on_garbled_figures_fails(figures):
    with pytest.raises(study.StudyError):
        study.converts(figures, LIMITS)


@pytest.mark.parametrize("rise, fall", [(3.0, 7.0), (7.0, 3.0)])
def test_worst_delay_either_edge(rise, fall):
    assert study.worst_delay({"delay_rise_ns": rise, "delay_fall_ns": fall}) == 7.0


def test_worst_delay_with_an_edge_missing():
    assert study.worst_delay({"delay_rise_ns": 3.0}) is None


# ----------------------------------------------------------------------------
# Grades of the inner node R
# ----------------------------------------------------------------------------

def r_wave(lows, highs):
    """R at the lows in each A-low half and the highs in each A-high half, periods 1 and 2."""
    time = np.linspace(0, 3e-6, 3001)
    r = np.full_like(time, 1.0)
    for k, (low, high) in enumerate(zip(lows, highs), start=1):
        r[(time > (k + 0.2) * 1e-6) & (time < (k + 0.3) * 1e-6)] = low
        r[(time > (k + 0.7) * 1e-6) & (time < (k + 0.8) * 1e-6)] = high
    return {"time": time, "v(xdut.r)": r}


@pytest.mark.parametrize("lows, highs", [((0.1, 0.3), (1.7, 1.5)), ((0.3, 0.1), (1.5, 1.7))])
def test_r_grades_take_the_worst_half_in_either_order(lows, highs):
    grades = study.inner_grades(r_wave(lows, highs))
    assert grades["r_low_v"] == 0.3 and grades["r_high_v"] == 1.5
    assert grades["r_swing_v"] == pytest.approx(1.2)


def y_wave(highs, lows):
    """Y high in the A-low halves and low in the A-high halves of periods 1 and 2, each
    following A 10 ns late."""
    time = np.linspace(0, 3e-6, 3001)
    y = np.zeros_like(time)
    for k, (high, low) in enumerate(zip(highs, lows), start=1):
        y[(time >= (k + 0.01) * 1e-6) & (time < (k + 0.51) * 1e-6)] = high
        y[(time >= (k + 0.51) * 1e-6) & (time < (k + 1.01) * 1e-6)] = low
    return {"time": time, "v(y)": y}


@pytest.mark.parametrize("highs, lows, margin", [
    ((1.70, 1.65), (0.05, 0.10), 0.03),     # the second high is the worst
    ((1.65, 1.70), (0.10, 0.05), 0.03),     # the first high is the worst
    ((1.80, 1.80), (0.10, 0.17), 0.01),     # a low is the worst
    ((1.80, 1.80), (0.17, 0.10), 0.01),
    ((1.80, 1.61), (0.00, 0.00), -0.01),    # just past the high limit
    ((1.80, 1.80), (0.00, 0.19), -0.01),    # just past the low limit
])
def test_output_margin_takes_the_worst_half(highs, lows, margin):
    assert study.output_margin(y_wave(highs, lows), LIMITS) == pytest.approx(margin, abs=1e-9)


def test_output_margin_without_y_fails():
    with pytest.raises(study.fig.FigureError):
        study.output_margin({"time": np.linspace(0, 3e-6, 10)}, LIMITS)


def test_r_grades_without_r_fail():
    with pytest.raises(study.fig.FigureError):
        study.inner_grades({"time": np.linspace(0, 3e-6, 10)})


# ----------------------------------------------------------------------------
# Ranking
# ----------------------------------------------------------------------------

EXPECTED_ORDER = ["scc_r03", "scc_r02", "scc_r01", "scc_r05", "scc_r04", "scc_r06", "scc_r07"]


@pytest.mark.parametrize("reverse", [False, True])
def test_ranking_in_either_order_of_rows(reverse):
    rows = study.read_table(CASE / "rank_runs.csv", RANK_COLUMNS)
    if reverse:
        rows = rows[::-1]
    ranked = study.rank_points(rows)
    assert [item[2] for item in ranked] == EXPECTED_ORDER
    # r01 is slowest by its rise, r02 and r03 tie at 15 ns by fall and rise, so area decides;
    # r05 came closer to the limits than r04 though its R swung less
    assert [item[0][4] for item in ranked[:3]] == [15.0, 15.0, 20.0]
    assert [item[0][4] for item in ranked[3:5]] == [0.3, 0.5]


def test_best_readings_take_the_family_after_the_best(monkeypatch):
    rows = study.read_table(CASE / "rank_runs.csv", RANK_COLUMNS)
    monkeypatch.setattr(study, "sizes_of", lambda row: {})
    readings = {name: {"gate": "other", "couple": "below"} for name in EXPECTED_ORDER}
    readings["scc_r06"]["gate"] = readings["scc_r05"]["gate"] = "own"
    chosen = [item[0] for item in study.best_readings(rows, readings, 2)]
    assert chosen == ["scc_r03", "scc_r02", "scc_r05", "scc_r06"]
    readings["scc_r03"]["gate"] = "own"
    chosen = [item[0] for item in study.best_readings(rows, readings, 2)]
    assert chosen == ["scc_r03", "scc_r02", "scc_r05"]


def test_ranking_of_a_point_without_a_run_fails():
    rows = [row for row in study.read_table(CASE / "rank_runs.csv", RANK_COLUMNS)
            if not (row["reading"] == "scc_r01" and row["corner"] == "tt"
                    and row["source"] == "ideal")]
    with pytest.raises(study.StudyError, match="tt ideal"):
        study.rank_points(rows)


def test_ranking_of_a_garbled_number_fails():
    rows = study.read_table(CASE / "rank_runs.csv", RANK_COLUMNS)
    rows[1]["delay_rise_ns"] = "fast"
    with pytest.raises(study.StudyError, match="not a number"):
        study.rank_points(rows)


def test_a_garbled_results_table_fails():
    with pytest.raises(study.StudyError, match="not True or False"):
        study.read_table(CASE / "garbled_runs.csv", RANK_COLUMNS)


def test_a_missing_results_table_fails(tmp_path):
    with pytest.raises(study.StudyError, match="no results table"):
        study.read_table(tmp_path / "runs.csv", RANK_COLUMNS)


def test_a_table_without_a_column_fails():
    with pytest.raises(study.StudyError, match="no column"):
        study.read_table(CASE / "rank_runs.csv")


def test_summary_counts_errors_apart_from_conversions():
    rows = study.read_table(CASE / "rank_runs.csv", RANK_COLUMNS)
    readings = {name: {"header": "-", "place": "-", "gate": "-", "couple": "-"}
                for name in EXPECTED_ORDER}
    summary = {row["reading"]: row for row in study.summarise(rows, readings)}
    assert summary["scc_r07"]["ss_driver_err"] == 1
    assert summary["scc_r07"]["ss_driver_conv"] == 0
    assert summary["scc_r06"]["tt_ideal_conv"] == 1
    assert summary["scc_r01"]["ss_driver_delay_ns"] == "20"


def test_a_garbled_driver_table_fails():
    with pytest.raises(study.StudyError, match="not a number"):
        study.read_drivers(CASE / "drivers_garbled.csv")


def test_a_missing_driver_table_fails(tmp_path):
    with pytest.raises(study.StudyError, match="no driver table"):
        study.read_drivers(tmp_path / "drivers.csv")


def test_garbled_operating_points_fail():
    with pytest.raises(study.StudyError, match="unparsed line"):
        study.read_ops(CASE / "ops_garbled.txt")


# ----------------------------------------------------------------------------
# Driver bisection with stub outcomes
# ----------------------------------------------------------------------------

def stub(threshold, calls=None, error_at=None):
    def passes(um):
        if calls is not None:
            calls.append(um)
            if error_at is not None and len(calls) == error_at:
                raise study.StudyError("stub simulator error")
        return um >= threshold
    return passes


def test_bisection_simulates_both_ends_first():
    calls = []
    found = study.bisect_driver(stub(8.0, calls))
    assert calls[:2] == [1.0, 64.0]
    assert len(calls) == 2 + study.DRIVER_STEPS


def test_bisection_threshold_in_the_middle():
    found = study.bisect_driver(stub(8.0))
    assert found["status"] == "found"
    assert 8.0 <= found["um"] <= 8.0 * 64 ** (1 / 2 ** study.DRIVER_STEPS)


def test_bisection_threshold_at_the_high_end():
    found = study.bisect_driver(stub(64.0))
    assert found["status"] == "found" and found["um"] == 64.0


def test_bisection_threshold_past_the_high_end_is_not_found():
    found = study.bisect_driver(stub(64.5))
    assert found["status"] == "not found" and found["um"] is None


def test_bisection_threshold_at_the_low_end_is_not_found():
    found = study.bisect_driver(stub(1.0))
    assert found["status"] == "not found" and len(found["trace"]) == 2


def test_bisection_threshold_just_above_the_low_end():
    found = study.bisect_driver(stub(1.01))
    assert found["status"] == "found" and 1.01 <= found["um"] <= 1.1


def test_bisection_error_at_step_four_stops_it():
    calls = []
    found = study.bisect_driver(stub(8.0, calls, error_at=4))
    assert found["status"] == "error" and found["um"] is None
    assert len(calls) == 4 and len(found["trace"]) == 3


# ----------------------------------------------------------------------------
# One real run: a reading at tt with the ideal source, probed
# ----------------------------------------------------------------------------

POINT = {"wn1": 4.0, "ln1": 0.35, "wn2": 4.0, "ln2": 0.35, "wp12": 0.42, "lp12": 2.0,
         "wp34": 0.42, "lp34": 2.0, "wp56": 0.42, "lp56": 2.0, "wp78": 0.42, "lp78": 0.5,
         "wno": 1.0, "lno": 0.15, "wpo": 0.42, "lpo": 0.5}


def test_one_probed_run_gives_figures_and_statements(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    reading = study.load_readings()["scc_r01"]
    figures = study.simulate(tmp_path / "run", reading, POINT, "tt", "ideal", probe=True)
    for name in ("power_total_nw", "power_static_pw", "r_low_v", "r_high_v"):
        assert name in figures
    checked = study.statements(reading, tmp_path / "run")
    for name in ("s1", "s2", "s3", "s4"):
        assert checked[name] in (True, False)


def test_a_simulator_error_is_an_error(tmp_path):
    reading = study.load_readings()["scc_r01"]
    bad = dict(POINT, wn1=0.0)
    row = study.run_job({"phase": "test", "reading": "scc_r01", "point": 0, "corner": "tt",
                         "source": "ideal", "sizes": bad, "reading_data": reading,
                         "folder": tmp_path / "bad"}, LIMITS)
    assert row["status"] == "error" and row["converts"] is False


# ----------------------------------------------------------------------------
# Pattern search
# ----------------------------------------------------------------------------

def driven(low, high, margin, swing, rise=300.0, fall=250.0):
    return {"out_low_v": low, "out_high_v": high, "y_margin_v": margin, "r_swing_v": swing,
            "delay_rise_ns": rise, "delay_fall_ns": fall}


def test_a_converting_corner_grades_above_any_other():
    converting = study.corner_grade(driven(0.18, 1.62, 0.0, 0.1), LIMITS)
    short = study.corner_grade(driven(0.18, 1.615, 0.17, 1.8), LIMITS)
    assert converting == pytest.approx(1 + 100 / 300)
    assert short == pytest.approx(0.17 + 0.05 * 1.8)
    assert converting > 1 > short


@pytest.mark.parametrize("order", [("tt", "ss"), ("ss", "tt")])
def test_point_grade_takes_the_worse_corner_in_either_order(order):
    slow, fast = driven(0.0, 1.8, 0.18, 1.0, rise=400.0), driven(0.0, 1.8, 0.18, 1.0, rise=200.0)
    grade = study.point_grade(dict(zip(order, (slow, fast))), LIMITS)
    assert grade == pytest.approx(1 + 100 / 400)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_point_grade_of_unequal_shortfalls_in_either_order(order):
    runs = [driven(None, None, -1.62, 0.2), driven(None, None, -0.5, 0.6)]
    grade = study.point_grade({"tt": runs[order[0]], "ss": runs[order[1]]}, LIMITS)
    assert grade == pytest.approx(-1.62 + 0.05 * 0.2)


def test_point_grade_without_a_corner_fails():
    with pytest.raises(study.StudyError):
        study.point_grade({"ss": driven(0.0, 1.8, 0.18, 1.0)}, LIMITS)


@pytest.mark.parametrize("figures", [driven(0.0, 1.8, None, 1.0), driven(0.0, 1.8, 0.18, float("nan")),
                                     driven(0.0, 1.8, 0.18, 1.0, rise=None)])
def test_corner_grade_of_garbled_figures_fails(figures):
    with pytest.raises(study.StudyError):
        study.corner_grade(figures, LIMITS)


def test_neighbours_stay_inside_the_bounds_and_on_the_grid():
    sizes = study.snap({name: high for name, _, high in study.DIMS})
    trials = study.neighbours(sizes, 1.6)
    assert len(trials) == len(study.DIMS)
    for trial in trials:
        changed = [name for name in sizes if trial[name] != sizes[name]]
        assert len(changed) == 1
        low = dict((name, low) for name, low, _ in study.DIMS)[changed[0]]
        assert low <= trial[changed[0]] < sizes[changed[0]]
        assert trial[changed[0]] == study.on_grid(trial[changed[0]])
