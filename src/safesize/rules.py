# ----------------------------------------------------------------------------
# rules.py   relaxed rule table loader
# ----------------------------------------------------------------------------

import csv
import math
import os
from dataclasses import dataclass
from pathlib import Path

GRID_UM = 0.005
COLUMNS = ["rule", "layers", "kind", "kit_min", "relaxed", "reason"]
KINDS = {"width", "spacing", "enclosure", "enclosure_one", "extension", "exact", "area"}
DEFAULT_TABLE = Path(__file__).resolve().parents[2] / "tech" / "rules.csv"


class RuleError(ValueError):
    """A rule table that can not be used."""


@dataclass(frozen=True)
class Rule:
    name: str
    layers: tuple
    kind: str
    kit_min: float
    relaxed: float
    reason: str


# ----------------------------------------------------------------------------
# Loader
# ----------------------------------------------------------------------------

def on_grid(value, grid=GRID_UM):
    steps = value / grid
    return abs(steps - round(steps)) < 1e-6


def _number(text, row_name, column):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise RuleError(f"rule {row_name}: {column} '{text}' is not a number") from None
    if value != value or value < 0:
        raise RuleError(f"rule {row_name}: {column} '{text}' is not a length")
    return value


def load(path=None):
    """Read the rule table and return a dict of Rule by name."""
    path = Path(path or os.environ.get("SAFESIZE_RULES", DEFAULT_TABLE))
    if not path.is_file():
        raise RuleError(f"rule table {path} is missing")

    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or [cell.strip() for cell in rows[0]] != COLUMNS:
        raise RuleError(f"rule table {path}: header must be {','.join(COLUMNS)}")

    rules = {}
    for number, row in enumerate(rows[1:], start=2):
        if not row or all(not cell.strip() for cell in row):
            continue
        name = row[0].strip() if row else ""
        label = f"{name or '?'} (line {number})"
        if len(row) != len(COLUMNS):
            raise RuleError(f"rule {label}: {len(row)} columns, expected {len(COLUMNS)}")
        name, layers, kind, kit_text, relaxed_text, reason = (cell.strip() for cell in row)
        if not name or not layers or not reason:
            raise RuleError(f"rule {label}: name, layers and reason must not be empty")
        if kind not in KINDS:
            raise RuleError(f"rule {label}: unknown kind '{kind}'")
        if name in rules:
            raise RuleError(f"rule {label}: listed twice")
        kit_min = _number(kit_text, label, "kit_min")
        relaxed = _number(relaxed_text, label, "relaxed")
        if relaxed < kit_min - 1e-9:
            raise RuleError(f"rule {label}: relaxed {relaxed} is below the kit minimum {kit_min}")
        if not on_grid(relaxed):
            raise RuleError(f"rule {label}: relaxed {relaxed} is off the {GRID_UM} um grid")
        rules[name] = Rule(name, tuple(layers.split()), kind, kit_min, relaxed, reason)

    if not rules:
        raise RuleError(f"rule table {path} has no rows")
    return rules


class Relaxed:
    """Relaxed values by rule name, the only column that layout code reads."""

    def __init__(self, rules):
        self._rules = rules

    def __getitem__(self, name):
        try:
            return self._rules[name].relaxed
        except KeyError:
            raise RuleError(f"rule {name} is not in the rule table") from None

    def half(self, name):
        """Half a relaxed spacing, rounded up to the grid: the edge clearance."""
        steps = math.ceil(self[name] / 2 / GRID_UM - 1e-6)
        return round(steps * GRID_UM, 3)
