# ----------------------------------------------------------------------------
# test_study.py   reductions of the SCC topology study
# ----------------------------------------------------------------------------

import math
import shutil

import numpy as np
import pytest

from conftest import CASES
from safesize import study

CASE = CASES / "study"
LIMITS = {"out_low_v": 0.18, "out_high_v": 1.62}
RANK_COLUMNS = ("phase", "reading", "point", "corner", "source", "status", "converts", "qualified")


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
    assert len(readings) == 192
    for name, reading in readings.items():
        devices = sorted(line.split()[0] for line in reading["text"].split("\n")
                         if line.startswith("XM"))
        assert devices == sorted(["XMP1", "XMP2", "XMP3", "XMP4", "XMP5", "XMP6", "XMP7",
                                  "XMP8", "XMN1", "XMN2", "XMPO", "XMNO"]), name
    points, tried = study.wide_points(8)
    assert len(points) == 8 and tried >= 8
    for sizes in points:
        assert study.drawable.admits(sizes)
        for key, value in sizes.items():
            assert abs(value / study.GRID - round(value / study.GRID)) < 1e-6
            if key.startswith("w"):
                assert value >= 0.42


def test_the_wide_points_are_the_first_drawable_ones_of_the_seed():
    first, tried = study.wide_points(3)
    again, _ = study.wide_points(3)
    assert first == again
    assert tried > 3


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


@pytest.mark.parametrize("reverse", [False, True])
def test_points_that_keep_the_items_rank_alone_in_either_order(reverse, monkeypatch):
    monkeypatch.setattr(study, "sizes_of", lambda row: {})
    rows = study.read_table(CASE / "rank_runs.csv", RANK_COLUMNS)
    if reverse:
        rows = rows[::-1]
    assert [item[2] for item in study.rank_points(rows, keeping=True)] == [
        "scc_r04", "scc_r06", "scc_r07"]
    assert [item[0] for item in study.best_readings(rows, 2, keeping=True)] == [
        "scc_r04", "scc_r06"]


def test_a_chosen_point_keeps_the_items_where_one_does():
    rows = study.read_table(CASE / "rank_runs.csv", RANK_COLUMNS)
    extra = [dict(row, point="9", qualified="False" if row["qualified"] else "",
                  area_um2="1") for row in rows if row["reading"] == "scc_r04"]
    for row in extra:
        if row["corner"] == "ss" and row["source"] == "driver":
            row.update(converts="True", delay_rise_ns="5", delay_fall_ns="5")
    readings = {name: {} for name in EXPECTED_ORDER}
    chosen = study.chosen_points(rows + extra, readings)
    assert chosen["scc_r04"][:2] == ("wide", 3)
    assert chosen["scc_r01"][:2] == ("wide", 0)
    assert list(chosen) == list(readings)


@pytest.mark.parametrize("reverse", [False, True])
def test_tied_points_rank_by_reading_before_phase(reverse):
    # Two copies of the scc_r01 point: scc_r08 from the wide phase and scc_r09 from the narrow
    # one, so the reading puts scc_r08 first where the phase or the point would not
    base = [row for row in study.read_table(CASE / "rank_runs.csv", RANK_COLUMNS)
            if row["reading"] == "scc_r01"]
    rows = ([dict(row, phase="narrow", reading="scc_r09", point="0") for row in base]
            + [dict(row, phase="wide", reading="scc_r08", point="1") for row in base])
    if reverse:
        rows = rows[::-1]
    assert [(item[1], item[2]) for item in study.rank_points(rows)] == [
        ("wide", "scc_r08"), ("narrow", "scc_r09")]


def closest_rows(margins):
    """Rows of the given readings of rank_runs.csv, with their probed margins of q1 to q5."""
    rows = study.read_table(CASE / "rank_runs.csv", RANK_COLUMNS + ("q4", "q_margin"))
    rows = [row for row in rows if row["reading"] in margins]
    for row in rows:
        if row["corner"] == "tt" and row["source"] == "ideal":
            row["q_margin"] = margins[row["reading"]]
    return rows


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("margins, expected", [
    ({"scc_r04": "0.02", "scc_r06": "0.05"}, ["scc_r06", "scc_r04"]),
    ({"scc_r04": "0.05", "scc_r06": "0.02"}, ["scc_r04", "scc_r06"]),
])
def test_the_closest_points_go_by_their_margin(reverse, margins, expected, monkeypatch):
    monkeypatch.setattr(study, "sizes_of", lambda row: {"point": row["point"]})
    rows = closest_rows(margins)
    if reverse:
        rows = rows[::-1]
    assert [reading for reading, _ in study.closest_points(rows, 2)] == expected


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("error_margin", ["0.3", "-0.3"])
def test_the_closest_points_leave_out_a_point_in_error(reverse, error_margin, monkeypatch):
    # scc_r07's run at ss through the driver is in error; scc_r06 runs clean and does not
    # convert at ss, with a margin of 0.05 V
    monkeypatch.setattr(study, "sizes_of", lambda row: {"point": row["point"]})
    rows = closest_rows({"scc_r06": "0.05", "scc_r07": error_margin})
    if reverse:
        rows = rows[::-1]
    assert study.closest_points(rows, 2) == [("scc_r06", {"point": "5"})]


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


