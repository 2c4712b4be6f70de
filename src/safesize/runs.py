# ----------------------------------------------------------------------------
# runs.py   ngspice runs in their own folders
# ----------------------------------------------------------------------------

import re
import shutil
import subprocess
from pathlib import Path

# ngspice output that stops a run as an error
SIM_ERROR = re.compile(r"^\s*(error|fatal)|timestep too small|simulation\(s\) aborted|"
                       r"no such vector|singular matrix", re.I | re.M)


class RunError(Exception):
    """An ngspice run that failed or whose log reports an error."""


def batch(folder, deck, error=RunError):
    """ngspice on one deck in its folder, its log kept beside it; error is raised on a run
    that fails or whose log reports an error."""
    if shutil.which("ngspice") is None:
        raise error("ngspice is not on PATH")
    run = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (Path(folder) / f"{Path(deck).stem}.log").write_text(log)
    if run.returncode != 0:
        raise error(f"{folder}: ngspice exited with {run.returncode}")
    found = SIM_ERROR.search(log)
    if found:
        raise error(f"{folder}: ngspice said '{found.group(0).strip()}'")
    return log
