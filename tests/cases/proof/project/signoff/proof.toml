# ----------------------------------------------------------------------------
# proof.toml   one planted fault of the fault-proof tests
# ----------------------------------------------------------------------------

[[fault]]
name  = "stale_view"
patch = "tests/faults/planted.patch"
build = "make cells"
fails = "rebuilt"

[[fault]]
name    = "planted"
patch   = "tests/faults/planted.patch"
build   = "make cells"
command = "make check"
says    = "li.3"

[[fault]]
name  = "island"
patch = "tests/faults/planted.patch"
build = "make cells"
fails = "drc"
