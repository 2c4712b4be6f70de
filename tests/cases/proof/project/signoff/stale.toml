# ----------------------------------------------------------------------------
# stale.toml   a fault whose patch does not apply
# ----------------------------------------------------------------------------

[[fault]]
name    = "stale"
patch   = "tests/faults/stale.patch"
build   = "make cells"
command = "make check"
says    = "li.3"
