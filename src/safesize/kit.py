# ----------------------------------------------------------------------------
# kit.py   kit cell sizes read from the kit's own LEF
# ----------------------------------------------------------------------------

import os
import re
from pathlib import Path

# The kit's hd library LEF, below PDK_ROOT and the kit variant
HD_LEF = Path("libs.ref") / "sky130_fd_sc_hd" / "lef" / "sky130_fd_sc_hd.lef"

SIZE = re.compile(r"^SIZE\s+(\d+(?:\.\d+)?)\s+BY\s+(\d+(?:\.\d+)?)\s*;$")


class KitError(ValueError):
    """A kit LEF that gives no size for a cell."""


def hd_lef():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    return root / os.environ.get("PDK", "sky130A") / HD_LEF


def sizes(path, names):
    """Width and height in um of each named macro, from its SIZE line."""
    path = Path(path)
    if not path.is_file():
        raise KitError(f"kit LEF {path} is missing")

    wanted = set(names)
    found = {}
    macro = None
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            words = line.split()
            if not words:
                continue
            if words[0] == "MACRO" and len(words) == 2:
                macro = words[1]
            elif words[0] == "END" and len(words) == 2 and words[1] == macro:
                macro = None
            elif words[0] == "SIZE" and macro in wanted:
                match = SIZE.match(line.strip())
                if not match:
                    raise KitError(f"{path}:{number}: SIZE of {macro} can not be read: {line.strip()}")
                if macro in found:
                    raise KitError(f"{path}:{number}: {macro} has two SIZE lines")
                found[macro] = (float(match.group(1)), float(match.group(2)))

    missing = sorted(wanted - set(found))
    if missing:
        raise KitError(f"kit LEF {path} gives no SIZE for {', '.join(missing)}")
    return found


def areas(path, names):
    """Area in um2 of each named macro, LEF width times LEF height."""
    return {name: round(width * height, 4) for name, (width, height) in sizes(path, names).items()}
