# ----------------------------------------------------------------------------
# __init__.py   the library's cell generators
# ----------------------------------------------------------------------------

from safesize.cells import lsup_dcvs_1, tap_1

CELLS = {module.NAME: module for module in (tap_1, lsup_dcvs_1)}

# gdsfactory cell function of each cell, named as the cell
FUNCTIONS = {name: getattr(module, name) for name, module in CELLS.items()}
