# ----------------------------------------------------------------------------
# test_rules.py   rule table loader
# ----------------------------------------------------------------------------

import pytest

from safesize import rules
from conftest import CASES

TABLES = CASES / "rules"


def test_project_table_loads():
    table = rules.load()
    assert table["nwell.2a"].relaxed == 1.30
    assert all(rule.relaxed >= rule.kit_min for rule in table.values())
    assert all(rule.reason for rule in table.values())


def test_valid_case_loads():
    table = rules.load(TABLES / "valid.csv")
    assert set(table) == {"li.1", "difftap.3"}


@pytest.mark.parametrize("case, words", [
    ("garbled_columns.csv", "difftap.3"),
    ("garbled_number.csv", "li.1"),
    ("below_kit.csv", "below the kit minimum"),
    ("off_grid.csv", "off the 0.005 um grid"),
    ("unknown_kind.csv", "unknown kind"),
    ("duplicate.csv", "listed twice"),
    ("bad_header.csv", "header"),
    ("empty_reason.csv", "must not be empty"),
    ("no_rows.csv", "no rows"),
])
def test_bad_table_is_refused(case, words):
    with pytest.raises(rules.RuleError, match=words):
        rules.load(TABLES / case)


def test_refusal_names_the_row():
    for case, row in [("below_kit.csv", "difftap.3"), ("off_grid.csv", "m1.2"), ("garbled_number.csv", "li.1")]:
        with pytest.raises(rules.RuleError, match=row.replace(".", r"\.")):
            rules.load(TABLES / case)


def test_limits_are_inclusive():
    assert rules.load(TABLES / "at_kit.csv")["difftap.3"].relaxed == 0.27
    assert rules.load(TABLES / "on_grid.csv")["m1.2"].relaxed == 0.175


def test_missing_table_is_refused(tmp_path):
    with pytest.raises(rules.RuleError, match="missing"):
        rules.load(tmp_path / "rules.csv")


def test_half_spacing_rounds_up_to_the_grid():
    relaxed = rules.Relaxed(rules.load())
    assert relaxed.half("poly.2") == 0.125
    assert relaxed.half("difftap.3") == 0.15
    assert relaxed.half("ct.2") == 0.105


def test_unknown_rule_is_refused():
    with pytest.raises(rules.RuleError, match="not in the rule table"):
        rules.Relaxed(rules.load())["poly.99"]
