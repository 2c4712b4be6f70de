# ----------------------------------------------------------------------------
# __init__.py   the library's cell generators
# ----------------------------------------------------------------------------

from safesize.cells import buf_2, fill_1, inv_1, lsup_dcvs_1, lsup_scc_1, tap_1, tie_1

CELLS = {module.NAME: module for module in (tap_1, fill_1, tie_1, inv_1, buf_2, lsup_dcvs_1, lsup_scc_1)}

# gdsfactory cell function of each cell, named as the cell
FUNCTIONS = {name: getattr(module, name) for name, module in CELLS.items()}
