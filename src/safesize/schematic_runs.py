# ----------------------------------------------------------------------------
# schematic_runs.py   a shifter schematic on its driven deck
# ----------------------------------------------------------------------------

import re
import shutil
from pathlib import Path

from safesize import bisection
from safesize import figures as fig
from safesize import runs

VDDL = 0.4


class PointError(Exception):
    """A run of a schematic that can not be judged."""


# ----------------------------------------------------------------------------
# Folders
# ----------------------------------------------------------------------------

def prepare(folder, netlist, corner):
    """An empty run folder holding the corner's header and the cell netlist, their paths
    absolute, since ngspice runs inside the folder."""
    folder = Path(folder).resolve()
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    header = folder / "header.spice"
    header.write_text("\n".join(runs.corner_header(corner, vddl=VDDL, title="schematic run")) + "\n")
    (folder / "cells.spice").write_text(netlist)
    return header, folder / "cells.spice"


# ----------------------------------------------------------------------------
# Lowest VDDL and figures
# ----------------------------------------------------------------------------

def lowest_vddl(folder, netlist, deck, corner, limits, inverting=True):
    """bisection.bisect's answer for the lowest working VDDL, each step in its own run folder
    under folder, on the same ends and step count as the bench commands."""
    header, cells = prepare(folder, netlist, corner)
    passes = bisection.stepper("vddl", deck, header, cells, folder, limits, inverting)
    return bisection.bisect(passes, bisection.VDDL_ENDS, digits=bisection.DIGITS["vddl"])


def figures_at(folder, netlist, deck, corner, vddl=VDDL, inverting=True, keep=False, inner=()):
    """The deck's figures with VDDL at vddl, the static power included, at the benches'
    maximum step; the waveform is removed afterwards unless keep is set. The cell's nodes
    named in inner are written to inner.txt."""
    header, cells = prepare(folder, netlist, corner)
    folder = Path(folder)
    try:
        text = bisection.run_deck(deck, header, cells, "vddl", vddl, bisection.BENCH_STEP)
        if inner:
            nodes = " ".join(f"v(xdut.{node})" for node in inner)
            text, count = re.subn(r"^(wrdata wave\.txt .*)$", rf"\1\nwrdata inner.txt {nodes}", text,
                                  flags=re.M)
            if count != 1:
                raise PointError(f"{deck}: not one wrdata wave.txt line")
        (folder / "run.sp").write_text(text)
        runs.batch(folder, "run.sp", PointError)
        return fig.shifter_figures(fig.read_wave(folder / "wave.txt"),
                                   fig.read_static(folder / "static.txt"), inverting=inverting)
    except (fig.FigureError, bisection.SearchError) as error:
        raise PointError(f"{folder}: {error}") from None
    finally:
        if not keep:
            for name in ("wave.txt", "inner.txt"):
                (folder / name).unlink(missing_ok=True)