def test_one_probed_run_gives_figures_and_items(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    reading = study.load_readings()["scc_r01"]
    figures = study.simulate(tmp_path / "run", reading, POINT, "tt", "ideal", probe=True)
    for name in ("power_total_nw", "power_static_pw", "r_low_v", "r_high_v"):
        assert name in figures
    columns = study.item_columns(figures["items"])
    for name in ("q1", "q2", "q3", "q4", "q5", "qualified"):
        assert columns[name] in (True, False)
    assert columns["q4"] is True


def test_a_simulator_error_is_an_error(tmp_path):
    reading = study.load_readings()["scc_r01"]
    bad = dict(POINT, wn1=0.0)
    row = study.run_job({"phase": "test", "reading": "scc_r01", "point": 0, "corner": "tt",
                         "source": "ideal", "sizes": bad, "reading_data": reading,
                         "folder": tmp_path / "bad"}, LIMITS)
    assert row["status"] == "error" and row["converts"] is False


# ----------------------------------------------------------------------------
# Grades and the search's objective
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


def test_size_trials_change_one_size_each_by_a_tenth():
    sizes = study.snap({name: math.sqrt(low * high) for name, low, high in study.DIMS})
    trials = study.size_trials(sizes)
    assert len(trials) == 2 * len(study.DIMS)
    for name, sense, trial in trials:
        changed = [key for key in sizes if trial[key] != sizes[key]]
        assert changed in ([name], [])
        expected = sizes[name] * (1.1 if sense == "up" else 1 / 1.1)
        assert trial[name] == pytest.approx(expected, abs=0.02 * expected + 0.005)


def record(tt=None, ss=None, qualified=True, margin=0.05, status="ok"):
    return {"status": status, "tt": tt, "ss": ss, "qualified": qualified, "q_margin": margin}


CONVERTING = driven(0.0, 1.8, 0.18, 1.7, rise=300.0, fall=250.0)
STUCK = driven(None, None, -1.62, 0.3)


def test_objective_orders_its_tiers():
    both = study.objective(record(CONVERTING, CONVERTING), LIMITS)
    tt_only = study.objective(record(CONVERTING, STUCK), LIMITS)
    neither = study.objective(record(STUCK), LIMITS)
    breaking = study.objective(record(qualified=False, margin=-0.3), LIMITS)
    error = study.objective(record(status="error"), LIMITS)
    assert both == pytest.approx(0.3)
    assert tt_only == pytest.approx(3 + 1.62 - 0.05 * 0.3)
    assert neither == pytest.approx(10 + 1.62 - 0.05 * 0.3)
    assert breaking == pytest.approx(100.3)
    assert both < tt_only < neither < breaking < error


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_objective_takes_the_ss_delay_whichever_corner_is_slower(order):
    slow = driven(0.0, 1.8, 0.18, 1.7, rise=400.0, fall=100.0)
    fast = driven(0.0, 1.8, 0.18, 1.7, rise=200.0, fall=100.0)
    corners = (slow, fast)
    value = study.objective(record(corners[order[0]], corners[order[1]]), LIMITS)
    assert value == pytest.approx(corners[order[1]]["delay_rise_ns"] / 1000)


@pytest.mark.parametrize("margins", [(-0.3, -0.1), (-0.1, -0.3)])
def test_objective_of_unequal_item_margins_in_either_order(margins):
    values = [study.objective(record(qualified=False, margin=m), LIMITS) for m in margins]
    assert (values[0] < values[1]) is (margins[0] > margins[1])


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_objective_of_unequal_ss_shortfalls_in_either_order(order):
    near, far = driven(None, None, -0.1, 1.0), driven(None, None, -1.5, 0.2)
    pair = (near, far)
    values = [study.objective(record(CONVERTING, pair[index]), LIMITS) for index in order]
    assert (values[0] < values[1]) is (order[0] == 0)


def test_drawable_margin_is_negative_past_the_row_and_under_the_least_length():
    sizes = study.snap({name: low for name, low, _ in study.DIMS})
    assert study.drawable_margin(dict(sizes, lp12=0.18, lp34=0.18, lp56=0.18, lp78=0.18,
                                      lpo=0.18, ln1=0.18, ln2=0.18)) > 0
    assert study.drawable_margin(dict(sizes, lp56=0.15)) < 0
    assert study.drawable_margin(dict(sizes, lp34=20.0)) < 0


def test_search_runs_only_drawable_points_and_keeps_the_count(monkeypatch, tmp_path):
    """The search with a stub in place of ngspice: every point it evaluates can be drawn, the
    given first point is among them, and the count is at most the population times the
    generations plus one, less repeats."""
    seen = []

    def fake(reading, sizes, folder, limits):
        seen.append(sizes)
        delay = 200.0 + 100.0 * sizes["lp56"]
        figures = driven(0.0, 1.8, 0.18, 1.7, rise=delay, fall=delay)
        return {"status": "ok", "error": "", "runs": 3, "tt": figures, "ss": figures,
                "qualified": True, "q_margin": 0.1}

    monkeypatch.setattr(study, "evaluate", fake)
    monkeypatch.setattr(study, "OUT", tmp_path)
    first = study.wide_points(1)[0][0]
    records = study.de_search("scc_r04", {}, LIMITS, generations=2, popsize=1, workers=2,
                              first=first)
    assert 0 < len(records) <= 15 * 3
    assert first in seen
    assert len(records) == len(seen)
    assert all(study.drawable.admits(record["sizes"]) for record in records)
    assert len({tuple(sorted(record["sizes"].items())) for record in records}) == len(records)


def searched_row(index, delay, area, qualified="True", ss="True", ss_ideal=""):
    return {"reading": "scc_r04", "index": str(index), "status": "ok", "qualified": qualified,
            "tt_converts": "True", "ss_converts": ss, "ss_ideal_converts": ss_ideal,
            "ss_delay_ns": str(delay) if ss == "True" else "", "area_um2": str(area),
            "objective": str(delay / 1000 if ss == "True" else 3.5)}


def test_best_searched_point_by_ss_delay_band_then_area_in_either_order():
    rows = [searched_row(1, 300, 5), searched_row(2, 301, 4), searched_row(3, 100, 1, "False"),
            searched_row(4, 0, 1, ss="False"), searched_row(5, 306, 0.5)]
    for order in (rows, rows[::-1]):
        assert study.best_searched(order)["scc_r04"]["index"] == "2"


def test_fallback_takes_points_that_convert_at_ss_from_the_ideal_source():
    rows = [searched_row(1, 0, 5, ss="False", ss_ideal="True"),
            searched_row(2, 0, 4, ss="False", ss_ideal="False"),
            searched_row(3, 0, 1, "False", ss="False", ss_ideal="True")]
    assert study.best_searched(rows) == {}
    for order in (rows, rows[::-1]):
        assert study.best_fallback(order)["scc_r04"]["index"] == "1"


def test_a_missing_search_table_fails(tmp_path):
    with pytest.raises(study.StudyError, match="no search table"):
        study.read_searched(tmp_path / "de.csv")


def test_a_garbled_item_of_a_probed_run_fails(tmp_path):
    rows = (CASE / "rank_runs.csv").read_text().replace("ideal,ok,True,5,5,0.01,1.79,0.01,10,0.1,1.7,False",
                                                       "ideal,ok,True,5,5,0.01,1.79,0.01,10,0.1,1.7,kept", 1)
    (tmp_path / "runs.csv").write_text(rows)
    with pytest.raises(study.StudyError, match="'kept' is not True or False"):
        study.read_table(tmp_path / "runs.csv", RANK_COLUMNS)


def test_the_box_top_is_the_last_drawable_size_of_each_range():
    least = {name: max(low, 0.18) if name.startswith("l") else low for name, low, _ in study.DIMS}
    least.update(study.FIXED)
    for name, _, top in study.DIMS:
        assert study.drawable.admits(study.drawable.snap_widths(dict(least, **{name: top}))), name
        ranged = dict((key, high) for key, _, high in study.RANGES)[name]
        if top < ranged:
            over = study.drawable.snap_widths(dict(least, **{name: round(top + 0.005, 3)}))
            assert not study.drawable.admits(over), name


def test_a_run_of_the_table_keeps_its_deck_and_log_but_not_its_waveforms(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    reading = study.load_readings()["scc_r01"]
    row = study.run_job({"phase": "test", "reading": "scc_r01", "point": 0, "corner": "tt",
                         "source": "ideal", "sizes": POINT, "reading_data": reading,
                         "probe": True, "folder": tmp_path / "run"}, LIMITS)
    assert row["status"] == "ok" and row["q4"] is True
    left = sorted(path.name for path in (tmp_path / "run").iterdir())
    assert "run.sp" in left and "run.log" in left
    assert not {"wave.txt", "inner.txt", "probe.txt"} & set(left)


def test_the_search_starts_from_the_best_kept_point_or_the_closest(monkeypatch):
    monkeypatch.setattr(study, "sizes_of", lambda row: {"point": row["point"]})
    rows = study.read_table(CASE / "rank_runs.csv", RANK_COLUMNS + ("q4", "q_margin"))
    assert study.start_point(rows, "scc_r04") == {"point": "3"}
    assert study.start_point(rows, "scc_r01") == {"point": "0"}
    assert study.start_point(rows, "scc_r08") is None
