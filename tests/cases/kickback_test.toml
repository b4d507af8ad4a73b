# Kickback bench on stand-in comparators
# Each stand-in in tests/cases/kickback_FAKE.sp takes the comparator's place, and
# tests/kickback_test.tcl checks what the bench reads from it.
include = "signoff/comparator.limits.toml"

[vars]
fake = "leak_p"

[library]
cells = ["comparator"]
schematic = "tests/cases/kickback_$fake.sp"
layout = ""

[spice]
init = ["set num_threads=1"]
options = "method=gear reltol=1e-4"

[[bench]]
name = "kickback"
deck = "bench/kickback.sp"
