# ----------------------------------------------------------------------------
# runs.py   ngspice runs in their own folders
# ----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))

# The corner's model files, in the order that signoff writes them
MODEL_FILES = (
    "continuous/parameters_fet_{corner}.spice", "continuous/parameters_res_nom.spice",
    "continuous/parameters_cap_nom.spice", "continuous/models_global.spice",
    "continuous/models_fet.spice", "continuous/models_bjt.spice",
    "continuous/models_diodes.spice", "continuous/models_resistors.spice",
    "continuous/models_capacitors.spice", "corners/{corner}.spice",
    "corners/{corner}/specialized_cells.spice", "rescap/res_typical__cap_typical.spice",
    "rescap/res_typical__cap_typical__lin.spice",
)
MC_PARAMS = ("MC_MM_SWITCH=0", "MC_PR_SWITCH=0", "corner_factor=1", "process_mc_factor=1",
             "mismatch_factor=1")

# The settings that signoff's runs start from, written as .spiceinit into every run folder,
# so that a figure of a study means what it means in signoff: compatibility mode hsa, no
# model parameter check, one thread.
SPICE_INIT = ("set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
              "set ngbehavior=hsa")

# ngspice output that stops a run as an error
SIM_ERROR = re.compile(r"^\s*(error|fatal)|timestep too small|simulation\(s\) aborted|"
                       r"no such vector|singular matrix", re.I | re.M)


class RunError(Exception):
    """An ngspice run that failed or whose log reports an error."""


def corner_header(corner, vdd=1.8, vddl=0.4, temp=27, title="run"):
    """Lines ahead of a deck as signoff assembles them: the corner's model includes, seed,
    temperature, vdd and vddl."""
    root = PDK_ROOT / "sky130A/libs.tech/combined"
    head = [f"* {title} at {corner}, {vdd} V, {temp} C"]
    head += [f".param {param}" for param in MC_PARAMS]
    head += [f".include {root / name.format(corner=corner)}" for name in MODEL_FILES]
    head += [".option seed=1", f".temp {temp}", f".param vdd={vdd}", f".param vddl={vddl}"]
    return head


def batch(folder, deck, error=RunError):
    """ngspice on one deck in its folder with signoff's settings, its log kept beside it;
    error is raised on a run that fails or whose log reports an error."""
    if shutil.which("ngspice") is None:
        raise error("ngspice is not on PATH")
    (Path(folder) / ".spiceinit").write_text("\n".join(SPICE_INIT) + "\n")
    run = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (Path(folder) / f"{Path(deck).stem}.log").write_text(log)
    if run.returncode != 0:
        raise error(f"{folder}: ngspice exited with {run.returncode}")
    found = SIM_ERROR.search(log)
    if found:
        raise error(f"{folder}: ngspice said '{found.group(0).strip()}'")
    return log
