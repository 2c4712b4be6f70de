# ----------------------------------------------------------------------------
# __init__.py   the library's cell generators
# ----------------------------------------------------------------------------

from safesize.cells import lsup_dcvs_1, tap_1

CELLS = {module.NAME: module for module in (tap_1, lsup_dcvs_1)}
