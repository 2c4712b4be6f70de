# ----------------------------------------------------------------------------
# __init__.py   the library's cell generators and their registry
# ----------------------------------------------------------------------------

import gdsfactory as gf

from safesize import pdk
from safesize.cells import buf_2, fill_1, inv_1, lsup_dcvs_1, lsup_scc_1, tap_1, tie_1

CELLS = {module.NAME: module for module in (tap_1, fill_1, tie_1, inv_1, buf_2, lsup_dcvs_1, lsup_scc_1)}

# gdsfactory cell function of each cell, named as the cell
FUNCTIONS = {name: getattr(module, name) for name, module in CELLS.items()}


def activate(rules_path=None):
    """Activate the project's PDK on a rule table with every cell function registered by its
    name, and return the relaxed values."""
    relaxed = pdk.activate(rules_path)
    active = gf.get_active_pdk()
    active.register_cells(**{name: function for name, function in FUNCTIONS.items() if name not in active.cells})
    return relaxed
